# hulwake

hulwake is a field-strength digitizer and wake-up detector for the 13.56 MHz listen path of an NFC chip in SKY130. The carrier from the tuned coil is rectified by a MOS envelope detector, amplified by an open-loop PMOS gain stage and applied to the p-wells of two matched, body-driven current-starved VTC channels. The logic counts the 16 MHz clocks between the two channels' edges once every 20 us, publishes the count and raises `wake` when the count reaches a threshold on pins. The analog path draws about 1.4 uA at 1.8 V from a 1.6 to 2.0 V supply.

```
 coil (bench)        +---------+ det_p  +------+ gain_p +-----+ body_sig +--------------+ sig_done
 L, R, Ctune ------->| envdet  |------->| gain |------->| tg  |--------->|     vtc      |----------+
          rf_in      | signal  | det_n  | PMOS | gain_n | mux | body_ref | signal chan. | ref_done |
                     | replica |------->| pair |------->|     |--------->| ref. chan.   |-------+  |
                     +---------+        +------+        +-----+          +--------------+       |  |
 test_in (pad) ------------------------------------------>|     |<- test_sel    ^ vtc_reset    v  v
 +----------------------------+                                                +---------------------+
 | bias: beta multiplier,     |--- bias currents and trip level to every block | logic: frame, sync, |
 | PTAT, start-up             |                                                | 9-bit up/down count,|
 +----------------------------+                        clk, rst_n, threshold ->| compare -> count,   |
                                                                               | wake, valid         |
                                                                               +---------------------+
```

The two channels start on the same edge. The signal p-well follows the gain stage's positive output and the reference p-well its negative output, so the time between the edges is odd in the field and zero without it, and the corner shifts of the absolute delay cancel. The counter starts each frame at 32 and counts up while only the signal edge has been seen and down while only the reference edge has been seen, so a zero field reads 32 and the benches use a threshold of 48.

## Results

Figures from `signoff sim signoff/hulwake.toml BENCH` at the corner named, on the schematic (leaf cells from xschem, estimated wire loads), with the logic as RTL in Icarus through d_cosim. The VTC rows call for the extracted layout, which is not drawn yet, so they are judged on the schematic. Rows not met at every corner stand in [signoff/pending](signoff/pending).

| Row | Limit | Worst figure | Where, run |
|---|---|---|---|
| Analog supply current at 1.8 V, tt, 27 C | at most 5 uA | 1.44 uA | tt, wake |
| Analog supply current, every corner | at most 5 uA | 1.89 uA | ff_hot, wake |
| VTC delay span | at least 4 us | 5.22 us | ff_hot, 2.0 V, vtc |
| VTC longest delay | at most 18 us | 16.18 us | ss_cold, 1.6 V, vtc |
| VTC deviation from best-fit line | at most 8 % (stretch 4 %) | 3.00 % | ss_cold, 1.6 V, vtc |
| Untrimmed DNL | at most 0.8 LSB | 0.21 LSB | ss_cold, 2.0 V, vtc |
| Count steps | at least 64 | 63 (not met) | ff_hot, 1.6 V, vtc; 64 at the other five |
| Count steps over 8 mismatch samples | at least 64 | 63 (not met, 2 of 8 samples) | ff_hot, 2.0 V, vtc |
| Wake set, 100 mV peak | at most 50 us | 36.4 us | every corner, wake, slowest carrier phase |
| Wake clear, 10 mV peak | clear over at least 60 us | clear over 62 us | every corner, wake |
| Wake set and clear over 8 mismatch samples | as above | 36.4 us, clear over 62 us | tt, wake |
| Reference settling after a 10 us ramp | at most 50 us | 4.74 us | ss_cold, 70 C, startup |
| Model VTC gain against transistors | within 5 % | 3.07 % | tt, model (2.05 % ss_cold, 2.84 % ff_hot) |
| Logic bench around the model, failures | 0 | 0 in 1.73 million checks | Icarus, logic |
| Logic reset, unknown outputs | 0 | 0 | Icarus, logic |
| Logic flow: violations, slack slow, slack fast | 0, at least 0, at least 0 | 0, 0.368 ns, 0.151 ns | flow |

The drawn VTC core (layout/vtc.tcl, 189.8 × 157.5 um) is DRC-clean in Magic and KLayout and matches its schematic in netgen (`signoff run signoff/vtc_core.toml`). Its extracted delays run 18 to 22 % over the schematic's, because long wiring trunks load the comparators and ramps, so at ss_cold and 1.6 V the zero-input edge falls outside the 19.5 us window and core_span has no value there; the span is met at the other five points (6.13 us at ff_hot and 2.0 V, extracted). Until the wiring is tightened the hulwake rows above are judged on the schematic.

The logic is reported apart from the analog current: 107 uW at 16 MHz at the typical Liberty corner with an input activity of 0.1 per clock, and 58 uW for the clock tree and flip-flop clock pins alone (flow, routed netlist).

Beside these, the wake bench at tt reads 100.0 mV and 10.0 mV peak at `rf_in`, 42.7 mV of detector difference and 111 mV at the gain outputs with the 100 mV carrier, and frame counts of 85 (100 mV) and 33 (10 mV), against 103 and 33 at ss_cold and 69 and 33 at ff_hot. Over 30 mismatch samples at tt the zero-field count is 31.6 ± 2.6, the 10 mV count 32.5 ± 2.4 and the 100 mV count 84.7 ± 5.4, so the threshold of 48 sits 6.4 and 6.9 standard deviations from them (doc/records/wake_mismatch_tt.txt). The start-up branch draws 2.0 to 3.7 nA once settled (startup, every corner).

The benches were also run once at the crossings of the ranges (ss at 2.0 V and 0 C, ff at 1.6 V and 70 C, ss devices with low R and C, ff devices with high R and C; `make crossings`, doc/records/crossings.txt, schematic). Every block works there: the reference settles within 5.3 us, wake sets in 36.4 us and stays clear over 62 us, the supply stays under 1.8 uA and the longest delay is 16.79 us, but the count steps read 63 at two of them, as at ff_hot and 1.6 V.

## Tools

The project needs these on the path: `signoff` (the project's sign-off command), ngspice 45 with d_cosim, xschem, Icarus Verilog 13, Python 3 and GNU make, with the sky130A kit under `$PDK_ROOT`. `signoff run` ends with one verdict line, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, which is not a sign-off.

## Use

```
make            # netlists, the logic's d_cosim image, the whole-path bench at tt
make test       # logic benches, measurement tests, then signoff run on every configuration
make phase-sweep CORNER=tt   # carrier start-phase sweep, recorded in doc/records (outside CI)
make crossings  # benches at the crossings of the ranges, recorded in doc/records (outside CI)
make layout-drc layout-lvs   # the VTC core's own DRC and LVS runs
```

CI runs `.ci/run`, which checks the tools and calls `make test`.

## Files

| Folder | Holds |
|---|---|
| xschem/ | leaf cells bias, envdet, gain, tmux, vtc, with symbols |
| spice/ | the analog top above the leaves |
| rtl/ | the logic and its d_cosim wrapper |
| tb/ | ngspice decks, the logic benches and the crossings configuration |
| model/ | real-number SystemVerilog model of the path and its bench |
| layout/ | Magic Tcl script of the VTC core, DRC, extraction and LVS targets |
| flow/ | stock OpenROAD flow configuration and script for the logic |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review table, failures, records |
| tests/ | measurement and model-fit tests, their cases, and the planted faults |
