import json
import sys

import numpy as np

import model_decks as decks
import model_fit as fit
import model_run as run

GAIN_LEVELS = [0.0, 0.125, 0.25]


def fail(message):
    print(f"model bench failed: {message}", file=sys.stderr)
    sys.exit(1)


# BLOCK SIMULATIONS
# The transistor delay run is the longest, so it starts first and runs
# beside the others; no more than two ngspice runs are ever alive.

def simulate(corner):
    reference = decks.start(decks.vtc_delay_deck(corner, GAIN_LEVELS), "vtc_delay", corner)
    law, law_folder = decks.finish(decks.start(decks.vtc_law_deck(corner), "vtc_law", corner))
    trip, _ = decks.finish(decks.start(decks.vtc_trip_deck(corner), "vtc_trip", corner))
    detector, _ = decks.finish(decks.start(decks.detector_deck(corner), "detector", corner))
    zero_level, = decks.need(detector, ["det_zero_level"], "detector")
    gain, gain_folder = decks.finish(decks.start(decks.gain_deck(corner, zero_level), "gain", corner))
    startup, _ = decks.finish(decks.start(decks.startup_deck(corner), "startup", corner))
    delays, _ = decks.finish(reference)
    return law, law_folder, trip, detector, gain, gain_folder, startup, delays


# PARAMETER FITS

def fit_parameters(corner, law, law_folder, trip, detector, gain, gain_folder, startup):
    temp = corner.temp
    parameters = {"TEMP_C": temp}
    report = {}

    # DETECTOR
    zero, zero_level, output_zero, zero_before, fall_slew = decks.need(
        detector, ["det_zero", "det_zero_level", "output_zero", "zero_before", "fall_slew_v_per_us"], "detector")
    steps = range(len(decks.DETECTOR_STEPS))
    levels = decks.need(detector, [f"level{k}" for k in steps] + ["level_100mv"], "detector")
    outputs = decks.need(detector, [f"output{k}" for k in steps] + ["output_100mv"], "detector")
    amplitudes = decks.DETECTOR_STEPS + [0.1]
    rises = [level - zero for level in levels]
    detector_fit = fit.fit_detector(amplitudes, rises, temp)
    if not fall_slew > 0:
        raise fit.FitFailed("detector: fall not measured")
    onset = np.array(decks.need(detector, [f"onset{k}" for k in range(len(decks.ONSET_DELAYS))], "detector"))
    rise_fit = fit.fit_rise(decks.ONSET_DELAYS, onset - zero_before, levels[-1] - zero_before)
    parameters.update(DET_SLOPE_FACTOR=detector_fit["slope_factor"], DET_COUPLING=detector_fit["coupling"],
                      DET_LEVEL_ZERO=zero_level, DET_RISE_TAU_NS=1e9 * rise_fit["tau"], DET_FALL_SLEW=fall_slew * 1e-3)
    report["detector"] = {"amplitudes_v": amplitudes, "rises_v": rises, **detector_fit}
    report["onset"] = {"delays_s": decks.ONSET_DELAYS, "rises_v": (onset - zero_before).tolist(), **rise_fit}

    # DETECTOR START-UP
    starts = []
    for k in range(len(decks.STARTUP_CARRIERS)):
        names = [f"start{k}_zero"] + [f"start{k}_{n}" for n in range(len(decks.ONSET_DELAYS))]
        zero_start, *samples = decks.need(startup, names, "startup")
        starts.append([sample - zero_start for sample in samples])
    startup_fit = fit.fit_startup(decks.STARTUP_CARRIERS, decks.ONSET_DELAYS, starts, levels[-1] - zero_before,
                                  rise_fit["tau"])
    parameters.update(DET_BIAS_ON_NS=1e9 * startup_fit["on"], DET_BIAS_WIDTH_NS=1e9 * startup_fit["width"])
    report["startup"] = {"starts_s": decks.STARTUP_CARRIERS, "rises_v": starts, **startup_fit}

    # GAIN STAGE
    transfer = decks.read_table(gain_folder / "gain_transfer.txt", ["v-sweep", "v(gain_p)", "v(gain_n)"])
    inputs = [row[0] for row in transfer]
    differences = [row[1] - row[2] for row in transfer]
    commons = [(row[1] + row[2]) / 2 for row in transfer]
    gain_fit = fit.fit_gain(inputs, differences, temp)
    corner_hz, = decks.need(gain, ["corner_hz"], "gain")
    if not corner_hz > 0:
        raise fit.FitFailed("gain: no bandwidth")
    parameters.update(GAIN_SWING=gain_fit["swing"], GAIN_SLOPE_FACTOR=gain_fit["slope_factor"],
                      GAIN_OFFSET=gain_fit["offset"], GAIN_LEVEL_COMMON=commons[len(commons) // 2],
                      GAIN_TAU_NS=1e9 / (2 * np.pi * corner_hz))
    report["gain"] = gain_fit

    # DETECTOR AND GAIN TOGETHER
    # The two fits in a row, against the gain stage's outputs in the
    # detector run.
    chain = fit.chain_output(amplitudes, detector_fit, gain_fit, temp)
    measured = np.array(outputs) - output_zero
    report["chain"] = {"outputs_v": measured.tolist(), "model_v": chain.tolist(),
                       "worst_v": float(np.max(np.abs(chain - measured)))}

    # VTC
    trip_level, capacitance = decks.need(law, ["trip_level", "timing_capacitance"], "vtc_law")
    start_level, done_first, done_second, fall_first, fall_second, clear_ns = decks.need(
        trip, ["start_level", "done_level0", "done_level1", "fall0_v_per_us", "fall1_v_per_us", "clear_ns"], "vtc_trip")
    trip_effective, comparator_ns = fit.comparator(done_first, fall_first, done_second, fall_second)
    high = decks.read_table(law_folder / "law_high.txt", ["v-sweep", "i(vramp_sig)", "i(vramp_ref)"])
    low = decks.read_table(law_folder / "law_low.txt", ["v-sweep", "i(vramp_sig)", "i(vramp_ref)"])
    if len(high) != len(low):
        raise fit.FitFailed("vtc: the two discharge sweeps differ in length")
    bodies = np.array([row[0] for row in high])
    parameters.update(VTC_LEVEL_START=start_level, VTC_LEVEL_TRIP=trip_effective,
                      VTC_LEVEL_MIDDLE=(corner.vdd + trip_level) / 2, VTC_COMPARATOR_NS=comparator_ns,
                      VTC_CLEAR_NS=max(clear_ns, 1.0))
    for column, channel in ((1, "SIG"), (2, "REF")):
        # The current of a source that holds a ramp reads negative.
        current_high = -np.array([row[column] for row in high])
        current_low = -np.array([row[column] for row in low])
        middle = (current_high + current_low) / 2
        drain_slope = float(np.mean((current_high - current_low) / (middle * (corner.vdd - trip_level))))
        law_fit = fit.fit_discharge(bodies, middle, temp)
        parameters.update({f"{channel}_CAPACITANCE": capacitance, f"{channel}_CURRENT_WEAK": law_fit["weak"],
                           f"{channel}_CURRENT_STARVE": law_fit["starve"], f"{channel}_BODY_GAIN": law_fit["body_gain"],
                           f"{channel}_SURFACE": law_fit["surface"], f"{channel}_SLOPE_DRAIN": drain_slope})
        report[channel.lower()] = law_fit
    report["trip"] = {"level_dc": trip_level, "level_effective": trip_effective, "comparator_ns": comparator_ns}
    return parameters, report


# MODEL RUNS

def model_figures(image, folder):
    schedule, stop = run.test_levels_schedule(GAIN_LEVELS)
    log = run.run_model(image, "gain_levels", schedule, stop, folder)
    releases, delays = run.frame_delays(log)
    delays = delays[3:3 + len(GAIN_LEVELS)]
    if len(delays) != len(GAIN_LEVELS) or None in delays:
        raise run.ModelFailed("the model gave no signal edge at a test level")
    model_delays_us = [delay / 1000 for delay in delays]

    counts = {}
    for amplitude in (0.01, 0.1):
        schedule = [(0.0, 0.0, 0.0, 0), (run.release_ns(1) - 400.0, amplitude, 0.0, 0)]
        log = run.run_model(image, f"carrier_{round(amplitude * 1000)}mv", schedule, run.release_ns(6) + 100.0, folder)
        results = run.frame_results(log)
        frame = run.release_ns(5)
        if frame not in results:
            raise run.ModelFailed(f"no frame result at {amplitude * 1000:g} mV")
        counts[amplitude] = results[frame][0]
    return model_delays_us, counts


def main():
    try:
        corner = decks.Corner()
        law, law_folder, trip, detector, gain, gain_folder, startup, delays = simulate(corner)
        transistor_delays_us = decks.need(delays, [f"delay{k}_us" for k in range(len(GAIN_LEVELS))], "vtc_delay")
        if not all(0 < delay < 19.5 for delay in transistor_delays_us):
            raise fit.FitFailed("vtc_delay: a transistor delay lies outside the conversion window")
        parameters, report = fit_parameters(corner, law, law_folder, trip, detector, gain, gain_folder, startup)
        run.write_parameters(parameters, corner.folder)
        image = run.compile_model(corner.folder)
        model_delays_us, counts = model_figures(image, corner.folder)
        model_gain = fit.delay_gain(GAIN_LEVELS, model_delays_us)
        transistor_gain = fit.delay_gain(GAIN_LEVELS, transistor_delays_us)
        error = fit.gain_error_pct(model_gain, transistor_gain)
    except (decks.SimulationFailed, fit.FitFailed, run.ModelFailed) as problem:
        fail(str(problem))

    report.update(parameters=parameters, levels_v=GAIN_LEVELS, transistor_delays_us=transistor_delays_us,
                  model_delays_us=model_delays_us)
    (corner.folder / "model_fit.json").write_text(json.dumps(report, indent=1))

    # FIGURES
    print(f"gain_error_pct = {error:.4g}")
    print(f"vtc_gain_us_per_v = {model_gain:.5g}")
    print(f"transistor_gain_us_per_v = {transistor_gain:.5g}")
    for level, model_delay, transistor_delay in zip(GAIN_LEVELS, model_delays_us, transistor_delays_us):
        print(f"delay_{round(level * 1000)}mv_model_us = {model_delay:.5g}")
        print(f"delay_{round(level * 1000)}mv_transistor_us = {transistor_delay:.5g}")
    print(f"count_10mv = {counts[0.01]}")
    print(f"count_100mv = {counts[0.1]}")
    print(f"det_slope_factor = {parameters['DET_SLOPE_FACTOR']:.4g}")
    print(f"det_coupling = {parameters['DET_COUPLING']:.4g}")
    print(f"det_fit_error_pct = {100 * report['detector']['worst_relative']:.3g}")
    print(f"chain_error_mv = {1000 * report['chain']['worst_v']:.3g}")
    print(f"det_rise_tau_us = {1e-3 * parameters['DET_RISE_TAU_NS']:.4g}")
    print(f"det_rise_error_pct = {100 * report['onset']['worst_of_final']:.3g}")
    print(f"det_bias_on_us = {1e-3 * parameters['DET_BIAS_ON_NS']:.4g}")
    print(f"det_bias_width_us = {1e-3 * parameters['DET_BIAS_WIDTH_NS']:.4g}")
    print(f"det_startup_error_pct = {100 * report['startup']['worst_of_final']:.3g}")
    print(f"gain_swing_mv = {1000 * parameters['GAIN_SWING']:.4g}")
    print(f"timing_capacitance_pf = {1e12 * parameters['SIG_CAPACITANCE']:.4g}")
    print(f"weak_current_na = {1e9 * parameters['SIG_CURRENT_WEAK']:.4g}")
    print(f"starve_current_na = {1e9 * parameters['SIG_CURRENT_STARVE']:.4g}")


if __name__ == "__main__":
    main()
