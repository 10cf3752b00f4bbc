import math

import pytest

from model import dc


def ideal(vin, duty=0.9, rdac=108e3, rfix=72e3, vsum=0.6):
    high, low = (1.2 - vsum) / rdac, (0.0 - vsum) / rdac
    return dc.Blocks(input_current_a=(vin - vsum) / 5e3, element_on_a=dc.active_current(high, low, duty),
                     element_off_a=low, fixed_a=(1.2 - vsum) / rfix)


@pytest.mark.parametrize("vin", [0.35, 0.40, 0.55, 0.6, 0.68, 0.82, 0.85])
def test_ideal_network_gives_nominal_transfer(vin):
    assert dc.mean_code(ideal(vin)) == pytest.approx(dc.nominal_code(vin), abs=1e-9)


def test_sign_high_input_lowers_code():
    assert dc.mean_code(ideal(0.8)) < dc.mean_code(ideal(0.4))
    assert dc.nominal_code(0.8) < dc.nominal_code(0.4)


def test_full_duty_without_fixed_element_gives_plain_nrz():
    blocks = dc.Blocks((0.7 - 0.6) / 5e3, 0.6 / 120e3, -0.6 / 120e3, 0.0)
    assert dc.mean_code(blocks) == pytest.approx(7.5 - 2.0, abs=1e-9)


def test_lost_edge_charge_raises_code():
    high, low = 0.6 / 108e3, -0.6 / 108e3
    plain = dc.active_current(high, low, 0.9)
    lossy = dc.active_current(high, low, 0.9, edge_charge_c=-2e-15)
    assert lossy == pytest.approx(plain - 1e-6)
    base = ideal(0.6)
    assert dc.mean_code(dc.Blocks(base.input_current_a, lossy, low, base.fixed_a)) > dc.mean_code(base)


def test_lower_duty_raises_code():
    assert dc.mean_code(ideal(0.6, duty=0.9)) == pytest.approx(7.5)
    assert dc.mean_code(ideal(0.6, duty=0.8)) == pytest.approx((7.5 - 0.75) / 0.8)


def test_dac_line_round_trip():
    base = ideal(0.45)
    slope = base.element_on_a - base.element_off_a
    intercept = 15 * base.element_off_a + base.fixed_a
    again = dc.from_dac_line(base.input_current_a, slope, intercept, base.fixed_a)
    assert dc.mean_code(again) == pytest.approx(dc.nominal_code(0.45))


@pytest.mark.parametrize("field", ["input_current_a", "element_on_a", "fixed_a"])
def test_garbled_parameter_fails(field):
    values = vars(ideal(0.6)) | {field: math.nan}
    with pytest.raises(ValueError):
        dc.Blocks(**values)


def test_swapped_element_levels_fail():
    with pytest.raises(ValueError):
        dc.Blocks(0.0, -5e-6, 5e-6, 0.0)


def test_duty_out_of_range_fails():
    with pytest.raises(ValueError):
        dc.active_current(5e-6, -5e-6, 1.2)
