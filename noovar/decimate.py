"""Reference decimation of the modulator's bits: the words that rtl/noovar_decimator.sv must give.

codes[0] is the sample on bits[14:0] at the first falling clock edge after rst_n rises, with rst_n released in the
clock's high half. The decimator's first bank takes it and, a cycle later, the next sample over it, so word k is the
sinc-squared sum of codes[16 k + 1] to codes[16 k + 31], word 0 being the first that valid marks.
"""

import re
from pathlib import Path

BITS = 15
RATIO = 16
WIDTH = 12
BANKS = 4
WEIGHTS = [min(i + 1, 2 * RATIO - 1 - i) for i in range(2 * RATIO - 1)]
FIRST_SAMPLE = 1
COMBS_BEFORE_VALID = 2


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
    """Falling edge by falling edge through the RTL's registers. Bank 0 takes the first two samples after reset, and
    then the banks take one sample each in turn. Banks 0 and 1 are counted on the edges of banks 2 and 3, and on bank
    2's edge the group's sums, with banks 2 and 3 counted as they stand, and both integrators are registered. Once
    in four groups the combs take the second integrator two and a half cycles later. first_bits, when given, narrows
    the first integrator so that it wraps at 2 ** first_bits."""
    values = _checked_codes(values, words_needed)
    if first_bits is not None and not 1 <= first_bits <= WIDTH:
        raise DecimationError(f"the first integrator must hold 1 to {WIDTH} bits, got {first_bits!r}")
    first_modulus = 1 << (WIDTH if first_bits is None else first_bits)
    modulus = 1 << WIDTH
    count = word_count(len(values))
    padded = values + [0] * (RATIO * (count + COMBS_BEFORE_VALID + 1))
    bank = [0] * BANKS
    count_first = count_second = 0
    group_sum = group_weighted = first = second = group = 0
    sample_delayed = sample_delayed_twice = 0
    combs, found = 0, []
    for edge, code in enumerate(padded):
        taken = max(edge - 1, 0) % BANKS
        if taken == 2:
            first, second = (first + group_sum) % first_modulus, (second + 4 * first + group_weighted) % modulus
            group_sum = count_first + count_second + bank[2] + bank[3]
            group_weighted = 3 * count_first + 2 * count_second + bank[2]
            group = (group + 1) % BANKS
            count_first = bank[0]
        elif taken == 3:
            count_second = bank[1]
        bank[taken] = code

        # the combs
        if taken == 2 and group == 2:
            word = (second - 2 * sample_delayed + sample_delayed_twice) % modulus
            sample_delayed, sample_delayed_twice = second, sample_delayed
            combs += 1
            if combs > COMBS_BEFORE_VALID:
                found.append(word)
                if len(found) == count:
                    break
    return found
