import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

KNOWN = """\
ota_loop slow_hot temp=105: bias_ota_ua=20.091, ota_gain_db=39.864, phase_margin_deg=72.287, cpu_s=4.99
ota_loop slow_hot: bias_ota_ua=20.091, ota_gain_db=39.864, phase_margin_deg=61.5, cpu_s=4.66
row ota_phase_margin, met on the schematic: 72.2874 deg (at least 55) at slow_hot temp=105
row ota_stability, met on the schematic: 61.5 deg (at least 55) at slow_hot
Not a sign-off. Schematic of noovar_bias, noovar_rc, noovar_ota and 2 more; runs in build/crossings/ota_loop/slow_hot/spec
"""


def figures(result):
    return dict(result.figures)


def test_known_log_gives_its_figures():
    points, rows = crossings.parse_output(KNOWN, "ota_loop")
    assert [point.where for point in points] == ["slow_hot temp=105", "slow_hot"]
    assert figures(points[0])["phase_margin_deg"] == "72.287"
    assert figures(points[1])["phase_margin_deg"] == "61.5"
    assert all(point.crossing == "slow_hot" and not point.fault for point in points)
    assert rows[1].startswith("ota_stability, met")


def test_another_bench_is_not_read():
    with pytest.raises(ValueError):
        crossings.parse_output(KNOWN, "noise")


def test_fault_carries_last_error_of_its_log(tmp_path, monkeypatch):
    log = tmp_path / "run.log"
    log.write_text("Error: gmin stepping failed\nsome line\nError: Timestep too small; time = 1.3e-07\ndone\n")
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    points, _ = crossings.parse_output("dc_codes slow_hot vin=0.55: ngspice: simulation interrupted; see run.log\n", "dc_codes")
    assert points[0].fault.startswith("ngspice: simulation interrupted")
    assert "Timestep too small" in points[0].fault
    assert not points[0].figures


def test_bench_that_printed_nothing_fails():
    points, _ = crossings.parse_output("noise fast_cold: no line 'name = number' was printed\n", "noise")
    assert points[0].fault and not points[0].figures


def test_left_out_figures_are_counted():
    points, _ = crossings.parse_output("model typical: a=1, b=2 and 3 more\n", "model")
    assert figures(points[0]) == {"a": "1", "b": "2", "more": "3 figures left out of signoff's summary"}


@pytest.mark.parametrize("text", ["", "Traceback (most recent call last):\nKeyError: 'corner'\n", "ota_loop slow_hot 72.3\n"])
def test_garbled_log_is_a_failed_run(tmp_path, text):
    log = tmp_path / "slow_hot.log"
    log.write_text(text)
    results, rows = crossings.read_run("ota_loop", "slow_hot", log, tmp_path / "out", 1)
    assert len(results) == 1 and results[0].fault.startswith("exit 1")
    assert not results[0].figures and not rows


def test_missing_log_is_a_failed_run(tmp_path):
    results, _ = crossings.read_run("noise", "fast_cold", tmp_path / "absent.log", tmp_path / "out", None)
    assert results[0].fault and results[0].crossing == "fast_cold"


def test_failed_run_is_written_as_failed():
    failed = crossings.Result("noise", "fast_cold", "fast_cold", fault="ngspice: singular matrix")
    passed = crossings.Result("noise", "slow_hot", "slow_hot", figures=[("input_noise_uvrms", "91.2")], netlist="extracted VCO")
    for order in ([failed, passed], [passed, failed]):
        text = crossings.table(order, [], [("noise", "fast_cold", 9.0, 9.5)], [], ["noise"], 2, 10.0, "abc1234")
        lines = [line for line in text.splitlines() if line.startswith("noise ")]
        assert any("fast_cold" in line and "FAILED: ngspice: singular matrix" in line for line in lines)
        assert any("slow_hot" in line and "extracted VCO" in line and line.endswith("91.2") for line in lines)


def test_netlist_names_the_vco(tmp_path):
    extracted, schematic, none = (tmp_path / name for name in ("extracted", "schematic", "none"))
    for folder in (extracted, schematic, none):
        folder.mkdir()
    (extracted / "cells.spice").write_text("* The cells of bench x\n* noovar_vco, extracted by Magic\n.subckt noovar_vco ictl\n")
    (schematic / "cells.spice").write_text("* The cells of bench x\n.subckt noovar_vco ictl rst_n\n")
    (none / "cells.spice").write_text("* The cells of bench x\n.subckt noovar_ota inm inp\n")
    assert crossings.netlist_of(extracted) == "extracted VCO"
    assert crossings.netlist_of(schematic) == "schematic VCO"
    assert crossings.netlist_of(none) == "no VCO"
    assert crossings.netlist_of(tmp_path / "absent") == "unknown"


def test_crossings_stay_out_of_ci():
    names, corners = crossings.configuration(crossings.CONFIG)
    assert not crossings.CONFIG.startswith("signoff/")
    assert {"ota_loop", "noise", "vco_startup", "dc_codes"} <= set(names)
    assert {(corner["process"], corner["vdd"], corner["temp"], corner["res"]) for corner in corners} == {
        ("ss", 1.14, 105, "wcs"), ("ff", 1.14, 105, "bcs"), ("ff", 1.26, -40, "bcs"),
        ("ss", 1.14, -40, "bcs"), ("ff", 1.26, 105, "wcs")}
