import statistics
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "tb" / "bias_mismatch.py"

DELAYS = [13.5, 13.9, 13.7, 14.1]


def log_text(delay, span=7.7, vtrip=1430.0):
    return (f"Circuit: hulwake VTC core with its bias cell\n"
            f"delay0_us = {delay}\ndelay250_us = 6.0\nspan_us = {span}\nvtrip_mv = {vtrip}\n")


class Folders:
    """Two run folders laid out as signoff sim leaves them."""

    def __init__(self, delays):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)
        for kind in ("drawn", "schematic"):
            for k, delay in enumerate(delays, start=1):
                self.write(kind, k, log_text(delay))

    def write(self, kind, sample, text):
        run = self.path / kind / f"tt_vdd_1.8_sample_{sample}"
        run.mkdir(parents=True, exist_ok=True)
        (run / "run.log").write_text(text)

    def run(self, samples):
        return subprocess.run([sys.executable, str(SCRIPT), "--drawn", str(self.path / "drawn"),
                               "--schematic", str(self.path / "schematic"), "--run", "tt_vdd_1.8",
                               "--samples", str(samples)], capture_output=True, text=True)


class BiasMismatch(unittest.TestCase):
    def test_spread_of_each_bias(self):
        folders = Folders(DELAYS)
        result = folders.run(len(DELAYS))
        self.assertEqual(result.returncode, 0, result.stdout)
        line = next(line for line in result.stdout.splitlines() if line.startswith("drawn delay0_us"))
        words = line.split()
        self.assertAlmostEqual(float(words[2]), statistics.fmean(DELAYS), places=3)
        self.assertAlmostEqual(float(words[3]), statistics.stdev(DELAYS), places=3)

    def test_missing_figure_fails(self):
        folders = Folders(DELAYS)
        folders.write("schematic", 3, "Circuit: hulwake VTC core with its bias cell\ndelay0_us = 13.7\n")
        result = folders.run(len(DELAYS))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("FAILED", result.stdout)

    def test_missing_sample_fails(self):
        folders = Folders(DELAYS)
        result = folders.run(len(DELAYS) + 1)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("FAILED", result.stdout)

    def test_unparsed_value_fails(self):
        folders = Folders(DELAYS)
        folders.write("drawn", 2, log_text("nan"))
        result = folders.run(len(DELAYS))
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
