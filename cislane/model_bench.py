# ============================================================================
# cislane/model_bench.py      Block runs, parameter fits and model figures
# ============================================================================

import json
import os
import sys
from pathlib import Path

import numpy as np

from cislane import model, waveform
from cislane.spectrum import MeasurementError
from cislane.trim_bench import prepare, run_deck

PERIOD = 2e-9
READ_BEFORE_EDGE = 50e-12
HOLD_SETTLING = 5
HOLD_SAMPLES = 24
RON_TEST_A = 50e-6
OFFSETS = np.arange(-40e-12, 160e-12, 2e-12)
DAC_SETTLING_S = 4e-9
DAC_FIT_RMS_A = 3e-6

# frequency responses kept in the parameter file, each interpolated on reading
RESPONSES = ("input_gain", "output_gain", "residual", "emitter_gain", "cascode_error")


# ============================================================================
# Result files
# ============================================================================

def table(path, columns):
    """Columns of a wrdata file whose vectors share one scale, the scale first."""
    time, values = waveform.read_wrdata(path, columns)
    return time, values


def interpolator(frequency, values):
    log_frequency = np.log(frequency)

    def at(tone_hz):
        if not frequency[0] <= tone_hz <= frequency[-1]:
            raise MeasurementError(f"{tone_hz:.4g} Hz lies outside the AC sweep")
        x = np.log(tone_hz)
        return complex(np.interp(x, log_frequency, values.real), np.interp(x, log_frequency, values.imag))
    return at


def read_figures(log_path, names):
    """Figures echoed by a deck as 'name = number'."""
    figures = {}
    text = Path(log_path).read_text(errors="replace") if Path(log_path).is_file() else ""
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and name.strip() in names:
            try:
                figures[name.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                raise MeasurementError(f"{log_path}: figure {name.strip()} is not a number: {value!r}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{log_path}: no figure for {', '.join(missing)}")
    return figures


# ============================================================================
# Track run
# ============================================================================

TRACK_FIGURES = ["temp_c", "vin_p", "vout_p", "step_mv", "bw_ghz", "noise_uv", "forced_error_mv"]


def track_parameters(folder):
    figures = read_figures(folder / "ngspice.log", TRACK_FIGURES)
    if abs(figures["forced_error_mv"]) > 0.01:
        raise MeasurementError(f"forced follower moved its VBE by {figures['forced_error_mv']} mV")
    vt = model.thermal_voltage(figures["temp_c"])

    load, values = table(folder / "model_vbe1.txt", 1)
    follower = model.fit_vbe(load, values[:, 0], vt)
    follower["vt"] = vt

    level, plus = table(folder / "model_ron_plus.txt", 2)
    _, minus = table(folder / "model_ron_minus.txt", 2)
    if plus.shape != minus.shape:
        raise MeasurementError("the two Ron sweeps differ in length")
    resistance = (plus[:, 1] - minus[:, 1]) / (2 * RON_TEST_A)
    ron = model.fit_ron(plus[:, 0], resistance)

    load, values = table(folder / "model_vbe2.txt", 1)
    replica = model.fit_vbe(-load, values[:, 0], vt)
    replica["vt"] = vt

    frequency, ac = table(folder / "model_ac.txt", 8)
    input_gain = interpolator(frequency, ac[:, 0] + 1j * ac[:, 1])
    output_gain = interpolator(frequency, ac[:, 2] + 1j * ac[:, 3])
    held_gain = interpolator(frequency, ac[:, 4] + 1j * ac[:, 5])
    emitter_gain = interpolator(frequency, ac[:, 6] + 1j * ac[:, 7])
    frequency_i, inject = table(folder / "model_inject.txt", 2)
    cascode_error = interpolator(frequency_i, inject[:, 0] + 1j * inject[:, 1])
    frequency_y, residual = table(folder / "model_residual.txt", 4)
    admittance = interpolator(frequency_y, residual[:, 0] + 1j * residual[:, 1])

    # held-node capacitance from the switch's pole at the tone
    ratio = output_gain(model.TONE_HZ) / held_gain(model.TONE_HZ)
    hold_c = ratio.imag / (2 * np.pi * model.TONE_HZ * model.ron(ron, figures["vout_p"]))
    if not 100e-15 < hold_c < 2e-12:
        raise MeasurementError(f"held-node capacitance {hold_c:.3g} F is not plausible")

    return {
        "figures": figures,
        "input_dc": figures["vin_p"],
        "input_gain": input_gain,
        "output_gain": output_gain,
        "residual": admittance,
        "follower": follower,
        "replica": replica,
        "emitter_gain": emitter_gain,
        "cascode_error": cascode_error,
        "inject_top_hz": float(frequency_i[-1]),
        "switch": {"ron": ron, "hold_c": hold_c},
        "step_v": 1e-3 * figures["step_mv"],
        "held_noise_v": 1e-6 * figures["noise_uv"],
    }


# ============================================================================
# Hold run
# ============================================================================

def hold_drive(parameters):
    peak = model.SOURCE_PEAK_V * abs(parameters["output_gain"](model.TONE_HZ))
    return parameters["figures"]["vout_p"], peak


def falling_phase(time, control, threshold):
    """Median instant, within its clock period, where the sampler's track phase falls."""
    above = control > threshold
    index = np.flatnonzero(above[:-1] & ~above[1:])
    if index.size < HOLD_SETTLING + HOLD_SAMPLES:
        raise MeasurementError(f"track phase fell {index.size} times, expected {HOLD_SETTLING + HOLD_SAMPLES}")
    crossing = time[index] + (threshold - control[index]) / (control[index + 1] - control[index]) * (
        time[index + 1] - time[index])
    return float(np.median(crossing % PERIOD))


def hold_parameters(folder, parameters, vdd):
    time, values = table(folder / "model_hold.txt", 5)
    held = {"p": values[:, 0], "n": values[:, 1]}
    fall = falling_phase(time, values[:, 2], vdd / 2)
    out_dc, out_peak = hold_drive(parameters)

    # the model's own track voltage for the bench's drive
    period = 1.0 / model.TONE_HZ
    grid = np.arange(model.GRID + 1) * period / model.GRID
    cycles = np.arange(HOLD_SETTLING, HOLD_SETTLING + HOLD_SAMPLES)
    reads = PERIOD * (cycles + 1) - READ_BEFORE_EDGE
    fits = {}
    for side, sign in (("p", 1.0), ("n", -1.0)):
        drive = out_dc + sign * out_peak * np.sin(2 * np.pi * grid[:-1] / period)
        track = model.track_voltage(drive, parameters["switch"], period)
        slope = model.periodic_derivative(track, period)
        final = waveform.sample_at(time, held[side], reads)
        best = None
        for offset in OFFSETS:
            instants = PERIOD * cycles + fall + offset
            level = np.interp(instants % period, grid, np.append(track, track[0]))
            rate = np.interp(instants % period, grid, np.append(slope, slope[0]))
            fit = model.fit_hold(level, rate, final - level, out_dc)
            fit["offset_s"] = float(offset)
            if best is None or abs(fit["coefficients"][4]) < abs(best["coefficients"][4]):
                best = fit
        if best["rms_v"] > 0.2e-3:
            raise MeasurementError(f"hold fit of side {side} leaves {1e3 * best['rms_v']:.3f} mV rms")
        fits[side] = best
    return fits, fall


# ============================================================================
# DAC run
# ============================================================================

def dac_parameters(folder, parameters):
    """Trim DAC current drawn from each output: DC sweep, and the run after its first cycles."""
    time, values = table(folder / "model_dac.txt", 4)
    settled = time > DAC_SETTLING_S
    if np.count_nonzero(settled) < 12:
        raise MeasurementError(f"DAC run holds {np.count_nonzero(settled)} points after {DAC_SETTLING_S:.3g} s")
    out_dc, _ = hold_drive(parameters)
    fits = {}
    for side, column in (("p", 0), ("n", 2)):
        # each source delivers the current that the DAC draws, so the drawn current is its negative
        sweep_level, sweep = table(folder / f"model_dac_dc_{side}.txt", 1)
        level = values[:, column]
        slope = np.gradient(level, time)
        drawn = -values[:, column + 1]
        fit = model.fit_dac(sweep_level, -sweep[:, 0], level[settled], slope[settled], drawn[settled], out_dc)
        if fit["rms_a"] > DAC_FIT_RMS_A:
            raise MeasurementError(f"DAC fit of side {side} leaves {1e6 * fit['rms_a']:.2f} uA rms")
        fits[side] = fit
    return fits


# ============================================================================
# Bench
# ============================================================================

def fit_all(run_folder, header, netlist, root, vdd):
    """Run both block decks in `run_folder` and return the model's parameters."""
    track = run_folder / "track"
    prepare(track, header, netlist, root)
    run_deck(track, root / "benches" / "model_track.sp")
    parameters = track_parameters(track)

    hold = run_folder / "hold"
    prepare(hold, header, netlist, root)
    out_dc, out_peak = hold_drive(parameters)
    (hold / "hold_drive.spice").write_text(f".param out_dc = {out_dc:.6f}\n.param out_peak = {out_peak:.6f}\n")
    run_deck(hold, root / "benches" / "model_hold.sp")
    parameters["hold"], parameters["fall_s"] = hold_parameters(hold, parameters, vdd)

    dac = run_folder / "dac"
    prepare(dac, header, netlist, root)
    (dac / "hold_drive.spice").write_text((hold / "hold_drive.spice").read_text())
    run_deck(dac, root / "benches" / "model_dac.sp")
    parameters["dac"] = dac_parameters(dac, parameters)
    return parameters


def summary(parameters):
    """Fitted parameters in plain units, for the log and for the records."""
    follower = parameters["follower"]
    admittance = parameters["residual"](model.TONE_HZ)
    switch = parameters["switch"]
    level = parameters["figures"]["vout_p"]
    result = {
        "follower_bias_ma": 1e3 * follower["bias_a"],
        "follower_is_a": follower["saturation_a"],
        "follower_re_ohm": follower["emitter_ohm"],
        "residual_ff": 1e15 * admittance.imag / (2 * np.pi * model.TONE_HZ),
        "residual_us": 1e6 * admittance.real,
        "ron_ohm": float(model.ron(switch["ron"], level)),
        "ron_slope_ohm_per_v": float(np.polynomial.polynomial.polyval(
            level, np.polynomial.polynomial.polyder(switch["ron"]))),
        "hold_ff": 1e15 * switch["hold_c"],
        "input_gain_db": 20 * np.log10(abs(parameters["input_gain"](model.TONE_HZ))),
        "sampling_after_fall_ps": 1e12 * parameters["hold"]["p"]["offset_s"],
        "pedestal_mv": 1e3 * parameters["hold"]["p"]["coefficients"][0],
        "hold_fit_rms_uv": 1e6 * max(fit["rms_v"] for fit in parameters["hold"].values()),
        "dac_static_cubic_ua_per_v3": 1e6 * parameters["dac"]["p"]["static"][3],
        "dac_fit_rms_ua": 1e6 * max(fit["rms_a"] for fit in parameters["dac"].values()),
        "step_mv": parameters["figures"]["step_mv"],
        "noise_uv": parameters["figures"]["noise_uv"],
        "bw_ghz": parameters["figures"]["bw_ghz"],
    }
    return result


def saved(parameters):
    """What the records need to rebuild the model without the block runs."""
    frequency = np.geomspace(1e7, 2e10, 400)
    return {
        "figures": parameters["figures"],
        "input_dc": parameters["input_dc"],
        "frequency_hz": frequency.tolist(),
        **{name: [[parameters[name](f).real, parameters[name](f).imag] for f in frequency]
           for name in RESPONSES},
        "inject_top_hz": parameters["inject_top_hz"],
        "follower": parameters["follower"],
        "replica": parameters["replica"],
        "switch": {"ron": list(parameters["switch"]["ron"]), "hold_c": parameters["switch"]["hold_c"]},
        "hold": {side: {"coefficients": list(fit["coefficients"]), "centre": fit["centre"],
                        "rms_v": fit["rms_v"], "offset_s": fit["offset_s"]}
                 for side, fit in parameters["hold"].items()},
        "dac": {side: {"static": list(fit["static"]), "dynamic": list(fit["dynamic"]), "centre": fit["centre"],
                       "rms_a": fit["rms_a"]}
                for side, fit in parameters["dac"].items()},
        "step_v": parameters["step_v"],
        "held_noise_v": parameters["held_noise_v"],
    }


def loaded(data):
    """Model parameters from the file that `saved` wrote."""
    try:
        frequency = np.array(data["frequency_hz"])
        gains = {name: np.array(data[name]) for name in RESPONSES}
        parameters = {
            "figures": data["figures"],
            "input_dc": data["input_dc"],
            "follower": data["follower"],
            "replica": data["replica"],
            "inject_top_hz": data["inject_top_hz"],
            "switch": {"ron": np.array(data["switch"]["ron"]), "hold_c": data["switch"]["hold_c"]},
            "hold": {side: {"coefficients": np.array(fit["coefficients"]), "centre": fit["centre"],
                            "rms_v": fit["rms_v"], "offset_s": fit["offset_s"]}
                     for side, fit in data["hold"].items()},
            "dac": {side: {"static": np.array(fit["static"]), "dynamic": np.array(fit["dynamic"]),
                           "centre": fit["centre"], "rms_a": fit["rms_a"]}
                    for side, fit in data["dac"].items()},
            "step_v": data["step_v"],
            "held_noise_v": data["held_noise_v"],
        }
        for name, values in gains.items():
            parameters[name] = interpolator(frequency, values[:, 0] + 1j * values[:, 1])
    except (KeyError, TypeError, IndexError, ValueError) as error:
        raise MeasurementError(f"model parameters are missing or garbled: {error!r}")
    return parameters


def main():
    root = Path.cwd()
    run_folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    signal_bin = model.spectrum.alias_bin(model.CYCLES, model.POINTS)
    if signal_bin != 5:
        raise MeasurementError(f"tone in bin {signal_bin}, expected 5")

    parameters = fit_all(run_folder, header, netlist, root, vdd)
    record = model.held_record(parameters)
    figures = model.spectrum.held_figures(record, model.CYCLES)
    track_only = model.sfdr_dbc(parameters, hold=False)
    spur, offsets = model.interleave_spur_dbfs(parameters["step_v"], parameters["held_noise_v"])

    (run_folder / "model_parameters.json").write_text(json.dumps(saved(parameters), indent=1))
    for name, value in summary(parameters).items():
        print(f"{name} = {value:.6g}")
    print(f"track_sfdr_dbc = {track_only:.4f}")
    print(f"hd2_dbc = {figures['hd2_dbc']:.4f}")
    print(f"hd3_dbc = {figures['hd3_dbc']:.4f}")
    print(f"lane_offsets_mv: {' '.join(f'{1e3 * value:+.4f}' for value in offsets)}")
    print(f"sfdr_dbc = {figures['sfdr_dbc']:.4f}")
    print(f"interleave_spur_dbfs = {spur:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, KeyError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
