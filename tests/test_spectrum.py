import math

import numpy as np
import pytest

from noovar import spectrum
from noovar.codes import MeasurementError

N, BIN, BAND = 512, 3, 8


def tone(amplitude=3.5, second=0.0, offset=7.5):
    n = np.arange(N)
    return offset + amplitude * np.sin(2 * math.pi * BIN * n / N) + second * np.cos(2 * math.pi * 2 * BIN * n / N)


def test_known_second_harmonic():
    figures = spectrum.band_figures(tone(second=3.5 * 10 ** (-40 / 20)), BIN, BAND)
    assert figures["hd2_dbc"] == pytest.approx(-40, abs=0.3)
    assert figures["sndr_db"] == pytest.approx(40, abs=0.5)


def test_harmonic_twice_as_large_moves_six_db():
    small = spectrum.band_figures(tone(second=0.035), BIN, BAND)
    large = spectrum.band_figures(tone(second=0.07), BIN, BAND)
    assert large["hd2_dbc"] - small["hd2_dbc"] == pytest.approx(6.02, abs=0.1)


def test_white_error_gives_its_share_of_the_band():
    generator = np.random.default_rng(3)
    sigma = 0.05
    figures = spectrum.band_figures(tone() + generator.normal(0, sigma, N), BIN, 100)
    # bins 2 to 100 less the three signal bins hold 96 of the 256 bins of white error
    expected = 10 * math.log10((3.5 ** 2 / 2) / (sigma ** 2 * 96 / 256))
    assert figures["sndr_db"] == pytest.approx(expected, abs=1)


def test_short_or_garbled_record_fails():
    with pytest.raises(MeasurementError):
        spectrum.band_figures(tone()[:32], BIN, BAND)
    garbled = tone()
    garbled[10] = float("nan")
    with pytest.raises(MeasurementError):
        spectrum.band_figures(garbled, BIN, BAND)
    with pytest.raises(MeasurementError):
        spectrum.band_figures(tone(), 5, BAND)
