"""Block simulations that feed the model's mean code: OTA offset, input current and the DAC's mean current."""

from pathlib import Path

import numpy as np

from model import dc
from noovar import edges, spice

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "noovar.spice"


RAMP = 1e-9


def ramp(level):
    return f"pwl(0 0 {RAMP:.3g} {level})"


def sources(vdd, vrefp, vcm, vin, trim=16, driven=False, test_open=True, source=None):
    """Bench sources around one noovar instance named xdut, ramped from zero for a run with uic.
    A driven bench brings its own clk and rst_n. source, when given, holds the lines that drive node source in
    place of the ramp to vin."""
    bits = [(trim >> k) & 1 for k in range(5)]
    lines = [
        f"vsupply vdd 0 {ramp(vdd)}", f"vsupplyd vddd 0 {ramp(vdd)}", f"vreference vrefp 0 {ramp(vrefp)}",
        "vreferencen vrefn 0 0", f"vcommon vcm 0 {ramp(vcm)}", f"vmiddle vmid 0 {ramp(0.6)}",
        f"ibiasing ibias 0 {ramp('20u')}", source or f"vsource source 0 {ramp(vin)}", "rsource source vin 1k",
    ]
    lines += [f"vtrim{k} trim{k} 0 {ramp(vdd) if bit else 0}" for k, bit in enumerate(bits)]
    if not driven:
        lines += ["vclock clk 0 0", "vreset rst_n 0 0"]
    lines.append(f"vtest test_open 0 {ramp(vdd) if test_open else 0}")
    bits_out = " ".join(f"b{k}" for k in range(15))
    lines.append(f"xdut vin vcm vmid vrefp vrefn ibias clk rst_n test_open trim0 trim1 trim2 trim3 trim4 {bits_out} vdd vddd 0 noovar")
    lines += [f"cload{k} b{k} 0 5f" for k in range(15)]
    return "\n".join(lines) + "\n"


def summing_point(prefix, folder, vin, vdd, vrefp, vcm):
    """Summing-node voltage and input current with the integrator held in reset, from an operating point."""
    folder = Path(folder)

    # integrator held in reset, so the OTA alone sets the summing node. Only the integrator, the bias and the DAC with
    # its xors take part. In test mode the V-to-I's tuning resistor carries no current from vint, so it is left out,
    # and an operating point replaces the transient from a supply ramp that the whole modulator needs.
    xors = "\n".join(f"xxor{k} x{k} vrefn vrefn vrefp vrefn sg13g2_xor2_1" for k in range(15))
    elements = " ".join(f"x{k}" for k in range(15))
    deck = f"""* offset and input current
{prefix}
vsupply vdd 0 {vdd}
vreference vrefp 0 {vrefp}
vreferencen vrefn 0 0
vcommon vcm 0 {vcm}
ibiasing ibias 0 20u
vsource source 0 {vin}
rsource source vin 1k
vtest test_open 0 {vdd}
vrun run 0 0
xbias ibias iota ivi vdd 0 noovar_bias
rivi ivi 0 10k
xrc vin sum vint 0 noovar_rc
xota sum vcm vint iota vdd 0 noovar_ota
xswitches sum vint run run test_open vdd 0 noovar_switches
{xors}
xdac {elements} sum vrefp 0 noovar_dac
.op
.control
run
let vsum = v(sum)
let vpin = v(vin)
let vsrc = v(source)
print vsum vpin vsrc
.endc
"""
    log, cpu_top = spice.run(deck, folder, "offset")
    if "transient op" in log.lower():
        raise spice.SimulationError(f"the offset deck found no operating point; see {folder}/offset.log")
    found = spice.values(log)
    if not {"vsum", "vpin", "vsrc"} <= set(found):
        raise spice.SimulationError(f"the offset deck printed no summing voltage; see {folder}/offset.log")
    return {"vsum_v": found["vsum"], "input_current_a": (found["vsrc"] - found["vpin"]) / 1e3, "cpu_s": cpu_top}


def dc_parameters(prefix, folder, vin, vdd, vrefp, vcm):
    """Summing-node voltage, input current and the DAC's conductance at this corner."""
    folder = Path(folder)
    point = summing_point(prefix, folder, vin, vdd, vrefp, vcm)
    vsum, input_current, cpu_top = point["vsum_v"], point["input_current_a"], point["cpu_s"]

    # dac conductance seen from the summing node, elements driven by real xors held low
    step = 0.01
    xors = [f"xxor{copy}{k} x{copy}{k} 0 0 vrefp vrefn sg13g2_xor2_1" for copy in ("low", "high") for k in range(15)]
    dacs = []
    for copy, level in (("low", vsum - step / 2), ("high", vsum + step / 2)):
        inputs = " ".join(f"x{copy}{k}" for k in range(15))
        dacs += [f"xdac{copy} {inputs} sum{copy} vrefp 0 noovar_dac", f"vsum{copy} sum{copy} 0 {level}"]
    deck = f"""* dac conductance
{prefix}
vsupply vdd 0 {vdd}
vreference vrefp 0 {vrefp}
vreferencen vrefn 0 0
{chr(10).join(xors)}
{chr(10).join(dacs)}
.op
.control
run
let current_low = i(vsumlow)
let current_high = i(vsumhigh)
print current_low current_high
.endc
"""
    log, cpu_dac = spice.run(deck, folder, "conductance")
    found = spice.values(log)
    if "current_low" not in found or "current_high" not in found:
        raise spice.SimulationError(f"the dac conductance deck printed no currents; see {folder}/conductance.log")
    conductance = (found["current_low"] - found["current_high"]) / step
    if not conductance > 0:
        raise spice.SimulationError(f"the dac conductance came out at {conductance:g} S")

    return {"vsum_v": vsum, "offset_v": vsum - vcm, "input_current_a": input_current, "dac_conductance_s": conductance,
            "cpu_s": cpu_top + cpu_dac}


def element_spread(prefix, folder, vdd, vrefp, vcm):
    """Sigma over mean of the 15 element currents, each xor high on its own supply source and the sum held at vcm."""
    folder = Path(folder)
    xors = "\n".join(f"vreference{k} vrefp{k} vrefp 0\nxxor{k} x{k} vrefp vrefn vrefp{k} vrefn sg13g2_xor2_1"
                     for k in range(15))
    elements = " ".join(f"x{k}" for k in range(15))
    currents = "\n".join(f"let element{k} = -i(vreference{k})" for k in range(15))
    names = " ".join(f"element{k}" for k in range(15))
    deck = f"""* dac element spread
{prefix}
vsupply vdd 0 {vdd}
vreference vrefp 0 {vrefp}
vreferencen vrefn 0 0
vsum sum 0 {vcm}
{xors}
xdac {elements} sum vrefp 0 noovar_dac
.op
.control
run
{currents}
print {names}
.endc
"""
    log, cpu = spice.run(deck, folder, "elements")
    found = spice.values(log)
    values = [found.get(f"element{k}") for k in range(15)]
    if any(value is None for value in values):
        raise spice.SimulationError(f"the element deck printed fewer than 15 currents; see {folder}/elements.log")
    return {"element_spread": spread(values), "element_currents_a": values, "cpu_s": cpu}


def spread(values):
    """Sigma over mean of a set of values of one sign."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise spice.SimulationError("a spread needs two or more finite values")
    mean = float(np.mean(values))
    if not mean > 0 or not np.all(values > 0):
        raise spice.SimulationError("a spread needs values of one sign")
    return float(np.std(values, ddof=1) / mean)


# two stretches of the code sequence that an ideal loop gives at a low and a high mean code, as the ring's arcs.
# Constant codes read 2 uA high against such sequences at mid-scale, so they are not used.
LINE_MEANS = (4.37, 10.63)
LINE_SAMPLES = 24
LINE_SKIPPED = 2
RESET_SAMPLES = 2


def arcs(codes, start=0):
    """Flips of a ring whose edge advances by each code in turn."""
    rows, first = [], start
    for code in codes:
        rows.append([1 if (k - first) % 15 < code else 0 for k in range(15)])
        first = (first + int(code)) % 15
    return rows, first


def line_codes():
    """The code of every sample of the pattern, resets included."""
    codes = [0] * RESET_SAMPLES
    for mean in LINE_MEANS:
        codes += [int(code) for code in dc.ideal_codes(mean)[:LINE_SAMPLES]]
    return codes


def line_pattern():
    rows, _ = arcs(line_codes()[RESET_SAMPLES:])
    return np.array([[0] * 15] * RESET_SAMPLES + rows, dtype=int)


def stretch_windows(first_edge, ts=edges.TS):
    """(start, stop) of the averaged samples of each stretch. A sample's current flows about half a period late."""
    windows = []
    for index in range(len(LINE_MEANS)):
        first = RESET_SAMPLES + index * LINE_SAMPLES + LINE_SKIPPED
        last = RESET_SAMPLES + (index + 1) * LINE_SAMPLES
        windows.append((first_edge + (first + 0.5) * ts, first_edge + (last + 0.5) * ts))
    return windows


def stretch_means():
    """Mean code of the averaged samples of each stretch."""
    codes = line_codes()
    found = []
    for index in range(len(LINE_MEANS)):
        first = RESET_SAMPLES + index * LINE_SAMPLES + LINE_SKIPPED
        found.append(float(np.mean(codes[first:RESET_SAMPLES + (index + 1) * LINE_SAMPLES])))
    return found


def line_from_means(currents, codes):
    """Intercept and step per code of the mean dac current, I = A + B c, through two stretches."""
    if len(currents) != 2 or len(codes) != 2 or not all(np.isfinite([*currents, *codes])):
        raise spice.SimulationError("the dac line needs two finite mean currents and their codes")
    step = (currents[1] - currents[0]) / (codes[1] - codes[0])
    if not step > 0:
        raise spice.SimulationError(f"the dac current does not rise with the code (step {step:g} A)")
    return float(currents[0] - step * codes[0]), float(step)


def at_summing_voltage(currents, voltages, target, conductance):
    """Dac currents moved from the summing-node voltages at which they were measured to one target voltage."""
    return [current - conductance * (target - voltage) for current, voltage in zip(currents, voltages)]


def dac_line(prefix, folder, vdd, vsum, conductance):
    """Mean current of the real sampler, xors and dac into the integrator over two stretches of codes."""
    folder = Path(folder)
    flips = line_pattern()

    # input set near balance for each stretch, so that vint stays in range
    points = [(0, 0.6)]
    for index, mean in enumerate(LINE_MEANS):
        level = 0.6 + (7.5 - mean) / 20
        begin = edges.FIRST_SAMPLE + (RESET_SAMPLES + index * LINE_SAMPLES) * edges.TS - edges.TS
        points += [(begin, points[-1][1]), (begin + 0.1e-9, level)]
    # A looser reltol moved the mean current by 0.01 of a step and runs three times faster. Steps of up to 40 or
    # 60 ps moved the step by 0.5 %, about 0.05 LSB at the ends of the range, so the 20 ps limit stays.
    deck = edges.deck(prefix, flips, vdd, input_source=edges.pwl(points), reltol="1e-3", step=20e-12)
    log, cpu = spice.run(deck, folder, "edges")
    if "transient op" in log.lower():
        raise spice.SimulationError("the dac line deck fell back to a transient operating point")
    times, traces = edges.read_waveforms(folder / "edges.txt")
    clock_edges = edges.crossings(times, traces["clk"], vdd / 2, rising=True)
    first = clock_edges[clock_edges > edges.FIRST_SAMPLE - edges.TS / 2]
    if len(first) == 0:
        raise spice.SimulationError("the dac line deck shows no clock edge")
    windows = stretch_windows(first[0])
    currents = [edges.mean_between(times, traces["probe"], start, stop) for start, stop in windows]
    voltages = [edges.mean_between(times, traces["sum"], start, stop) for start, stop in windows]

    # the integrator's summing node does not sit at vsum here, so the currents are taken back to it
    intercept, step = line_from_means(at_summing_voltage(currents, voltages, vsum, conductance), stretch_means())
    return {"dac_intercept_a": intercept, "dac_step_a": step, "summing_voltages_v": voltages, "cpu_s": cpu}
