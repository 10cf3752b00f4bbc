import dataclasses
import json
import math

import numpy as np
import pytest

from model import sine_compare
from noovar.codes import MeasurementError

AMPLITUDE = 3.5


def record(length, signal_bin, second=0.0, sigma=0.0, seed=1, third=0.0):
    """A tone, second and third harmonics of the given sizes against it, and white noise of sigma LSB rms."""
    generator = np.random.default_rng(seed)
    angle = 2 * np.pi * signal_bin * np.arange(length) / length
    wave = 7.5 + AMPLITUDE * (np.sin(angle) + second * np.cos(2 * angle) + third * np.sin(3 * angle))
    return wave + generator.normal(0, sigma, length)


def noise_dbc(sigma, bins, length):
    """White noise of sigma in bins of a record of length, against the tone."""
    return 10 * math.log10(sigma ** 2 * bins / (length / 2) / (AMPLITUDE ** 2 / 2))


def test_known_tone_harmonic_and_noise():
    length, signal_bin, bins = 8192, 24, 131
    codes = record(length, signal_bin, 10 ** (-40 / 20), sigma=0.01, third=10 ** (-50 / 20))
    found = sine_compare.sine_figures(codes, signal_bin, bins)
    assert found["hd2_dbc"] == pytest.approx(-40, abs=0.5)
    assert found["noise_bins"] == bins - 1 - 3
    assert found["noise_dbc"] == pytest.approx(noise_dbc(0.01, found["noise_bins"], length), abs=0.5)
    assert found["hd3_dbc"] == pytest.approx(-50, abs=0.5)


def test_noise_is_read_without_the_harmonic_in_the_record_bench_band():
    # the sine bench's band holds the fundamental, the second harmonic and one more bin, so a single record's noise
    # scatters by several dB and the mean of many records is checked
    length, bins = 512, sine_compare.band_bins(512)
    assert bins == 8
    expected = noise_dbc(0.02, 4, length)
    for second in (0.0, 10 ** (-30 / 20)):
        found = [sine_compare.sine_figures(record(length, 3, second, sigma=0.02, seed=seed), 3, bins)
                 for seed in range(40)]
        mean_noise = 10 * math.log10(np.mean([10 ** (item["noise_dbc"] / 10) for item in found]))
        assert mean_noise == pytest.approx(expected, abs=1)
    assert found[0]["hd2_dbc"] == pytest.approx(-30, abs=0.5)
    assert found[0]["sndr_db"] < 31


def test_doubled_noise_moves_three_db():
    length, signal_bin, bins = 8192, 24, 131
    low = sine_compare.sine_figures(record(length, signal_bin, sigma=0.4), signal_bin, bins)
    high = sine_compare.sine_figures(record(length, signal_bin, sigma=0.4 * math.sqrt(2)), signal_bin, bins)
    assert high["noise_dbc"] - low["noise_dbc"] == pytest.approx(3.01, abs=0.5)


def test_swapped_records_are_reported_the_right_way_round():
    good = record(512, 3, 10 ** (-60 / 20), sigma=0.01)
    poor = record(512, 3, 10 ** (-35 / 20), sigma=0.01)
    forward = sine_compare.compare(good, poor, 3, 8)
    backward = sine_compare.compare(poor, good, 3, 8)
    transistor, model, difference = forward["hd2_dbc"]
    assert transistor < -55 and model == pytest.approx(-35, abs=0.5)
    assert difference == pytest.approx(model - transistor)
    assert difference > 15
    assert backward["hd2_dbc"] == (model, transistor, -difference)
    assert forward["sndr_db"][2] < -10 and backward["sndr_db"][2] == -forward["sndr_db"][2]


def test_garbled_record_fails(tmp_path):
    codes = np.round(record(512, 3, sigma=0.3))
    for broken in (np.append(codes[:-1], np.nan), np.append(codes[:-1], 16), codes[:40]):
        with pytest.raises(MeasurementError):
            sine_compare.sine_figures(broken, 3, 8)

    text = ("Commit 8cc5250. signoff sim signoff/noovar.toml sine --corner typical --out build/sine\n"
            "Schematic, with the ring VCO extracted.\n"
            "settling codes: " + " ".join(["7"] * 110) + "\n"
            "recorded codes: " + " ".join(str(int(code)) for code in codes) + "\n"
            f"sndr_db = {sine_compare.sine_figures(codes, 3, 8)['sndr_db']:.2f}\n")
    path = tmp_path / "sine_typical.txt"
    path.write_text(text)
    assert sine_compare.read_transistor_record(path)["commit"] == "8cc5250"
    for garbled in (text.replace(" 7 7 7\n", " 7 x 7\n", 1), text.replace("Commit 8cc5250. ", ""),
                    text.replace("recorded codes: ", "recorded codes: 99 "),
                    text.replace(" ".join(["7"] * 110), "7 7"), text.replace("sndr_db = ", "sndr_db = 1")):
        path.write_text(garbled)
        with pytest.raises(MeasurementError):
            sine_compare.read_transistor_record(path)


def test_parameters_file_that_is_not_the_model_fails(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"source_ohm": 5000, "colour": 3}\n')
    with pytest.raises(ValueError):
        sine_compare.read_parameters(path)
    path.write_text('{"source_ohm": 5000,')
    with pytest.raises(ValueError):
        sine_compare.read_parameters(path)


def test_parameters_read_back_as_the_model_bench_writes_them(tmp_path):
    from model import bitstream

    values = {key: value for key, value in dataclasses.asdict(bitstream.NOMINAL).items() if key != "polynomial"}
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(values, indent=1) + "\n")
    found = sine_compare.read_parameters(path)
    assert found == bitstream.NOMINAL
    assert found.polynomial == pytest.approx(bitstream.NOMINAL.polynomial)
