# hulwake datasheet

hulwake measures the strength of the 13.56 MHz field on the listen path of an NFC chip and raises a wake flag when it is strong enough. It is built in SKY130 (sky130A) and runs from one 1.6 to 2.0 V supply over 0 to 70 C. The analog path draws 1.45 uA at 1.8 V and 27 C (wake bench at tt, VTC core extracted, other blocks schematic).

The carrier at the tuned coil is rectified by a MOS envelope detector, amplified by an open-loop PMOS differential stage and applied to the p-wells of two matched, body-driven current-starved delay channels. Once every 20 us both channels start on the same edge. The signal channel's p-well follows the positive gain output and the reference channel's the negative one, so the time between the two channels' edges grows with the field and is zero without it. The logic counts 16 MHz clocks between the edges, publishes the count and compares it with a threshold on pins.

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
| bias | beta multiplier (K = 8) in weak inversion with a cascoded PMOS mirror, giving a PTAT current of 50 nA units; a start-up injector that turns off once the loop runs; the trip level `vtrip` is vdda less a 200 nA copy of the bias current through a string of 19 core resistor units (2.11 MOhm) | 0.25 uA and 0.2 uA of trip current |
| envdet | source-follower envelope detector in its own p-wells: a signal follower whose gate is AC-coupled to `rf_in` through about 1 pF and biased through high-po resistors, and a matched replica that sets `det_n`, both on 50 nA sinks with about 2 pF at the output | 0.15 uA |
| gain | open-loop LVT PMOS differential pair (four 80 um² units a side, n-well on the tail) on high-po load resistors at a 125 mV common level, gain about 2.6 (110.5 mV out for 42.6 mV in, wake bench at tt, schematic) | 0.35 uA |
| tmux | transmission-gate multiplexer: in listen mode the p-wells follow the gain outputs, in test mode the signal p-well takes `test_in` and the reference p-well is grounded | none |
| vtc | two current-starved channels, each a 3.7 pF MIM timing capacitor precharged to vdda and discharged by two body-driven and three weak nfet units (W4 L8) mirrored from `ib_vtc`; a two-stage comparator (NMOS pair on a 10 nA current-source load, LVT PMOS second stage) against `vtrip`, both inputs held once it fires, inner nodes cleared by `vtc_reset`, and a clamp that stops the ramp one Vsg under vdda once it has fired | 0.5 uA |
| logic | frame sequencer, two-flop synchronisers, a 9-bit up/down counter preset to 32, threshold compare | reported apart |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdda, vssa | supply | 1.6 to 2.0 V | analog path |
| vccd, vssd | supply | same rail as vdda | logic, split only so that its current is read apart |
| rf_in | in | analog | carrier from the tuned coil, 10 to 100 mV peak specified |
| test_in | in | analog | tester level from a pad, 0 to 250 mV |
| test_mode | in | logic | 1 admits `test_in` to the VTC |
| clk | in | logic | 16 MHz |
| rst_n | in | logic | asynchronous assert, synchronous release |
| threshold[8:0] | in | logic | static wake threshold count |
| count[8:0] | out | logic | last frame's count |
| wake | out | logic | count at or over threshold, updated each frame |
| valid | out | logic | one-clock strobe when the count updates |

## Operation

A frame is 320 clocks (20 us). `vtc_reset` is high for the first 8 clocks (0.5 us), which precharges both timing capacitors and clears the comparators. When it falls both ramps start. Each channel's done line rises when its ramp crosses `vtrip`. A channel is armed only after its synchronised done line has been seen low from clock 11, and the counter, preset to 32, counts up while only the signal edge has been seen and down while only the reference edge has been seen. At the end of the frame the count is published with a `valid` strobe and `wake` is set when the count is at or over the threshold. A zero field reads 32; the benches use a threshold of 48.

In test mode (`test_mode` high) the signal p-well takes the tester level from `test_in` and the reference p-well is grounded, so the VTC can be characterised from the pad. A change of `test_mode` clears `wake`, and the two frames after it publish nothing.

## Results

Every row of the specification, with its limit, its worst figure over the corners and supplies it names, where that figure was found, and what it comes from. The corners are tt (1.8 V, 27 C), ss_cold (ss devices, high R and C, 1.6 V, 0 C) and ff_hot (ff devices, low R and C, 2.0 V, 70 C); the VTC rows run at 1.6 and 2.0 V at each. Wherever a bench holds the VTC, it is the extracted layout of the core (capacitance only); the other blocks are schematics with estimated wire loads. The logic runs as RTL in Icarus through d_cosim. The figures are those of the CI run of `signoff run` on both configurations (signoff/hulwake.toml and signoff/vtc_core.toml) at commit 9af17ac, which ends SIGNOFF OPEN for hulwake, with only the two count-steps rows failing, and SIGNOFF PASS for vtc_core.

| Row | Limit | Worst figure | Where | Bench | From |
|---|---|---|---|---|---|
| Analog supply current at 1.8 V, tt, 27 C | at most 5 uA | 1.45 uA | tt | wake | schematic, VTC extracted |
| Analog supply current, 1.6 to 2.0 V, 0 to 70 C | at most 5 uA | 1.94 uA | ff_hot, 2.0 V | wake | schematic, VTC extracted |
| VTC delay span over 0 to 250 mV | at least 4 us | 5.40 us | ff_hot, 2.0 V | vtc | extracted |
| VTC longest delay | at most 18 us | 16.99 us | ss_cold, 1.6 V | vtc | extracted |
| VTC deviation from the best-fit line | at most 8 % (stretch 4 %) | 2.92 % | ss_cold, 1.6 V | vtc | extracted |
| Untrimmed DNL | at most 0.8 LSB | 0.20 LSB | ss_cold, 1.6 V | vtc | extracted |
| Count steps over the 250 mV span | at least 64 | 63, not met | ff_hot, 2.0 V (64 at the other five points) | vtc | extracted |
| Count steps over 8 mismatch samples | at least 64 | 60, not met | ff_hot, 2.0 V, sample 1 (five samples 64) | vtc | extracted |
| Wake set, 100 mV peak, tt | at most 50 us | 39.50 us | tt, slowest carrier phase | wake | schematic, VTC extracted |
| Wake clear, 10 mV peak, tt | clear over at least 60 us | 62 us | tt | wake | schematic, VTC extracted |
| Wake set, every corner | at most 50 us | 39.50 us | every corner | wake | schematic, VTC extracted |
| Wake clear, every corner | clear over at least 60 us | 62 us | every corner | wake | schematic, VTC extracted |
| Wake set and clear over 8 mismatch samples | as above | 39.50 us, clear over 62 us | every sample | wake | schematic, VTC extracted |
| Reference settling after a 10 us ramp | at most 50 us | 4.76 us | tt, 0 C | startup | schematic |
| Model VTC gain against the transistors | within 5 % | 3.63 % | ff_hot (2.27 % ss_cold, 3.50 % tt) | model | model against extracted VTC |
| Model VTC gain, delay per volt | at least 16 us/V | 21.3 us/V | ff_hot | model | model |
| Logic bench around the model, failures | 0 | 0 | Icarus | logic | RTL and model |
| Unknown outputs after reset | 0 | 0 | Icarus | logic | RTL |
| Flow violations | 0 | 0 | sky130hd | flow | routed logic |
| Worst slack, slow corner, 5 % derate | at least 0 | 0.368 ns | slow Liberty | flow | routed logic |
| Worst slack, fast corner, 5 % derate | at least 0 | 0.151 ns | fast Liberty | flow | routed logic |
| Logic power at 16 MHz | reported | 107.2 uW | typical Liberty | flow | routed logic |
| No wake after leaving test mode from 250 mV | 0 | 0 | tt | mode_change | schematic, VTC extracted |
| No valid in the two held frames | 0 | 0 | tt | mode_change | schematic, VTC extracted |
| VTC core span alone, p-well bias 0 to 250 mV | at least 4 us | 5.48 us | ff_hot, 2.0 V | core (vtc_core) | extracted |

The benches were also run once at the crossings of the ranges: ss devices at 2.0 V and 0 C, ff devices at 1.6 V and 70 C, ss devices with low R and C, and ff devices with high R and C (`make crossings`, doc/records/crossings.txt, extracted VTC core). Every row's figure is met there: the reference settles within 5.25 us, the supply stays at or under 1.80 uA, wake sets in 39.50 us and stays clear over 62 us, the count steps read 64 and the longest delay is 17.49 us (ff devices with high R and C).

## VTC delay against input

![VTC delay against test input](vtc_delay.png)

The signal channel's delay against the tester level at each corner and supply, from the vtc bench (65 levels in one transient). The delay falls almost linearly with the input, by 41 us/V at ss_cold, 31 us/V at tt and 22 us/V at ff_hot (the transistors' figure that the model bench prints, extracted core). The longest delay is 16.99 us at ss_cold and 1.6 V, the least span 5.40 us at ff_hot and 2.0 V, the deviation from the best-fit line at most 2.92 % and the DNL at most 0.20 LSB (`signoff sim signoff/hulwake.toml vtc --samples 0`, extracted core).

## Count against carrier amplitude

![Count against carrier amplitude](count_amplitude.png)

The count that the real-number model reads after four frames at each amplitude, with its parameters fitted at tt on the transistors, VTC core extracted (`make model-amplitude`, doc/records/model_amplitude_tt.txt). The count stays at 33 up to about 10 mV, reaches the threshold of 48 at 49.0 mV and saturates at 151 from about 400 mV, where the detector output is clipped by the gain stage. A 10 mV carrier reads 33 and a 100 mV carrier 84.

## Supply current

![Analog supply current against supply](supply_current.png)

The analog current averaged over the whole wake bench (carrier on and off), at tt over 0, 27 and 70 C and at ss_cold and ff_hot at their own temperatures, each at 1.6, 1.8 and 2.0 V (`make supply-table`, doc/records/supply.txt, extracted VTC core). It is 1.45 uA at tt, 1.8 V and 27 C. It rises by about 7 % from 1.6 to 2.0 V and by about 20 % from 0 to 70 C, because the bias currents are PTAT, and it is at most 1.94 uA (ff_hot, 2.0 V) against the limit of 5 uA.

## Noise

ngspice has no periodic noise analysis, so the noise of the clocked path is an estimate. A `.noise` analysis of the front end at rest, with the ramps held in their precharge, gives 269 uV rms at tt, 258 uV of it below 100 kHz, at the p-well inputs, differential, from 10 Hz to 100 MHz (`signoff sim signoff/hulwake.toml noise`, schematic front end). With the VTC gain of about 29 us/V at tt (model bench) that is about 0.13 of one 16 MHz count, rms. The VTC's own noise is estimated by hand: the kT/C noise of a 3.7 pF timing capacitor is 33 uV, 1.2 ns on a ramp of about 27 mV/us at tt, and the starving current's shot noise over a 10 us ramp adds under 5 uV. These are small beside the quantisation of one count (62.5 ns) and the channel offset (2.6 counts, one standard deviation over 30 mismatch samples at tt).

## Layout

![Drawn VTC core](vtc_core.png)

The VTC core (both channels) is drawn by one Magic Tcl script (layout/vtc.tcl) with the kit's device generators: the starving devices in mirrored deep n-well tubs with dummies, the timing capacitors as a common-centroid MIM array, and the comparators facing each other across one wiring channel. It is 161.1 × 129.4 um (20,844 um²), clean in Magic's and KLayout's DRC, matched to its schematic by netgen, and its extracted wiring totals 812 fF (`signoff run signoff/vtc_core.toml`). Its delays run 4.3 to 4.9 % over the schematic's at zero input, mostly through the comparators' first-stage outputs, and the core bench's span over 0 to 250 mV of p-well bias is at least 5.48 us (ff_hot, 2.0 V). The other blocks are not drawn.

## Logic

The logic is reported apart from the analog current. The kit's stock OpenROAD flow on sky130hd (`bash flow/run.sh`) gives 0 routing and DRC violations, a worst slack of 0.368 ns at the slow and 0.151 ns at the fast Liberty corner with a 5 % derate, and 107.2 uW at 16 MHz at the typical corner with an input activity of 0.1 per clock.

## Open items

Two rows of the specification are not met, and stand in signoff/pending with their best figures after three recorded attempts (the design failures notes, "A count step lost at ff_hot").

- Count steps: 63 at ff_hot and 2.0 V, and 60 in the worst of 8 mismatch samples there. The reference edge still drifts about 40 ns over the signal sweep at ff_hot, because the signal comparator loads the shared trip level until it fires, and at the fast end an input step moves the signal edge only 1.2 to 1.4 clocks. Where the reference edge crosses a clock edge, or settles within a nanosecond of one, a step is lost. The DNL of the unquantised delay is at most 0.20 LSB, so the loss is in the quantisation and not in the transfer curve.

Only the VTC core is drawn; the other blocks are simulated as schematics with estimated wire loads.
