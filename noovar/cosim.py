"""Bits and words of a transient in which the decimator runs beside the transistor modulator."""

import numpy as np

from noovar.codes import MeasurementError, _check

UNDECIDED = 0.1


def crossings(time, signal, level, rising=True, after=None):
    """Interpolated instants at which a signal passes through level in one direction."""
    time = _check(time, signal)
    signal = np.asarray(signal, dtype=float)
    if rising:
        found = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    else:
        found = np.nonzero((signal[:-1] > level) & (signal[1:] <= level))[0]
    slope = (signal[found + 1] - signal[found]) / (time[found + 1] - time[found])
    instants = time[found] + (level - signal[found]) / slope
    if after is not None:
        instants = instants[instants > after]
    return instants


def _levels(time, signals, instants):
    instants = np.asarray(instants, dtype=float)
    if len(instants) == 0 or instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError("a sampling instant lies outside the record")
    return np.array([np.interp(instants, time, np.asarray(signal, dtype=float)) for signal in signals])


def sample_rows(time, bits, instants, threshold):
    """(samples, undecided): at each instant the integer whose bit k is bits[k] above threshold, and how many bits lay
    within a tenth of the threshold of it."""
    if len(bits) != 15:
        raise MeasurementError(f"expected 15 bits, got {len(bits)}")
    time = _check(time, *bits)
    levels = _levels(time, bits, instants)
    high = levels > threshold
    undecided = int(np.sum(np.abs(levels - threshold) < UNDECIDED * threshold))
    rows = [int(sum(int(high[k, n]) << k for k in range(15))) for n in range(high.shape[1])]
    return rows, undecided


def valid_words(time, valid, data, threshold, delay):
    """The word on data[11:0] at delay after each rise of valid, with the number of data bits near the threshold."""
    if len(data) != 12:
        raise MeasurementError(f"expected 12 data bits, got {len(data)}")
    time = _check(time, valid, *data)
    rises = crossings(time, valid, threshold) + delay
    rises = rises[rises <= time[-1]]
    if len(rises) == 0:
        return [], 0
    levels = _levels(time, data, rises)
    high = levels > threshold
    undecided = int(np.sum(np.abs(levels - threshold) < UNDECIDED * threshold))
    return [int(sum(int(high[k, n]) << k for k in range(12))) for n in range(high.shape[1])], undecided


def compare(words, expected):
    """(words compared, mismatches), word by word from the first of each."""
    compared = min(len(words), len(expected))
    return compared, sum(1 for got, wanted in zip(words[:compared], expected[:compared]) if got != wanted)


def window_margins(time, bits, rising_edges, falling_edges, threshold):
    """(setup, hold) in seconds: the least time from the last bit change after a rising clock edge to the falling edge
    that follows, and from a falling edge to the next bit change. Intervals with no change are left out."""
    time = _check(time, *bits)
    changes = np.sort(np.concatenate([np.concatenate([crossings(time, bit, threshold, True),
                                                      crossings(time, bit, threshold, False)]) for bit in bits]))
    setups, holds = [], []
    for falling in falling_edges:
        before = np.asarray(rising_edges)[np.asarray(rising_edges) < falling]
        if len(before) == 0:
            continue
        arrived = changes[(changes > before[-1]) & (changes < falling)]
        if len(arrived):
            setups.append(falling - arrived[-1])
        later = changes[changes > falling]
        if len(later):
            holds.append(later[0] - falling)
    if not setups or not holds:
        raise MeasurementError("the bits do not change between the clock edges")
    return float(min(setups)), float(min(holds))
