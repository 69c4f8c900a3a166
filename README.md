# hulwake

hulwake is a field-strength digitizer and wake-up detector for the 13.56 MHz listen path of an NFC chip in SKY130. The carrier from the tuned coil is rectified by a MOS envelope detector, amplified by an open-loop PMOS gain stage and applied to the p-wells of two matched, body-driven current-starved VTC channels. The logic counts the 16 MHz clocks between the two channels' edges once every 20 us, publishes the count and raises `wake` when the count reaches a threshold on pins. The analog path draws about 1.4 uA from a 1.6 to 2.0 V supply.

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

Figures from `signoff sim signoff/hulwake.toml BENCH --corner tt --samples 0`, on the schematic (leaf cells from xschem, estimated wire loads), with the logic as RTL in Icarus through d_cosim. Rows not met at every corner stand in [signoff/pending](signoff/pending).

| Row | Limit | Figure | Run |
|---|---|---|---|
| Analog supply current, 100 mV carrier | at most 5 uA | 1.42 uA | wake, tt, schematic |
| Wake set time, 100 mV peak | at most 50 us | 36.4 us | wake, tt, schematic, carrier 3.1 us after a conversion start (slowest phase) |
| Wake clear, 10 mV peak | at least 60 us | clear over 62 us | wake, tt, schematic |
| Reference settling, 10 us ramp | at most 50 us | 4.6 us (0 C), 4.3 us (70 C) | startup, tt, schematic |
| Start-up branch once settled | budget 10 nA | 2.9 nA | startup, tt, schematic |

Beside them the wake bench at tt prints 100.0 mV and 10.0 mV peak at `rf_in`, 44.6 mV of detector difference and 128 mV at the gain outputs with the 100 mV carrier, and frame counts of 95 (100 mV) and 33 (10 mV). The carrier start phase was found by `make phase-sweep` at tt (doc/records/phase_sweep_tt.txt): set times run from 16.5 to 36.4 us.

## Tools

The project needs these on the path: `signoff` (the project's sign-off command), ngspice 45 with d_cosim, xschem, Icarus Verilog 13, Python 3 and GNU make, with the sky130A kit under `$PDK_ROOT`. `signoff run` ends with one verdict line, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, which is not a sign-off.

## Use

```
make            # netlists, the logic's d_cosim image, the whole-path bench at tt
make test       # logic benches, measurement tests, then signoff run on every configuration
make phase-sweep CORNER=tt   # carrier start-phase sweep, recorded in doc/records (outside CI)
```

CI runs `.ci/run`, which checks the tools and calls `make test`.

## Files

| Folder | Holds |
|---|---|
| xschem/ | leaf cells bias, envdet, gain, tmux, vtc, with symbols |
| spice/ | the analog top above the leaves |
| rtl/ | the logic and its d_cosim wrapper |
| tb/ | ngspice decks and the logic benches |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review table, failures, records |
| tests/ | measurement tests and their cases |
