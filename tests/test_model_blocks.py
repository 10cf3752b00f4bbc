import math

import numpy as np
import pytest

from noovar import model_blocks, spice


def series_admittance(resistance, capacitance, frequency):
    return 1 / (resistance + 1 / (2j * math.pi * frequency * capacitance))


def test_passives_from_a_known_network():
    admittances = [series_admittance(1.1e3, 1.8e-12, f) for f in (1e6, 100e6)]
    found = model_blocks.passives_from(25e-6, [1e6, 100e6], admittances)
    assert found["rin_ohm"] == pytest.approx(4e3)
    assert found["zero_ohm"] == pytest.approx(1.1e3, rel=1e-3)
    assert found["cint_f"] == pytest.approx(1.8e-12, rel=1e-3)
    doubled = model_blocks.passives_from(25e-6, [1e6, 100e6], [series_admittance(1.1e3, 3.6e-12, f)
                                                              for f in (1e6, 100e6)])
    assert doubled["cint_f"] == pytest.approx(3.6e-12, rel=1e-3)


def test_passives_refuse_a_network_of_the_wrong_sign():
    admittances = [-series_admittance(1.1e3, 1.8e-12, f) for f in (1e6, 100e6)]
    with pytest.raises(spice.SimulationError):
        model_blocks.passives_from(25e-6, [1e6, 100e6], admittances)
    with pytest.raises(spice.SimulationError):
        model_blocks.passives_from(0.0, [1e6, 100e6], admittances)


def test_lag_points_are_fifty_percent_times_over_ln2():
    found = {"delay_code1_ns": 2.0, "delay_code2p5_ns": 1.0, "delay_code7p5_ns": 1.5, "delay_code14_ns": 3.0}
    points = dict(model_blocks.lag_points(found))
    assert points[1.0] == pytest.approx(2e-9 / math.log(2))
    assert points[14.0] == pytest.approx(3e-9 / math.log(2))
    assert points[2.5] < points[7.5]


@pytest.mark.parametrize("change", [{"delay_code14_ns": None}, {"delay_code1_ns": -0.3}])
def test_lag_points_refuse_missing_or_garbled_delays(change):
    found = {"delay_code1_ns": 2.0, "delay_code2p5_ns": 1.0, "delay_code7p5_ns": 1.5, "delay_code14_ns": 3.0}
    for name, value in change.items():
        if value is None:
            del found[name]
        else:
            found[name] = value
    with pytest.raises(spice.SimulationError):
        model_blocks.lag_points(found)


def test_in_band_rms_of_a_flat_density():
    points = ((1e3, 10e-9), (1e6, 10e-9), (8e6, 10e-9))
    assert model_blocks.in_band_rms(points, 8e6) == pytest.approx(10e-9 * math.sqrt(8e6), rel=1e-3)
    rising = ((1e3, 10e-9), (8e6, 20e-9))
    assert model_blocks.in_band_rms(rising, 8e6) > model_blocks.in_band_rms(points, 8e6)


def test_noise_points_refuse_a_garbled_spectrum():
    rows = [[1e3, 1e-8], [1e4, 1e-8], [1e5, float("nan")], [1e6, 1e-8]]
    with pytest.raises(spice.SimulationError):
        model_blocks.noise_points(rows)
    with pytest.raises(spice.SimulationError):
        model_blocks.noise_points([[1e3, 1e-8]])
    thinned = model_blocks.noise_points([[10.0 ** (3 + k / 10), 1e-8] for k in range(40)], keep=10)
    assert len(thinned) == 10 and thinned[0][0] == pytest.approx(1e3)


def test_ring_jitter_of_known_stage():
    # 3.33 fC to mid-rail at 1.2 V is 5.55 fF; 267 ps a transition at 125 MHz with no offset is 12.5 uA
    jitter = model_blocks.ring_jitter(125e6, 1.2, 27, 0.0, 3.33e-15)
    expected = math.sqrt(1.380649e-23 * 300.15 * 3.33e-15 / 0.6) / (3.33e-15 / (1 / 3.75e9))
    assert jitter == pytest.approx(expected, rel=1e-6)
    assert model_blocks.ring_jitter(250e6, 1.2, 27, 0.0, 3.33e-15) == pytest.approx(jitter / 2, rel=1e-6)
    with pytest.raises(spice.SimulationError):
        model_blocks.ring_jitter(125e6, 1.2, 27, 1e-9, 3.33e-15)


def test_clock_jitter_grows_with_the_slew():
    fast = model_blocks.clock_jitter(80e-12, 12e-15, 1.2, 27)
    assert model_blocks.clock_jitter(160e-12, 12e-15, 1.2, 27) == pytest.approx(2 * fast)
    assert fast == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 12e-15) * 80e-12 / 0.96 * math.sqrt(3))


def test_tables_give_their_corner(tmp_path):
    ring = tmp_path / "ring.txt"
    ring.write_text("# typical fit a = 17.8 ps, b = 3332 ps uA\n# slow_cold fit a = 28.9 ps, b = 3845 ps uA\n")
    assert model_blocks.ring_charge(ring, "slow_cold") == pytest.approx((28.9e-12, 3845e-18))
    with pytest.raises(spice.SimulationError):
        model_blocks.ring_charge(ring, "fast_hot")
    sampler = tmp_path / "sampler.txt"
    sampler.write_text("# figure typical slow_cold fast_hot description\nleaf_buf2_slew 165.6 209.8 129.5 its rise\n")
    assert model_blocks.sampler_slew(sampler, "fast_hot") == pytest.approx(129.5e-12)
    assert model_blocks.sampler_slew(sampler, "typical") == pytest.approx(165.6e-12)
    with pytest.raises(spice.SimulationError):
        model_blocks.sampler_slew(sampler, "fast_cold")


def test_deck_from_bench_drops_the_title_line():
    deck = model_blocks.deck_from_bench("noise", ".include header\n", {"vrefp": 1.2}, "noise for the model")
    lines = deck.split("\n")
    assert lines[0] == "* noise for the model" and ".param vrefp=1.2" in lines
    assert not any(line.startswith("input-referred noise from vin") for line in lines)


def model_bench():
    import importlib.util
    from pathlib import Path
    spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parents[1] / "benches/model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_words_of_a_constant_code_are_256_times_it():
    words = model_bench().sinc2_words(np.full(512, 7.0))
    assert len(words) == 32 and np.all(words == 1792)


def test_words_keep_a_coherent_tone_coherent():
    bench = model_bench()
    n = np.arange(8192)
    codes = 7.5 + 3.5 * np.sin(2 * np.pi * 25 * n / 8192)
    words = bench.sinc2_words(codes)
    assert len(words) == 512
    spectrum = np.abs(np.fft.rfft(words - words.mean()))
    assert int(np.argmax(spectrum)) == 25
    # the triangle's gain at 25 cycles of 512 words, against 256 at dc
    gain = abs(np.sum(np.array(bench.decimate.WEIGHTS) * np.exp(-2j * np.pi * 25 * np.arange(31) / 8192)))
    assert spectrum[25] * 2 / 512 == pytest.approx(3.5 * gain, rel=1e-6)


def test_words_refuse_a_record_of_no_whole_words():
    with pytest.raises(Exception):
        model_bench().sinc2_words(np.ones(500))
