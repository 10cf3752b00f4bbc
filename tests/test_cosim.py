import importlib.util
from pathlib import Path

import numpy as np
import pytest

from noovar import cosim
from noovar.codes import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("decimator_cosim", ROOT / "benches" / "decimator_cosim.py")
decimator_cosim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decimator_cosim)

TS = 2e-9
VDD = 1.2


def clock(time):
    """High for the first half of every period from 0.5 ns on, with 50 ps edges."""
    phase = np.mod(time - 0.5e-9, TS)
    return VDD * np.clip(np.minimum(phase / 50e-12, (TS / 2 - phase) / 50e-12 + 1), 0, 1)


def levels(time, changes):
    """A logic signal that takes each (instant, level) in turn, with 20 ps edges."""
    signal = np.zeros_like(time)
    for instant, level in changes:
        ramp = np.clip((time - instant) / 20e-12 + 0.5, 0, 1)
        signal = signal * (1 - ramp) + level * VDD * ramp
    return signal


def test_crossings_of_a_ramp():
    time = np.linspace(0, 10e-9, 1001)
    signal = time / 10e-9 * VDD
    assert cosim.crossings(time, signal, 0.3) == pytest.approx([2.5e-9])
    assert len(cosim.crossings(time, signal, 0.3, rising=False)) == 0
    assert len(cosim.crossings(time, signal, 0.3, after=3e-9)) == 0


def test_clock_edges():
    time = np.linspace(0, 10e-9, 10001)
    rising = cosim.crossings(time, clock(time), VDD / 2)
    falling = cosim.crossings(time, clock(time), VDD / 2, rising=False)
    assert rising[:3] == pytest.approx([0.525e-9, 2.525e-9, 4.525e-9], abs=2e-12)
    assert falling[:3] == pytest.approx([1.525e-9, 3.525e-9, 5.525e-9], abs=2e-12)


def test_rows_take_bit_k_as_weight_two_to_the_k():
    time = np.linspace(0, 4e-9, 401)
    bits = [levels(time, [(1e-9, 1)]) if k in (0, 3, 14) else np.zeros_like(time) for k in range(15)]
    rows, undecided = cosim.sample_rows(time, bits, [0.5e-9, 2e-9], VDD / 2)
    assert rows == [0, (1 << 0) | (1 << 3) | (1 << 14)]
    assert undecided == 0


def test_rows_count_bits_at_the_threshold():
    time = np.linspace(0, 4e-9, 401)
    bits = [levels(time, [(1e-9, 1)]) for _ in range(15)]
    _, undecided = cosim.sample_rows(time, bits, [1e-9], VDD / 2)
    assert undecided == 15


def test_rows_refuse_a_garbled_record():
    time = np.linspace(0, 4e-9, 401)
    bits = [np.zeros_like(time) for _ in range(15)]
    with pytest.raises(MeasurementError):
        cosim.sample_rows(time, bits[:14], [1e-9], VDD / 2)
    bits[4] = bits[4].copy()
    bits[4][10] = np.nan
    with pytest.raises(MeasurementError):
        cosim.sample_rows(time, bits, [1e-9], VDD / 2)
    with pytest.raises(MeasurementError):
        cosim.sample_rows(time, [np.zeros_like(time)] * 15, [5e-9], VDD / 2)


def test_words_read_after_each_valid_rise():
    # the third word's read instant lies past the end of the record
    time = np.linspace(0, 76.5e-9, 7651)
    written = [0x123, 0xF00, 0x00F]
    data = [levels(time, [(10e-9 + 32e-9 * n, (word >> k) & 1) for n, word in enumerate(written)]) for k in range(12)]
    pulses = [(12e-9 + 32e-9 * n, 1) for n in range(3)] + [(14e-9 + 32e-9 * n, 0) for n in range(3)]
    valid = levels(time, sorted(pulses))
    words, undecided = cosim.valid_words(time, valid, data, VDD / 2, 1e-9)
    assert words == [0x123, 0xF00]
    assert undecided == 0
    with pytest.raises(MeasurementError):
        cosim.valid_words(time, valid, data[:11], VDD / 2, 1e-9)


def test_compare_both_orders():
    assert cosim.compare([1, 2, 3], [1, 2, 4, 5]) == (3, 1)
    assert cosim.compare([1, 2, 4, 5], [1, 2, 3]) == (3, 1)
    assert cosim.compare([], [1]) == (0, 0)


def test_window_margins():
    time = np.linspace(0, 12e-9, 12001)
    clocked = clock(time)
    rising = cosim.crossings(time, clocked, VDD / 2)
    falling = cosim.crossings(time, clocked, VDD / 2, rising=False)
    # bits arrive 0.7 ns after each rising edge and clear 0.3 ns after the next one
    changes = []
    for edge in rising[:5]:
        changes += [(edge + 0.3e-9, 0), (edge + 0.7e-9, 1)]
    bits = [levels(time, changes)] + [np.zeros_like(time)] * 14
    setup, hold = cosim.window_margins(time, bits, rising, falling[:4], VDD / 2)
    assert setup == pytest.approx(0.3e-9, abs=5e-12)
    assert hold == pytest.approx(1.3e-9, abs=5e-12)
    with pytest.raises(MeasurementError):
        cosim.window_margins(time, [np.zeros_like(time)] * 15, rising, falling, VDD / 2)


def test_decimator_vectors_list_their_top_bit_first():
    lines = decimator_cosim.decimator_lines("decimator.so", VDD)
    inputs = "[digital_clk digital_rst_n " + " ".join(f"digital_b{k}" for k in range(14, -1, -1)) + "]"
    outputs = "[digital_valid " + " ".join(f"digital_d{k}" for k in range(11, -1, -1)) + "]"
    assert f"adecimator {inputs} {outputs} decimator" in lines
    assert "in_low=0.6 in_high=0.6" in lines and "rise_delay=1e-12" in lines
