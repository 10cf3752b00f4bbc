"""Timing of bits[14:0] at the sampler's buffers after the rising clock edge, for the decimator's input delays."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from noovar import edges, spice  # noqa: E402

TS = edges.TS
STAGES = edges.STAGES
VREFP = edges.VREFP
VCM = edges.VCM
FIRST_SAMPLE = 5e-9
# a 4 ps step moved every figure by 3 ps at most
STEP = 10e-12

CORNERS = {
    "slow_cold": {"process": "ss", "res": "wcs", "cap": "wcs", "temp": -40, "vdd": 1.14},
    "fast_hot": {"process": "ff", "res": "bcs", "cap": "bcs", "temp": 105, "vdd": 1.26},
}

# the decimator's input buffer and its share of the wire
INPUT_WIRE = "5f"

# Liberty's slew thresholds for the kit's cells
SLEW_LOW, SLEW_HIGH = 0.2, 0.8


def flip_pattern():
    """Flips x[n][k]: every stage rises, glitches and clears at full load, then odd and even halves alone."""
    every = [1] * STAGES
    none = [0] * STAGES
    odd = [k % 2 for k in range(STAGES)]
    even = [1 - k % 2 for k in range(STAGES)]
    return np.array([every, every, none, odd, even, none], dtype=int)


def expected_changes(flips):
    """For each sample and stage, the directions the buffered bit takes after the edge: 'f' for the early rank's
    clearing of a high bit, 'r' for the late rank's new high bit."""
    flips = np.asarray(flips, dtype=int)
    previous = np.vstack([np.zeros((1, flips.shape[1]), dtype=int), flips[:-1]])
    table = []
    for row, before in zip(flips, previous):
        table.append([("f" if was else "") + ("r" if now else "") for now, was in zip(row, before)])
    table.append(["f" if was else "" for was in flips[-1]])
    return table


def phase_sources(flips, vdd):
    levels = edges.phases(flips)
    lines = []
    for k in range(STAGES):
        points, level = [(0, 0)], 0
        for n, new in enumerate(levels[:, k]):
            if new != level:
                change = FIRST_SAMPLE + n * TS - TS / 2
                points += [(change, level * vdd), (change + 60e-12, new * vdd)]
                level = new
        lines.append(f"vphase{k} phase_source{k} 0 {edges.pwl(points)}\nrphase{k} phase_source{k} p{k} 1k")
    return "\n".join(lines)


def deck(prefix, flips, vdd, step=STEP):
    stop = FIRST_SAMPLE + (len(flips) + 2) * TS
    nodes = " ".join(f"p{k}" for k in range(STAGES))
    bits = " ".join(f"x{k}" for k in range(STAGES))
    buffered = " ".join(f"b{k}" for k in range(STAGES))
    loads = "\n".join(f"xinput{k} input{k} b{k} vdd 0 sg13g2_buf_1\ncwire{k} b{k} 0 {INPUT_WIRE}"
                      for k in range(STAGES))
    saved = "v(clk) " + " ".join(f"v(b{k})" for k in range(STAGES))
    return f"""* sampler bit timing into the decimator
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

* clock and reset through real edges
vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 0.95n {TS})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 2n 0 2.06n {vdd})
rreset reset_source rst_n 1k
{phase_sources(flips, vdd)}

xsampler clk rst_n {nodes} {bits} {buffered} run vrefp vrefn vdd_sampler 0 noovar_sampler
rrun run 0 1meg

* decimator inputs
{loads}

* dac into a summing node held at vcm
xdac {bits} sum vrefp_fixed 0 noovar_dac
vsum sum 0 {VCM}

.option klu
.control
set num_threads=1
option reltol=1e-3 method=gear
save {saved}
tran {step} {stop:.4e}
wrdata bits.txt {saved}
.endc
"""


def read_waveforms(path):
    rows = np.array(spice.read_table(path))
    if rows.ndim != 2 or rows.shape[1] != 2 * (STAGES + 1):
        raise spice.SimulationError(f"{path}: expected {STAGES + 1} traces, got {rows.shape}")
    return rows[:, 0], rows[:, 1], rows[:, 3::2].T


def slew(times, values, vdd, crossing, rising):
    """Liberty slew (20 to 80 %) of the edge that crosses mid-level at crossing."""
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    first, second = (low, high) if rising else (high, low)
    before = edges.crossings(times, values, first, rising)
    after = edges.crossings(times, values, second, rising)
    before, after = before[before <= crossing], after[after >= crossing]
    if before.size == 0 or after.size == 0:
        raise ValueError(f"edge at {crossing:.4g} s does not swing from 20 to 80 %")
    return float(after[0] - before[-1])


def analyse(times, clock, bits, flips, vdd):
    """Latest change and earliest clearing of the buffered bits after each rising edge, with their slews.
    Every change must match the flip pattern, so a missing, extra or swapped edge raises."""
    times = np.asarray(times, dtype=float)
    bits = np.asarray(bits, dtype=float)
    if bits.shape != (STAGES, times.size):
        raise ValueError(f"expected {STAGES} bit traces of {times.size} points, got {bits.shape}")
    expected = expected_changes(flips)
    rising_edges = edges.crossings(times, clock, vdd / 2, rising=True)
    nominal = FIRST_SAMPLE + np.arange(len(expected)) * TS
    sample_edges = []
    for t in nominal:
        near = rising_edges[np.abs(rising_edges - t) < 0.3e-9]
        if near.size != 1:
            raise ValueError(f"no single rising clock edge near {t:.4g} s")
        sample_edges.append(float(near[0]))
    if times[-1] < sample_edges[-1] + TS:
        raise ValueError("the waveform ends before the last sample's window")

    arrivals, clearings, slews = [], [], []
    for k in range(STAGES):
        rises = edges.crossings(times, bits[k], vdd / 2, rising=True)
        falls = edges.crossings(times, bits[k], vdd / 2, rising=False)
        for n, edge in enumerate(sample_edges):
            start, end = edge, edge + TS
            seen = sorted([(t, "r") for t in rises if start < t <= end] + [(t, "f") for t in falls if start < t <= end])
            directions = "".join(d for _, d in seen)
            if directions != expected[n][k]:
                raise ValueError(f"bit {k} after edge {n}: changes '{directions}', expected '{expected[n][k]}'")
            for t, direction in seen:
                arrivals.append(t - edge)
                slews.append(slew(times, bits[k], vdd, t, direction == "r"))
                if direction == "f":
                    clearings.append(t - edge)
    if not clearings or len(clearings) == len(arrivals):
        raise ValueError("the flip pattern makes no rise or no clearing")
    return {
        "bits_latest_ns": max(arrivals) * 1e9, "bits_earliest_change_ns": min(arrivals) * 1e9,
        "bits_earliest_clearing_ns": min(clearings) * 1e9,
        "bits_slew_max_ns": max(slews) * 1e9, "bits_slew_min_ns": min(slews) * 1e9,
    }


def bit_timing(corner_name, folder):
    corner = CORNERS[corner_name]
    flips = flip_pattern()
    begun = time.process_time()
    _, cpu = spice.run(deck(spice.prefix(**corner), flips, corner["vdd"]), folder, "bits")
    times, clock, bits = read_waveforms(Path(folder) / "bits.txt")
    figures = analyse(times, clock, bits, flips, corner["vdd"])
    figures["cpu_s"] = cpu + time.process_time() - begun
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--out", default="build/bit_timing")
    arguments = parser.parse_args()
    figures = bit_timing(arguments.corner, Path(arguments.out) / arguments.corner)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
