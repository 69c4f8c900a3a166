import importlib.util
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "tb" / "wake_mismatch.py"

spec = importlib.util.spec_from_file_location("wake_mismatch", SCRIPT)
wake_mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wake_mismatch)

NOMINAL = [80, 174, 176, 130, 64, 64, 65, 66, 66]


def log_text(counts, set_us=39.5, clear_us=62.0):
    lines = ["Circuit: hulwake whole path", "wake_at_hi = 0.0000000000e+00"]
    lines += [f"count_frame{frame} = {count}" for frame, count in enumerate(counts, start=1)]
    lines += [f"set_us = {set_us:.10e}", f"clear_us = {clear_us:.10e}"]
    return "\n".join(lines) + "\n"


def counts_with(zero=64, low=66, high=174):
    counts = list(NOMINAL)
    counts[5], counts[8], counts[2] = zero, low, high
    return counts


class Runs:
    """A folder of run logs laid out as signoff sim leaves them."""

    def __init__(self, samples):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)
        self.write("tt", NOMINAL)
        for k, counts in enumerate(samples, start=1):
            self.write(f"tt_sample_{k}", counts)

    def write(self, name, counts, text=None):
        run = self.path / name
        run.mkdir(exist_ok=True)
        (run / "run.log").write_text(log_text(counts) if text is None else text)

    def run(self, samples, threshold=96):
        return subprocess.run([sys.executable, str(SCRIPT), str(self.path), "--samples", str(samples),
                               "--threshold", str(threshold)], capture_output=True, text=True)

    def close(self):
        self.folder.cleanup()


class KnownAnswer(unittest.TestCase):
    def test_mean_sigma_and_distance(self):
        samples = [counts_with(zero=60, low=62, high=170), counts_with(zero=68, low=70, high=178)]
        runs = Runs(samples)
        self.addCleanup(runs.close)

        results = wake_mismatch.statistics_of(wake_mismatch.read_runs(runs.path, "tt", 2), "tt", 96)
        by_case = {result["case"]: result for result in results}
        sigma = math.sqrt(32)  # two values 8 apart
        self.assertAlmostEqual(by_case["zero_field"]["mean"], 64)
        self.assertAlmostEqual(by_case["zero_field"]["sigma"], sigma)
        self.assertAlmostEqual(by_case["zero_field"]["distance"], 32 / sigma)
        self.assertAlmostEqual(by_case["carrier_10mv"]["distance"], 30 / sigma)
        self.assertAlmostEqual(by_case["carrier_100mv"]["distance"], 78 / sigma)
        self.assertEqual(wake_mismatch.worst(results)["case"], "carrier_10mv")

    def test_nominal_run_is_left_out(self):
        runs = Runs([counts_with(), counts_with()])
        self.addCleanup(runs.close)
        runs.write("tt", counts_with(zero=90, low=95, high=97))

        results = wake_mismatch.statistics_of(wake_mismatch.read_runs(runs.path, "tt", 2), "tt", 96)
        self.assertEqual([result["mean"] for result in results], [64, 66, 174])

    def test_record_passes_with_margin(self):
        runs = Runs([counts_with(zero=63, low=65, high=170), counts_with(zero=65, low=67, high=178)])
        self.addCleanup(runs.close)
        result = runs.run(2)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("worst_distance_sigma = 13.79 (carrier_100mv)", result.stdout)
        self.assertIn("carrier_100mv 3 2 174.00 5.66 170 178 13.79", result.stdout)


class Worst(unittest.TestCase):
    def check(self, high_spread, low_spread, expected):
        samples = [counts_with(low=66 - low_spread, high=174 - high_spread),
                   counts_with(low=66 + low_spread, high=174 + high_spread)]
        runs = Runs(samples)
        self.addCleanup(runs.close)
        results = wake_mismatch.statistics_of(wake_mismatch.read_runs(runs.path, "tt", 2), "tt", 96)
        self.assertEqual(wake_mismatch.worst(results)["case"], expected)

    def test_10mv_worse(self):
        self.check(high_spread=2, low_spread=4, expected="carrier_10mv")

    def test_100mv_worse(self):
        self.check(high_spread=40, low_spread=1, expected="carrier_100mv")

    def test_wrong_side_is_negative(self):
        runs = Runs([counts_with(high=90), counts_with(high=92)])
        self.addCleanup(runs.close)
        result = runs.run(2)
        self.assertEqual(result.returncode, 1)
        self.assertIn("FAILED: carrier_100mv", result.stdout)
        self.assertIn("carrier_100mv 3 2 91.00 1.41 90 92 -3.54", result.stdout)

    def test_close_to_threshold_fails(self):
        runs = Runs([counts_with(low=80), counts_with(low=90)])
        self.addCleanup(runs.close)
        result = runs.run(2)
        self.assertEqual(result.returncode, 1)
        self.assertIn("FAILED: carrier_10mv", result.stdout)


class BadInput(unittest.TestCase):
    def setUp(self):
        self.runs = Runs([counts_with(), counts_with(zero=66)])
        self.addCleanup(self.runs.close)

    def assertRefused(self, message):
        result = self.runs.run(2)
        self.assertEqual(result.returncode, 2)
        self.assertIn(message, result.stderr)
        self.assertEqual(result.stdout, "")

    def test_missing_sample(self):
        (self.runs.path / "tt_sample_2" / "run.log").unlink()
        self.assertRefused("cannot read")

    def test_fewer_samples_than_asked(self):
        result = self.runs.run(3)
        self.assertEqual(result.returncode, 2)
        self.assertIn("tt_sample_3", result.stderr)

    def test_missing_figure(self):
        text = log_text(counts_with()).replace("count_frame6 = 64\n", "")
        self.runs.write("tt_sample_1", None, text)
        self.assertRefused("has no count_frame6")

    def test_garbled_value(self):
        text = log_text(counts_with()).replace("count_frame9 = 66", "count_frame9 = 6x6")
        self.runs.write("tt_sample_1", None, text)
        self.assertRefused("not a number")

    def test_not_a_count(self):
        text = log_text(counts_with()).replace("count_frame3 = 174", "count_frame3 = 174.5")
        self.runs.write("tt_sample_1", None, text)
        self.assertRefused("not a count")

    def test_not_finite(self):
        text = log_text(counts_with()).replace("set_us = 3.9500000000e+01", "set_us = nan")
        self.runs.write("tt_sample_1", None, text)
        self.assertRefused("set_us is nan")

    def test_empty_log(self):
        self.runs.write("tt_sample_2", None, "")
        self.assertRefused("has no count_frame1")

    def test_one_sample_is_too_few(self):
        result = self.runs.run(1)
        self.assertEqual(result.returncode, 2)
        self.assertIn("two samples", result.stderr)


if __name__ == "__main__":
    unittest.main()
