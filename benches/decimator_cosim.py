"""The decimator compiled by Verilator and run through d_cosim on the bits of the whole transistor modulator at one DC
input, its words against noovar.decimate on the same run's bits."""

import os
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))
import dc_codes  # noqa: E402
from noovar import blocks, codes, cosim, decimate, edges, spice, trim  # noqa: E402

VERILOG = [ROOT / "tests" / "decimator" / "noovar_decimator_cosim.v", ROOT / "rtl" / "noovar_decimator.sv",
           ROOT / "tests" / "cases" / "sg13g2_lgcp_1.v", ROOT / "tests" / "cases" / "sg13g2_dlygate4sd1_1.v"]
VLNGGEN = Path("/usr/local/share/ngspice/scripts/vlnggen")
SAMPLES = 146
LEAST_WORDS = 3
# data is read one clock period after valid rises, halfway through the word's 16 cycles
READ_DELAY = 2e-9
SIGNALS = ["clk", "rst_n"] + [f"b{k}" for k in range(15)] + ["valid"] + [f"d{k}" for k in range(12)] + ["xdut.vint"]


def library(folder):
    """The Verilator model of the decimator as a shared library for d_cosim."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in VERILOG + [VLNGGEN]:
        if not path.is_file():
            raise spice.SimulationError(f"{path} is missing")
    command = ["ngspice", "-b", str(VLNGGEN)] + [str(path) for path in VERILOG]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "vlnggen.log").write_text(done.stdout + done.stderr)
    built = folder / "noovar_decimator_cosim.so"
    if done.returncode != 0 or not built.is_file() or "%Error" in done.stdout + done.stderr:
        raise spice.SimulationError(f"Verilator did not build the decimator; see {folder / 'vlnggen.log'}")
    return built


def decimator_lines(shared_library, vdd):
    """Bridges into and out of the decimator's d_cosim instance, which carries one vector each way."""
    bits = " ".join(f"b{k}" for k in reversed(range(15)))
    digital_bits = " ".join(f"digital_b{k}" for k in reversed(range(15)))
    data = " ".join(f"d{k}" for k in reversed(range(12)))
    digital_data = " ".join(f"digital_d{k}" for k in reversed(range(12)))
    return f"""* the decimator through d_cosim, with bridges that switch at vdd/2 and 1 ps of delay in place of 1 ns
abridge_in [clk rst_n {bits}] [digital_clk digital_rst_n {digital_bits}] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12
adecimator [digital_clk digital_rst_n {digital_bits}] [digital_valid {digital_data}] decimator
.model decimator d_cosim simulation="{Path(shared_library).resolve()}"
abridge_out [digital_valid {digital_data}] [valid {data}] to_levels
.model to_levels dac_bridge out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12
"""


def transient_deck(prefix, vin, vdd, vrefp, vcm, trim_code, shared_library, samples=SAMPLES, reltol="1e-3"):
    saved = " ".join(f"v({name})" for name in SIGNALS)
    end = dc_codes.RELEASE + (samples + 1) * dc_codes.TS
    return f"""* whole modulator at a dc input with the decimator
{prefix}
.include {blocks.TOP}
{blocks.sources(vdd, vrefp, vcm, vin, trim=trim_code, driven=True, test_open=False)}
vclocksupply clocksupply 0 {blocks.ramp(vdd)}
vclockpulse clockpulse 0 pulse(0 {vdd} {dc_codes.FIRST_EDGE - 60e-12} 50p 50p {dc_codes.TS / 2 - 50e-12} {dc_codes.TS})
xclockbuffer clk clockpulse clocksupply 0 sg13g2_buf_4
vresetpulse resetpulse 0 pulse(0 {vdd} {dc_codes.RELEASE - 60e-12} 50p 50p 1 2)
xresetbuffer rst_n resetpulse clocksupply 0 sg13g2_buf_1
{decimator_lines(shared_library, vdd)}
.save {saved}
.tran 20p {end:.6g} 0 {dc_codes.LOOP_STEP} uic
.option klu
.control
option reltol={reltol} method=gear
run
wrdata cosim.txt {saved}
.endc
"""


def read_record(path):
    rows = np.array(spice.read_table(path))
    if rows.ndim != 2 or rows.shape[1] != 2 * len(SIGNALS):
        raise codes.MeasurementError(f"{path} does not hold the {len(SIGNALS)} saved signals")
    return rows[:, 0], {name: rows[:, 2 * k + 1] for k, name in enumerate(SIGNALS)}


def main():
    started = clock.time()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "decimator_cosim")).resolve()
    corner = spice.corner_from_environment()
    vin = float(os.environ.get("SIGNOFF_VIN", "0.55"))
    vdd, vrefp, vcm = corner["vdd"], 1.2, 0.6
    text = edges.prefix_with_vco(corner)
    print(f"ring = {'extracted' if os.environ.get('VCO_NETLIST') else 'schematic'}")
    print(f"vin = {vin}")

    built = library(folder / "verilator")
    trimmed = trim.procedure(text, folder / "trim", vdd, confirm=False)
    cpu = trimmed["cpu_s"]
    print(f"trim_code = {trimmed['code']}")
    print(f"trim_cpu_s = {trimmed['cpu_s']:.1f}")

    # whole modulator with the decimator
    run_folder = folder / "loop"
    try:
        log, seconds = spice.run(transient_deck(text, vin, vdd, vrefp, vcm, trimmed["code"], built), run_folder,
                                 "loop", minutes=90)
    except spice.StepError as error:
        cpu += error.cpu_s
        print(f"coarse loop run stopped ({error}), run again at reltol {dc_codes.FINE_RELTOL}")
        run_folder = folder / "loop_fine"
        log, seconds = spice.run(transient_deck(text, vin, vdd, vrefp, vcm, trimmed["code"], built,
                                                reltol=dc_codes.FINE_RELTOL), run_folder, "loop", minutes=90)
    cpu += seconds
    print(f"loop_cpu_s = {seconds:.1f}")

    # the bits where the decimator takes them, through the reference
    time, signals = read_record(run_folder / "cosim.txt")
    threshold = vdd / 2
    release = cosim.crossings(time, signals["rst_n"], threshold)
    if len(release) != 1:
        raise codes.MeasurementError(f"rst_n rises {len(release)} times in the run, not once")
    release = release[0]
    rising = cosim.crossings(time, signals["clk"], threshold, rising=True)
    falling = cosim.crossings(time, signals["clk"], threshold, rising=False, after=release)
    falling = falling[falling < time[-1]]
    if not rising[rising < release].size or release - rising[rising < release][-1] > dc_codes.TS / 2:
        raise codes.MeasurementError("rst_n rises outside the clock's high half, so the reference's latency fails")
    bits = [signals[f"b{k}"] for k in range(15)]
    rows, undecided_bits = cosim.sample_rows(time, bits, falling, threshold)
    sampled = decimate.codes(rows)
    expected = decimate.words(sampled, words_needed=LEAST_WORDS)
    setup, hold = cosim.window_margins(time, bits, rising[rising > release], falling, threshold)

    # the decimator's words
    data = [signals[f"d{k}"] for k in range(12)]
    words, undecided_data = cosim.valid_words(time, signals["valid"], data, threshold, READ_DELAY)
    compared, mismatches = cosim.compare(words, expected)

    print(f"release_ns = {release * 1e9:.3f}")
    print(f"falling_edges = {len(falling)}")
    print("codes at the falling edges: " + " ".join(str(code) for code in sampled))
    print(f"mean_code = {np.mean(sampled[decimate.FIRST_SAMPLE:]):.4f}")
    print(f"undecided_bits = {undecided_bits}")
    print(f"bits_setup_ns = {setup * 1e9:.3f}")
    print(f"bits_hold_ns = {hold * 1e9:.3f}")
    print("reference words: " + " ".join(str(word) for word in expected))
    print("decimator words: " + " ".join(str(word) for word in words))
    print(f"undecided_data_bits = {undecided_data}")
    print(f"reference_mean_code = {np.mean(expected) / 256:.4f}")
    print(f"words_compared = {compared}")
    print(f"word_mismatches = {mismatches}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {clock.time() - started:.1f}")
    if compared < LEAST_WORDS:
        raise codes.MeasurementError(f"{compared} words compared, fewer than {LEAST_WORDS}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, codes.MeasurementError, decimate.DecimationError, ValueError, KeyError) as error:
        print(f"decimator_cosim failed: {error}", file=sys.stderr)
        sys.exit(1)
