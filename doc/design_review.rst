Design review
=============

The plan was read twice by reviewers who had no part in it, and the first circuits were read and simulated once more. Each finding below has the test or run that covers it and its present result. Results name the run that made them. Circuit figures come from the schematic except where they say that the VTC core is the extracted layout; the vtc cell in every bench of signoff/hulwake.toml is now the extracted core.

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
     - vtc bench at every corner and both supplies (rows vtc_longest, vtc_span, count_steps); hand check of both ends in the design notes (doc/design_notes.md). Result: longest 16.99 us at ss_cold and 1.6 V, span 5.40 us at ff_hot and 2.0 V, deviation at most 2.92 % (``signoff sim signoff/hulwake.toml vtc``, extracted VTC core).
   * - 2
     - A 4.00 us span is 64 clocks, and the synchronisers make the count ±1, so steps can read 63 while the span passes.
     - medium
     - Fast-end span budget raised, now 5.0 us at ff_hot and 2.0 V.
     - Row count_steps at ff_hot and 2.0 V. Result: 64 at five of the six corner and supply points, 63 at ff_hot and 2.0 V, where the reference edge, which still drifts about 40 ns over the sweep, crosses a clock edge on a step of about 1.2 clocks (extracted VTC core; open after three recorded attempts, signoff/pending).
   * - 3
     - test_mode falling mid-frame with test_in at 250 mV wakes the part with no field.
     - medium
     - test_mode is synchronised and moves test_sel only inside the precharge; two frames are held after a change.
     - Icarus bench tb/logic/mode_change_tb.sv toggles test_mode at each of the 320 clocks of a frame and fails on any valid, count or wake change in a held frame. Result: 0 failures in 1.7 million checks. The transistor-level run at tt (tb/mode_change.sp, rows mode_exit_wake and mode_exit_valid) reads 151 in test mode, no wake after the exit, no valid in the held frames and 32 in the first frame after them.
   * - 4
     - A fast ramp starts the beta multiplier through its gate capacitance alone, so a dead start-up circuit passes.
     - medium
     - The startup bench loads the bias with every client gate and adds a run from the zero-current state at full supply; the start-up branch current is printed.
     - startup bench, both runs, at 0 C and 70 C. Result: at most 4.76 us (tt, 0 C) over every corner, branch 2.0 to 3.7 nA once settled (CI run, schematic).
   * - 5
     - A carrier that starts 1 us after a conversion start is caught by that frame, so the bench missed the slowest phase.
     - medium
     - The wake bench uses the slowest phase of a recorded sweep.
     - ``make phase-sweep`` at tt, ss_cold and ff_hot, 21 phases each (doc/records/phase_sweep_*.txt, extracted VTC core). Result: with the resized detector a carrier that starts with a conversion is no longer read by it, while one that starts 50 ns before is, so the slowest phase is 0 at all three corners, set in 39.50 us; the wake deck uses it. The first sweep, on the first detector, found 3.1 us and 36.4 us.
   * - 6
     - A 100 mV carrier steers the pair only 56 to 71 %, so 100 mV does not reach 64 counts.
     - none
     - The 64 steps are the count's resolution, held by count_steps; the count spans carriers from about 10 to 200 mV.
     - Count against carrier amplitude from the model (``make model-amplitude``, doc/records/model_amplitude_tt.txt, parameters fitted at tt, VTC core extracted). Result: 33 at 5 and 10 mV, 48 at 49.0 mV, 84 at 100 mV, 145 at 250 mV, saturating at 151 from about 400 mV.
   * - 7
     - With the start-up gate on the wrong node, the zero-state run rests at leakage and settling judged against the current 200 us later passes at once.
     - high
     - Both runs are judged against the live operating point solved at the same corner, supply and temperature, and a final current outside 1 % of it fails.
     - startup bench: both runs compare with the operating point and report 300 us (the whole run) when the final current is outside the band or below 10 nA. The planted fault tests/faults/startup_gate.patch (injector gate on pbias) reads 300 us in both runs at tt and fails ref_settle.
   * - 8
     - A counter that runs only from the signal edge to the reference edge reads 0 for a part with a -5 count offset, so full input gives 63 steps.
     - medium
     - The counter starts at 32 and counts up or down.
     - Logic bench cases with the reference edge first; row count_steps_mismatch. Result: logic bench 0 failures; over the 8 mismatch samples at ff_hot and 2.0 V in CI, five read 64, two 63 and one 60, where its reference edge settles within about 1 ns of a clock edge over 125 to 156 mV (extracted VTC core, signoff/pending).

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
     - Logic bench frames with done lines that clear 0.6 us late and with each line stuck high. Result: 0 failures; a copy of the logic without the arming rule fails 4 checks, and a copy that counts before both channels arm fails 4. In the circuit, vtc_reset now resets the comparator's inner nodes, and the vtc bench's release_high (frames whose done lines were not both low at the release) is 0 at every corner and supply.
   * - 10
     - The delay falls as the supply rises, so the worst ends are ss_cold at 1.6 V and ff_hot at 2.0 V.
     - medium
     - Hand checks and the mismatch run of the steps moved to those supplies.
     - VTC rows at both supplies; count_steps_mismatch at ff_hot and 2.0 V. Result: the vtc bench runs both supplies at every corner, and the delay falls by 3 to 4 % from 1.6 to 2.0 V as found.
   * - 11
     - With the first cut's curvature the last input steps are about 0.8 of the mean, so 68 clocks of span give only 62 or 63 distinct counts.
     - medium
     - Steps counts distinct counts; fast-end span budget 5.0 us.
     - Rows count_steps and count_steps_mismatch. Result: DNL at most 0.20 LSB (extracted VTC core), but a step is still lost where the reference edge crosses a clock edge (signoff/pending).
   * - 12
     - Leaving test mode after a 250 mV tester level holds wake high with no field.
     - low
     - A change of test_sel clears wake.
     - The logic bench checks at every one of its 642 test_sel changes that wake is low on that clock, half of them from frames that woke. Result: 0 failures.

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
     - wake bench at tt. Result: 87 and 88 counts in the full frames of the 100 mV carrier, 32 and 33 with the 10 mV carrier, wake set in 39.50 us and clear over 62 us (extracted VTC core, carrier at phase 0). The comparators recover inside the precharge: release_high is 0 in the vtc bench at every corner and supply.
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
     - The net was vtrip. Both comparator inputs are held once it fires. Result: the reference delay moves 44 to 63 ns over the signal sweep (vtc bench, every corner), against 0.2 us before, and the channel difference stays within 2.4 % of its best-fit line (a block bench of bias, tmux and vtc run outside the project and not committed; schematic). Block runs with an ideal buffer on each shared net in turn then found two more paths: the starving devices' drains ran into triode at the top of the span, so the precharge kicked ib_vtc by an amount that followed the input, and the signal comparator loads vtrip until it fires. A clamp now stops each fired ramp one Vsg under vdda, which removed the first (the reference edge does not move over the top 110 mV); the second still drifts the reference edge about 40 ns at ff_hot and costs a count step there (finding 2, three attempts in doc/failures.md, signoff/pending).
   * - C6
     - The channel offset was 5.7 counts over 30 samples at tt.
     - high
     - Size the offset-setting devices for 3 counts.
     - VTC, detector followers, sink mirror and gain pair resized. Whole path over 30 samples at tt (wake bench, doc/records/wake_mismatch_tt.txt): zero field 31.6 ± 2.6 counts, 10 mV 32.5 ± 2.4 (6.4 sigma under 48), 100 mV 84.7 ± 5.4 (6.9 sigma over 48).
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
