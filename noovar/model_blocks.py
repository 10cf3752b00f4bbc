"""Block simulations that feed the model of errors and noise: the integrator's passives and OTA gain, the tuning
path's lag, the input-referred noise density, and the jitter estimates."""

import math
import re
from pathlib import Path

import numpy as np

from noovar import spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
BOLTZMANN = 1.380649e-23
BENCH_SOURCE_OHM = 1e3
LN2 = math.log(2)

# codes of the step response's four levels in the vi_step deck
LAG_CODES = {"delay_code1_ns": 1.0, "delay_code2p5_ns": 2.5, "delay_code7p5_ns": 7.5, "delay_code14_ns": 14.0}


def deck_from_bench(name, prefix, parameters, title):
    """A bench deck with the models, cells and corner parameters of this run in front of its body."""
    lines = (BENCHES / f"{name}.sp").read_text().split("\n")
    params = "\n".join(f".param {key}={value}" for key, value in parameters.items())
    return f"* {title}\n{prefix}{params}\n" + "\n".join(lines[1:])


# integrator passives

def passives_deck(prefix):
    return f"""* integrator passives
{prefix}
vinput vin 0 dc 0.1
vsum sum 0 dc 0
vout vint 0 dc 0 ac 1
xrc vin sum vint 0 noovar_rc
.control
set num_threads=1
op
let input_current = -i(vinput)
print input_current
* current from vint through Cint and Rz into the held summing node
ac dec 1 1meg 100meg
let admittance = i(vsum)
wrdata admittance.txt real(admittance) imag(admittance)
.endc
"""


def passives_from(input_current, frequencies, admittances, drive_v=0.1):
    """Rin, Rz and Cint from Rin's dc current and the admittance of Rz in series with Cint at a low and a high
    frequency."""
    if not input_current > 0 or len(frequencies) != 2 or len(admittances) != 2:
        raise spice.SimulationError("the passives deck needs a positive input current and two admittances")
    low, high = (complex(admittances[0]), complex(admittances[1]))
    if abs(low) == 0 or abs(high) == 0:
        raise spice.SimulationError("the passives deck read no admittance through Rz and Cint")
    impedance_low, impedance_high = 1 / low, 1 / high
    capacitance = -1 / (2 * math.pi * frequencies[0] * impedance_low.imag)
    resistance = impedance_high.real
    if not capacitance > 0 or not resistance > 0:
        raise spice.SimulationError(f"Rz and Cint came out at {resistance:g} ohm and {capacitance:g} F")
    return {"rin_ohm": drive_v / input_current, "zero_ohm": resistance, "cint_f": capacitance}


def passives(prefix, folder):
    folder = Path(folder)
    log, cpu = spice.run(passives_deck(prefix), folder, "passives")
    found = spice.values(log)
    rows = spice.read_table(folder / "admittance.txt")
    if "input_current" not in found or len(rows) != 3:
        raise spice.SimulationError(f"the passives deck printed no current or no admittance; see {folder}")
    admittances = [complex(row[1], row[3]) for row in (rows[0], rows[-1])]
    result = passives_from(found["input_current"], [1e6, 100e6], admittances)
    result["cpu_s"] = cpu
    return result


# ota gain with the integrator's loads

def ota_gain(prefix, folder, parameters):
    deck = deck_from_bench("ota_loop", prefix, parameters, "ota gain with its loads")
    log, cpu = spice.run(deck, folder, "ota_loop")
    found = spice.values(log)
    if "ota_gain_db" not in found:
        raise spice.SimulationError(f"the loop-gain deck printed no ota gain; see {folder}")
    return {"ota_gain": 10 ** (found["ota_gain_db"] / 20), "ota_gain_db": found["ota_gain_db"], "cpu_s": cpu}


# lag of the tuning path

def lag_points(found):
    """(code, time constant) of a first-order lag whose 50 % time is each measured step delay."""
    missing = [name for name in LAG_CODES if name not in found]
    if missing:
        raise spice.SimulationError(f"the step deck printed no {', '.join(missing)}")
    points = []
    for name, code in LAG_CODES.items():
        delay = found[name] * 1e-9
        if not 0 < delay < 20e-9:
            raise spice.SimulationError(f"{name} = {found[name]} ns is no step delay")
        points.append((code, delay / LN2))
    return tuple(points)


def tuning_lag(prefix, folder, parameters):
    deck = deck_from_bench("vi_step", prefix, parameters, "tuning path step response")
    # the clamp run at the end of the deck gives no lag, so it is left out
    start, end = deck.find("* free ring above the clamp"), deck.find("rusage")
    if start < 0 or end < start:
        raise spice.SimulationError("the step deck has no clamp run to leave out")
    deck = deck[:start] + deck[end:]
    log, cpu = spice.run(deck, folder, "vi_step", minutes=10)
    return {"lag_points": lag_points(spice.values(log)), "cpu_s": cpu}


# input-referred noise

def noise_points(rows, keep=40):
    """(frequency, density) pairs from the noise deck's spectrum, thinned to about keep points."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] < 2 or len(rows) < 4:
        raise spice.SimulationError("the noise spectrum holds fewer than four points")
    frequencies, densities = rows[:, 0], rows[:, 1]
    if not np.all(np.isfinite(densities)) or np.any(densities < 0) or np.any(np.diff(frequencies) <= 0):
        raise spice.SimulationError("the noise spectrum is garbled")
    picked = np.unique(np.linspace(0, len(rows) - 1, min(keep, len(rows))).round().astype(int))
    return tuple((float(frequencies[k]), float(densities[k])) for k in picked)


def in_band_rms(points, band_hz):
    """rms over 0 to band_hz of a density given at points, held flat below the first point."""
    frequencies = np.array([f for f, _ in points])
    densities = np.array([d for _, d in points])
    grid = np.linspace(0, band_hz, 4001)
    values = np.interp(np.log(np.maximum(grid, frequencies[0])), np.log(frequencies), densities)
    return float(np.sqrt(np.trapezoid(values ** 2, grid)))


def noise_density(prefix, folder, parameters):
    deck = deck_from_bench("noise", prefix, parameters, "input-referred noise density")
    marker = "let density = inoise_spectrum"
    if marker not in deck:
        raise spice.SimulationError("the noise deck has no input-referred spectrum to write")
    deck = deck.replace(marker, f"{marker}\nwrdata density.txt density")
    log, cpu = spice.run(deck, folder, "noise")
    if "input noise refused" in log or "transient op" in log.lower():
        line = next((line for line in log.split("\n") if "refused" in line), "no operating point")
        raise spice.SimulationError(f"the noise deck refused its figure: {line.strip()}")
    rows = [row[:2] for row in spice.read_table(Path(folder) / "density.txt")]
    found = spice.values(log)
    return {"noise_points": noise_points(rows), "input_noise_uvrms": found.get("input_noise_uvrms", float("nan")),
            "cpu_s": cpu}


# jitter, estimates from kT/C at each switching node

def ring_charge(table, corner):
    """Charge a stage moves per transition, b of the ring table's fit t = a + b / I, and its a."""
    text = Path(table).read_text()
    found = re.search(rf"(?m)^# {re.escape(corner)} fit a = ({spice.NUMBER}) ps, b = ({spice.NUMBER}) ps uA$", text)
    if not found:
        raise spice.SimulationError(f"{table} holds no ring fit for {corner}")
    return float(found.group(1)) * 1e-12, float(found.group(2)) * 1e-18


def ring_jitter(f0_hz, vdd, temp_c, offset_s, charge_c):
    """Timing noise of one ring transition: kT/C at the switching node over the slope I/C, with C from the charge
    that the stage moves to mid-rail and I from the stage delay at f0."""
    delay = 1 / (30 * f0_hz)
    if not delay > offset_s or not charge_c > 0:
        raise spice.SimulationError("the ring fit gives no starving current at f0")
    current = charge_c / (delay - offset_s)
    capacitance = charge_c / (vdd / 2)
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) * capacitance) / current


def clock_jitter(slew_s, load_f, vdd, temp_c, stages=3):
    """Timing noise of the clock edge at an element, kT/C over the slope, for each of stages alike stages
    (clock buffer, flop and xor)."""
    if not slew_s > 0 or not load_f > 0:
        raise spice.SimulationError("a clock stage needs a slew and a load")
    per_stage = math.sqrt(BOLTZMANN * (temp_c + 273.15) / load_f) * slew_s / (0.8 * vdd)
    return per_stage * math.sqrt(stages)


def sampler_slew(table, corner, name="leaf_buf2_slew"):
    text = Path(table).read_text()
    header = re.search(r"(?m)^# figure (.+)$", text)
    found = re.search(rf"(?m)^{name} (.+)$", text)
    if not header or not found:
        raise spice.SimulationError(f"{table} holds no {name}")
    corners = header.group(1).split()[:-1]
    values = found.group(1).split()
    if corner not in corners:
        raise spice.SimulationError(f"{table} has no column for {corner}")
    return float(values[corners.index(corner)]) * 1e-12
