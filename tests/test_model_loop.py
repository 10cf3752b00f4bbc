import math

import numpy as np
import pytest

from model import dc, loop

GAIN_PER_V = 41.4
STEP_A = 10e-6
TS = 2e-9
RECORD, SETTLING, CYCLES = 8192, 200, 25
BAND = int(RECORD * 8e6 * TS)
AMPLITUDE = 0.25 * 10 ** (-3 / 20)


def ideal(a=1.0, b=0.5, delay=0.0, gain_per_v=GAIN_PER_V, **changes):
    """A loop with a = g IL Ts / Cint and b = g IL Rz, 120 kohm elements at 1.2 V and a 5 kohm input."""
    values = dict(source_ohm=5e3, zero_ohm=b / (GAIN_PER_V * STEP_A), cint_f=GAIN_PER_V * STEP_A * TS / a,
                  ota_gain=1e6, vcm=0.6, vrefp=1.2, element_siemens=(STEP_A / 1.2,) * 15, fixed_siemens=0.0,
                  delay_ts=delay,
                  tuning_points=tuple((v, 7.5 + gain_per_v * (v - 0.6)) for v in np.linspace(0.3, 0.9, 7)))
    values.update(changes)
    return loop.Parameters(**values)


def sine_sndr(parameters, seed=1):
    frequency = CYCLES / (RECORD * TS)
    record = loop.simulate(parameters, loop.sine_source(parameters, AMPLITUDE, frequency), SETTLING + RECORD, seed)
    return loop.spectrum_figures(record.codes[SETTLING:], CYCLES, BAND)


def analytic_ntf(z, a, b, d):
    """(1 - 1/z) / (1 + L) for a dac pulse from d to 1 + d, integrator and proportional paths."""
    w = 1 / z
    proportional = b * ((1 - d) * w + d * w ** 2)
    integral = a * ((1 - d) ** 2 / 2 * w + ((1 - (1 - d) ** 2) / 2 + 1 - d) * w ** 2 + w ** 3 / (1 - w))
    return (1 - w) / (1 + proportional + integral)


def model_ntf(parameters, z):
    matrix, *_ = loop.linear_loop(parameters)
    unit = np.array([0, 0, 0, 1.0])
    return (1 - 1 / z) * (unit @ np.linalg.solve(z * np.eye(4) - matrix, unit)) * z


def test_ideal_second_order_loop_gives_textbook_quantization_snr():
    found = sine_sndr(ideal())
    assert found["sndr_db"] == pytest.approx(loop.textbook_sqnr_db(AMPLITUDE * 20, 31.25), abs=1.0)


def test_ideal_loop_has_the_ntf_of_two_zeros_at_dc():
    found = loop.noise_transfer(ideal())
    assert found["a"] == pytest.approx(1.0) and found["b"] == pytest.approx(0.5)
    assert found["peak_ntf"] == pytest.approx(4.0, rel=0.01)
    assert found["pole_radius"] < 0.1


@pytest.mark.parametrize("delay", [0.25, 0.5])
def test_delayed_loop_matches_its_equations(delay):
    parameters = ideal(a=0.75, b=0.5, delay=delay)
    for angle in (0.05, 0.5, 2.0, 3.1):
        z = np.exp(1j * angle)
        assert model_ntf(parameters, z) == pytest.approx(analytic_ntf(z, 0.75, 0.5, delay), rel=0.01)


def test_doubled_delay_moves_the_poles_out():
    short, long = loop.noise_transfer(ideal(a=0.75, delay=0.25)), loop.noise_transfer(ideal(a=0.75, delay=0.5))
    assert long["pole_radius"] > short["pole_radius"] + 0.05
    assert long["peak_ntf"] > short["peak_ntf"]


def test_half_kvco_halves_a_and_b_and_costs_six_db():
    nominal, half = ideal(), ideal(gain_per_v=GAIN_PER_V / 2)
    found = loop.noise_transfer(half)
    assert found["a"] == pytest.approx(0.5) and found["b"] == pytest.approx(0.25)
    for angle in (0.05, 1.0):
        z = np.exp(1j * angle)
        assert model_ntf(half, z) == pytest.approx(analytic_ntf(z, 0.5, 0.25, 0.0), rel=0.01)
    # the in-band ntf is (1 - 1/z)^2 / a
    assert sine_sndr(nominal)["sndr_db"] - sine_sndr(half)["sndr_db"] == pytest.approx(6.0, abs=1.5)


@pytest.mark.parametrize("vin", [0.40, 0.68])
def test_dc_mean_code_agrees_with_the_dc_model(vin):
    parameters = ideal(a=0.75, delay=0.48, fixed_siemens=2e-6, ota_gain=1e5)
    g, fixed = parameters.element_siemens[0], parameters.fixed_siemens
    blocks = dc.Blocks(input_current_a=(vin - 0.6) / 5e3, dac_intercept_a=fixed * (1.2 - 0.6) - 15 * g * 0.6,
                       dac_step_a=g * 1.2)
    assert loop.mean_code(parameters, vin, samples=3000) == pytest.approx(dc.mean_code(blocks), abs=0.02)


def test_charge_into_the_summing_node_lowers_the_code():
    charge = 0.1 * STEP_A * TS
    plain = loop.mean_code(ideal(a=0.75), 0.6, samples=2000)
    offset = loop.mean_code(ideal(a=0.75, charge_offset_c=charge), 0.6, samples=2000)
    rising = loop.mean_code(ideal(a=0.75, charge_rise_c=charge), 0.6, samples=2000)
    assert offset - plain == pytest.approx(-0.1, abs=0.02)
    # a rise-only charge, over the rises of a sample at mid-scale
    assert rising < plain - 0.05


def test_a_double_flip_charge_gives_a_second_harmonic():
    clean = sine_sndr(ideal(a=0.75, b=0.5, delay=0.48))
    glitch = sine_sndr(ideal(a=0.75, b=0.5, delay=0.48, charge_glitch_c=-0.0137 * STEP_A * TS))
    assert glitch["hd2_dbc"] > clean["hd2_dbc"] + 15
    assert glitch["hd2_dbc"] > -50


@pytest.mark.parametrize("name, value", [("cint_f", float("nan")), ("zero_ohm", -1.0), ("delay_ts", 1.2),
                                         ("element_siemens", (1e-5,) * 14)])
def test_garbled_block_parameter_fails_by_name(name, value):
    with pytest.raises(loop.ModelError, match=name.split("_")[0]):
        ideal(**{name: value})


def test_missing_block_parameter_fails():
    values = dict(source_ohm=5e3, zero_ohm=1e3, ota_gain=100, vcm=0.6, vrefp=1.2, element_siemens=(1e-5,) * 15,
                  fixed_siemens=0, delay_ts=0.5)
    with pytest.raises(TypeError, match="cint_f"):
        loop.Parameters(**values)


def test_tuning_sweep_that_falls_fails():
    points = ((0.4, 2.0), (0.5, 5.0), (0.6, 4.0), (0.7, 9.0), (0.8, 12.0))
    with pytest.raises(loop.ModelError, match="rise"):
        ideal(tuning_points=points)


def test_a_count_above_fifteen_folds():
    bounds = loop.boundaries(ideal())
    before = loop.stage_states(loop.transitions(0.5, bounds))
    after = loop.stage_states(loop.transitions(16.5, bounds))
    assert int((before ^ after).sum()) == 14
    assert int((loop.stage_states(loop.transitions(7.2, bounds)) ^ before).sum()) == 7


def test_slow_stage_widens_its_own_step():
    delays = [1.0] * 15
    delays[3] = 1.3
    bounds = loop.boundaries(ideal(stage_delays=tuple(delays)))
    steps = np.diff(np.concatenate([[0], bounds]))
    assert steps[3] > steps[2] * 1.25 and steps[18] > steps[17] * 1.25


def test_rate_holds_its_end_slope_outside_the_sweep():
    parameters = ideal()
    assert loop.rate(parameters, 0.95) == pytest.approx(7.5 + GAIN_PER_V * 0.35, rel=1e-6)
    assert loop.rate(parameters, -1.0) == 0.0


def test_noise_points_give_their_density():
    density = 50e-9
    parameters = ideal(noise_points=((1e3, density), (1e9, density)))
    noise = loop.shaped_noise(parameters, 1 << 16, np.random.default_rng(3))
    dt = TS / parameters.steps
    assert np.std(noise) == pytest.approx(density * math.sqrt(1 / (2 * dt)), rel=0.05)
    again = loop.shaped_noise(parameters, 1 << 16, np.random.default_rng(3))
    assert np.array_equal(noise, again)


def test_input_noise_lowers_the_sndr_as_its_power_says():
    # 200 nV/sqrt(Hz) over 8 MHz is 566 uV against a 125 mV rms tone: 46.9 dB
    parameters = ideal(noise_points=((1e3, 200e-9), (1e9, 200e-9)))
    assert sine_sndr(parameters)["sndr_db"] == pytest.approx(46.9, abs=1.5)


def tone(length, cycles, amplitude, spur=None):
    n = np.arange(length)
    x = 7.5 + amplitude * np.sin(2 * np.pi * cycles * n / length)
    if spur:
        x += spur[1] * np.sin(2 * np.pi * spur[0] * n / length + 0.3)
    return x


def test_spectrum_of_a_tone_with_a_known_spur():
    found = loop.spectrum_figures(tone(8192, 25, 3.5, spur=(80, 3.5e-3)), 25, 131)
    assert found["sfdr_dbc"] == pytest.approx(60.0, abs=0.3)
    assert found["sndr_db"] == pytest.approx(60.0, abs=0.3)
    second = loop.spectrum_figures(tone(8192, 25, 3.5, spur=(50, 3.5e-3)), 25, 131)
    assert second["hd2_dbc"] == pytest.approx(-60.0, abs=0.3)
    assert second["hd3_dbc"] < -150


def test_spectrum_rejects_short_or_garbled_records():
    with pytest.raises(loop.ModelError):
        loop.spectrum_figures(np.ones(100), 3, 20)
    record = tone(8192, 25, 3.5)
    record[10] = np.nan
    with pytest.raises(loop.ModelError):
        loop.spectrum_figures(record, 25, 131)


def test_edge_charges_of_a_rise_and_a_fall_scale_the_loop_gain():
    plain = loop.noise_transfer(ideal(a=0.75))
    charged = loop.noise_transfer(ideal(a=0.75, charge_rise_c=0.3 * STEP_A * TS, charge_fall_c=-0.2 * STEP_A * TS))
    assert charged["a"] == pytest.approx(1.1 * plain["a"]) and charged["b"] == pytest.approx(1.1 * plain["b"])


def test_a_negative_fixed_reference_shifts_the_code_up():
    plain = loop.mean_code(ideal(a=0.75, fixed_siemens=1e-6), 0.6, samples=1500)
    negative = loop.mean_code(ideal(a=0.75, fixed_siemens=-1e-6), 0.6, samples=1500)
    # 2 uS times 0.6 V is 1.2 uA, 0.12 of a 10 uA code
    assert negative - plain == pytest.approx(0.12, abs=0.02)


def test_a_clamped_sweep_still_centres_and_never_falls_outside():
    points = ((0.43, 0.7), (0.47, 2.0), (0.53, 4.3), (0.6, 7.1), (0.68, 9.8), (0.79, 12.5), (0.87, 12.96))
    parameters = ideal(tuning_points=points)
    assert 0.6 < loop.vtune_at(parameters, 7.5) < 0.7
    assert loop.rate(parameters, 1.2) >= loop.rate(parameters, 0.87)
    assert loop.fit_residual(parameters) > 0.01
    assert loop.fit_residual(ideal()) < 1e-9
