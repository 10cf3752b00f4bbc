import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from noovar import bit_timing  # noqa: E402

VDD = 1.2
TS = bit_timing.TS
STAGES = bit_timing.STAGES
LEAF_DELAYS = (0.30e-9, 0.298e-9)
EDGE = 0.05e-9
PS = 1e-12


def exact(value):
    """Equal to within a thousandth of a picosecond, as pytest.approx alone allows a picosecond."""
    return pytest.approx(value, rel=0, abs=1e-15)


def ramp(times, start, width=EDGE):
    return np.clip((times - start) / width, 0, 1)


def pulses(times, rises, high=1e-9):
    """Rail-to-rail pulses whose rising edges cross mid-level at rises."""
    trace = np.zeros_like(times)
    for t in rises:
        trace += VDD * (ramp(times, t - EDGE / 2) - ramp(times, t + high - EDGE / 2))
    return trace


def steps(times, moves):
    """A trace from low that crosses mid-level at each (time, +1 or -1)."""
    trace = np.zeros_like(times)
    for t, sign in moves:
        trace += sign * VDD * ramp(times, t - 0.03e-9, 0.06e-9)
    return trace


def history_about(centres):
    """A last search run whose bracket for each leaf and direction has its middle at centres[(leaf, direction)]."""
    found = []
    for (number, direction), centre in centres.items():
        k = bit_timing.LEAF_STAGES[number][0]
        found += [(k, direction, centre - 0.04 * PS, True), (k, direction, centre + 0.04 * PS, False)]
    return [found]


CENTRES = {(0, "r"): 180 * PS, (0, "f"): 190 * PS, (1, "r"): 178 * PS, (1, "f"): 186 * PS}


def final_run(shift=0.12 * PS, rise=0.9e-9, clear=0.4e-9, buffer=0.1e-9, capture=1.6e-9, late=None,
              early_clear=None, captures=None, glitch=None):
    """Waveforms of a final run whose rank 1 switch points lie shift after the planned centres. late=(stage, delay)
    makes that stage's first flip rise late, early_clear=(stage, delay) its first clearing early, captures maps
    (bank, bit) to its capture delay, and glitch=stage adds a fall and rise after that stage's first rise."""
    tests, blocks = bit_timing.final_plan(history_about(CENTRES))
    toggles = bit_timing.schedule(tests, blocks)
    count = 2 * blocks + 1
    nominal = bit_timing.clock_edges(count)
    times = np.arange(0, nominal[-1] + bit_timing.TAIL + 0.01e-9, 1e-12)
    instants = [nominal + delay for delay in LEAF_DELAYS]
    found, levels = bit_timing.phase_tests(toggles, instants)
    traces = {"clk": pulses(times, nominal)}
    traces.update({name: pulses(times, instant) for name, instant in zip(bit_timing.LEAVES, instants)})
    probes = {}
    for k in range(STAGES):
        rank, ranks = 0, []
        for n in range(count):
            if n in found[k]:
                direction, offset = found[k][n]
                switch = CENTRES[(bit_timing.leaf(k), direction)] - LEAF_DELAYS[bit_timing.leaf(k)] + shift
                rank = 1 - levels[k][n] if offset < switch else levels[k][n]
            else:
                rank = levels[k][n]
            ranks.append(rank)
        flips = [rank ^ before for rank, before in zip(ranks, [0] + ranks[:-1])]
        moves, first_rise, first_fall = [], True, True
        for n, flip in enumerate(flips):
            if n and flips[n - 1]:
                delay = clear
                if early_clear and early_clear[0] == k and first_fall:
                    delay, first_fall = early_clear[1], False
                moves.append((nominal[n] + delay, -1))
            if flip:
                delay = rise
                if late and late[0] == k and first_rise:
                    delay = late[1]
                moves.append((nominal[n] + delay, 1))
                if glitch == k and first_rise:
                    moves += [(nominal[n] + delay + 0.2e-9, -1), (nominal[n] + delay + 0.4e-9, 1)]
                first_rise = False
        traces[f"b{k}"] = steps(times, moves)
        traces[f"data:d{k}"] = steps(times, [(t + buffer, sign) for t, sign in moves])
        for bank in range(4):
            delay = (captures or {}).get((bank, k), capture)
            traces[f"clock:c{bank}_{k}"] = pulses(times, nominal + delay)
            probes[(bank, k)] = (f"d{k}", f"c{bank}_{k}")
    return times, traces, toggles, blocks, probes


def test_schedule_toggles_and_untested_samples():
    nominal = bit_timing.clock_edges(4)
    toggles = bit_timing.schedule([(0, 0, "r", 10 * PS), (0, 1, "f", 20 * PS), (1, 1, "r", 30 * PS)], 2)
    assert toggles[0] == exact([nominal[1] + 10 * PS, nominal[3] + 20 * PS])
    assert toggles[1] == exact([nominal[3] + 30 * PS])
    assert toggles[2] == []
    with pytest.raises(bit_timing.TimingError, match="two tests"):
        bit_timing.schedule([(0, 0, "r", 0.0), (0, 0, "r", PS)], 1)
    with pytest.raises(bit_timing.TimingError, match="rising test in block 1 does not start"):
        bit_timing.schedule([(0, 0, "r", 0.0), (0, 1, "r", 0.0)], 2)
    with pytest.raises(bit_timing.TimingError, match="falling test in block 0 does not start"):
        bit_timing.schedule([(0, 0, "f", 0.0)], 1)
    with pytest.raises(bit_timing.TimingError):
        bit_timing.schedule([(0, 1, "r", 0.0)], 1)


def test_phase_tests_offsets_and_levels():
    instants = [np.array([1e-9, 3e-9, 5e-9])] * 2
    toggles = [[] for _ in range(STAGES)]
    toggles[3] = [2.9e-9, 4e-9]
    tests, levels = bit_timing.phase_tests(toggles, instants)
    assert tests[3] == {1: ("r", exact(-0.1e-9))}
    assert levels[3] == [0, 0, 0]
    toggles[3] = [2.9e-9, 3.1e-9]
    with pytest.raises(bit_timing.TimingError, match="2 phase edges"):
        bit_timing.phase_tests(toggles, instants)


def test_known_timing_with_late_bit_and_early_capture():
    times, traces, toggles, blocks, probes = final_run(
        late=(3, 1.7e-9), early_clear=(5, 0.35e-9), captures={(2, 3): 1.55e-9, (1, 5): 1.75e-9})
    found = bit_timing.analyse(times, traces, toggles, blocks, probes, VDD)
    assert found["bits_latest"] == pytest.approx(1.7e-9, abs=2e-12)
    assert found["bits_earliest_clearing"] == pytest.approx(0.35e-9, abs=2e-12)
    assert found["capture_earliest"] == pytest.approx(1.55e-9, abs=2e-12)
    assert found["capture_latest"] == pytest.approx(1.75e-9, abs=2e-12)
    # the late rise reaches bank 2's D pin 0.25 ns after its capture
    assert found["setup_margin"] == pytest.approx(1.55e-9 - 1.8e-9, abs=2e-12)
    # bank 1 captures bit 5 at 1.75 ns and the next clearing reaches it at 2 + 0.35 + 0.1 ns
    assert found["hold_margin"] == pytest.approx(2.45e-9 - 1.75e-9, abs=2e-12)
    assert found["near_switch"] == 4 * STAGES
    for (number, direction), switch in found["switches"].items():
        expected = CENTRES[(number, direction)] - LEAF_DELAYS[number] + 0.12 * PS
        assert switch == pytest.approx(expected, abs=0.1 * PS)


def test_rise_resolved_after_the_next_edge_stays_in_its_sample():
    found = bit_timing.analyse(*final_run(late=(3, 2.3e-9)), VDD)
    assert found["bits_latest"] == pytest.approx(2.3e-9, abs=2e-12)
    assert found["setup_margin"] == pytest.approx(1.6e-9 - 2.4e-9, abs=2e-12)
    assert found["hold_margin"] == pytest.approx(2.5e-9 - 1.6e-9, abs=2e-12)


def test_worst_values_do_not_depend_on_order():
    first = bit_timing.analyse(*final_run(late=(3, 1.7e-9), captures={(2, 3): 1.5e-9, (0, 12): 1.65e-9}), VDD)
    second = bit_timing.analyse(*final_run(late=(12, 1.7e-9), captures={(2, 3): 1.65e-9, (0, 12): 1.5e-9}), VDD)
    for name in ("bits_latest", "capture_earliest", "capture_latest", "setup_margin", "hold_margin"):
        assert first[name] == pytest.approx(second[name], abs=2e-12)
    assert first["capture_earliest"] == pytest.approx(1.5e-9, abs=2e-12)
    assert first["setup_margin"] == pytest.approx(1.5e-9 - 1.8e-9, abs=2e-12)


def test_positive_setup_without_late_bits():
    found = bit_timing.analyse(*final_run(), VDD)
    assert found["bits_latest"] == pytest.approx(0.9e-9, abs=2e-12)
    assert found["setup_margin"] == pytest.approx(1.6e-9 - 1.0e-9, abs=2e-12)
    assert found["hold_margin"] == pytest.approx(2.5e-9 - 1.6e-9, abs=2e-12)


def test_illegal_bit_edge_fails():
    times, traces, toggles, blocks, probes = final_run(glitch=6)
    with pytest.raises(bit_timing.TimingError, match=r"bits\[6\]"):
        bit_timing.analyse(times, traces, toggles, blocks, probes, VDD)


def test_bit_between_rails_at_capture_fails():
    times, traces, toggles, blocks, probes = final_run()
    near = np.abs(times - bit_timing.clock_edges(3)[2] - 1.6e-9) < 0.3e-9
    k = next(k for k in range(STAGES) if np.all(traces[f"data:d{k}"][near] < 0.1 * VDD))
    traces[f"data:d{k}"] = np.where(near, 0.45 * VDD, traces[f"data:d{k}"])
    with pytest.raises(bit_timing.TimingError, match=f"bit {k} captures sample 2 with its D pin at 0.45 vdd"):
        bit_timing.analyse(times, traces, toggles, blocks, probes, VDD)


def test_missing_edges_and_short_record_fail():
    times, traces, toggles, blocks, probes = final_run()
    broken = dict(traces, **{"clock:c1_7": np.zeros_like(times)})
    with pytest.raises(bit_timing.TimingError, match="bank 1 bit 7 has 0 capture edges"):
        bit_timing.analyse(times, broken, toggles, blocks, probes, VDD)
    broken = dict(traces, clk=np.zeros_like(times))
    with pytest.raises(bit_timing.TimingError, match="clock edge"):
        bit_timing.analyse(times, broken, toggles, blocks, probes, VDD)
    cut = times < times[-1] - 0.5e-9
    with pytest.raises(bit_timing.TimingError, match="waveform ends"):
        bit_timing.analyse(times[cut], {name: trace[cut] for name, trace in traces.items()}, toggles, blocks, probes,
                           VDD)
    broken = dict(traces, **{"data:d9": np.zeros_like(times)})
    with pytest.raises(bit_timing.TimingError, match="D pin of bit 9 does not follow"):
        bit_timing.analyse(times, broken, toggles, blocks, probes, VDD)


def test_sweep_that_misses_the_switch_point_fails():
    times, traces, toggles, blocks, probes = final_run(shift=2 * PS)
    with pytest.raises(bit_timing.TimingError, match="did not step through"):
        bit_timing.analyse(times, traces, toggles, blocks, probes, VDD)


def test_capture_pairs_with_its_launching_edge():
    launches = bit_timing.clock_edges(4)
    times = np.arange(0, launches[-1] + 3e-9, 1e-12)
    late = bit_timing.captures(times, pulses(times, launches + 2.4e-9, 0.5e-9), launches, 3, VDD, "late")
    early = bit_timing.captures(times, pulses(times, launches + 1.1e-9, 0.5e-9), launches, 3, VDD, "early")
    assert np.array(late) - launches[:3] == pytest.approx([2.4e-9] * 3, abs=2e-12)
    assert np.array(early) - launches[:3] == pytest.approx([1.1e-9] * 3, abs=2e-12)


def search_traces(outcomes, unsettled=False):
    """A two-block search run: every stage tests a rising edge in sample 1 and a falling one in sample 3, 0.1 ns before
    its leaf's instant, rank 1 taking the new level in the tested sample where outcomes[k] says so."""
    nominal = bit_timing.clock_edges(4)
    tests = [(k, block, direction, LEAF_DELAYS[bit_timing.leaf(k)] - 0.1e-9)
             for k in range(STAGES) for block, direction in enumerate("rf")]
    toggles = bit_timing.schedule(tests, 2)
    times = np.arange(0, nominal[-1] + bit_timing.RESOLVE + 0.01e-9, 1e-12)
    traces = {"clk": pulses(times, nominal)}
    traces.update({name: pulses(times, nominal + delay) for name, delay in zip(bit_timing.LEAVES, LEAF_DELAYS)})
    for k in range(STAGES):
        instant = nominal + LEAF_DELAYS[bit_timing.leaf(k)]
        rising, falling = outcomes[k]
        moves = [(instant[1 if rising else 2] + 0.3e-9, 1)] + ([(instant[3] + 0.3e-9, -1)] if falling else [])
        traces[f"first{k}"] = steps(times, moves)
    if unsettled:
        middle = np.abs(times - nominal[1] - bit_timing.RESOLVE) < 0.05e-9
        traces["first0"] = np.where(middle, VDD / 2, traces["first0"])
    return times, traces, toggles


def test_rank_outcomes_read_at_rank_one():
    outcomes = [(k % 2 == 0, k % 3 != 0) for k in range(STAGES)]
    times, traces, toggles = search_traces(outcomes)
    found = bit_timing.rank_outcomes(times, traces, toggles, 2, VDD)
    assert len(found) == 2 * STAGES
    for k, direction, delay, now in found:
        assert now == outcomes[k][0 if direction == "r" else 1]
        assert delay == pytest.approx(LEAF_DELAYS[bit_timing.leaf(k)] - 0.1e-9, abs=1e-13)
    times, traces, toggles = search_traces(outcomes, unsettled=True)
    found = bit_timing.rank_outcomes(times, traces, toggles, 2, VDD)
    assert [now for k, direction, _, now in found if k == 0 and direction == "r"] == [None]


def test_rank_one_that_does_not_follow_its_phase_fails():
    times, traces, toggles = search_traces([(True, True)] * STAGES)
    traces["first4"] = np.zeros_like(times)
    with pytest.raises(bit_timing.TimingError, match="stage 4"):
        bit_timing.rank_outcomes(times, traces, toggles, 2, VDD)


def test_bounds_and_brackets():
    found = [(10 * PS, True), (12 * PS, True), (14 * PS, False), (16 * PS, False)]
    assert bit_timing.bounds(found) == exact((12 * PS, 14 * PS))
    assert bit_timing.bounds(found[::-1] + [(13 * PS, None)]) == exact((13 * PS, 13 * PS))
    with pytest.raises(bit_timing.TimingError, match=r"did not step through .* \(2 taken in the sample, 0 a sample"):
        bit_timing.bracket(found[:2], "leaf 0")
    with pytest.raises(bit_timing.TimingError, match="takes the new level"):
        bit_timing.bracket([(10 * PS, False), (12 * PS, True)], "leaf 0")
    assert bit_timing.bracket([(12.1 * PS, True), (12 * PS, False)], "leaf 0") == exact((12 * PS, 12.1 * PS))


def test_search_spreads_across_the_latest_bounds():
    first = [(0, "r", 100 * PS, True), (1, "r", 200 * PS, False)]
    assert bit_timing.spread([first], 0, "r", 9) == exact(np.linspace(98, 202, 9) * PS)
    # the newer run found only a lower bound, and its span of 1 ps widens it by the least share
    second = [(0, "r", 150 * PS, True), (1, "r", 151 * PS, True)]
    assert bit_timing.spread([first, second], 0, "r", 8) == exact(np.linspace(150.5, 202, 8) * PS)
    third = [(0, "r", 150.4 * PS, True), (1, "r", 150.6 * PS, False)]
    assert bit_timing.spread([first, second, third], 0, "r", 8) == exact(np.linspace(149.9, 151.1, 8) * PS)
    # a newer lower bound above the older upper one drops the older
    beyond = [(0, "r", 205 * PS, True), (1, "r", 206 * PS, True)]
    assert bit_timing.spread([first, beyond], 0, "r", 8) == exact(np.linspace(205.5, 207.5, 8) * PS)
    # the older upper bound lies within REACH of the newer tests, which all took the new level
    close = [(0, "r", 201 * PS, True), (1, "r", 201.5 * PS, True)]
    assert bit_timing.spread([first, close], 0, "r", 8) == exact(np.linspace(201, 203, 8) * PS)
    below = [(0, "r", 90 * PS, False), (1, "r", 91 * PS, False)]
    assert bit_timing.spread([first, below], 0, "r", 8) == exact(np.linspace(88.5, 90.5, 8) * PS)
    with pytest.raises(bit_timing.TimingError, match="coarse range"):
        bit_timing.spread([second], 0, "r", 8)


def test_search_and_final_plans():
    tests = bit_timing.search_plan(0, [])
    assert len(tests) == 2 * STAGES
    assert {(bit_timing.leaf(k), block, direction) for k, block, direction, _ in tests} == {
        (0, 0, "r"), (1, 0, "r"), (0, 1, "f"), (1, 1, "f")}
    leaf0 = sorted(delay for k, block, _, delay in tests if block == 0 and k < 8)
    assert leaf0 == exact(np.linspace(*bit_timing.COARSE_RANGE, 8))
    assert not bit_timing.settled([[(0, "r", 1.0, True)]])

    tests, blocks = bit_timing.final_plan(history_about(CENTRES))
    assert blocks == 4
    for k in range(STAGES):
        for direction in "rf":
            pair = sorted(delay for stage, _, moving, delay in tests if stage == k and moving == direction)
            assert np.diff(pair) == exact([0.1 * PS])
    leaf0 = sorted(delay for k, _, direction, delay in tests if k < 8 and direction == "r")
    assert leaf0 == exact((180 + 0.1 * (np.arange(16) - 7.5)) * PS)
    leaf1 = sorted(delay for k, _, direction, delay in tests if k >= 8 and direction == "f")
    assert leaf1 == exact((186 + 0.1 * (np.arange(14) - 6.5)) * PS)


def test_kit_cells_added_once(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\nm1\n.ends\n.subckt sg13g2_buf_1 X A VDD VSS\nm2\n.ends\n")
    ours = tmp_path / "ours.spice"
    ours.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    slice_text = "xa n1 n2 vdd vss sg13g2_inv_1\nxb n3 n4 vdd vss sg13g2_buf_1\n"
    added = bit_timing.kit_cells(f'.include "{ours}"\n', slice_text, library)
    assert "sg13g2_inv_1" in added and "sg13g2_buf_1" not in added
    assert bit_timing.kit_cells(f".include {bit_timing.spice.STDCELLS}\n", slice_text, library) == ""
    with pytest.raises(bit_timing.TimingError, match="missing"):
        bit_timing.kit_cells(f".include {tmp_path / 'none.spice'}\n", slice_text, library)


def test_unread_table_and_missing_decimator_fail(tmp_path):
    table = tmp_path / "bits.txt"
    table.write_text("0 0 0 1\n1e-9 0 1e-9 1\n")
    with pytest.raises(bit_timing.spice.SimulationError, match="traces"):
        bit_timing.read_waveforms(table, ["clk"])
    table.write_text("0 0 0 1\n1e-9 0 2e-9 1\n")
    with pytest.raises(bit_timing.spice.SimulationError, match="time axis"):
        bit_timing.read_waveforms(table, ["clk", "clock_late0"])
    with pytest.raises(FileNotFoundError):
        bit_timing.read_waveforms(tmp_path / "none.txt", ["clk"])
    with pytest.raises(bit_timing.TimingError, match="make decimator"):
        bit_timing.sweep("", tmp_path / "run", VDD, results=tmp_path / "none")
