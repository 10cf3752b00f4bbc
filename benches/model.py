"""Block simulations for the modulator model, then the model of errors and noise: tuning curve with the V-to-I
operating points, edge deck, integrator passives and OTA gain, the tuning path's lag and the input noise density."""

import dataclasses
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import loop  # noqa: E402
from noovar import blocks, decimate, edges, model_blocks, spice, trim, tuning  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
TS = 2e-9
FULL_SCALE_V = 0.25
# coherent records of fixed length: 25 cycles in 8192 samples is 1.526 MHz, and 8 MHz is bin 131
RECORD, SETTLING, CYCLES = 8192, 200, 25
BAND_BINS = int(RECORD * 8e6 * TS)
RANGE_RECORD = 2048
DECIMATION = 16
# the leaf clock buffer's own load in the sampler table
CLOCK_LOAD_F = 12e-15
# corners of the kit tables for each process, for corners that the tables do not hold
TABLE_CORNERS = {"tt": "typical", "ss": "slow_cold", "ff": "fast_hot"}
SEED = 7


def sinc2_words(codes, ratio=DECIMATION):
    """data[11:0] without wrap, one word every ratio samples, each the reference's triangle of codes. The record is
    coherent, so the triangle wraps round its end and the words stay coherent."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) % ratio or ratio != decimate.RATIO:
        raise loop.ModelError(f"a record of {len(codes)} samples gives no whole words of {ratio}")
    weights = np.asarray(decimate.WEIGHTS, dtype=float)
    starts = np.arange(0, len(codes), ratio)
    return np.array([weights @ codes[(start + np.arange(len(weights))) % len(codes)] for start in starts])


def table_corner(name, process):
    text = (TABLES / "ring_delay.txt").read_text()
    if f"# {name} fit" in text:
        return name
    return TABLE_CORNERS[process]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model")).resolve()
    corner = spice.corner_from_environment()
    prefix = spice.prefix(**corner)
    vdd = corner["vdd"]
    vrefp, vcm = float(os.environ.get("SIGNOFF_VREFP", 1.2)), float(os.environ.get("SIGNOFF_VCM", 0.6))
    parameters = {"vrefp": vrefp, "vcm": vcm}
    cpu = 0.0

    # trim at 27 c first, as on silicon
    trimmed = trim.procedure(prefix, folder / "trim", vdd, confirm=False)
    cpu += trimmed["cpu_s"]
    print(f"trim_code = {trimmed['code']}")
    print(f"trim_runs_with_flops = {trimmed['runs_with_flops']}")
    print(f"trim_cpu_s = {trimmed['cpu_s']:.1f}")

    # tuning curve at this corner's temperature
    curve = tuning.tuning_curve(prefix, folder / "tuning", trimmed["code"])
    cpu += curve["cpu_s"]
    print(f"tuning_cpu_s = {curve['cpu_s']:.1f}")
    print("tuning_points: " + " ".join(f"{v:.5f}:{c:.4f}" for v, c in zip(curve["vtune"], curve["code"])))
    print(f"f0_mhz = {curve['f0_hz'] / 1e6:.3f}")
    if not curve["saturated"]:
        print("nonlinearity refused: a V-to-I device left saturation in the tuning sweep, so no figure is given")
    elif curve["nonlinearity_pct"] is None:
        print(f"nonlinearity refused: {curve['short_of_span']}")
    else:
        print(f"kvco_mhz_per_v = {curve['kvco_hz_per_v'] / 1e6:.2f}")
        print(f"nonlinearity_pct = {curve['nonlinearity_pct']:.4f}")

    # sampler, xor and dac edges into the integrator
    edge = edges.edges(prefix, folder / "edges")
    cpu += edge["cpu_s"]
    print(f"edges_cpu_s = {edge['cpu_s']:.1f}")
    for name in ("delay_ts", "duty", "element_kohm", "fixed_kohm", "rank_skew_ns", "clock_to_xor_ns"):
        print(f"{name} = {edge[name]:.4f}")
    for name in ("offset", "rise", "fall", "glitch", "residual"):
        print(f"charge_{name}_fc = {edge[f'charge_{name}_c'] * 1e15:.4f}")

    # integrator, tuning lag and input noise
    passives = model_blocks.passives(prefix, folder / "passives")
    gain = model_blocks.ota_gain(prefix, folder / "ota", parameters)
    lag = model_blocks.tuning_lag(prefix, folder / "lag", parameters)
    noise = model_blocks.noise_density(prefix, folder / "noise", parameters)
    cpu += passives["cpu_s"] + gain["cpu_s"] + lag["cpu_s"] + noise["cpu_s"]
    print(f"rin_kohm = {passives['rin_ohm'] / 1e3:.4f}")
    print(f"rz_kohm = {passives['zero_ohm'] / 1e3:.4f}")
    print(f"cint_pf = {passives['cint_f'] * 1e12:.4f}")
    print(f"ota_gain_db = {gain['ota_gain_db']:.2f}")
    print("lag_ns: " + " ".join(f"{code:g}:{value * 1e9:.3f}" for code, value in lag["lag_points"]))
    print(f"lag_cpu_s = {lag['cpu_s']:.1f}")
    print(f"noise_in_band_uvrms = {model_blocks.in_band_rms(noise['noise_points'], 8e6) * 1e6:.2f}")

    # element values: equal at a corner, each its own in a mismatch sample
    elements = (1e-3 / edge["element_kohm"],) * 15
    if os.environ.get("SIGNOFF_SEED"):
        spread = blocks.element_spread(prefix, folder / "elements", vdd, vrefp, vcm)
        point = blocks.summing_point(prefix, folder / "offset", vcm, vdd, vrefp, vcm)
        cpu += spread["cpu_s"] + point["cpu_s"]
        currents = np.asarray(spread["element_currents_a"])
        elements = tuple(1e-3 / edge["element_kohm"] * currents / currents.mean())
        print(f"element_spread_pct = {spread['element_spread'] * 100:.4f}")
        print(f"ota_offset_mv = {(point['vsum_v'] - vcm) * 1e3:.4f}")
        print(f"stage_spread_pct = {curve['stage_spread'] * 100:.4f}")

    # jitter, estimates from kT/C
    name = table_corner(os.environ.get("SIGNOFF_CORNER", "typical"), corner["process"])
    offset, charge = model_blocks.ring_charge(TABLES / "ring_delay.txt", name)
    ring_jitter = model_blocks.ring_jitter(curve["f0_hz"], vdd, corner["temp"], offset, charge)
    slew = model_blocks.sampler_slew(TABLES / "sampler_delay.txt", name)
    clock_jitter = model_blocks.clock_jitter(slew, CLOCK_LOAD_F, vdd, corner["temp"])
    print(f"ring_jitter_ps = {ring_jitter * 1e12:.4f} (estimate, kT/C of a stage, {name} ring table)")
    print(f"clock_jitter_ps = {clock_jitter * 1e12:.4f} (estimate, kT/C of three clock stages, {name} sampler table)")

    model = loop.Parameters(
        source_ohm=passives["rin_ohm"] + model_blocks.BENCH_SOURCE_OHM, zero_ohm=passives["zero_ohm"],
        cint_f=passives["cint_f"], ota_gain=gain["ota_gain"], vcm=vcm, vrefp=vrefp,
        element_siemens=elements, fixed_siemens=edge["fixed_siemens"], delay_ts=edge["delay_ts"],
        charge_offset_c=edge["charge_offset_c"], charge_rise_c=edge["charge_rise_c"],
        charge_fall_c=edge["charge_fall_c"], charge_glitch_c=edge["charge_glitch_c"],
        tuning_points=tuple(zip(curve["vtune"], curve["code"])), lag_points=lag["lag_points"],
        stage_delays=tuple(np.asarray(curve["stage_delays"]) / np.mean(curve["stage_delays"])),
        ring_jitter_s=ring_jitter, clock_jitter_s=clock_jitter, noise_points=noise["noise_points"], ts=TS)
    model_cpu = os.times()
    print(f"tuning_fit_residual_codes = {loop.fit_residual(model):.4f}")
    values = {key: value for key, value in dataclasses.asdict(model).items() if key != "polynomial"}
    (folder / "model_parameters.json").write_text(json.dumps(values, indent=1) + "\n")

    # linear loop at the codes that the -3 dbfs record spans, all inside the slowest corner's sweep
    worst = {"pole_radius": 0.0, "peak_ntf": 0.0}
    for code in (2.5, 7.5, 12.5):
        found = loop.noise_transfer(model, code)
        if code == 7.5:
            print(f"loop_a = {found['a']:.4f}")
            print(f"loop_b = {found['b']:.4f}")
            print(f"loop_g_per_v = {found['g']:.3f}")
        worst = {key: max(worst[key], found[key]) for key in worst}
    print(f"pole_radius = {worst['pole_radius']:.4f}")
    print(f"peak_ntf = {worst['peak_ntf']:.3f}")

    # -3 dbfs sine, bitstream and data[11:0]
    frequency = CYCLES / (RECORD * TS)
    amplitude = FULL_SCALE_V * 10 ** (-3 / 20)
    print(f"sine: {amplitude * 1e3:.1f} mV at {frequency / 1e6:.4f} MHz, {SETTLING} + {RECORD} samples, seed {SEED}")
    record = loop.simulate(model, loop.sine_source(model, amplitude, frequency, vcm), SETTLING + RECORD, seed=SEED)
    codes = record.codes[SETTLING:]
    figures = loop.spectrum_figures(codes, CYCLES, BAND_BINS)
    words = sinc2_words(codes)
    decimated = loop.spectrum_figures(words, CYCLES, BAND_BINS)
    print(f"sndr_db = {figures['sndr_db']:.2f}")
    print(f"sfdr_dbc = {figures['sfdr_dbc']:.2f}")
    print(f"hd2_dbc = {figures['hd2_dbc']:.2f}")
    print(f"hd3_dbc = {figures['hd3_dbc']:.2f}")
    print(f"sndr_data_db = {decimated['sndr_db']:.2f}")
    print(f"code_min = {int(codes.min())}")
    print(f"code_max = {int(codes.max())}")
    np.savetxt(folder / "model_codes.txt", codes, fmt="%d")

    # each term's share, the same record with one term taken out
    centre = loop.vtune_at(model, 7.5)
    line = tuple((v, 7.5 + loop.gain_per_volt(model, centre) * (v - centre)) for v in (centre - 0.3, centre, centre + 0.3,
                                                                                         centre + 0.4, centre + 0.5))
    quiet = dict(noise_points=(), ring_jitter_s=0.0, clock_jitter_s=0.0)
    # a double flip then leaves the charge of a fall and a rise, so the rise and fall terms keep the dac's gain
    no_hinge = dict(charge_glitch_c=model.charge_rise_c + model.charge_fall_c)
    terms = {"noise": quiet, "double_flip": no_hinge, "tuning_bend": dict(tuning_points=line),
             "all": dict(quiet, **no_hinge, tuning_points=line, element_siemens=(np.mean(elements),) * 15,
                         stage_delays=(1.0,) * 15)}
    for name, changes in terms.items():
        variant = dataclasses.replace(model, **changes)
        found = loop.simulate(variant, loop.sine_source(variant, amplitude, frequency, vcm), SETTLING + RECORD,
                              seed=SEED)
        print(f"sndr_without_{name}_db = {loop.spectrum_figures(found.codes[SETTLING:], CYCLES, BAND_BINS)['sndr_db']:.2f}")

    # full-scale sine, the count before the xors fold it
    full = loop.simulate(model, loop.sine_source(model, FULL_SCALE_V, frequency, vcm), SETTLING + RANGE_RECORD,
                         seed=SEED)
    print(f"count_min_full_scale = {int(full.counts[SETTLING:].min())}")
    print(f"count_max_full_scale = {int(full.counts[SETTLING:].max())}")
    ended = os.times()
    model_seconds = ended.user - model_cpu.user + ended.system - model_cpu.system
    print(f"model_cpu_s = {model_seconds:.1f}")
    print(f"cpu_s = {cpu + model_seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, loop.ModelError, ValueError, KeyError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
