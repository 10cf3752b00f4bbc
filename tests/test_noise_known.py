import math
import re
from pathlib import Path

import pytest

from noovar import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23


def integration_lines():
    deck = (ROOT / "benches" / "noise.sp").read_text()
    found = re.search(r"(?ms)^\* in-band input noise\n(.*?)^\.endc", deck)
    if not found:
        raise ValueError("benches/noise.sp has no '* in-band input noise' block")
    return found.group(1)


def network_deck(network, before_noise=()):
    """The noise deck's integration on a written resistor network, with its divider gain and current printed."""
    return "\n".join([
        "input noise of a resistor network",
        spice.kit_header(),
        network.read_text(),
        ".control",
        "set num_threads=1",
        "op",
        "let divider_gain = v(control)",
        "let divider_current = -i(vsignal)",
        "print divider_gain divider_current",
        *before_noise,
        integration_lines(),
        ".endc",
        ".end",
    ])


def measure(network, folder):
    log, _ = spice.run(network_deck(network), folder, "noise")
    found = spice.values(log)
    for name in ("divider_gain", "divider_current", "input_noise_uvrms"):
        if name not in found:
            raise ValueError(f"{network.name}: no '{name} = number' in the log")
    return found


def test_divider_matches_thermal_noise(tmp_path):
    found = measure(CASES / "noise_divider.sp", tmp_path)
    total = 1 / found["divider_current"]
    shunt = total * found["divider_gain"]
    series = total - shunt
    assert series < shunt / 2

    # input-referred thermal noise of a divider is 4kT Rs (Rs + Rp) / Rp over the band
    density = 4 * BOLTZMANN * 300.15 * series * total / shunt
    expected = 1e6 * math.sqrt(density * (8e6 - 1e3))
    assert found["input_noise_uvrms"] == pytest.approx(expected, rel=0.02)


def test_garbled_network_fails(tmp_path):
    with pytest.raises((spice.SimulationError, ValueError)) as failure:
        measure(CASES / "noise_garbled.sp", tmp_path)
    assert "failed" in str(failure.value) or "noise_garbled" in str(failure.value)
