import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from noovar import bit_timing  # noqa: E402

VDD = 1.2
TS = bit_timing.TS
STAGES = bit_timing.STAGES


def ramp(times, start, width):
    return np.clip((times - start) / width, 0, 1)


def waveforms(flips, clear_ns, arrive_ns, slow_stage=None, slow_ns=0.0, width_ns=0.06, swap=None):
    """Clock and bits that return to zero clear_ns after each rising edge and take their new value arrive_ns after it;
    slow_stage arrives slow_ns later; swap=(sample, stage) turns that stage's rise into a fall."""
    samples = len(flips) + 2
    times = np.linspace(0, bit_timing.FIRST_SAMPLE + samples * TS, 60001)
    edges = [bit_timing.FIRST_SAMPLE + n * TS for n in range(-2, samples)]
    clock = np.zeros_like(times)
    for edge in edges:
        clock += VDD * (ramp(times, edge - 0.025e-9, 0.05e-9) - ramp(times, edge + TS / 2, 0.05e-9))
    width = width_ns * 1e-9
    bits = np.zeros((STAGES, times.size))
    level = np.zeros(STAGES)
    for n, row in enumerate(list(flips) + [np.zeros(STAGES, dtype=int)]):
        edge = bit_timing.FIRST_SAMPLE + n * TS
        for k in range(STAGES):
            arrive = arrive_ns + (slow_ns if k == slow_stage else 0.0)
            start = edge + clear_ns * 1e-9 - width / 2
            if level[k]:
                bits[k] -= VDD * ramp(times, start, width)
            if row[k]:
                direction = -1 if swap == (n, k) else 1
                bits[k] += direction * VDD * ramp(times, edge + arrive * 1e-9 - width / 2, width)
            level[k] = row[k]
    return times, clock, bits


def test_known_delays_and_slew():
    flips = bit_timing.flip_pattern()
    times, clock, bits = waveforms(flips, clear_ns=0.30, arrive_ns=0.70, slow_stage=9, slow_ns=0.15)
    figures = bit_timing.analyse(times, clock, bits, flips, VDD)
    assert figures["bits_latest_ns"] == pytest.approx(0.85, abs=2e-3)
    assert figures["bits_earliest_clearing_ns"] == pytest.approx(0.30, abs=2e-3)
    assert figures["bits_earliest_change_ns"] == pytest.approx(0.30, abs=2e-3)
    assert figures["bits_slew_max_ns"] == pytest.approx(0.036, abs=2e-3)


def test_latest_and_earliest_are_not_swapped():
    flips = bit_timing.flip_pattern()
    early, late = (bit_timing.analyse(*waveforms(flips, 0.25, arrive, slow_stage=3, slow_ns=0.1), flips, VDD)
                   for arrive in (0.55, 0.80))
    assert late["bits_latest_ns"] - early["bits_latest_ns"] == pytest.approx(0.25, abs=2e-3)
    assert early["bits_earliest_clearing_ns"] == pytest.approx(late["bits_earliest_clearing_ns"], abs=2e-3)


def test_every_bit_rises_and_clears():
    changes = bit_timing.expected_changes(bit_timing.flip_pattern())
    for k in range(STAGES):
        column = "".join(row[k] for row in changes)
        assert "r" in column and "f" in column
        assert "fr" in column


def test_swapped_edge_fails():
    flips = bit_timing.flip_pattern()
    times, clock, bits = waveforms(flips, 0.3, 0.7, swap=(3, 5))
    with pytest.raises(ValueError, match="bit 5 after edge 3"):
        bit_timing.analyse(times, clock, bits, flips, VDD)


def test_missing_bit_or_clock_fails():
    flips = bit_timing.flip_pattern()
    times, clock, bits = waveforms(flips, 0.3, 0.7)
    stuck = bits.copy()
    stuck[2] = 0
    with pytest.raises(ValueError, match="bit 2"):
        bit_timing.analyse(times, clock, stuck, flips, VDD)
    with pytest.raises(ValueError, match="clock edge"):
        bit_timing.analyse(times, np.zeros_like(clock), bits, flips, VDD)
    with pytest.raises(ValueError, match="bit traces"):
        bit_timing.analyse(times, clock, bits[:14], flips, VDD)
    cut = times < bit_timing.FIRST_SAMPLE + 4 * TS
    with pytest.raises(ValueError):
        bit_timing.analyse(times[cut], clock[cut], bits[:, cut], flips, VDD)


def test_unread_table_fails(tmp_path):
    table = tmp_path / "bits.txt"
    table.write_text("0 0 0 1\n1e-9 0 1 1\n")
    with pytest.raises(bit_timing.spice.SimulationError, match="traces"):
        bit_timing.read_waveforms(table)
