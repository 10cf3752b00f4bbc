import numpy as np
import pytest

from noovar import blocks, edges, spice


def test_arcs_hold_the_codes():
    rows, _ = blocks.arcs([3, 9, 0, 15, 7], start=4)
    assert np.array(rows).sum(axis=1).tolist() == [3, 9, 0, 15, 7]


def test_arcs_follow_one_another():
    rows, end = blocks.arcs([4, 4])
    assert rows[0][:4] == [1, 1, 1, 1] and rows[1][4:8] == [1, 1, 1, 1] and end == 8


def test_pattern_starts_with_reset_and_holds_the_line_codes():
    flips = blocks.line_pattern()
    assert flips[:blocks.RESET_SAMPLES].sum() == 0
    assert flips.sum(axis=1).tolist() == blocks.line_codes()


def test_stretch_means_are_near_their_targets():
    low, high = blocks.stretch_means()
    assert low == pytest.approx(blocks.LINE_MEANS[0], abs=0.3)
    assert high == pytest.approx(blocks.LINE_MEANS[1], abs=0.3)


def test_windows_are_half_a_period_late():
    windows = blocks.stretch_windows(7e-9)
    first = blocks.RESET_SAMPLES + blocks.LINE_SKIPPED
    assert windows[0][0] == pytest.approx(7e-9 + (first + 0.5) * edges.TS)
    assert windows[1][1] == pytest.approx(7e-9 + (blocks.RESET_SAMPLES + 2 * blocks.LINE_SAMPLES + 0.5) * edges.TS)


def test_line_from_known_currents():
    codes = [4.4, 10.6]
    currents = [-75e-6 + 10e-6 * code for code in codes]
    assert blocks.line_from_means(currents, codes) == pytest.approx((-75e-6, 10e-6))
    assert blocks.line_from_means(currents[::-1], codes[::-1]) == pytest.approx((-75e-6, 10e-6))


def test_falling_line_fails():
    with pytest.raises(spice.SimulationError):
        blocks.line_from_means([30e-6, -40e-6], [4.5, 10.5])


def test_missing_mean_fails():
    with pytest.raises(spice.SimulationError):
        blocks.line_from_means([30e-6, float("nan")], [4.5, 10.5])
    with pytest.raises(spice.SimulationError):
        blocks.line_from_means([30e-6], [4.5])


def test_currents_move_to_the_target_voltage():
    moved = blocks.at_summing_voltage([10e-6, -20e-6], [0.590, 0.605], 0.598, 0.15e-3)
    assert moved == pytest.approx([10e-6 - 1.2e-6, -20e-6 + 1.05e-6])


def test_spread_of_known_currents():
    currents = [10e-6] * 13 + [10.2e-6, 9.8e-6]
    assert blocks.spread(currents) == pytest.approx(np.std(currents, ddof=1) / 10e-6, rel=1e-9)
    assert blocks.spread(currents[::-1]) == pytest.approx(blocks.spread(currents), rel=1e-12)
    assert blocks.spread([20e-6, 10e-6]) == pytest.approx(np.sqrt(50) / 15, rel=1e-9)


def test_spread_of_garbled_currents_fails():
    with pytest.raises(spice.SimulationError):
        blocks.spread([10e-6, float("nan"), 10e-6])
    with pytest.raises(spice.SimulationError):
        blocks.spread([10e-6, -10e-6, 10e-6])
    with pytest.raises(spice.SimulationError):
        blocks.spread([10e-6])
