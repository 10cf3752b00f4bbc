import math

import pytest

from noovar import spice
from test_noise_contributors import expected_uv
from test_noise_known import CASES, network_deck


def share(folder, names):
    deck = network_deck(CASES / "noise_divider.sp", [f"set ota_devices = ( {' '.join(names)} )"])
    log, _ = spice.run(deck, folder, "noise")
    return log, spice.values(log)


@pytest.mark.parametrize("names, parts", [
    (["n.xseries.nr1"], (1, 0)),
    (["n.xshunt.nr1"], (0, 1)),
    (["n.xshunt.nr1", "n.xseries.nr1"], (1, 1)),
])
def test_share_sums_its_devices_in_power(tmp_path, names, parts):
    _, found = share(tmp_path, names)
    series_uv, shunt_uv = expected_uv(found)
    assert series_uv > 1.5 * shunt_uv
    expected = math.sqrt(parts[0] * series_uv ** 2 + parts[1] * shunt_uv ** 2)
    assert found["ota_noise_uvrms"] == pytest.approx(expected, rel=0.02)


def test_whole_network_as_the_share_equals_the_total(tmp_path):
    _, found = share(tmp_path, ["n.xseries.nr1", "n.xshunt.nr1"])
    assert found["ota_noise_uvrms"] == pytest.approx(found["input_noise_uvrms"], rel=0.01)


def test_missing_device_gives_no_share(tmp_path):
    # ngspice's own error stops the run here; inside signoff the deck refuses the figure as well
    try:
        log, found = share(tmp_path, ["n.xseries.nr1", "n.xnothere.nr1"])
    except spice.SimulationError:
        return
    assert "ota_noise_uvrms" not in found
    assert "no noise spectrum for n.xnothere.nr1" in log


def test_no_share_without_its_devices(tmp_path):
    log, _ = spice.run(network_deck(CASES / "noise_divider.sp"), tmp_path, "noise")
    assert "ota_noise_uvrms" not in spice.values(log)
