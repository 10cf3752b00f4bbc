"""Hand figures of the planned V-to-I and ring masters, from the kit's gm/ID tables and the ring's recorded tuning.

Nothing here simulates. Device figures come from build/tables (tt, 27 C, |vds| = 0.6 V), moved to the corner by the
vgs shifts and vdsat scales below, which were read off the noise deck's operating points in the CI run of commit 05f9f45.
"""

import argparse
import math
from pathlib import Path

VMID, VX = 0.60, 0.42
GAP = VMID - VX
VDD = {"typical": 1.20, "slow_cold": 1.14, "fast_hot": 1.26}
SHEET = {"typical": 1.0, "slow_cold": 286 / 260, "fast_hot": 234 / 260}
BAND_HZ = 8e6
MARGIN = 0.05

# sink finger: the ring's present master, 1/0.13 um with its 0.5/5.5 um rppd, so the recorded tuning applies to it
FINGERS = 4
MASTER_P_UNITS = 4
STAGE_N_WL = (1.0, 0.13)
STAGE_P_WL = (3.0, 0.13)
NOMINAL_DEGENERATION = 2966.0

# recorded tuning of the trimmed extracted ring with flop loads, present V-to-I (model bench, CI run of commit 05f9f45):
# vtune against code, ictl at vmid from the vi_step deck, and the ictl multiple that the current-step runs of the
# note on clamp and range gave for code 15
RECORDED = {
    "typical": {"trim": 13, "ictl_vmid_ua": 15.39, "code15_multiple": 2.2,
                "points": [(0.43662, 0.7705), (0.47434, 2.0940), (0.52721, 4.3278), (0.60000, 7.5329),
                           (0.68000, 10.8662), (0.73121, 12.7916), (0.77665, 14.3173)]},
    "slow_cold": {"trim": 24, "ictl_vmid_ua": 17.21, "code15_multiple": 2.6,
                  "points": [(0.43141, 0.6827), (0.47020, 2.0069), (0.53046, 4.3481), (0.60000, 7.0573),
                             (0.61284, 7.5294), (0.68000, 9.8163), (0.70008, 10.4143), (0.78690, 12.5483)]},
    "fast_hot": {"trim": 7, "ictl_vmid_ua": 14.53, "code15_multiple": 2.2,
                 "points": [(0.43333, 0.9885), (0.47825, 2.3378), (0.53250, 4.5571), (0.60000, 7.7392),
                            (0.65789, 10.5170), (0.68000, 11.5545), (0.71080, 12.9578), (0.74466, 14.4116)]},
}

# vgs shift against tt 27 C at high and low gm/ID (1/V), and the vdsat scale, from the noise deck's operating points
SHIFT = {
    "typical": {"nmos": (0.0, 0.0), "pmos": (0.0, 0.0), "vdsat": 1.0},
    "slow_cold": {"nmos": (0.075, 0.045), "pmos": (0.065, 0.040), "vdsat": 0.8},
    "fast_hot": {"nmos": (-0.080, -0.060), "pmos": (-0.070, -0.045), "vdsat": 1.2},
}
GMID_HIGH, GMID_LOW = 14.0, 7.3

# per-side noise of the present stage-sized masters at typical (design review, case U3), in uV
RECORDED_MASTER_NOISE = {"nmos_master": 13.8, "nmos_degeneration": 7.2, "pmos_master": 22.4, "pmos_mirror": 14.3}
RECORDED_GAP = 0.1745


class PlanError(RuntimeError):
    pass


class Table:
    def __init__(self, rows, name):
        self.name = name
        self.rows = {}
        for length, vgs, density, gmid in rows:
            self.rows.setdefault(length, []).append((vgs, density, gmid))
        for length, points in self.rows.items():
            points.sort()
            if len(points) < 5:
                raise PlanError(f"{name}: l = {length} um has only {len(points)} points")
            densities = [p[1] for p in points]
            if any(b <= a for a, b in zip(densities, densities[1:])):
                raise PlanError(f"{name}: current does not rise with vgs at l = {length} um")

    def _points(self, length):
        if length not in self.rows:
            raise PlanError(f"{self.name} has no l = {length} um")
        return self.rows[length]

    def _along_density(self, length, density, column):
        points = self._points(length)
        if not points[0][1] <= density <= points[-1][1]:
            raise PlanError(f"{self.name}: {density:.4g} uA/um lies outside the l = {length} um sweep")
        x = math.log(density)
        for low, high in zip(points, points[1:]):
            if low[1] <= density <= high[1]:
                fraction = (x - math.log(low[1])) / (math.log(high[1]) - math.log(low[1]))
                return low[column] + fraction * (high[column] - low[column])
        raise PlanError("unreachable")

    def vgs(self, length, density):
        return self._along_density(length, density, 0)

    def gmid(self, length, density):
        return self._along_density(length, density, 2)

    def density(self, length, vgs):
        points = self._points(length)
        if not points[0][0] <= vgs <= points[-1][0]:
            raise PlanError(f"{self.name}: vgs {vgs:.3f} V lies outside the l = {length} um sweep")
        for low, high in zip(points, points[1:]):
            if low[0] <= vgs <= high[0]:
                fraction = (vgs - low[0]) / (high[0] - low[0])
                return math.exp(math.log(low[1]) + fraction * (math.log(high[1]) - math.log(low[1])))
        raise PlanError("unreachable")


def read_table(path):
    path = Path(path)
    if not path.exists():
        raise PlanError(f"{path} is missing; make tables writes it")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 5:
            raise PlanError(f"{path}:{number}: expected 5 fields, found {len(fields)}")
        try:
            length, vgs, density, gmid, _ = (float(field) for field in fields)
        except ValueError:
            raise PlanError(f"{path}:{number}: not a number in {line!r}") from None
        if density > 0:
            rows.append((length, vgs, density, gmid))
    if not rows:
        raise PlanError(f"{path} holds no rows")
    return Table(rows, path.name)


def shift(corner, kind, gmid):
    high, low = SHIFT[corner][kind]
    fraction = min(max((gmid - GMID_LOW) / (GMID_HIGH - GMID_LOW), 0.0), 1.0)
    return low + fraction * (high - low)


def device(table, kind, corner, width, length, current_ua):
    """vgs (magnitude), gm/ID, gm and vdsat of a device at the corner, from the tt table."""
    density = current_ua / width
    table_gmid = table.gmid(length, density)
    vgs = table.vgs(length, density) + shift(corner, kind, table_gmid)
    # vdsat follows 2 / (gm/ID) within 15 % on the recorded operating points, so gm/ID scales as vdsat's inverse
    gmid = table_gmid / SHIFT[corner]["vdsat"]
    return {"vgs": vgs, "gmid": gmid, "gm": gmid * current_ua * 1e-6, "vdsat": 2 / gmid}


def degeneration(corner):
    return NOMINAL_DEGENERATION * SHEET[corner]


def recorded_curve(corner):
    """Recorded code against the multiple of the centre ictl, and the centre ictl in uA."""
    record = RECORDED[corner]
    points = sorted(record["points"])
    low = [p for p in points if 1.5 < p[1] < 5.0][:2]
    if len(low) < 2:
        raise PlanError(f"{corner}: the recorded tuning has no two points between codes 1.5 and 5")
    (v1, c1), (v2, c2) = low
    zero = v1 - c1 * (v2 - v1) / (c2 - c1)
    centre = interpolate(7.5, [p[1] for p in points], [p[0] for p in points])
    centre_ua = record["ictl_vmid_ua"] * (centre - zero) / (VMID - zero)
    # the line through the two low points passes through zero current at the zero of the recorded V-to-I
    multiples = [0.0] + [(v - zero) / (centre - zero) for v, _ in points] + [record["code15_multiple"]]
    codes = [0.0] + [c for _, c in points] + [15.0]
    return codes, multiples, centre_ua


def interpolate(x, xs, ys):
    pairs = sorted(zip(xs, ys))
    if not pairs[0][0] <= x <= pairs[-1][0]:
        raise PlanError(f"{x} lies outside {pairs[0][0]} to {pairs[-1][0]}")
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (x - x0) * (y1 - y0) / (x1 - x0)
    raise PlanError("unreachable")


def finger_current(corner, code):
    codes, multiples, centre_ua = recorded_curve(corner)
    return interpolate(code, codes, multiples) * centre_ua


def bus_point(nmos, corner, code):
    """Finger current, bus voltage, stage-equivalent current and the finger's effective gm at a code."""
    current = finger_current(corner, code)
    finger = device(nmos, "nmos", corner, *STAGE_N_WL, current)
    source = current * 1e-6 * degeneration(corner)
    bus = finger["vgs"] + source
    stage = stage_current(nmos, corner, bus)
    effective = finger["gm"] / (1 + finger["gm"] * degeneration(corner))
    return {"finger_ua": current, "bus": bus, "source": source, "stage_ua": stage, "finger": finger,
            "gm_effective": effective}


def stage_current(nmos, corner, bus):
    """Current of an undegenerated stage NMOS at the bus voltage; the corner shift is taken off by iteration."""
    vgs = bus
    for _ in range(30):
        density = nmos.density(STAGE_N_WL[1], vgs)
        vgs = bus - shift(corner, "nmos", nmos.gmid(STAGE_N_WL[1], density))
    return nmos.density(STAGE_N_WL[1], vgs) * STAGE_N_WL[0]


def tightest(rows):
    """The headroom row with the least spare voltage, whichever order the rows come in."""
    if not rows:
        raise PlanError("no headroom rows")
    return min(rows, key=lambda row: row["spare"])


# planned sizes
ARRAY_A, ARRAY_CENTRE = 30, 46
SWITCH_FRACTION = 0.05
VX_DIVIDER_OHM, VX_CAPACITANCE = 2.4e6, 2.0e-12
PAIR_WL = (16.0, 0.13)
DIODE_WL = (6.0, 0.26)
TAIL_CENTRE_UA, TAIL_FLOOR_UA, SCHEDULE_MULTIPLE = 30.0, 6.0, 2.8
OUTPUT_RATIO = 0.34
FLOOR_UA = 1.0
CLAMP_SHIFT_UA = 4.0
CLAMP_UNITS_IN, CLAMP_UNITS_FIXED = 34, 60
FEED_N_WL, FEED_P_WL = (4.2, 0.26), (8.4, 0.26)
JUNCTION_F_PER_UM = 0.3e-15
WIRE_F = {"x": 5e-15, "bus": 10e-15, "pbus": 10e-15}
STAGES = 15
MIRROR_POLE_HZ = 2.3e9

# oxide capacitance in inversion (tox 2.24 and 1.97 nm, 0.8 for poly depletion) and overlap per edge, F/um2 and F/um
COX = {"nmos": 0.8 * 3.9 * 8.854e-12 / 2.24e-9 * 1e-12, "pmos": 0.8 * 3.9 * 8.854e-12 / 1.97e-9 * 1e-12}
OVERLAP = {"nmos": 3.9 * 8.854e-12 / 2.24e-9 * 1e-12 * 0.025, "pmos": 3.9 * 8.854e-12 / 1.97e-9 * 1e-12 * 0.025}

# model bench at each corner: Rin and Cint, for the 740 weight of noise after the integrator
INTEGRATOR = {"typical": (3.963, 1.8431), "slow_cold": (4.3593, 2.0264), "fast_hot": (3.604, 1.6598)}
TEMPERATURE = {"typical": 300.15, "slow_cold": 233.15, "fast_hot": 378.15}


def gate_capacitance(kind, width, length, triode=False):
    share = 1.0 if triode else 2 / 3
    return share * COX[kind] * width * length + 2 * OVERLAP[kind] * width


def weight(corner):
    rin, cint = INTEGRATOR[corner]
    return 2 * math.pi * (rin * 1e3 + 1e3) * cint * 1e-12 * math.sqrt(BAND_HZ ** 3 / 3)


def thermal(corner, value):
    """sqrt(4kT value): the noise voltage of a resistance, or the noise current of a conductance."""
    return math.sqrt(4 * 1.380649e-23 * TEMPERATURE[corner] * value)


def centre(corner):
    return recorded_curve(corner)[2]


# the array sits 5 % below the typical corner's need, so that the slow corner keeps trim codes in hand
ARRAY_BIAS = 0.95


def array_ohm(nmos):
    return ARRAY_BIAS * GAP / (FINGERS * centre("typical") * 1e-6)


def trim_code(corner, nmos):
    needed = GAP / (FINGERS * centre(corner) * 1e-6)
    return ARRAY_CENTRE * array_ohm(nmos) * SHEET[corner] / needed - ARRAY_A


def expansion(nmos, corner):
    low, high = bus_point(nmos, corner, 7.3), bus_point(nmos, corner, 7.7)
    return math.log(high["stage_ua"] / low["stage_ua"]) / math.log(high["finger_ua"] / low["finger_ua"])


def tail_ua(corner, code):
    scale = (TAIL_CENTRE_UA - TAIL_FLOOR_UA) / (SCHEDULE_MULTIPLE - 1)
    return TAIL_FLOOR_UA + scale * max(SCHEDULE_MULTIPLE - finger_current(corner, code) / centre(corner), 0.0)


def switch_unit_um(nmos):
    gate = VDD["slow_cold"] - VX
    on = nmos.density(0.13, gate - SHIFT["slow_cold"]["nmos"][1])
    gm_per_um = nmos.gmid(0.13, on) / SHIFT["slow_cold"]["vdsat"] * on * 1e-6
    return 1 / gm_per_um / (SWITCH_FRACTION * ARRAY_CENTRE * array_ohm(nmos))


def capacitances(nmos, pmos):
    switches = 2 * (ARRAY_A + 31) * switch_unit_um(nmos) * JUNCTION_F_PER_UM
    pair = 0.35 * COX["pmos"] * PAIR_WL[0] * PAIR_WL[1] + 2 * OVERLAP["pmos"] * PAIR_WL[0]
    x = switches + pair + FINGERS * 0.5e-15 + WIRE_F["x"]
    stage_n = gate_capacitance("nmos", *STAGE_N_WL, triode=True)
    finger = gate_capacitance("nmos", *STAGE_N_WL)
    bus = STAGES * stage_n + (FINGERS + MASTER_P_UNITS + 1) * finger + 4e-15 + WIRE_F["bus"]
    stage_p = gate_capacitance("pmos", *STAGE_P_WL, triode=True)
    pbus = STAGES * stage_p + MASTER_P_UNITS * gate_capacitance("pmos", *STAGE_P_WL) + WIRE_F["pbus"]
    return {"x": x, "switches": switches, "pair": pair, "bus": bus, "pbus": pbus, "stage_n": stage_n,
            "stage_p": stage_p}


def loop_rows(nmos, pmos, codes=(1, 2.5, 7.5, 14), scheduled=True):
    caps = capacitances(nmos, pmos)
    pole_x = 1 / (2 * math.pi * array_ohm(nmos) * caps["x"])
    rows = []
    for corner in RECORDED:
        for code in codes:
            point = bus_point(nmos, corner, code)
            gx = point["gm_effective"] * GAP / (centre(corner) * 1e-6)
            half_tail = (tail_ua(corner, code) if scheduled else TAIL_CENTRE_UA) / 2
            gm1 = device(pmos, "pmos", corner, *PAIR_WL, half_tail)["gm"]
            bandwidth = OUTPUT_RATIO * gm1 / (2 * math.pi * caps["bus"])
            crossing = bandwidth * gx
            margin = 90 - math.degrees(math.atan(crossing / pole_x) + math.atan(crossing / MIRROR_POLE_HZ))
            delay = math.log(2) / (2 * math.pi * crossing)
            master = MASTER_P_UNITS * point["stage_ua"]
            gm_master = device(pmos, "pmos", corner, MASTER_P_UNITS * STAGE_P_WL[0], STAGE_P_WL[1], master)["gm"]
            pole_p = gm_master / (2 * math.pi * caps["pbus"])
            rows.append({"corner": corner, "code": code, "gx": gx, "tail": 2 * half_tail, "bandwidth": bandwidth,
                         "crossing": crossing, "margin": margin, "delay": delay, "pole_x": pole_x,
                         "pole_p": pole_p, "delay_p": math.log(2) / (2 * math.pi * pole_p)})
    return rows


def spreads(rows):
    result = {}
    for corner in RECORDED:
        delays = {row["code"]: row["delay"] for row in rows if row["corner"] == corner}
        result[corner] = max(delays.values()) - min(delays.values())
    return result


def range_rows(nmos):
    rows = []
    for corner in RECORDED:
        row = {"corner": corner, "centre_finger": centre(corner), "trim": trim_code(corner, nmos)}
        for code in (0.5, 7.5, 14.5):
            point = bus_point(nmos, corner, code)
            row[f"vint_{code}"] = VX + GAP * point["finger_ua"] / centre(corner)
            row[f"bus_{code}"] = point["bus"]
            row[f"stage_{code}"] = point["stage_ua"]
        row["sink_centre"] = FINGERS * centre(corner)
        row["ratio"] = row["sink_centre"] / row["stage_7.5"]
        rows.append(row)
    return rows


def clamp_rows(nmos):
    """Clamp multiple for codes 14.5 and 14.9, and a law in the trim code through the middle of the window."""
    target = 14.7
    points = []
    for corner in RECORDED:
        record = RECORDED[corner]
        multiples = {code: finger_current(corner, code) / centre(corner) for code in (14.5, target, 14.9)}
        points.append((record["trim"], multiples, corner))
    trims = [p[0] for p in points]
    targets = [p[1][target] for p in points]
    mean_t, mean_k = sum(trims) / 3, sum(targets) / 3
    slope = sum((t - mean_t) * (k - mean_k) for t, k in zip(trims, targets)) / sum((t - mean_t) ** 2 for t in trims)
    offset = mean_k - slope * mean_t
    rows = []
    for trim, multiples, corner in points:
        law = offset + slope * trim
        counted = (CLAMP_UNITS_FIXED + trim) / CLAMP_UNITS_IN
        codes, curve, _ = recorded_curve(corner)
        rows.append({"corner": corner, "trim": trim, "k145": multiples[14.5], "k149": multiples[14.9], "law": law,
                     "landing": interpolate(law, curve, codes), "counted": counted,
                     "counted_landing": interpolate(counted, curve, codes)})
    return rows, offset, slope


def noise_rows(nmos, pmos):
    """Input-referred share of each device over the band, in uV, at typical and slow_cold."""
    caps = capacitances(nmos, pmos)
    result = {}
    for corner in ("typical", "slow_cold"):
        w = weight(corner)
        kt4 = thermal(corner, 1.0) ** 2
        point = bus_point(nmos, corner, 7.5)
        e = expansion(nmos, corner)
        ohm = GAP / (FINGERS * centre(corner) * 1e-6)
        finger = point["finger"]
        rd = degeneration(corner)
        loop = finger["gm"] * rd
        channel = kt4 * finger["gm"] / (1 + loop) ** 2
        resistor = kt4 / rd * (loop / (1 + loop)) ** 2
        sink_ua = FINGERS * point["finger_ua"] * 1e-6
        rows = {}
        rows["array R"] = math.sqrt(kt4 * ohm) * w
        rows["trim and mode switches"] = math.sqrt(kt4 * ohm * SWITCH_FRACTION) * w
        rows["sink fingers, channel"] = GAP * math.sqrt(FINGERS * channel) / sink_ua * w
        rows["sink fingers, rppd"] = GAP * math.sqrt(FINGERS * resistor) / sink_ua * w
        half_tail = TAIL_CENTRE_UA / 2
        gm1 = device(pmos, "pmos", corner, *PAIR_WL, half_tail)["gm"]
        gm_diode = device(nmos, "nmos", corner, *DIODE_WL, half_tail)["gm"]
        # pair, both diodes and the output mirrors, which add about as much as the diodes again
        amplifier = math.sqrt(2 * kt4 / gm1 * (1 + 2 * gm_diode / gm1))
        rows["amplifier"] = amplifier * w
        rth = VX_DIVIDER_OHM * 0.21
        corner_hz = 1 / (2 * math.pi * rth * VX_CAPACITANCE)
        rows["Vx divider"] = math.sqrt(kt4 * rth) * w * corner_hz * math.sqrt(3) / BAND_HZ
        floor = device(pmos, "pmos", corner, 0.5, 2.0, FLOOR_UA)
        rows["floor source"] = math.sqrt(kt4 * floor["gm"]) * ohm * w
        master_ua = MASTER_P_UNITS * point["stage_ua"]
        mirror = device(nmos, "nmos", corner, MASTER_P_UNITS * STAGE_N_WL[0], STAGE_N_WL[1], master_ua)
        master = device(pmos, "pmos", corner, MASTER_P_UNITS * STAGE_P_WL[0], STAGE_P_WL[1], master_ua)
        # rise edges only: half the period, and the stage current moves E times the sink's
        stage_side = 0.5 * GAP / e / (master_ua * 1e-6) * w
        rows["PMOS master"] = math.sqrt(kt4 * master["gm"]) * stage_side
        rows["PMOS-side NMOS mirror"] = math.sqrt(kt4 * mirror["gm"]) * stage_side
        feed = device(nmos, "nmos", corner, *FEED_N_WL, OUTPUT_RATIO * 0.88 * caps["pbus"] / caps["bus"] * half_tail)
        rows["vbp feedforward pair"] = math.sqrt(2 * kt4 * feed["gm"]) * stage_side
        stage_n = device(nmos, "nmos", corner, *STAGE_N_WL, point["stage_ua"])
        stage_p = device(pmos, "pmos", corner, *STAGE_P_WL, point["stage_ua"])
        per_stage = math.sqrt(STAGES) / (2 * STAGES) * GAP / e / (point["stage_ua"] * 1e-6) * w
        rows["stage NMOS, 15"] = math.sqrt(kt4 * stage_n["gm"]) * per_stage
        rows["stage PMOS, 15"] = math.sqrt(kt4 * stage_p["gm"]) * per_stage
        result[corner] = {name: value * 1e6 for name, value in rows.items()}
    return result


def rss(values):
    return math.sqrt(sum(v * v for v in values))


def recorded_scaling():
    """The present stage-sized masters' recorded noise, moved to the planned sizes (thermal and flicker)."""
    scale = GAP / RECORDED_GAP
    return {
        "sink fingers (4 x the present master)": rss([RECORDED_MASTER_NOISE["nmos_master"],
                                                      RECORDED_MASTER_NOISE["nmos_degeneration"]])
        * scale / math.sqrt(FINGERS),
        "PMOS master (4 units), rise edges": 0.5 * RECORDED_MASTER_NOISE["pmos_master"] * scale
        / math.sqrt(MASTER_P_UNITS),
        "PMOS-side NMOS mirror (4 units), rise edges": 0.5 * RECORDED_MASTER_NOISE["pmos_mirror"] * scale
        / math.sqrt(MASTER_P_UNITS),
    }


def headroom_rows(nmos, pmos, corner="slow_cold"):
    """vds against vdsat + 50 mV for every planned device at codes 14.5 and 0.5."""
    caps = capacitances(nmos, pmos)
    vdd = VDD[corner]
    rows = []
    for code in (14.5, 0.5):
        point = bus_point(nmos, corner, code)
        middle = bus_point(nmos, corner, 7.5)
        bus = point["bus"]
        master_ua = MASTER_P_UNITS * point["stage_ua"]
        master = device(pmos, "pmos", corner, MASTER_P_UNITS * STAGE_P_WL[0], STAGE_P_WL[1], master_ua)
        pbus = vdd - master["vgs"]
        half = tail_ua(corner, code) / 2
        pair = device(pmos, "pmos", corner, *PAIR_WL, half)
        tail_node = VX + pair["vgs"]
        diode = device(nmos, "nmos", corner, *DIODE_WL, half)
        standing = OUTPUT_RATIO * half
        feed = OUTPUT_RATIO * 0.88 * caps["pbus"] / caps["bus"] * half
        difference = max(SCHEDULE_MULTIPLE * centre(corner) - point["finger_ua"], 0.2)
        schedule_node = device(nmos, "nmos", corner, 2.0, 0.5, difference)["vgs"]
        items = [
            ("sink finger", "nmos", STAGE_N_WL, point["finger_ua"], VX - point["source"]),
            ("replica sink finger (centre)", "nmos", STAGE_N_WL, middle["finger_ua"], VX - middle["source"]),
            ("bus copy finger, tail schedule", "nmos", STAGE_N_WL, point["finger_ua"],
             schedule_node - point["source"]),
            ("amplifier input pair", "pmos", PAIR_WL, half, tail_node - diode["vgs"]),
            ("amplifier tail", "pmos", (20.0, 0.5), 2 * half, vdd - tail_node),
            ("bus pull-down", "nmos", (DIODE_WL[0] * OUTPUT_RATIO, DIODE_WL[1]), standing, bus),
            ("bus pull-up", "pmos", (4.0, 0.26), standing, vdd - bus),
            ("PMOS-side NMOS mirror", "nmos", (MASTER_P_UNITS * STAGE_N_WL[0], STAGE_N_WL[1]), master_ua, pbus),
            ("vbp feedforward pull-down", "nmos", FEED_N_WL, feed, pbus),
            ("vbp feedforward pull-up", "pmos", FEED_P_WL, feed, vdd - pbus),
            ("floor source", "pmos", (0.5, 2.0), FLOOR_UA, vdd - VX),
            ("clamp mirror output", "pmos", (0.5 * 61, 1.0), 2.5 * centre(corner), vdd - bus),
        ]
        for name, kind, size, current, vds in items:
            table = nmos if kind == "nmos" else pmos
            vdsat = device(table, kind, corner, size[0], size[1], current)["vdsat"]
            rows.append({"code": code, "device": name, "current": current, "vds": vds, "vdsat": vdsat,
                         "spare": vds - vdsat - MARGIN})
    return rows


def power_rows(nmos, pmos):
    caps = capacitances(nmos, pmos)
    corner = "typical"
    point = bus_point(nmos, corner, 7.5)
    half = TAIL_CENTRE_UA / 2
    feed = OUTPUT_RATIO * 0.88 * caps["pbus"] / caps["bus"] * half
    difference = (SCHEDULE_MULTIPLE - 1) * centre(corner)
    vi = {
        "array current from vint": FINGERS * centre(corner),
        "replica array current from vmid": FINGERS * centre(corner),
        "amplifier tail and mirrors": 2 * half + 2 * OUTPUT_RATIO * half + 2 * feed + 2 * OUTPUT_RATIO * half,
        "replica amplifier": 12.0,
        "tail schedule": centre(corner) + SCHEDULE_MULTIPLE * centre(corner) + difference,
        "clamp reference": centre(corner) + 2.1 * centre(corner) + CLAMP_SHIFT_UA,
        "bias diode and PMOS bias": 20.0 + 10.0,
        "floor": FLOOR_UA,
    }
    vco = {"PMOS master branch": MASTER_P_UNITS * point["stage_ua"]}
    return vi, vco


def report(nmos, pmos):
    lines = []
    add = lines.append
    add("range (recorded tuning of the extracted ring, moved to the sink fingers)")
    add("corner | centre finger uA | sink uA | stage uA | sink/stage | trim | vint 0.5 | vint 14.5 | bus 0.5 | "
        "bus 7.5 | bus 14.5")
    for r in range_rows(nmos):
        add(f"{r['corner']} | {r['centre_finger']:.2f} | {r['sink_centre']:.1f} | {r['stage_7.5']:.1f} | "
            f"{r['ratio']:.2f} | {r['trim']:.1f} | {r['vint_0.5']:.3f} | {r['vint_14.5']:.3f} | "
            f"{r['bus_0.5']:.3f} | {r['bus_7.5']:.3f} | {r['bus_14.5']:.3f}")
    add(f"array at trim 16: {array_ohm(nmos):.0f} ohm nominal, switch unit {switch_unit_um(nmos):.2f} um")
    rows, offset, slope = clamp_rows(nmos)
    add("")
    add(f"clamp multiple k(trim) = {offset:.3f} + {slope:.4f} trim")
    add(f"corner | trim | k at 14.5 | k at 14.9 | k(trim) | landing code | ({CLAMP_UNITS_FIXED} + trim)/"
        f"{CLAMP_UNITS_IN} | landing code")
    for r in rows:
        add(f"{r['corner']} | {r['trim']} | {r['k145']:.3f} | {r['k149']:.3f} | {r['law']:.3f} | {r['landing']:.2f} | "
            f"{r['counted']:.3f} | {r['counted_landing']:.2f}")
    add("")
    caps = capacitances(nmos, pmos)
    add("capacitance fF: " + ", ".join(f"{k} {v * 1e15:.1f}" for k, v in caps.items()))
    add("loop and buses")
    add("corner | code | gx | tail uA | GBW MHz | crossing MHz | margin deg | delay ns | vbp pole MHz | "
        "vbp delay ns")
    loops = loop_rows(nmos, pmos, codes=(1, 2.5, 7.5, 14, 14.5))
    for r in loops:
        add(f"{r['corner']} | {r['code']} | {r['gx']:.2f} | {r['tail']:.1f} | {r['bandwidth'] / 1e6:.0f} | "
            f"{r['crossing'] / 1e6:.0f} | {r['margin']:.0f} | {r['delay'] * 1e9:.2f} | {r['pole_p'] / 1e6:.0f} | "
            f"{r['delay_p'] * 1e9:.2f}")
    spread = spreads([r for r in loops if r["code"] <= 14])
    add("spread codes 1 to 14, ns: " + ", ".join(f"{k} {v * 1e9:.2f}" for k, v in spread.items()))
    add(f"X pole {loops[0]['pole_x'] / 1e6:.0f} MHz")
    fixed = spreads(loop_rows(nmos, pmos, scheduled=False))
    add("spread with a fixed tail, ns: " + ", ".join(f"{k} {v * 1e9:.2f}" for k, v in fixed.items()))
    add("")
    add("noise uV")
    shares = noise_rows(nmos, pmos)
    for name in shares["typical"]:
        add(f"{name} | {shares['typical'][name]:.2f} | {shares['slow_cold'][name]:.2f}")
    add(f"total | {rss(shares['typical'].values()):.2f} | {rss(shares['slow_cold'].values()):.2f}")
    scaled = recorded_scaling()
    for name, value in scaled.items():
        add(f"recorded, scaled: {name} | {value:.2f}")
    typical = dict(shares["typical"])
    for name in ("sink fingers, channel", "sink fingers, rppd", "PMOS master", "PMOS-side NMOS mirror"):
        typical.pop(name)
    add(f"typical total with the scaled masters | {rss(list(typical.values()) + list(scaled.values())):.2f}")
    add("")
    add("headroom slow_cold")
    add("code | device | uA | vds | vdsat | spare over 50 mV")
    for r in headroom_rows(nmos, pmos):
        add(f"{r['code']} | {r['device']} | {r['current']:.1f} | {r['vds']:.3f} | {r['vdsat']:.3f} | "
            f"{r['spare'] * 1e3:+.0f} mV")
    least = tightest(headroom_rows(nmos, pmos))
    add(f"tightest: {least['device']} at code {least['code']}, {least['spare'] * 1e3:+.0f} mV")
    vi, vco = power_rows(nmos, pmos)
    add("")
    add("power at typical, uA at 1.2 V")
    for name, value in vi.items():
        add(f"{name} | {value:.1f}")
    add(f"V-to-I total | {sum(vi.values()):.1f} uA, {sum(vi.values()) * 1.2e-3:.3f} mW")
    for name, value in vco.items():
        add(f"{name} | {value:.1f} uA, {value * 1.2e-3:.3f} mW")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--tables", default="build/tables")
    arguments = parser.parse_args(argv)
    nmos = read_table(Path(arguments.tables) / "gmid_nmos.txt")
    pmos = read_table(Path(arguments.tables) / "gmid_pmos.txt")
    print(report(nmos, pmos))


if __name__ == "__main__":
    main()
