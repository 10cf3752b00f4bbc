import math

import numpy as np
import pytest

from noovar import settling
from noovar.codes import MeasurementError


def ring(radius, period, count=40, amplitude=0.1, offset=0.6):
    n = np.arange(count)
    return offset + amplitude * radius ** n * np.cos(2 * math.pi * n / period)


def test_ring_down_radius_and_period():
    radius, period = settling.pole_radius(ring(0.95, 8.5))
    assert radius == pytest.approx(0.95, abs=0.01)
    assert period == pytest.approx(8.5, rel=0.03)


def test_fast_ring_down_is_told_from_slow():
    fast, _ = settling.pole_radius(ring(0.6, 5))
    slow, _ = settling.pole_radius(ring(0.9, 5))
    assert fast == pytest.approx(0.6, abs=0.02)
    assert slow == pytest.approx(0.9, abs=0.02)


def test_driven_recursion_gives_its_poles():
    generator = np.random.default_rng(7)
    radius, angle = 0.7, 2 * math.pi / 6
    a1, a2 = 2 * radius * math.cos(angle), -radius ** 2
    x = np.zeros(4000)
    noise = generator.normal(size=4000)
    for n in range(2, 4000):
        x[n] = a1 * x[n - 1] + a2 * x[n - 2] + noise[n]
    found, period = settling.pole_radius(x)
    assert found == pytest.approx(0.7, abs=0.05)
    assert period == pytest.approx(6, rel=0.1)


def test_constant_or_short_record_fails():
    with pytest.raises(MeasurementError):
        settling.pole_radius(np.full(20, 0.6))
    with pytest.raises(MeasurementError):
        settling.pole_radius([0.6, 0.7, 0.5])
    with pytest.raises(MeasurementError):
        settling.pole_radius([0.6] * 10 + [float("nan")])


def test_settling_counts_samples_outside_the_measured_band():
    means = [0.9, 0.8, 0.7, 0.62, 0.6, 0.61, 0.59, 0.6, 0.61, 0.6]
    assert settling.settle_samples(means, measured_from=4) == 4


def test_settling_sees_a_late_excursion_on_either_side():
    low = [0.6, 0.61, 0.59, 0.6, 0.2, 0.6, 0.61, 0.59, 0.6, 0.6]
    high = [0.6, 0.61, 0.59, 0.6, 1.0, 0.6, 0.61, 0.59, 0.6, 0.6]
    assert settling.settle_samples(low, measured_from=6) == 5
    assert settling.settle_samples(high, measured_from=6) == 5


def test_settled_from_the_start():
    assert settling.settle_samples([0.6, 0.61, 0.59, 0.6, 0.61], measured_from=1) == 0


def test_settling_with_no_measured_samples_fails():
    with pytest.raises(MeasurementError):
        settling.settle_samples([0.6, 0.7], measured_from=2)


def test_sample_means_and_value_at():
    time = np.linspace(0, 4e-9, 401)
    signal = np.where(time < 2e-9, 0.5, 0.7)
    means = settling.sample_means(time, signal, [0, 2e-9, 4e-9])
    assert means == pytest.approx([0.5, 0.7], abs=0.002)
    assert settling.value_at(time, signal, 1e-9) == pytest.approx(0.5)
    assert settling.value_at(time, signal, 3e-9) == pytest.approx(0.7)
    with pytest.raises(MeasurementError):
        settling.value_at(time, signal, 5e-9)
    with pytest.raises(MeasurementError):
        settling.sample_means(time, signal, [2e-9, 1e-9])


def test_first_rise_finds_the_rising_edge_after_the_instant():
    time = np.linspace(0, 10e-9, 1001)
    signal = np.where((time > 2e-9) & (time < 4e-9), 1.2, 0.0) + np.where(time > 6.05e-9, 1.2, 0.0)
    assert settling.first_rise(time, signal, 0.6, 0) == pytest.approx(2e-9, abs=1e-11)
    assert settling.first_rise(time, signal, 0.6, 3e-9) == pytest.approx(6.05e-9, abs=1e-11)


def test_first_rise_ignores_falling_edges():
    time = np.linspace(0, 10e-9, 1001)
    signal = np.where(time < 5e-9, 1.2, 0.0)
    with pytest.raises(MeasurementError):
        settling.first_rise(time, signal, 0.6, 0)
    with pytest.raises(MeasurementError):
        settling.first_rise(time[:5], signal, 0.6, 0)
