import bisect
import importlib.util
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "tb" / "vtc_figures.py"
CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.8
PERIOD = 20e-6
RELEASE = 0.5e-6  # vtc_reset falls this long after the frame starts
EDGE = 1e-9
HELD = 2  # frames held after the mode change
COLUMNS = ("v(vdda)", "v(test_in)", "v(vtc_reset)", "v(sig_done)", "v(ref_done)", "v(valid)", "v(count)")


def line(delay_first=13.0, step=-0.1):
    return [delay_first + step * i for i in range(65)]


def evenly(frames=65):
    return [0.25 * i / 64 for i in range(frames)]


# SYNTHETIC RUN

def lines_of(initial, edges):
    """Breakpoints of a line that starts at initial and moves to each value of edges (time, value) with a short ramp."""
    points, level = [(0.0, initial)], initial
    for moment, value in sorted(edges):
        points += [(moment - EDGE / 2, level), (moment + EDGE / 2, value)]
        level = value
    return points


def sample(points, moment):
    place = bisect.bisect_right([t for t, _ in points], moment)
    if place == 0:
        return points[0][1]
    if place == len(points):
        return points[-1][1]
    (t0, v0), (t1, v1) = points[place - 1], points[place]
    return v0 + (v1 - v0) * (moment - t0) / (t1 - t0)


def write_run(folder, delays, references=None, counts=None, inputs=None, sig_high=(), ref_high=(),
              sig_missing=None, stop_frame=None):
    """The wrdata file of a test-mode run: one frame in normal mode, HELD held frames, then one frame per delay (us)."""
    frames = len(delays)
    references = references or [13.0] * frames
    counts = counts if counts is not None else [64 + 2 * i for i in range(frames)]
    inputs = inputs or evenly(frames)
    total = 1 + HELD + frames
    start = [1e-6 + k * PERIOD for k in range(total + 1)]

    reset_edges, valid_edges, count_edges, level_edges, sig_edges, ref_edges = [], [], [], [], [], []
    for k in range(total):
        test = k - 1 - HELD
        release = start[k] + RELEASE
        reset_edges += [(release, 0.0), (start[k + 1], VDD)]
        if test >= 0 or k == 0:
            valid_edges += [(start[k + 1] + 10e-9, VDD), (start[k + 1] + 72.5e-9, 0.0)]
            count_edges.append((start[k + 1] + 5e-9, 64.0 if k == 0 else float(counts[test])))
        level_edges.append((start[k] + 0.1e-6, inputs[test] if test >= 0 else 0.0))

        sig_delay = delays[test] if test >= 0 else 13.0
        ref_delay = references[test] if test >= 0 else 13.0
        for edges, delay, high in ((sig_edges, sig_delay, sig_high), (ref_edges, ref_delay, ref_high)):
            # A line that has not recovered falls just after the release.
            fall = release + 30e-9 if test in high else start[k] + 0.2e-6
            edges.append((fall, 0.0))
            if not (edges is sig_edges and test == sig_missing):
                edges.append((release + delay * 1e-6, VDD))

    stop = start[total] + 0.3e-6 if stop_frame is None else start[stop_frame] + 0.3e-6
    waves = {
        "v(vdda)": [(0.0, 0.0), (0.5e-6, VDD)],
        "v(test_in)": lines_of(0.0, level_edges),
        "v(vtc_reset)": lines_of(VDD, reset_edges),
        "v(sig_done)": lines_of(0.0, sig_edges),
        "v(ref_done)": lines_of(0.0, ref_edges),
        "v(valid)": lines_of(0.0, valid_edges),
        "v(count)": lines_of(0.0, count_edges),
    }
    times = sorted({moment for points in waves.values() for moment, _ in points if moment <= stop} | {stop})

    rows = [" ".join(f"{name:<17}" for name in ("time", *COLUMNS))]
    for moment in times:
        rows.append(" ".join(f"{value: .10e}" for value in [moment, *(sample(waves[name], moment) for name in COLUMNS)]))
    path = Path(folder) / "vtc_waves.txt"
    path.write_text("\n".join(rows) + "\n")
    return path


def run_script(folder):
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, timeout=60)
    values = {}
    for text in done.stdout.splitlines():
        name, _, number = text.partition(" = ")
        values[name] = float(number)
    return done, values


class Figures(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def figures(self, *args, **kwargs):
        write_run(self.folder.name, *args, **kwargs)
        done, values = run_script(self.folder.name)
        self.assertEqual(done.returncode, 0, done.stderr)
        return values

    def fails(self, *args, **kwargs):
        write_run(self.folder.name, *args, **kwargs)
        done, _ = run_script(self.folder.name)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("vtc_figures:", done.stderr)
        self.assertEqual(done.stdout, "")
        return done.stderr

    # STRAIGHT LINE

    def test_straight_line(self):
        values = self.figures(line())
        self.assertAlmostEqual(values["span_us"], 6.4, places=5)
        self.assertAlmostEqual(values["longest_us"], 13.0, places=5)
        self.assertAlmostEqual(values["zero_input_delay_us"], 13.0, places=5)
        self.assertAlmostEqual(values["deviation_pct"], 0.0, places=4)
        self.assertAlmostEqual(values["dnl_lsb"], 0.0, places=4)
        self.assertEqual(values["steps"], 64)
        self.assertEqual(values["release_high"], 0)
        self.assertAlmostEqual(values["ref_range_us"], 0.0, places=5)
        self.assertEqual(values["count_zero_input"], 64)
        self.assertEqual(values["count_full_input"], 192)
        self.assertEqual(values["smallest_increment"], 2)

    def test_delay_rising_with_input(self):
        values = self.figures(line(6.6, 0.1))
        self.assertAlmostEqual(values["span_us"], 6.4, places=5)
        self.assertAlmostEqual(values["longest_us"], 13.0, places=5)
        self.assertAlmostEqual(values["zero_input_delay_us"], 6.6, places=5)
        self.assertAlmostEqual(values["dnl_lsb"], 0.0, places=4)

    def test_delay_taken_from_release(self):
        values = self.figures(line(3.0, -0.02))
        self.assertAlmostEqual(values["longest_us"], 3.0, places=5)
        self.assertAlmostEqual(values["span_us"], 1.28, places=5)

    # DEVIATION

    def test_deviation_of_middle_bump(self):
        for height in (0.064, -0.064):
            with self.subTest(height=height):
                delays = line()
                delays[32] += height
                values = self.figures(delays)
                self.assertAlmostEqual(values["deviation_pct"], 0.984615, places=4)
                self.assertAlmostEqual(values["span_us"], 6.4, places=5)

    def test_deviation_at_each_end(self):
        for place, expected, span in ((0, 0.930555, 6.464), (64, 0.949354, 6.336)):
            with self.subTest(place=place):
                delays = line()
                delays[place] += 0.064
                values = self.figures(delays)
                self.assertAlmostEqual(values["deviation_pct"], expected, places=4)
                self.assertAlmostEqual(values["span_us"], span, places=5)

    def test_deviation_picks_the_larger_bump(self):
        for first, second, expected in ((0.05, 0.02, 0.759178), (0.02, 0.05, 0.759178),
                                        (0.05, -0.02, 0.761801), (0.02, -0.05, 0.761801)):
            with self.subTest(first=first, second=second):
                delays = line()
                delays[16] += first
                delays[48] += second
                self.assertAlmostEqual(self.figures(delays)["deviation_pct"], expected, places=4)

    def test_deviation_against_measured_input(self):
        # The delay is straight against the level, and the level is not evenly spaced.
        inputs = [0.25 * (i / 64) ** 2 + 0.001 * i for i in range(65)]
        delays = [13.0 - 25.0 * level for level in inputs]
        values = self.figures(delays, inputs=inputs)
        self.assertAlmostEqual(values["deviation_pct"], 0.0, places=3)

    # DNL

    def test_dnl_of_one_wide_step(self):
        delays = [13.0 - 0.1 * i - 0.1 * (i > 10) for i in range(65)]
        self.assertAlmostEqual(self.figures(delays)["dnl_lsb"], 0.969231, places=4)

    def test_dnl_of_one_narrow_step(self):
        delays = [13.0 - 0.1 * i + 0.05 * (i > 10) for i in range(65)]
        self.assertAlmostEqual(self.figures(delays)["dnl_lsb"], 0.496063, places=4)

    def test_dnl_picks_the_worse_step(self):
        for wide, narrow in ((10, 50), (50, 10)):
            with self.subTest(wide=wide, narrow=narrow):
                delays = [13.0 - 0.1 * i - 0.1 * (i > wide) + 0.05 * (i > narrow) for i in range(65)]
                self.assertAlmostEqual(self.figures(delays)["dnl_lsb"], 0.984496, places=4)

    def test_dnl_of_a_step_backwards(self):
        delays = line()
        delays[20] += 0.15
        # Steps into and out of the raised point are +0.05 and -0.25 against a mean of -0.1.
        self.assertAlmostEqual(self.figures(delays)["dnl_lsb"], 1.5, places=4)

    # COUNTS

    def test_steps_come_from_the_counts(self):
        values = self.figures(line(), counts=[64] * 65)
        self.assertEqual(values["steps"], 0)
        self.assertEqual(values["smallest_increment"], 0)
        counts = [64 + 2 * i for i in range(65)]
        counts[40] = counts[39]
        counts[41] = counts[42]
        values = self.figures(line(), counts=counts)
        self.assertEqual(values["steps"], 62)
        self.assertEqual(values["smallest_increment"], 0)

    def test_smallest_increment_picks_the_worst(self):
        for first, second in ((5, 60), (60, 5)):
            with self.subTest(first=first, second=second):
                # A step of one LSB at one input and of three at another, against two elsewhere.
                counts = [64 + 2 * i - (i >= first) + (i >= second) for i in range(65)]
                values = self.figures(line(), counts=counts)
                self.assertEqual(values["smallest_increment"], 1)
                self.assertEqual(values["steps"], 64)

    def test_steps_in_any_order(self):
        counts = [200 - i for i in range(65)]
        counts[3], counts[60] = counts[60], counts[3]
        values = self.figures(line(), counts=counts)
        self.assertEqual(values["steps"], 64)
        self.assertEqual(values["smallest_increment"], -58)
        self.assertEqual(values["count_zero_input"], 200)
        self.assertEqual(values["count_full_input"], 136)

    # REFERENCE AND RELEASE

    def test_reference_range(self):
        for references in ([13.2 - 0.005 * i for i in range(65)], [12.88 + 0.005 * i for i in range(65)]):
            with self.subTest(first=references[0]):
                values = self.figures(line(), references=references)
                self.assertAlmostEqual(values["ref_range_us"], 0.32, places=5)
                self.assertAlmostEqual(values["span_us"], 6.4, places=5)

    def test_lines_high_at_release(self):
        values = self.figures(line(), sig_high={0, 7, 64}, ref_high={7, 30})
        self.assertEqual(values["release_high"], 4)
        # The late fall of a line is not its edge.
        self.assertAlmostEqual(values["longest_us"], 13.0, places=5)
        self.assertAlmostEqual(values["span_us"], 6.4, places=5)
        self.assertAlmostEqual(values["ref_range_us"], 0.0, places=5)

    # BAD INPUT

    def test_missing_file(self):
        done, _ = run_script(self.folder.name)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("cannot read", done.stderr)

    def test_no_folder(self):
        done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, timeout=60,
                              env={"PATH": "/usr/bin:/bin"})
        self.assertNotEqual(done.returncode, 0)

    def test_garbled_value(self):
        path = write_run(self.folder.name, line())
        rows = path.read_text().splitlines()
        for bad in ("1.2e-0x", "nan", ""):
            with self.subTest(bad=bad):
                words = rows[500].split()
                words[4] = bad
                path.write_text("\n".join([*rows[:500], " ".join(words), *rows[501:]]) + "\n")
                done, _ = run_script(self.folder.name)
                self.assertNotEqual(done.returncode, 0)

    def test_missing_column(self):
        path = write_run(self.folder.name, line())
        path.write_text(path.read_text().replace("v(ref_done)", "v(ref_dome)", 1))
        done, _ = run_script(self.folder.name)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("v(ref_done)", done.stderr)

    def test_empty_file(self):
        (Path(self.folder.name) / "vtc_waves.txt").write_text("")
        done, _ = run_script(self.folder.name)
        self.assertNotEqual(done.returncode, 0)

    def test_too_few_frames(self):
        self.assertIn("64 published", self.fails(line()[:64], inputs=evenly(64)))

    def test_run_cut_short(self):
        self.fails(line(), stop_frame=40)

    def test_frame_without_signal_edge(self):
        self.assertIn("sig_done has no rising edge", self.fails(line(), sig_missing=17))

    def test_level_not_rising(self):
        inputs = evenly()
        inputs[10], inputs[11] = inputs[11], inputs[10]
        self.fails(line(), inputs=inputs)

    def test_count_between_whole_numbers(self):
        counts = [64 + 2 * i for i in range(65)]
        counts[5] = 74.5
        self.fails(line(), counts=counts)

    def test_flat_delay(self):
        self.fails([13.0] * 65)


class Recorded(unittest.TestCase):
    """The first 100 us of a tt run at 1.8 V, thinned away from the edges: frame 3 at 0 mV and frame 4 at 3.9 mV.

    The run was made with the earlier counter on whole clocks (preset 32), which the script reads alike.
    """

    def test_whole_run_expected(self):
        done, _ = run_script(CASES / "vtc_short")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("found 2 published test-mode frames, not 65", done.stderr)

    def test_frames_of_recorded_run(self):
        spec = importlib.util.spec_from_file_location("vtc_figures", SCRIPT)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        module.FRAMES = 2
        records = module.test_frames(module.read_waves(CASES / "vtc_short" / "vtc_waves.txt"))
        self.assertEqual([record["count"] for record in records], [32, 34])
        self.assertEqual([record["released_low"] for record in records], [False, False])
        self.assertAlmostEqual(records[0]["input"], 0.0, places=5)
        self.assertAlmostEqual(records[1]["input"], 0.25 / 64, places=5)
        self.assertAlmostEqual(records[0]["sig_delay"] * 1e6, 12.921, places=3)
        self.assertAlmostEqual(records[1]["sig_delay"] * 1e6, 12.802, places=3)
        self.assertAlmostEqual(records[1]["ref_delay"] * 1e6, 12.918, places=3)


if __name__ == "__main__":
    unittest.main()
