import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from noovar.codes import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sine", ROOT / "benches" / "sine.py")
sine = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sine)


def record(second=0.0):
    n = np.arange(512)
    wave = 7.5 + 3.5 * np.sin(2 * math.pi * 3 * n / 512) + second * np.cos(2 * math.pi * 6 * n / 512)
    return np.round(wave * 64) / 64


def test_known_record():
    found = sine.figures(record(second=3.5 * 10 ** (-42 / 20)))
    assert found["hd2_dbc"] == pytest.approx(-42, abs=0.5)
    assert found["sndr_db"] == pytest.approx(42, abs=1)
    assert found["mean_code"] == pytest.approx(7.5, abs=0.01)


def test_range_and_mean_of_whole_codes():
    codes = np.round(record() + 0.3)
    found = sine.figures(codes)
    assert (found["code_min"], found["code_max"]) == (4, 11)
    assert found["mean_code"] == pytest.approx(float(np.mean(codes)))
    assert found["sndr_db"] < 40


def test_tone_is_coherent_on_the_record():
    frequency = sine.SIGNAL_BIN / (sine.RECORD * sine.TS)
    assert frequency == pytest.approx(3 * 500e6 / 512)
    assert sine.AMPLITUDE == pytest.approx(0.177, abs=0.001)
    assert "sin(0 0.176986 2929687.5 0)" in sine.input_source(frequency)


def test_garbled_record_fails():
    broken = record()
    broken[5] = float("nan")
    with pytest.raises(MeasurementError):
        sine.figures(broken)
    with pytest.raises(MeasurementError):
        sine.figures(record()[:40])
    out_of_range = record()
    out_of_range[0] = 16
    with pytest.raises(MeasurementError):
        sine.figures(out_of_range)
