import math

import numpy as np
import pytest

from noovar import noise, spice
from test_noise_known import BOLTZMANN, CASES, network_deck


def divider_shares(folder):
    log, _ = spice.run(network_deck(CASES / "noise_divider.sp"), folder, "noise")
    found = spice.values(log)
    names, values = noise.read_raw(folder / "noise_spectra.raw")
    return found, noise.shares(*noise.device_spectra(names, values))


def expected_uv(found):
    total = 1 / found["divider_current"]
    shunt = total * found["divider_gain"]
    series = total - shunt
    band = 8e6 - 1e3
    four_kt = 4 * BOLTZMANN * 300.15
    # input-referred: the series resistor's own 4kT Rs, the shunt's 4kT Rp scaled by (Rs / Rp) squared
    return 1e6 * math.sqrt(four_kt * series * band), 1e6 * math.sqrt(four_kt * series ** 2 / shunt * band)


def test_divider_ranks_series_resistor_first(tmp_path):
    found, shares = divider_shares(tmp_path)
    series_uv, shunt_uv = expected_uv(found)
    ranked = noise.ranked(shares)
    assert [device for device, _, _ in ranked] == ["n.xseries.nr1", "n.xshunt.nr1"]
    assert ranked[0][1] == pytest.approx(series_uv, rel=0.02)
    assert ranked[1][1] == pytest.approx(shunt_uv, rel=0.02)
    assert noise.check_sum(shares, found["input_noise_uvrms"]) == pytest.approx(found["input_noise_uvrms"], rel=1e-3)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_ranking_does_not_follow_the_listing(order):
    values = {"a": (3.0, 0.1), "b": (7.0, 0.5)}
    ranked = noise.ranked({name: values[name] for name in order})
    assert [device for device, _, _ in ranked] == ["b", "a"]


def test_missing_spectra_fail(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        noise.read_raw(tmp_path / "noise_spectra.raw")


def test_devices_that_miss_the_total_fail():
    shares = {"a": (3.0, 0.0), "b": (4.0, 0.0)}
    assert noise.check_sum(shares, 5.0) == pytest.approx(5.0)
    with pytest.raises(spice.SimulationError):
        noise.check_sum(shares, 10.0)
    with pytest.raises(spice.SimulationError):
        noise.check_sum(shares, 0.0)
