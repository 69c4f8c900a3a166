# hulwake

hulwake is a field-strength digitizer and wake-up detector for the 13.56 MHz listen path of an NFC chip in SKY130. The carrier from the tuned coil is rectified by a MOS envelope detector, amplified by an open-loop PMOS gain stage and applied to the p-wells of two matched, body-driven current-starved VTC channels. The logic counts both edges of the 16 MHz clock between the two channels' edges once every 20 us, so the count's LSB is 31.25 ns, publishes the count and raises `wake` when the count reaches a threshold on pins. The analog path draws 1.45 uA at 1.8 V and 27 C from a 1.6 to 2.0 V supply (wake bench at tt, every block extracted). The datasheet is [doc/datasheet.md](doc/datasheet.md).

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

The two channels start on the same edge. The signal p-well follows the gain stage's positive output and the reference p-well its negative output, so the time between the edges is odd in the field and zero without it, and the corner shifts of the absolute delay cancel. Each done line is sampled on both clock edges. The counter starts each frame at 64 and adds one LSB for each half-clock sample in which only the signal edge has been seen and takes one off for each in which only the reference edge has been seen, so a zero field reads 64 and the benches use a threshold of 96. A frame in which either channel never fired publishes the preset.

## Results

The results follow the datasheet's table ([doc/datasheet.md](doc/datasheet.md)). Each figure is the worst over the corners, supplies and samples that its row names, from the CI run of `signoff run` on the six configurations in signoff/ on a clean clone of commit cae5ac7 with an empty HOME, with the bench that made it. Every configuration ends SIGNOFF PASS, and `make test` closes "3 passed, 0 failed". Every analog block is its extracted layout (capacitance only) wherever a bench holds it, the nets between blocks carry estimated wire loads, and the logic runs as RTL in Icarus through d_cosim. Parts not built yet stand in [signoff/pending](signoff/pending).

| Row | Limit | Worst figure | Where | Bench | From |
|---|---|---|---|---|---|
| Analog supply current at 1.8 V, tt, 27 C | at most 5 uA | 1.45 uA | tt | wake | extracted |
| Analog supply current, 1.6 to 2.0 V, 0 to 70 C | at most 5 uA | 1.94 uA | ff_hot, 2.0 V | wake | extracted |
| VTC delay span over 0 to 250 mV | at least 4 us | 5.40 us | ff_hot, 2.0 V | vtc | extracted |
| VTC longest delay | at most 18 us | 16.99 us | ss_cold, 1.6 V | vtc | extracted |
| VTC deviation from the best-fit line | at most 8 % (stretch 4 %) | 2.92 % | ss_cold, 1.6 V | vtc | extracted |
| Untrimmed DNL | at most 0.8 LSB | 0.20 LSB | ss_cold, 1.6 V | vtc | extracted |
| Count steps over the 250 mV span | at least 64 | 64, smallest increment 2 LSB | every corner and supply (increment at ff_hot) | vtc | extracted |
| Count steps over 8 mismatch samples | at least 64 | 64, smallest increment 1 LSB | ff_hot, 2.0 V, every sample (increment in samples 1, 2 and 6) | vtc | extracted |
| Wake set, 100 mV peak, tt | at most 50 us | 39.57 us | tt, slowest carrier start | wake | extracted |
| Wake clear, 10 mV peak, tt | clear over at least 60 us | 62 us | tt | wake | extracted |
| Wake set, every corner | at most 50 us | 39.57 us | tt and ff_hot (19.57 us at ss_cold, read in the carrier's first frame) | wake | extracted |
| Wake clear, every corner | clear over at least 60 us | 62 us | every corner | wake | extracted |
| Wake set and clear over 8 mismatch samples | as above | 39.57 us, clear over 62 us | every sample | wake | extracted |
| Reference settling after a 10 us ramp | at most 50 us | 6.20 us | ss_cold, 0 C | startup | extracted |
| Model VTC gain against the transistors | within 5 % | 3.59 % | ff_hot (1.86 % ss_cold, 3.51 % tt) | model | model against the extracted path |
| Model VTC gain, delay per volt | at least 16 us/V | 21.3 us/V | ff_hot | model | model |
| Logic bench around the model, failures | 0 | 0 | Icarus, 45, 50 and 55 % duty | logic | RTL and model |
| Unknown outputs after reset | 0 | 0 | Icarus | logic | RTL |
| Flow violations | 0 | 0 | sky130hd | flow | routed logic |
| Worst slack, slow corner, 5 % derate | at least 0 | 0.501 ns | slow Liberty | flow | routed logic |
| Worst slack, fast corner, 5 % derate | at least 0 | 0.116 ns | fast Liberty | flow | routed logic |
| Logic power at 16 MHz | reported | 105.6 uW | typical Liberty | flow | routed logic |
| No wake after leaving test mode from 250 mV | 0 | 0 | tt | mode_change | extracted |
| No valid in the two held frames | 0 | 0 | tt | mode_change | extracted |
| Detector gate bias settled after a 10 us ramp (project row) | at most 20 us | 14.7 us | ss_cold, 0 C | startup | extracted |
| Front-end noise as a count (project row) | at most 1 LSB rms | 0.28 LSB rms | ss_cold | noise | extracted, estimate from .noise |
| VTC core span alone, p-well bias 0 to 250 mV | at least 4 us | 5.48 us | ff_hot, 2.0 V | core (vtc_core) | extracted |
| Detector supply current alone, carrier on | at most 5 uA | 0.125 uA | ff_hot | block (envdet_core) | extracted |
| Gain stage supply current alone, inputs driven | at most 5 uA | 0.457 uA | ff_hot | block (gain_core) | extracted |
| Bias settling alone after a 10 us ramp, with its clients' gates | at most 50 us | 6.30 us | ss_cold, 0 C | startup (bias_core) | bias extracted, clients schematic |
| Multiplexer supply current alone, both modes | at most 5 uA | 0.0216 uA | ff_hot, test mode | block (tmux_core) | extracted |

Counted on whole clocks, a reference edge that crossed a clock edge cancelled a signal step of 1.1 to 1.4 clocks at the fast corner, and the count read 63 steps at ff_hot and 2.0 V and 60 in the worst mismatch sample (three attempts on the circuit in doc/failures.md). Counted on both clock edges every corner, supply and sample reads 64. The logic's power is reported apart from the analog current.

Every analog block is drawn: the VTC core (layout/vtc.tcl, 159.1 × 128.4 um), the envelope detector (layout/envdet.tcl, 157.7 × 94.2 um), the gain stage (layout/gain.tcl, 49.4 × 90.3 um), the bias block (layout/bias.tcl, 101.4 × 95.6 um) and the test multiplexer (layout/tmux.tcl, 11.2 × 17.6 um). Each is clean in Magic's and KLayout's DRC, matches its schematic in netgen and has its own configuration (`signoff run signoff/vtc_core.toml`, `envdet_core.toml`, `gain_core.toml`, `bias_core.toml`, `tmux_core.toml`). The records outside CI are in doc/records, each made by the make target that its first line names, which also says which blocks were extracted. The start sweeps and the bias mismatch record have every block extracted, and the others the VTC core, the detector and the gain stage, with the bias block and the multiplexer as schematics:

- The carrier start sweep from the end of the 10 us supply ramp finds the slowest start at tt 10.75 us after the ramp, just after the last start that frame 1 still reads, with wake set in 39.57 us, which the wake bench uses. At ss_cold the slowest start is 35 us (35.32 us) and at ff_hot 10.0 us (40.32 us), every block extracted (`make start-sweep`). The first conversion after power-up reads low through the trip level (doc/failures.md).
- Over 30 mismatch samples at tt the zero-field count is 65.9 ± 5.1 LSB, the 10 mV count 67.2 ± 5.1 LSB and the 100 mV count 159.2 ± 8.9 LSB, 5.97, 5.70 and 7.14 standard deviations from the threshold of 96 (`make wake-mismatch`, every block extracted).
- Over 30 mismatch samples at tt and 1.8 V the signal channel's zero-input delay is 13.75 ± 0.32 us with the drawn bias and 13.72 ± 0.57 us with the bias schematic, the VTC core extracted in both (`make bias-mismatch`).
- With the clock at 45 % and 55 % duty the vtc bench at ff_hot and 2.0 V reads 64 steps, with a smallest increment of 2 LSB (`make duty`, every block extracted).
- A supply step between the two edges of a frame moves that frame's count by 0.32 to 0.53 LSB per mV at tt (`make supply-step`, every block extracted).
- At the crossings of the ranges (ss devices at 2.0 V and 0 C, ff devices at 1.6 V and 70 C, ss devices with low R and C, ff devices with high R and C) every figure is met, with the detector's gate bias settled within 6.58 us of the ramp, 64 count steps and a longest delay of 17.48 us (`make crossings`, every block extracted).
- The model gives the count against carrier amplitude (wake from 53.2 mV), the full linearity (64 steps, DNL 0.18 LSB, no missing code over 4097 levels) and the carrier start sweep, in which it finds the slowest start later than the transistors, because it does not carry the first conversion's low reading (`make model-records`, parameters fitted at tt).

## Tools

The project needs these on the path: `signoff` (the project's sign-off command), ngspice 45 with d_cosim, xschem, Icarus Verilog 13, Magic (the drawn blocks' GDS), Python 3 with numpy, GNU make and patch, with the sky130A kit under `$PDK_ROOT`. The blocks' own DRC and LVS targets also use KLayout and netgen, and `make plots` uses rsvg-convert. `signoff run` ends with one verdict line, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, which is not a sign-off.

## Use

```
make            # netlists, the logic's d_cosim image, the whole-path bench at tt
make test       # logic benches, measurement tests, then signoff run on every configuration
make start-sweep CORNER=tt   # carrier start sweep from the end of the supply ramp, recorded in doc/records (outside CI)
make wake-mismatch           # the wake bench over 30 mismatch samples at tt, with the counts' spread
make duty                    # the vtc bench at ff_hot and 2.0 V with the clock at 45 % and 55 % duty
make supply-step             # the count's supply sensitivity at tt
make supply-table            # supply current against supply and temperature, recorded in doc/records
make model-records           # count against amplitude, linearity and carrier start from the model, recorded
make crossings               # benches at the crossings of the ranges, recorded in doc/records (outside CI)
make layout layout-drc layout-lvs   # each drawn block's GDS and its own DRC and LVS runs
make plots PLOT_VTC="tt_1.6V=RUN/vtc_waves.txt ..."   # the datasheet's plots
```

CI runs `.ci/run`, which installs make, patch, Python 3 and numpy where they are missing, checks the tools and calls `make test`. `SIM_FLAGS="-j 2"` on a record target shares the machine.

## Files

| Folder | Holds |
|---|---|
| xschem/ | leaf cells bias, envdet, gain, tmux, vtc, with symbols |
| spice/ | the analog top above the leaves |
| rtl/ | the logic and its d_cosim wrapper |
| tb/ | ngspice decks, the logic benches and the crossings configuration |
| model/ | real-number SystemVerilog model of the path and its bench |
| layout/ | one Magic Tcl script for each drawn block (vtc, envdet, gain), DRC, extraction and LVS targets |
| flow/ | stock OpenROAD flow configuration and script for the logic |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | datasheet and its plots with their generator (plots.py), design review table, failures, records |
| tests/ | measurement and model-fit tests, their cases, and the planted faults |
