import numpy as np
import pytest

from noovar import blocks, edges, spice


def test_rotating_flips_hold_the_code():
    for code in (0, 4, 11, 15):
        rows = np.array(blocks.rotating_flips(code, 7, start=3))
        assert list(rows.sum(axis=1)) == [code] * 7


def test_rotation_advances_by_the_code():
    rows = blocks.rotating_flips(4, 2)
    assert rows[0][:4] == [1, 1, 1, 1] and rows[1][4:8] == [1, 1, 1, 1]


def test_pattern_counts():
    counts = blocks.line_pattern().sum(axis=1)
    expected = [0] * blocks.RESET_SAMPLES + [4] * blocks.LINE_SAMPLES + [11] * blocks.LINE_SAMPLES
    assert list(counts) == expected


def test_windows_cover_only_their_code():
    windows = blocks.stretch_windows(7e-9)
    assert windows[0] == pytest.approx((7e-9 + 3 * edges.TS, 7e-9 + 8 * edges.TS))
    assert windows[1] == pytest.approx((7e-9 + 9 * edges.TS, 7e-9 + 14 * edges.TS))


def test_line_from_known_currents():
    slope, intercept = blocks.line_from_means([4 * 10e-6 - 80e-6, 11 * 10e-6 - 80e-6])
    assert slope == pytest.approx(10e-6) and intercept == pytest.approx(-80e-6)


def test_falling_line_fails():
    with pytest.raises(spice.SimulationError):
        blocks.line_from_means([30e-6, -40e-6])
