import argparse
import math
import statistics
import sys
from pathlib import Path

FIGURES = ("delay0_us", "span_us", "vtrip_mv")


class BadRun(Exception):
    pass


def read_log(path):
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
            found[words[0]] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BadRun(f"{path} has no {', '.join(missing)}")
    return found


def summary(label, folder, run, samples):
    logs = [read_log(Path(folder) / f"{run}_sample_{k}" / "run.log") for k in range(1, samples + 1)]
    lines = []
    for name in FIGURES:
        values = [log[name] for log in logs]
        mean = statistics.fmean(values)
        sigma = statistics.stdev(values)
        lines.append(f"{label} {name} {mean:.4g} {sigma:.3g} {100 * sigma / mean:.2f} "
                     f"{min(values):.4g} {max(values):.4g}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Spread of the VTC's zero-input delay over mismatch samples")
    parser.add_argument("--drawn", required=True, help="run folder of the core bench with the bias drawn")
    parser.add_argument("--schematic", required=True, help="run folder of the core bench with the bias schematic")
    parser.add_argument("--run", required=True, help="run name that each sample's folder extends, such as tt_vdd_1.8")
    parser.add_argument("--samples", type=int, required=True)
    options = parser.parse_args()
    if options.samples < 2:
        print("FAILED: a standard deviation needs two samples or more")
        return 1
    try:
        lines = summary("drawn", options.drawn, options.run, options.samples)
        lines += summary("schematic", options.schematic, options.run, options.samples)
    except BadRun as error:
        print(f"FAILED: {error}")
        return 1
    print(f"bias figure mean sigma sigma_pct lowest highest ({options.samples} samples)")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
