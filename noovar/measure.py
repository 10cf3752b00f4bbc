"""Period and mean code of a ring phase from a sampled waveform."""

import math

SAMPLE_PERIOD = 2e-9
TRANSITIONS = 30
COUNT_CYCLES = 512


class MeasureError(ValueError):
    pass


def crossings(times, values, threshold, rising=True):
    """Times where values cross threshold in one direction, linearly interpolated."""
    if len(times) != len(values):
        raise MeasureError(f"{len(times)} times against {len(values)} values")
    found = []
    for i in range(1, len(times)):
        before, after = values[i - 1], values[i]
        if any(math.isnan(x) for x in (before, after, times[i - 1], times[i])):
            raise MeasureError(f"waveform holds NaN near t = {times[i]}")
        if times[i] <= times[i - 1]:
            raise MeasureError(f"time does not increase at sample {i}")
        if rising and before < threshold <= after or not rising and before > threshold >= after:
            fraction = (threshold - before) / (after - before)
            found.append(times[i - 1] + fraction * (times[i] - times[i - 1]))
    return found


def period(times, values, threshold, start=0.0, rising=True, minimum_periods=2):
    """Mean period over the whole periods between the first and last crossing after start."""
    edges = [t for t in crossings(times, values, threshold, rising) if t >= start]
    if len(edges) < minimum_periods + 1:
        raise MeasureError(f"{len(edges)} crossings of {threshold} V after {start} s, need {minimum_periods + 1}")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def mean_code(period_s, sample_period=SAMPLE_PERIOD, cycles=COUNT_CYCLES):
    """The mean code that a count of stage flips over cycles samples reads."""
    if not period_s > 0 or math.isinf(period_s):
        raise MeasureError(f"no mean code for a period of {period_s} s")
    return math.floor(cycles * TRANSITIONS * sample_period / period_s) / cycles


def read_columns(path, columns=2):
    """The first columns of a wrdata file, as lists."""
    data = [[] for _ in range(columns)]
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if len(words) < columns:
                raise MeasureError(f"{path}: short line {line.strip()!r}")
            for k in range(columns):
                data[k].append(float(words[k]))
    if not data[0]:
        raise MeasureError(f"{path} holds no samples")
    return data
