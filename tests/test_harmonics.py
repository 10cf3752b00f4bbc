import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from noovar import harmonics  # noqa: E402
from noovar.codes import MeasurementError  # noqa: E402


def sine_codes(amplitude=3.5, length=512, cycles=3, second=0.0):
    angle = 2 * np.pi * cycles * np.arange(length) / length
    return 7.5 + amplitude * np.cos(angle) + second * np.cos(2 * angle)


def test_double_flips_of_arcs():
    assert list(harmonics.double_flips([10, 9, 4, 12], previous=8)) == [3, 4, 0, 1]


def test_second_harmonic_size_and_sign():
    found = harmonics.second_harmonic(sine_codes(second=-0.035), 3, 512)
    assert found["hd2_dbc"] == pytest.approx(20 * np.log10(0.035 / 3.5), abs=0.01)
    assert found["phase_deg"] == pytest.approx(180, abs=0.5)
    assert harmonics.second_harmonic(sine_codes(second=0.035), 3, 512)["phase_deg"] % 360 == pytest.approx(0, abs=0.5)


def test_error_that_a_loop_balances_shows_with_the_opposite_sign():
    codes = sine_codes()
    error = 0.01 * (codes - 7.5) ** 2
    found = harmonics.second_harmonic(codes, 3, 512, error=error)
    assert found["hd2_dbc"] == pytest.approx(20 * np.log10(0.01 * 3.5 / 2), abs=0.01)
    assert found["phase_deg"] == pytest.approx(180, abs=0.5)


def test_fit_finds_double_flip_charge():
    generator = np.random.default_rng(3)
    codes = generator.integers(2, 14, 200)
    before = np.concatenate([[7], codes[:-1]])
    charges = 1e-15 * (0.5 + 6 * codes + 14 * before + 0.3 * harmonics.double_flips(codes, 7))
    found = harmonics.fit_sequence(codes, charges, previous=7)
    assert found["double"] == pytest.approx(0.3e-15, rel=1e-6)
    assert found["code"] + found["previous"] == pytest.approx(20e-15, rel=1e-6)
    error = harmonics.charge_error_lsb(codes, charges, previous=7)
    double = harmonics.double_flips(codes, 7)
    matrix = np.column_stack([np.ones(len(codes)), codes, before])
    left = double - matrix @ np.linalg.lstsq(matrix, double, rcond=None)[0]
    expected = 0.3 / 20 * left
    assert error == pytest.approx(expected, abs=0.05 * np.max(np.abs(expected)))


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(MeasurementError):
        harmonics.fit_sequence([1, 2, 3], [1.0, np.nan, 2.0])
    with pytest.raises(MeasurementError):
        harmonics.fit_sequence(np.full(20, 7), np.ones(20))
    with pytest.raises(MeasurementError):
        harmonics.second_harmonic(np.full(100, 7.0), 3, 512)
    record = tmp_path / "sine.txt"
    record.write_text("settling codes: 1 2 3\n")
    with pytest.raises(MeasurementError, match="recorded"):
        harmonics.read_record(record)
    with pytest.raises(FileNotFoundError):
        harmonics.read_record(tmp_path / "missing.txt")


def test_recorded_sine_reads_its_own_figure():
    path = Path(__file__).resolve().parents[1] / "doc" / "runs" / "sine_typical.txt"
    settling, recorded = harmonics.read_record(path)
    assert len(settling) == 110 and len(recorded) == 512
    # the fit and the record's own hann-window figure agree within the window's leakage
    printed = float(re.search(r"(?m)^hd2_dbc = (\S+)$", path.read_text()).group(1))
    assert harmonics.second_harmonic(recorded, 3, 512)["hd2_dbc"] == pytest.approx(printed, abs=0.3)
