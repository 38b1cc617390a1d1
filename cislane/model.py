# ============================================================================
# cislane/model.py      Behavioural model of the lane and interleave
# ============================================================================
"""Lane model fed by block runs of the same corner.

Simulated at the corner by the model bench (benches/model_track.sp,
benches/model_hold.sp and benches/model_dac.sp):
    input transfer H_in(f) of the 50-ohm source into the follower base
    VBE(I) of the follower: bias current, IS and re
    residual admittance of the follower output with the replica joined
    VBE(I) of the replica cascode, its emitter swing, and the output
    node's response to a current from its collector into its emitter
    trim DAC output current against the output voltage and its slope
    Ron(v) of the bootstrapped switch and the held-node capacitance
    hold term: pedestal and turn-off instant against the held voltage
    held-node noise, bandwidth and the trim step (code 31 against 32)

Carried from the design budget, not simulated:
    comparator noise per decision               150 uVrms
    comparator offset sigma                     1.4 mV
    lane offset sigma before trim               1.7 mV
    comparator error that does not reverse      0.1 mV (uniform, either sign)
    test-to-mission pedestal term               0.1 mV sigma
    self-heating tail at the controller's wait  0.15 mV (uniform, either sign)
"""

import numpy as np
from scipy import optimize

from cislane import spectrum
from cislane.spectrum import MeasurementError
from cislane.trim_bench import averaged_code

# ============================================================================
# Operating conditions
# ============================================================================

BOLTZMANN        = 1.380649e-23
CHARGE           = 1.602176634e-19
TONE_HZ          = 960.9375e6
SAMPLE_HZ        = 500e6
POINTS           = 64
CYCLES           = 123
SOURCE_PEAK_V    = 0.2          # per side, 0.8 Vppd differential
COMMON_MODE_V    = 1.4
FULL_SCALE_PEAK  = 0.4          # differential peak of the 0.8 Vppd sine
LANES            = 4
GRID             = 512          # points per tone period

# budget terms of the trim residual, volts
COMPARATOR_NOISE = 150e-6
COMPARATOR_SIGMA = 1.4e-3
PRETRIM_SIGMA    = 1.7e-3
NONREVERSING     = 0.1e-3
TEST_TO_MISSION  = 0.1e-3
HEATING_TAIL     = 0.15e-3
CODES            = 64


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# ============================================================================
# Trim DAC: static compliance and a current that grows with the slope
# ============================================================================

def dac_dynamic_columns(level, slope, centre):
    x = level - centre
    s = slope * 1e-9
    return np.column_stack([np.ones_like(x), x, s, s * x, s * x ** 2, s ** 2, s ** 2 * x])


def fit_dac(static_level, static_current, level, slope, current, centre):
    """Static cubic from the DC sweep, then d0 + d1 x + (d2 + d3 x + d4 x^2) s + (d5 + d6 x) s^2 on the rest.

    x is the output from the centre and s its slope in V/ns, so the static
    terms hold at every tone and the rest grows with the tone.
    """
    arrays = [np.asarray(a, dtype=float) for a in (static_level, static_current, level, slope, current)]
    static_level, static_current, level, slope, current = arrays
    if static_level.size < 8 or static_level.shape != static_current.shape:
        raise MeasurementError(f"DAC sweep needs at least 8 equal columns, got {static_level.size}")
    if level.size < 12 or not level.shape == slope.shape == current.shape:
        raise MeasurementError(f"DAC run needs at least 12 equal columns, got {level.size}")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise MeasurementError("DAC sweep or run holds a value that is not finite")
    static = np.polynomial.polynomial.polyfit(static_level - centre, static_current, 3)
    rest = current - np.polynomial.polynomial.polyval(level - centre, static)
    columns = dac_dynamic_columns(level, slope, centre)
    dynamic, *_ = np.linalg.lstsq(columns, rest, rcond=None)
    rms = float(np.sqrt(np.mean((rest - columns @ dynamic) ** 2)))
    return {"static": static, "dynamic": dynamic, "centre": centre, "rms_a": rms}


def dac_nonlinear_current(vout, slope, dac):
    """a2 x^2 + a3 x^3 + (d3 x + d4 x^2) s + (d5 + d6 x) s^2: the DAC current that its linear admittance,
    already in the residual, leaves out."""
    x = vout - dac["centre"]
    s = slope * 1e-9
    a, d = dac["static"], dac["dynamic"]
    return a[2] * x ** 2 + a[3] * x ** 3 + (d[3] * x + d[4] * x ** 2) * s + (d[5] + d[6] * x) * s ** 2


# ============================================================================
# Follower: VBE(I) with the current that the replica leaves
# ============================================================================

def vbe(current, saturation, emitter_ohm, vt):
    """VBE(I) = VT ln(I/IS) + I re."""
    current = np.asarray(current, dtype=float)
    if np.any(current <= 0):
        raise MeasurementError("follower current reaches zero")
    return vt * np.log(current / saturation) + current * emitter_ohm


def fit_vbe(extra_load, vbe_values, vt):
    """Bias current, IS and re from VBE against an extra load current.

    The follower carries bias + extra_load, so the curvature of VBE gives the
    bias current, which no pin of the extracted core shows directly.
    """
    extra_load = np.asarray(extra_load, dtype=float)
    vbe_values = np.asarray(vbe_values, dtype=float)
    if extra_load.size < 5 or extra_load.shape != vbe_values.shape:
        raise MeasurementError("VBE sweep has too few points or mismatched columns")
    if not np.all(np.isfinite(vbe_values)):
        raise MeasurementError("VBE sweep holds a value that is not finite")
    slope = np.gradient(vbe_values, extra_load)
    bias_guess = max(vt / max(np.median(slope), 1e-3), 2.0 * abs(extra_load.min()) + 1e-5)
    re_guess = 1.0

    def residual(x):
        bias, log_is, emitter_ohm = np.exp(x[0]), x[1], x[2]
        current = bias + extra_load
        if np.any(current <= 0):
            return np.full_like(extra_load, 1.0)
        return vt * (np.log(current) - log_is) + current * emitter_ohm - vbe_values

    start_is = np.log(bias_guess) - (vbe_values[np.argmin(abs(extra_load))] - bias_guess * re_guess) / vt
    result = optimize.least_squares(residual, [np.log(bias_guess), start_is, re_guess],
                                    x_scale=[1.0, 1.0, 1.0], xtol=1e-14, ftol=1e-15, gtol=1e-15)
    if not result.success:
        raise MeasurementError(f"VBE fit did not converge: {result.message}")
    bias, log_is, emitter_ohm = np.exp(result.x[0]), result.x[1], result.x[2]
    if np.sqrt(np.mean(result.fun ** 2)) > 1e-3:
        raise MeasurementError("VBE fit leaves more than 1 mV rms")
    return {"bias_a": bias, "saturation_a": float(np.exp(log_is)), "emitter_ohm": emitter_ohm}


def periodic_derivative(wave, period):
    count = wave.size
    frequency = np.fft.rfftfreq(count, d=period / count)
    return np.fft.irfft(2j * np.pi * frequency * np.fft.rfft(wave), n=count)


def follower_output(vin, follower, period):
    """Vout = Vin - VBE(I), I = Ibias + G (Vout - Vout0) + Cres dVout/dt + Idac(Vout), solved on one period."""
    bias = follower["bias_a"]
    args = (follower["saturation_a"], follower["emitter_ohm"], follower["vt"])
    small_signal = follower["vt"] / bias + follower["emitter_ohm"]
    count = vin.size
    frequency = np.fft.rfftfreq(count, d=period / count)

    # linear part per harmonic, the excess of VBE over its tangent iterated
    linear = 1.0 + small_signal * (follower["residual_g"] + 2j * np.pi * frequency * follower["residual_c"])
    linear[0] = 1.0
    vout = vin - vbe(bias, *args)
    for _ in range(100):
        slope = periodic_derivative(vout, period)
        current = follower["residual_g"] * (vout - vout.mean()) + follower["residual_c"] * slope
        if "dac" in follower:
            dac = dac_nonlinear_current(vout, slope, follower["dac"])
        else:
            dac = 0.0
        excess = vbe(bias + current + dac, *args) - vbe(bias, *args) - small_signal * current
        target = np.fft.rfft(vin - vbe(bias, *args) - excess)
        updated = np.fft.irfft(target / linear, n=count)
        if np.max(np.abs(updated - vout)) < 1e-12:
            return updated
        vout = updated
    raise MeasurementError("follower equation did not converge")


def replica_distortion(parameters, tone_hz, sign, phase):
    """Output-node error from the replica cascode's own VBE(I).

    The replica current swings the cascode's emitter current, so its emitter
    is no virtual ground. The nonlinear part of its VBE is a Norton current
    inside the cascode, from its collector (the output node) into its
    emitter, and the lane's response to such a current gives the output
    error through both of its paths: Cr into the 50-ohm input node, which
    the follower copies, and the collector itself.
    """
    cascode = parameters["replica"]
    args = (cascode["saturation_a"], cascode["emitter_ohm"], cascode["vt"])
    small_signal = cascode["vt"] / cascode["bias_a"] + cascode["emitter_ohm"]
    gain = parameters["emitter_gain"](tone_hz)
    emitter = sign * SOURCE_PEAK_V * np.abs(gain) * np.sin(phase + np.angle(gain))
    current = -emitter / small_signal
    excess = vbe(cascode["bias_a"] + current, *args) - vbe(cascode["bias_a"], *args) - small_signal * current
    harmonics = np.fft.rfft(-excess / small_signal)
    harmonics[0] = 0.0
    for order in range(1, harmonics.size):
        frequency = order * tone_hz
        if frequency > parameters["inject_top_hz"]:
            harmonics[order] = 0.0
            continue
        harmonics[order] *= parameters["cascode_error"](frequency)
    return np.fft.irfft(harmonics, n=phase.size)


# ============================================================================
# Switch: Ron(v) in series with the held-node capacitance
# ============================================================================

def fit_ron(level, resistance, degree=2):
    """Polynomial Ron(v), coefficients lowest order first."""
    level = np.asarray(level, dtype=float)
    resistance = np.asarray(resistance, dtype=float)
    if level.size <= degree + 2 or level.shape != resistance.shape:
        raise MeasurementError("Ron sweep has too few points or mismatched columns")
    if not np.all(np.isfinite(resistance)) or np.any(resistance <= 0):
        raise MeasurementError("Ron sweep holds a resistance that is not positive")
    return np.polynomial.polynomial.polyfit(level, resistance, degree)


def ron(coefficients, level):
    return np.polynomial.polynomial.polyval(level, coefficients)


def track_voltage(vout, switch, period):
    """Held-node voltage in track: C dVc/dt = (Vout - Vc) / Ron(Vc).

    The linear part at Ron(mean) is solved exactly per harmonic and the rest is
    iterated, because a plain fixed point diverges at high harmonics.
    """
    count = vout.size
    frequency = np.fft.rfftfreq(count, d=period / count)
    level = vout.mean()
    r0 = ron(switch["ron"], level)
    linear = 1.0 + 2j * np.pi * frequency * r0 * switch["hold_c"]
    target = np.fft.rfft(vout)
    held = np.fft.irfft(target / linear, n=count)
    for _ in range(100):
        excess = (ron(switch["ron"], held) - r0) * switch["hold_c"] * periodic_derivative(held, period)
        updated = np.fft.irfft((target - np.fft.rfft(excess)) / linear, n=count)
        if np.max(np.abs(updated - held)) < 1e-12:
            return updated
        held = updated
    raise MeasurementError("track equation did not converge")


# ============================================================================
# Hold: pedestal and turn-off instant against the held voltage
# ============================================================================

def hold_columns(level, slope, centre):
    x = level - centre
    s = slope * 1e-9
    return np.column_stack([np.ones_like(x), x, x ** 2, x ** 3, s, s * x, s * x ** 2])


def hold_error(level, slope, hold):
    """p0 + p1 x + p2 x^2 + p3 x^3 + (t0 + t1 x + t2 x^2) dv/dt, x from the held centre."""
    return hold_columns(level, slope, hold["centre"]) @ hold["coefficients"]


def fit_hold(level, slope, error, centre):
    level, slope, error = (np.asarray(a, dtype=float) for a in (level, slope, error))
    if level.size < 12:
        raise MeasurementError(f"hold fit needs at least 12 samples, got {level.size}")
    columns = hold_columns(level, slope, centre)
    coefficients, *_ = np.linalg.lstsq(columns, error, rcond=None)
    rms = float(np.sqrt(np.mean((error - columns @ coefficients) ** 2)))
    return {"coefficients": coefficients, "centre": centre, "rms_v": rms}


# ============================================================================
# Held-sample spectrum
# ============================================================================

def side_waveforms(parameters, tone_hz, sign):
    """Follower output and held-node voltage of one side over one tone period."""
    period = 1.0 / tone_hz
    phase = 2 * np.pi * np.arange(GRID) / GRID
    gain = parameters["input_gain"](tone_hz)
    vin = parameters["input_dc"] + sign * SOURCE_PEAK_V * np.abs(gain) * np.sin(phase + np.angle(gain))
    follower = dict(parameters["follower"])
    admittance = parameters["residual"](tone_hz)
    follower["residual_g"] = admittance.real
    follower["residual_c"] = admittance.imag / (2 * np.pi * tone_hz)
    if "dac" in parameters:
        follower["dac"] = parameters["dac"]["p" if sign > 0 else "n"]
    vout = follower_output(vin, follower, period)
    if "replica" in parameters:
        vout = vout + replica_distortion(parameters, tone_hz, sign, phase)
    held = track_voltage(vout, parameters["switch"], period)
    return vout, held


def held_record(parameters, tone_hz=TONE_HZ, cycles=CYCLES, hold=True):
    """Differential held samples, one tone period interpolated at each sampling instant."""
    period = 1.0 / tone_hz
    instants = (np.arange(POINTS) / SAMPLE_HZ) % period
    grid = np.arange(GRID + 1) * period / GRID
    record = 0.0
    for side, sign in (("p", 1.0), ("n", -1.0)):
        _, held = side_waveforms(parameters, tone_hz, sign)
        slope = periodic_derivative(held, period)
        level = np.interp(instants, grid, np.append(held, held[0]))
        rate = np.interp(instants, grid, np.append(slope, slope[0]))
        if hold:
            level = level + hold_error(level, rate, parameters["hold"][side])
        record = record + sign * level
    return record


def sfdr_dbc(parameters, tone_hz=TONE_HZ, cycles=CYCLES, hold=True):
    record = held_record(parameters, tone_hz, cycles, hold)
    return spectrum.sfdr_dbc(record, spectrum.alias_bin(cycles, POINTS))


# ============================================================================
# Trim residual and four-lane interleave spurs
# ============================================================================

def search(offset, step, noise, rng):
    """One successive-approximation pass: the code that nulls `offset`, decisions with noise."""
    code = np.zeros(offset.shape, dtype=int)
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        remaining = offset - (trial - CODES // 2) * step + rng.normal(0.0, noise, offset.shape)
        code = np.where(remaining > 0, trial, code)
    return code


def trimmed_offsets(count, step, held_noise, rng):
    """Held offsets after trim, with decision noise and the budget's other terms."""
    noise = np.hypot(held_noise, COMPARATOR_NOISE)
    lane = rng.normal(0.0, PRETRIM_SIGMA, count)
    comparator = rng.normal(0.0, COMPARATOR_SIGMA, count)
    first = search(lane + comparator, step, noise, rng)
    second = search(lane - comparator, step, noise, rng)
    code = averaged_code(first, second)
    residual = lane - (code - CODES // 2) * step
    residual += rng.uniform(-NONREVERSING, NONREVERSING, count)
    residual += rng.normal(0.0, TEST_TO_MISSION, count)
    residual += rng.uniform(-HEATING_TAIL, HEATING_TAIL, count)
    return residual


def interleave_spurs(offsets, full_scale_peak=FULL_SCALE_PEAK):
    """Offset spurs of interleaved lanes in dBFS, by multiple of the lane rate.

    Lane k gives output samples 4n + k, so the offset pattern repeats every four
    samples and its DFT bin m lies at m times 500 MHz of the 2 GS/s output. Bin
    0 is the mean offset and is not a spur.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (LANES,) or not np.all(np.isfinite(offsets)):
        raise MeasurementError(f"need {LANES} finite lane offsets, got {offsets!r}")
    bins = np.fft.rfft(offsets) / LANES
    spurs = {}
    for m in range(1, LANES // 2 + 1):
        peak = abs(bins[m]) * (1 if m == LANES // 2 else 2)
        spurs[m] = 20 * np.log10(max(peak, 1e-300) / full_scale_peak)
    return spurs


def worst_spur(offsets, full_scale_peak=FULL_SCALE_PEAK):
    spurs = interleave_spurs(offsets, full_scale_peak)
    multiple = max(spurs, key=spurs.get)
    return multiple, spurs[multiple]


def interleave_spur_dbfs(step, held_noise, seed=1):
    rng = np.random.default_rng(seed)
    offsets = trimmed_offsets(LANES, step, held_noise, rng)
    return worst_spur(offsets)[1], offsets
