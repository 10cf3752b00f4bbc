import numpy as np
import pytest

from noovar import codes


def staircase(values, period=2e-9, rise=50e-12, vdd=1.2):
    """15 bits that hold code values[n] from n * period on, the first values[n] bits high."""
    time = [0.0]
    for n in range(len(values)):
        time += [n * period + rise, (n + 1) * period]
    time = np.array(time)
    bits = []
    for k in range(15):
        level = [0.0]
        for value in values:
            high = vdd if k < value else 0.0
            level += [high, high]
        bits.append(np.array(level))
    return time, bits


def test_known_codes():
    values = [3, 7, 12, 0, 15, 8]
    time, bits = staircase(values)
    instants = np.arange(len(values)) * 2e-9 + 1.5e-9
    assert list(codes.sample_codes(time, bits, instants, 0.6)) == values


def test_sampling_before_edge_reads_previous_code():
    time, bits = staircase([2, 9])
    assert list(codes.sample_codes(time, bits, [1.9e-9, 3.9e-9], 0.6)) == [2, 9]


def test_instant_outside_record_fails():
    time, bits = staircase([2, 9])
    with pytest.raises(codes.MeasurementError):
        codes.sample_codes(time, bits, [5e-9], 0.6)


def test_missing_bit_fails():
    time, bits = staircase([2, 9])
    with pytest.raises(codes.MeasurementError):
        codes.sample_codes(time, bits[:14], [1e-9], 0.6)


def test_bit_at_threshold_fails():
    time, bits = staircase([2, 9])
    bits[0] = np.full_like(bits[0], 0.6)
    with pytest.raises(codes.MeasurementError):
        codes.sample_codes(time, bits, [1e-9], 0.6)


def test_garbled_value_fails():
    time, bits = staircase([2, 9])
    bits[3][2] = np.nan
    with pytest.raises(codes.MeasurementError):
        codes.sample_codes(time, bits, [1e-9], 0.6)


def test_mean_power_of_known_pulse():
    time = np.array([0, 1e-9, 1e-9, 2e-9, 2e-9, 4e-9])
    current = np.array([1e-3, 1e-3, 3e-3, 3e-3, 1e-3, 1e-3])
    assert codes.mean_power(time, 1.2, current, 0.0, 4e-9) == pytest.approx(1.2 * (1 + 3 + 2) * 1e-3 / 4)
    assert codes.mean_power(time, 1.2, current, 1e-9, 2e-9) == pytest.approx(3.6e-3, rel=1e-6)


def test_power_window_outside_record_fails():
    with pytest.raises(codes.MeasurementError):
        codes.mean_power([0, 1e-9], 1.2, [1e-3, 1e-3], 0.0, 2e-9)
