import argparse
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path
from xml.sax.saxutils import escape

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import vtc_figures  # noqa: E402

WIDTH, HEIGHT = 640, 400
LEFT, RIGHT, TOP, BOTTOM = 70, 20, 34, 50
FONT = 'font-family="DejaVu Sans, sans-serif"'
COLORS = ("#1f5fa8", "#c8321e", "#2e8b3a", "#e08a00", "#7a4aa8", "#8c5a3c", "#1a9aa8", "#606060")


class BadInput(Exception):
    pass


# AXES

def step_decimals(step):
    text = f"{step:.9f}".rstrip("0")
    return len(text.split(".")[1])


class Axis:
    def __init__(self, label, low, high, step=None, log=False):
        self.label, self.low, self.high, self.log = label, low, high, log
        if log:
            decades = range(math.floor(math.log10(low)), math.ceil(math.log10(high)) + 1)
            candidates = [m * 10 ** d for d in decades for m in (1, 2, 5)]
            self.ticks = [(v, f"{v:g}") for v in candidates if low * 0.999 <= v <= high * 1.001]
        else:
            first, last = math.ceil(low / step - 1e-6), math.floor(high / step + 1e-6)
            places = step_decimals(step)
            self.ticks = [(k * step, f"{k * step:.{places}f}") for k in range(first, last + 1)]

    @classmethod
    def fitted(cls, label, values, count=6):
        low, high = min(values), max(values)
        if high == low:
            low, high = low - 1, high + 1
        raw = (high - low) / count
        power = 10 ** math.floor(math.log10(raw))
        step = next(power * m for m in (1, 2, 2.5, 5, 10) if power * m >= raw)
        return cls(label, math.floor(low / step) * step, math.ceil(high / step) * step, step)

    def share(self, value):
        if self.log:
            return math.log(value / self.low) / math.log(self.high / self.low)
        return (value - self.low) / (self.high - self.low)


# SVG FIGURE

class Figure:
    def __init__(self, title, x_axis, y_axis, legend="right"):
        self.title, self.x_axis, self.y_axis, self.legend = title, x_axis, y_axis, legend
        self.curves, self.bands, self.entries = [], [], []

    def x(self, value):
        return LEFT + self.x_axis.share(value) * (WIDTH - LEFT - RIGHT)

    def y(self, value):
        return HEIGHT - BOTTOM - self.y_axis.share(value) * (HEIGHT - TOP - BOTTOM)

    def curve(self, label, points, dash=None, markers=False):
        color = COLORS[len(self.entries) % len(COLORS)]
        path = " ".join(f"{self.x(px):.1f},{self.y(py):.1f}" for px, py in points)
        style = f'fill="none" stroke="{color}" stroke-width="1.8"'
        if dash:
            style += f' stroke-dasharray="{dash}"'
        self.curves.append(f'<polyline points="{path}" {style}/>')
        if markers:
            self.curves += [f'<circle cx="{self.x(px):.1f}" cy="{self.y(py):.1f}" r="2.8" fill="{color}"/>'
                            for px, py in points]
        self.entries.append((label, f'<line x1="0" y1="0" x2="24" y2="0" {style}/>'))

    def band(self, label, start, end):
        left, right = self.x(start), self.x(end)
        self.bands.append(f'<rect x="{left:.1f}" y="{TOP}" width="{right - left:.1f}" '
                          f'height="{HEIGHT - TOP - BOTTOM}" fill="#e3f1e3"/>')
        self.bands.append(f'<text x="{(left + right) / 2:.1f}" y="{HEIGHT - BOTTOM - 8}" '
                          f'text-anchor="middle" font-size="13" fill="#2e6b2e" {FONT}>{escape(label)}</text>')

    def svg(self):
        bottom, right = HEIGHT - BOTTOM, WIDTH - RIGHT
        parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}">',
                 f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
                 f'<clipPath id="area"><rect x="{LEFT}" y="{TOP}" width="{right - LEFT}" height="{bottom - TOP}"/></clipPath>',
                 *self.bands]

        # Grid and tick labels
        for value, text in self.x_axis.ticks:
            x = self.x(value)
            parts.append(f'<line x1="{x:.1f}" y1="{TOP}" x2="{x:.1f}" y2="{bottom}" stroke="#d8d8d8"/>')
            parts.append(f'<text x="{x:.1f}" y="{bottom + 18}" text-anchor="middle" font-size="13" {FONT}>{text}</text>')
        for value, text in self.y_axis.ticks:
            y = self.y(value)
            parts.append(f'<line x1="{LEFT}" y1="{y:.1f}" x2="{right}" y2="{y:.1f}" stroke="#d8d8d8"/>')
            parts.append(f'<text x="{LEFT - 6}" y="{y + 4.5:.1f}" text-anchor="end" font-size="13" {FONT}>{text}</text>')

        # Frame, labels and title
        parts.append(f'<rect x="{LEFT}" y="{TOP}" width="{right - LEFT}" height="{bottom - TOP}" fill="none" stroke="black"/>')
        parts.append(f'<text x="{(LEFT + right) / 2}" y="{HEIGHT - 10}" text-anchor="middle" font-size="14" {FONT}>'
                     f'{escape(self.x_axis.label)}</text>')
        middle = (TOP + bottom) / 2
        parts.append(f'<text x="18" y="{middle}" text-anchor="middle" font-size="14" transform="rotate(-90 18 {middle})" {FONT}>'
                     f'{escape(self.y_axis.label)}</text>')
        parts.append(f'<text x="{WIDTH / 2}" y="22" text-anchor="middle" font-size="15" font-weight="bold" {FONT}>'
                     f'{escape(self.title)}</text>')
        parts.append('<g clip-path="url(#area)">')
        parts += self.curves
        parts.append('</g>')

        # Legend
        if len(self.entries) > 1:
            width = 44 + 7.4 * max(len(label) for label, _ in self.entries)
            height = 10 + 18 * len(self.entries)
            left = right - 10 - width if self.legend == "right" else LEFT + 10
            parts.append(f'<g transform="translate({left:.1f} {TOP + 10})">')
            parts.append(f'<rect width="{width:.1f}" height="{height}" fill="white" stroke="#909090"/>')
            for k, (label, sample) in enumerate(self.entries):
                parts.append(f'<g transform="translate(8 {14 + 18 * k})">{sample}</g>')
                parts.append(f'<text x="38" y="{18 + 18 * k}" font-size="13" {FONT}>{escape(label)}</text>')
            parts.append('</g>')
        parts.append('</svg>')
        return "\n".join(parts) + "\n"

    def save(self, png):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "plot.svg"
            source.write_text(self.svg())
            try:
                result = subprocess.run(["rsvg-convert", "-b", "white", "-o", str(png), str(source)],
                                        capture_output=True, text=True)
            except OSError as error:
                raise BadInput(f"cannot run rsvg-convert: {error.strerror}") from None
        if result.returncode:
            raise BadInput(f"rsvg-convert failed on {png.name}: {result.stderr.strip()}")
        print(f"wrote {png}")


# INPUTS

def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise BadInput(f"{path} is not a text file") from None


def finite(word):
    value = float(word)
    if not math.isfinite(value):
        raise ValueError(word)
    return value


def table_after(path, lines, heading, types):
    """Rows below the line that equals heading, up to the first line that does not start with a number."""
    stripped = [line.strip() for line in lines]
    if heading not in stripped:
        return None
    rows = []
    for line in stripped[stripped.index(heading) + 1:]:
        words = line.split()
        try:
            float(words[0])
        except (ValueError, IndexError):
            break

        # A line that starts with a number belongs to the table, so a garbled row fails rather than ending it.
        try:
            if len(words) != len(types):
                raise ValueError
            rows.append(tuple(kind(word) for kind, word in zip(types, words)))
        except ValueError:
            raise BadInput(f"{path}: bad row {line!r} under {heading!r}") from None
    return rows


# PLOTS

def vtc_plot(pairs):
    runs = [pair.partition("=")[::2] for pair in pairs]
    for pair, (label, path) in zip(pairs, runs):
        if not label or not path:
            raise BadInput(f"--vtc wants LABEL=PATH, not {pair!r}")

    curves = []
    for label, path in runs:
        try:
            records = vtc_figures.test_frames(vtc_figures.read_waves(path))
        except vtc_figures.BadRun as error:
            raise BadInput(f"{label}: {error}") from None
        except UnicodeDecodeError:
            raise BadInput(f"{label}: {path} is not a text file") from None
        curves.append((label, [(r["input"] * 1e3, r["sig_delay"] * 1e6) for r in records]))

    delays = [delay for _, points in curves for _, delay in points]
    figure = Figure("VTC signal delay against test input (extracted core)",
                    Axis("test input (mV)", 0, 250, 50), Axis.fitted("signal delay (us)", delays))
    for label, points in curves:
        figure.curve(label, points)
    return figure


def amplitude_plot(path):
    lines = read_lines(path)
    coarse = table_after(path, lines, "amplitude_mv count wake", (finite, int, int))
    if not coarse:
        raise BadInput(f"{path} has no table after 'amplitude_mv count wake'")
    fine = table_after(path, lines, "amplitude_mv count wake (fine steps)", (finite, int, int)) or []
    rows = sorted(set(coarse + fine))
    if rows[0][0] <= 0:
        raise BadInput(f"{path} lists an amplitude of {rows[0][0]:g} mV, which a log axis cannot show")
    found = next((re.match(r"Threshold (\d+)\b", line) for line in lines if line.startswith("Threshold ")), None)
    if not found:
        raise BadInput(f"{path} gives no 'Threshold N' line")
    threshold = int(found.group(1))

    counts = [count for _, count, _ in rows]
    figure = Figure("Count against carrier amplitude (model)",
                    Axis("carrier amplitude at the detector input (mV peak)", 5, 1000, log=True),
                    Axis.fitted("count", counts + [threshold]), legend="left")
    waking = [amplitude for amplitude, _, wake in rows if wake]
    if waking:
        figure.band("wake", waking[0], 1000)
    figure.curve("count", [(amplitude, count) for amplitude, count, _ in rows])
    figure.curve(f"threshold {threshold}", [(5, threshold), (1000, threshold)], dash="6,4")
    return figure


def supply_plot(path):
    lines = read_lines(path)[1:]
    groups = {}
    for number, line in enumerate(lines, start=2):
        words = line.split()
        if not words or words == ["corner", "temp_c", "vdd_v", "supply_ua"]:
            continue
        try:
            if len(words) != 4:
                raise ValueError
            temperature, supply, current = map(finite, words[1:])
        except ValueError:
            raise BadInput(f"{path} line {number} is not 'corner temp_c vdd_v supply_ua': {line.strip()!r}") from None
        groups.setdefault((words[0], temperature), []).append((supply, current))
    if not groups:
        raise BadInput(f"{path} holds no rows")

    currents = [current for points in groups.values() for _, current in points]
    figure = Figure("Analog supply current (wake bench, extracted VTC)",
                    Axis("supply (V)", 1.6, 2.0, 0.1), Axis.fitted("analog supply current (uA)", currents + [max(currents) * 1.3]),
                    legend="left")
    for (corner, temperature), points in sorted(groups.items()):
        figure.curve(f"{corner}, {temperature:g} C", sorted(points), markers=True)
    return figure


def main():
    parser = argparse.ArgumentParser(
        description="Draw the datasheet plots as PNG. Reads vtc bench waves files (vtc_waves.txt), "
                    "the model's amplitude record and a supply current table, and draws only "
                    "the plots whose inputs are given.")
    parser.add_argument("--vtc", nargs="+", metavar="LABEL=PATH",
                        help="vtc bench waves files, one curve each, for vtc_delay.png")
    parser.add_argument("--amplitude", metavar="FILE",
                        help="model amplitude record (doc/records/model_amplitude_tt.txt) for count_amplitude.png")
    parser.add_argument("--supply", metavar="FILE",
                        help="table of 'corner temp_c vdd_v supply_ua' after one comment line, for supply_current.png")
    parser.add_argument("--out", default=Path(__file__).resolve().parent, metavar="DIR",
                        help="folder for the PNG files (default: this script's folder, doc)")
    options = parser.parse_args()
    if not (options.vtc or options.amplitude or options.supply):
        parser.error("give at least one of --vtc, --amplitude, --supply")

    out = Path(options.out)
    try:
        if not out.is_dir():
            raise BadInput(f"output folder {out} does not exist")

        # Every input is read before any plot is written, so a bad input leaves no partial set.
        figures = {}
        if options.vtc:
            figures["vtc_delay.png"] = vtc_plot(options.vtc)
        if options.amplitude:
            figures["count_amplitude.png"] = amplitude_plot(options.amplitude)
        if options.supply:
            figures["supply_current.png"] = supply_plot(options.supply)
        for name, figure in figures.items():
            figure.save(out / name)
    except BadInput as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
