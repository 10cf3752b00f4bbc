"""Whole modulator released from reset at several clock phases, then full-scale input steps: settling and latch-up."""

import os
import sys
import time as clock
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]
import dc_codes  # noqa: E402
from noovar import codes, settling, spice, trim  # noqa: E402

TS = dc_codes.TS
STAGES = 15
PHASES_NS = (0.1, 0.6, 1.1, 1.6)
LOW, HIGH = 0.35, 0.85
EDGE = 100e-12
# release at LOW, a step to HIGH, a step back to LOW, each held for SEGMENT samples
SEGMENT = 16
SEGMENTS = ("release", "up", "down")
# the last TAIL samples of a segment set the band that settling is judged against
TAIL = 6
# a segment whose last LATCH samples all read past the fold ends latched
LATCH = 4
LONGEST_MINUTES = 60


def arc(row):
    """First stage and length of the run of flipped stages in one sample, around the ring. The first stage is None
    when no stage or every stage flipped, and the whole answer is None when the flipped stages form more than one run,
    as in the first sample after the ranks are cleared."""
    row = np.asarray(row)
    if row.shape != (STAGES,) or not np.all((row == 0) | (row == 1)):
        raise codes.MeasurementError(f"a sample must hold {STAGES} bits of 0 or 1")
    count = int(row.sum())
    if count in (0, STAGES):
        return None, count
    starts = [k for k in range(STAGES) if row[k] and not row[k - 1]]
    return (starts[0], count) if len(starts) == 1 else None


def fold_flags(rows):
    """For each sample, True where the ring made more than 15 transitions, False where it made fewer, None where the
    bits cannot tell.

    Below the fold a sample's arc starts where the ring's edge stood and the edge ends at the arc's end. Past it every
    stage flips once and the first ones flip again, so the arc ends where the edge stood and the edge ends at the
    arc's start. Both readings are followed until the bits rule one out. Two successive counts that add up to 15 fit
    both, so a flag can wait on later samples."""
    flags, readings = [], {}

    def close():
        histories = list(readings.values())
        if histories:
            flags.extend(first if all(history[k] == first for history in histories) else None
                         for k, first in enumerate(histories[0]))

    for row in rows:
        found = arc(row)
        if found is None:
            close()
            readings = {}
            flags.append(None)
            continue
        start, count = found
        if start is None:
            if readings:
                readings = {edge: history + [False] for edge, history in readings.items()}
            else:
                flags.append(False)
            continue
        end = (start + count) % STAGES
        following = {}
        if start in readings:
            following[end] = readings[start] + [False]
        if end in readings:
            following[start] = readings[end] + [True]
        if not following:
            close()
            following = {end: [False], start: [True]}
        readings = following
    close()
    return flags


def latched(flags, last=LATCH):
    """True when each of the last samples read past the fold."""
    if len(flags) < last:
        raise codes.MeasurementError(f"a latch needs at least {last} samples")
    return all(flag is True for flag in flags[-last:])


def input_source(release_edges):
    """LOW until the middle of the first sample of the second segment, then HIGH, then LOW again, with real edges."""
    up = release_edges[SEGMENT] + TS / 2
    down = release_edges[2 * SEGMENT] + TS / 2
    points = [(0, 0), (1e-9, LOW), (up, LOW), (up + EDGE, HIGH), (down, HIGH), (down + EDGE, LOW)]
    return "vsource source 0 pwl(" + " ".join(f"{t:.6g} {v:g}" for t, v in points) + ")"


def phases():
    given = os.environ.get("SIGNOFF_PHASE")
    if not given:
        return PHASES_NS
    value = float(given)
    if not 0 < value < TS * 1e9:
        raise ValueError(f"phase {value} ns lies outside one clock period")
    return (value,)


def one_release(prefix, folder, phase_ns, vdd, vrefp, vcm, trim_code):
    """Codes, vint at release, settling of each segment, folds and latch-up for one release phase."""
    release = dc_codes.FIRST_EDGE + 10 * TS + phase_ns * 1e-9
    count = len(SEGMENTS) * SEGMENT
    edges_at = dc_codes.clock_edges(release, count)
    deck = dc_codes.transient_deck(prefix, LOW, vdd, vrefp, vcm, trim_code, source=input_source(edges_at),
                                   release=release, samples=count)
    log, seconds = spice.run(deck, folder, "loop", minutes=LONGEST_MINUTES)
    time, signals = dc_codes.read_record(folder / "codes.txt")
    instants = edges_at + 0.75 * TS
    bits = np.array([np.interp(instants, time, signals[:, k]) for k in range(STAGES)]).T
    samples = codes.sample_codes(time, list(signals[:, :STAGES].T), instants, vdd / 2)
    rows = (bits > vdd / 2).astype(int)
    vint = signals[:, 15]
    opening = settling.first_rise(time, signals[:, 24], vdd / 2, release)
    found = {"codes": samples, "vint_release_v": settling.value_at(time, vint, opening) - vcm, "cpu_s": seconds}
    means = settling.sample_means(time, vint, np.append(edges_at, edges_at[-1] + TS))
    flags = fold_flags(rows)
    for index, name in enumerate(SEGMENTS):
        part = slice(index * SEGMENT, (index + 1) * SEGMENT)
        found[f"settle_{name}"] = settling.settle_samples(means[part], SEGMENT - TAIL)
        found[f"latched_{name}"] = latched(flags[part])
        found[f"vint_end_{name}_v"] = float(np.mean(means[part][-TAIL:]))
    found["folds"] = sum(flag is True for flag in flags)
    found["fold_flags"] = flags
    return found


def main():
    started = clock.time()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/release")).resolve()
    corner = spice.corner_from_environment()
    vdd, vrefp, vcm = corner["vdd"], float(os.environ.get("SIGNOFF_VREFP", 1.2)), float(os.environ.get("SIGNOFF_VCM", 0.6))
    prefix = spice.prefix(**corner)
    print(f"vin {LOW} V at release, {HIGH} V from sample {SEGMENT}, {LOW} V from sample {2 * SEGMENT}, "
          f"{EDGE * 1e12:.0f} ps edges through 1 kohm; settling judged against the last {TAIL} samples of each part")
    print("folds: f marks a sample past the fold (more than 15 transitions), ? one that the bits cannot tell")
    cpu = 0.0

    # trim at 27 c with this corner's process, supply and sample
    trimmed = trim.procedure(prefix, folder / "trim", vdd, confirm=False)
    cpu += trimmed["cpu_s"]
    print(f"trim_code = {trimmed['code']}")
    print(f"trim_runs_with_flops = {trimmed['runs_with_flops']}")

    failed = []
    for phase_ns in phases():
        name = f"phase{round(phase_ns * 1000)}"
        try:
            found = one_release(prefix, folder / name, phase_ns, vdd, vrefp, vcm, trimmed["code"])
        except (spice.SimulationError, codes.MeasurementError) as error:
            print(f"{name}: release {phase_ns} ns after a clock edge failed: {error}")
            failed.append(name)
            continue
        cpu += found["cpu_s"]
        marks = "".join("?" if flag is None else "f" if flag else "." for flag in found["fold_flags"])
        print(f"{name}: release {phase_ns} ns after a clock edge")
        print(f"{name} codes: " + " ".join(str(int(code)) for code in found["codes"]))
        print(f"{name} folds: {marks}")
        print(f"{name}_vint_release_mv = {found['vint_release_v'] * 1e3:.2f}")
        for part in SEGMENTS:
            print(f"{name}_settle_{part} = {found[f'settle_{part}']}")
            if found[f"settle_{part}"] >= SEGMENT - TAIL:
                print(f"{name}: vint had not settled in the {part} part before its last {TAIL} samples")
        for part in SEGMENTS:
            print(f"{name}_vint_end_{part}_v = {found[f'vint_end_{part}_v']:.4f}")
        print(f"{name}_folds = {found['folds']}")
        for part in SEGMENTS:
            print(f"{name}_latched_{part} = {int(found[f'latched_{part}'])}")
        print(f"{name}_cpu_s = {found['cpu_s']:.1f}")

    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {clock.time() - started:.1f}")
    if failed:
        raise spice.SimulationError("no figures for " + ", ".join(failed))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, trim.TrimError, codes.MeasurementError, ValueError, KeyError) as error:
        print(f"release failed: {error}", file=sys.stderr)
        sys.exit(1)
