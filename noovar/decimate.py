"""Reference decimation of the modulator's bits: the words that rtl/noovar_decimator.sv must give.

codes[0] is the sample that the decimator takes on the first falling clock edge after rst_n rises, with rst_n
released in the clock's high half. Word k is then the sinc-squared sum of codes[16 k + 13] to codes[16 k + 43], the
first word that valid marks.
"""

import re
from pathlib import Path

BITS = 15
RATIO = 16
WIDTH = 12
SECTION = 4
WEIGHTS = [min(i + 1, 2 * RATIO - 1 - i) for i in range(2 * RATIO - 1)]
FIRST_SAMPLE = 13
COMBS_BEFORE_VALID = 4


class DecimationError(ValueError):
    pass


def read_bitstream(path):
    """Samples of a bitstream file: 15 binary digits a line, bits[14] first, // starting a comment line."""
    path = Path(path)
    if not path.is_file():
        raise DecimationError(f"{path}: no such bitstream file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("//"):
            continue
        if not re.fullmatch(r"[01]{15}", text):
            raise DecimationError(f"{path}:{number}: expected 15 binary digits, read {text[:40]!r}")
        rows.append(int(text, 2))
    if not rows:
        raise DecimationError(f"{path} holds no samples")
    return rows


def write_bitstream(path, rows, comment=None):
    lines = [f"// {line}" for line in (comment or "").splitlines()]
    lines += [format(_checked_row(row), "015b") for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def _checked_row(row):
    if isinstance(row, bool) or not isinstance(row, int) or not 0 <= row < 1 << BITS:
        raise DecimationError(f"a sample must be a {BITS}-bit integer, got {row!r}")
    return row


def codes(rows):
    """Popcount of every sample."""
    return [bin(_checked_row(row)).count("1") for row in rows]


def word_count(length):
    """Valid words that a record of length samples gives in full."""
    last = FIRST_SAMPLE + len(WEIGHTS)
    return 0 if length < last else (length - last) // RATIO + 1


def _checked_codes(values, words_needed=1):
    values = list(values)
    for value in values:
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= BITS:
            raise DecimationError(f"a code must be an integer from 0 to {BITS}, got {value!r}")
    if word_count(len(values)) < words_needed:
        raise DecimationError(f"{len(values)} samples give {word_count(len(values))} words, fewer than the "
                              f"{words_needed} needed")
    return values


def exact_words(values, words_needed=1):
    """Sinc-squared sums in unbounded integers, one a valid word."""
    values = _checked_codes(values, words_needed)
    return [sum(weight * values[RATIO * k + FIRST_SAMPLE + i] for i, weight in enumerate(WEIGHTS))
            for k in range(word_count(len(values)))]


def words(values, words_needed=1):
    """The words that data[11:0] must give, each valid word in turn."""
    return [word % (1 << WIDTH) for word in exact_words(values, words_needed)]


def pipeline_words(values, first_bits=None, words_needed=1):
    """Cycle by cycle through the RTL's registers: the registered counts, the integrators' 4-bit sections with
    their registered carries, and the combs behind the integrators' taps. first_bits, when given, narrows the first
    integrator's high section so that the first integrator wraps at 2 ** first_bits."""
    values = _checked_codes(values, words_needed)
    if first_bits is not None and not 2 * SECTION <= first_bits <= WIDTH:
        raise DecimationError(f"the first integrator must keep its two lower {SECTION}-bit sections")
    high_modulus = 1 << ((WIDTH if first_bits is None else first_bits) - 2 * SECTION)
    section = 1 << SECTION
    count = word_count(len(values))
    padded = values + [0] * (RATIO * (count + COMBS_BEFORE_VALID + 1))
    held = code = phase = 0
    first = [0, 0, 0]
    second = [0, 0, 0]
    first_carry = [0, 0]
    second_carry = [0, 0]
    tap = (0,) * 8
    sample_delayed = difference = difference_delayed = 0
    combs, found = 0, []
    for captured in padded:
        if phase == RATIO - 1:
            word = difference - difference_delayed
            low, middle, high, first_middle, first_high, first_carry_middle, carry_low, carry_middle = tap
            sample = (low + (middle + first_middle + carry_low) * section
                      + (high + 2 * first_high + first_carry_middle + carry_middle) * section ** 2) % (1 << WIDTH)
            tap = (*second, first[1], first[2], first_carry[1], *second_carry)
            sample_delayed, difference, difference_delayed = sample, sample - sample_delayed, difference
            combs += 1
            if combs > COMBS_BEFORE_VALID:
                found.append(word % (1 << WIDTH))
                if len(found) == count:
                    break
        first_sums = [first[0] + code, first[1] + first_carry[0], first[2] + first_carry[1]]
        second_sums = [second[0] + first[0], second[1] + first[1] + second_carry[0],
                       second[2] + first[2] + second_carry[1]]
        first_carry = [first_sums[0] // section, first_sums[1] // section]
        second_carry = [second_sums[0] // section, second_sums[1] // section]
        first = [first_sums[0] % section, first_sums[1] % section, first_sums[2] % high_modulus]
        second = [total % section for total in second_sums]
        held, code, phase = captured, held, (phase + 1) % RATIO
    return found
