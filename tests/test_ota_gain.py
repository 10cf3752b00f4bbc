import math
import re
from pathlib import Path

import pytest

from noovar import spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ota_gain.sp"


def block(pattern, name):
    found = re.search(pattern, DECK.read_text())
    if not found:
        raise ValueError(f"benches/ota_gain.sp has no {name}")
    return found.group(0)


def servo_lines():
    return block(r"(?ms)^\* dc servo on the inverting input\n.*?\n\n", "servo block")


def gain_lines():
    return block(r"(?ms)^[ \t]*\* gain at 100 hz.*?^[ \t]*if gain_db < worst\n.*?^[ \t]*end\n", "gain block")


def measure(network, folder, level=0.6):
    text = "\n".join([
        "known amplifier",
        spice.kit_header(),
        network,
        ".control",
        "set num_threads=1",
        # worst goes in the constant plot before any analysis, as in the deck, so that every plot sees it
        "let worst = 1000",
        f"alter vlevel dc = {level}" if "vlevel" in network else "",
        "op",
        "let vint_v = v(vint)",
        "print vint_v",
        "set millivolts = 600",
        gain_lines(),
        'echo "ota_gain_db = $&worst"',
        ".endc",
        ".end",
    ])
    log, _ = spice.run(text, folder, "gain")
    found = spice.values(log)
    for name in ("ota_gain_db", "vint_v"):
        if name not in found:
            raise ValueError(f"no '{name} = number' in the log")
    return found


def amplifier(gain):
    """An amplifier of the given dc gain from sum against vcm to vint, with one pole at 100 kHz."""
    return "\n".join([
        "vcommon vcm 0 0.6",
        f"eamplifier amplified vcm sum vcm {gain}",
        "rpole amplified vint 1k",
        "cpole vint 0 1.5915n",
    ])


@pytest.mark.parametrize("gain, level", [(2000, 0.42), (300, 0.86)])
def test_servo_holds_the_level_and_reads_the_gain(gain, level, tmp_path):
    found = measure(amplifier(-gain) + "\n" + servo_lines(), tmp_path, level)
    assert found["vint_v"] == pytest.approx(level, abs=1e-4)
    assert found["ota_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_non_inverting_gain_is_refused(tmp_path):
    network = amplifier(2000) + "\nvsignal sum vcm dc 0 ac 1\n"
    with pytest.raises(spice.SimulationError):
        measure(network, tmp_path)


def test_deck_without_its_gain_block_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(__import__(__name__), "DECK", tmp_path / "empty.sp")
    (tmp_path / "empty.sp").write_text("ota dc gain\n.end\n")
    with pytest.raises(ValueError):
        gain_lines()
