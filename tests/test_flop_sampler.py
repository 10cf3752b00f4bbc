import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from noovar import codes

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flop_sampler", ROOT / "benches" / "flop_sampler.py")
flop_sampler = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flop_sampler)


def ring_counts(period, start_phase, cycles=512, sample_period=2e-9):
    """Flips that an ideal ring of the given period makes in each sample, from a start phase in flips."""
    flips = start_phase + 30 * sample_period / period * np.arange(cycles + 1)
    return np.diff(np.floor(flips))


def test_counted_and_computed_agree_at_whole_rate():
    read, computed, difference = flop_sampler.compare(ring_counts(8e-9, 0.3), 8e-9)
    assert read == pytest.approx(7.5)
    assert computed == pytest.approx(7.5)
    assert difference == pytest.approx(0)


def test_start_phase_moves_the_count_by_one_at_most():
    differences = {flop_sampler.compare(ring_counts(7.9e-9, phase), 7.9e-9)[2] for phase in (0.0, 0.2, 0.5, 0.9)}
    assert differences == {0.0, 1.0}


def test_period_off_by_two_shows():
    *_, difference = flop_sampler.compare(ring_counts(7.9e-9, 0.1), 2 * 7.9e-9)
    assert difference == pytest.approx(3888 - 1944, abs=1)
    *_, difference = flop_sampler.compare(ring_counts(2 * 7.9e-9, 0.1), 7.9e-9)
    assert difference == pytest.approx(1944 - 3888, abs=1)


def test_garbled_inputs_fail():
    with pytest.raises(codes.MeasurementError):
        flop_sampler.compare(ring_counts(8e-9, 0.3)[:511], 8e-9)
    with pytest.raises(codes.MeasurementError):
        flop_sampler.compare(np.full(512, 16.0), 8e-9)
    with pytest.raises(codes.MeasurementError):
        flop_sampler.compare(ring_counts(8e-9, 0.3), float("nan"))
    with pytest.raises(codes.MeasurementError):
        flop_sampler.compare(ring_counts(8e-9, 0.3), 0.0)


def square_phases(period, stages=15, span=40e-9, step=10e-12, vdd=1.2):
    time = np.arange(0, span, step)
    phases = []
    for k in range(stages):
        angle = 2 * math.pi * (time / period - k / (2 * stages))
        phases.append(np.where(np.sin(angle) > 0, vdd, 0.0))
    return time, phases


def test_window_period_reads_a_known_ring():
    time, phases = square_phases(8e-9)
    assert flop_sampler.window_period(time, phases, 0.6, 1e-9, 39e-9) == pytest.approx(8e-9, rel=2e-3)
    time, phases = square_phases(6.5e-9)
    assert flop_sampler.window_period(time, phases, 0.6, 1e-9, 39e-9) == pytest.approx(6.5e-9, rel=2e-3)


def test_window_too_short_fails():
    time, phases = square_phases(8e-9)
    with pytest.raises(codes.MeasurementError):
        flop_sampler.window_period(time, phases, 0.6, 1e-9, 6e-9)
