"""Mean output code of the modulator at a DC input, from block parameters.

Charge balance at the summing node over many samples:

    I_in + c I_on + (15 - c) I_off + I_fix = 0,   so   c = -(I_in + 15 I_off + I_fix) / (I_on - I_off)

I_in    input current through the source and Rin, at the summing node's voltage (vcm plus the OTA offset)
I_on    mean current of an active element over a sample: its XOR high for the duty fraction of the sample and low
        for the rest, plus the charge of its edges against ideal steps
I_off   current of an element whose XOR stays low
I_fix   current of the fixed element from vrefp
"""

from dataclasses import dataclass

ELEMENTS = 15
TS = 2e-9


@dataclass(frozen=True)
class Blocks:
    input_current_a: float
    element_on_a: float
    element_off_a: float
    fixed_a: float

    def __post_init__(self):
        for name, value in vars(self).items():
            if value != value:
                raise ValueError(f"block parameter {name} is not a number")
        if self.element_on_a <= self.element_off_a:
            raise ValueError("an active element must source more than an idle one")


def active_current(high_a, low_a, duty, edge_charge_c=0.0):
    """Mean current of an element that is high for the duty fraction of a sample."""
    if not 0.5 < duty <= 1.0:
        raise ValueError(f"duty {duty} lies outside 0.5 to 1")
    return duty * high_a + (1 - duty) * low_a + edge_charge_c / TS


def from_dac_line(input_current_a, slope_a, intercept_a, fixed_a):
    """Blocks from the dac's mean current against the code, I_dac = intercept + slope c."""
    idle = (intercept_a - fixed_a) / ELEMENTS
    return Blocks(input_current_a, idle + slope_a, idle, fixed_a)


def mean_code(blocks):
    step = blocks.element_on_a - blocks.element_off_a
    return -(blocks.input_current_a + ELEMENTS * blocks.element_off_a + blocks.fixed_a) / step


def nominal_code(vin):
    return 7.5 - 20.0 * (vin - 0.6)
