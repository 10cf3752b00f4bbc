import math

import pytest

from noovar import tuning_path

SLOPE_V = 0.04


def write_table(path, lengths=(0.13, 0.5), points=25, rising=True):
    lines = ["# l_um vgs_v id_ua_per_um gm_over_id_per_v gm_us"]
    for length in lengths:
        for k in range(points):
            vgs = 0.05 * k
            current = 1e-3 * math.exp(vgs / SLOPE_V) if rising else 1e-3 * math.exp(-vgs / SLOPE_V)
            lines.append(f"{length:g} {vgs:.3f} {current:.6g} {1 / SLOPE_V:.4g} {current / SLOPE_V:.5g}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_exponential_table_reads_back_exactly(tmp_path):
    table = tuning_path.read_table(write_table(tmp_path / "gmid.txt"))
    density = 1e-3 * math.exp(0.537 / SLOPE_V)
    assert table.vgs(0.13, density) == pytest.approx(0.537, abs=1e-4)
    assert table.density(0.5, 0.537) == pytest.approx(density, rel=1e-3)
    assert table.gmid(0.13, density) == pytest.approx(25.0, rel=1e-6)


def test_twice_the_current_is_one_slope_times_ln2_higher(tmp_path):
    table = tuning_path.read_table(write_table(tmp_path / "gmid.txt"))
    step = table.vgs(0.13, 2.0) - table.vgs(0.13, 1.0)
    assert step == pytest.approx(SLOPE_V * math.log(2), rel=1e-3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(tuning_path.PlanError):
        tuning_path.read_table(tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    path = write_table(tmp_path / "gmid.txt")
    path.write_text(path.read_text() + "0.13 0.9 x 25 1\n")
    with pytest.raises(tuning_path.PlanError):
        tuning_path.read_table(path)


def test_short_line_fails(tmp_path):
    path = write_table(tmp_path / "gmid.txt")
    path.write_text(path.read_text() + "0.13 0.9 25\n")
    with pytest.raises(tuning_path.PlanError):
        tuning_path.read_table(path)


def test_falling_current_fails(tmp_path):
    with pytest.raises(tuning_path.PlanError):
        tuning_path.read_table(write_table(tmp_path / "gmid.txt", rising=False))


def test_density_outside_the_sweep_fails(tmp_path):
    table = tuning_path.read_table(write_table(tmp_path / "gmid.txt"))
    with pytest.raises(tuning_path.PlanError):
        table.vgs(0.13, 1e12)
    with pytest.raises(tuning_path.PlanError):
        table.vgs(0.26, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_tightest_row_in_either_order(order):
    rows = [{"device": "a", "spare": 0.030}, {"device": "b", "spare": -0.022}, {"device": "c", "spare": 0.010}]
    assert tuning_path.tightest(rows[::order])["device"] == "b"


def test_tightest_of_nothing_fails():
    with pytest.raises(tuning_path.PlanError):
        tuning_path.tightest([])


def test_recorded_curve_is_one_at_code_7p5_and_zero_at_zero():
    for corner in tuning_path.RECORDED:
        codes, multiples, centre = tuning_path.recorded_curve(corner)
        assert tuning_path.interpolate(7.5, codes, multiples) == pytest.approx(1.0, abs=1e-9)
        assert tuning_path.interpolate(0.0, codes, multiples) == 0.0
        assert 10 < centre < 25


def test_interpolation_outside_fails():
    with pytest.raises(tuning_path.PlanError):
        tuning_path.interpolate(16.0, [0, 15], [0, 2])


def test_integrator_weight_is_the_plans_740():
    assert tuning_path.weight("typical") == pytest.approx(740, rel=0.03)
    assert tuning_path.weight("slow_cold") > 1.1 * tuning_path.weight("typical")


def test_resistor_noise_known_answer():
    assert tuning_path.thermal("typical", 1e3) == pytest.approx(4.07e-9, rel=0.01)


def test_rss():
    assert tuning_path.rss([3.0, 4.0]) == pytest.approx(5.0)


def all_lengths(tmp_path, name):
    return tuning_path.read_table(write_table(tmp_path / name, lengths=(0.13, 0.26, 0.5, 1.0, 2.0)))


def test_sink_headroom_line_is_vx_less_the_rppd_drop_and_vdsat(tmp_path):
    nmos, pmos = all_lengths(tmp_path, "n.txt"), all_lengths(tmp_path, "p.txt")
    rows = tuning_path.headroom_rows(nmos, pmos)
    sink = next(r for r in rows if r["device"] == "sink finger" and r["code"] == 14.5)
    drop = sink["current"] * 1e-6 * tuning_path.degeneration("slow_cold")
    assert sink["vds"] == pytest.approx(tuning_path.VX - drop, abs=1e-9)
    assert sink["vdsat"] == pytest.approx(2 * SLOPE_V * 0.8, rel=1e-6)
    assert sink["spare"] == pytest.approx(sink["vds"] - sink["vdsat"] - 0.05, abs=1e-12)
    assert tuning_path.tightest(rows)["spare"] <= sink["spare"]


def test_array_noise_is_the_resistors_own(tmp_path):
    nmos, pmos = all_lengths(tmp_path, "n.txt"), all_lengths(tmp_path, "p.txt")
    shares = tuning_path.noise_rows(nmos, pmos)
    ohm = tuning_path.GAP / (tuning_path.FINGERS * tuning_path.centre("typical") * 1e-6)
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * ohm) * tuning_path.weight("typical") * 1e6
    assert shares["typical"]["array R"] == pytest.approx(expected, rel=1e-9)
    assert 3 < expected < 8
