import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("cpu_time", Path(__file__).resolve().parents[1] / "benches" / "cpu_time.py")
cpu_time = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_time)


def test_reads_last_total():
    text = "Total analysis time (seconds) = 1.5\nother\nTotal analysis time (seconds) = 12.25\n"
    assert cpu_time.analysis_seconds(text) == 12.25


def test_missing_line_fails():
    with pytest.raises(ValueError):
        cpu_time.analysis_seconds("Total elapsed time (seconds) = 3\n")


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        cpu_time.analysis_seconds("Total analysis time (seconds) = fast\n")


def test_transient_operating_point_is_seen():
    text = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    assert cpu_time.operating_point_fallback(text)


def test_direct_operating_point_passes():
    assert not cpu_time.operating_point_fallback("Note: Starting dynamic gmin stepping\nTotal analysis time (seconds) = 2\n")


def test_fallback_run_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("Note: Transient op started\nTotal analysis time (seconds) = 2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cpu_time.main() == 1
    assert "cpu_s" not in capsys.readouterr().out


def test_clean_run_prints_cpu(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 2.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cpu_time.main() == 0
    assert "cpu_s = 2.50" in capsys.readouterr().out
