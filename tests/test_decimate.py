import random

import pytest

from noovar import decimate


def test_constant_codes():
    assert decimate.words([7] * 300) == [1792] * decimate.word_count(300)
    assert decimate.words([15] * 300) == [3840] * decimate.word_count(300)
    assert decimate.words([0] * 300) == [0] * decimate.word_count(300)


def test_weights_form_a_triangle_of_256():
    assert len(decimate.WEIGHTS) == 31
    assert decimate.WEIGHTS[15] == 16
    assert sum(decimate.WEIGHTS) == 256


def test_staircase_ramp():
    # code k from sample 16 k on; word k spans samples 16 k + 1 to 16 k + 31, so weights 1 to 15 fall on code k and
    # 16 to 1 on code k + 1
    ramp = [min(n // 16, 15) for n in range(240)]
    assert decimate.words(ramp)[:8] == [120 * k + 136 * (k + 1) for k in range(8)]


def test_one_sample_later_differs_on_the_ramp():
    ramp = [min(n // 16, 15) for n in range(240)]
    assert decimate.words([0] + ramp[:-1]) != decimate.words(ramp)


def test_single_sample_gives_its_weight():
    for position in (decimate.FIRST_SAMPLE, decimate.FIRST_SAMPLE + 15, decimate.FIRST_SAMPLE + 30):
        values = [0] * 60
        values[position] = 1
        assert decimate.words(values)[0] == decimate.WEIGHTS[position - decimate.FIRST_SAMPLE]


def test_popcount():
    assert decimate.codes([0, 0b111111111111111, 0b000000001111111, 0b100000000000001]) == [0, 15, 7, 2]


def test_pipeline_matches_the_triangle():
    generator = random.Random(5)
    values = [generator.randint(0, 15) for _ in range(700)]
    assert decimate.pipeline_words(values) == decimate.words(values)
    assert len(decimate.words(values)) == decimate.word_count(700) == 42


def test_pipeline_wraps_at_full_scale():
    values = [15] * 400 + [0] * 100 + [15, 0] * 100
    assert decimate.pipeline_words(values) == decimate.words(values)


def test_pipeline_refuses_a_first_integrator_outside_twelve_bits():
    for bits in (0, 13):
        with pytest.raises(decimate.DecimationError):
            decimate.pipeline_words([7] * 300, first_bits=bits)


def test_eight_bit_first_integrator_differs():
    values = [7] * 300
    assert decimate.pipeline_words(values, first_bits=12) == decimate.words(values)
    wrapped = decimate.pipeline_words(values, first_bits=8)
    assert wrapped != decimate.words(values)
    assert sum(word != 1792 for word in wrapped) >= len(wrapped) // 2


def test_short_input_fails():
    with pytest.raises(decimate.DecimationError):
        decimate.words([7] * 31)
    assert len(decimate.words([7] * 32)) == 1
    with pytest.raises(decimate.DecimationError):
        decimate.words([7] * 300, words_needed=20)


def test_bad_codes_fail():
    for bad in ([7] * 50 + [16], [7] * 50 + [-1], [7] * 50 + [7.0], [7] * 50 + [None]):
        with pytest.raises(decimate.DecimationError):
            decimate.words(bad)
    with pytest.raises(decimate.DecimationError):
        decimate.codes([1 << 15])


def test_bitstream_round_trip(tmp_path):
    rows = [0b000000001111111, 0b111111110000000, 0]
    path = tmp_path / "bits.txt"
    decimate.write_bitstream(path, rows, comment="written by the test")
    assert path.read_text().splitlines()[0] == "// written by the test"
    assert path.read_text().splitlines()[1] == "000000001111111"
    assert decimate.read_bitstream(path) == rows


def test_garbled_bitstream_fails(tmp_path):
    path = tmp_path / "bits.txt"
    for text in ("000000001111111\n00000000111111\n", "000000001111111\n0000000011111112\n",
                 "// comment only\n", "", "00000000111111x\n"):
        path.write_text(text)
        with pytest.raises(decimate.DecimationError):
            decimate.read_bitstream(path)


def test_missing_bitstream_fails(tmp_path):
    with pytest.raises(decimate.DecimationError):
        decimate.read_bitstream(tmp_path / "absent.txt")
