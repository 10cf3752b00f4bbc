import math

import pytest

from noovar import measure


def pulse_train(period, high, edge=0.2e-9, step=0.013e-9, length=60e-9, delay=0.37e-9):
    times, values = [], []
    t = 0.0
    while t < length:
        phase = (t - delay) % period
        if phase < edge:
            value = phase / edge
        elif phase < high:
            value = 1.0
        elif phase < high + edge:
            value = 1.0 - (phase - high) / edge
        else:
            value = 0.0
        times.append(t)
        values.append(1.2 * value)
        t += step
    return times, values


def test_period_of_known_pulse_train():
    times, values = pulse_train(8e-9, 2e-9)
    assert measure.period(times, values, 0.6) == pytest.approx(8.000e-9, abs=1e-12)


def test_period_is_not_half_or_double():
    times, values = pulse_train(8e-9, 2e-9)
    found = measure.period(times, values, 0.6)
    assert 7.99e-9 < found < 8.01e-9


def test_rising_edges_are_taken():
    times, values = pulse_train(8e-9, 2e-9, delay=0.37e-9)
    first = measure.crossings(times, values, 0.6)[0]
    assert first == pytest.approx(0.37e-9 + 0.1e-9, abs=1e-12)
    falling = measure.crossings(times, values, 0.6, rising=False)[0]
    assert falling == pytest.approx(0.37e-9 + 2.1e-9, abs=1e-12)


def test_mean_code_of_known_period():
    assert measure.mean_code(8e-9) == 7.5
    assert measure.mean_code(16e-9) == 3.75
    assert measure.mean_code(8.001e-9) == math.floor(512 * 60 / 8.001) / 512


def test_too_few_crossings_fail():
    times, values = pulse_train(8e-9, 2e-9, length=9e-9)
    with pytest.raises(measure.MeasureError):
        measure.period(times, values, 0.6)


def test_nan_fails():
    times, values = pulse_train(8e-9, 2e-9)
    values[100] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.period(times, values, 0.6)


def test_bad_period_fails():
    for period in (0.0, -1e-9, float("nan"), float("inf")):
        with pytest.raises(measure.MeasureError):
            measure.mean_code(period)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1\n1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path)
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path)
