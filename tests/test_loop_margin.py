import cmath
import math
import re
from pathlib import Path

import pytest

from noovar import spice

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["vi_loops.sp", "ota_reset_loop.sp"]
BLOCK = re.compile(r"(?ms)^[ \t]*\* tian loop gain, voltage then current injection\n.*?^[ \t]*let dc_gain_db = loop_db\[0\]\n")

# an inverting gain with one pole drives the probe through 1 kohm into 1 kohm and a capacitor at the load side
LOOP = """\
vprobe load drive 0
iinject 0 load dc 0 ac 0
eamplifier gain 0 load 0 {gain}
rpole gain pole 1k
cpole pole 0 159.15p
ebuffer buffered 0 pole 0 1
rdriver buffered drive 1k
rload load 0 1k
cload load 0 10.61p
"""


def margin_lines(deck):
    found = BLOCK.search((ROOT / "benches" / deck).read_text())
    if not found:
        raise ValueError(f"benches/{deck} has no loop-gain block")
    return found.group(0)


def expected(gain):
    """Loop gain gain/2 with poles at 1 MHz and 30 MHz: unity-gain frequency in MHz and phase margin."""
    def loop(frequency):
        return -gain / 2 / ((1 + 1j * frequency / 1e6) * (1 + 1j * frequency / 30e6))
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return low / 1e6, 180 + math.degrees(cmath.phase(loop(low)))


def measure(deck, gain, folder):
    text = "\n".join([
        "known loop",
        LOOP.replace("{gain}", str(gain)),
        ".control",
        "set num_threads=1",
        "set probe = vprobe",
        "set inject = iinject",
        "set driven = drive",
        "set load = load",
        "set start = 1k",
        "set stop = 10g",
        margin_lines(deck),
        'echo "margin_deg = $&margin"',
        'echo "unity_mhz = $&unity_mhz"',
        'echo "gain_db = $&dc_gain_db"',
        ".endc",
        ".end",
    ])
    log, _ = spice.run(text, folder, "loop")
    found = spice.values(log)
    for name in ("margin_deg", "unity_mhz", "gain_db"):
        if name not in found:
            raise ValueError(f"no '{name} = number' in the log")
    return found


def test_both_decks_share_one_block():
    first, second = ([line.strip() for line in margin_lines(deck).splitlines()] for deck in DECKS)
    assert first == second


@pytest.mark.parametrize("deck", DECKS)
def test_known_loop_gives_its_margin(deck, tmp_path):
    found = measure(deck, -100, tmp_path)
    unity_mhz, margin_deg = expected(-100)
    assert found["gain_db"] == pytest.approx(20 * math.log10(50), abs=0.05)
    assert found["unity_mhz"] == pytest.approx(unity_mhz, rel=0.02)
    assert found["margin_deg"] == pytest.approx(margin_deg, abs=0.5)
    assert 40 < margin_deg < 60


def test_loop_below_unity_is_refused(tmp_path):
    with pytest.raises(spice.SimulationError):
        measure(DECKS[0], -1, tmp_path)


def test_positive_feedback_is_refused(tmp_path):
    with pytest.raises(spice.SimulationError):
        measure(DECKS[1], 100, tmp_path)
