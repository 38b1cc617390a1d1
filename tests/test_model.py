# ============================================================================
# tests/test_model.py      Known answers of the lane model
# ============================================================================

import numpy as np
import pytest

from cislane import model, model_bench
from cislane.spectrum import MeasurementError


def flat(value):
    return lambda frequency: complex(value)


def plain_lane(cubic=0.0):
    """A lane whose only nonlinearity is a cubic hold term on each side."""
    vt = model.thermal_voltage(27.0)
    centre = 0.57
    hold = {"coefficients": np.array([0.0, 0.0, 0.0, cubic, 0.0, 0.0, 0.0]), "centre": centre, "rms_v": 0.0}
    return {
        "input_dc": centre + 0.83,
        "input_gain": flat(1.0),
        "residual": flat(0.0),
        "follower": {"bias_a": 3.4e-3, "saturation_a": 1e-16, "emitter_ohm": 3.0, "vt": vt},
        "switch": {"ron": np.array([1e-3]), "hold_c": 400e-15},
        "hold": {"p": hold, "n": hold},
    }


# ============================================================================
# Held-sample spectrum
# ============================================================================

def test_known_cubic_gives_its_hd3():
    cubic = 0.5
    peak = model.SOURCE_PEAK_V
    expected = 20 * np.log10((cubic * peak ** 3 / 4) / (peak + 3 * cubic * peak ** 3 / 4))
    record = model.held_record(plain_lane(cubic))
    figures = model.spectrum.held_figures(record, model.CYCLES)
    assert figures["hd3_dbc"] == pytest.approx(expected, abs=0.2)
    assert figures["sfdr_dbc"] == pytest.approx(-expected, abs=0.2)


def test_linear_lane_has_no_harmonics():
    record = model.held_record(plain_lane(0.0))
    assert model.spectrum.held_figures(record, model.CYCLES)["sfdr_dbc"] > 150
    assert 1e3 * model.spectrum.peak_amplitude(record, 5) == pytest.approx(400.0, rel=1e-3)


def harmonic_phasors(record, orders=3):
    """Complex amplitude of each harmonic of the model's record, by least squares on its instants."""
    angle = 2 * np.pi * model.TONE_HZ * np.arange(model.POINTS) / model.SAMPLE_HZ
    columns = [np.ones_like(angle)]
    for order in range(1, orders + 1):
        columns += [np.cos(order * angle), np.sin(order * angle)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), record, rcond=None)
    return np.array([fit[2 * order - 1] - 1j * fit[2 * order] for order in range(1, orders + 1)])


def third_against_first(record):
    """HD3 in dBc and the angle of the third harmonic against three times the first, in degrees."""
    first, _, third = harmonic_phasors(record)
    return 20 * np.log10(abs(third) / abs(first)), np.degrees(np.angle(third * np.conj(first) ** 3))


def plain_dac(static=(0.0, 0.0, 0.0, 0.0), dynamic=(0.0,) * 7):
    return {"static": np.array(static, dtype=float), "dynamic": np.array(dynamic, dtype=float), "centre": 0.57}


def small_signal(lane):
    follower = lane["follower"]
    return follower["vt"] / follower["bias_a"] + follower["emitter_ohm"]


def test_dac_static_cubic_compresses_the_output():
    lane = plain_lane()
    cubic = 0.01
    lane["dac"] = {side: plain_dac(static=(0.0, 0.0, 0.0, cubic)) for side in ("p", "n")}
    peak = model.SOURCE_PEAK_V
    term = small_signal(lane) * cubic * peak ** 3 / 4
    hd3, angle = third_against_first(model.held_record(lane))
    assert hd3 == pytest.approx(20 * np.log10(term / (peak - 3 * term)), abs=0.2)
    assert abs(abs(angle) - 180) < 10


def test_dac_slope_term_grows_with_the_square_of_the_tone():
    lane = plain_lane()
    coefficient = 2.5e-4
    lane["dac"] = {side: plain_dac(dynamic=(0, 0, 0, 0, 0, 0, coefficient)) for side in ("p", "n")}
    peak = model.SOURCE_PEAK_V
    rate = 2 * np.pi * model.TONE_HZ * 1e-9

    # (s^2 x) = A^3 w^2 cos^2 sin, whose third harmonic is a quarter of its peak, in phase
    term = small_signal(lane) * coefficient * peak ** 3 * rate ** 2 / 4
    hd3, angle = third_against_first(model.held_record(lane))
    assert hd3 == pytest.approx(20 * np.log10(term / peak), abs=0.2)
    assert abs(angle) < 10

    lower = 63 * model.SAMPLE_HZ / model.POINTS
    lower_hd3 = model.spectrum.held_figures(model.held_record(lane, lower, 63), 63)["hd3_dbc"]
    assert hd3 - lower_hd3 == pytest.approx(40 * np.log10(model.TONE_HZ / lower), abs=0.3)


def test_dac_linear_terms_are_left_to_the_residual():
    lane = plain_lane()
    lane["dac"] = {side: plain_dac(static=(5e-4, 2e-3, 0.0, 0.0), dynamic=(1e-5, 1e-4, 1e-4, 0, 0, 0, 0))
                   for side in ("p", "n")}
    record = model.held_record(lane)
    assert model.spectrum.held_figures(record, model.CYCLES)["sfdr_dbc"] > 150
    assert 1e3 * model.spectrum.peak_amplitude(record, 5) == pytest.approx(400.0, rel=1e-3)


def test_unequal_dac_sides_give_hd2():
    lane = plain_lane()
    lane["dac"] = {"p": plain_dac(static=(0.0, 0.0, 2e-3, 0.0)), "n": plain_dac()}
    peak = model.SOURCE_PEAK_V
    # side p alone carries r a2 A^2 / 2 at the second harmonic, against 2 A differential
    expected = 20 * np.log10(small_signal(lane) * 2e-3 * peak ** 2 / 2 / (2 * peak))
    figures = model.spectrum.held_figures(model.held_record(lane), model.CYCLES)
    assert figures["hd2_dbc"] == pytest.approx(expected, abs=0.2)


def test_dac_fit_returns_known_coefficients():
    static = np.array([5e-4, 1e-5, -6e-5, 2e-4])
    dynamic = np.array([-2e-5, 9e-5, 8e-5, -1.7e-4, -1.5e-4, 3.7e-5, -3.7e-5])
    sweep, swept, time, level, drawn = dac_run(static, dynamic)
    slope = np.gradient(level, time)
    fit = model.fit_dac(sweep, swept, level, slope, drawn, 0.57)
    assert np.allclose(fit["static"], static, rtol=1e-6, atol=1e-12)
    assert np.allclose(fit["dynamic"], dynamic, rtol=1e-3, atol=1e-8)
    assert fit["rms_a"] < 1e-8


def test_dac_fit_with_a_nan_fails():
    sweep, swept, time, level, drawn = dac_run(np.zeros(4), np.zeros(7))
    drawn[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        model.fit_dac(sweep, swept, level, np.gradient(level, time), drawn, 0.57)


def test_cascode_error_gives_the_third_harmonic_of_its_logarithm():
    lane = plain_lane()
    vt = lane["follower"]["vt"]
    bias, emitter_ohm, swing_ratio, impedance = 2.2e-3, 4.4, 0.25, 10.0
    small_signal = vt / bias + emitter_ohm
    emitter_gain = swing_ratio * small_signal * bias / model.SOURCE_PEAK_V
    lane["replica"] = {"bias_a": bias, "saturation_a": 5e-17, "emitter_ohm": emitter_ohm, "vt": vt}
    lane["emitter_gain"] = flat(emitter_gain)
    lane["cascode_error"] = flat(impedance)
    lane["inject_top_hz"] = 2e10

    # third harmonic of VT (ln(1 - x sin) + x sin) by its own FFT, not through the model
    angle = 2 * np.pi * np.arange(4096) / 4096
    excess = vt * (np.log(1 - swing_ratio * np.sin(angle)) + swing_ratio * np.sin(angle))
    third = 2 * abs(np.fft.rfft(excess)[3]) / angle.size
    expected = 20 * np.log10(impedance * third / small_signal / model.SOURCE_PEAK_V)
    hd3, phase = third_against_first(model.held_record(lane))
    assert hd3 == pytest.approx(expected, abs=0.1)
    assert abs(phase) < 10


# ============================================================================
# Interleave spurs
# ============================================================================

def test_alternating_offsets_give_a_spur_at_1ghz_only():
    spurs = model.interleave_spurs(np.array([1.0, -1.0, 1.0, -1.0]) * 1e-3)
    assert spurs[2] == pytest.approx(20 * np.log10(1e-3 / 0.4), abs=0.01)
    assert spurs[1] < -250


def test_quarter_rate_pattern_gives_a_spur_at_500mhz_only():
    spurs = model.interleave_spurs(np.array([1.0, 0.0, -1.0, 0.0]) * 1e-3)
    assert spurs[1] == pytest.approx(20 * np.log10(1e-3 / 0.4), abs=0.01)
    assert spurs[2] < -250


def test_equal_offsets_give_no_spur():
    spurs = model.interleave_spurs(np.full(4, 0.7e-3))
    assert max(spurs.values()) < -250


@pytest.mark.parametrize("offsets, multiple", [
    ([0.30, 0.05, -0.10, 0.00], 1),
    ([0.30, -0.25, 0.28, -0.20], 2),
])
def test_worst_spur_is_the_same_in_both_orders(offsets, multiple):
    forward = model.worst_spur(np.array(offsets) * 1e-3)
    backward = model.worst_spur(np.array(offsets[::-1]) * 1e-3)
    assert forward[0] == backward[0] == multiple
    assert forward[1] == pytest.approx(backward[1], abs=1e-9)
    spurs = model.interleave_spurs(np.array(offsets) * 1e-3)
    assert forward[1] == max(spurs.values())


def test_wrong_lane_count_fails():
    with pytest.raises(MeasurementError, match="4 finite lane offsets"):
        model.interleave_spurs([1e-3, 0.0, -1e-3])


def test_trimmed_residual_stays_near_half_a_step():
    rng = np.random.default_rng(3)
    residual = model.trimmed_offsets(20000, 0.3e-3, 0.0, rng)
    assert np.std(residual) == pytest.approx(np.sqrt(0.3e-3 ** 2 / 12 + 0.1e-3 ** 2 / 3 + 0.1e-3 ** 2
                                                     + 0.15e-3 ** 2 / 3 + 0.15e-3 ** 2 / 3), rel=0.35)
    noisy = model.trimmed_offsets(20000, 0.3e-3, 175e-6, np.random.default_rng(3))
    assert np.std(noisy) > np.std(residual)


# ============================================================================
# Parameter fits
# ============================================================================

def test_vbe_fit_returns_known_parameters():
    vt = model.thermal_voltage(27.0)
    load = np.linspace(-1e-3, 1e-3, 41)
    values = model.vbe(3.4e-3 + load, 6e-17, 3.0, vt)
    fit = model.fit_vbe(load, values, vt)
    assert fit["bias_a"] == pytest.approx(3.4e-3, rel=1e-3)
    assert fit["saturation_a"] == pytest.approx(6e-17, rel=1e-2)
    assert fit["emitter_ohm"] == pytest.approx(3.0, rel=1e-2)


def test_ron_fit_returns_known_parameters():
    level = np.linspace(0.2, 1.0, 41)
    resistance = 30.0 + 11.0 * (level - 0.2) + 4.0 * (level - 0.2) ** 2
    coefficients = model.fit_ron(level, resistance)
    assert model.ron(coefficients, 0.57) == pytest.approx(30.0 + 11.0 * 0.37 + 4.0 * 0.37 ** 2, rel=1e-6)
    assert coefficients[2] == pytest.approx(4.0, rel=1e-6)


def test_hold_fit_returns_known_coefficients():
    rng = np.random.default_rng(5)
    level = 0.57 + rng.uniform(-0.2, 0.2, 48)
    slope = rng.uniform(-1.2e9, 1.2e9, 48)
    known = np.array([-0.05, -0.02, 0.02, -0.012, 2e-3, -7e-3, 4e-3])
    error = model.hold_columns(level, slope, 0.57) @ known
    fit = model.fit_hold(level, slope, error, 0.57)
    assert np.allclose(fit["coefficients"], known, rtol=1e-6, atol=1e-12)


def dac_run(static, dynamic, centre=0.57, peak=0.19, tone_hz=model.TONE_HZ):
    """DC sweep and a 12 ns tone run of a DAC output with the given coefficients, current drawn."""
    sweep = centre + np.linspace(-0.22, 0.22, 89)
    swept = np.polynomial.polynomial.polyval(sweep - centre, static)
    time = np.linspace(0.0, 12e-9, 6000)
    level = centre + peak * np.sin(2 * np.pi * tone_hz * time)
    slope = 2 * np.pi * tone_hz * peak * np.cos(2 * np.pi * tone_hz * time)
    drawn = (np.polynomial.polynomial.polyval(level - centre, static)
             + model.dac_dynamic_columns(level, slope, centre) @ np.asarray(dynamic))
    return sweep, swept, time, level, drawn


# ============================================================================
# Missing or garbled block results
# ============================================================================

def test_missing_block_result_fails(tmp_path):
    figures = {name: 1.0 for name in model_bench.TRACK_FIGURES}
    figures["forced_error_mv"] = 0.0
    (tmp_path / "ngspice.log").write_text("\n".join(f"{name} = {value}" for name, value in figures.items()))
    with pytest.raises(MeasurementError, match="model_vbe1.txt is missing"):
        model_bench.track_parameters(tmp_path)


def test_missing_figure_fails(tmp_path):
    (tmp_path / "ngspice.log").write_text("temp_c = 27\nvin_p = 1.4\n")
    with pytest.raises(MeasurementError, match="no figure for vout_p"):
        model_bench.track_parameters(tmp_path)


def write_dac_run(folder, static_p, static_n):
    """The DAC deck's three files, with each source's current the negative of what the DAC draws."""
    dynamic = np.zeros(7)
    sweep, swept_p, time, level, drawn_p = dac_run(static_p, dynamic)
    _, swept_n, _, _, drawn_n = dac_run(static_n, dynamic)
    np.savetxt(folder / "model_dac_dc_p.txt", np.column_stack([sweep, -swept_p]))
    np.savetxt(folder / "model_dac_dc_n.txt", np.column_stack([sweep, -swept_n]))
    columns = [time, level, time, -drawn_p, time, level, time, -drawn_n]
    np.savetxt(folder / "model_dac.txt", np.column_stack(columns))


def dac_bench_parameters():
    return {"figures": {"vout_p": 0.57}, "output_gain": flat(0.95)}


def test_missing_dac_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="model_dac.txt is missing"):
        model_bench.dac_parameters(tmp_path, dac_bench_parameters())


def test_missing_dac_sweep_fails(tmp_path):
    write_dac_run(tmp_path, np.zeros(4), np.zeros(4))
    (tmp_path / "model_dac_dc_n.txt").unlink()
    with pytest.raises(MeasurementError, match="model_dac_dc_n.txt is missing"):
        model_bench.dac_parameters(tmp_path, dac_bench_parameters())


def test_short_dac_run_fails(tmp_path):
    time = np.linspace(0.0, 3e-9, 40)
    columns = [time, 0.57 + 0.19 * np.sin(6e9 * time), time, -5e-4 + 0 * time,
               time, 0.57 - 0.19 * np.sin(6e9 * time), time, -5e-4 + 0 * time]
    np.savetxt(tmp_path / "model_dac.txt", np.column_stack(columns))
    with pytest.raises(MeasurementError, match="points after"):
        model_bench.dac_parameters(tmp_path, dac_bench_parameters())


def test_dac_run_returns_each_side_drawn_current(tmp_path):
    write_dac_run(tmp_path, np.array([5e-4, 1e-5, 0.0, 2e-4]), np.array([4e-4, 1e-5, -6e-5, 0.0]))
    fits = model_bench.dac_parameters(tmp_path, dac_bench_parameters())
    assert fits["p"]["static"][3] == pytest.approx(2e-4, rel=1e-4)
    assert fits["p"]["static"][0] == pytest.approx(5e-4, rel=1e-4)
    assert fits["n"]["static"][2] == pytest.approx(-6e-5, rel=1e-4)
    assert abs(fits["n"]["static"][3]) < 1e-9


def test_garbled_figure_fails(tmp_path):
    (tmp_path / "ngspice.log").write_text("temp_c = 27\nstep_mv = \n")
    with pytest.raises(MeasurementError, match="step_mv is not a number"):
        model_bench.read_figures(tmp_path / "ngspice.log", ["temp_c", "step_mv"])


def test_garbled_sweep_fails(tmp_path):
    (tmp_path / "model_vbe1.txt").write_text("-1e-3 0.81\n0.0 oops\n1e-3 0.83\n")
    with pytest.raises(MeasurementError, match="not numeric"):
        model_bench.table(tmp_path / "model_vbe1.txt", 1)


def test_saved_parameters_with_a_field_missing_fail():
    with pytest.raises(MeasurementError, match="missing or garbled"):
        model_bench.loaded({"figures": {}, "input_dc": 1.4})
