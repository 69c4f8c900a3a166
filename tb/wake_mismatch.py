import argparse
import math
import statistics
import sys
from pathlib import Path

FRAMES = 9
FIGURES = tuple(f"count_frame{frame}" for frame in range(1, FRAMES + 1)) + ("set_us", "clear_us")

# Frame read for each case, from the carrier schedule of the wake bench, and why
CASES = (
    ("zero_field", 6, "below", "the last frame with no field, two frames after the 100 mV carrier is removed"),
    ("carrier_10mv", 9, "below", "the third frame of the 10 mV carrier and the last of the run, with the detector settled"),
    ("carrier_100mv", 3, "above", "the third frame of the 100 mV carrier and the last before it is removed"),
)


class BadRun(Exception):
    pass


# RUN LOGS

def read_log(path):
    """The wake bench's figures from one run.log, each a finite number."""
    try:
        text = path.read_text()
    except OSError as error:
        raise BadRun(f"cannot read {path}: {error.strerror}") from None

    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in FIGURES:
            try:
                value = float(words[2])
            except ValueError:
                raise BadRun(f"{path}: {words[0]} reads {words[2]!r}, not a number") from None
            if not math.isfinite(value):
                raise BadRun(f"{path}: {words[0]} is {value}")
            if words[0] in found and found[words[0]] != value:
                raise BadRun(f"{path}: {words[0]} is printed twice with different values")
            found[words[0]] = value

    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BadRun(f"{path} has no {', '.join(missing)}")
    for frame in range(1, FRAMES + 1):
        count = found[f"count_frame{frame}"]
        if count != round(count) or not 0 <= count <= 511:
            raise BadRun(f"{path}: count_frame{frame} = {count} is not a count")
    return found


def read_runs(folder, corner, samples):
    """The nominal run and each mismatch sample, by run name."""
    names = [corner] + [f"{corner}_sample_{k}" for k in range(1, samples + 1)]
    return {name: read_log(Path(folder) / name / "run.log") for name in names}


# STATISTICS

def statistics_of(runs, corner, threshold):
    """Mean, standard deviation and distance from the threshold of each case over the samples."""
    samples = [figures for name, figures in runs.items() if name != corner]
    if len(samples) < 2:
        raise BadRun("a standard deviation needs two samples or more")

    results = []
    for case, frame, side, _ in CASES:
        counts = [figures[f"count_frame{frame}"] for figures in samples]
        mean = statistics.fmean(counts)
        sigma = statistics.stdev(counts)
        margin = threshold - mean if side == "below" else mean - threshold
        if sigma > 0:
            distance = margin / sigma
        else:
            distance = math.inf if margin > 0 else -math.inf
        results.append({"case": case, "frame": frame, "samples": len(counts), "mean": mean,
                        "sigma": sigma, "lowest": min(counts), "highest": max(counts),
                        "distance": distance})
    return results


def worst(results):
    return min(results, key=lambda result: result["distance"])


# RECORD

def report(runs, results, threshold, least):
    lines = ["run " + " ".join(FIGURES)]
    for name, figures in runs.items():
        lines.append(name + " " + " ".join(f"{figures[figure]:g}" for figure in FIGURES))

    lines.append("")
    for case, frame, _, why in CASES:
        lines.append(f"{case} is read from frame {frame}, {why}.")
    lines += [f"Statistics over the mismatch samples alone, threshold {threshold:g}:",
              "case frame samples mean_lsb sigma_lsb lowest highest distance_sigma"]
    for result in results:
        lines.append(f"{result['case']} {result['frame']} {result['samples']} {result['mean']:.2f} "
                     f"{result['sigma']:.2f} {result['lowest']:g} {result['highest']:g} {result['distance']:.2f}")

    smallest = worst(results)
    lines.append(f"worst_distance_sigma = {smallest['distance']:.2f} ({smallest['case']})")
    if smallest["distance"] < least:
        lines.append(f"FAILED: {smallest['case']} lies {smallest['distance']:.2f} sigma from the threshold, "
                     f"under {least:g}")
    return lines, smallest["distance"] >= least


def main(arguments):
    parser = argparse.ArgumentParser(prog="wake_mismatch.py")
    parser.add_argument("folder", help="the wake bench's run folders, for example build/signoff/mismatch_tt/spec/wake")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--threshold", type=float, required=True)
    parser.add_argument("--least", type=float, default=5.0, help="smallest distance from the threshold, in sigma")
    options = parser.parse_args(arguments)

    try:
        runs = read_runs(options.folder, options.corner, options.samples)
        results = statistics_of(runs, options.corner, options.threshold)
    except BadRun as error:
        print(f"wake_mismatch: {error}", file=sys.stderr)
        return 2

    lines, held = report(runs, results, options.threshold, options.least)
    print("\n".join(lines))
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
