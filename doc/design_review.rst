Design review
=============

The plan was read by reviewers who had no part in it, before the first circuits and again after each change of the architecture, and the circuits were read and simulated three more times. Each finding below has the test or run that covers it and its present result. Results name the run that made them. "CI run" is `.ci/run` on a clean clone of commit cae5ac7, in which every configuration ends SIGNOFF PASS (the run at 2d63203 gives the same figures but for the startup bench's, see doc/failures.md). Every analog block is its extracted layout in every bench of signoff/hulwake.toml, and the nets between blocks carry estimated wire loads.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 1
     - With the trip at a fixed level and the starving current PTAT over R, the delay goes as R·C·VDD/T, so no bias closes the window from 20 us (ss_cold, 2.0 V) to a 3.2 us span (ff_hot, 1.6 V).
     - high
     - Trip level I_x·R_x below vdda with R_x matched to the bias resistor, so the delay goes as R_x·C_t.
     - vtc bench at every corner and both supplies (rows vtc_longest, vtc_span, count_steps); hand check of both ends in the design notes (doc/design_notes.md). Result: longest 16.99 us at ss_cold and 1.6 V, span 5.40 us at ff_hot and 2.0 V, deviation at most 2.92 % (CI run, extracted VTC core).
   * - 2
     - A 4.00 us span is 64 clocks, and the synchronisers make the count ±1, so steps can read 63 while the span passes.
     - medium
     - Fast-end span budget raised, now 5.0 us at ff_hot and 2.0 V.
     - Row count_steps at ff_hot and 2.0 V. Result: on whole clocks 63 at ff_hot and 2.0 V, where the reference edge crossed a clock edge on a step of about 1.2 clocks. Counted on both clock edges (finding 13), 64 at all six corner and supply points, with a smallest count increment of 1 LSB at ff_hot and 2.0 V and 2 to 4 LSB elsewhere (CI run, extracted VTC core).
   * - 3
     - test_mode falling mid-frame with test_in at 250 mV wakes the part with no field.
     - medium
     - test_mode is synchronised and moves test_sel only inside the precharge; two frames are held after a change.
     - Icarus bench tb/logic/mode_change_tb.sv toggles test_mode at each of the 320 clocks of a frame and fails on any valid, count or wake change in a held frame. Result: 0 failures in 1.9 million checks at 45, 50 and 55 % clock duty. The transistor-level run at tt (tb/mode_change.sp, rows mode_exit_wake and mode_exit_valid) reads 306 in test mode, no wake after the exit, no valid in the held frames and 64 in the first frame after them (CI run).
   * - 4
     - A fast ramp starts the beta multiplier through its gate capacitance alone, so a dead start-up circuit passes.
     - medium
     - The startup bench loads the bias with every client gate and adds a run from the zero-current state at full supply; the start-up branch current is printed.
     - startup bench, both runs, at 0 C and 70 C, on the drawn bias. The start-up branch current is read from copies of the start-up load and injector that see the drawn devices' terminal voltages, at the operating point. Result: at most 6.20 us (ss_cold at 0 C) over every corner, branch 2.0 to 3.7 nA once settled (CI run, every block extracted); the drawn bias alone with its clients' schematics settles in at most 6.30 us (row bias_settle, signoff/bias_core.toml).
   * - 5
     - A carrier that starts 1 us after a conversion start is caught by that frame, so the bench missed the slowest phase.
     - medium
     - The wake bench uses the slowest phase of a recorded sweep.
     - ``make start-sweep`` at tt, ss_cold and ff_hot, starting the carrier from the end of the 10 us supply ramp over the first two frames and settled ones (doc/records/start_sweep_*.txt). Result, with every block extracted: at tt frame 1 reads a carrier that starts up to 10.7 us after the ramp, so the slowest start is 10.75 us with wake set in 39.57 us, and the wake deck uses it. At ss_cold the slowest start found is 35 us (35.32 us) and at ff_hot 10.0 us (40.32 us). The earlier phase sweeps, which started the carrier in frame 1 only, found 39.50 us and missed the power-up case of finding C14.
   * - 6
     - A 100 mV carrier steers the pair only 56 to 71 %, so 100 mV does not reach 64 counts.
     - none
     - The 64 steps are the count's resolution, held by count_steps; the count spans carriers from about 10 to 200 mV.
     - Count against carrier amplitude from the model (``make model-amplitude``, doc/records/model_amplitude_tt.txt, parameters fitted at tt, VTC core, detector and gain stage extracted, bias and multiplexer schematic). Result on half clocks: 65 at 5 and 10 mV, 96 from 53.2 mV, 157 at 100 mV, 284 at 250 mV, and 302 from about 500 mV.
   * - 7
     - With the start-up gate on the wrong node, the zero-state run rests at leakage and settling judged against the current 200 us later passes at once.
     - high
     - Both runs are judged against the live operating point solved at the same corner, supply and temperature, and a final current outside 1 % of it fails.
     - startup bench: both runs compare with the operating point and report 300 us (the whole run) when the final current is outside the band or below 10 nA. The planted fault tests/faults/startup_gate.patch (injector gate on pbias) reads 300 us in both runs at tt and fails ref_settle.
   * - 8
     - A counter that runs only from the signal edge to the reference edge reads 0 for a part with a -5 count offset, so full input gives 63 steps.
     - medium
     - The counter starts at a preset and counts up or down; the preset is 64 on half clocks.
     - Logic bench cases with the reference edge first; row count_steps_mismatch. Result: logic bench 0 failures. Over the 8 mismatch samples at ff_hot and 2.0 V every sample reads 64 steps, with zero-input counts from 62 to 69 and a smallest increment of 1 LSB in samples 1, 2 and 6 and 2 LSB in the rest (CI run). On whole clocks the worst sample had read 60.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 9
     - Gating only the comparator's output hides a comparator that has not recovered from the last frame until the release.
     - high
     - The precharge returns both comparators and done lines to low before the release; a channel arms only after a low sample from clock 11 and counts its next rise; nothing is counted until both channels have armed.
     - Logic bench frames with done lines that clear 0.6 us late and with each line stuck high. Result: 0 failures; a copy of the half-clock logic that arms from clock 10 fails 9 checks, and a copy that counts before both channels arm fails 9 (copies run outside the project, not committed). In the circuit, vtc_reset now resets the comparator's inner nodes, and the vtc bench's release_high (frames whose done lines were not both low at the release) is 0 at every corner and supply.
   * - 10
     - The delay falls as the supply rises, so the worst ends are ss_cold at 1.6 V and ff_hot at 2.0 V.
     - medium
     - Hand checks and the mismatch run of the steps moved to those supplies.
     - VTC rows at both supplies; count_steps_mismatch at ff_hot and 2.0 V. Result: the vtc bench runs both supplies at every corner, and the delay falls by 3 to 4 % from 1.6 to 2.0 V as found.
   * - 11
     - With the first cut's curvature the last input steps are about 0.8 of the mean, so 68 clocks of span give only 62 or 63 distinct counts.
     - medium
     - Steps counts distinct counts; fast-end span budget 5.0 us.
     - Rows count_steps and count_steps_mismatch. Result: DNL at most 0.20 LSB and 64 steps at every corner, supply and sample on half clocks (CI run, extracted VTC core).
   * - 12
     - Leaving test mode after a 250 mV tester level holds wake high with no field.
     - low
     - A change of test_sel clears wake.
     - The logic bench checks at every one of its 644 test_sel changes that wake is low on that clock, half of them from frames that woke. Result: 0 failures.

Review of the first circuits
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - C1
     - The count read the preset in every frame because both done lines were still high at the first counting clock.
     - high
     - Arming after a low sample (logic); comparator inner nodes cleared by vtc_reset (circuit).
     - wake bench at tt. Result on half clocks: 157 and 158 in the full frames of the 100 mV carrier, 64 with no field and 65 to 66 with the 10 mV carrier, wake set in 39.57 us and clear over 62 us (CI run, carrier at the slowest start). The comparators recover inside the precharge: release_high is 0 in the vtc bench at every corner and supply.
   * - C2
     - Two d_cosim instances of one image in a deck stop the second.
     - high
     - One logic instance and one transient per deck.
     - wake and vtc decks. Result: one instance each.
   * - C3
     - The comparator sat in triode at ss_cold and 1.6 V and held its output high.
     - high
     - A comparator with headroom for inputs from vdda down to 0.1 V below the trip level.
     - vtc bench at ss_cold and 1.6 V, and a DC run of the comparator there. Result: the first stage's load is a 10 nA current source; the output holds low with the ramp 50 mV above the trip level for common levels from 1.10 V to vdda, and the vtc bench converts at ss_cold and 1.6 V (longest 16.99 us, extracted VTC core).
   * - C4
     - The well junctions of the detector followers and starving devices were missing.
     - medium
     - Kit diodes or their area's capacitance in the schematics.
     - The starving devices' and the detector followers' junctions are drawn as capacitors of the kit's junction capacitance at their working bias, because the kit diodes carried a false DC current in ngspice (doc/failures.md).
   * - C5
     - The reference delay moved by 0.2 us while only the signal input swept, through a shared net.
     - low
     - Find and stiffen the net.
     - The net was vtrip. Both comparator inputs are held once it fires. Result: the reference delay moves 44 to 63 ns over the signal sweep (vtc bench, every corner), against 0.2 us before, and the channel difference stays within 2.4 % of its best-fit line (a block bench of bias, tmux and vtc run outside the project and not committed; schematic). Block runs with an ideal buffer on each shared net in turn then found two more paths: the starving devices' drains ran into triode at the top of the span, so the precharge kicked ib_vtc by an amount that followed the input, and the signal comparator loads vtrip until it fires. A clamp now stops each fired ramp one Vsg under vdda, which removed the first (the reference edge does not move over the top 110 mV); the second still drifts the reference edge about 40 ns at ff_hot. On whole clocks that cost a count step (three attempts in doc/failures.md); on half clocks it costs none (finding 13).
   * - C6
     - The channel offset was 5.7 counts over 30 samples at tt.
     - high
     - Size the offset-setting devices for 3 counts.
     - VTC, detector followers, sink mirror and gain pair resized, and on half clocks the followers once more to W40 L1. Whole path over 30 samples at tt (``make wake-mismatch``, doc/records/wake_mismatch_tt.txt, every block extracted): zero field 65.9 ± 5.1 LSB (5.97 sigma under 96), 10 mV 67.2 ± 5.1 LSB (5.70 sigma under 96), 100 mV 159.2 ± 8.9 LSB (7.14 sigma over 96).
   * - C7
     - The logic rail followed a parameter that a supply sweep did not move.
     - low
     - Every deck feeds vdda and vccd from ``{vdd}``.
     - wake, vtc, mode_change and startup decks. Result: done.
   * - C8
     - The leaf schematics were grids of devices joined only by labels.
     - medium
     - Redraw with wires.
     - bias, envdet, gain and tmux redrawn, each shown equal to its former netlist by netgen; vtc redrawn with the new comparator, its netlist shown equal to the hand netlist it was designed from.

Review of the half-clock counter and the drawn blocks
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 13
     - On whole clocks a reference edge that moves across a clock edge cancels a signal step of 1.1 to 1.4 clocks, so a step is lost at the fast end by the luck of the clock phase.
     - high
     - The logic samples each done line on both clock edges and counts half clocks: 31.25 ns LSB, preset 64, threshold 96 on the benches.
     - Rows count_steps and count_steps_mismatch, with the smallest count increment printed. Result: 64 steps at every corner and supply and in all 8 samples. The smallest increment is 2 LSB at ff_hot at both supplies and in samples 3, 4, 5, 7 and 8 there, 1 LSB in samples 1, 2 and 6, 3 at tt at both supplies, and 4 at ss_cold at both supplies (CI run). With the clock at 45 % and 55 % duty the vtc bench at ff_hot and 2.0 V reads 64 steps with a smallest increment of 2 LSB (``make duty``, doc/records/duty_ff_hot.txt, every block extracted).
   * - 14
     - With steps of ±2 a clamp on the present value wraps from 510 to 0 or from 1 to 511, and a done line stuck low runs the count to a false wake.
     - medium
     - The counter saturates on the sum; nothing is counted until both channels have armed; a frame in which either channel has not fired by clock 319 publishes the preset.
     - Logic bench cases that step +2 from 510 and −2 from 1 and hold there, and each done line stuck high and stuck low, alone and together, with and without a field. Result: 0 failures, no wake in any stuck case. Copies of the logic that wrap instead of saturating, or publish the count of a frame in which a channel never fired, each fail 42 checks (copies run outside the project, not committed).
   * - 15
     - Once a block is drawn its benches simulate the extracted layout, so a circuit fault planted only in the schematic would be caught as an LVS mismatch and not by its row.
     - medium
     - A circuit fault in a drawn block patches the block's schematic and its layout script alike.
     - The starving-body fault patches both the vtc schematic and layout/vtc.tcl, and fails model_vtc_gain (CI run). The drawn bias takes every device's nets from the schematic's netlist, and the channel beside the start-up injector already carries a pbias track for the start-up load, so the start-up fault's schematic patch is drawn as it is: its build makes the netlists and the layout, the extracted bias carries the injector's gate on pbias, and LVS matches (Magic and netgen on a patched copy). It fails ref_settle in signoff/hulwake.toml and bias_settle in signoff/bias_core.toml (``signoff run signoff/bias_core.toml``; CI run).
   * - 16
     - A unit set by R alone would give R_x/R = 2.5 and a longest delay 8.6 % over the present one.
     - low
     - R and R_x are drawn from one unit, 7 and 19 of it.
     - layout/bias.tcl draws the 7 core and 19 trip units of one res_high_po_0p35 of length 100 in one interdigitated row with a common centroid and dummies, and Magic extracts each unit at L = 99.99 um, so R_x/R = 2.714 (design notes, "Bias resistor array"). With the bias drawn vtc_longest is 16.99 us at ss_cold and 1.6 V, as with its schematic (CI run).

Review of the built specification
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - C9
     - The lost count step is a coincidence of the quantisation, not a fault of the VTC.
     - high
     - Count both clock edges (finding 13).
     - As finding 13.
   * - C10
     - The noise bench had no row, so CI never ran it.
     - low
     - Row noise_count: the front end's p-well noise from .noise times the delay gain measured in the same deck, over the LSB, at most 1 LSB rms.
     - noise bench at every corner. Result: 0.24 LSB rms at tt (234 uV rms at a delay gain of 31.5 us/V), at most 0.28 LSB rms at ss_cold (CI run, every block extracted, an estimate from .noise).
   * - C11
     - The model found its slowest carrier phase at 3.0 us, the transistors at 0.
     - medium
     - The model bench fits the detector's rise by least squares and its start-up after the supply ramp from a deck of its own, and the model's phase sweep is compared with the transistors'.
     - ``make model-start`` (doc/records/model_start_tt.txt) against ``make start-sweep CORNER=tt``. Result: the cause was the detector's start-up, not its onset, and the model then matched the transistors' slowest phase (two attempts in doc/failures.md). With the detector's start-up boost the transistors' detector comes up faster than the settled law right after the ramp, and their first conversion reads low through the trip level, which the model does not carry, so the model now finds the slowest start at 12.5 us after the ramp with 37.78 us against the transistors' 10.75 us with 39.57 us (doc/failures.md, "First conversion after power-up reads low").
   * - C12
     - The 30-sample record at tt predated the ramp clamp and the drawn core.
     - low
     - Remake it on the present circuit, in LSB, with the distance of each case from 96 in standard deviations.
     - ``make wake-mismatch`` (doc/records/wake_mismatch_tt.txt, tb/wake_mismatch.py). Result: first remade, the 10 mV case lay 4.92 sigma under 96; with the followers at W40 L1 it lay 5.70 sigma under (doc/failures.md, "Wake margin under 5 sigma on half clocks"). Remade with the detector and the gain stage drawn: zero field 6.74 sigma under, 10 mV 6.56 sigma under and 100 mV 6.39 sigma over, so the drawn front end's offset is no worse than the schematic's (zero-field sigma 4.9 against 5.1 LSB). Remade with every block drawn: zero field 5.97 sigma under, 10 mV 5.70 sigma under and 100 mV 7.14 sigma over (zero-field sigma 5.1 LSB).
   * - C13
     - The trip level follows vdda while each ramp holds its charge, so a supply step between the two edges moves that frame's count.
     - medium
     - Measured and stated in the datasheet; referencing the trip to the ramp's own start is later work.
     - ``make supply-step`` at tt (tb/supply_step.sp, doc/records/supply_step_tt.txt, 100 mV carrier, every block extracted). Result: −0.33 and −0.45 LSB/mV for steps of +20 and −20 mV, −0.32 and −0.53 LSB/mV for +50 and −50 mV (−0.45, −0.50, −0.36 and −0.58 with the bias schematic).

Review of the signed-off circuit
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - C14
     - A 100 mV carrier already present as the supply comes up set wake 57.5 us after it started at tt, because the followers' gate bias was charged by the 50 nA of ``ib_env`` alone, and the phase sweeps never started the carrier in frame 0.
     - high
     - A start-up boost in the detector (a ramp-coupled kick capacitor, an LVT follower that lifts ``ib_env`` and a device that clears the kick once the sinks conduct) and two gate resistor units a side instead of six. The wake deck runs a 10 us supply ramp and its carrier starts at the slowest start of a sweep that begins at the end of the ramp.
     - Row det_settle (startup bench, at every corner at 0 and 70 C): the follower gates settle within 1 % in at most 14.7 us after the ramp (ss_cold, 0 C; CI run, every block extracted; 13.1 us with the bias schematic). The wake deck with the carrier from the end of the ramp read 75 in frame 1 at tt and set wake in 50.32 us before the fix, and reads 123 and sets it in 30.32 us after it. ``make start-sweep`` at tt with every block extracted (27 starts from 0 to 50.8 us, doc/records/start_sweep_tt.txt): slowest start 10.75 us after the ramp, wake set in 39.57 us, which the wake deck uses. At ss_cold the slowest start found is 35 us (35.32 us) and at ff_hot 10.0 us (40.32 us) (doc/records/start_sweep_ss_cold.txt and start_sweep_ff_hot.txt, every block extracted). The first conversion after power-up still reads low through the trip level, not the detector (doc/failures.md, "First conversion after power-up reads low").
   * - C15
     - The datasheet and design notes gave R_x as 2.11 MOhm and the unit as about 111 kOhm.
     - medium
     - Figures and hand check corrected.
     - The kit's unit at L = 100 um is 100.5 kOhm at tt (an operating point of one unit), so R_x = 1.91 MOhm and R = 704 kOhm. The hand check in doc/design_notes.md now gives 12.9 us against 13.03 us from the vtc bench at tt.
   * - C16
     - A dummy in the signal tub of the drawn VTC core carries n+ on ``vssa`` inside the signal p-well, which leaks 0.9 nA into it at ff_hot.
     - low
     - Tie each tub dummy's terminals to its own p-well.
     - Not made yet: layout/vtc.tcl still draws the tub dummies on ``vssa``. The detector's tub dummies are tied to their own p-wells.
   * - C17
     - The p-well decoupling capacitors (31 × 31 um) and the detector's hold capacitors (31.5 × 31.5 um) are larger than the kit's MIM generator allows.
     - low
     - Units of 30 um or less.
     - Each detector hold capacitor is two 22 × 22 um units (1.97 pF against 2.01 pF), the same unit as the coupling capacitors, and each p-well capacitor is one 30 × 30 um unit (6 % less). The VTC core, the detector and the gain stage are DRC-clean in Magic and KLayout with them (``signoff run`` of vtc_core, envdet_core and gain_core).

Review of the supply rejection and the listening modes
------------------------------------------------------

These findings belong to changes that are not built yet: the timing capacitors on vdda, and the listening modes of the logic. Each stays open until its change lands with the test named here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 17
     - With the timing capacitors alone on vdda, the trip node keeps half its capacitance on ``vssa``, so a step before the reference edge still moves the count by about 0.4 LSB/mV.
     - high
     - Trip capacitor and hold capacitors on vdda, trip node raised to about 2 pF to vdda.
     - Not built. The present circuit's figure is −0.32 to −0.53 LSB/mV at tt (doc/records/supply_step_tt.txt, every block extracted).
   * - 18
     - A supply row judged on the quantised count passes or fails by clock phase.
     - medium
     - Judge the row on the edge times.
     - Not built.
   * - 19
     - With the correlator on, the wake latency exceeds the level compare's budget.
     - medium
     - Separate latency budget for the correlator; a conversion over the threshold brings the conversions to every frame.
     - Not built.
   * - 20
     - A reader keyed every other frame is aliased at long intervals.
     - medium
     - Conversions at every frame after a detection; wake held 16 conversions.
     - Not built.
   * - 21
     - An interval pin changed mid-frame gives a publish in an idle frame.
     - medium
     - Whether a frame converts is decided at its clock 0 into one flop.
     - Not built.
