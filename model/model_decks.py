import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationFailed(Exception):
    pass


# CORNER

class Corner:
    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(name)]
        if missing:
            raise SimulationFailed("not started by signoff: " + ", ".join(missing) + " not set")
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.name = environ.get("SIGNOFF_CORNER", "corner")
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])


def prefix(title, corner):
    return f"{title}\n.include {corner.header}\n.include {corner.netlist}\n"


# The bias block needs some 20 us after the supply ramp, so no conversion
# is released before FIRST_RELEASE.
FIRST_RELEASE = 30e-6

SUPPLY = """
* SUPPLY FROM A RAMP
Vdda supply 0 PWL(0 0 2u {vdd})
Rdda supply vdda 2
Cdda vdda 0 100p
xbias vdda 0 ib_env ib_gain ib_vtc vtrip bias
"""


# VTC DISCHARGE LAW
# Both ramps are held by sources, so their currents are the discharge
# currents of the starving and weak devices at that ramp level. The sweep
# reaches -1 V of body bias, where the starving devices are off and only
# the weak device is left.

def vtc_law_deck(corner):
    return prefix("hulwake model: VTC discharge current against p-well bias", corner) + f"""
Vdda vdda 0 {corner.vdd}
xbias vdda 0 ib_env ib_gain ib_vtc vtrip bias
Vreset reset_src 0 0
Rreset reset_src vtc_reset 100
Vbody body_src 0 0
Rbody_sig body_src body_sig 1k
Rbody_ref body_src body_ref 1k
xvtc vdda 0 ib_vtc vtrip vtc_reset body_sig body_ref sig_done ref_done vtc
Vramp_sig xvtc.ramp_sig 0 {corner.vdd} ac 1
Vramp_ref xvtc.ramp_ref 0 {corner.vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let trip_level = v(vtrip)
print trip_level
set trip = $&trip_level
dc vbody -1.0 0.3 0.01
wrdata law_high.txt i(vramp_sig) i(vramp_ref)
alter vramp_sig = $trip
alter vramp_ref = $trip
dc vbody -1.0 0.3 0.01
wrdata law_low.txt i(vramp_sig) i(vramp_ref)
let middle_level = ($trip + {corner.vdd})/2
alter vramp_sig = $&middle_level
alter vramp_ref = $&middle_level
ac lin 1 100k 100k
let timing_capacitance = -imag(i(vramp_sig))/(2*pi*100e3)
print timing_capacitance
.endc
.end
"""


# VTC TRIP AND COMPARATOR
# Two conversions at p-well levels just outside the 0 to 250 mV span, which
# the gain runs do not use. The ramp
# level where each done line rises, against the ramp's slope there, gives
# the comparator's effective trip level and its delay.

TRIP_BODIES = [-0.03, 0.28]


def vtc_trip_deck(corner):
    vdd = corner.vdd
    first, second = TRIP_BODIES
    one = FIRST_RELEASE * 1e6
    return prefix("hulwake model: VTC trip level, comparator delay and clear", corner) + SUPPLY.format(vdd=vdd) + f"""
Vreset reset_src 0 PWL(0 0 2u {vdd} {one}u {vdd} {one + 0.002}u 0 {one + 19.5}u 0 {one + 19.502}u {vdd} {one + 20}u {vdd} {one + 20.002}u 0)
Rreset reset_src vtc_reset 100
Vbody body_src 0 PWL(0 {first} {one + 19.6}u {first} {one + 19.61}u {second})
Rbody_sig body_src body_sig 1k
Rbody_ref body_src body_ref 1k
xvtc vdda 0 ib_vtc vtrip vtc_reset body_sig body_ref sig_done ref_done vtc
.save v(vtc_reset) v(sig_done) v(xvtc.ramp_sig) v(vtrip) v(xvtc.in_sig) v(xvtc.trip_sig) v(xvtc.o1_sig) v(xvtc.o2_sig)

.control
set num_threads=1
tran 5n {one + 39.5}u 0 20n
meas tran t_release when v(vtc_reset)={vdd / 2} fall=1
let t_start = t_release + 30n
meas tran start_level find v(xvtc.ramp_sig) at=t_start
meas tran t_done0 when v(sig_done)={vdd / 2} rise=1 td=t_start
meas tran t_again when v(vtc_reset)={vdd / 2} rise=1 td=t_done0
meas tran t_clear when v(sig_done)={vdd / 2} fall=1 td=t_done0
meas tran t_release1 when v(vtc_reset)={vdd / 2} fall=1 td=t_again
meas tran t_done1 when v(sig_done)={vdd / 2} rise=1 td=t_release1
let before0 = t_done0 - 100n
let before1 = t_done1 - 100n
let after0 = t_done0 + 100n
let after1 = t_done1 + 100n
meas tran done_level0 find v(xvtc.ramp_sig) at=t_done0
meas tran done_level1 find v(xvtc.ramp_sig) at=t_done1
meas tran high0 find v(xvtc.ramp_sig) at=before0
meas tran high1 find v(xvtc.ramp_sig) at=before1
meas tran low0 find v(xvtc.ramp_sig) at=after0
meas tran low1 find v(xvtc.ramp_sig) at=after1
meas tran trip_seen find v(vtrip) at=t_done0
let fall0_v_per_us = (high0 - low0)/0.2
let fall1_v_per_us = (high1 - low1)/0.2
let clear_ns = 1e9*(t_clear - t_again)
print start_level trip_seen done_level0 done_level1 fall0_v_per_us fall1_v_per_us clear_ns
.endc
.end
"""


# VTC DELAY ON TRANSISTORS
# One conversion at each static p-well level, the level stepped inside
# each precharge.

def vtc_delay_deck(corner, levels):
    vdd = corner.vdd
    release = [FIRST_RELEASE + 20e-6 * k for k in range(len(levels))]
    reset = [f"0 0 2u {vdd}"]
    body = [f"0 {levels[0]}"]
    for k, moment in enumerate(release):
        reset.append(f"{moment:.9g} {vdd} {moment + 2e-9:.9g} 0")
        if k + 1 < len(levels):
            rise = moment + 19.5e-6
            reset.append(f"{rise:.9g} 0 {rise + 2e-9:.9g} {vdd}")
            body.append(f"{rise + 0.1e-6:.9g} {levels[k]} {rise + 0.11e-6:.9g} {levels[k + 1]}")
    stop = release[-1] + 19.5e-6
    measures = []
    for k in range(len(levels)):
        measures.append(
            f"meas tran t_release{k} when v(vtc_reset)={vdd / 2} fall={k + 1}\n"
            f"meas tran t_done{k} when v(sig_done)={vdd / 2} rise=1 td=t_release{k}\n"
            f"let delay{k}_us = 1e6*(t_done{k} - t_release{k})\n"
            f"print delay{k}_us")
    return prefix("hulwake model: VTC delay at static p-well levels, transistors", corner) + SUPPLY.format(vdd=vdd) + f"""
Vreset reset_src 0 PWL({' '.join(reset)})
Rreset reset_src vtc_reset 100
Vbody body_src 0 PWL({' '.join(body)})
Rbody_sig body_src body_sig 1k
Rbody_ref reset_ref body_ref 1k
Vbody_ref reset_ref 0 0
xvtc vdda 0 ib_vtc vtrip vtc_reset body_sig body_ref sig_done ref_done vtc
.save v(vtc_reset) v(sig_done)

.control
set num_threads=1
tran 5n {stop:.9g} 0 20n
{chr(10).join(measures)}
.endc
.end
"""


# DETECTOR
# A 13.56 MHz carrier through 50 Ohm at stepped amplitudes over the
# detector's whole range, 5 mV to 1 V peak. Each level is extrapolated
# from three equally spaced averages as a single exponential. The 100 mV
# step from zero field and its removal also give the rise and the fall.
# The gain stage's outputs are read at the same moments, so the fitted
# chain can be held against them.

# The zero-field level is read at DETECTOR_SETTLE, long after the
# followers' gate bias has come up, and the first carrier starts there. A strong
# carrier leaves a recovery of some 10 uV that lasts tens of
# microseconds, so the small steps come first, straight from zero field.
DETECTOR_SETTLE = 90e-6

# The rise at 5 mV is 0.13 mV on a 0.44 V node. The default reltol of
# 1e-3 leaves some 30 uV of integration error in that level, so the
# detector deck runs at 1e-4.
DETECTOR_RELTOL = 1e-4

CARRIER_HZ = 13.56e6
DETECTOR_SMALL = [0.005, 0.01, 0.02, 0.05]
DETECTOR_LARGE = [0.2, 0.4, 0.7, 1.0]
DETECTOR_STEPS = DETECTOR_SMALL + DETECTOR_LARGE
STEP_HOLD = 24e-6
STEP_GAP = 20e-6


def settled(name, end, spacing, vector="difference"):
    """ngspice lines that extrapolate a vector to its settled value at a step that ends at end.

    Only a decay that shrinks to 0.6 or less from one spacing to the
    next is extrapolated; anything else (a level already settled, or a
    slow drift) keeps the last average."""
    lines = []
    for k in range(3):
        moment = end - (2 - k) * spacing
        lines.append(f"meas tran {name}_s{k} avg {vector} from={moment - 1e-6:.9g} to={moment:.9g}")
    lines.append(f"let {name}_d1 = {name}_s1 - {name}_s0")
    lines.append(f"let {name}_d2 = {name}_s2 - {name}_s1")
    lines.append(f"let {name} = {name}_s2")
    lines.append(f"if {name}_d1*{name}_d2 gt 0\n"
                 f"  if abs({name}_d2) lt 0.6*abs({name}_d1)\n"
                 f"    let {name} = {name}_s2 + {name}_d2*{name}_d2/({name}_d1 - {name}_d2)\n"
                 f"  end\n"
                 f"end")
    return lines


# The rise after a carrier starts is read as an average over one carrier
# period at each of these delays, so the ripple stays out of the fit.
ONSET_DELAYS = [0.25e-6, 0.5e-6, 0.75e-6, 1e-6, 1.5e-6, 2e-6, 2.5e-6, 3e-6, 4e-6, 5e-6, 6e-6, 8e-6, 10e-6,
                12e-6, 15e-6, 20e-6]


def onset_samples(name, on, vector="difference"):
    period = 1 / CARRIER_HZ
    lines = [f"meas tran {name}{k} avg {vector} from={on + delay - period / 2:.9g} to={on + delay + period / 2:.9g}"
             for k, delay in enumerate(ONSET_DELAYS)]
    lines.append("print " + " ".join(f"{name}{k}" for k in range(len(ONSET_DELAYS))))
    return lines


def detector_deck(corner):
    vdd = corner.vdd
    envelope = ["0 0"]
    measures = [f"meas tran zero_level avg difference from={DETECTOR_SETTLE - 2e-6:.9g} to={DETECTOR_SETTLE:.9g}",
                f"meas tran det_zero_level avg v(det_n) from={DETECTOR_SETTLE - 2e-6:.9g} to={DETECTOR_SETTLE:.9g}",
                f"meas tran output_zero avg output from={DETECTOR_SETTLE - 2e-6:.9g} to={DETECTOR_SETTLE:.9g}",
                "let det_zero = zero_level",
                "print det_zero det_zero_level output_zero"]

    def steps(first, start, amplitudes):
        previous = 0
        for k, amplitude in enumerate(amplitudes, first):
            envelope.append(f"{start:.9g} {previous} {start + 1e-9:.9g} {amplitude}")
            stop = start + STEP_HOLD
            measures.extend(settled(f"level{k}", stop, STEP_HOLD / 3))
            measures.extend(settled(f"output{k}", stop, STEP_HOLD / 3, "output"))
            measures.append(f"print level{k} output{k}")
            start, previous = stop, amplitude
        envelope.append(f"{start:.9g} {previous} {start + 1e-9:.9g} 0")
        return start + STEP_GAP

    # SMALL STEPS
    start = steps(0, DETECTOR_SETTLE, DETECTOR_SMALL)

    # RISE AND FALL AT 100 MV
    on, off = start, start + 40e-6
    envelope.append(f"{on:.9g} 0 {on + 1e-9:.9g} 0.1 {off:.9g} 0.1 {off + 1e-9:.9g} 0")
    measures += [f"meas tran zero_before avg difference from={on - 2e-6:.9g} to={on:.9g}",
                 *settled("level_100mv", off, 12.5e-6),
                 *settled("output_100mv", off, 12.5e-6, "output"),
                 *onset_samples("onset", on),
                 f"meas tran level_at_removal avg difference from={off - 1e-6:.9g} to={off:.9g}",
                 "let fall_high = zero_level + 0.8*(level_at_removal - zero_level)",
                 "let fall_low = zero_level + 0.4*(level_at_removal - zero_level)",
                 f"meas tran t_fall_high when difference=fall_high fall=1 td={off:.9g}",
                 f"meas tran t_fall_low when difference=fall_low fall=1 td={off:.9g}",
                 "let fall_slew_v_per_us = 0.4*(level_at_removal - zero_level)/(1e6*(t_fall_low - t_fall_high))",
                 "print zero_before level_100mv output_100mv fall_slew_v_per_us"]

    # LARGE STEPS
    stop = steps(len(DETECTOR_SMALL), off + STEP_GAP, DETECTOR_LARGE) - STEP_GAP
    return prefix("hulwake model: detector response to carrier amplitude", corner) + SUPPLY.format(vdd=vdd) + f"""
Venvelope envelope 0 PWL({' '.join(envelope)})
Bcarrier carrier 0 V=v(envelope)*sin(2*3.141592653589793*{CARRIER_HZ}*time)
Rsource carrier rf_in 50
xenvdet vdda 0 rf_in ib_env det_p det_n envdet
xgain vdda 0 ib_gain det_p det_n gain_p gain_n gain
.options reltol={DETECTOR_RELTOL:g}
.save v(det_p) v(det_n) v(gain_p) v(gain_n)

.control
set num_threads=1
tran 2n {stop:.9g} 0 2n
let difference = v(det_p) - v(det_n)
let output = v(gain_p) - v(gain_n)
{chr(10).join(measures)}
.endc
.end
"""


# DETECTOR START-UP
# Each copy of the bias, detector and gain stage takes a 100 mV carrier at
# one of these times from the start of the 10 us supply ramp, from its end
# on, so one run gives the rise at each. With the detector's start-up boost
# the rise there is as fast as the settled one or faster, because the
# followers still lift their rising outputs, and the model's turn-on law
# cannot be faster than settled, so it keeps the settled rise there.
STARTUP_RAMP = 10e-6
STARTUP_CARRIERS = [10e-6, 11e-6, 12e-6, 15e-6]


def startup_deck(corner):
    vdd = corner.vdd
    copies = []
    measures = []
    for k, on in enumerate(STARTUP_CARRIERS):
        copies.append(f"""Venvelope{k} envelope{k} 0 PWL(0 0 {on:.9g} 0 {on + 1e-9:.9g} 0.1)
Bcarrier{k} carrier{k} 0 V=v(envelope{k})*sin(2*3.141592653589793*{CARRIER_HZ}*time)
Rsource{k} carrier{k} rf_in{k} 50
xbias{k} vdda 0 ib_env{k} ib_gain{k} ib_vtc{k} vtrip{k} bias
xenvdet{k} vdda 0 rf_in{k} ib_env{k} det_p{k} det_n{k} envdet
xgain{k} vdda 0 ib_gain{k} det_p{k} det_n{k} gain_p{k} gain_n{k} gain""")
        measures += [f"let difference{k} = v(det_p{k}) - v(det_n{k})",
                     f"meas tran start{k}_zero avg difference{k} from={on - 1e-6:.9g} to={on:.9g}",
                     f"print start{k}_zero",
                     *onset_samples(f"start{k}_", on, f"difference{k}")]
    stop = max(STARTUP_CARRIERS) + max(ONSET_DELAYS) + 1e-6
    saved = " ".join(f"v(det_p{k}) v(det_n{k})" for k in range(len(STARTUP_CARRIERS)))
    return prefix("hulwake model: detector rise during start-up", corner) + f"""
Vdda supply 0 PWL(0 0 {STARTUP_RAMP:.9g} {vdd})
Rdda supply vdda 2
Cdda vdda 0 100p
{chr(10).join(copies)}
.save {saved}

.control
set num_threads=1
tran 2n {stop:.9g} 0 2n
{chr(10).join(measures)}
.endc
.end
"""


# GAIN STAGE
# The inputs sit at the detector's zero-field level and are driven apart;
# the outputs carry the mux and both p-wells as their load.

def gain_deck(corner, input_level):
    vdd = corner.vdd
    return prefix("hulwake model: gain stage transfer and bandwidth", corner) + f"""
Vdda vdda 0 {vdd}
xbias vdda 0 ib_env ib_gain ib_vtc vtrip bias
Vcommon common 0 {input_level}
Vdifference difference 0 0 ac 1
Bplus plus 0 V=v(common)+0.5*v(difference)
Bminus minus 0 V=v(common)-0.5*v(difference)
Rplus plus det_p 1k
Rminus minus det_n 1k
xgain vdda 0 ib_gain det_p det_n gain_p gain_n gain
Vsel sel 0 0
Rsel sel test_sel 100
Vtest test_src 0 0
Rtest test_src test_in 1k
xtmux vdda 0 test_sel gain_p gain_n test_in body_sig body_ref tmux
Vreset reset_src 0 {vdd}
Rreset reset_src vtc_reset 100
xvtc vdda 0 ib_vtc vtrip vtc_reset body_sig body_ref sig_done ref_done vtc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdifference -0.3 0.3 0.005
wrdata gain_transfer.txt v(gain_p) v(gain_n)
ac dec 40 1k 100meg
let response = mag(v(gain_p) - v(gain_n))
meas ac response_low find response at=1k
let corner_mark = response_low/sqrt(2)
meas ac corner_hz when response=corner_mark fall=1
print response_low corner_hz
.endc
.end
"""


# RUNS

def start(deck_text, name, corner):
    """Start ngspice on one deck in its own folder under the corner's run folder."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck_text)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return process, folder, name


def finish(running):
    """Wait for a run and return its printed scalars; a failed run raises."""
    process, folder, name = running
    code = process.wait()
    text = (folder / f"{name}.log").read_text(errors="replace")
    if code != 0:
        raise SimulationFailed(f"ngspice stopped on {name} with code {code}; see {folder / (name + '.log')}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "measure" in lowered and "failed" in lowered or "no such vector" in lowered:
            raise SimulationFailed(f"{name}: {line.strip()}")
    values = {}
    for match in re.finditer(rf"^(\w+)\s+=\s+({NUMBER})\s*$", text, re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    return values, folder


def need(values, names, run):
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationFailed(f"{run}: no value for " + ", ".join(missing))
    return [values[name] for name in names]


def read_table(path, columns):
    """Columns of a wrdata file with single scale and vector names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SimulationFailed(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise SimulationFailed(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise SimulationFailed(f"{path} has no column " + ", ".join(missing))
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise SimulationFailed(f"{path}: garbled line {line!r}")
        rows.append([float(fields[header.index(name)]) for name in columns])
    if len(rows) < 3:
        raise SimulationFailed(f"{path} holds {len(rows)} rows")
    return rows
