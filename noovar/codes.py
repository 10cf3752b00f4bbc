"""Output codes and mean power from a transient of the whole modulator."""

import math

import numpy as np


class MeasurementError(ValueError):
    pass


def _check(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasurementError("the record holds fewer than two time points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasurementError("the record's time axis is garbled")
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasurementError("a signal and the time axis differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasurementError("a signal holds a value that is not a number")
    return time


def sample_codes(time, bits, instants, threshold):
    """The number of bits above threshold at each instant."""
    if len(bits) != 15:
        raise MeasurementError(f"expected 15 bits, got {len(bits)}")
    time = _check(time, *bits)
    instants = np.asarray(instants, dtype=float)
    if len(instants) == 0 or instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError("a sampling instant lies outside the record")
    levels = np.array([np.interp(instants, time, np.asarray(bit, dtype=float)) for bit in bits])
    undecided = np.abs(levels - threshold) < 0.1 * threshold
    if undecided.any():
        where = instants[np.nonzero(undecided.any(axis=0))[0][0]]
        raise MeasurementError(f"a bit sits near the threshold at {where * 1e9:.3f} ns")
    return (levels > threshold).sum(axis=0)


def mean_power(time, voltage, current, start, stop):
    """Mean of voltage times the current that the source delivers, over [start, stop]."""
    return voltage * time_average(time, current, start, stop)


def time_average(time, signal, start, stop):
    """Mean of a signal over [start, stop], from its points and straight lines between them."""
    current = signal
    time = _check(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("the averaging window lies outside the record")
    inside = (time >= start) & (time <= stop)
    current = np.asarray(current, dtype=float)
    grid = np.concatenate(([start], time[inside], [stop]))
    ends = np.interp([start, stop], time, current)
    values = np.concatenate(([ends[0]], current[inside], [ends[1]]))
    area = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))
    result = area / (stop - start)
    if not math.isfinite(result):
        raise MeasurementError("the mean is not a number")
    return result
