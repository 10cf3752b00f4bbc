import importlib.util
from pathlib import Path

import pytest

from noovar import decimate

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("decimator_bench", ROOT / "benches" / "decimator_bench.py")
decimator_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decimator_bench)


def test_count_reads_one_line():
    assert decimator_bench.count("case: 3 of 3 words compared\nfailures = 2\n", "failures") == 2
    for text in ("", "failures = 2\nfailures = 0\n", "failures = x\n", "failures = -1\n", "total failures = 0\n"):
        with pytest.raises(decimator_bench.BenchError):
            decimator_bench.count(text, "failures")


def test_ring_rows_hold_the_codes_as_arcs():
    values = [7, 3, 15, 0, 9]
    rows = decimator_bench.ring_rows(values)
    assert decimate.codes(rows) == values
    assert rows[0] == 0b000000001111111
    assert rows[1] == 0b000001110000000


def test_ramp_spans_every_code_both_ways():
    ramp = decimator_bench.ramp_codes()
    assert min(ramp) == 0 and max(ramp) == 15
    assert ramp[:decimator_bench.RAMP_STEP * 3:decimator_bench.RAMP_STEP] == [0, 1, 2]
    assert ramp[decimator_bench.RAMP_STEP * 16] == 14


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    folder = tmp_path_factory.mktemp("decimator_tb")
    return folder, decimator_bench.build(folder, decimator_bench.TESTBENCH, "decimator_tb")


def run(program, name, source):
    folder, built = program
    plusargs = decimator_bench.prepare(folder, name, source)
    return decimator_bench.simulate(["vvp", "-n", str(built)] + plusargs, folder, f"{name}.log"), plusargs


def test_testbench_passes_matching_words(program):
    output, _ = run(program, "seven", decimator_bench.ring_rows([7] * 300))
    assert decimator_bench.count(output, "failures") == 0
    assert "17 of 17 words compared" in output


def test_testbench_counts_a_wrong_word(program):
    folder, built = program
    _, plusargs = run(program, "wrong", decimator_bench.ring_rows([7] * 300))
    reference = folder / "wrong_words.txt"
    words = reference.read_text().split()
    words[5] = "701"
    reference.write_text("\n".join(words) + "\n")
    output = decimator_bench.simulate(["vvp", "-n", str(built)] + plusargs, folder, "wrong_again.log")
    assert decimator_bench.count(output, "failures") == 1


def test_testbench_fails_a_short_or_missing_stimulus(program):
    folder, built = program
    _, plusargs = run(program, "short", decimator_bench.ring_rows([7] * 300))
    stimulus = folder / "short_bits.txt"
    stimulus.write_text("\n".join(stimulus.read_text().splitlines()[:200]) + "\n")
    output = decimator_bench.simulate(["vvp", "-n", str(built)] + plusargs, folder, "short_again.log")
    assert decimator_bench.count(output, "failures") >= 1
    stimulus.unlink()
    output = decimator_bench.simulate(["vvp", "-n", str(built)] + plusargs, folder, "missing.log")
    assert decimator_bench.count(output, "failures") >= 1


def test_bench_refuses_a_short_bitstream(tmp_path):
    path = tmp_path / "short.txt"
    decimate.write_bitstream(path, decimator_bench.ring_rows([7] * 200))
    with pytest.raises(decimate.DecimationError):
        decimator_bench.prepare(tmp_path, "short", path)
