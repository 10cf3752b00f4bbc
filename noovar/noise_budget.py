"""Hand noise budget of the modulator, input-referred over the band, from device currents, the kit's gm/ID tables
and a flicker coefficient for each device kind and length."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from noovar import spice

BOLTZMANN = 1.380649e-23
BAND_HZ = (1e3, 8e6)
GAMMA = 0.8

# integrator and dac as drawn
SOURCE_OHM = 1e3
ELEMENTS = 15

# nominal passives, and the geometry of each as drawn: rppd (width um, length um, devices in series) or cap_cmim
NOMINAL = {"rin": 4e3, "tune": 20e3, "element": 110e3, "fixed": 61.5e3, "finger": 22e3, "replica_degeneration": 2.5e3,
           "ring_degeneration": 3e3, "cint": 1.8e-12}
GEOMETRY = {"rin": (2, 30.7, 1), "tune": (1, 76, 1), "element": (0.5, 52.1, 4), "fixed": (0.5, 29.8, 4),
            "finger": (1, 85, 1), "replica_degeneration": (1, 9.5, 1), "ring_degeneration": (0.5, 5.5, 1),
            "cint": (35, 35)}

# v-to-i as drawn, every current a ratio of the 20 uA bias
BIAS_A = 20e-6
SELECT_OHM = 300
TRIM_GAIN = 46 / 22
FLOOR_A = 0.3e-6
VMID_V = 0.6

# ring as drawn
STAGES = 15


@dataclass
class Line:
    name: str
    side: str            # "integrator" (referred flat at the input) or "after" (noise at vint)
    white: float         # V^2/Hz
    flicker: float       # V^2, density flicker / f
    note: str = ""
    input_ohm: float = SOURCE_OHM + NOMINAL["rin"]
    cint_f: float = NOMINAL["cint"]

    def uv(self):
        low, high = BAND_HZ
        if self.side == "integrator":
            power = self.white * (high - low) + self.flicker * math.log(high / low)
        else:
            weight = (2 * math.pi * self.input_ohm * self.cint_f) ** 2
            power = weight * (self.white * (high ** 3 - low ** 3) / 3 + self.flicker * (high ** 2 - low ** 2) / 2)
        return 1e6 * math.sqrt(power)

    def flicker_part(self):
        """Share of the line's power that is flicker noise."""
        low, high = BAND_HZ
        if self.side == "integrator":
            white, flicker = self.white * (high - low), self.flicker * math.log(high / low)
        else:
            white, flicker = self.white * (high ** 3 - low ** 3) / 3, self.flicker * (high ** 2 - low ** 2) / 2
        return flicker / (white + flicker) if white + flicker > 0 else 0.0


def after_weight_per_sqrt_hz():
    """Input-referred uVrms over the band for 1 V/sqrt(Hz) of white noise at vint (about 740 at 1.8 pF)."""
    return Line("", "after", 1.0, 0.0).uv() * 1e-6


def rss(values):
    return math.sqrt(sum(value ** 2 for value in values))


# gm/ID tables

class GmIdTable:
    """One kind's table of build/tables: for each length, vgs, current density and gm/ID at |vds| = 0.6 V."""

    def __init__(self, text, source="table"):
        self.source = source
        self.rows = {}
        for line in text.split("\n"):
            if not line.strip() or line.startswith("#"):
                continue
            words = line.split()
            if len(words) != 5:
                raise spice.SimulationError(f"{source}: garbled line '{line}'")
            length, vgs, density, gm_id, _ = (float(word) for word in words)
            self.rows.setdefault(length, []).append((vgs, density * 1e-6, gm_id))
        if not self.rows:
            raise spice.SimulationError(f"{source} holds no rows")

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise spice.SimulationError(f"{path} is missing; make tables writes it")
        return cls(path.read_text(), str(path))

    def _length(self, length_um):
        for length in self.rows:
            if abs(length - length_um) < 1e-6:
                return sorted(self.rows[length])
        raise spice.SimulationError(f"{self.source} has no length {length_um} um")

    def at_density(self, length_um, density_a_per_um):
        """(vgs, gm/ID) at a current density, interpolated in the log of the density."""
        rows = [row for row in self._length(length_um) if row[1] > 0]
        densities = np.log([row[1] for row in rows])
        if not min(densities) <= math.log(density_a_per_um) <= max(densities):
            raise spice.SimulationError(f"{self.source}: {density_a_per_um * 1e6:.3g} uA/um lies outside the sweep "
                                        f"at l = {length_um} um")
        vgs = float(np.interp(math.log(density_a_per_um), densities, [row[0] for row in rows]))
        gm_id = float(np.interp(math.log(density_a_per_um), densities, [row[2] for row in rows]))
        return vgs, gm_id

    def density_at(self, length_um, vgs):
        """Current density at a gate voltage, interpolated in the log of the density."""
        rows = [row for row in self._length(length_um) if row[1] > 0]
        if not rows[0][0] <= vgs <= rows[-1][0]:
            raise spice.SimulationError(f"{self.source}: vgs {vgs:.3f} V lies outside the sweep at l = {length_um} um")
        return float(np.exp(np.interp(vgs, [row[0] for row in rows], np.log([row[1] for row in rows]))))


@dataclass
class Device:
    kind: str            # nmos or pmos
    width_um: float      # total width
    length_um: float
    fingers: int
    current_a: float

    def density(self):
        # the tables are swept at w = 1 um in one finger, so a finger's width sets the density
        return self.current_a / self.width_um

    def gm(self, tables):
        _, gm_id = tables[self.kind].at_density(self.length_um, self.density())
        return gm_id * self.current_a

    def gm_id(self, tables):
        return tables[self.kind].at_density(self.length_um, self.density())[1]

    def area_um2(self):
        return self.width_um * self.length_um


def thermal_current(device, tables, temp_c):
    """Channel noise current, A^2/Hz."""
    return 4 * BOLTZMANN * (temp_c + 273.15) * GAMMA * device.gm(tables)


def flicker_current(device, tables, flicker):
    """Flicker coefficient of the drain current, A^2: density flicker / f."""
    key = (device.kind, device.length_um)
    if key not in flicker:
        raise spice.SimulationError(f"no flicker coefficient for {device.kind} at l = {device.length_um} um")
    return flicker[key] * device.gm(tables) ** 2 / (device.area_um2() * 1e-12)


def degenerated(device, tables, temp_c, flicker, resistor_ohm):
    """(white, flicker) drain current noise of a source-degenerated device with its resistor, A^2/Hz and A^2."""
    gm = device.gm(tables)
    share = 1 / (1 + gm * resistor_ohm)
    resistor = 4 * BOLTZMANN * (temp_c + 273.15) / resistor_ohm * (gm * resistor_ohm * share) ** 2 if resistor_ohm else 0
    return (thermal_current(device, tables, temp_c) * share ** 2 + resistor,
            flicker_current(device, tables, flicker) * share ** 2)


# budget

def integrator_lines(tables, flicker, temp_c, passives=NOMINAL):
    four_kt = 4 * BOLTZMANN * (temp_c + 273.15)
    dac_siemens = ELEMENTS / passives["element"] + 1 / passives["fixed"]
    input_ohm = SOURCE_OHM + passives["rin"]
    noise_gain = 1 + input_ohm * dac_siemens

    pair = Device("nmos", 60, 0.5, 6, 10 * BIAS_A / 2)
    load = Device("pmos", 24, 1.0, 4, 10 * BIAS_A / 2)
    gm_pair, gm_load = pair.gm(tables), load.gm(tables)
    ota_white = 2 * (thermal_current(pair, tables, temp_c) + thermal_current(load, tables, temp_c)) / gm_pair ** 2
    ota_flicker = 2 * (flicker_current(pair, tables, flicker) + flicker_current(load, tables, flicker)) / gm_pair ** 2

    return [
        Line("source, 1 kohm", "integrator", four_kt * SOURCE_OHM, 0),
        Line("Rin, 4 kohm", "integrator", four_kt * passives["rin"], 0, f"{passives['rin'] / 1e3:.2f} kohm"),
        Line("DAC, 15 elements and the fixed element", "integrator", four_kt * dac_siemens * input_ohm ** 2, 0),
        Line("OTA, input pair and loads", "integrator", ota_white * noise_gain ** 2, ota_flicker * noise_gain ** 2,
             f"pair gm/ID {pair.gm_id(tables):.1f} at {pair.current_a * 1e6:.0f} uA, loads gm/ID "
             f"{load.gm_id(tables):.1f}, noise gain {noise_gain:.2f}"),
    ]


def tuning_point(tables, passives=NOMINAL):
    """Currents of the v-to-i and the ring at vint = vmid: dict of amperes and the booster's vx."""
    booster = 4e-6
    vx, _ = tables["nmos"].at_density(1.0, booster / 2)
    resistor_a = (VMID_V - vx) / (passives["tune"] + SELECT_OHM)
    sink, replica_sink, clamp = 35 / 20 * BIAS_A, 25 / 20 * BIAS_A, 17.5 / 20 * BIAS_A
    replica = replica_sink - resistor_a
    common_gate = sink - resistor_a - replica
    tune = clamp - common_gate
    control = TRIM_GAIN * tune + FLOOR_A

    # the ring's nmos master carries ictl above its degeneration; a stage's starving device sees the same gate
    vgs_master, _ = tables["nmos"].at_density(0.13, control)
    stage = tables["nmos"].density_at(0.13, vgs_master + control * passives["ring_degeneration"])
    return {"vx": vx, "resistor": resistor_a, "replica": replica, "common_gate": common_gate, "tune": tune,
            "control": control, "stage": stage, "booster": booster}


def after_lines(tables, flicker, temp_c, point=None, passives=NOMINAL):
    """Lines at vint. A v-to-i current i that reaches the tuning current with weight c gives (c R i)^2 at vint."""
    point = point or tuning_point(tables, passives)
    four_kt = 4 * BOLTZMANN * (temp_c + 273.15)
    tune_ohm, finger = passives["tune"] + SELECT_OHM, passives["finger"]
    referral = {"input_ohm": SOURCE_OHM + passives["rin"], "cint_f": passives["cint"]}
    lines = []

    def current_line(name, white, flick, weight, note=""):
        scale = (weight * tune_ohm) ** 2
        lines.append(Line(name, "after", white * scale, flick * scale, note, **referral))

    def device_line(name, device, weight=1.0, resistor_ohm=0.0, count=1):
        white, flick = degenerated(device, tables, temp_c, flicker, resistor_ohm)
        current_line(name, count * white, count * flick, weight,
                     f"{device.current_a * 1e6:.1f} uA, gm/ID {device.gm_id(tables):.1f}, "
                     f"{device.area_um2():.1f} um2" + (f", {resistor_ohm / 1e3:.2g} kohm" if resistor_ohm else ""))

    current_line("tuning resistor and switch", four_kt / tune_ohm, 0, 1, f"{tune_ohm / 1e3:.1f} kohm")
    current_line("replica resistor and switch", four_kt / tune_ohm, 0, 1, f"{tune_ohm / 1e3:.1f} kohm")
    device_line("signal sink", Device("nmos", 14, 0.5, 14, 35 / 20 * BIAS_A), 1, finger / 14)
    device_line("replica sink", Device("nmos", 10, 0.5, 10, 25 / 20 * BIAS_A), 1, finger / 10)
    device_line("replica diode and mirror", Device("pmos", 20, 0.5, 10, point["replica"]), 1,
                passives["replica_degeneration"], count=2)
    device_line("flip diode and flip", Device("pmos", 8, 0.26, 4, point["common_gate"]), 1, count=2)
    device_line("clamp sink", Device("nmos", 7, 0.5, 7, 17.5 / 20 * BIAS_A), 1, finger * 82.6 / 85 / 7)
    device_line("trim diode", Device("pmos", 6.6, 0.26, 22, point["tune"]), 1)
    device_line("base and trim mirror, 46 fingers", Device("pmos", 13.8, 0.26, 46, point["control"] - FLOOR_A),
                1 / TRIM_GAIN)

    # the booster holds the common-gate source, so its gate noise and its load's current noise over its gm sit at vint
    booster, booster_load = Device("nmos", 2, 1.0, 1, point["booster"]), Device("pmos", 4, 1.0, 4, point["booster"])
    gm_booster = booster.gm(tables)
    white = (thermal_current(booster, tables, temp_c) + thermal_current(booster_load, tables, temp_c)) / gm_booster ** 2
    flick = (flicker_current(booster, tables, flicker) + flicker_current(booster_load, tables, flicker)) / gm_booster ** 2
    lines.append(Line("boosters and their loads, both branches", "after", 2 * white, 2 * flick,
                      f"{point['booster'] * 1e6:.0f} uA, gm/ID {booster.gm_id(tables):.1f}", **referral))

    # the bias reaches the tuning current as I0 / Ibias = 3/8 of its relative noise
    master, mirror = Device("pmos", 6, 1.0, 2, BIAS_A), Device("pmos", 6, 1.0, 2, BIAS_A)
    diode = Device("nmos", 8, 0.5, 8, BIAS_A)
    parts = [degenerated(master, tables, temp_c, flicker, 0), degenerated(mirror, tables, temp_c, flicker, 0),
             degenerated(diode, tables, temp_c, flicker, finger / 8)]
    current_line("bias master, its mirror and the V-to-I's bias diode", sum(p[0] for p in parts),
                 sum(p[1] for p in parts), 3 / 8)

    lines += ring_lines(tables, flicker, temp_c, point, passives)
    return lines


def ring_lines(tables, flicker, temp_c, point, passives=NOMINAL):
    """The ring's masters and stages. A relative stage current noise x is the tuning current noise
    I x / D, with I the tuning current referred before the trim mirror and D = dln(I_stage)/dln(ictl)."""
    control, stage = point["control"], point["stage"]
    master_n = Device("nmos", 1, 0.13, 1, control)
    starving_n, mirror_n = Device("nmos", 1, 0.13, 1, stage), Device("nmos", 1, 0.13, 1, stage)
    master_p, starving_p = Device("pmos", 3, 0.13, 1, stage), Device("pmos", 3, 0.13, 1, stage)
    gm_master, gm_stage = master_n.gm(tables), starving_n.gm(tables)
    degeneration = passives["ring_degeneration"]
    steepness = gm_stage * (1 + gm_master * degeneration) / gm_master * control / stage
    tune = control / TRIM_GAIN
    tune_ohm = passives["tune"] + SELECT_OHM
    referral = {"input_ohm": SOURCE_OHM + passives["rin"], "cint_f": passives["cint"]}
    four_kt = 4 * BOLTZMANN * (temp_c + 273.15)
    lines = []

    def relative_line(name, white, flick, device):
        scale = (tune_ohm * tune / steepness) ** 2
        lines.append(Line(name, "after", white * scale, flick * scale,
                          f"{device.current_a * 1e6:.1f} uA, gm/ID {device.gm_id(tables):.1f}, "
                          f"{device.area_um2():.2f} um2", **referral))

    # the master's noise moves the bus of both kinds, so it reaches the frequency with weight 1
    gate_white = thermal_current(master_n, tables, temp_c) / gm_master ** 2
    gate_flicker = flicker_current(master_n, tables, flicker) / gm_master ** 2
    relative_line("ring nmos master", gate_white * (gm_stage / stage) ** 2, gate_flicker * (gm_stage / stage) ** 2,
                  master_n)
    lines.append(Line("ring master degeneration, 3 kohm", "after",
                      four_kt * degeneration * (gm_stage / stage * tune_ohm * tune / steepness) ** 2, 0,
                      f"{degeneration / 1e3:.2f} kohm", **referral))

    # the pmos side reaches the frequency with weight 1/2; each stage's own devices with 1/2 over sqrt(15)
    for name, device, weight in (("ring nmos mirror", mirror_n, 0.5), ("ring pmos master", master_p, 0.5),
                                 ("ring starving nmos, 15 stages", starving_n, 0.5 / math.sqrt(STAGES)),
                                 ("ring starving pmos, 15 stages", starving_p, 0.5 / math.sqrt(STAGES))):
        white = thermal_current(device, tables, temp_c) * (weight / stage) ** 2
        flick = flicker_current(device, tables, flicker) * (weight / stage) ** 2
        relative_line(name, white, flick, device)
    return lines


# flicker coefficients from the kit

FLICKER_LENGTHS_UM = (0.13, 0.26, 0.5, 1.0)
FLICKER_HZ = 1e3
FLICKER_DENSITY = {"nmos": 2e-6, "pmos": 1e-6}


def flicker_deck(header, tables):
    """One device of each kind and length at w = 1 um, gate and drain held, its drain current read through a
    noiseless transresistance."""
    lines = ["* flicker coefficients", header.rstrip(), "vsupply vdd 0 {vdd}"]
    runs = []
    for kind in ("nmos", "pmos"):
        for length in FLICKER_LENGTHS_UM:
            name = f"{kind}_{str(length).replace('.', 'p')}"
            vgs, _ = tables[kind].at_density(length, FLICKER_DENSITY[kind])
            if kind == "nmos":
                lines += [f"vgate_{name} gate_{name} 0 {vgs:.4f} ac 1", f"vdrain_{name} drain_{name} 0 0.6",
                          f"x{name} drain_{name} gate_{name} 0 0 sg13_lv_nmos w=1u l={length}u ad=0.34p as=0.34p "
                          f"pd=2.68u ps=2.68u"]
            else:
                lines += [f"vgate_{name} gate_{name} vdd {-vgs:.4f} ac 1", f"vdrain_{name} drain_{name} vdd -0.6",
                          f"x{name} drain_{name} gate_{name} vdd vdd sg13_lv_pmos w=1u l={length}u ad=0.34p "
                          f"as=0.34p pd=2.68u ps=2.68u"]
            lines.append(f"h{name} out_{name} 0 vdrain_{name} 1")
            # a one-point run makes its spectral plot the current one and no integrated plot
            runs.append(f"noise v(out_{name}) vgate_{name} lin 1 {FLICKER_HZ:g} {FLICKER_HZ:g} 1\n"
                        f"set filetype=binary\nwrite flicker_{name}.raw")
    for name, geometry in GEOMETRY.items():
        if name == "cint":
            lines += [f"vpassive_{name} top_{name} 0 dc 0 ac 1",
                      f"x{name} top_{name} 0 cap_cmim w={geometry[0]}u l={geometry[1]}u"]
        else:
            width, length, series = geometry
            lines.append(f"vpassive_{name} top_{name} 0 1")
            nodes = [f"top_{name}"] + [f"{name}_{k}" for k in range(1, series)] + ["0"]
            lines += [f"x{name}{k} {nodes[k]} {nodes[k + 1]} 0 rppd w={width}u l={length}u b=0" for k in range(series)]
    ohms = [f"let {name}_ohm = -1/i(vpassive_{name})" for name in GEOMETRY if name != "cint"]
    lines += [".control", "set num_threads=1", "op", *ohms, "print " + " ".join(f"{name}_ohm" for name in GEOMETRY
                                                                                  if name != "cint"),
              "ac lin 1 1meg 1meg", "let cint_f = -imag(i(vpassive_cint))/(2*pi*1e6)", "print cint_f",
              *runs, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def flicker_from_spectra(names, values, device, gm, area_um2=1.0):
    """K of density = K gm^2 / (W L f), in V^2 m^2, from a device's flicker density at FLICKER_HZ."""
    columns = [k for k, name in enumerate(names) if name.startswith(f"onoise_{device}_") and "flicker" in name]
    if not columns:
        raise spice.SimulationError(f"no flicker spectrum for {device}")
    power = float(sum(values[0, k] ** 2 for k in columns))
    if not power > 0 or not gm > 0:
        raise spice.SimulationError(f"{device} gave no flicker density")
    return power * FLICKER_HZ * area_um2 * 1e-12 / gm ** 2


def kit_run(header, tables, folder):
    """({(kind, length): K}, {passive: ohm or farad}) from one kit run."""
    from noovar import noise

    folder = Path(folder)
    log, _ = spice.run(flicker_deck(header, tables), folder, "flicker")
    values = spice.values(log)
    passives = {}
    for name in GEOMETRY:
        key = f"{name}_f" if name == "cint" else f"{name}_ohm"
        if key not in values or not values[key] > 0:
            raise spice.SimulationError(f"the kit run printed no {key}")
        passives[name] = values[key]
    found = {}
    for kind in ("nmos", "pmos"):
        for length in FLICKER_LENGTHS_UM:
            name = f"{kind}_{str(length).replace('.', 'p')}"
            names, values = noise.read_raw(folder / f"flicker_{name}.raw")
            _, gm_id = tables[kind].at_density(length, FLICKER_DENSITY[kind])
            found[(kind, length)] = flicker_from_spectra(names, values, f"n.x{name}.nsg13_lv_{kind}",
                                                         gm_id * FLICKER_DENSITY[kind], length)
    return found, passives


def read_tables(folder):
    folder = Path(folder)
    return {kind: GmIdTable.read(folder / f"gmid_{kind}.txt") for kind in ("nmos", "pmos")}


def table_corner(path):
    """process and temperature from a gm/ID table's first line."""
    first = Path(path).read_text().split("\n", 1)[0]
    found = re.search(r", (\w+), (-?[\d.]+) C$", first)
    if not found:
        raise spice.SimulationError(f"{path} names no process and temperature")
    return found.group(1), float(found.group(2))
