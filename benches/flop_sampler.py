"""Trimmed ring in open-loop test mode read by the real sampler for 512 cycles: the counted mean code against the one
that the trim search computes from the ring period."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from noovar import codes, measure, spice, trim  # noqa: E402

TS = measure.SAMPLE_PERIOD
STAGES = 15
FIRST_EDGE = 0.5e-9
# the ranks are cleared until rst_n, and the run chain takes two edges more
SETTLE_SAMPLES = 8
CYCLES = measure.COUNT_CYCLES
LONGEST_MINUTES = 150


def sampler_deck(prefix, vdd, trim_code, vrefp=1.2):
    """The trim deck with the real sampler on the ring's buffers in place of the flop loads, clocked from release."""
    text = trim.deck(prefix, vdd, temperature=None, trim_code=trim_code, flop_loads=False)
    text = "\n".join(line for line in text.split("\n") if not line.startswith("cload"))
    release = trim.RELEASE_NS * 1e-9
    end = release + (SETTLE_SAMPLES + CYCLES + 2) * TS
    phases = " ".join(f"p{k}" for k in range(STAGES))
    bits = " ".join(f"x{k}" for k in range(STAGES))
    buffered = " ".join(f"b{k}" for k in range(STAGES))
    # The xors see the bit buffers but not the dac, so their edges are a little early. The bits are read at the
    # buffers three quarters of a period after the edge, far from either.
    loads = "\n".join(f"cbit{k} b{k} 0 5f" for k in range(STAGES))
    saved = " ".join(f"v(b{k})" for k in range(STAGES)) + " " + " ".join(f"v(p{k})" for k in range(STAGES))
    return text + f"""
* real sampler, clocked through a clock buffer
vreference vrefp 0 {vrefp}
vreferencen vrefn 0 0
vclockpulse clockpulse 0 pulse(0 {vdd} {FIRST_EDGE - 60e-12} 50p 50p {TS / 2 - 50e-12} {TS})
xclockbuffer clk clockpulse vdd 0 sg13g2_buf_4
xsampler clk rst_n {phases} {bits} {buffered} run vrefp vrefn vdd 0 noovar_sampler
{loads}
.save {saved}
.tran 20p {end:.6g} uic
.option klu
.control
* the count and the period come from the same waveform, so the looser tolerance serves both
option reltol=1e-3 method=gear
run
wrdata sampler.txt {saved}
.endc
"""


def compare(counted, period_s, sample_period=TS):
    """Counted mean code, the mean code that the trim search computes from the period, and their difference in
    counts of one code over the record."""
    counted = np.asarray(counted, dtype=float)
    if counted.ndim != 1 or len(counted) != CYCLES:
        raise codes.MeasurementError(f"the record holds {counted.size} codes, not {CYCLES}")
    if not np.all((counted >= 0) & (counted <= STAGES)):
        raise codes.MeasurementError("a code lies outside 0 to 15")
    if not (period_s > 0 and math.isfinite(period_s)):
        raise codes.MeasurementError(f"no period to compare with: {period_s}")
    read = float(np.mean(counted))
    computed = measure.mean_code(period_s, sample_period, CYCLES)
    return read, computed, (read - computed) * CYCLES


def window_period(time, phases, threshold, start, stop):
    """Mean ring period over every phase's rising crossings inside [start, stop]."""
    periods = []
    for phase in phases:
        edges = measure.crossings(list(time), list(phase), threshold, rising=True)
        edges = [t for t in edges if start <= t <= stop]
        if len(edges) >= 2:
            periods.append((edges[-1] - edges[0]) / (len(edges) - 1))
    if len(periods) < STAGES:
        raise codes.MeasurementError(f"{len(periods)} of {STAGES} phases hold a whole period in the record")
    return float(np.mean(periods))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/flop_sampler")).resolve()
    corner = spice.corner_from_environment()
    vdd = corner["vdd"]
    prefix = spice.prefix(**corner)

    trimmed = trim.procedure(prefix, folder / "trim", vdd, confirm=False)
    cpu = trimmed["cpu_s"]
    print(f"trim_code = {trimmed['code']}")

    log, seconds = spice.run(sampler_deck(prefix, vdd, trimmed["code"]), folder / "run", "sampler",
                             minutes=LONGEST_MINUTES)
    cpu += seconds
    rows = np.array(spice.read_table(folder / "run" / "sampler.txt"))
    if rows.ndim != 2 or rows.shape[1] != 4 * STAGES:
        raise codes.MeasurementError("the record does not hold the 30 saved signals")

    # bits as dc_codes reads them, at the buffers, three quarters of a period after each edge
    time = rows[:, 0]
    bits = [rows[:, 2 * k + 1] for k in range(STAGES)]
    phases = [rows[:, 2 * (STAGES + k) + 1] for k in range(STAGES)]

    release = trim.RELEASE_NS * 1e-9
    edges_at = FIRST_EDGE + TS * np.arange(int((release - FIRST_EDGE) / TS) + SETTLE_SAMPLES + CYCLES + 2)
    edges_at = edges_at[edges_at > release][SETTLE_SAMPLES:SETTLE_SAMPLES + CYCLES]
    if len(edges_at) != CYCLES:
        raise codes.MeasurementError("the run holds fewer clock edges than the record needs")
    counted = codes.sample_codes(time, bits, edges_at + 0.75 * TS, vdd / 2)

    # a sample counts the flips between its edge and the one before
    period = window_period(time, phases, vdd / 2, edges_at[0] - TS, edges_at[-1])
    read, computed, difference = compare(counted, period)
    print(f"ring_period_ns = {period * 1e9:.5f}")
    print(f"counted_mean_code = {read:.6f}")
    print(f"computed_mean_code = {computed:.6f}")
    print(f"difference_counts = {difference:.3f}")
    print(f"code_min = {int(counted.min())}")
    print(f"code_max = {int(counted.max())}")
    print(f"cpu_s = {cpu:.1f}")
    if abs(difference) > 1 + 1e-9:
        print(f"the counted and computed mean codes differ by {difference:.3f} counts in {CYCLES}, more than the "
              "one count that the ring's phase at the first edge allows")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, trim.TrimError, codes.MeasurementError, ValueError) as error:
        print(f"flop_sampler failed: {error}", file=sys.stderr)
        sys.exit(1)
