import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import model_decks as decks  # noqa: E402
import model_fit as fit  # noqa: E402
import model_records as records  # noqa: E402
import model_run as run  # noqa: E402


class DetectorFit(unittest.TestCase):
    def test_recovers_known_law(self):
        amplitudes = [0.005, 0.01, 0.02, 0.05, 0.1, 0.2]
        rises = fit.detector_law(amplitudes, 1.3, 0.9, 27.0)
        result = fit.fit_detector(amplitudes, rises, 27.0)
        self.assertAlmostEqual(result["slope_factor"], 1.3, delta=0.01)
        self.assertAlmostEqual(result["coupling"], 0.9, delta=0.005)

    def test_small_signal_is_square_law(self):
        n_vt = 1.3 * fit.thermal_voltage(27.0)
        self.assertAlmostEqual(float(fit.detector_law([0.002], 1.3, 1.0, 27.0)[0]), 0.002 ** 2 / (4 * n_vt), delta=1e-8)

    def test_too_few_rises_fail(self):
        with self.assertRaises(fit.FitFailed):
            fit.fit_detector([0.01, 0.1, 0.2], [0.001, -0.001, -0.002], 27.0)

    def test_recovers_law_over_whole_range(self):
        amplitudes = decks.DETECTOR_STEPS + [0.1]
        rises = fit.detector_law(amplitudes, 1.5, 0.89, 70.0)
        result = fit.fit_detector(amplitudes, rises, 70.0)
        self.assertAlmostEqual(result["slope_factor"], 1.5, delta=0.01)
        self.assertAlmostEqual(result["coupling"], 0.89, delta=0.005)
        self.assertLess(result["worst_relative"], 0.01)

    def test_large_carrier_follows_its_peak(self):
        # Above some ten n·Vt the rise is the coupled peak less a slow log term.
        n_vt = 1.5 * fit.thermal_voltage(27.0)
        rise = float(fit.detector_law([1.0], 1.5, 0.9, 27.0)[0])
        self.assertAlmostEqual(rise, 0.9 - 0.5 * n_vt * math.log(2 * math.pi * 0.9 / n_vt), delta=1e-3)
        self.assertAlmostEqual(float(fit.ln_bessel_i0(30.0 - 1e-9)), float(fit.ln_bessel_i0(30.0 + 1e-9)), delta=1e-5)

    def test_worst_error_names_the_outlier(self):
        # A 5 mV rise read 12 % high, as the default reltol gave it, must show.
        amplitudes = [0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.4]
        rises = fit.detector_law(amplitudes, 1.5, 0.9, 27.0)
        rises[0] *= 1.12
        result = fit.fit_detector(amplitudes, rises, 27.0)
        self.assertGreater(result["worst_relative"], 0.05)


class Chain(unittest.TestCase):
    detector = {"slope_factor": 1.5, "coupling": 0.9}
    gain = {"swing": 0.25, "slope_factor": 1.7, "offset": 0.0}

    def test_small_carrier_is_gain_times_rise(self):
        rise = fit.detector_law([0.01], 1.5, 0.9, 27.0)
        slope = 0.25 / (2 * 1.7 * fit.thermal_voltage(27.0))
        self.assertAlmostEqual(float(fit.chain_output([0.01], self.detector, self.gain, 27.0)[0]),
                               float(slope * rise[0]), delta=1e-7)

    def test_large_carrier_reaches_swing(self):
        self.assertAlmostEqual(float(fit.chain_output([1.0], self.detector, self.gain, 27.0)[0]), 0.25, delta=1e-4)

    def test_offset_lowers_output(self):
        shifted = dict(self.gain, offset=0.005)
        self.assertLess(float(fit.chain_output([0.05], self.detector, shifted, 27.0)[0]),
                        float(fit.chain_output([0.05], self.detector, self.gain, 27.0)[0]))


class DetectorDeck(unittest.TestCase):
    class Corner:
        vdd = 1.8
        header = "header.spice"
        netlist = "cells.spice"

    def test_steps_cover_the_range_after_settling(self):
        deck = decks.detector_deck(self.Corner())
        line = deck[deck.index("Venvelope"):].splitlines()[0]
        envelope = line[line.index("PWL(") + 4:line.index(")")].split()
        points = [(float(envelope[k]), float(envelope[k + 1])) for k in range(0, len(envelope), 2)]
        carrying = [moment for moment, amplitude in points if amplitude > 0]
        self.assertGreaterEqual(min(carrying), decks.DETECTOR_SETTLE)
        self.assertEqual(min(decks.DETECTOR_STEPS), 0.005)
        self.assertEqual(max(decks.DETECTOR_STEPS), 1.0)
        for amplitude in decks.DETECTOR_STEPS + [0.1]:
            self.assertIn(amplitude, [value for _, value in points])
        self.assertIn(".options reltol=0.0001", deck)

    def test_small_steps_before_strong_carrier(self):
        deck = decks.detector_deck(self.Corner())
        self.assertLess(deck.index("level0_s0"), deck.index("level_100mv_s0"))
        self.assertLess(deck.index("level_100mv_s0"), deck.index(f"level{len(decks.DETECTOR_SMALL)}_s0"))


class Onset(unittest.TestCase):
    def test_rise_recovers_its_time_constant(self):
        rises = fit.onset_law(decks.ONSET_DELAYS, 0.04, 1.6e-6)
        result = fit.fit_rise(decks.ONSET_DELAYS, rises, 0.04)
        self.assertAlmostEqual(result["tau"], 1.6e-6, delta=0.01e-6)
        self.assertLess(result["worst_of_final"], 0.005)

    def test_rise_of_half_the_speed_is_told_apart(self):
        rises = fit.onset_law(decks.ONSET_DELAYS, 0.04, 3.2e-6)
        self.assertAlmostEqual(fit.fit_rise(decks.ONSET_DELAYS, rises, 0.04)["tau"], 3.2e-6, delta=0.03e-6)

    def test_rise_without_a_settled_level_fails(self):
        with self.assertRaises(fit.FitFailed):
            fit.fit_rise(decks.ONSET_DELAYS, np.zeros(len(decks.ONSET_DELAYS)), 0.0)
        with self.assertRaises(fit.FitFailed):
            fit.fit_rise([1e-6, 2e-6], [0.01, 0.02], 0.04)

    def test_settled_bias_gives_the_plain_rise(self):
        settled = fit.startup_law(200e-6, decks.ONSET_DELAYS, 0.04, 1.6e-6, 30e-6, 2e-6)
        np.testing.assert_allclose(settled, fit.onset_law(decks.ONSET_DELAYS, 0.04, 1.6e-6), rtol=1e-9)
        early = fit.startup_law(15e-6, decks.ONSET_DELAYS, 0.04, 1.6e-6, 30e-6, 2e-6)
        self.assertLess(early[5], 0.01 * 0.04)

    def test_startup_recovers_its_turn_on(self):
        starts = decks.STARTUP_CARRIERS
        rises = [fit.startup_law(start, decks.ONSET_DELAYS, 0.04, 1.6e-6, 27e-6, 2.5e-6) for start in starts]
        result = fit.fit_startup(starts, decks.ONSET_DELAYS, rises, 0.04, 1.6e-6)
        self.assertAlmostEqual(result["on"], 27e-6, delta=0.1e-6)
        self.assertAlmostEqual(result["width"], 2.5e-6, delta=0.1e-6)

    def test_startup_that_never_comes_up_fails(self):
        starts = decks.STARTUP_CARRIERS
        with self.assertRaises(fit.FitFailed):
            fit.fit_startup(starts, decks.ONSET_DELAYS, np.zeros((len(starts), len(decks.ONSET_DELAYS))), 0.04, 1.6e-6)

    def test_startup_with_one_start_fails(self):
        with self.assertRaises(fit.FitFailed):
            fit.fit_startup([20e-6], decks.ONSET_DELAYS, [np.zeros(len(decks.ONSET_DELAYS))], 0.04, 1.6e-6)


class StartupDeck(unittest.TestCase):
    def test_each_copy_takes_its_own_carrier_inside_the_run(self):
        deck = decks.startup_deck(DetectorDeck.Corner())
        for k, start in enumerate(decks.STARTUP_CARRIERS):
            self.assertIn(f"Venvelope{k} envelope{k} 0 PWL(0 0 {start:.9g} 0", deck)
            self.assertIn(f"xenvdet{k} vdda 0 rf_in{k} ib_env{k} det_p{k} det_n{k} envdet", deck)
        stop = float(deck[deck.index("tran 2n ") + 8:].split()[0])
        self.assertGreater(stop, max(decks.STARTUP_CARRIERS) + max(decks.ONSET_DELAYS))

    def test_samples_average_one_carrier_period(self):
        line = decks.onset_samples("onset", 100e-6)[3]
        window = line.split("from=")[1].split(" to=")
        self.assertAlmostEqual(float(window[1]) - float(window[0]), 1 / decks.CARRIER_HZ, delta=1e-12)
        self.assertAlmostEqual((float(window[1]) + float(window[0])) / 2, 100e-6 + decks.ONSET_DELAYS[3], delta=1e-12)


class GainFit(unittest.TestCase):
    def test_recovers_known_tanh(self):
        inputs = np.linspace(-0.2, 0.2, 41)
        vt = fit.thermal_voltage(27.0)
        outputs = 0.25 * np.tanh((inputs - 0.003) / (2 * 1.5 * vt))
        result = fit.fit_gain(inputs, outputs, 27.0)
        self.assertAlmostEqual(result["swing"], 0.25, delta=0.002)
        self.assertAlmostEqual(result["slope_factor"], 1.5, delta=0.01)
        self.assertAlmostEqual(result["offset"], 0.003, delta=0.0006)

    def test_swapped_outputs_fail(self):
        inputs = np.linspace(-0.2, 0.2, 41)
        with self.assertRaises(fit.FitFailed):
            fit.fit_gain(inputs, -0.25 * np.tanh(inputs / 0.07), 27.0)


class DischargeFit(unittest.TestCase):
    def test_recovers_known_law(self):
        bodies = np.arange(-1.0, 0.3001, 0.01)
        currents = fit.discharge_law(bodies, 60e-9, 40e-9, 0.4, 1.0, 27.0)
        result = fit.fit_discharge(bodies, currents, 27.0)
        model = fit.discharge_law(bodies, result["weak"], result["starve"], result["body_gain"], result["surface"], 27.0)
        self.assertLess(np.max(np.abs(model / currents - 1)), 0.005)
        self.assertAlmostEqual(result["weak"], 60e-9, delta=2e-9)

    def test_flat_current_gives_no_gain(self):
        bodies = np.arange(-1.0, 0.3001, 0.01)
        result = fit.fit_discharge(bodies, np.full_like(bodies, 100e-9), 27.0)
        model = fit.discharge_law([0.0, 0.25], result["weak"], result["starve"], result["body_gain"], result["surface"], 27.0)
        self.assertAlmostEqual(model[1] / model[0], 1.0, delta=1e-3)

    def test_negative_current_fails(self):
        with self.assertRaises(fit.FitFailed):
            fit.fit_discharge([0.0, 0.1, 0.2, 0.3, 0.4], [1e-9, 2e-9, -3e-9, 4e-9, 5e-9], 27.0)


class Comparator(unittest.TestCase):
    def test_recovers_offset_and_delay(self):
        trip, delay_ns = fit.comparator(1.45 - 0.03 * 0.7, 0.03, 1.45 - 0.08 * 0.7, 0.08)
        self.assertAlmostEqual(trip, 1.45, places=6)
        self.assertAlmostEqual(delay_ns, 700.0, places=3)

    def test_order_does_not_matter(self):
        first = fit.comparator(1.429, 0.0321, 1.4148, 0.0512)
        second = fit.comparator(1.4148, 0.0512, 1.429, 0.0321)
        self.assertAlmostEqual(first[0], second[0], places=9)
        self.assertAlmostEqual(first[1], second[1], places=6)

    def test_equal_slopes_give_mean_level(self):
        self.assertEqual(fit.comparator(1.40, 0.03, 1.42, 0.0301), (1.41, 0.0))


class Gain(unittest.TestCase):
    def test_slope_magnitude(self):
        self.assertAlmostEqual(fit.delay_gain([0, 0.125, 0.25], [13.0, 9.0, 5.0]), 32.0)
        self.assertAlmostEqual(fit.delay_gain([0.25, 0.125, 0], [13.0, 9.0, 5.0]), 32.0)

    def test_error_is_relative_to_transistors(self):
        self.assertAlmostEqual(fit.gain_error_pct(30.0, 40.0), 25.0)
        self.assertAlmostEqual(fit.gain_error_pct(40.0, 30.0), 100 / 3)

    def test_missing_delay_fails(self):
        with self.assertRaises(fit.FitFailed):
            fit.delay_gain([0, 0.125, 0.25], [13.0, math.nan, 5.0])
        with self.assertRaises(fit.FitFailed):
            fit.gain_error_pct(30.0, 0.0)


class Records(unittest.TestCase):
    def test_linearity_of_a_straight_line(self):
        levels = np.linspace(0.0, 0.25, 65)
        figures = records.linearity_figures(levels, 13.0 - 30.0 * levels, list(range(64, 129)))
        self.assertAlmostEqual(figures["span_us"], 7.5)
        self.assertAlmostEqual(figures["deviation_pct"], 0.0, places=6)
        self.assertAlmostEqual(figures["dnl_lsb"], 0.0, places=6)
        self.assertEqual(figures["steps"], 64)

    def test_linearity_of_a_bent_line(self):
        # A square law across the span: its best line is x - 1/6, so the
        # deviation is a sixth of the span.
        levels = np.linspace(0.0, 1.0, 1001)
        figures = records.linearity_figures(levels, levels ** 2, [0] * 1001)
        self.assertAlmostEqual(figures["deviation_pct"], 100 / 6, delta=0.1)
        self.assertAlmostEqual(figures["dnl_lsb"], 1.0, delta=0.01)

    def test_code_widths_find_a_missing_code(self):
        levels = np.linspace(0.0, 0.8, 9)
        widths = records.code_widths(levels, [10, 11, 11, 13, 13, 14, 15, 15, 16])
        self.assertEqual(widths[12], 0.0)
        self.assertAlmostEqual(widths[11], 0.2)
        self.assertNotIn(10, widths)
        self.assertNotIn(16, widths)

    def test_code_widths_of_a_falling_count(self):
        widths = records.code_widths(np.linspace(0.0, 0.4, 5), [20, 19, 18, 18, 17])
        self.assertEqual(sorted(widths), [18, 19])
        self.assertAlmostEqual(widths[18], 0.2)

    def test_first_waking_amplitude(self):
        self.assertEqual(records.first_waking([0.01, 0.02, 0.03], [(66, 0), (100, 1), (120, 1)]), 0.02)
        self.assertIsNone(records.first_waking([0.01, 0.02], [(66, 0), (80, 0)]))

    def test_transistor_starts_from_the_sweep_table(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "sweep.txt"
        path.write_text("row wake_set, met\nstart_s set_us clear_us first_counts\n"
                        "1.06e-05 3.97e+01 62 64,94,157,158,115\n"
                        "0.0 3.03e+01 62 64,123,157,158,66\n"
                        "1.2e-05 3.83e+01 62 64\n")
        self.assertEqual(records.transistor_starts(path),
                         {10.6: (39.7, 94), 0.0: (30.3, 123), 12.0: (38.3, None)})
        self.assertEqual(records.transistor_starts(Path(folder.name) / "missing.txt"), {})

    def test_transistor_starts_needs_the_table_header(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "sweep.txt"
        path.write_text("phase_s set_us clear_us\n0.0 1.95e+01 62\n")
        self.assertEqual(records.transistor_starts(path), {})

    def test_coil_carrier_builds_up_to_the_amplitude(self):
        lines = records.coil_carrier(1000.0, 0.1)
        amplitudes = [amplitude for _, amplitude, _, _ in lines]
        self.assertEqual(lines[0][0], 1000.0)
        self.assertEqual(amplitudes, sorted(amplitudes))
        self.assertAlmostEqual(amplitudes[-1], 0.1)
        # 2Q/ω at Q 20 and 13.56 MHz is 0.4695 us.
        self.assertAlmostEqual(records.COIL_TAU_NS, 469.5, delta=0.1)
        crossing = next(moment for moment, amplitude, _, _ in lines if amplitude >= 0.1 * (1 - math.exp(-1)))
        self.assertAlmostEqual(crossing - 1000.0, 469.5, delta=records.COIL_STEP_NS)


class ModelLog(unittest.TestCase):
    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "log.txt"
        path.write_text(text)
        return path

    def test_delays_per_frame(self):
        log = run.parse_log(self.write("release 100.0\nsig_done 5100.0 0.1\nrelease 20100.0\n"
                                       "result 20000.0 40 0\nrelease 40100.0\nsig_done 47100.0 0.2\n"))
        releases, delays = run.frame_delays(log)
        self.assertEqual(delays, [5000.0, None, 7000.0])
        self.assertEqual(run.frame_results(log), {100.0: (40, 0)})

    def test_garbled_log_fails(self):
        with self.assertRaises(run.ModelFailed):
            run.parse_log(self.write("release 100.0\nsig_done five\n"))
        with self.assertRaises(run.ModelFailed):
            run.parse_log(self.write(""))


if __name__ == "__main__":
    unittest.main()
