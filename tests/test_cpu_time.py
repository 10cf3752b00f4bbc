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
