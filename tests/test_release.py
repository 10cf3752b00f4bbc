import importlib.util
from pathlib import Path

import numpy as np
import pytest

from noovar.codes import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("release", ROOT / "benches" / "release.py")
release = importlib.util.module_from_spec(spec)
spec.loader.exec_module(release)


def ring_rows(transitions, edge=0):
    """Flipped stages of each sample of a 15-stage ring whose edge makes the given number of transitions."""
    rows = []
    for count in transitions:
        if count <= 15:
            flipped = {(edge + k) % 15 for k in range(count)}
        else:
            flipped = {(edge + k) % 15 for k in range(count - 15, 15)}
        rows.append([1 if k in flipped else 0 for k in range(15)])
        edge = (edge + count) % 15
    return rows


def test_rows_read_as_the_folded_codes():
    rows = ring_rows([7, 17, 23, 12], edge=4)
    assert [sum(row) for row in rows] == [7, 13, 7, 12]


def test_no_fold_below_fifteen():
    flags = release.fold_flags(ring_rows([7, 9, 6, 11, 8, 4, 13, 2], edge=3))
    assert flags == [False] * 8


def test_every_sample_past_the_fold_is_seen():
    flags = release.fold_flags(ring_rows([17, 16, 17, 17, 18, 16, 17], edge=9))
    assert flags == [True] * 7


def test_fold_found_after_normal_samples_and_before_them():
    assert release.fold_flags(ring_rows([9, 12, 14, 17, 16, 17])) == [False, False, False, True, True, True]
    assert release.fold_flags(ring_rows([17, 16, 17, 14, 12, 9])) == [True, True, True, False, False, False]


def test_counts_that_fit_both_readings_wait_for_a_later_sample():
    assert release.fold_flags(ring_rows([7, 8, 7, 8, 9])) == [False] * 5
    assert release.fold_flags(ring_rows([22, 23, 22, 23, 21])) == [True] * 5
    assert release.fold_flags(ring_rows([7, 8, 7, 8])) == [None] * 4


def test_split_sample_restarts_the_reading():
    rows = [[k % 2 for k in range(15)]] + ring_rows([9, 11, 10])
    assert release.fold_flags(rows) == [None, False, False, False]


def test_latched_needs_its_last_samples_past_the_fold():
    assert release.latched([False] * 10 + [True] * 4)
    assert not release.latched([True] * 10 + [False] + [True] * 3)
    assert not release.latched([True] * 10 + [None] * 4)
    with pytest.raises(MeasurementError):
        release.latched([True] * 3)


def test_garbled_sample_fails():
    with pytest.raises(MeasurementError):
        release.fold_flags([[0, 1, 2] + [0] * 12])
    with pytest.raises(MeasurementError):
        release.fold_flags([[1] * 14])


def test_steps_land_in_the_middle_of_their_samples():
    edges = 20.5e-9 + 2e-9 * np.arange(1, 49)
    line = release.input_source(edges)
    words = line.split("pwl(")[1].rstrip(")").split()
    points = [(float(t), float(v)) for t, v in zip(words[::2], words[1::2])]
    up, down = edges[release.SEGMENT] + 1e-9, edges[2 * release.SEGMENT] + 1e-9
    assert points[2] == pytest.approx((up, release.LOW)) and points[3] == pytest.approx((up + 1e-10, release.HIGH))
    assert points[4] == pytest.approx((down, release.HIGH)) and points[5] == pytest.approx((down + 1e-10, release.LOW))
