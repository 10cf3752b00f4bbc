import math
import re
import sys
from pathlib import Path

import pytest

from noovar import noise, spice

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23


def ring_line():
    found = re.search(r"(?m)^bring .*$", (ROOT / "benches" / "noise.sp").read_text())
    if not found:
        raise ValueError("benches/noise.sp has no ring frequency source 'bring'")
    return found.group(0)


def weights_deck(pmos_ohm, nmos_ohm):
    """The deck's ring frequency source on two resistor currents, each with its own thermal noise."""
    return "\n".join([
        "ring frequency weights",
        "vsignal top 0 dc 1 ac 1",
        f"rpmos top drain_p {pmos_ohm}",
        "vprobe_p drain_p 0 0",
        f"rnmos top half {nmos_ohm}",
        "vprobe_n half 0 0",
        ring_line(),
        ".control",
        "set num_threads=1",
        "op",
        "let ring_frequency = v(control)",
        "print ring_frequency",
        "noise v(control) vsignal dec 5 1k 8meg 1",
        "setplot noise1",
        "set filetype=binary",
        "write noise_spectra.raw",
        ".endc",
        ".end",
    ])


@pytest.mark.parametrize("pmos_ohm, nmos_ohm", [(10e3, 20e3), (20e3, 10e3)])
def test_frequency_weights_follow_the_other_kind(tmp_path, pmos_ohm, nmos_ohm):
    log, _ = spice.run(weights_deck(pmos_ohm, nmos_ohm), tmp_path, "weights")
    pmos_a, nmos_a = 1 / pmos_ohm, 1 / nmos_ohm
    assert spice.values(log)["ring_frequency"] == pytest.approx(1e6 * pmos_a * nmos_a / (pmos_a + nmos_a), rel=1e-6)

    names, values = noise.read_raw(tmp_path / "noise_spectra.raw")
    _, _, spectra = noise.device_spectra(names, values)
    four_kt = 4 * BOLTZMANN * 300.15
    # df/f = In/(Ip + In) dIp/Ip + Ip/(Ip + In) dIn/In
    frequency = 1e6 * pmos_a * nmos_a / (pmos_a + nmos_a)
    expected_p = frequency * nmos_a / (pmos_a + nmos_a) * math.sqrt(four_kt / pmos_ohm) / pmos_a
    expected_n = frequency * pmos_a / (pmos_a + nmos_a) * math.sqrt(four_kt / nmos_ohm) / nmos_a
    assert spectra["rpmos"][0][0] == pytest.approx(expected_p, rel=0.01)
    assert spectra["rnmos"][0][0] == pytest.approx(expected_n, rel=0.01)


def test_deck_without_its_ring_source_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "noise.sp").write_text("input noise\nhsense control 0 vsense 1k\n.end\n")
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    with pytest.raises(ValueError):
        ring_line()
