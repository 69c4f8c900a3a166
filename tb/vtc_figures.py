import math
import os
import sys
from array import array
from pathlib import Path

FRAMES = 65
WAVES = "vtc_waves.txt"
COLUMNS = ("v(vdda)", "v(test_in)", "v(vtc_reset)", "v(sig_done)", "v(ref_done)", "v(valid)", "v(count)")


class BadRun(Exception):
    pass


# WAVEFORMS

def read_waves(path):
    """Columns of the wrdata file by name, with time first."""
    try:
        handle = open(path)
    except OSError as error:
        raise BadRun(f"cannot read {path}: {error.strerror}") from None

    with handle:
        header = handle.readline().split()
        if not header:
            raise BadRun(f"{path} is empty")
        wanted = ("time", *COLUMNS)
        missing = [name for name in wanted if name not in header]
        if missing:
            raise BadRun(f"{path} has no column {', '.join(missing)}")
        places = [header.index(name) for name in wanted]

        columns = {name: array("d") for name in wanted}
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(header):
                raise BadRun(f"{path} line {number} has {len(words)} values, not {len(header)}")
            for name, place in zip(wanted, places):
                try:
                    value = float(words[place])
                except ValueError:
                    raise BadRun(f"{path} line {number}: {words[place]!r} is not a number") from None
                if not math.isfinite(value):
                    raise BadRun(f"{path} line {number}: {name} is {value}")
                columns[name].append(value)

    time = columns["time"]
    if len(time) < 2:
        raise BadRun(f"{path} holds no waveform")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise BadRun(f"{path}: time runs backwards")
    return columns


def crossings(time, values, threshold, rising):
    """Interpolated times at which values cross threshold (one per sample) in one direction."""
    found = []
    for i in range(1, len(time)):
        before = values[i - 1] - threshold[i - 1]
        after = values[i] - threshold[i]
        if (before < 0 <= after) if rising else (before >= 0 > after):
            share = before / (before - after)
            found.append(time[i - 1] + share * (time[i] - time[i - 1]))
    return found


def value_at(time, values, moment):
    low, high = 0, len(time) - 1
    if not time[low] <= moment <= time[high]:
        raise BadRun(f"{moment:.6g} s lies outside the run")
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[high]
    share = (moment - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def first_after(moments, start, end):
    return next((moment for moment in moments if start < moment < end), None)


# FRAMES

def test_frames(waves):
    """One record for each frame published in test mode: input, delays, done lines at release, count."""
    time, supply = waves["time"], waves["v(vdda)"]

    # The supply ramp drags every line through its own half, so edges count only once the supply is up.
    settled = next(i for i, volts in enumerate(supply) if volts >= 0.95 * max(supply))
    time = time[settled:]
    columns = {name: values[settled:] for name, values in waves.items()}
    half = [volts / 2 for volts in columns["v(vdda)"]]

    releases = crossings(time, columns["v(vtc_reset)"], half, rising=False)
    valid_rises = crossings(time, columns["v(valid)"], half, rising=True)
    valid_falls = crossings(time, columns["v(valid)"], half, rising=False)
    sig_rises = crossings(time, columns["v(sig_done)"], half, rising=True)
    ref_rises = crossings(time, columns["v(ref_done)"], half, rising=True)

    # A conversion's result is published by a valid pulse before the next release. The frames held
    # after the mode change publish nothing, so the test frames are the published ones after them.
    conversions = []
    for k, release in enumerate(releases):
        end = releases[k + 1] if k + 1 < len(releases) else time[-1]
        rise = first_after(valid_rises, release, end)
        if rise is None and k + 1 == len(releases):
            break
        conversions.append((release, end, rise))
    held = [k for k, (_, _, rise) in enumerate(conversions) if rise is None]
    chosen = conversions[held[-1] + 1:] if held else conversions
    if len(chosen) != FRAMES:
        raise BadRun(f"found {len(chosen)} published test-mode frames, not {FRAMES}")

    records = []
    for release, end, rise in chosen:
        fall = first_after(valid_falls, rise, end)
        if fall is None:
            raise BadRun(f"the valid pulse after the release at {release * 1e6:.3f} us never ends")
        reading = value_at(time, columns["v(count)"], (rise + fall) / 2)
        count = round(reading)
        if abs(reading - count) > 0.1:
            raise BadRun(f"the count published after {release * 1e6:.3f} us reads {reading:.3f}, not a whole number")

        sig_edge = first_after(sig_rises, release, end)
        ref_edge = first_after(ref_rises, release, end)
        for name, edge in (("sig_done", sig_edge), ("ref_done", ref_edge)):
            if edge is None:
                raise BadRun(f"{name} has no rising edge in the frame released at {release * 1e6:.3f} us")

        level = value_at(time, half, release)
        records.append({
            "input": value_at(time, columns["v(test_in)"], release),
            "sig_delay": sig_edge - release,
            "ref_delay": ref_edge - release,
            "released_low": value_at(time, columns["v(sig_done)"], release) < level
                            and value_at(time, columns["v(ref_done)"], release) < level,
            "count": count,
        })

    inputs = [record["input"] for record in records]
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise BadRun("the test level does not rise from frame to frame")
    return records


# FIGURES

def figures(records):
    inputs = [record["input"] for record in records]
    delays = [record["sig_delay"] * 1e6 for record in records]
    references = [record["ref_delay"] * 1e6 for record in records]
    counts = [record["count"] for record in records]

    span = max(delays) - min(delays)
    if span <= 0:
        raise BadRun("the signal delay does not move with the input")

    # Least-squares line of delay against input
    size = len(inputs)
    mean_input = sum(inputs) / size
    mean_delay = sum(delays) / size
    spread = sum((x - mean_input) ** 2 for x in inputs)
    slope = sum((x - mean_input) * (y - mean_delay) for x, y in zip(inputs, delays)) / spread
    deviation = max(abs(y - (mean_delay + slope * (x - mean_input))) for x, y in zip(inputs, delays))

    steps = [later - earlier for earlier, later in zip(delays, delays[1:])]
    mean_step = sum(steps) / len(steps)
    if mean_step == 0:
        raise BadRun("the mean delay step is zero")

    return {
        "span_us": span,
        "longest_us": max(delays),
        "zero_input_delay_us": delays[0],
        "deviation_pct": 100 * deviation / span,
        "dnl_lsb": max(abs(step / mean_step - 1) for step in steps),
        "steps": len(set(counts)) - 1,
        "smallest_increment": min(later - earlier for earlier, later in zip(counts, counts[1:])),
        "ref_range_us": max(references) - min(references),
        "release_high": sum(not record["released_low"] for record in records),
        "count_zero_input": counts[0],
        "count_full_input": counts[-1],
    }


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("vtc_figures: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        results = figures(test_frames(read_waves(Path(folder) / WAVES)))
    except BadRun as error:
        print(f"vtc_figures: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
