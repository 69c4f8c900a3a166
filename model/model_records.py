import math
import subprocess
import sys
from pathlib import Path

import numpy as np

import model_decks as decks
import model_run as run

SET_WINDOW_US = 56.0
SET_LIMIT_US = 50.0


def fail(message):
    print(f"model record failed: {message}", file=sys.stderr)
    sys.exit(1)


# COUNT AGAINST CARRIER AMPLITUDE
# Rising amplitudes, each held four frames from a frame's precharge; the
# last frame of each is read. A second run in finer steps finds the
# smallest amplitude that wakes.

HEADLINE_MV = [5, 10, 20, 50, 100, 250, 500, 1000]
HOLD_FRAMES = 4
THRESHOLD = run.THRESHOLD


def amplitude_counts(image, folder, name, amplitudes):
    """Count and wake in the last held frame of each amplitude."""
    schedule = [(0.0, 0.0, 0.0, 0)]
    for k, amplitude in enumerate(amplitudes):
        schedule.append((run.release_ns(1 + HOLD_FRAMES * k) - 400.0, amplitude, 0.0, 0))
    stop = run.release_ns(1 + HOLD_FRAMES * len(amplitudes)) + 100.0
    results = run.frame_results(run.run_model(image, name, schedule, stop, folder, threshold=THRESHOLD))
    readings = []
    for k, amplitude in enumerate(amplitudes):
        frame = run.release_ns(HOLD_FRAMES * (k + 1))
        if frame not in results:
            raise run.ModelFailed(f"no frame result at {amplitude * 1000:.4g} mV")
        readings.append(results[frame])
    return readings


def first_waking(amplitudes, readings):
    waking = [amplitude for amplitude, (_, wake) in zip(amplitudes, readings) if wake]
    return waking[0] if waking else None


def amplitude_record(image, folder):
    headline = [mv / 1000 for mv in HEADLINE_MV]
    amplitudes = sorted(set(np.round(np.geomspace(0.005, 1.0, 41), 6)) | set(headline))
    readings = amplitude_counts(image, folder, "amplitude", amplitudes)
    print(f"Threshold {THRESHOLD} (the preset {run.PRESET} plus {THRESHOLD - run.PRESET} LSB of {run.LSB_NS:g} ns); "
          f"each amplitude held {HOLD_FRAMES} frames, the last frame read.")
    print("amplitude_mv count wake")
    for amplitude, (count, wake) in zip(amplitudes, readings):
        print(f"{amplitude * 1000:9.3f} {count:4d} {wake}")
    for mv, amplitude in zip(HEADLINE_MV, headline):
        print(f"count_{mv}mv = {readings[amplitudes.index(amplitude)][0]}")
    for mv, wanted in ((10, 0), (100, 1)):
        wake = readings[amplitudes.index(mv / 1000)][1]
        verdict = "met" if wake == wanted else "MISSED"
        print(f"{verdict}: wake is {wake} at {mv} mV, the specification asks for {wanted}")

    coarse = first_waking(amplitudes, readings)
    if coarse is None:
        print(f"wake_from_mv: no amplitude up to 1000 mV reaches the threshold {THRESHOLD}")
        return
    below = amplitudes[amplitudes.index(coarse) - 1] if coarse > amplitudes[0] else 0.0
    fine = list(np.round(np.linspace(below, coarse, 21)[1:], 7))
    fine_readings = amplitude_counts(image, folder, "amplitude_fine", fine)
    print("amplitude_mv count wake (fine steps)")
    for amplitude, (count, wake) in zip(fine, fine_readings):
        print(f"{amplitude * 1000:9.3f} {count:4d} {wake}")
    print(f"wake_from_mv = {1000 * first_waking(fine, fine_readings):.4g}")


# LINEARITY
# 4097 evenly spaced test-mode levels over 0 to 250 mV, one frame each.
# Every 64th level is one of the 65 inputs of the VTC bench, so its
# figures are taken on those as the bench takes them; the dense levels
# give the code widths through the logic.

LINEARITY_LEVELS = 4097
BENCH_STRIDE = 64


def linearity_figures(levels, delays_us, counts):
    """Figures of the VTC bench on the delays and counts at the given levels."""
    levels = np.asarray(levels, dtype=float)
    delays_us = np.asarray(delays_us, dtype=float)
    slope, offset = np.polyfit(levels, delays_us, 1)
    span = delays_us.max() - delays_us.min()
    steps = np.diff(delays_us)
    return {"span_us": span, "longest_us": delays_us.max(),
            "deviation_pct": 100 * np.max(np.abs(delays_us - (slope * levels + offset))) / span,
            "dnl_lsb": np.max(np.abs(steps / steps.mean() - 1)), "steps": len(set(counts)) - 1}


def code_widths(levels, counts):
    """Input width of every code strictly between the first and last count; a missing code is 0."""
    counts = list(counts)
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    first, last = counts[0], counts[-1]
    direction = 1 if last >= first else -1
    return {code: step * counts.count(code) for code in range(first + direction, last, direction)}


def linearity_record(image, folder):
    levels = np.linspace(0.0, 0.25, LINEARITY_LEVELS)
    schedule, stop = run.test_levels_schedule(list(levels))
    log = run.run_model(image, "linearity", schedule, stop, folder)
    releases, delays = run.frame_delays(log)
    results = run.frame_results(log)
    releases, delays = releases[3:3 + len(levels)], delays[3:3 + len(levels)]
    if len(delays) != len(levels) or None in delays:
        raise run.ModelFailed("a test level gave no signal edge")
    counts = []
    for release in releases:
        if release not in results:
            raise run.ModelFailed(f"no frame result for the release at {release:.1f} ns")
        counts.append(results[release][0])
    delays_us = np.array(delays) / 1000

    bench = linearity_figures(levels[::BENCH_STRIDE], delays_us[::BENCH_STRIDE], counts[::BENCH_STRIDE])
    dense = linearity_figures(levels, delays_us, counts)
    widths = code_widths(levels, counts)
    mean_width = abs(levels[-1] - levels[0]) / max(abs(counts[-1] - counts[0]), 1)
    code_dnl = max(abs(width / mean_width - 1) for width in widths.values()) if widths else float("nan")
    missing = sorted(code for code, width in widths.items() if width == 0)

    print(f"The 65 bench inputs (every {BENCH_STRIDE}th level):")
    print("level_mv delay_us count")
    for level, delay, count in zip(levels[::BENCH_STRIDE], delays_us[::BENCH_STRIDE], counts[::BENCH_STRIDE]):
        print(f"{level * 1000:8.3f} {delay:9.4f} {count:4d}")
    print(f"span_us = {bench['span_us']:.4g}")
    print(f"longest_us = {bench['longest_us']:.4g}")
    print(f"deviation_pct = {bench['deviation_pct']:.3g}")
    print(f"dnl_lsb = {bench['dnl_lsb']:.3g}")
    print(f"steps = {bench['steps']}")
    print(f"Over all {LINEARITY_LEVELS} levels ({1000 * (levels[1] - levels[0]):.3g} mV apart):")
    print(f"deviation_pct_dense = {dense['deviation_pct']:.3g}")
    print(f"count_first = {counts[0]}")
    print(f"count_last = {counts[-1]}")
    print(f"codes = {len(set(counts))}")
    print(f"missing_codes = {len(missing)}" + (f" ({', '.join(map(str, missing))})" if missing else ""))
    print(f"code_dnl_lsb = {code_dnl:.3g}")
    print(f"Code widths are counted in levels, so code_dnl_lsb resolves about "
          f"{(levels[1] - levels[0]) / mean_width:.2g} LSB.")


# CARRIER START
# A 100 mV carrier from zero field, starting this long after the end of
# the 10 us supply ramp, as in the wake deck, over the first frames and
# finer around frame 1's conversion start. The transistor set times and
# frame-1 counts are read from the transistors' own sweep (make
# start-sweep). The same carrier is also played at each phase after a
# conversion start of SETTLED_FRAME, long after the detector has come up.

RAMP_US = 10.0
STARTS_US = sorted(set([0.5 * k for k in range(121)] + [round(10.5 + 0.1 * k, 1) for k in range(7)]))
PHASES_US = sorted(set([0.25 * k for k in range(80)] + [round(3.1 + 0.1 * k, 1) for k in range(9)]))
SETTLED_FRAME = 5

# The wake bench feeds rf_in from a series coil of Q 20 tuned to the
# carrier, so the amplitude there builds up as 1 - exp(-t/τ) with
# τ = 2Q/ω, some 0.47 us. The model takes it as steps of COIL_STEP_NS.
COIL_Q = 20
COIL_TAU_NS = 1e9 * 2 * COIL_Q / (2 * math.pi * decks.CARRIER_HZ)
COIL_STEP_NS = 25.0


def coil_carrier(start_ns, amplitude):
    """Schedule lines of a carrier that starts at start_ns behind the coil."""
    lines = []
    moment = 0.0
    while moment < 8 * COIL_TAU_NS:
        share = 1 - math.exp(-(moment + COIL_STEP_NS / 2) / COIL_TAU_NS)
        lines.append((start_ns + moment, amplitude * share, 0.0, 0))
        moment += COIL_STEP_NS
    lines.append((start_ns + moment, amplitude, 0.0, 0))
    return lines


def transistor_starts(path):
    """Set times and frame-1 counts of the transistor sweep, by start in us, from its table."""
    table = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        return table
    inside = False
    for line in lines:
        fields = line.split()
        if fields[:4] == ["start_s", "set_us", "clear_us", "first_counts"]:
            inside = True
        elif inside and len(fields) == 4:
            counts = fields[3].split(",")
            frame1 = int(counts[1]) if len(counts) > 1 and counts[1].isdigit() else None
            table[round(float(fields[0]) * 1e6, 3)] = (float(fields[1]), frame1)
    return table


def committed(path):
    """Commit time of the last change to a file, or None outside a work tree."""
    result = subprocess.run(["git", "log", "-1", "--format=%ct", "--", str(path)], cwd=run.ROOT,
                            capture_output=True, text=True)
    return int(result.stdout) if result.returncode == 0 and result.stdout.strip() else None


def carrier_run(image, folder, name, start):
    """Set time after start, and the count of frame 1 and of every frame, for a carrier from start in ns."""
    schedule = [(0.0, 0.0, 0.0, 0)] + coil_carrier(start, 0.1)
    log = run.run_model(image, name, schedule, start + 1000 * SET_WINDOW_US + 100.0, folder)
    rises = [row[0] for row in log["wake_rise"] if row[0] > start]
    set_us = (rises[0] - start) / 1000 if rises else None
    return set_us, run.frame_results(log)


def start_sweep(image, folder):
    rows = []
    for start_us in STARTS_US:
        set_us, results = carrier_run(image, folder, f"start_{start_us:.2f}", 1000 * (RAMP_US + start_us))
        first = results.get(run.release_ns(1))
        rows.append((start_us, set_us, first[0] if first else -1))
    return rows


def phase_sweep(image, folder, frame):
    """Set time and the count of the carrier's first frame at each phase after a conversion start."""
    rows = []
    for phase in PHASES_US:
        start = run.release_ns(frame) + 1000 * phase
        set_us, results = carrier_run(image, folder, f"phase{frame}_{phase:.2f}", start)
        first = results.get(run.release_ns(frame))
        rows.append((phase, set_us, first[0] if first else -1))
    return rows


def slowest(rows, name, suffix=""):
    """Print the slowest start or phase of a sweep; False where one never set wake."""
    unset = [moment for moment, set_us, *_ in rows if set_us is None]
    if unset:
        print(f"FAILED: no wake within {SET_WINDOW_US:g} us at {name} " + ", ".join(f"{p:g}" for p in unset) + " us")
    timed = [row for row in rows if row[1] is not None]
    if timed:
        worst = max(timed, key=lambda row: row[1])
        print(f"slowest_{name}_us{suffix} = {worst[0]:.3g}")
        print(f"worst_set_us{suffix} = {worst[1]:.4g}")
        verdict = "met" if worst[1] <= SET_LIMIT_US and not unset else "MISSED"
        print(f"{verdict}: the specification sets wake within {SET_LIMIT_US:g} us of a 100 mV carrier")
    return not unset


def start_record(image, folder, transistor_path):
    measured = transistor_starts(transistor_path)
    rows = start_sweep(image, folder)
    print(f"A 100 mV carrier behind the coil, from the given time after the end of the supply ramp; set_us is the "
          f"time from the carrier start to wake, none if not set within {SET_WINDOW_US:g} us.")
    print("start_us set_us_model count_frame1_model set_us_transistor count_frame1_transistor")
    for start_us, set_us, count in rows:
        model_text = "none" if set_us is None else f"{set_us:8.3f}"
        transistor, transistor_count = measured.get(round(start_us, 3), (None, None))
        transistor_text = "-" if transistor is None else f"{transistor:8.3f}"
        count_text = "-" if transistor_count is None else str(transistor_count)
        print(f"{start_us:5.2f} {model_text:>8} {count:4d} {transistor_text:>8} {count_text:>4}")
    slowest(rows, "start")

    compared = [(set_us, measured[round(start_us, 3)][0]) for start_us, set_us, _ in rows
                if round(start_us, 3) in measured and set_us is not None]
    if not compared:
        print(f"FAILED: no transistor sweep read from {transistor_path}")
    else:
        slowest_transistor = max(measured.items(), key=lambda item: item[1][0])
        print(f"slowest_start_us_transistor = {slowest_transistor[0]:.3g}")
        print(f"worst_set_us_transistor = {slowest_transistor[1][0]:.4g}")
        largest = max(abs(a - b) for a, b in compared)
        print(f"largest_difference_us = {largest:.3g}")
        if largest > 0.9 * run.FRAME_NS / 1000:
            print("A difference of a whole frame lies between the two sweeps, where one path still catches the "
                  "carrier in its first frame and the other does not.")
        counts = [(count, measured[round(start_us, 3)][1]) for start_us, _, count in rows
                  if round(start_us, 3) in measured and measured[round(start_us, 3)][1] is not None]
        if counts:
            print(f"largest_count_difference_frame1 = {max(abs(a - b) for a, b in counts)}")
        else:
            print(f"No frame-1 counts read from {transistor_path}")
        sweep_time, detector_time = committed(transistor_path), committed(run.ROOT / "xschem" / "envdet.sch")
        if sweep_time and detector_time and sweep_time < detector_time:
            print("Note that the transistor sweep was committed before the last change to the detector schematic, "
                  "so it does not show the present detector.")

    settled = phase_sweep(image, folder, SETTLED_FRAME)
    print(f"The same carrier at each phase after the conversion start of frame {SETTLED_FRAME}, long after the "
          f"detector has come up (model only).")
    print(f"phase_us set_us_model count_frame{SETTLED_FRAME}_model")
    for phase, set_us, count in settled:
        model_text = "none" if set_us is None else f"{set_us:8.3f}"
        print(f"{phase:5.2f} {model_text:>8} {count:4d}")
    slowest(settled, "phase", "_settled")


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("amplitude", "linearity", "start"):
        fail("usage: model_records.py amplitude|linearity|start RUN_FOLDER")
    record, parameters = sys.argv[1], Path(sys.argv[2])
    if not (parameters / "model_parameters.svh").is_file():
        fail(f"no fitted parameters in {parameters}; the model bench did not finish there")
    folder = run.ROOT / "build" / "model" / record
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_parameters.svh").write_text((parameters / "model_parameters.svh").read_text())
    try:
        image = run.compile_model(folder)
        if record == "amplitude":
            amplitude_record(image, folder)
        elif record == "linearity":
            linearity_record(image, folder)
        else:
            start_record(image, folder, run.ROOT / "doc" / "records" / "start_sweep_tt.txt")
    except run.ModelFailed as problem:
        fail(str(problem))


if __name__ == "__main__":
    main()
