import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import loop

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "scripts" / "datasheet_plots.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

EXTRACTED = "* The cells of bench model\n* noovar_vco, extracted by Magic\n.subckt noovar_vco ictl rst_n\n.ends\n"
TUNING = "tuning_points: 0.43662:0.7705 0.47434:2.0940 0.52721:4.3278 0.60000:7.5329 0.68000:10.8662\n"


def codes(noise=0.05, seed=3):
    """A record of the model bench's length with its tone and white noise."""
    bench = datasheet.model_bench()
    n = np.arange(bench.RECORD)
    generator = np.random.default_rng(seed)
    wave = 7.5 + 3.5 * np.sin(2 * np.pi * bench.CYCLES * n / bench.RECORD)
    return np.round(wave + generator.normal(0, noise, len(n)))


def model_run(spec, name, record=None, tuning=TUNING, sndr=None, log=None):
    folder = spec / "model" / name
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    if record is not None:
        np.savetxt(folder / "model_codes.txt", record, fmt="%d")
        bench = datasheet.model_bench()
        sndr = loop.spectrum_figures(record, bench.CYCLES, bench.BAND_BINS)["sndr_db"]
    text = log if log is not None else (f"trim_code = 13\n{tuning}f0_mhz = 125.548\nsndr_db = {sndr:.2f}\n"
                                        f"sndr_data_db = 70.00\nsndr_without_noise_db = 71.00\n")
    (folder / "command.log").write_text(text)
    return folder


def dc_run(spec, corner, vin, mean, nominal=None):
    folder = spec / "dc_codes" / f"{corner}_vin_{vin}"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    nominal = 7.5 - 20 * (vin - 0.6) if nominal is None else nominal
    (folder / "command.log").write_text(f"trim_code = 13\nmean_code = {mean:.4f}\ncode_span = 2\n"
                                        f"model_code = {mean:.4f}\nnominal_code = {nominal:.4f}\n")
    return folder


def test_known_log():
    text = "trim_code = 13\n" + TUNING + "kvco_mhz_per_v = 689.85\nsndr_db = -1.5e1\n"
    assert datasheet.figure(text, "kvco_mhz_per_v", "log") == 689.85
    assert datasheet.figure(text, "sndr_db", "log") == -15.0
    points = datasheet.tuning_points(text, "log")
    assert points[0] == (0.43662, 0.7705) and points[-1] == (0.68, 10.8662) and len(points) == 5
    assert datasheet.tuning_points("trim_code = 13\n", "log") is None


def test_missing_or_garbled_line_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figure("sndr_data_db = 40.00\n", "sndr_db", "log")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figure("sndr_db = 40.00\nsndr_db = 41.00\n", "sndr_db", "log")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.tuning_points("tuning_points: 0.4:1.0 0.5:x 0.6:7.5\n", "log")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.tuning_points("tuning_points: 0.4:1.0\n", "log")


@pytest.mark.parametrize("order", [("typical", "fast_hot"), ("fast_hot", "typical")])
def test_worst_corner_is_picked_in_both_orders(tmp_path, order):
    worse, better = order
    model_run(tmp_path, worse, codes(noise=0.2))
    model_run(tmp_path, better, codes(noise=0.02))
    found = datasheet.worst_model_run([tmp_path])
    assert found["run"] == worse
    assert list(found["others"]) == [better] and found["others"][better] > found["sndr_db"] + 3


def test_failed_run_is_named_and_a_silent_one_fails(tmp_path):
    model_run(tmp_path, "typical", codes())
    model_run(tmp_path, "slow_cold", log="trim_code = 24\nnoovar.tuning.TuningError: the sweep stops at 12.96\n")
    found = datasheet.worst_model_run([tmp_path])
    assert found["run"] == "typical" and "TuningError" in found["failed"]["slow_cold"]
    curves, without = datasheet.tuning_curves([tmp_path])
    assert list(curves) == ["typical"] and without == ["slow_cold"] and curves["typical"][1] == "extracted VCO"

    model_run(tmp_path, "fast_hot", log="trim_code = 7\n")
    with pytest.raises(datasheet.DatasheetError, match="fast_hot"):
        datasheet.worst_model_run([tmp_path])


def test_missing_folder_or_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst_model_run([tmp_path / "absent"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst_model_run([tmp_path])
    folder = model_run(tmp_path, "typical", codes())
    (folder / "model_codes.txt").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst_model_run([tmp_path])
    (folder / "cells.spice").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.tuning_curves([tmp_path])


def test_dc_transfer_reads_corner_and_input(tmp_path):
    dc_run(tmp_path, "typical", 0.4, 11.48)
    dc_run(tmp_path, "typical", 0.82, 3.08)
    dc_run(tmp_path, "slow_cold", 0.55, 8.9)
    points, failed, netlists = datasheet.dc_transfer([tmp_path])
    assert points["typical"] == [(0.4, 11.48, 11.5), (0.82, 3.08, 3.1)]
    assert points["slow_cold"] == [(0.55, 8.9, 8.5)]
    assert failed == {} and netlists == {"extracted VCO"}


def test_dc_transfer_with_a_wrong_nominal_or_name_fails(tmp_path):
    dc_run(tmp_path, "typical", 0.4, 11.48, nominal=3.5)
    with pytest.raises(datasheet.DatasheetError, match="nominal"):
        datasheet.dc_transfer([tmp_path])
    other = tmp_path / "other"
    folder = dc_run(other, "typical", 0.4, 11.48)
    folder.rename(folder.with_name("typical_0.4"))
    with pytest.raises(datasheet.DatasheetError, match="CORNER_vin_V"):
        datasheet.dc_transfer([other])


def test_codes_that_are_not_the_logged_run_fail(tmp_path):
    folder = model_run(tmp_path, "typical", codes())
    np.savetxt(folder / "model_codes.txt", codes(noise=0.3), fmt="%d")
    with pytest.raises(datasheet.DatasheetError, match="gives"):
        datasheet.plot_spectrum(datasheet.worst_model_run([tmp_path]), "test", tmp_path / "spectrum.png")


def test_plots_are_written_small(tmp_path):
    spec = tmp_path / "spec"
    model_run(spec, "typical", codes())
    dc_run(spec, "typical", 0.55, 8.52)
    datasheet.main([str(spec), "--out", str(tmp_path / "plots"), "--run", "test folder"])
    for name in ("model_spectrum.png", "tuning.png", "dc_transfer.png"):
        size = (tmp_path / "plots" / name).stat().st_size
        assert 10e3 < size < 200e3
