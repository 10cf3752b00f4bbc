"""In-band SNDR and second harmonic of a coherent code record under a Hann window."""

import math

import numpy as np

from noovar.codes import MeasurementError

# a hann window spreads a coherent tone over its own bin and one on each side
LOBE = 1


def power_spectrum(codes):
    """One-sided power of the windowed record, with its mean taken out."""
    x = np.asarray(codes, dtype=float)
    if x.ndim != 1 or len(x) < 64 or not np.all(np.isfinite(x)):
        raise MeasurementError("a spectrum needs at least 64 finite codes")
    window = np.hanning(len(x) + 1)[:-1]
    spectrum = np.fft.rfft((x - x.mean()) * window)
    return np.abs(spectrum) ** 2


def band_figures(codes, signal_bin, band_bins):
    """SNDR over bins 2 to band_bins, and the second harmonic against the fundamental, in dB."""
    power = power_spectrum(codes)
    if not (1 + 2 * LOBE <= signal_bin and 2 * signal_bin + LOBE <= band_bins < len(power)):
        raise MeasurementError("the band must hold the fundamental and its second harmonic clear of dc")
    near = lambda centre: range(centre - LOBE, centre + LOBE + 1)
    signal = sum(power[k] for k in near(signal_bin))
    second = sum(power[k] for k in near(2 * signal_bin))
    inband = [k for k in range(1 + LOBE, band_bins + 1) if k not in near(signal_bin)]
    error = sum(power[k] for k in inband)
    if signal <= 0 or error <= 0:
        raise MeasurementError("the record holds no signal or no error in the band")
    return {"sndr_db": 10 * math.log10(signal / error), "hd2_dbc": 10 * math.log10(max(second, 1e-30) / signal)}
