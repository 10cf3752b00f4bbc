"""DAC edge charges and loop delay from the sampler, its xors and the DAC into the integrator."""

import os
import time
from pathlib import Path

import numpy as np

from noovar import spice

TS = 2e-9
STAGES = 15
VREFP = 1.2
VCM = 0.6
FIRST_SAMPLE = 7e-9
STEP = 5e-12
SEED = 20

# Charge windows open after the clock edge and before the early rank's falls, so that every edge of a sample falls
# in its own window.
WINDOW_START = 0.15e-9

# preamble samples, each a count of stages flipping: rise only, two full glitches, fall only
PREAMBLE = [0, 0, 15, 15, 15, 0, 0]
RISE_SAMPLE, GLITCH_SAMPLE, FALL_SAMPLE = 2, 3, 5
RANDOM_SAMPLES = 26


def flip_pattern(seed=SEED, random_samples=RANDOM_SAMPLES):
    """Flips x[n][k] (1 when stage k flipped in sample n): the preamble, then random counts and subsets."""
    generator = np.random.default_rng(seed)
    rows = [[1] * STAGES if count else [0] * STAGES for count in PREAMBLE]
    for _ in range(random_samples):
        count = int(generator.integers(0, STAGES + 1))
        row = [0] * STAGES
        for k in generator.choice(STAGES, size=count, replace=False):
            row[int(k)] = 1
        rows.append(row)
    return np.array(rows, dtype=int)


def counts(flips):
    """c[n], c[n-1] and the double flips d[n] of a flip pattern (before the first sample nothing flipped)."""
    flips = np.asarray(flips, dtype=int)
    if flips.ndim != 2 or flips.shape[1] != STAGES or not np.isin(flips, (0, 1)).all():
        raise ValueError(f"flip pattern must be rows of {STAGES} zeros and ones")
    previous = np.vstack([np.zeros((1, STAGES), dtype=int), flips[:-1]])
    return flips.sum(axis=1), previous.sum(axis=1), (flips * previous).sum(axis=1)


def phases(flips):
    """Ring phase levels p[n][k] that give the flips: each flip toggles its stage."""
    return np.cumsum(np.asarray(flips, dtype=int), axis=0) % 2


def crossings(times, values, level, rising=True):
    """Interpolated times where values cross level in one direction."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 2:
        raise ValueError("crossings needs equal time and value arrays of at least two points")
    if not np.all(np.isfinite(values)) or not np.all(np.diff(times) > 0):
        raise ValueError("crossings needs finite values on increasing times")
    below = values < level
    found = np.nonzero(below[:-1] & ~below[1:])[0] if rising else np.nonzero(~below[:-1] & below[1:])[0]
    fraction = (level - values[found]) / (values[found + 1] - values[found])
    return times[found] + fraction * (times[found + 1] - times[found])


def mean_between(times, values, start, end):
    """Time average of values over [start, end]."""
    inside = (times >= start) & (times <= end)
    if inside.sum() < 2:
        raise ValueError(f"no samples between {start:.4g} and {end:.4g} s")
    return float(np.trapezoid(values[inside], times[inside]) / (times[inside][-1] - times[inside][0]))


def midpoint(times, values, edge, before, after, rising):
    """First 50 % crossing after edge between the mean levels over the windows before and after."""
    low, high = mean_between(times, values, *before), mean_between(times, values, *after)
    if rising != (high > low):
        raise ValueError(f"step after {edge:.4g} s goes the wrong way ({low:.4g} to {high:.4g})")
    found = crossings(times, values, (low + high) / 2, rising)
    found = found[found > edge]
    if found.size == 0:
        raise ValueError(f"no 50 % crossing after {edge:.4g} s")
    return float(found[0])


def window_charges(times, values, starts, width):
    """Integral of values over [start, start + width] for each start."""
    charges = []
    for start in starts:
        if start < times[0] or start + width > times[-1]:
            raise ValueError(f"window at {start:.4g} s runs outside the waveform")
        inside = (times > start) & (times < start + width)
        grid = np.concatenate([[start], times[inside], [start + width]])
        charges.append(np.trapezoid(np.interp(grid, times, values), grid))
    return np.array(charges)


def fit_charges(flips, errors):
    """Least squares of the charge error per sample on rise-only, fall-only and glitch counts, with an offset."""
    count, previous, double = counts(flips)
    errors = np.asarray(errors, dtype=float)
    if errors.shape != count.shape or not np.all(np.isfinite(errors)):
        raise ValueError("one finite charge error per sample is needed")
    columns = np.column_stack([np.ones_like(count), count - double, previous - double, double]).astype(float)
    if np.linalg.matrix_rank(columns) < 4:
        raise ValueError("the flip pattern cannot separate rises, falls and glitches")
    solution, _, _, _ = np.linalg.lstsq(columns, errors, rcond=None)
    residual = errors - columns @ solution
    return {"charge_offset_c": solution[0], "charge_rise_c": solution[1], "charge_fall_c": solution[2],
            "charge_glitch_c": solution[3], "charge_residual_c": float(np.sqrt(np.mean(residual ** 2)))}


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4e} {v:.4g}" for t, v in points) + ")"


def phase_source(levels, vdd, edge=60e-12):
    """PWL of one ring phase that settles half a period before each sample's clock edge."""
    points, level = [(0, 0)], 0
    for n, new in enumerate(levels):
        if new != level:
            change = FIRST_SAMPLE + n * TS - TS / 2
            points += [(change, level * vdd), (change + edge, new * vdd)]
            level = new
    return pwl(points)


def deck(prefix, flips, vdd=1.2, input_source=None, reltol="1e-4", step=STEP):
    levels = phases(flips)
    input_source = input_source or str(VCM)
    sources = "\n".join(f"vphase{k} phase_source{k} 0 {phase_source(levels[:, k], vdd)}\n"
                        f"rphase{k} phase_source{k} p{k} 1k" for k in range(STAGES))
    stop = FIRST_SAMPLE + (len(flips) + 1) * TS
    nodes = " ".join(f"p{k}" for k in range(STAGES))
    bits = " ".join(f"x{k}" for k in range(STAGES))
    buffered = " ".join(f"b{k}" for k in range(STAGES))
    loads = "\n".join(f"cload{k} b{k} 0 3f" for k in range(STAGES))
    return f"""* sampler, dac and integrator edges
{prefix}
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5
vsampler sampler_supply 0 {vdd}
rsampler sampler_supply vdd_sampler 0.5
vrefp vrefp_source 0 {VREFP}
rrefp vrefp_source vrefp 0.5
vfixed fixed_source 0 {VREFP}
rfixed fixed_source vrefp_fixed 0.5
vrefn vrefn 0 0
vcm vcm_source 0 {VCM}
rcm vcm_source vcm 10
vmid vmid_source 0 {VCM}
rmid vmid_source vmid 10
vin input_source 0 {input_source}
rin input_source vin 1k
vtest test_open 0 0
ibias ibias 0 20u

* clock and reset through real edges
vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 0.95n {TS})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 2n 0 2.06n {vdd})
rreset reset_source rst_n 1k
{sources}

xsampler clk rst_n {nodes} {bits} {buffered} run vrefp vrefn vdd_sampler 0 noovar_sampler
{loads}
xdac {bits} dac_sum vrefp_fixed 0 noovar_dac
vprobe dac_sum sum 0

* integrator
xbias ibias iota ivi vdd 0 noovar_bias
xota sum vcm vint iota vdd 0 noovar_ota
xrc vin sum vint 0 noovar_rc
xswitches sum vint run rst_n test_open vdd 0 noovar_switches
rivi ivi 0 10k

* klu gives the same waveforms as the default solver in less time
.option klu
.control
set num_threads=1
option reltol={reltol} method=gear
save v(clk) v(sum) i(vprobe) i(vsampler) i(vrefp) i(vfixed) v(x0) v(run) v(xsampler.clock_early0) v(xsampler.clock_late0)
tran {step} {stop:.4e}
linearize v(clk) v(sum) i(vprobe) i(vsampler) i(vrefp) i(vfixed) v(x0) v(run) v(xsampler.clock_early0) v(xsampler.clock_late0)
wrdata edges.txt v(clk) v(sum) i(vprobe) i(vsampler) i(vrefp) i(vfixed) v(x0) v(run) v(xsampler.clock_early0) v(xsampler.clock_late0)
.endc
"""


def swap_cell(prefix, cell, netlist):
    """The prefix with another netlist of one cell, such as an extracted ring or a sampler variant, in place of its
    schematic."""
    if not Path(netlist).is_file():
        raise spice.SimulationError(f"no netlist of {cell} at {netlist}")
    schematic = f".include {spice.ROOT / 'cells' / (cell + '.spice')}"
    if schematic not in prefix:
        raise spice.SimulationError(f"the schematic of {cell} is not in the prefix, so it cannot be replaced")
    return prefix.replace(schematic, f".include {Path(netlist).resolve()}")


def prefix_with_vco(corner):
    """The kit and the cells, with the ring's extracted netlist in place of its schematic when VCO_NETLIST names one."""
    text = spice.prefix(**corner)
    netlist = os.environ.get("VCO_NETLIST")
    return swap_cell(text, "noovar_vco", netlist) if netlist else text


def hold_summing_node(text):
    """The deck with the summing node held at vcm by an ideal source in place of the OTA and the integrator."""
    lines = text.split("\n")
    kept = [line for line in lines if not line.startswith(("xota ", "xrc ", "xswitches "))]
    text = "\n".join(kept)
    if len(kept) == len(lines) or "vprobe dac_sum sum 0" not in text:
        raise spice.SimulationError("the deck has no integrator or no probe at the summing node")
    return text.replace("vprobe dac_sum sum 0", f"vprobe dac_sum sum 0\nvhold sum 0 {VCM}\nrvint vint 0 1meg")


def variant(prefix, text):
    """SAMPLER_NETLIST swaps the sampler and SUMMING_HELD=1 holds the summing node, to separate their shares."""
    sampler = os.environ.get("SAMPLER_NETLIST")
    if sampler:
        text = text.replace(prefix, swap_cell(prefix, "noovar_sampler", sampler))
    if os.environ.get("SUMMING_HELD", "") not in ("", "0"):
        text = hold_summing_node(text)
    return text


def read_waveforms(path):
    rows = np.array(spice.read_table(path))
    if rows.ndim != 2 or rows.shape[1] < 20:
        raise spice.SimulationError(f"{path}: expected 10 traces, got {rows.shape}")
    names = ["clk", "sum", "probe", "sampler", "refp", "fixed", "x0", "run", "early", "late"]
    return rows[:, 0], {name: rows[:, 2 * j + 1] for j, name in enumerate(names)}


def analyse(times, traces, flips, vdd=1.2):
    """Figures from the waveforms: delays, duty, edge charges, skew seen at the xor and power."""
    current = traces["probe"]
    edges = crossings(times, traces["clk"], vdd / 2, rising=True)
    expected = FIRST_SAMPLE + np.arange(len(flips) + 1) * TS
    sample_edges = np.array([edges[np.argmin(abs(edges - t))] for t in expected])
    if np.max(abs(sample_edges - expected)) > 0.3e-9:
        raise ValueError("clock edges are missing at the sample times")

    def edge(n):
        return sample_edges[n]

    rise_edge, glitch_edge, fall_edge = edge(RISE_SAMPLE), edge(GLITCH_SAMPLE), edge(FALL_SAMPLE)
    low_window = (rise_edge - 0.6e-9, rise_edge + 0.05e-9)
    high_window = (rise_edge + 1.3e-9, rise_edge + 1.9e-9)
    rise = midpoint(times, current, rise_edge, low_window, high_window, rising=True)
    fall = midpoint(times, current, fall_edge, (fall_edge - 0.6e-9, fall_edge + 0.05e-9),
                    (fall_edge + 1.3e-9, fall_edge + 1.9e-9), rising=False)
    delay = (rise - rise_edge) / TS

    # the element's own rc hides a short dip in its current, so the duty is read at the xor output
    x0 = traces["x0"]
    dip_fall = crossings(times, x0, VREFP / 2, rising=False)
    dip_fall = dip_fall[(dip_fall > glitch_edge) & (dip_fall < glitch_edge + TS)]
    dip_rise = crossings(times, x0, VREFP / 2, rising=True)
    dip_rise = dip_rise[(dip_rise > glitch_edge) & (dip_rise < glitch_edge + TS)]
    if dip_fall.size == 0 or dip_rise.size == 0:
        raise ValueError("no full glitch after the repeated full code")
    duty = 1 - (dip_rise[0] - dip_fall[0]) / TS
    x_rise = crossings(times, x0, VREFP / 2, rising=True)
    clock_to_xor = float(x_rise[x_rise > rise_edge][0] - rise_edge)
    early = crossings(times, traces["early"], vdd / 2, rising=True)
    late = crossings(times, traces["late"], vdd / 2, rising=True)
    skew = float(late[late > rise_edge][0] - early[early > rise_edge][0])
    low_slew = crossings(times, x0, 0.1 * VREFP, rising=True)
    high_slew = crossings(times, x0, 0.9 * VREFP, rising=True)
    xor_rise = float(high_slew[high_slew > rise_edge][0] - low_slew[low_slew > rise_edge][0])
    high_fall = crossings(times, x0, 0.9 * VREFP, rising=False)
    low_fall = crossings(times, x0, 0.1 * VREFP, rising=False)
    xor_fall = float(low_fall[low_fall > fall_edge][0] - high_fall[high_fall > fall_edge][0])

    x0 = traces["x0"]
    inside = (times > glitch_edge) & (times < glitch_edge + TS)
    glitch_floor = float(x0[inside].min())

    count, previous, _ = counts(flips)
    starts = sample_edges[:-1] + WINDOW_START
    charges = window_charges(times, current, starts, TS)
    low_total = mean_between(times, current, *low_window)
    high_total = mean_between(times, current, *high_window)
    sum_low = mean_between(times, traces["sum"], *low_window)
    conductance = (high_total - low_total) / STAGES / VREFP
    fixed = (low_total + STAGES * sum_low * conductance) / (VREFP - sum_low)
    sums = window_charges(times, traces["sum"], starts, TS) / TS
    before = delay * TS - WINDOW_START
    if not 0 < before < TS:
        raise ValueError(f"delay {delay:.3f} Ts falls outside the charge window")

    def ideal(active):
        return conductance * (active * (VREFP - sums) - (STAGES - active) * sums)

    reference = ideal(previous) * before + ideal(count) * (TS - before) + fixed * (VREFP - sums) * TS
    fit = fit_charges(flips, charges - reference)

    period = (sample_edges[0], sample_edges[-1])
    figures = {
        "delay_ts": delay, "delay_fall_ts": (fall - fall_edge) / TS, "duty": duty,
        "charge_rise_c": fit["charge_rise_c"], "charge_fall_c": fit["charge_fall_c"],
        "charge_glitch_c": fit["charge_glitch_c"], "charge_offset_c": fit["charge_offset_c"],
        "charge_residual_c": fit["charge_residual_c"], "element_kohm": 1e-3 / conductance,
        "clock_to_xor_ns": clock_to_xor * 1e9, "rank_skew_ns": skew * 1e9, "xor_rise_ns": xor_rise * 1e9,
        "xor_fall_ns": xor_fall * 1e9,
        "fixed_kohm": 1e-3 / fixed if fixed > 0 else float("nan"), "fixed_siemens": fixed,
        "glitch_floor_v": glitch_floor,
        "sampler_power_mw": 1e3 * (-mean_between(times, traces["sampler"], *period) * vdd
                                   - mean_between(times, traces["refp"], *period) * VREFP),
        "dac_fixed_power_mw": -1e3 * mean_between(times, traces["fixed"], *period) * VREFP,
    }
    return figures


def edges(prefix, folder, corner=None, reltol="1e-3", adjust=None):
    """Run the edge deck and return delay_ts, duty, charge_rise_c, charge_fall_c, charge_glitch_c and cpu_s.
    adjust, when given, rewrites the deck's text before the run."""
    corner = corner or spice.corner_from_environment()
    flips = flip_pattern()
    begun = time.process_time()
    text = deck(prefix, flips, corner["vdd"], reltol=reltol, step=20e-12)
    log, cpu = spice.run(adjust(text) if adjust else text, folder, "edges")
    if "transient op" in log.lower():
        raise spice.SimulationError("edge deck fell back to a transient operating point")
    times, traces = read_waveforms(Path(folder) / "edges.txt")
    figures = analyse(times, traces, flips, corner["vdd"])
    figures["cpu_s"] = cpu + time.process_time() - begun
    return figures


if __name__ == "__main__":
    import sys
    corner = spice.corner_from_environment()
    prefix = spice.prefix(**corner)
    result = edges(prefix, sys.argv[1] if len(sys.argv) > 1 else "build/edges", corner,
                   adjust=lambda text: variant(prefix, text))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
