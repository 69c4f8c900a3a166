# Design failures

Each failure met in simulation, with its cause and its fix. Figures name the run that showed them.

## Count frozen at the preset

- Seen: the whole-path deck at tt read 32 in every frame, with a 100 mV and with a 10 mV carrier, so wake never set (schematic, first cut of the logic).
- Cause: `sig_done` and `ref_done` fell about 50 ns after `vtc_reset` fell, because the comparators were still overdriven from the last frame. Both lines were high at the first counting clock, both edges were taken as seen together, and the counter never moved.
- Fix: a channel now arms only on a low sample of its synchronised done line taken from clock 11, and counts its next rise. After the fix the wake bench at tt reads 93 with the 100 mV carrier and 33 with the 10 mV carrier (schematic, `signoff sim signoff/hulwake.toml wake --corner tt`). The comparators must still recover inside the precharge, which is a circuit repair of its own (below).

## Two logic instances in one deck

- Seen: the first wake deck held a 100 mV path and a 10 mV path, each with its own d_cosim instance of the same Icarus image. The second instance stopped with "This VVP simulation has already run and can not be reused", and no figure was printed.
- Cause: Icarus under d_cosim runs once per ngspice process.
- Fix: the wake deck holds one path, one logic instance and one transient: a 100 mV carrier from zero field, the field removed for two frames, then a 10 mV carrier for 62 us.

## Logic supply not following the swept supply

- Seen: the first decks fed the logic and its interface cells from a `vccd` parameter that a sweep of `vdd` did not move, so a 1.6 V analog path ran against 2.0 V logic.
- Cause: two parameters for one rail.
- Fix: every deck feeds `vdda` and `vccd` from `{vdd}` through sources of their own, so the analog current is still read apart.

## Comparator stuck high at ss_cold and 1.6 V

- Seen: in a test-mode probe of bias, tmux and vtc at ss_cold and 1.6 V, no conversion happened. During the precharge the comparator's tail sat at 0.649 V and its diode node at 0.650 V, and the wake bench read 32 in every frame there (schematic, `signoff sim signoff/hulwake.toml wake --corner ss_cold`).
- Cause: the NMOS input pair (about 0.73 V of gate-source drop at 40 nA) on a PMOS diode load (about 0.96 V) has no room when both inputs sit within 0.4 V of a 1.6 V supply at the slow corner, so the pair runs in triode and the output stays high.
- Fix: the first stage's load is now a 10 nA PMOS current source, a quarter of the 40 nA tail, with no diode drop to pay. At ss_cold and 1.6 V the output stays low with the ramp 50 mV above the trip level and switches with it 50 mV below, for common levels from 1.10 V up to vdda (a block bench of bias, tmux and vtc in test mode, run outside the project and not committed; schematic).

## Comparator still high at the release

- Seen: after a frame whose ramp had run far past the trip level, the done lines took 0.47 to 1.13 us to fall, past the 0.5 us precharge (a block bench of bias, tmux and vtc run outside the project and not committed; tt, schematic, first cell).
- Cause: the comparator started each precharge heavily overdriven, and nothing reset its inner nodes.
- Fix: `vtc_reset` pulls the first stage's output high and the second stage's output low, and switches driven by the output hold both comparator inputs once it fires. Both done lines are at 0 V before every release at every corner and supply, including the frame after a 40 us full-scale frame.

## Comparator lag ate the window

- Seen: with a large low-threshold mirror load for headroom, the longest delay at ss_cold and 1.6 V reached 18.7 to 19.0 us against a 17.5 us budget.
- Cause: the load's 2 pF gate node on a 40 nA stage lagged the 20 to 28 mV/us ramp by 1.9 to 3.5 us, which adds to the delay and nothing to the span.
- Fix: the current-source load above, and a 20 nA sink in place of a latch keeper in the second stage. The lag at ss_cold, 1.6 V and zero input went from 3.5 us to under 0.1 us, and the longest delay there is 16.19 us.

## Channels coupled through the trip level

- Seen: with the reference p-well grounded, the reference delay moved from 13.07 to 13.28 us while only the signal input swept 0 to 250 mV (tt, 1.6 V, schematic, first cell).
- Cause: the trip level `vtrip` has about 2 MOhm behind it. After one comparator fired, its trip-side input went into triode as its tail followed the falling ramp, and its gate charge dragged `vtrip` by about 25 mV under the other channel.
- Fix: both inputs of a comparator are held once it fires, a 0.5 pF capacitor holds the trip side, and nothing in the comparators loads `ib_vtc` any more. The reference delay now moves by 60 to 80 ns over the signal sweep at every corner, and the difference between the channels stays within 2.4 % of its best-fit line (a block bench of bias, tmux and vtc run outside the project and not committed; schematic).

## Well junctions as capacitors

- Seen: the kit's p-well to deep n-well diode (sky130_fd_pr__model__parasitic__diode_pw2dn) and deep n-well to substrate diode (..._ps2dn) carried a false DC current of several microamps in ngspice at some areas and perimeters, for example -3.8 uA for pw2dn at 108.8 um² and 42.4 um, which moved the p-wells by +30 to -20 mV.
- Cause: not found. The junctions are reverse-biased and should carry picoamps.
- Fix: the starving devices' well junctions are drawn as capacitors of the kit's junction capacitance (cj and cjsw of pw2dn and ps2dn) at the working reverse bias, 46.3 fF and 46.6 fF. At tt this agrees with the kit diode's own small-signal capacitance (38.3 fF against 39 fF). Their leakage, picoamps at 70 C against tens of nanoamps in the channels, is left out. The detector followers' wells are not drawn yet.

## Channel offset twice the plan

- Seen: over 8 mismatch samples at tt the zero-field count spread from 26 to 44 (sigma 5.8 counts) against a threshold of 48, and the first circuits' 30-sample run had sigma 5.7 at 10 mV (wake bench, schematic).
- Cause: the VTC's starving units and the detector followers, their sink mirror and the gain pair were sized for current, not for matching. By Pelgrom shares the front end gave 3.8 counts and the VTC 2.5.
- Fix: the VTC units went to W4 L8, the followers from low-threshold W20 L1 to standard W20 L1 (a smaller matching constant at the same gate load on the 1 pF coupling capacitor), the sink mirror to W12 L6 and the gain pair to L2 with its n-well on the tail. Larger followers cut the 100 mV detector output from 44 mV to 17 to 30 mV, and a larger pair kicked the detector outputs up at power-up so that the followers stayed off for about 55 us at ss_cold, so both stopped there. Over 30 samples at tt the zero-field count is 31.6 ± 2.6 and the 10 mV count 32.5 ± 2.4, 6.4 sigma under 48, and the 100 mV count 84.7 ± 5.4, 6.9 sigma over it (doc/records/wake_mismatch_tt.txt). The gain stage's gain fell from 3.1 to 2.8 with the longer pair.
- The followers' well junctions are drawn as capacitors for the same reason as the VTC's (64 fF p-well to deep n-well, 69 fF deep n-well to substrate, each at its working bias).

## Extracted VTC core too slow at ss_cold

- Seen: the extracted core's delays run 18 to 22 % over the schematic's. At ss_cold and 1.6 V the zero-input edge falls after the 19.5 us window, so core_span has no value there, and at ss_cold and 2.0 V the longest delay is 19.18 us against 18 us (`signoff run signoff/vtc_core.toml`, extracted).
- Cause: the first layout routes nets that leave a row on metal2 trunks at the cell's left and right margins. They add about 40 fF to each comparator's inner nodes and 382 fF to each ramp. With the comparator nodes' wiring removed from the extracted netlist, the ss_cold 1.6 V delay falls to 17.35 us, and with only the ramps' removed to 18.59 us (plain ngspice on the extracted netlist).
- Fix: the two PMOS rows were merged into one that faces the comparators' NMOS row across a single wiring channel, so o1, o2, the inputs and the done lines run only there (3 to 9 fF each); nets that span channels climb on local metal4 trunks; each ramp leaves the MIM array by one lead from its outer unit. The cell shrank from 189.8 × 157.5 um to 161.1 × 129.4 um. The extracted delays now run 4.3 to 4.9 % over the schematic's at zero input, the longest is 16.98 us at ss_cold and 1.6 V, and core_span has a value at every corner and supply, least 5.48 us at ff_hot and 2.0 V (`signoff run signoff/vtc_core.toml`, extracted). The o1 nodes are the most sensitive left, about 0.06 us per fF.

## A count step lost at ff_hot

- Seen: the vtc bench reads 63 steps at ff_hot and 1.6 V, and 62 to 64 over mismatch samples at ff_hot and 2.0 V (schematic, before the clamp below). With the clamp and the extracted core it reads 64 at five of the six corner and supply points and 63 at ff_hot and 2.0 V, and over the 8 mismatch samples there five read 64, two 63 and one 60 (CI run). At 246 mV the signal edge moved 1.13 clocks from the step before while the reference edge moved 4.8 ns across a clock edge, so the count stood still.
- Cause: the reference edge still drifts 44 to 63 ns over the signal sweep through the shared trip level, and at the fast end a step is only 1.1 to 1.4 clocks, so one crossing of a clock edge by the reference can cancel a step.
- Attempt 1: a larger capacitor on `vtrip` (32 um and 48 um squares against 16 um), to soak up the comparators' charge. At ff_hot and 1.6 V the drift read 43 ns and 60 ns and the steps 63 and 64, with DNL 0.10 and 0.25 LSB (`signoff sim signoff/hulwake.toml vtc --corner ff_hot --at vdd=1.6` on scratch copies). The drift did not fall, and the one run with 64 steps owes it to where the edges fell against the clock, so the change was not kept.
- Attempt 2: a clamp on each ramp, a diode-connected PMOS from vdda switched on by the channel's own done line, so that a fired ramp stops about one Vsg under vdda instead of running down into the starving devices' triode region. Block runs with an ideal buffer in turn on each shared net of the signal channel (outside the project, schematic) had shown two paths: at the top of the span the starving devices' drains fell to 0.07 V, and the precharge then kicked `ib_vtc` by an amount that followed the last frame's input, and at the low end the signal comparator loaded `vtrip` through its trip-side gate until it fired. The clamp removed the first. In the vtc bench at ff_hot the reference edge no longer moves over the top 110 mV (0.0 to 0.1 ns a step), but it still drifts 31 ns over the first 140 mV at 1.6 V and 30 ns at 2.0 V, and at 1.6 V a step is lost at 39 mV, so the bench reads 63 steps at 1.6 V and 64 at 2.0 V (`signoff sim signoff/hulwake.toml vtc --corner ff_hot --samples 0 --at vdd=1.6,2.0`, schematic). The clamp is kept.
- Attempt 3: the trip level held on each channel's own capacitor from the release until that channel fires, a cascode under each ramp so that the starving devices' drains no longer follow it, and a trip string of 4 units at 8.5 times the bias current (0.44 MOhm) so that the held levels are restored within the precharge. In block runs of 16 frames the reference edge stayed within 4 ns over the sweep at ff_hot. In the vtc bench it did not: the reference edge fell 29 ns at ff_hot and 1.6 V and 220 ns at ss_cold and 1.6 V over the 65 frames, a slow settling that the short block runs had not reached, the bench again read 63 steps at ff_hot and 1.6 V, and the longest delay at ss_cold grew to 18.46 us against 18 us (`signoff sim signoff/hulwake.toml vtc` on a copy of the project, schematic). The change was not kept.
- A last variant kept the clamp and changed only the trip string, to 4 units at 9.5 times the bias current, so that the shared trip level sits on 0.44 MOhm. The reference edge's drift halved, to 15 ns at ff_hot, but the lost step moved to ff_hot and 2.0 V (63) and the longest delay at ss_cold and 1.6 V grew to 18.58 us, so it was not kept either (same bench and copy, schematic).
- Fix: the loss was in the quantisation, not in the VTC. With the clock's rising edges at 1 ns + k·62.5 ns, each published count equals the preset plus the rising edges before the reference edge less those before the signal edge, and re-quantising the CI run's own vtc waveforms on both clock edges gave 64 distinct counts at every corner, supply and sample. The logic now samples each done line on both clock edges and counts half clocks (31.25 ns LSB, preset 64), so a reference edge that crosses one clock edge costs half a signal step of 1.1 to 1.4 clocks instead of all of it. The vtc bench reads 64 steps at ff_hot and 2.0 V, with a smallest count increment of 1 LSB, and 64 in each mismatch sample there (`signoff sim signoff/hulwake.toml vtc --corner ff_hot --at vdd=2.0 --samples 8`, extracted VTC core). The trip-level drift is still there, about 40 ns at ff_hot.

## Model detector fit 9 to 20 % off

- Seen: the model bench fitted its detector law to the transistor detector only within 9 to 20 % at tt, ss_cold and ff_hot (`signoff sim signoff/hulwake.toml model`, schematic).
- Cause: not the law. At ngspice's default reltol of 1e-3 the 5 mV rise (0.13 mV on a 0.44 V node) came out 12 to 20 % high; the zero level was read 28 to 30 us after the supply ramp, while the detector settles for about 80 us; and the small steps followed the 100 mV carrier, whose slow recovery crept into them.
- Fix: the detector deck runs at reltol 1e-4, reads the zero level at 90 us, and takes the small steps straight from zero field before the large ones. The same law now fits within 1.5 to 1.8 % at the three corners, and model_gain is 2.27 to 3.63 % against the extracted core (CI run).

## Model and transistors disagreed on the slowest carrier phase

- Seen: the model's phase sweep found the slowest start at 3.0 us after a conversion start, with wake set in 36.5 us, while the transistor sweeps at tt, ss_cold and ff_hot found it at 0, a carrier that starts with a conversion, with 39.5 us (`make model-phase`, parameters fitted at tt, VTC core extracted; `make phase-sweep`).
- Cause: not the model's onset law. The wake bench's first carrier frame starts 20.8 us after the supply ramp, and the detector followers' gate bias, which comes up through megaohm resistors, is only on at about 29 us at tt (44 us at ss_cold). In that frame the transistors' detector difference is 8.3 mV 4 us after the carrier starts, against 34.5 mV once settled (copies of the wake deck saving the inner nodes, run outside the project and not committed; schematic detector). The model's detector was settled from the start.
- Attempt 1: the detector's rise time constant fitted by least squares over the whole 100 mV rise (1.63 us at tt, against 1.46 us from its 63 % crossing), and the carrier fed through the coil's own build-up (2Q/ω, 0.47 us). The model's slowest phase moved to 2.25 us, set in 37.25 us, and its first-frame counts matched the transistors' with the carrier in a settled frame (118 and 87 at 0 and 3 us, against 117 and 87). Kept.
- Attempt 2: a start-up deck in the model bench puts a 100 mV carrier on four copies of bias, detector and gain at 15, 20, 25 and 30 us after the supply ramp, and the model's hold-capacitor rate follows a fitted logistic turn-on (on at 28.9 us, width 2.5 us at tt). The model now finds the slowest phase at 0, set in 39.5 us, as the transistors do, with set times within 0.005 us of theirs at every phase of the tt sweep and first-frame counts within 3 LSB (`make model-phase`, doc/records/model_phase_tt.txt). Kept. The record was made again on the resized followers below, with the same slowest phase and set time and first-frame counts again within 3 LSB.
- In settled operation, with the carrier from frame 5, the model finds the slowest phase at 1.75 us, set in 37.75 us, with the followers at W40 L1 (same record, remade after the resizing below; at W20 L1 it was 2.25 us and 37.25 us).

## Logic bench edges on a sampling edge

- Seen: moved to half-clock counting, the logic bench's done edges, placed at whole-and-a-half clocks after the release, landed exactly on a falling clock edge at 50 % duty, so the sample that caught them depended on the simulator's event order.
- Cause: the edges had been placed midway between rising edges, which is where the falling-edge synchroniser now samples.
- Fix: the bench places edges at a quarter or 0.3 of a clock, and at 0.2 and 0.9 ns either side of both clock edges where the case needs them near an edge, and any frame whose edge lands within 50 ps of a clock edge fails the bench (`signoff sim signoff/hulwake.toml logic`, 0 failures in 1.9 million checks).

## Wake margin under 5 sigma on half clocks

- Seen: over 30 mismatch samples at tt, on half clocks with the threshold at 96, the 10 mV count was 67.0 ± 5.9 LSB, 4.92 sigma under the threshold, and the zero-field count 65.0 ± 5.8 LSB, 5.34 sigma (`make wake-mismatch`, VTC core extracted, other blocks schematic). The detector difference had a sigma of 1.43 mV and the gain stage's output difference 4.23 mV.
- Cause: the channel offset met its 6 LSB budget, but that budget measured the margin from the preset, while a 10 mV carrier sits 3 LSB above it. The count moves about 1.2 LSB per mV of gain output, so the front end gave about 5.0 LSB and the VTC about 3.1. By Pelgrom shares (the kit's nfet_01v8 threshold term, 3.356 mV·um) the follower pair at W20 L1 gave 1.10 mV, about 80 % of the detector's offset power, and the sink pair 0.55 mV.
- Fix: the followers and their bias copy went to W40 L1 in two fingers, a pair sigma of 0.77 mV, and their well-junction capacitors to 72 fF for the larger tubs. Over the same 30 samples the detector sigma is 1.05 mV, the gain output's 3.28 mV, the zero-field count 64.9 ± 5.1 LSB (6.08 sigma), the 10 mV count 67.3 ± 5.0 LSB (5.70 sigma) and the 100 mV count 168.6 ± 10.5 LSB (6.92 sigma over 96). The 100 mV detector output fell from 42.6 to 39.9 mV at tt, and wake still sets in 39.50 us at every corner, because the larger followers did not slow the detector's start after the supply ramp (wake bench at tt, ss_cold and ff_hot, schematic front end).

## Record decks that read nothing

- Seen: while the noise deck was given its count figure, ngspice reported "no data saved for Noise analysis", and the results of one analysis were not found in the next. The first supply-step deck placed its step 12.6 us after the release, after the reference edge at tt (edges at 7.9 and 11.4 us), so the stepped frame read like the others. The first duty record's table was empty because its recipe looked for a run folder named in another order.
- Cause: a `.save` line limits what `.noise` keeps; ngspice vectors live only in their own plot; the step time was set before the edges were known; the recipe guessed signoff's folder name.
- Fix: the noise deck saves its nodes from the control block after the noise analyses and carries results between analyses in control variables, and its ramp release source has a DC value so that the operating point is precharged. The supply step lands 8.5 us after the release, between the edges. The duty recipe finds the run folders by their duty, and the supply-step and duty recipes print FAILED and exit non-zero when a figure is missing.

## Detector late after power-up

- Seen: with a 100 mV carrier present from the end of a 10 us supply ramp, frame 1, the first whole frame after the ramp, read 75 at tt against the threshold of 96, and wake set 50.32 us after the carrier started (limit 50 us). At ss_cold the same start read 104 and set in 30.32 us (wake deck with `start=0`, VTC core extracted, other blocks schematic, run on the detector as it was before this fix). The earlier phase sweeps started the carrier in frame 1 only, so they never saw this.
- Cause: the followers' gate bias came only from the 50 nA of `ib_env`, which had to charge about 3.5 pF (the two 1 pF gate capacitors through 3.0 MOhm and the three sink gates) to about 0.8 V. In a probe of bias, detector, gain, tmux and VTC after a 10 us ramp the follower gates reached 0.5 V, where the followers start to conduct, only at about 31 us at tt and 47 us at ss_cold, and the detector read about a fifth of its settled difference before that (schematic, run outside the project and not committed).
- Fix: a start-up boost in the detector. The supply ramp couples a 65 fF MIM capacitor's top plate (`kick`) up, an LVT NMOS follower from vdda lifts `ib_env` from it, and an NMOS mirrored from the sinks clears `kick` once the sinks carry current, after which none of the three carries current. The gate resistors went from six units to two a side (1.0 MOhm), so the gates follow `ib_env` within about 1 us. A larger kick capacitor (103 fF with a 2 um LVT device, or 134 fF) overshot `det_n` by 10 to 24 mV at tt and ff_hot, which only the 50 nA sinks can pull back, and a regular-Vt follower could not lift `ib_env` past about 0.82 V at ss_cold, where it settles at 0.88 V. With the boost the gates settle within 1 % in at most 13.1 us after the ramp (ss_cold, 0 C) at every corner at 0 and 70 C (row det_settle, startup bench, detector extracted), and the same carrier reads 124 in frame 1 at tt and 154 at ss_cold, setting wake in 30.32 us.

## First conversion after power-up reads low

- Seen: with the detector settled, a 100 mV carrier from the end of the supply ramp reads 123 in frame 1 at tt, against 157 to 158 in the frames after it, and a carrier that starts 0.2 us before frame 1's conversion start is not read by that frame (94), while one that starts at frame 2's conversion start is (110). The wake bench's slowest start therefore lies just before frame 1's conversion start (`make start-sweep`, doc/records/start_sweep_tt.txt, VTC core, detector and gain stage extracted, bias and multiplexer schematic).
- Cause: the trip level. Each comparator's trip hold capacitor (0.52 pF) follows `vtrip` until its comparator fires and then holds it. Frame 0 converts while the supply is still ramping, so both hold capacitors freeze near 0.5 V, and when the precharge of frame 1 reconnects them `vtrip` falls from 1.43 V to about 0.81 V and comes back through the 1.91 MOhm trip string over some 12 us, so the reference edge of frame 1 sees a higher trip level than the signal edge. The detector and gain outputs are settled by then (a copy of the wake deck with `start=0` saving the inner nodes, run outside the project and not committed; VTC extracted, other blocks schematic). In later frames the dip is about 17 mV.
- The model does not carry the dip, so its start record finds the slowest start later, at 12.5 us with 37.78 us (doc/records/model_start_tt.txt).
- Fix: not made here. A first frame after reset held in its precharge, so that the hold capacitors follow `vtrip` through it, or a larger trip capacitor on vdda, would remove it. Every wake row is met with it, and the start sweeps record its cost: the slowest start at tt sets wake in 39.57 us, and at ff_hot a start 10.0 us after the ramp sets it in 40.32 us, 0.2 us over the 40 us and two clocks that the plan budgets and 9.68 us inside the limit (doc/records/start_sweep_ff_hot.txt, every block extracted).

## Start-up bench blind to the drawn bias

- Seen: with the bias drawn, every run of the startup bench ended in ngspice errors ("iref_ramp equals what?"), so bias_settle gave no value at any corner (`signoff run signoff/bias_core.toml`).
- Cause: the bench read the reference and the start-up branch from device currents inside the bias (`@m.xbias.xmvtc1...[id]`), and the extracted netlist names its devices by number.
- Fix: a 0 V source in the `ib_vtc` lead reads the reference, and copies of the start-up load and injector outside the block, driven through unity buffers from the drawn devices' own nets (`pbias`, `startup_gate`, `nbias`), read the start-up branch. The copies are read at the operating point. Under the trapezoidal rule they read 9 to 12 nA in the transient of the drawn bias where the operating point gives 2.5 nA with the same node voltages within 2 uV, while on the schematic the copies and the devices agree within 0.02 nA (tt, 0 C, decks run outside the project and not committed). That was the ringing of the next item: with Gear's method the copies read 2.52 nA in the transient too, the operating point's figure (tt, 0 C, every block extracted).
- Seen next: with the 0 V source in the `ib_vtc` lead, the run from zero current settled at exactly 10 us at four of six corners, and ref_settle read 10 us against 4.75 us before (CI run of 2d63203).
- Cause: the trapezoidal rule rang in the sensed current at the supply source's breakpoint at 10 us, about 2 nA in 107 nA, outside the 1 % band for one step.
- Fix: the startup deck integrates with Gear's method. ref_settle then reads at most 6.20 us (ss_cold, 0 C) and the run from zero current 4.1 to 5.8 us (`signoff sim signoff/hulwake.toml startup`, every block extracted).
