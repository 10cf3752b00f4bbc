import math

import numpy as np
import pytest

from model import dc


def ideal(vin, step=10e-6, vsum=0.6):
    """A DAC of 10 uA a code around mid-scale, with the input through 5 kohm."""
    return dc.Blocks(input_current_a=(vin - vsum) / 5e3, dac_intercept_a=-7.5 * step, dac_step_a=step)


@pytest.mark.parametrize("vin", [0.40, 0.55, 0.6, 0.68, 0.82])
def test_ideal_network_gives_nominal_transfer(vin):
    assert dc.mean_code(ideal(vin)) == pytest.approx(dc.nominal_code(vin), abs=1e-9)


def test_sign_high_input_lowers_code():
    assert dc.mean_code(ideal(0.8)) < dc.mean_code(ideal(0.4))
    assert dc.nominal_code(0.82) == pytest.approx(3.1)
    assert dc.nominal_code(0.40) == pytest.approx(11.5)


def test_half_step_doubles_the_distance_from_mid_scale():
    assert dc.mean_code(ideal(0.55, step=5e-6)) - 7.5 == pytest.approx(2 * (8.5 - 7.5))


def test_summing_node_offset_moves_code():
    assert dc.mean_code(ideal(0.6, vsum=0.598)) == pytest.approx(7.5 - 0.04, abs=1e-9)


def test_ideal_loop_holds_its_mean():
    for code in (2.9, 7.5, 8.86, 11.5):
        assert np.mean(dc.ideal_codes(code)) == pytest.approx(code, abs=0.01)
        assert set(np.unique(dc.ideal_codes(code))) <= set(range(16))


def test_ideal_loop_out_of_range_fails():
    with pytest.raises(ValueError):
        dc.ideal_codes(15.5)


@pytest.mark.parametrize("field", ["input_current_a", "dac_step_a", "dac_intercept_a"])
def test_garbled_parameter_fails(field):
    values = vars(ideal(0.6)) | {field: math.nan}
    with pytest.raises(ValueError):
        dc.Blocks(**values)


def test_falling_dac_fails():
    with pytest.raises(ValueError):
        dc.Blocks(0.0, 75e-6, -10e-6)


def test_input_beyond_the_dac_fails():
    with pytest.raises(ValueError):
        dc.mean_code(ideal(0.0))
