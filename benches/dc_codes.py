"""Whole modulator on transistors at one DC input: mean code against the model and the nominal transfer."""

import os
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import dc  # noqa: E402
from noovar import blocks, codes, settling, spice, trim  # noqa: E402

TS = 2e-9
FIRST_EDGE = 0.5e-9
# rst_n rises once today's V-to-I bias has settled after the supply ramp, 0.1 ns after a clock edge. Move it with the
# cell, never below what its bias needs.
RELEASE = 20.6e-9
DISCARDED, SETTLING, MEASURED = 2, 6, 64
# the routed decimator's power at the typical liberty, written by make decimator
DECIMATOR_POWER = Path(__file__).resolve().parents[1] / "build" / "decimator" / "power.txt"


def decimator_power_mw(path=DECIMATOR_POWER):
    """The decimator's power from the flow's power report."""
    path = Path(path)
    if not path.is_file():
        raise codes.MeasurementError(f"no decimator power at {path}; make decimator writes it")
    found = spice.values(path.read_text())
    if "decimator_power_mw" not in found or not found["decimator_power_mw"] > 0:
        raise codes.MeasurementError(f"{path} holds no positive decimator_power_mw")
    return found["decimator_power_mw"]


# The kit's MOS model sometimes stops a run with 'Timestep too small' at a tolerance that suits the rest. The loop
# then runs once more at FINE_RELTOL, which passed where the coarse one stopped (ss, 1.14 V, 105 C).
FINE_RELTOL = "1e-4"

# The loop's steps may grow to 40 ps. Against 20 ps, the mean code at typical (0.55 and 0.82 V), fast_hot (0.40 V)
# and slow_cold (0.82 V) moved by at most one code in 64 with 30 % fewer time points.
LOOP_STEP = "40p"


def transient_deck(prefix, vin, vdd, vrefp, vcm, trim_code, source=None, release=RELEASE,
                   samples=DISCARDED + SETTLING + MEASURED, reltol="1e-3", largest_step="20p"):
    saved = " ".join(f"v(b{k})" for k in range(15))
    end = release + (samples + 1) * TS
    return f"""* whole modulator at a dc input
{prefix}
.include {blocks.TOP}
{blocks.sources(vdd, vrefp, vcm, vin, trim=trim_code, driven=True, test_open=False, source=source)}
* clock and reset through real gates, of kinds that the sampler also uses. The run starts from a supply
* ramp, since the whole modulator's operating point often fails, and rst_n waits for the V-to-I's bias.
vclocksupply clocksupply 0 {blocks.ramp(vdd)}
vclockpulse clockpulse 0 pulse(0 {vdd} {FIRST_EDGE - 60e-12} 50p 50p {TS / 2 - 50e-12} {TS})
xclockbuffer clk clockpulse clocksupply 0 sg13g2_buf_4
vresetpulse resetpulse 0 pulse(0 {vdd} {release - 60e-12} 50p 50p 1 2)
xresetbuffer rst_n resetpulse clocksupply 0 sg13g2_buf_1
.save {saved} v(xdut.vint) v(xdut.sum) v(vin) v(clk) i(vsupply) i(vsupplyd) i(vreference) i(vreferencen) i(vcommon) i(vmiddle) v(ibias) v(xdut.run)
.tran 20p {end:.6g} 0 {largest_step} uic
* klu gives the same vint as the default solver in less time
.option klu
.control
* a looser reltol moved the dac line by 0.01 of a step and runs three times faster
option reltol={reltol} method=gear
run
wrdata codes.txt {saved} v(xdut.vint) v(xdut.sum) v(vin) i(vsupply) i(vsupplyd) i(vreference) i(vcommon) i(vmiddle) v(ibias) v(xdut.run)
.endc
"""


def clock_edges(release, count):
    """The first count clock edges after release."""
    edges_at = FIRST_EDGE + TS * np.arange(int((release - FIRST_EDGE) / TS) + count + 2)
    edges_at = edges_at[edges_at > release][:count]
    if len(edges_at) != count:
        raise codes.MeasurementError("the run holds fewer clock edges than the record needs")
    return edges_at


def read_record(path):
    rows = np.array(spice.read_table(path))
    if rows.ndim != 2 or rows.shape[1] != 2 * 25:
        raise codes.MeasurementError(f"{path} does not hold the 25 saved signals")
    return rows[:, 0], rows[:, 1::2]


def main():
    started = clock.time()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/dc_codes")).resolve()
    corner = spice.corner_from_environment()
    vin = float(os.environ.get("SIGNOFF_VIN", "0.55"))
    vdd, vrefp, vcm = corner["vdd"], float(os.environ.get("SIGNOFF_VREFP", 1.2)), float(os.environ.get("SIGNOFF_VCM", 0.6))
    prefix = spice.prefix(**corner)
    cpu = 0.0

    # trim at 27 c with this corner's process, supply and sample
    trimmed = trim.procedure(prefix, folder / "trim", vdd, confirm=False)
    cpu += trimmed["cpu_s"]
    print(f"trim_code = {trimmed['code']}")
    print(f"trim_runs_with_flops = {trimmed['runs_with_flops']}")
    print(f"trim_cpu_s = {trimmed['cpu_s']:.1f}")

    # block parameters for the model
    parameters = blocks.dc_parameters(prefix, folder / "blocks", vin, vdd, vrefp, vcm)
    cpu += parameters.pop("cpu_s")
    line = blocks.dac_line(prefix, folder / "dac_line", vdd, parameters["vsum_v"], parameters["dac_conductance_s"])
    cpu += line["cpu_s"]
    print(f"dac_line_cpu_s = {line['cpu_s']:.1f}")
    model = dc.Blocks(parameters["input_current_a"], line["dac_intercept_a"], line["dac_step_a"])
    model_code = dc.mean_code(model)
    print(f"offset_mv = {parameters['offset_v'] * 1e3:.4f}")
    print(f"dac_intercept_ua = {line['dac_intercept_a'] * 1e6:.4f}")
    print(f"dac_step_ua = {line['dac_step_a'] * 1e6:.4f}")

    # whole modulator
    loop_folder = folder / "loop"
    try:
        log, seconds = spice.run(transient_deck(prefix, vin, vdd, vrefp, vcm, trimmed["code"], largest_step=LOOP_STEP),
                                 loop_folder, "loop", minutes=38)
    except spice.StepError as error:
        cpu += error.cpu_s
        print(f"coarse loop run stopped ({error}), run again at reltol {FINE_RELTOL}")
        loop_folder = folder / "loop_fine"
        log, seconds = spice.run(transient_deck(prefix, vin, vdd, vrefp, vcm, trimmed["code"], reltol=FINE_RELTOL,
                                                 largest_step=LOOP_STEP),
                                 loop_folder, "loop", minutes=38)
    cpu += seconds
    print(f"loop_cpu_s = {seconds:.1f}")
    time, signals = read_record(loop_folder / "codes.txt")
    edges_at = FIRST_EDGE + TS * np.arange(100)
    edges_at = edges_at[edges_at > RELEASE][: DISCARDED + SETTLING + MEASURED]
    if len(edges_at) != DISCARDED + SETTLING + MEASURED:
        raise codes.MeasurementError("the run holds fewer clock edges than the record needs")
    instants = edges_at + 0.75 * TS
    samples = codes.sample_codes(time, list(signals[:, :15].T), instants, vdd / 2)
    measured = samples[DISCARDED + SETTLING:]
    mean = float(np.mean(measured))
    start, stop = edges_at[DISCARDED + SETTLING], edges_at[-1] + TS
    vint, vsum, vpin = signals[:, 15], signals[:, 16], signals[:, 17]
    supply = -codes.mean_power(time, vdd, signals[:, 18], start, stop)
    sampler = -codes.mean_power(time, vdd, signals[:, 19], start, stop)
    reference = -codes.mean_power(time, vrefp, signals[:, 20], start, stop)
    common = -codes.mean_power(time, vcm, signals[:, 21], start, stop) - codes.mean_power(time, 0.6, signals[:, 22], start, stop)
    bias = float(np.mean(signals[:, 23])) * 20e-6
    sum_shift = codes.time_average(time, vsum, start, stop) - parameters["vsum_v"]
    input_current = (vin - codes.time_average(time, vpin, start, stop)) / 1e3
    analog = supply + sampler + reference + common + bias

    # release: vint as run rises and the reset switch opens, then the mean of vint over each sample
    opening = settling.first_rise(time, signals[:, 24], vdd / 2, RELEASE)
    release_offset = settling.value_at(time, vint, opening) - vcm
    vint_means = settling.sample_means(time, vint, np.append(edges_at, edges_at[-1] + TS))
    settle = settling.settle_samples(vint_means, DISCARDED + SETTLING)
    radius, period = settling.pole_radius(vint_means[DISCARDED:])

    print("codes: " + " ".join(str(int(code)) for code in samples))
    print(f"mean_code = {mean:.4f}")
    print(f"code_span = {int(np.max(measured) - np.min(measured))}")
    print(f"model_code = {model_code:.4f}")
    print(f"nominal_code = {dc.nominal_code(vin):.4f}")
    print(f"model_error_lsb = {abs(mean - model_code):.4f}")
    print(f"transfer_error_lsb = {abs(mean - dc.nominal_code(vin)):.4f}")
    print(f"sum_shift_mv = {sum_shift * 1e3:.4f}")
    print(f"input_current_ua = {input_current * 1e6:.4f}")
    print(f"model_input_current_ua = {parameters['input_current_a'] * 1e6:.4f}")
    print(f"switch_opens_ns = {opening * 1e9:.3f}")
    print(f"vint_release_mv = {release_offset * 1e3:.2f}")
    print(f"settle_samples = {settle}")
    print(f"pole_radius = {radius:.3f}")
    if np.isfinite(period):
        print(f"ring_period_samples = {period:.2f}")
    else:
        print("vint's fitted poles are real, so it does not ring")
    print(f"vint_min_v = {float(np.min(vint[time >= start])):.4f}")
    print(f"vint_max_v = {float(np.max(vint[time >= start])):.4f}")
    print(f"power_analog_mw = {analog * 1e3:.4f}")
    print(f"power_sampler_mw = {sampler * 1e3:.4f}")
    print(f"power_reference_mw = {reference * 1e3:.4f}")
    # the power row stands at the typical corner, where the decimator's typical liberty applies. Without the flow's
    # report the row gets no figure, and so fails, while the other rows keep theirs.
    if corner["process"] == "tt":
        try:
            decimator = decimator_power_mw()
            print(f"power_decimator_mw = {decimator:.4f}")
            print(f"power_mw = {analog * 1e3 + decimator:.4f}")
        except codes.MeasurementError as error:
            print(f"power_mw not given: {error}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {clock.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, codes.MeasurementError, ValueError, KeyError) as error:
        print(f"dc_codes failed: {error}", file=sys.stderr)
        sys.exit(1)
