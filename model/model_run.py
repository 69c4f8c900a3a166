import subprocess
from pathlib import Path

MODEL = Path(__file__).resolve().parent
ROOT = MODEL.parent
SOURCES = ["hulwake_envdet.sv", "hulwake_gain.sv", "hulwake_vtc_channel.sv", "hulwake_model.sv", "model_tb.sv"]

FRAME_NS = 20000.0
CLOCK_NS = 62.5

# COUNT SCALE
# Both clock edges are counted, so an LSB is half a clock.
LSB_NS = CLOCK_NS / 2
PRESET = 64
THRESHOLD = PRESET + 32  # 1 us between the channel edges


class ModelFailed(Exception):
    pass


# PARAMETERS

def write_parameters(parameters, folder):
    """The fitted values as one macro of named parameters, for model_tb."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    named = []
    for name, value in parameters.items():
        if isinstance(value, bool):
            named.append(f".{name}(1'b{int(value)})")
        else:
            named.append(f".{name}({float(value):.9g})")
    text = "`define MODEL_PARAMETERS \\\n  " + ", \\\n  ".join(named) + "\n"
    (folder / "model_parameters.svh").write_text(text)


def compile_model(folder):
    folder = Path(folder)
    image = folder / "model_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-I", str(folder), "-s", "model_tb", "-o", str(image)]
    command += [str(MODEL / name) for name in SOURCES] + [str(ROOT / "rtl" / "hulwake_logic.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelFailed("iverilog failed on the model:\n" + result.stderr.strip())
    return image


# RUNS

def run_model(image, name, schedule, stop_ns, folder, threshold=THRESHOLD):
    """Play a schedule of (time_ns, rf_amplitude, test_in, test_mode) and return the parsed log."""
    folder = Path(folder)
    schedule_path = folder / f"{name}_schedule.txt"
    log_path = folder / f"{name}_log.txt"
    schedule_path.write_text("".join(f"{t:.3f} {a:.9g} {v:.9g} {int(m)}\n" for t, a, v, m in schedule))
    result = subprocess.run(["vvp", "-n", str(image), f"+schedule={schedule_path}", f"+stop_ns={stop_ns:.3f}",
                             f"+log={log_path}", f"+threshold={threshold}"], capture_output=True, text=True)
    if result.returncode != 0 or "fatal" in result.stdout.lower():
        raise ModelFailed(f"model run {name} failed:\n{result.stdout.strip()}\n{result.stderr.strip()}")
    return parse_log(log_path)


def parse_log(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelFailed(f"cannot read {path}: {error.strerror}") from None
    log = {"release": [], "sig_done": [], "ref_done": [], "wake_rise": [], "result": []}
    for line in lines:
        fields = line.split()
        if not fields or fields[0] not in log and fields[0] != "wake_fall":
            raise ModelFailed(f"{path}: garbled line {line!r}")
        if fields[0] == "wake_fall":
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise ModelFailed(f"{path}: garbled line {line!r}") from None
        log[fields[0]].append(values)
    if not log["release"]:
        raise ModelFailed(f"{path}: the model never released a conversion")
    return log


def frame_delays(log, channel="sig_done"):
    """Delay from each release to the channel's first edge before the next release, in ns; None where none."""
    releases = [row[0] for row in log["release"]]
    edges = sorted(row[0] for row in log[channel])
    delays = []
    for k, release in enumerate(releases):
        end = releases[k + 1] if k + 1 < len(releases) else float("inf")
        inside = [edge for edge in edges if release < edge < end]
        delays.append(inside[0] - release if inside else None)
    return releases, delays


def frame_results(log):
    """Count and wake of each frame, keyed by the release that started it."""
    releases = [row[0] for row in log["release"]]
    results = {}
    for moment, count, wake in log["result"]:
        started = [release for release in releases if release < moment]
        if started:
            results[started[-1]] = (int(count), int(wake))
    return results


# SCHEDULES
# The logic releases its first conversion at 781.25 ns and one every frame
# after; a level set 400 ns before a release sits inside the precharge.

FIRST_RELEASE_NS = 781.25


def release_ns(frame):
    return FIRST_RELEASE_NS + FRAME_NS * frame


def test_levels_schedule(levels, first_frame=3):
    """Test mode from the start, one level per frame from first_frame on."""
    schedule = [(0.0, 0.0, levels[0], 1)]
    for k, level in enumerate(levels):
        schedule.append((release_ns(first_frame + k) - 400.0, 0.0, level, 1))
    stop = release_ns(first_frame + len(levels)) + 100.0
    return schedule, stop
