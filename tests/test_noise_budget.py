import math
import sys
from pathlib import Path

import numpy as np
import pytest

from noovar import noise_budget as budget, spice

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import noise_budget as script  # noqa: E402

BAND = budget.BAND_HZ[1] - budget.BAND_HZ[0]
FOUR_KT = 4 * budget.BOLTZMANN * 300.15

TABLE = """# sg13_lv_nmos, |vds| = 0.6 V, w = 1 um, tt, 27 C
# l_um vgs_v id_ua_per_um gm_over_id_per_v gm_us
0.5 0.300 1.0 20.0 20.0
0.5 0.400 4.0 12.0 48.0
0.5 0.500 16.0 6.0 96.0
"""


def test_white_noise_at_the_input_and_at_vint():
    flat = budget.Line("r", "integrator", FOUR_KT * 1e3, 0)
    assert flat.uv() == pytest.approx(1e6 * math.sqrt(FOUR_KT * 1e3 * BAND), rel=1e-6)
    # the integrator's in-band weighting is about 740 uV per V/sqrt(Hz) at 1.8 pF and 5 kohm
    assert budget.after_weight_per_sqrt_hz() == pytest.approx(739, abs=2)
    doubled = budget.Line("r", "after", 4e-18, 0, cint_f=2 * budget.NOMINAL["cint"])
    assert doubled.uv() == pytest.approx(2 * budget.Line("r", "after", 4e-18, 0).uv(), rel=1e-6)


def test_flicker_weighting():
    flicker = budget.Line("m", "integrator", 0, 1e-12)
    assert flicker.uv() == pytest.approx(1e6 * math.sqrt(1e-12 * math.log(8e6 / 1e3)), rel=1e-6)
    after = budget.Line("m", "after", 0, 1e-12)
    weight = (2 * math.pi * 5e3 * 1.8e-12) ** 2
    assert after.uv() == pytest.approx(1e6 * math.sqrt(weight * 1e-12 * (8e6 ** 2 - 1e3 ** 2) / 2), rel=1e-6)
    assert after.flicker_part() == 1.0


def test_table_interpolates_in_log_density():
    table = budget.GmIdTable(TABLE)
    vgs, gm_id = table.at_density(0.5, 2e-6)
    assert vgs == pytest.approx(0.35, abs=1e-9)
    assert gm_id == pytest.approx(16.0, abs=1e-9)
    assert table.density_at(0.5, 0.45) == pytest.approx(8e-6, rel=1e-9)


def test_table_refuses_what_it_does_not_hold(tmp_path):
    table = budget.GmIdTable(TABLE)
    with pytest.raises(spice.SimulationError):
        table.at_density(0.13, 2e-6)
    with pytest.raises(spice.SimulationError):
        table.at_density(0.5, 40e-6)
    with pytest.raises(spice.SimulationError):
        budget.GmIdTable(TABLE + "0.5 0.600 garbled\n")
    with pytest.raises(spice.SimulationError):
        budget.GmIdTable.read(tmp_path / "gmid_nmos.txt")


def test_degeneration_limits():
    tables = {"nmos": budget.GmIdTable(TABLE)}
    device = budget.Device("nmos", 1, 0.5, 1, 4e-6)
    flicker = {("nmos", 0.5): 1e-22}
    white, _ = budget.degenerated(device, tables, 27, flicker, 0)
    assert white == pytest.approx(FOUR_KT * budget.GAMMA * 48e-6, rel=1e-6)
    # far above 1/gm the resistor's own 4kT/R sets the current noise
    white, flick = budget.degenerated(device, tables, 27, flicker, 1e9)
    assert white == pytest.approx(FOUR_KT / 1e9, rel=0.01)
    assert flick < 1e-6 * budget.flicker_current(device, tables, flicker)
    doubled = budget.Device("nmos", 2, 0.5, 2, 8e-6)
    assert budget.flicker_current(doubled, tables, flicker) == pytest.approx(
        2 * budget.flicker_current(device, tables, flicker), rel=1e-9)


def test_flicker_coefficient_needs_its_spectrum():
    names = ["frequency", "onoise_n.xm.nsg13_lv_nmos", "onoise_n.xm.nsg13_lv_nmos_flicker"]
    values = np.array([[1e3, 2e-9, 1e-9]])
    found = budget.flicker_from_spectra(names, values, "n.xm.nsg13_lv_nmos", gm=1e-4, area_um2=0.5)
    assert found == pytest.approx(1e-18 * 1e3 * 0.5e-12 / 1e-8, rel=1e-9)
    with pytest.raises(spice.SimulationError):
        budget.flicker_from_spectra(names[:2], values[:, :2], "n.xm.nsg13_lv_nmos", gm=1e-4)


def test_shares_and_needs():
    lines = [budget.Line("OTA, input pair and loads", "integrator", 0, 0),
             budget.Line("tuning resistor and switch", "after", (15e-6 / 739) ** 2, 0),
             budget.Line("flip diode and flip", "after", (40e-6 / 739) ** 2, 0),
             budget.Line("ring pmos master", "after", (5e-6 / 739) ** 2, 0)]
    lines[0].white = (25e-6 / 1.02) ** 2 / BAND
    found = script.shares(lines)
    assert found["tuning resistor and switch"] == pytest.approx(15.0, rel=1e-3)
    rest = math.sqrt(25 ** 2 - 15 ** 2) / math.sqrt(2)
    assert found["flip diode and flip"] == pytest.approx(rest, rel=1e-3)
    assert script.need(lines[0], 25.0) == "meets"
    assert script.need(lines[3], rest) == "meets"
    factor = (lines[2].uv() / rest) ** 2
    assert script.need(lines[2], rest).startswith(f"power / {factor:.1f}: current / {factor:.1f}")
