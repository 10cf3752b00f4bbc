"""Timing of bits[14:0] into the routed decimator's bank flops, with the ring phases stepped through rank 1's sampling
instant so that the flops' slow resolution near it shows."""

import argparse
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from noovar import capture, edges, spice  # noqa: E402

TS = edges.TS
STAGES = edges.STAGES
VREFP = edges.VREFP
VCM = edges.VCM
FIRST_EDGE = 0.5e-9
RESET_RELEASE = 0.05e-9
PHASE_EDGE = 60e-12
# rank 1's switch point moves by about a picosecond between 20, 10 and 5 ps steps, so every run takes the same
STEP = 10e-12
# the final record runs past the last sample's captures and the next sample's clearing
TAIL = 1.3e-9
# a search run reads rank 1 this long after the tested edge, before the next one
RESOLVE = 1.6e-9

CORNERS = {
    "typical": {"process": "tt", "res": "typ", "cap": "typ", "temp": 27, "vdd": 1.2},
    "slow_cold": {"process": "ss", "res": "wcs", "cap": "wcs", "temp": -40, "vdd": 1.14},
    "fast_hot": {"process": "ff", "res": "bcs", "cap": "bcs", "temp": 105, "vdd": 1.26},
}

# rank 1's clock leaves and the stages on each
LEAVES = ("clock_late0", "clock_late1")
LEAF_STAGES = (range(0, 8), range(8, 15))
DIRECTIONS = {"r": "rising", "f": "falling"}

# the decimator's wire at the macro
INPUT_WIRE = "5f"
RESULTS = spice.ROOT / "build/decimator/results/ihp-sg13g2/decimator/base"
LIBERTY = spice.KIT / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# The search brackets each leaf's switch point for both edge directions, each run testing a block of rising edges,
# then one of falling edges. Stages of a leaf that test both directions at once move its edge and put the switch point
# up to a picosecond away, so the final run tests in the same way.
COARSE_RANGE = (50e-12, 350e-12)
SEARCH_RUNS = 4
# The other stages' edges move a flop's switch point by up to a few picoseconds when widely spread, so each bound is
# widened by a share of its run's span. One more run follows when the last did not bracket every switch point within
# SETTLED.
SHIFT = 0.03
LEAST_SHIFT = 0.5e-12
MOST_SHIFT = 2e-12
REACH = 1.5e-12
EXTRA_RUNS = 1
SETTLED = 0.6e-12
# The final run steps each leaf's edges 0.1 ps apart about the middle of the last search bracket, each stage taking
# two neighbouring steps, 1.5 ps in all on a leaf of eight. A leaf's edge moves by a few tenths of a picosecond from
# sample to sample with what its flops did before, so outcomes may cross by SAMPLE_JITTER.
FINAL_STEP = 0.1e-12
SAMPLE_JITTER = 0.15e-12
NEAR_SWITCH = 1e-12

# A change belongs to the latest sample whose edge lies at least this far before it. Clearings come 0.35 ns and
# rises 0.52 ns after their edge at the earliest (fast_hot), so a rise that rank 1 resolved late stays in its sample.
ATTRIBUTION = {"f": 0.25e-9, "r": 0.45e-9}
# a bank flop's D pin follows the port through the decimator's input buffer within this
FOLLOW = 0.5e-9
# a capture pairs with the latest launching edge at least this far before it
CAPTURE_LEAD = 0.8e-9
# a rank 1 flop may take either level when its phase moves this close to its clock edge
TEST_WINDOW = 0.5e-9
# a bit mid-way at a capture is an edge in flight only with a crossing this close
IN_FLIGHT = 0.2e-9
RAIL = 0.2


class TimingError(ValueError):
    pass


def leaf(stage):
    return 0 if stage in LEAF_STAGES[0] else 1


def clock_edges(count):
    """Nominal rising edges of clk."""
    return FIRST_EDGE + TS * np.arange(count)


def schedule(tests, blocks):
    """Phase toggle times for each stage. Block b is an untested sample, in which rank 1 takes the phase's level, then
    a tested one. Rank 1's switch point moves by tens of picoseconds with the level that it holds, so every test
    starts with it holding the level that the phase leaves. tests holds (stage, block, direction, delay), the delay of
    the phase edge after the tested sample's nominal clock edge, and a stage's tests alternate in direction from a
    rising one."""
    nominal = clock_edges(2 * blocks)
    toggles = [[] for _ in range(STAGES)]
    levels = [0] * STAGES
    used = set()
    for k, block, direction, delay in sorted(tests):
        if not 0 <= block < blocks or direction not in DIRECTIONS or not 0 <= k < STAGES:
            raise TimingError(f"stage {k} has a test in block {block} going '{direction}'")
        if (k, block) in used:
            raise TimingError(f"stage {k} has two tests in block {block}")
        if abs(delay) >= TEST_WINDOW:
            raise TimingError(f"stage {k} has a phase edge {delay * 1e12:.1f} ps from its clock edge")
        used.add((k, block))
        old = 0 if direction == "r" else 1
        if levels[k] != old:
            raise TimingError(f"stage {k}'s {DIRECTIONS[direction]} test in block {block} does not start from the "
                              "level that its phase holds")
        toggles[k].append(nominal[2 * block + 1] + delay)
        levels[k] = 1 - old
    return toggles


def phase_sources(toggles, vdd):
    """A pwl source through 1 kohm for each stage, toggling at the given mid-points from low."""
    lines = []
    for k, times in enumerate(toggles):
        points, level = [(0, 0)], 0
        for t in sorted(times):
            points += [(t - PHASE_EDGE / 2, level * vdd), (t + PHASE_EDGE / 2, (1 - level) * vdd)]
            level = 1 - level
        lines.append(f"vphase{k} phase_source{k} 0 pwl({' '.join(f'{t:.7e} {v:.4g}' for t, v in points)})\n"
                     f"rphase{k} phase_source{k} p{k} 1k")
    return "\n".join(lines)


def saved_nodes(probes):
    """Names of the saved traces in order, and their ngspice vectors: rank 1's outputs for a search run (probes None),
    the bits and the bank flops' pins for the final one."""
    names = ["clk", *LEAVES]
    vectors = ["v(clk)"] + [f"v(xsampler.{name})" for name in LEAVES]
    if not probes:
        names += [f"first{k}" for k in range(STAGES)]
        return names, vectors + [f"v(xsampler.first{k})" for k in range(STAGES)]
    data = sorted({node for node, _ in probes.values()}, key=lambda node: [int(d) for d in re.findall(r"\d+", node)])
    clocks = [probes[key][1] for key in sorted(probes)]
    names += [f"b{k}" for k in range(STAGES)] + [f"data:{node}" for node in data] + [f"clock:{node}" for node in clocks]
    vectors += [f"v(b{k})" for k in range(STAGES)] + [f"v(xcapture.{node})" for node in data + clocks]
    return names, vectors


def deck(prefix, toggles, stop, vdd, capture_slice=None, clock_input="", step=STEP):
    """The sampler deck. capture_slice is (subcircuit, probes) of the decimator's capture, or None for a search run,
    which loads the bits with their wire alone and clk with clock_input, the decimator's cells on clk."""
    nodes = " ".join(f"p{k}" for k in range(STAGES))
    bits = " ".join(f"x{k}" for k in range(STAGES))
    ports = " ".join(f"b{k}" for k in range(STAGES))
    wires = "\n".join(f"cwire{k} b{k} 0 {INPUT_WIRE}" for k in range(STAGES))
    slice_text, probes = capture_slice or (clock_input, None)
    if capture_slice:
        load = f"xcapture clk {ports} vdd vdd vdd 0 decimator_capture"
    else:
        load = "xclockinput clk vdd 0 decimator_clock_input"
    saved = " ".join(saved_nodes(probes)[1])
    return f"""* sampler bits into the decimator's capture, phases swept through rank 1's instant
{prefix}
{slice_text}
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
vclock clock_source 0 pulse(0 {vdd} {FIRST_EDGE - 25e-12:.4e} 50p 50p 0.95n {TS})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 60e-12:.4e} {vdd})
rreset reset_source rst_n 1k
{phase_sources(toggles, vdd)}

xsampler clk rst_n {nodes} {bits} {ports} run vrefp vrefn vdd_sampler 0 noovar_sampler
rrun run 0 1meg

* decimator inputs, its gate and reset tied high
{wires}
{load}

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


def defined_cells(prefix):
    """Kit cells that the prefix defines, following its .include lines. None when it includes the whole library."""
    found, seen = set(), set()
    pending = re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', prefix)
    while pending:
        path = Path(pending.pop()).resolve()
        if path in seen:
            continue
        seen.add(path)
        if path == spice.STDCELLS.resolve():
            return None
        if not path.is_file():
            raise TimingError(f"the prefix includes {path}, which is missing")
        text = path.read_text(errors="replace")
        found.update(name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text))
        pending += [str(path.parent / name) if not Path(name).is_absolute() else name
                    for name in re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', text)]
    return found


def kit_cells(prefix, slice_text, library=spice.STDCELLS):
    """The kit's subcircuits that the slice uses and the prefix lacks, so that none is defined twice."""
    defined = defined_cells(prefix)
    if defined is None:
        return ""
    wanted = sorted(set(re.findall(r"(?m)^x\S+ .* (sg13g2_\w+)\s*$", slice_text)) - defined)
    text = Path(library).read_text()
    blocks = []
    for cell in wanted:
        found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*", text)
        if not found:
            raise TimingError(f"{library} has no subcircuit {cell}")
        blocks.append(found.group(0))
    return "\n".join(blocks) + "\n" if blocks else ""


def read_waveforms(path, names):
    """Times and {name: trace} of a wrdata file that saved the named traces."""
    rows = np.array(spice.read_table(path))
    if rows.ndim != 2 or rows.shape[1] != 2 * len(names):
        raise spice.SimulationError(f"{path}: expected {len(names)} traces, got {rows.shape}")
    times = rows[:, 0]
    if not np.allclose(rows[:, 0::2], times[:, None], rtol=0, atol=1e-15):
        raise spice.SimulationError(f"{path}: the traces do not share one time axis")
    return times, {name: rows[:, 2 * j + 1] for j, name in enumerate(names)}


def launch_edges(times, clock, count, vdd, tail):
    """The measured rising edges of clk near the nominal ones, one each, in a record that runs tail past the last."""
    found = edges.crossings(times, clock, vdd / 2, rising=True)
    launches = []
    for t in clock_edges(count):
        near = found[np.abs(found - t) < 0.3e-9]
        if near.size != 1:
            raise TimingError(f"no single rising clock edge near {t * 1e9:.3f} ns")
        launches.append(float(near[0]))
    if times[-1] < clock_edges(count)[-1] + tail - 1e-12:
        raise TimingError(f"the waveform ends at {times[-1] * 1e9:.3f} ns, {tail * 1e9:.2f} ns after the last clock "
                          "edge is needed")
    return np.array(launches)


def leaf_edges(times, trace, launches, vdd):
    """Rising edge of a rank 1 clock leaf after each launching edge."""
    found = edges.crossings(times, trace, vdd / 2, rising=True)
    leaves = []
    for t in launches:
        after = found[(found > t) & (found < t + TS / 2)]
        if after.size != 1:
            raise TimingError(f"no single rank 1 clock edge after {t * 1e9:.3f} ns")
        leaves.append(float(after[0]))
    return np.array(leaves)


def phase_tests(toggles, instants):
    """For each stage, {sample: (direction, offset)} of the phase edges near its rank 1 instants, offsets from the
    instant (the rising edge of the stage's clock leaf), and the phase level at each instant, before the edge where
    there is one."""
    tests, levels = [], []
    for k, times in enumerate(toggles):
        times = np.sort(np.asarray(times, dtype=float))
        found, before = {}, []
        for n, instant in enumerate(instants[leaf(k)]):
            near = np.nonzero(np.abs(times - instant) < TEST_WINDOW)[0]
            if near.size > 1:
                raise TimingError(f"stage {k} has {near.size} phase edges near sample {n}")
            if near.size:
                level = int(near[0]) % 2
                found[n] = ("r" if level == 0 else "f", float(times[near[0]] - instant))
            else:
                level = int(np.sum(times < instant)) % 2
            before.append(level)
        tests.append(found)
        levels.append(before)
    return tests, levels


def crossings(times, trace, vdd):
    return sorted([(t, "r") for t in edges.crossings(times, trace, vdd / 2, rising=True)]
                  + [(t, "f") for t in edges.crossings(times, trace, vdd / 2, rising=False)])


def changes(times, trace, launches, vdd):
    """Crossings of mid-level as [(time, 'r' or 'f')] for each sample, the last one running to the record's end."""
    owned = [[] for _ in launches]
    for t, direction in crossings(times, trace, vdd):
        n = int(np.searchsorted(np.asarray(launches) + ATTRIBUTION[direction], t, side="right")) - 1
        if n < 0:
            raise TimingError(f"a {DIRECTIONS[direction]} edge at {t * 1e9:.3f} ns comes before the first sample")
        owned[n].append((float(t), direction))
    return owned


def follow(owned, times, trace, vdd, name):
    """The changes of a buffered copy of a bit, each in the sample of the port change that it follows."""
    ports = [(n, t, direction) for n, found in enumerate(owned) for t, direction in found]
    found = crossings(times, trace, vdd)
    if len(found) != len(ports) or any(moving != direction or not 0 <= t - start < FOLLOW
                                       for (_, start, direction), (t, moving) in zip(ports, found)):
        raise TimingError(f"{name} does not follow its port")
    copy = [[] for _ in owned]
    for (n, _, _), change in zip(ports, found):
        copy[n].append(change)
    return copy


def decode(owned, tests, levels, name):
    """Rank 1's level in each sample, read from a bit's changes. A bit clears when its flip ends and rises when rank 1
    takes a new level, so each sample shows 'f' if the bit was high, then 'r' if it flips again. Rank 1 must hold
    its phase's level in every untested sample, and a tested one may take either."""
    high, rank, taken = 0, 0, []
    for n, found in enumerate(owned):
        pattern = "".join(direction for _, direction in found)
        expected = "f" if high else ""
        if not pattern.startswith(expected) or pattern[len(expected):] not in ("", "r"):
            raise TimingError(f"{name} in sample {n} changes '{pattern}' where '{expected}' then at most 'r' may come")
        high = int(pattern[len(expected):] == "r")
        rank ^= high
        if n not in tests and rank != levels[n]:
            raise TimingError(f"{name} in sample {n} makes rank 1 hold {rank} where its phase held {levels[n]}")
        taken.append(rank)
    return taken


def rank_outcomes(times, traces, toggles, blocks, vdd):
    """Each test of a search run as (stage, direction, delay, now): the phase edge's delay after the tested sample's
    nominal clock edge, and now True when rank 1 took the phase's new level in the sample, False when it kept the old
    one and None when it had not settled RESOLVE after the edge."""
    count = 2 * blocks
    launches = launch_edges(times, traces["clk"], count, vdd, RESOLVE)
    instants = [leaf_edges(times, traces[name], launches, vdd) for name in LEAVES]
    nominal = clock_edges(count)
    tests, levels = phase_tests(toggles, instants)
    found = []
    for k in range(STAGES):
        output = traces[f"first{k}"]
        for n in range(count):
            read = float(np.interp(launches[n] + RESOLVE, times, output)) / vdd
            level = 1 if read > 1 - RAIL else 0 if read < RAIL else None
            if n not in tests[k]:
                if level != levels[k][n]:
                    raise TimingError(f"rank 1 of stage {k} reads {read:.2f} vdd in sample {n}, where its phase held "
                                      f"{levels[k][n]}")
                continue
            instant = instants[leaf(k)][n]
            before = float(np.interp(instant - 20e-12, times, output)) / vdd
            if abs(before - levels[k][n]) > RAIL:
                raise TimingError(f"rank 1 of stage {k} does not hold its phase's level before its test in sample {n}")
            direction, offset = tests[k][n]
            found.append((k, direction, instant + offset - nominal[n],
                          None if level is None else level != levels[k][n]))
    return found


def block_direction(block):
    """Blocks test rising and falling edges in turn, the first rising."""
    return "r" if block % 2 == 0 else "f"


def leaf_tests(found, number, direction):
    return [(delay, now) for k, moving, delay, now in found if leaf(k) == number and moving == direction]


def bounds(found):
    """The latest delay at which rank 1 took the new level in the tested sample and the earliest at which it took it
    a sample later, infinite where there is none. A flop that had not settled when read counts as both."""
    return (max((delay for delay, now in found if now is not False), default=-math.inf),
            min((delay for delay, now in found if now is not True), default=math.inf))


def bracket(found, name):
    """Bounds of one run's tests of one leaf and direction, which must both be found and cross by no more than
    SAMPLE_JITTER, as the instant moves that much from sample to sample."""
    low, high = bounds(found)
    if not (math.isfinite(low) and math.isfinite(high)):
        taken = sum(now is not False for _, now in found)
        raise TimingError(f"{name} did not step through rank 1's switch point ({taken} taken in the sample, "
                          f"{len(found) - taken} a sample later)")
    if low > high + SAMPLE_JITTER:
        raise TimingError(f"{name}: rank 1 takes the new level at {low * 1e12:.3f} ps but not at {high * 1e12:.3f} ps")
    return min(low, high), max(low, high)


def spread(history, number, direction, count):
    """Delays for the next tests of one leaf and direction, across the last run's bounds widened by a share of its
    span. A bound that the last run did not find comes from the latest run that did, widened by a share of that run's
    span, but reaches at least REACH past the last run's tests."""
    widened = []
    for run in reversed(history):
        tests = leaf_tests(run, number, direction)
        delays = [delay for delay, _ in tests]
        margin = min(max(SHIFT * (max(delays) - min(delays)), LEAST_SHIFT), MOST_SHIFT)
        low, high = bounds(tests)
        widened.append((low - margin, high + margin, min(delays), max(delays)))
    low, high, first, last = widened[0]
    if not math.isfinite(high):
        found = [bound for _, bound, _, _ in widened[1:] if math.isfinite(bound)][:1]
        if not found:
            raise TimingError(f"leaf {number}'s {DIRECTIONS[direction]} edges switch after the coarse range")
        high = max(found[0], last + REACH)
    if not math.isfinite(low):
        found = [bound for bound, _, _, _ in widened[1:] if math.isfinite(bound)][:1]
        if not found:
            raise TimingError(f"leaf {number}'s {DIRECTIONS[direction]} edges switch before the coarse range")
        low = min(found[0], first - REACH)
    return np.linspace(min(low, high), max(low, high), count)


def search_plan(run, history):
    """Tests of a search run as (stage, block, direction, delay), from the runs before it in history, each a list
    of (stage, direction, delay, now)."""
    tests = []
    for number, stages in enumerate(LEAF_STAGES):
        for block in range(len(DIRECTIONS)):
            direction = block_direction(block)
            if run == 0:
                delays = np.linspace(*COARSE_RANGE, len(stages))
            else:
                delays = spread(history, number, direction, len(stages))
            tests += [(k, block, direction, delay) for k, delay in zip(stages, delays)]
    return tests


def settled(history):
    """True when the last run bracketed every leaf's switch point for both directions within SETTLED."""
    for number in range(len(LEAVES)):
        for direction in DIRECTIONS:
            low, high = bounds(leaf_tests(history[-1], number, direction))
            if not abs(high - low) <= SETTLED:
                return False
    return True


def final_plan(history):
    """Tests of the final run and its blocks. Each leaf's edges of each direction step FINAL_STEP apart, centred on
    the middle of the last search run's bracket, stage j taking steps 2j and 2j + 1 in turn."""
    centres = {}
    for number in range(len(LEAVES)):
        for direction in DIRECTIONS:
            low, high = bracket(leaf_tests(history[-1], number, direction),
                                f"leaf {number}'s {DIRECTIONS[direction]} edges")
            centres[(number, direction)] = (low + high) / 2
    tests = []
    turns = 2
    for block in range(turns * len(DIRECTIONS)):
        turn = block // len(DIRECTIONS)
        for number, stages in enumerate(LEAF_STAGES):
            direction = block_direction(block)
            for j, k in enumerate(stages):
                step = turns * j + turn - (turns * len(stages) - 1) / 2
                tests.append((k, block, direction, centres[(number, direction)] + step * FINAL_STEP))
    return tests, turns * len(DIRECTIONS)


def captures(times, trace, launches, samples, vdd, name):
    """The capture edge of each of the first samples at a bank flop's clock pin: its rising edges, each paired with the
    latest launching edge at least CAPTURE_LEAD before it."""
    found = [[] for _ in range(samples)]
    for t in edges.crossings(times, trace, vdd / 2, rising=True):
        n = int(np.searchsorted(launches, t - CAPTURE_LEAD, side="right")) - 1
        if 0 <= n < samples:
            found[n].append(float(t))
    for n, edge in enumerate(found):
        if len(edge) != 1:
            raise TimingError(f"{name} has {len(edge)} capture edges for sample {n}")
    return [edge[0] for edge in found]


def analyse(times, traces, toggles, blocks, probes, vdd):
    """Figures of the final run, in seconds: the bits at the macro's ports and at each bank flop's D pin against its
    capture edge, and the switch points that the phase edges stepped through."""
    count = 2 * blocks + 1
    launches = launch_edges(times, traces["clk"], count, vdd, TAIL)
    instants = [leaf_edges(times, traces[name], launches, vdd) for name in LEAVES]
    tests, levels = phase_tests(toggles, instants)
    nodes = {}
    for (_, bit), (node, _) in probes.items():
        if nodes.setdefault(bit, node) != node:
            raise TimingError(f"the banks take bit {bit} from different nodes")

    ports, data, outcomes = [], [], {}
    for k in range(STAGES):
        owned = changes(times, traces[f"b{k}"], launches, vdd)
        taken = decode(owned, tests[k], levels[k], f"bits[{k}]")
        inner = follow(owned, times, traces[f"data:{nodes[k]}"], vdd, f"the D pin of bit {k}")
        ports.append(owned)
        data.append(inner)
        for n, (direction, offset) in tests[k].items():
            outcomes.setdefault((leaf(k), direction), []).append((offset, taken[n] != levels[k][n]))
    switches = {key: sum(bracket(found, f"leaf {key[0]}'s {DIRECTIONS[key[1]]} edges")) / 2
                for key, found in outcomes.items()}
    near = sum(abs(offset - switches[key]) <= NEAR_SWITCH for key, found in outcomes.items() for offset, _ in found)

    moves = [(t - launches[n], direction) for owned in ports for n, found in enumerate(owned) for t, direction in found]
    clearings = [delay for delay, direction in moves if direction == "f"]
    if not clearings or len(clearings) == len(moves):
        raise TimingError("the run makes no rise or no clearing at the ports")

    delays, setups, holds = [], [], []
    for (bank, bit), (node, clock) in sorted(probes.items()):
        name = f"bank {bank} bit {bit}"
        pin = traces[f"data:{node}"]
        moments = [t for found in data[bit] for t, _ in found]
        for n, edge in enumerate(captures(times, traces[f"clock:{clock}"], launches, count - 1, vdd, name)):
            delays.append(edge - launches[n])
            level = float(np.interp(edge, times, pin)) / vdd
            if RAIL < level < 1 - RAIL and min((abs(t - edge) for t in moments), default=math.inf) > IN_FLIGHT:
                raise TimingError(f"{name} captures sample {n} with its D pin at {level:.2f} vdd and no edge in flight")
            if data[bit][n]:
                setups.append(edge - data[bit][n][-1][0])
            following = [t for found in data[bit][n + 1:] for t, _ in found]
            if following:
                holds.append(following[0] - edge)
    if not setups or not holds:
        raise TimingError("no bank flop sees its D pin change before or after a capture")
    return {
        "bits_latest": max(delay for delay, _ in moves), "bits_earliest_clearing": min(clearings),
        "capture_earliest": min(delays), "capture_latest": max(delays),
        "setup_margin": min(setups), "hold_margin": min(holds),
        "switches": switches, "near_switch": near,
    }


def sweep(prefix, folder, vdd, results=RESULTS):
    """The search runs and the final one in folder. Figures in ns, the step in ps, and cpu_s over every run and this
    process."""
    begun = time.process_time()
    folder = Path(folder)
    if not (Path(results) / "6_final.v").is_file():
        raise TimingError(f"{results} holds no routed decimator, which make decimator writes")
    slice_text, probes = capture.build(results, LIBERTY, spice.STDCELLS, flop_banks=[])
    capture_slice = (kit_cells(prefix, slice_text) + slice_text, probes)
    clock_text = capture.build_clock_input(results, LIBERTY, spice.STDCELLS)
    clock_input = kit_cells(prefix, clock_text) + clock_text

    cpu, history = 0.0, []
    for run in range(SEARCH_RUNS + EXTRA_RUNS):
        if run >= SEARCH_RUNS and settled(history):
            break
        toggles = schedule(search_plan(run, history), len(DIRECTIONS))
        place = folder / f"search{run}"
        stop = clock_edges(2 * len(DIRECTIONS))[-1] + RESOLVE
        _, seconds = spice.run(deck(prefix, toggles, stop, vdd, clock_input=clock_input), place, "bits")
        cpu += seconds
        times, traces = read_waveforms(place / "bits.txt", saved_nodes(None)[0])
        history.append(rank_outcomes(times, traces, toggles, len(DIRECTIONS), vdd))

    tests, blocks = final_plan(history)
    toggles = schedule(tests, blocks)
    place = folder / "final"
    stop = clock_edges(2 * blocks + 1)[-1] + TAIL
    _, seconds = spice.run(deck(prefix, toggles, stop, vdd, capture_slice), place, "bits")
    cpu += seconds
    times, traces = read_waveforms(place / "bits.txt", saved_nodes(probes)[0])
    found = analyse(times, traces, toggles, blocks, probes, vdd)
    rising = [switch for (_, direction), switch in found["switches"].items() if direction == "r"]
    falling = [switch for (_, direction), switch in found["switches"].items() if direction == "f"]
    figures = {name + "_ns": found[name] * 1e9 for name in ("bits_latest", "bits_earliest_clearing", "capture_earliest",
                                                             "capture_latest", "setup_margin", "hold_margin")}
    figures.update({
        "sweep_step_ps": FINAL_STEP * 1e12, "edges_near_switch": found["near_switch"],
        "switch_rising_ps": float(np.mean(rising)) * 1e12, "switch_falling_ps": float(np.mean(falling)) * 1e12,
    })
    figures["cpu_s"] = cpu + time.process_time() - begun
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--out", default="build/bit_timing")
    arguments = parser.parse_args()
    corner = CORNERS[arguments.corner]
    figures = sweep(spice.prefix(**corner), Path(arguments.out) / arguments.corner, corner["vdd"])
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
