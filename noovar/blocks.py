"""Block simulations that feed the model's mean code: OTA offset, input current and DAC element currents."""

from pathlib import Path

import numpy as np

from noovar import edges, spice

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "noovar.spice"


def sources(vdd, vrefp, vcm, vin, trim=16, driven=False, test_open=True):
    """Bench sources around one noovar instance named xdut. A driven bench brings its own clk and rst_n."""
    bits = [(trim >> k) & 1 for k in range(5)]
    lines = [
        f"vsupply vdd 0 {vdd}", f"vsupplyd vddd 0 {vdd}", f"vreference vrefp 0 {vrefp}", "vreferencen vrefn 0 0",
        f"vcommon vcm 0 {vcm}", "vmiddle vmid 0 0.6", "ibiasing ibias 0 20u",
        f"vsource source 0 {vin}", "rsource source vin 1k",
    ]
    lines += [f"vtrim{k} trim{k} 0 {vdd if bit else 0}" for k, bit in enumerate(bits)]
    if not driven:
        lines += ["vclock clk 0 0", "vreset rst_n 0 0"]
    lines.append(f"vtest test_open 0 {vdd if test_open else 0}")
    bits_out = " ".join(f"b{k}" for k in range(15))
    lines.append(f"xdut vin vcm vmid vrefp vrefn ibias clk rst_n test_open trim0 trim1 trim2 trim3 trim4 {bits_out} vdd vddd 0 noovar")
    lines += [f"cload{k} b{k} 0 5f" for k in range(15)]
    return "\n".join(lines) + "\n"


def dc_parameters(prefix, folder, vin, vdd, vrefp, vcm):
    """Summing-node voltage, input current and element currents at this corner, in amperes and volts."""
    folder = Path(folder)

    # integrator held in reset, so the OTA alone sets the summing node
    deck = f"""* offset and input current
{prefix}
.include {TOP}
{sources(vdd, vrefp, vcm, vin)}
.tran 10p 10n
.meas tran vsum find v(xdut.sum) at=9.9n
.meas tran vpin find v(vin) at=9.9n
.meas tran vsrc find v(source) at=9.9n
"""
    log, cpu_top = spice.run(deck, folder, "offset")
    found = spice.values(log)
    vsum = found["vsum"]
    input_current = (found["vsrc"] - found["vpin"]) / 1e3

    # elements from real XORs, held high, held low, and left open
    xors = []
    for copy, (a, b) in (("high", ("vdd", "0")), ("low", ("0", "0"))):
        for k in range(15):
            xors.append(f"xxor{copy}{k} x{copy}{k} {a} {b} vrefp vrefn sg13g2_xor2_1")
    dacs = []
    for copy in ("high", "low", "open"):
        inputs = " ".join(f"x{copy}{k}" for k in range(15))
        dacs.append(f"xdac{copy} {inputs} sum{copy} vrefp 0 noovar_dac")
        dacs.append(f"vsum{copy} sum{copy} 0 {vsum}")
    deck = f"""* element currents
{prefix}
vsupply vdd 0 {vdd}
vreference vrefp 0 {vrefp}
vreferencen vrefn 0 0
{chr(10).join(xors)}
{chr(10).join(dacs)}
.op
.control
run
let current_high = i(vsumhigh)
let current_low = i(vsumlow)
let current_open = i(vsumopen)
print current_high current_low current_open
.endc
"""
    log, cpu_dac = spice.run(deck, folder, "elements")
    found = spice.values(log)
    try:
        high, low, fixed = found["current_high"], found["current_low"], found["current_open"]
    except KeyError as error:
        raise spice.SimulationError(f"element currents missing from {folder}/elements.log") from error
    return {
        "vsum_v": vsum, "offset_v": vsum - vcm, "input_current_a": input_current,
        "element_high_a": (high - fixed) / 15, "element_low_a": (low - fixed) / 15, "fixed_a": fixed,
        "cpu_s": cpu_top + cpu_dac,
    }


# constant codes for the dac line, one stretch each, with the ring's rotation
LINE_CODES = (4, 11)
LINE_SAMPLES = 6
LINE_SKIPPED = 1
RESET_SAMPLES = 2


def rotating_flips(code, samples, start=0):
    """Flips of a ring that advances by code stages in every sample."""
    rows = []
    for n in range(samples):
        first = (start + n * code) % 15
        rows.append([1 if (k - first) % 15 < code else 0 for k in range(15)])
    return rows


def line_pattern():
    flips = [[0] * 15] * RESET_SAMPLES
    position = 0
    for code in LINE_CODES:
        flips += rotating_flips(code, LINE_SAMPLES, position)
        position = (position + LINE_SAMPLES * code) % 15
    return np.array(flips, dtype=int)


def stretch_windows(first_edge, ts=edges.TS):
    """(start, stop) of the averaged samples of each code, from the clock edge of the first sample."""
    windows = []
    for index in range(len(LINE_CODES)):
        first = RESET_SAMPLES + index * LINE_SAMPLES + LINE_SKIPPED
        windows.append((first_edge + first * ts, first_edge + (RESET_SAMPLES + (index + 1) * LINE_SAMPLES) * ts))
    return windows


def line_from_means(means):
    """Slope (per code) and intercept of the mean dac current against the code."""
    (low, high), (current_low, current_high) = LINE_CODES, means
    slope = (current_high - current_low) / (high - low)
    if not slope > 0:
        raise spice.SimulationError(f"the dac current does not rise with the code (slope {slope:g} A)")
    return slope, current_low - low * slope


def dac_line(prefix, folder, vdd):
    """Mean current of the real sampler, xors and dac into the integrator at two constant codes."""
    folder = Path(folder)
    flips = line_pattern()

    # input set near balance for each stretch, so that vint stays in range
    points = [(0, 0.6)]
    for index, code in enumerate(LINE_CODES):
        level = 0.6 + (7.5 - code) / 20
        begin = edges.FIRST_SAMPLE + (RESET_SAMPLES + index * LINE_SAMPLES) * edges.TS - edges.TS
        points += [(begin, points[-1][1]), (begin + 0.1e-9, level)]
    # a looser reltol moved the mean current by 0.01 of a step and runs three times faster
    deck = edges.deck(prefix, flips, vdd, input_source=edges.pwl(points), reltol="1e-3", step=20e-12)
    log, cpu = spice.run(deck, folder, "edges")
    if "transient op" in log.lower():
        raise spice.SimulationError("the dac line deck fell back to a transient operating point")
    times, traces = edges.read_waveforms(folder / "edges.txt")
    clock_edges = edges.crossings(times, traces["clk"], vdd / 2, rising=True)
    first = clock_edges[clock_edges > edges.FIRST_SAMPLE - edges.TS / 2]
    if len(first) == 0:
        raise spice.SimulationError("the dac line deck shows no clock edge")
    means = [edges.mean_between(times, traces["probe"], start, stop) for start, stop in stretch_windows(first[0])]
    slope, intercept = line_from_means(means)
    return {"dac_slope_a": slope, "dac_intercept_a": intercept, "cpu_s": cpu}
