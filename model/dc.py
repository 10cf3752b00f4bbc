"""Mean output code of the modulator at a DC input, from block parameters.

The summing node carries no mean current once the loop has settled:

    I_in + A + B c = 0,   so   c = -(I_in + A) / B

I_in  input current through the source and Rin, at the summing node's mean voltage
A     mean current of the DAC with every element idle: 15 elements low and the fixed element from vrefp
B     mean current that one more active element adds over a sample, its return to zero and edges included
"""

from dataclasses import dataclass

import numpy as np

LEVELS = 15
SETTLING = 20
LENGTH = 4000


@dataclass(frozen=True)
class Blocks:
    input_current_a: float
    dac_intercept_a: float
    dac_step_a: float

    def __post_init__(self):
        for name, value in vars(self).items():
            if not np.isfinite(value):
                raise ValueError(f"block parameter {name} is not a number")
        if self.dac_step_a <= 0:
            raise ValueError("the DAC current must rise with the code")


def mean_code(blocks):
    code = -(blocks.input_current_a + blocks.dac_intercept_a) / blocks.dac_step_a
    if not 0 <= code <= LEVELS:
        raise ValueError(f"the input needs a mean code of {code:.2f}, outside what the DAC can balance")
    return code


def nominal_code(vin):
    return 7.5 - 20.0 * (vin - 0.6)


def ideal_codes(mean_code, length=LENGTH):
    """Codes of an ideal second-order loop, NTF (1 - 1/z)^2, at a DC input of mean_code."""
    if not 0 <= mean_code <= LEVELS:
        raise ValueError(f"mean code {mean_code} lies outside 0 to {LEVELS}")
    last = before = 0.0
    codes = np.empty(length)
    for n in range(length):
        wanted = mean_code + 2 * last - before
        code = min(LEVELS, max(0, round(wanted)))
        before, last = last, code - wanted
        codes[n] = code
    return codes[SETTLING:]
