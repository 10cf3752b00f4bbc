import importlib.util
from pathlib import Path

import numpy as np
import pytest

from noovar import capture_check
from noovar.capture_check import CaptureError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("capture_bench", ROOT / "benches" / "capture.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

TS = 2e-9
STEP = 5e-12
RAMP = 40e-12
VDD = 1.14
VREFP = 1.2
CLEAR = 0.45e-9
RISE = 0.9e-9
LEAD = 1.6e-9
WORDS = [[(n + k) % 3 == 0 for k in range(15)] for n in range(8)]


def wave(time, changes, high):
    """A digital wave from sorted (time, level) changes, starting low, each change a ramp."""
    points, values, level = [time[0]], [0.0], 0
    for at, new in changes:
        if new != level:
            points += [at - RAMP / 2, at + RAMP / 2]
            values += [level * high, new * high]
            level = new
    return np.interp(time, points + [time[-1]], values + [level * high])


def record(words=WORDS, first=1e-9, late=None, leads=None, lost_edge=None, lost_capture=None):
    """clk, the fed bits and each bank's flops for words launched at successive rising edges. late maps (sample, bit)
    to a later rise, leads a bank to its capture after the launch, lost_edge drops one rising edge of clk and
    lost_capture one (bank, bit, sample) capture."""
    late, leads = late or {}, leads or {3: LEAD}
    launches = first + TS * np.arange(len(words) + 3)
    time = np.arange(0, launches[-1] + TS, STEP)
    edges = [at for n, at in enumerate(launches) if n != lost_edge]
    clock = wave(time, sorted([(at, 1) for at in edges] + [(at + TS / 2, 0) for at in edges]), VDD)
    bits = []
    for k in range(15):
        changes = []
        for n, word in enumerate(words):
            if word[k]:
                changes += [(launches[n] + late.get((n, k), RISE), 1), (launches[n + 1] + CLEAR, 0)]
        bits.append(wave(time, sorted(changes), VREFP))
    banks = {}
    for bank, lead in leads.items():
        outputs, clocks = [], []
        for k in range(15):
            captures = [launches[n] + lead for n in range(len(words) + 2) if (bank, k, n) != lost_capture]
            clocks.append(wave(time, sorted([(at, 1) for at in captures] + [(at + 0.5e-9, 0) for at in captures]), VDD))
            taken = np.interp(captures, time, bits[k]) > VREFP / 2
            outputs.append(wave(time, [(at + 0.3e-9, int(bit)) for at, bit in zip(captures, taken)], VDD))
        banks[bank] = (outputs, clocks)
    return time, clock, bits, banks, launches


def run(count=len(WORDS), **given):
    time, clock, bits, banks, launches = record(**given)
    return capture_check.compare(time, clock, bits, banks, launches[0] - 0.1e-9, count, VDD, VREFP)


def test_timely_bits_match_and_give_the_mean_code():
    result = run()
    assert result["mismatches"] == []
    assert result["captures"] == len(WORDS)
    assert result["mean_code"] == pytest.approx(np.mean([sum(word) for word in WORDS]))
    assert result["latest_bit_s"] == pytest.approx(RISE, abs=10e-12)
    assert result["capture_earliest_s"] == pytest.approx(LEAD, abs=5e-12)


def test_one_late_bit_counts_once():
    words = [list(word) for word in WORDS]
    words[4][7] = True
    result = run(words=words, late={(4, 7): 1.75e-9})
    assert len(result["mismatches"]) == 1
    wrong = result["mismatches"][0]
    assert (wrong["bank"], wrong["sample"], wrong["bits"]) == (3, 4, [7])
    assert wrong["fed"][7] == 1 and wrong["taken"][7] == 0
    assert result["latest_bit_s"] == pytest.approx(1.75e-9, abs=10e-12)


def test_a_late_bit_before_the_capture_is_taken():
    words = [list(word) for word in WORDS]
    words[4][7] = True
    result = run(words=words, late={(4, 7): 1.4e-9})
    assert result["mismatches"] == []


def test_every_bank_counts_its_own_word():
    words = [list(word) for word in WORDS]
    words[2][3] = True
    result = run(words=words, late={(2, 3): 1.65e-9}, leads={0: 1.7e-9, 3: 1.6e-9})
    assert [(wrong["bank"], wrong["sample"]) for wrong in result["mismatches"]] == [(3, 2)]
    assert result["captures"] == 2 * len(WORDS)


def test_a_capture_after_the_next_edge_pairs_with_its_own_sample():
    result = run(leads={3: 2.3e-9})
    assert result["mismatches"] == []
    assert result["capture_earliest_s"] == pytest.approx(2.3e-9, abs=5e-12)


def test_a_capture_too_early_takes_the_cleared_bits():
    result = run(leads={3: 0.6e-9})
    assert result["capture_earliest_s"] == pytest.approx(2.6e-9, abs=5e-12)
    assert len(result["mismatches"]) == sum(any(word) for word in WORDS)


def test_the_worst_is_picked_in_either_order():
    words = [list(word) for word in WORDS]
    words[2][3] = words[5][9] = True
    for first, second in ((1.3e-9, 1.5e-9), (1.5e-9, 1.3e-9)):
        result = run(words=words, late={(2, 3): first, (5, 9): second})
        assert result["latest_bit_s"] == pytest.approx(1.5e-9, abs=10e-12)
    for leads in ({0: 1.7e-9, 3: 1.55e-9}, {0: 1.55e-9, 3: 1.7e-9}):
        assert run(leads=leads)["capture_earliest_s"] == pytest.approx(1.55e-9, abs=5e-12)


def test_a_missing_clock_edge_raises():
    with pytest.raises(CaptureError, match="clk rises"):
        run(lost_edge=4)


def test_a_missing_capture_raises():
    with pytest.raises(CaptureError, match="no capture of sample 3"):
        run(lost_capture=(3, 5, 3))


def test_an_undecided_bit_raises():
    time, clock, bits, banks, launches = record()
    half = np.abs(time - launches[3]) < 0.2e-9
    bits[6][half] = VREFP / 2 + 0.03
    with pytest.raises(CaptureError, match="undecided"):
        capture_check.compare(time, clock, bits, banks, launches[0] - 0.1e-9, len(WORDS), VDD, VREFP)


def test_an_undecided_flop_raises():
    time, clock, bits, banks, launches = record()
    outputs = banks[3][0]
    outputs[2][np.abs(time - (launches[2] + LEAD + TS / 2)) < 0.2e-9] = VDD / 2
    with pytest.raises(CaptureError, match="bank 3 flop 2 after sample 2"):
        capture_check.compare(time, clock, bits, banks, launches[0] - 0.1e-9, len(WORDS), VDD, VREFP)


def test_a_short_record_raises():
    with pytest.raises(CaptureError):
        run(count=len(WORDS) + 3)


def write_record(path, columns):
    path.write_text("\n".join(" ".join(f"{value:.6e}" for value in row) for row in np.array(columns).T) + "\n")


def test_the_bench_reads_its_columns_in_order(tmp_path):
    words = [list(word) for word in WORDS] * 2
    sample = 6 + 1
    words[sample][11] = True
    time, clock, bits, banks, launches = record(words=words, first=bench.FIRST_EDGE, late={(sample, 11): 1.8e-9})
    outputs, clocks = banks[3]
    write_record(tmp_path / "capture.txt", [time, clock, *bits, *outputs, *clocks])
    result = bench.check(tmp_path / "capture.txt", VDD, banks=(3,), cycles=5)
    assert launches[6] > bench.trim.RELEASE_NS * 1e-9 + bench.SETTLE_SAMPLES * TS > launches[5]
    assert [(wrong["sample"], wrong["bits"]) for wrong in result["mismatches"]] == [(sample, [11])]
    assert result["launches"][0] == pytest.approx(launches[6], abs=5e-12)
    write_record(tmp_path / "capture.txt", [time, clock, *bits, *clocks, *outputs])
    with pytest.raises(CaptureError):
        bench.check(tmp_path / "capture.txt", VDD, banks=(3,), cycles=5)


def test_garbled_records_raise(tmp_path):
    with pytest.raises(CaptureError, match="missing"):
        capture_check.read_record(tmp_path / "none.txt", 3)
    (tmp_path / "short.txt").write_text("0 1 2 3\n1e-12 1 2\n")
    with pytest.raises(CaptureError, match="columns"):
        capture_check.read_record(tmp_path / "short.txt", 3)
    (tmp_path / "word.txt").write_text("0 1 2 3\n1e-12 1 x 3\n")
    with pytest.raises(CaptureError, match="numbers"):
        capture_check.read_record(tmp_path / "word.txt", 3)
    (tmp_path / "back.txt").write_text("0 1 2 3\n2e-12 1 2 3\n1e-12 1 2 3\n")
    with pytest.raises(CaptureError, match="time"):
        capture_check.read_record(tmp_path / "back.txt", 3)
    (tmp_path / "good.txt").write_text("0 1 2 3\n1e-12 4 5 6\n")
    time, signals = capture_check.read_record(tmp_path / "good.txt", 3)
    assert list(time) == [0, 1e-12] and list(signals[2]) == [3, 6]


def test_a_deck_gets_only_the_kit_cells_that_it_lacks(tmp_path):
    library = (".subckt sg13g2_inv_1 Y A VDD VSS\nm1 Y A VSS VSS n\n.ends\n"
               ".subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS\nm2 GCLK CLK VSS VSS n\n.ends\n"
               ".subckt sg13g2_buf_1 X A VDD VSS\nm3 X A VSS VSS n\n.ends\n")
    (tmp_path / "cells.spice").write_text(".subckt SG13G2_INV_1 Y A VDD VSS\n.ends\n")
    deck = (f'.include "{tmp_path / "cells.spice"}"\nx1 a b vdd 0 sg13g2_inv_1\nx2 g c vdd vdd 0 sg13g2_lgcp_1\n'
            "xr a b 0 rppd w=0.5u l=2u\n")
    added = capture_check.missing_cells(deck, library)
    assert added.count(".subckt") == 1 and "sg13g2_lgcp_1" in added and added.rstrip().endswith(".ends")
    assert capture_check.missing_cells(deck + added, library) == ""
    with pytest.raises(CaptureError, match="missing"):
        capture_check.missing_cells('.include "/nowhere/cells.spice"\n' + deck, library)


def test_probe_names_in_the_deck():
    assert bench.vector("n_net145") == "xcapture.n_net145"
    assert bench.vector("bits4") == "b4"
    assert bench.vector("q3_7") == "q3_7"


def test_a_capture_pairs_with_the_edge_at_least_the_lead_before():
    launches = np.array([1e-9, 3e-9, 5e-9])
    assert capture_check.launch(launches, 3.7e-9) == 0
    assert capture_check.launch(launches, 3.9e-9) == 1
    with pytest.raises(CaptureError, match="no rising edge"):
        capture_check.launch(launches, 1.5e-9)
