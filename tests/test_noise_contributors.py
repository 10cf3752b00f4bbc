import math
import re
from pathlib import Path

import pytest

from noovar import spice
from test_noise_known import BOLTZMANN, CASES, network_deck

CONTRIBUTOR = re.compile(r"(?m)^contributor (\d+) (\S+) (\S+) uV")


def ranking(folder, names):
    deck = network_deck(CASES / "noise_divider.sp", [f"set contributors = ( {' '.join(names)} )"])
    log, _ = spice.run(deck, folder, "noise")
    return log, spice.values(log), CONTRIBUTOR.findall(log)


def expected_uv(found):
    total = 1 / found["divider_current"]
    shunt = total * found["divider_gain"]
    series = total - shunt
    band = 8e6 - 1e3
    four_kt = 4 * BOLTZMANN * 300.15
    # input-referred: the series resistor's own 4kT Rs, the shunt's 4kT Rp scaled by (Rs / Rp) squared
    return 1e6 * math.sqrt(four_kt * series * band), 1e6 * math.sqrt(four_kt * series ** 2 / shunt * band)


@pytest.mark.parametrize("names", [["n.xseries.nr1", "n.xshunt.nr1"], ["n.xshunt.nr1", "n.xseries.nr1"]])
def test_divider_ranks_series_resistor_first(tmp_path, names):
    _, found, ranked = ranking(tmp_path, names)
    series_uv, shunt_uv = expected_uv(found)
    assert [name for _, name, _ in ranked] == ["n.xseries.nr1", "n.xshunt.nr1"]
    assert [int(rank) for rank, _, _ in ranked] == [1, 2]
    assert float(ranked[0][2]) == pytest.approx(series_uv, rel=0.02)
    assert float(ranked[1][2]) == pytest.approx(shunt_uv, rel=0.02)


def test_missing_device_gives_no_figure(tmp_path):
    # ngspice's own error stops the run here; inside signoff the deck refuses the figure as well
    try:
        log, found, _ = ranking(tmp_path, ["n.xseries.nr1", "n.xnothere.nr1"])
    except spice.SimulationError:
        return
    assert "input_noise_uvrms" not in found
    assert "no noise spectrum for n.xnothere.nr1" in log
