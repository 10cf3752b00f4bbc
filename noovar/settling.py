"""How the loop leaves reset: vint at release, the samples it takes to settle, and its pole radius from vint."""

import math

import numpy as np

from noovar.codes import MeasurementError, _check, time_average


def value_at(time, signal, instant):
    """The signal at one instant, interpolated."""
    time = _check(time, signal)
    if not time[0] <= instant <= time[-1]:
        raise MeasurementError(f"{instant * 1e9:.3f} ns lies outside the record")
    return float(np.interp(instant, time, np.asarray(signal, dtype=float)))


def first_rise(time, signal, level, after):
    """The first instant after a given one at which the signal rises through level, interpolated."""
    time = _check(time, signal)
    signal = np.asarray(signal, dtype=float)
    rising = np.nonzero((signal[:-1] < level) & (signal[1:] >= level) & (time[1:] > after))[0]
    if len(rising) == 0:
        raise MeasurementError(f"the signal does not rise through {level} V after {after * 1e9:.3f} ns")
    k = rising[0]
    instant = time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])
    return float(max(instant, after))


def sample_means(time, signal, edges):
    """Mean of the signal over each clock period, from one edge to the next."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise MeasurementError("sample means need at least two increasing clock edges")
    return np.array([time_average(time, signal, start, stop) for start, stop in zip(edges[:-1], edges[1:])])


def settle_samples(means, measured_from, margin=0.1):
    """Samples from the first until the sample means stay inside the measured samples' range, widened by margin of it."""
    means = np.asarray(means, dtype=float)
    if not 0 < measured_from < len(means) - 1 or not np.all(np.isfinite(means)):
        raise MeasurementError("settling needs finite sample means with measured samples after the first")
    measured = means[measured_from:]
    spread = float(measured.max() - measured.min())
    low, high = measured.min() - margin * spread, measured.max() + margin * spread
    outside = np.nonzero((means < low) | (means > high))[0]
    return int(outside[-1] + 1) if len(outside) else 0


def pole_radius(means):
    """Radius and period in samples of the pole pair of a second-order recursion fitted to the sample means.

    x[n] = a1 x[n-1] + a2 x[n-2] by least squares about the mean, whose roots are the loop's dominant poles. A real
    pair gives a period of inf."""
    x = np.asarray(means, dtype=float)
    if x.ndim != 1 or len(x) < 8 or not np.all(np.isfinite(x)):
        raise MeasurementError("a pole fit needs at least eight finite sample means")
    if np.ptp(x) < 1e-9:
        raise MeasurementError("the sample means are constant, so they hold no pole")
    x = x - x.mean()
    rows = np.column_stack([x[1:-1], x[:-2]])
    (a1, a2), *_ = np.linalg.lstsq(rows, x[2:], rcond=None)
    roots = np.roots([1.0, -a1, -a2])
    radius = float(np.max(np.abs(roots)))
    angle = float(np.max(np.abs(np.angle(roots))))
    period = 2 * math.pi / angle if angle > 1e-9 else math.inf
    return radius, period
