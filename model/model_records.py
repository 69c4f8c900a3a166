import sys
from pathlib import Path

import numpy as np

import model_run as run

SET_WINDOW_US = 56.0


def fail(message):
    print(f"model record failed: {message}", file=sys.stderr)
    sys.exit(1)


# COUNT AGAINST CARRIER AMPLITUDE
# Rising amplitudes, each held four frames from a frame's precharge; the
# last frame of each is read.

def amplitude_record(image, folder):
    amplitudes = np.geomspace(0.005, 1.0, 41)
    hold = 4
    schedule = [(0.0, 0.0, 0.0, 0)]
    for k, amplitude in enumerate(amplitudes):
        schedule.append((run.release_ns(1 + hold * k) - 400.0, amplitude, 0.0, 0))
    stop = run.release_ns(1 + hold * len(amplitudes)) + 100.0
    results = run.frame_results(run.run_model(image, "amplitude", schedule, stop, folder))
    print("amplitude_mv count wake")
    counts = []
    for k, amplitude in enumerate(amplitudes):
        frame = run.release_ns(hold * (k + 1))
        if frame not in results:
            raise run.ModelFailed(f"no frame result at {amplitude * 1000:.3g} mV")
        count, wake = results[frame]
        counts.append(count)
        print(f"{amplitude * 1000:9.3f} {count:4d} {wake}")
    waking = [amplitude for amplitude, count in zip(amplitudes, counts) if count >= 48]
    print(f"count_at_5mv = {counts[0]}")
    print(f"count_at_1v = {counts[-1]}")
    print(f"wake_from_mv = {1000 * waking[0]:.4g}" if waking else "no amplitude up to 1 V reaches the threshold 48")


# LINEARITY
# 1024 evenly spaced test-mode levels over 0 to 250 mV, one frame each.

def linearity_record(image, folder):
    levels = np.linspace(0.0, 0.25, 1024)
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
    slope, offset = np.polyfit(levels, delays_us, 1)
    span = delays_us.max() - delays_us.min()
    deviation = np.max(np.abs(delays_us - (slope * levels + offset))) / span
    steps = np.diff(delays_us)
    dnl = np.max(np.abs(steps / steps.mean() - 1))
    print("level_mv delay_us count")
    for level, delay, count in zip(levels, delays_us, counts):
        print(f"{level * 1000:8.3f} {delay:9.4f} {count:4d}")
    print(f"span_us = {span:.4g}")
    print(f"longest_us = {delays_us.max():.4g}")
    print(f"deviation_pct = {100 * deviation:.3g}")
    print(f"dnl_lsb_1024 = {dnl:.3g}")
    print(f"count_steps = {len(set(counts)) - 1}")
    print(f"count_first = {counts[0]}")
    print(f"count_last = {counts[-1]}")


# CARRIER START PHASE
# A 100 mV carrier from zero field, starting this long after the
# conversion start of frame 1, as in the wake deck.

PHASES_US = [float(k) for k in range(20)] + [3.1 + 0.1 * k for k in range(9)]


def transistor_phases(path):
    """The set times of the transistor sweep, by phase in us, from its table."""
    table = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        return table
    inside = False
    for line in lines:
        fields = line.split()
        if fields[:3] == ["phase_s", "set_us", "clear_us"]:
            inside = True
        elif inside and len(fields) == 3:
            table[round(float(fields[0]) * 1e6, 3)] = float(fields[1])
    return table


def phase_record(image, folder, transistor_path):
    measured = transistor_phases(transistor_path)
    rows = []
    for phase in sorted(PHASES_US):
        start = run.release_ns(1) + 1000 * phase
        schedule = [(0.0, 0.0, 0.0, 0), (start, 0.1, 0.0, 0)]
        log = run.run_model(image, f"phase_{phase:.1f}", schedule, start + 1000 * SET_WINDOW_US + 100.0, folder)
        rises = [row[0] for row in log["wake_rise"] if row[0] > start]
        set_us = (rises[0] - start) / 1000 if rises else SET_WINDOW_US
        first = run.frame_results(log).get(run.release_ns(1))
        rows.append((phase, set_us, first[0] if first else -1, measured.get(round(phase, 3))))
    print("phase_us set_us_model count_frame1_model set_us_transistor")
    for phase, set_us, count, transistor in rows:
        print(f"{phase:5.1f} {set_us:8.3f} {count:4d} {'-' if transistor is None else f'{transistor:8.3f}'}")
    slowest = max(rows, key=lambda row: row[1])
    print(f"slowest_phase_us = {slowest[0]:.3g}")
    print(f"worst_set_us = {slowest[1]:.4g}")
    compared = [(set_us, transistor) for _, set_us, _, transistor in rows if transistor is not None]
    if compared:
        worst_transistor = max(transistor for _, transistor in compared)
        print(f"worst_set_us_transistor = {worst_transistor:.4g}")
        print(f"largest_difference_us = {max(abs(a - b) for a, b in compared):.3g}")
    else:
        print(f"no transistor sweep read from {transistor_path}")


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("amplitude", "linearity", "phase"):
        fail("usage: model_records.py amplitude|linearity|phase RUN_FOLDER")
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
            phase_record(image, folder, run.ROOT / "doc" / "records" / "phase_sweep_tt.txt")
    except run.ModelFailed as problem:
        fail(str(problem))


if __name__ == "__main__":
    main()
