# hulwake datasheet

hulwake measures the strength of the 13.56 MHz field on the listen path of an NFC chip and raises a wake flag when it is strong enough. It is built in SKY130 (sky130A) and runs from one 1.6 to 2.0 V supply over 0 to 70 C. The analog path draws 1.45 uA at 1.8 V and 27 C (wake bench at tt, VTC core, detector and gain stage extracted, bias and multiplexer schematic).

The carrier at the tuned coil is rectified by a MOS envelope detector, amplified by an open-loop PMOS differential stage and applied to the p-wells of two matched, body-driven current-starved delay channels. Once every 20 us both channels start on the same edge. The signal channel's p-well follows the positive gain output and the reference channel's the negative one, so the time between the two channels' edges grows with the field and is zero without it. The logic counts both edges of the 16 MHz clock between the two channels' edges, so the count's LSB is half a clock (31.25 ns), publishes the count and compares it with a threshold on pins.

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

## Blocks

| Block | Topology | Current budget |
|---|---|---|
| bias | beta multiplier (K = 8) in weak inversion with a cascoded PMOS mirror, giving a PTAT current of 50 nA units; a start-up injector that turns off once the loop runs; the trip level `vtrip` is vdda less a 200 nA copy of the bias current through a string of 19 core resistor units (1.91 MOhm at tt) | 0.25 uA and 0.2 uA of trip current |
| envdet | source-follower envelope detector in its own p-wells: a signal follower whose gate is AC-coupled to `rf_in` through about 1 pF and biased through 1.0 MOhm of high-po resistor, and a matched replica that sets `det_n`, each two W20 L1 units in tubs of their own and on a 50 nA sink with 2 pF at the output; a start-up boost (a ramp-coupled 65 fF kick capacitor and an LVT follower into `ib_env`, cleared once the sinks conduct) brings the gate bias up within the first frame after the supply ramp and draws nothing after | 0.15 uA |
| gain | open-loop LVT PMOS differential pair (four 80 um² units a side, n-well on the tail) on high-po load resistors at a 125 mV common level, gain about 2.6 (104.4 mV out for 39.9 mV in, wake bench at tt, CI run, schematic) | 0.35 uA |
| tmux | transmission-gate multiplexer: in listen mode the p-wells follow the gain outputs, in test mode the signal p-well takes `test_in` and the reference p-well is grounded | none |
| vtc | two current-starved channels, each a 3.7 pF MIM timing capacitor precharged to vdda and discharged by two body-driven and three weak nfet units (W4 L8) mirrored from `ib_vtc`; a two-stage comparator (NMOS pair on a 10 nA current-source load, LVT PMOS second stage) against `vtrip`, both inputs held once it fires, inner nodes cleared by `vtc_reset`, and a clamp that stops the ramp one Vsg under vdda once it has fired | 0.5 uA |
| logic | frame sequencer, two-flop synchronisers on both clock edges for each done line, a 9-bit up/down counter of half clocks preset to 64 and saturating at 0 and 511, threshold compare | reported apart |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdda, vssa | supply | 1.6 to 2.0 V | analog path |
| vccd, vssd | supply | same rail as vdda | logic, split only so that its current is read apart |
| rf_in | in | analog | carrier from the tuned coil, 10 to 100 mV peak specified |
| test_in | in | analog | tester level from a pad, 0 to 250 mV |
| test_mode | in | logic | 1 admits `test_in` to the VTC |
| clk | in | logic | 16 MHz, 45 to 55 % duty; both edges are counted |
| rst_n | in | logic | asynchronous assert, synchronous release |
| threshold[8:0] | in | logic | static wake threshold count |
| count[8:0] | out | logic | last frame's count, LSB 31.25 ns, zero field 64 |
| wake | out | logic | count at or over threshold, updated each frame |
| valid | out | logic | one-clock strobe when the count updates |

## Operation

A frame is 320 clocks (20 us). `vtc_reset` is high for the first 8 clocks (0.5 us), which precharges both timing capacitors and clears the comparators. When it falls both ramps start. Each channel's done line rises when its ramp crosses `vtrip`. Each done line is sampled on both clock edges by two synchronisers of two flops each, and the falling-edge copy is retimed on the rising edge. A channel is armed only after its done line has been seen low in a sample used from clock 11, and its edge is the next high sample of either copy. Once both channels have armed, the counter, preset to 64, adds one LSB for each half-clock sample in which only the signal edge has been seen and takes one off for each in which only the reference edge has been seen, so it moves by 0, ±1 or ±2 a clock and saturates at 0 and 511. At the end of the frame the count is published with a `valid` strobe and `wake` is set when the count is at or over the threshold. A frame in which either channel has not fired by clock 319 publishes the preset, so a done line stuck high or low reads as no field. A zero field reads 64. The threshold is written as 64 plus the wanted field count in LSB, and the benches use 96.

The clock's duty sets the two half-clock LSBs, 28 to 34 ns from 45 to 55 % duty. The benches run a 50 % clock with 2 ns edges. At 45 % and 55 % the vtc bench at ff_hot and 2.0 V, where the steps are smallest, still reads 64 count steps, with a smallest count increment of 2 LSB (`make duty`, doc/records/duty_ff_hot.txt, every block extracted).

In test mode (`test_mode` high) the signal p-well takes the tester level from `test_in` and the reference p-well is grounded, so the VTC can be characterised from the pad. A change of `test_mode` clears `wake`, and the two frames after it publish nothing.

## Results

Every row of the specification, with its limit, its worst figure over the corners and supplies it names, where that figure was found, and what it comes from. The corners are tt (1.8 V, 27 C), ss_cold (ss devices, high R and C, 1.6 V, 0 C) and ff_hot (ff devices, low R and C, 2.0 V, 70 C); the VTC rows run at 1.6 and 2.0 V at each. Every analog block is its extracted layout (capacitance only) in every bench, and the nets between blocks carry estimated wire loads. The logic runs as RTL in Icarus through d_cosim. The figures are those of the CI run of `signoff run` on the six configurations (signoff/hulwake.toml, vtc_core.toml, envdet_core.toml, gain_core.toml, bias_core.toml and tmux_core.toml) on a clean clone of commit cae5ac7, each of which ends SIGNOFF PASS.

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
| Wake set and clear over 8 mismatch samples | as above | 39.57 us, clear over 62 us | every sample (19.57 us in five of eight) | wake | extracted |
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

The largest count of the vtc bench is 385, in test mode at 250 mV and ss_cold and 1.6 V, under the hold at 511. At tt the wake bench reads 157 and 158 in the full frames of the 100 mV carrier, 64 with no field and 65 to 66 with the 10 mV carrier, against the threshold of 96.

The wake bench runs a 10 us supply ramp, and its 100 mV carrier starts 10.75 us after the ramp ends, the slowest start that the start sweep finds at tt: frame 1 still reads a carrier that starts 10.7 us after the ramp and no longer one that starts 10.75 us after it (`make start-sweep`, doc/records/start_sweep_tt.txt, every block extracted). A carrier from the end of the ramp sets wake in 30.32 us. At ss_cold the slowest start found is 35 us after the ramp, in settled frames, with 35.32 us, and at ff_hot 10.0 us, with 40.32 us (doc/records/start_sweep_ss_cold.txt and start_sweep_ff_hot.txt, every block extracted). The first conversion after power-up reads low, because the comparators' trip hold capacitors pull the trip level down as frame 1 starts (doc/failures.md), and that sets these slowest starts. The model, which does not carry it, finds the slowest start at 12.5 us with 37.78 us, and 37.75 us in settled frames (doc/records/model_start_tt.txt).

The benches were also run once at the crossings of the ranges: ss devices at 2.0 V and 0 C, ff devices at 1.6 V and 70 C, ss devices with low R and C, and ff devices with high R and C (`make crossings`, doc/records/crossings.txt, every block extracted, half clocks). Every row's figure is met there: the reference settles within 5.27 us and the detector's gate bias within 6.58 us of the ramp, the supply stays at or under 1.80 uA, wake sets in 39.57 us at most and stays clear over 62 us, the count steps read 64 with a smallest increment of 2 LSB or more, and the longest delay is 17.48 us (ff devices with high R and C).

## VTC delay against input

![VTC delay against test input](vtc_delay.png)

The signal channel's delay against the tester level at each corner and supply, from the vtc bench (65 levels in one transient). The delay falls almost linearly with the input, by 41 us/V at ss_cold, 31 us/V at tt and 22 us/V at ff_hot (the transistors' figure that the model bench prints, extracted core). The longest delay is 16.99 us at ss_cold and 1.6 V, the least span 5.40 us at ff_hot and 2.0 V, the deviation from the best-fit line at most 2.92 % and the DNL at most 0.20 LSB (vtc bench of the CI run, extracted core, drawn by `make plots`). On half clocks the count runs from 64 or 65 at zero input to between 236 (ff_hot, 2.0 V) and 385 (ss_cold, 1.6 V) at 250 mV.

## Count against carrier amplitude

![Count against carrier amplitude](count_amplitude.png)

The count that the real-number model reads after four frames at each amplitude, with its parameters fitted at tt on the transistors, VTC core, detector and gain stage extracted, bias and multiplexer schematic (`make model-amplitude`, doc/records/model_amplitude_tt.txt). The count stays at 65 up to about 11 mV, reaches the threshold of 96 at 53.2 mV and saturates at 302 from about 500 mV, where the detector output is clipped by the gain stage. A 10 mV carrier reads 65 and a 100 mV carrier 157. Over the 65 test-mode inputs the model reads 64 steps with a DNL of 0.18 LSB, and over 4097 levels it gives 239 codes with none missing (`make model-linearity`, doc/records/model_linearity_tt.txt).

## Supply current

![Analog supply current against supply](supply_current.png)

The analog current averaged over the whole wake bench (carrier on and off), at tt over 0, 27 and 70 C and at ss_cold and ff_hot at their own temperatures, each at 1.6, 1.8 and 2.0 V (`make supply-table`, doc/records/supply.txt, every block extracted). It is 1.45 uA at tt, 1.8 V and 27 C. It rises by about 7 % from 1.6 to 2.0 V and by about 20 % from 0 to 70 C, because the bias currents are PTAT, and it is at most 1.94 uA (ff_hot, 2.0 V) against the limit of 5 uA.

## Noise

ngspice has no periodic noise analysis, so the noise of the clocked path is an estimate. A `.noise` analysis of the front end at rest, with the ramps held in their precharge, gives 234 uV rms at tt at the p-well inputs, differential, from 10 Hz to 100 MHz. The same deck measures the signal channel's delay gain about the zero-field p-well level, 31.5 us/V at tt, and the product is a count noise of 0.24 LSB rms at tt and at most 0.28 LSB rms at ss_cold (project row noise_count, at most 1 LSB rms, CI run, every block extracted). Before the detector's gate resistors were cut to a third, the same figure was 266 uV at tt. The 0.24 and 0.28 LSB figures are the front end's share only: the deck holds the ramps in their precharge, so the timing currents' own noise is not in them, nor in row noise_count. That noise is estimated here by hand and is of the same order. The kT/C noise of a 3.7 pF timing capacitor is 33 uV, 1.2 ns on a ramp of about 27 mV/us at tt. That ramp means a discharge current of about 100 nA (3.7 pF times 27 mV/us), whose shot noise integrated on the capacitor, sqrt(q·I·T)/C, is 108 uV over a 10 us ramp and 128 uV over 14 us, 4.0 to 4.7 ns. Each channel has its own starving and weak units, so the two channels' shot noise adds in the count: 5.7 to 6.7 ns rms, 0.18 to 0.21 LSB (one LSB is 31.25 ns). This counts shot noise alone; the mirror's other noise sources are not in it, and no run checks it.

## Channel offset

Over 30 mismatch samples at tt the zero-field count is 65.9 ± 5.1 LSB, the 10 mV count 67.2 ± 5.1 LSB and the 100 mV count 159.2 ± 8.9 LSB, so the threshold of 96 sits 5.97, 5.70 and 7.14 standard deviations from them (`make wake-mismatch`, doc/records/wake_mismatch_tt.txt, every block extracted). With the bias and the multiplexer still schematics the same run gave 62.8 ± 4.9, 64.2 ± 4.8 and 157.0 ± 9.6 LSB, and on the schematic front end 64.9 ± 5.1, 67.3 ± 5.0 and 168.6 ± 10.5 LSB. The spreads agree within the sampling error of 30 samples, and the means move by up to 3 LSB between the runs because each draws different values for every device once the netlist changes. The 100 mV count is lower by about 11 LSB, mostly because the detector's gate resistors are now a third of their former value and its 100 mV difference is 35.7 mV against 39.9 mV at tt (wake bench, CI run). The detector followers (W40 L1 in two units) give most of the front end's share.

## Supply sensitivity

The trip level follows vdda while each ramp holds its own charge, so a supply step that falls between the two channels' edges moves that frame's count. With a 100 mV carrier at tt, steps of +20 and −20 mV placed 8.5 us after the release, between the signal edge at 8.2 us and the reference edge at 10.7 to 11.9 us, move the count by −0.33 and −0.45 LSB/mV, and steps of +50 and −50 mV by −0.32 and −0.53 LSB/mV (`make supply-step`, tb/supply_step.sp, doc/records/supply_step_tt.txt, every block extracted). A supply that moves by 1 mV inside a conversion therefore moves that count by about half an LSB. A steady supply change does not move the count: the frame after each step, converting entirely at the new supply, reads 158 to 160 as the frames before it do. Referencing the timing path to vdda would remove this, and is later work.

## Layout

Every analog block is drawn, each by one Magic Tcl script with the kit's device generators, and each extracted netlist (capacitance only) replaces its schematic in every bench of signoff/hulwake.toml. Each block is clean in Magic's and KLayout's DRC and matches its schematic in netgen, and has a configuration of its own with one row on the block alone (`signoff run` on signoff/vtc_core.toml, envdet_core.toml, gain_core.toml, bias_core.toml and tmux_core.toml). The nets between blocks keep their wire estimates in the analog top until a drawn top level replaces them.

| Block | Script | Size | What the drawing matches |
|---|---|---|---|
| vtc | layout/vtc.tcl | 159.1 × 128.4 um | starving devices in mirrored deep n-well tubs with dummies, timing capacitors in a common-centroid MIM array, comparators facing each other across one wiring channel |
| envdet | layout/envdet.tcl | 157.7 × 94.2 um | signal and replica followers as two units each in a common-centroid row of six deep n-well tubs (dummy, A, B, B, A, dummy), sinks in one row with dummies, hold and coupling capacitors in one 22 um MIM row mirrored about the centre, gate resistors as mirrored serpentines, the `rf_in` lead between `vssa` guards on the signal side only |
| gain | layout/gain.tcl | 49.4 × 90.3 um | pair units in a common-centroid quad (A B B A over B A A B) with dummies in one n-well on the tail, load serpentines interdigitated A B A B between dummies, tail mirror with its diodes among the tail units |
| bias | layout/bias.tcl | 101.4 × 95.6 um | the beta multiplier's unit at the centre of its eight K devices in one row with dummies, the nbias outputs centred above it, the PMOS mirror symmetric about its middle unit (outputs, reference and diode pairs), the 7 core and 19 trip resistor units interdigitated on one centroid with three dummies, the trip capacitor beside the array, the start-up devices at the ends of the loop's rows |
| tmux | layout/tmux.tcl | 11.2 × 17.6 um | the select inverter, then the test, signal and reference gates and the reference well's pull-down in one row of columns (PMOS over NMOS), inputs entering on the left and the p-well outputs leaving on the right toward the VTC |

![Drawn VTC core](vtc_core.png)

The VTC core's delays run 4.3 to 4.9 % over the schematic's at zero input, mostly through the comparators' first-stage outputs, and the core bench's span over 0 to 250 mV of p-well bias is given in the results table.

![Drawn envelope detector](envdet_core.png)

![Drawn gain stage](gain_core.png)

The gain stage's extracted gain is within 0.02 % of the schematic's at every corner (2.77 at tt, 2.61 at ss_cold, 2.93 at ff_hot, block bench), and its pair n-well extracts at 147 fF against the 150 fF that the schematic assumed.

![Drawn bias block](bias_core.png)

The bias resistor's order and why it tracks are in the design notes ("Bias resistor array"). Every unit of both strings extracts at 99.99 um, so the drawn R_x/R is 19/7 = 2.714.

Over 30 mismatch samples at tt and 1.8 V the signal channel's zero-input delay is 13.75 ± 0.32 us with the drawn bias and 13.72 ± 0.57 us with the bias schematic, and the trip level 1425 ± 16.8 mV and 1432 ± 20.1 mV (`make bias-mismatch`, doc/records/bias_mismatch_tt.txt, core bench with the VTC core extracted in both). Each run draws the core's own mismatch as well, and the two runs draw different values for every device, so the figures compare spreads, not samples. A 30-sample sigma carries about 13 % of sampling error, so the factor of 1.8 between the two delay spreads is more than sampling explains, and we have not found its cause. The drawn bias is not worse than its schematic.

The multiplexer draws 12 to 20 pA in normal operation and at most 21.6 nA in test mode (ff_hot, the select inverter's PMOS off with the full supply across it), and the p-wells follow their sources within 134 uV in normal operation and 0.2 uV in test mode (block bench, tb/tmux_block.sp, extracted, CI run of cae5ac7; the normal-mode error is the 18 pA junction stand-in through the gain stage's 5.7 MOhm load string).

![Drawn test multiplexer](tmux_core.png)

## Logic

The logic is reported apart from the analog current. The kit's stock OpenROAD flow on sky130hd (`bash flow/run.sh`) gives 0 routing and DRC violations, a worst slack of 0.501 ns at the slow and 0.116 ns at the fast Liberty corner with a 5 % derate, and 105.6 uW at 16 MHz at the typical corner with an input activity of 0.1 per clock (CI run). The paths from the falling to the rising clock edge, the retiming of the falling-edge synchronisers, carry the 5 % duty allowance as extra setup uncertainty, and their worst slack is 26.9 ns at the slow corner.

## Open items

Every row of the specification is met, and every analog block is drawn. The nets between blocks still carry estimated wire loads, because there is no drawn top level yet. The first conversion after power-up reads low through the trip level (doc/failures.md), which costs up to 40.32 us of wake latency at ff_hot, inside the 50 us limit. The VTC core's tub dummies still carry n+ on vssa inside the signal p-well. Both stand in signoff/pending.
