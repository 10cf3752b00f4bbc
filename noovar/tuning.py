"""Tuning curve of the V-to-I and ring VCO at the corner's own temperature."""

import math
import os
import re

from noovar import measure, trim

CODE_LOW, CODE_HIGH = 2, 13
TARGET_CODES = [7.5, 10.5, 4.5, 13.0, 2.0, 14.5, 0.5]
FIRST_VTUNES = [0.60, 0.68]
LEAST_VTUNE, MOST_VTUNE = 0.30, 0.95
SATURATION_MARGIN = 0.05
# a step from code 2 to 14 read 0.4 % low 4 ns after the step and settled within 0.05 % by 10 ns
SETTLE_NS = 10
VI_DEVICES = {"xbias": "nmos", "xsink": "nmos", "xreplica_sink": "nmos", "xclamp": "nmos", "xclamp_cascode": "nmos",
              "xbooster": "nmos", "xreplica_booster": "nmos", "xcommon_gate": "nmos", "xreplica_common_gate": "nmos",
              "xbooster_load": "pmos", "xreplica_booster_load": "pmos", "xreplica_diode": "pmos", "xreplica_mirror": "pmos",
              "xflip_diode": "pmos", "xflip": "pmos", "xtune_diode": "pmos", "xbase_mirror": "pmos",
              "xfloor": "pmos"}


class TuningError(RuntimeError):
    pass


def nonlinearity_pct(vtunes, codes, low=CODE_LOW, high=CODE_HIGH):
    """Largest deviation of the codes from the line through the curve at codes low and high, over high - low."""
    points = sorted(zip(vtunes, codes))
    if len(points) < 3:
        raise TuningError(f"{len(points)} points are too few for a nonlinearity")
    for v, c in points:
        if math.isnan(v) or math.isnan(c):
            raise TuningError("a tuning point is NaN")
    for (v0, c0), (v1, c1) in zip(points, points[1:]):
        if c1 <= c0:
            raise TuningError(f"code does not rise with vtune between {v0} and {v1} V")
    ends = [crossing(points, low), crossing(points, high)]
    slope = (high - low) / (ends[1] - ends[0])
    inside = [(v, c) for v, c in points if ends[0] <= v <= ends[1]]
    deviations = [c - (low + slope * (v - ends[0])) for v, c in inside]
    return max(abs(d) for d in deviations) / (high - low) * 100 if deviations else 0.0


def crossing(points, code):
    """Vtune where the piecewise-linear curve reaches code."""
    for (v0, c0), (v1, c1) in zip(points, points[1:]):
        if c0 <= code <= c1:
            return v0 + (code - c0) * (v1 - v0) / (c1 - c0)
    raise TuningError(f"the sweep from code {points[0][1]:.2f} to {points[-1][1]:.2f} does not reach code {code}")


def predict(points, code):
    """Vtune for code from the two measured points nearest it in code."""
    nearest = sorted(points, key=lambda p: abs(p[1] - code))[:2]
    (v0, c0), (v1, c1) = sorted(nearest)
    if c1 == c0:
        raise TuningError(f"flat tuning curve near {v0} V")
    return min(max(v0 + (code - c0) * (v1 - v0) / (c1 - c0), LEAST_VTUNE), MOST_VTUNE)


def operating_point(simulator):
    """Drain-source and saturation voltages of the V-to-I devices at the end of the last run."""
    lines = "\n".join(f"print @n.xvi.{name}.nsg13_lv_{kind}[vds] @n.xvi.{name}.nsg13_lv_{kind}[vdss]"
                      for name, kind in VI_DEVICES.items())
    text = simulator.command(lines)
    found = {}
    for name, key, value in re.findall(r"@n\.xvi\.(\w+)\.\w+\[(vds|vdss)\]\s*=\s*(\S+)", text):
        found.setdefault(name, {})[key] = float(value)
    missing = [name for name in VI_DEVICES if len(found.get(name, {})) != 2]
    if missing:
        raise TuningError(f"no operating point for {', '.join(missing)}")
    saturated = all(abs(v["vds"]) >= abs(v["vdss"]) + SATURATION_MARGIN for v in found.values())
    return found, saturated


def tuning_curve(prefix, folder, trim_code, vdd=None):
    """Sweep vtune in open-loop mode so that codes 0.5 to 14.5 are covered."""
    vdd = vdd if vdd is not None else float(os.environ.get("SIGNOFF_VDD", 1.2))
    begun = os.times()
    simulator = trim.Simulator(trim.deck(prefix, vdd, temperature=None, trim_code=trim_code, test_open=False), folder, vdd,
                           temperature=None, name="tuning")
    points, operating, saturated, windows = [], {}, True, []
    try:
        def measure_at(vtune, code_guess):
            nonlocal saturated
            guess_ns = 60 / max(code_guess, 0.3)
            try:
                period = simulator.period({"vtune_source": f"{vtune:.5f}"}, f"vtune_{vtune:.4f}.txt",
                                          window_ns=1.5 * guess_ns, longer_ns=(3.5 * guess_ns,),
                                          settle_ns=SETTLE_NS)
            except trim.TrimError as error:
                raise TuningError(f"no whole ring period at vtune = {vtune:.4f} V") from error
            found, ok = operating_point(simulator)
            operating[round(vtune, 4)] = found
            saturated = saturated and ok
            points.append((vtune, 30 * measure.SAMPLE_PERIOD / period))
            windows.append((simulator.folder / f"vtune_{vtune:.4f}.txt", simulator.window_start_ns))

        measure_at(FIRST_VTUNES[0], 7.5)
        measure_at(FIRST_VTUNES[1], 10.5)
        for code in TARGET_CODES:
            covered = any(abs(c - code) < 0.4 for _, c in points)
            if not covered:
                measure_at(predict(points, code), code)
    finally:
        simulator.close()
    ended = os.times()
    points.sort()
    vtunes = [v for v, _ in points]
    codes = [c for _, c in points]
    f0 = interpolate(points, 0.6) / (30 * measure.SAMPLE_PERIOD)
    # a sweep that stops short of the row's span still gives the model its curve
    try:
        low, high = crossing(points, CODE_LOW), crossing(points, CODE_HIGH)
        kvco, nonlinearity, short = (CODE_HIGH - CODE_LOW) / (high - low) / (30 * measure.SAMPLE_PERIOD), \
            nonlinearity_pct(vtunes, codes), None
    except TuningError as error:
        kvco, nonlinearity, short = None, None, str(error)
    # stage delays at the centre, the first point
    delays = stage_delays(*windows[0], vdd / 2)
    mean = sum(delays) / len(delays)
    spread = math.sqrt(sum((d - mean) ** 2 for d in delays) / (len(delays) - 1)) / mean
    return {"vtune": vtunes, "frequency_hz": [c / (30 * measure.SAMPLE_PERIOD) for c in codes], "code": codes,
            "kvco_hz_per_v": kvco, "nonlinearity_pct": nonlinearity, "short_of_span": short, "f0_hz": f0,
            "operating_points": operating, "saturated": saturated, "stage_spread": spread, "stage_delays": delays,
            "cpu_s": (ended.children_user - begun.children_user) + (ended.children_system - begun.children_system)}


def stage_spread(path, start_ns, threshold, stages=15):
    """Sigma over mean of the stage delays."""
    delays = stage_delays(path, start_ns, threshold, stages)
    mean = sum(delays) / len(delays)
    deviation = math.sqrt(sum((d - mean) ** 2 for d in delays) / (len(delays) - 1))
    return deviation / mean


def stage_delays(path, start_ns, threshold, stages=15):
    """Delay of each stage k, the time from a crossing of phase k - 1 to the next crossing of phase k. A stage's
    delay is the mean of its rising and its falling delay, so that a window with more edges of one kind reads no
    spread."""
    columns = measure.read_columns(path, stages + 1)
    times = columns[0]
    rising, falling = [], []
    for k in range(stages):
        rising.append([t for t in measure.crossings(times, columns[k + 1], threshold, rising=True) if t >= start_ns * 1e-9])
        falling.append([t for t in measure.crossings(times, columns[k + 1], threshold, rising=False) if t >= start_ns * 1e-9])
    delays = []
    for k in range(stages):
        following = sorted(rising[(k + 1) % stages] + falling[(k + 1) % stages])
        kinds = []
        for edges in (rising[k], falling[k]):
            gaps = []
            for t in edges:
                later = [u for u in following if u > t]
                if later:
                    gaps.append(later[0] - t)
            if not gaps:
                raise TuningError(f"{path}: stage {(k + 1) % stages} has no rising or no falling delay after {start_ns} ns")
            kinds.append(sum(gaps) / len(gaps))
        delays.append(sum(kinds) / 2)
    # the gap after phase k is the delay of stage k + 1
    return delays[-1:] + delays[:-1]


def interpolate(points, vtune):
    for (v0, c0), (v1, c1) in zip(points, points[1:]):
        if v0 <= vtune <= v1:
            return c0 + (vtune - v0) * (c1 - c0) / (v1 - v0)
    raise TuningError(f"vtune {vtune} V lies outside the sweep")
