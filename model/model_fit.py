import math

import numpy as np

BOLTZMANN_OVER_Q = 8.617333e-5


class FitFailed(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


# DETECTOR
# ΔV = n·Vt·ln(I0(k·A/(n·Vt))), fitted for n and the coupling k on a grid,
# each point weighted by its own size so the 5 mV point counts as much as
# the 1 V one.

def ln_bessel_i0(x):
    x = np.asarray(x, dtype=float)
    small = np.log(np.i0(np.minimum(x, 30.0)))
    safe = np.maximum(x, 1e-9)
    large = x - 0.5 * np.log(2 * math.pi * safe) + np.log(1 + 1 / (8 * safe) + 9 / (128 * safe * safe))
    return np.where(x > 30.0, large, small)


def detector_law(amplitude, slope_factor, coupling, temp_c):
    n_vt = slope_factor * thermal_voltage(temp_c)
    return n_vt * ln_bessel_i0(coupling * np.asarray(amplitude, dtype=float) / n_vt)


def fit_detector(amplitudes, rises, temp_c):
    amplitudes = np.asarray(amplitudes, dtype=float)
    rises = np.asarray(rises, dtype=float)
    if len(amplitudes) != len(rises):
        raise FitFailed("detector: need one rise for each amplitude")
    # A rise lost in the detector's drift carries no law, so it is left out.
    kept = rises > 0
    amplitudes, rises = amplitudes[kept], rises[kept]
    if len(amplitudes) < 3:
        raise FitFailed("detector: fewer than three amplitudes gave a positive rise")
    couplings = np.arange(0.4, 1.2, 0.0025)
    best = None
    for slope_factor in np.arange(0.8, 3.0, 0.005):
        n_vt = slope_factor * thermal_voltage(temp_c)
        model = n_vt * ln_bessel_i0(np.outer(couplings, amplitudes) / n_vt)
        errors = np.sum(((model - rises) / rises) ** 2, axis=1)
        pick = int(np.argmin(errors))
        if best is None or errors[pick] < best[0]:
            best = (errors[pick], slope_factor, couplings[pick])
    error, slope_factor, coupling = best
    worst = np.max(np.abs(detector_law(amplitudes, slope_factor, coupling, temp_c) / rises - 1))
    return {"slope_factor": float(slope_factor), "coupling": float(coupling), "worst_relative": float(worst)}


# DETECTOR ONSET
# After a carrier step the rectified level rises as ΔV∞·(1 − exp(−t/τ)),
# with τ fitted by least squares on samples over the whole rise.

def onset_law(delays, final, tau):
    return final * (1 - np.exp(-np.asarray(delays, dtype=float) / tau))


def fit_rise(delays, rises, final):
    delays = np.asarray(delays, dtype=float)
    rises = np.asarray(rises, dtype=float)
    if len(delays) < 3 or len(delays) != len(rises):
        raise FitFailed("onset: need three or more samples of the rise")
    if not final > 0:
        raise FitFailed("onset: the carrier gave no settled rise")
    taus = np.geomspace(10e-9, 20e-6, 2000)
    errors = np.sum((onset_law(delays[None, :], 1.0, taus[:, None]) - rises / final) ** 2, axis=1)
    tau = float(taus[int(np.argmin(errors))])
    worst = np.max(np.abs(onset_law(delays, final, tau) - rises)) / final
    return {"tau": tau, "worst_of_final": float(worst)}


# DETECTOR START-UP
# While the followers' bias comes up after the supply ramp, the hold
# capacitors charge at the share b(t) = 1/(1 + exp(−(t − t_on)/t_w)) of
# their settled rate, with t counted from the ramp. A rise that starts at
# t_s has then spent G(t) − G(t_s) of settled time, where
# G(t) = t_w·ln(1 + exp((t − t_on)/t_w)) is the integral of b.

def bias_time(moments, on, width):
    return width * np.logaddexp(0.0, (np.asarray(moments, dtype=float) - on) / width)


def startup_law(start, delays, final, tau, on, width):
    moments = start + np.asarray(delays, dtype=float)
    spent = bias_time(moments, on, width) - bias_time(start, on, width)
    return final * (1 - np.exp(-spent / tau))


def fit_startup(starts, delays, rises, final, tau):
    starts = np.asarray(starts, dtype=float)
    delays = np.asarray(delays, dtype=float)
    rises = np.asarray(rises, dtype=float)
    if rises.shape != (len(starts), len(delays)) or len(starts) < 2:
        raise FitFailed("start-up: need the rise after two or more carrier starts")
    if not (final > 0 and tau > 0):
        raise FitFailed("start-up: no settled rise to scale the start-up by")
    moments = starts[:, None] + delays[None, :]
    ons = np.arange(0.0, 80e-6, 0.1e-6)[:, None, None]
    best = None
    for width in np.arange(0.1e-6, 15e-6, 0.1e-6):
        spent = bias_time(moments, ons, width) - bias_time(starts[:, None], ons, width)
        errors = np.sum((1 - np.exp(-spent / tau) - rises / final) ** 2, axis=(1, 2))
        pick = int(np.argmin(errors))
        if best is None or errors[pick] < best[0]:
            best = (errors[pick], float(ons[pick, 0, 0]), float(width))
    _, on, width = best
    if on + width > moments.max():
        raise FitFailed("start-up: the followers' bias had not come up by the end of the run")
    model = np.array([startup_law(start, delays, final, tau, on, width) for start in starts])
    return {"on": on, "width": width, "worst_of_final": float(np.max(np.abs(model - rises)) / final)}


# GAIN STAGE
# Δv_out = S·tanh((Δv_in − offset)/(2·n·Vt)); S is linear, so it is solved
# for each n and offset on the grid.

def fit_gain(inputs, outputs, temp_c):
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(inputs) < 5 or len(inputs) != len(outputs):
        raise FitFailed("gain: need five or more points of the transfer")
    if np.ptp(outputs) <= 0:
        raise FitFailed("gain: the output does not move")
    vt = thermal_voltage(temp_c)
    best = None
    for slope_factor in np.arange(0.5, 6.0, 0.005):
        for offset in np.arange(-0.02, 0.02001, 0.0005):
            shape = np.tanh((inputs - offset) / (2 * slope_factor * vt))
            swing = np.dot(shape, outputs) / np.dot(shape, shape)
            error = np.sum((swing * shape - outputs) ** 2)
            if best is None or error < best[0]:
                best = (error, slope_factor, offset, swing)
    error, slope_factor, offset, swing = best
    if swing <= 0:
        raise FitFailed("gain: the fitted swing is not positive; the outputs may be swapped")
    return {"swing": float(swing), "slope_factor": float(slope_factor), "offset": float(offset),
            "rms_error": float(math.sqrt(error / len(inputs)))}


# DETECTOR AND GAIN
# The static gain-stage output difference for a carrier amplitude, from
# the two fitted laws in a row.

def chain_output(amplitudes, detector_fit, gain_fit, temp_c):
    rises = detector_law(amplitudes, detector_fit["slope_factor"], detector_fit["coupling"], temp_c)
    n_vt = gain_fit["slope_factor"] * thermal_voltage(temp_c)
    return gain_fit["swing"] * np.tanh((rises - gain_fit["offset"]) / (2 * n_vt))


# VTC DISCHARGE LAW
# I(V_b) = I_w + I_s·exp(a·(√(2φF) − √(2φF − V_b))/Vt). For each a and
# 2φF on the grid the currents are linear, so they are solved by weighted
# least squares, with every point weighted by its own size and the points
# inside the p-well's working range (-50 to 300 mV) five times more.

def discharge_law(body, weak, starve, body_gain, surface, temp_c):
    body = np.minimum(np.asarray(body, dtype=float), surface - 0.05)
    lowered = body_gain * (math.sqrt(surface) - np.sqrt(surface - body))
    return weak + starve * np.exp(lowered / thermal_voltage(temp_c))


def fit_discharge(bodies, currents, temp_c):
    bodies = np.asarray(bodies, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(bodies) < 5 or len(bodies) != len(currents) or np.any(currents <= 0):
        raise FitFailed("vtc: need five or more positive discharge currents")
    vt = thermal_voltage(temp_c)
    best = None
    weight = np.where((bodies >= -0.05) & (bodies <= 0.3), 5.0, 1.0) / currents
    for surface in np.arange(0.4, 3.0, 0.02):
        root = np.sqrt(surface - np.minimum(bodies, surface - 0.05))
        for body_gain in np.arange(0.0, 2.0, 0.005):
            shape = np.exp(body_gain * (math.sqrt(surface) - root) / vt)
            matrix = np.stack([np.ones_like(shape), shape], axis=1) * weight[:, None]
            solution, *_ = np.linalg.lstsq(matrix, currents * weight, rcond=None)
            weak, starve = solution
            if weak < 0 or starve <= 0:
                continue
            error = np.sum((matrix @ solution - currents * weight) ** 2)
            if best is None or error < best[0]:
                best = (error, weak, starve, body_gain, surface)
    if best is None:
        raise FitFailed("vtc: no discharge law with positive weak and starving currents fits")
    error, weak, starve, body_gain, surface = best
    worst = np.max(np.abs(discharge_law(bodies, weak, starve, body_gain, surface, temp_c) / currents - 1))
    return {"weak": float(weak), "starve": float(starve), "body_gain": float(body_gain),
            "surface": float(surface), "worst_relative": float(worst)}


# COMPARATOR
# The ramp level where done rises is V_trip − s·t_d for a ramp falling at
# s, so two slopes give the effective trip level and the delay t_d.

# Where the two slopes are too close to tell the delay from the offset, the
# mean level where done rose stands as the trip level with no delay.

def comparator(level_first, fall_first, level_second, fall_second):
    if not (fall_first > 0 and fall_second > 0):
        raise FitFailed("comparator: a ramp did not fall")
    if abs(fall_second - fall_first) < 0.05 * max(fall_first, fall_second):
        return (level_first + level_second) / 2, 0.0
    delay_us = (level_first - level_second) / (fall_second - fall_first)
    if delay_us < 0:
        delay_us = 0.0
    trip = max(level_first + fall_first * delay_us, level_second + fall_second * delay_us)
    return trip, 1000 * delay_us


# VTC GAIN
# Least-squares slope of delay against p-well level, as a magnitude in
# us per V.

def delay_gain(levels, delays_us):
    levels = np.asarray(levels, dtype=float)
    delays_us = np.asarray(delays_us, dtype=float)
    if len(levels) < 2 or len(levels) != len(delays_us) or np.ptp(levels) <= 0:
        raise FitFailed("gain: need two or more distinct levels, each with its delay")
    if not np.all(np.isfinite(delays_us)):
        raise FitFailed("gain: a delay is missing")
    slope = np.polyfit(levels, delays_us, 1)[0]
    return abs(float(slope))


def gain_error_pct(model_gain, transistor_gain):
    if not (transistor_gain > 0 and math.isfinite(model_gain)):
        raise FitFailed("gain: the transistors' VTC gain is zero or missing, so no error can be formed")
    return 100 * abs(model_gain - transistor_gain) / transistor_gain
