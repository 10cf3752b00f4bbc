"""Power of the routed decimator at the typical Liberty, with the activity of a gate-level simulation of the routed
netlist, driven by the model's bitstream, and a second one with every bit held low for the registers' clocking."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from noovar import decimate, decimator  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = KIT / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = KIT / "verilog/sg13g2_stdcell.v"
PRIMITIVES = KIT / "verilog/sg13g2_udp.v"
RESULTS = "results/ihp-sg13g2/decimator/base"
SDC = ROOT / "flow/decimator/constraint.sdc"
TESTBENCH = ROOT / "tests/decimator/noovar_decimator_power_tb.sv"
SCOPE = "noovar_decimator_power_tb/dut"
# clock divisions by the first matching prefix of a gate's output or a register's name; phase and valid run at
# the full rate
CLOCK_DIVISIONS = {"bank_gate_": 4, "comb_gate": 16, "bank": 4, "count_": 4, "group_": 4, "first": 4, "second": 4,
                   "sample": 16, "data": 16, "words": 16}
SECONDS = 600


def run(command, folder, log_name, environment=None):
    """One tool run in folder, its output kept in log_name."""
    try:
        done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=SECONDS)
    except FileNotFoundError as error:
        raise decimator.ReportError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise decimator.ReportError(f"{command[0]} ran past {SECONDS} s") from error
    output = done.stdout + done.stderr
    (folder / log_name).write_text(output)
    if done.returncode != 0 or "Error" in output or "ERROR" in output:
        raise decimator.ReportError(f"{command[0]} failed, see {folder / log_name}")
    return output


def openroad(script, folder, log_name, **paths):
    environment = dict(os.environ, DECIMATOR_LIBERTY=str(LIBERTY), DECIMATOR_SDC=str(SDC),
                       **{f"DECIMATOR_{name.upper()}": str(path) for name, path in paths.items()})
    return run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/decimator" / script)], folder,
               log_name, environment)


def simulate(program, folder, name, rows, sdf):
    """The routed netlist on one stimulus. Its words must equal the reference's, so that the waves are those of a
    working decimator. Returns the VCD and the number of words compared."""
    stimulus, reference, waves = folder / f"{name}_bits.txt", folder / f"{name}_words.txt", folder / f"{name}.vcd"
    decimate.write_bitstream(stimulus, rows, comment=f"{name}, written by flow/decimator/power.py")
    expected = decimate.words(decimate.codes(rows))[:len(rows) // decimate.RATIO - decimate.COMBS_BEFORE_VALID]
    reference.write_text("".join(f"{word:03x}\n" for word in expected))
    waves.unlink(missing_ok=True)
    output = run(["vvp", "-n", str(program), f"+stimulus={stimulus}", f"+expected={reference}",
                  f"+samples={len(rows)}", f"+words={len(expected)}", f"+sdf={sdf}", f"+vcd={waves}"],
                 folder, f"{name}_simulation.log")
    failures = decimator.count(output, "failures")
    if failures or decimator.count(output, "words_received") != len(expected) or not expected:
        raise decimator.ReportError(f"the routed netlist gave {failures} wrong words on {name}, see "
                                    f"{folder / f'{name}_simulation.log'}")
    if not waves.is_file() or waves.stat().st_size == 0:
        raise decimator.ReportError(f"the {name} simulation wrote no VCD at {waves}")
    return waves, len(expected)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build/decimator")
    parser.add_argument("--bitstream", default="tests/cases/model_bitstream.txt")
    arguments = parser.parse_args()
    build = Path(arguments.build).resolve()
    results = build / RESULTS
    folder = build / "power"
    folder.mkdir(parents=True, exist_ok=True)
    (build / "power.txt").unlink(missing_ok=True)
    routed = {"odb": results / "6_final.odb", "spef": results / "6_final.spef"}
    netlist = results / "6_final.v"
    for path in [*routed.values(), netlist, TESTBENCH, CELL_MODELS, PRIMITIVES]:
        if not path.is_file():
            raise decimator.ReportError(f"no {path}; run the flow first (make decimator)")
    rows = decimate.read_bitstream(arguments.bitstream)

    # routed delays
    raw_sdf = folder / "typical_raw.sdf"
    openroad("delays.tcl", folder, "delays.log", sdf=raw_sdf, **routed)
    sdf = folder / "typical.sdf"
    sdf.write_text(decimator.sdf_for_icarus(raw_sdf.read_text()))

    # gate-level simulations; the cell models' run-time copy stays outside the repository
    with tempfile.TemporaryDirectory() as scratch:
        models = Path(scratch) / "sg13g2_stdcell_paths.v"
        models.write_text(decimator.plain_specify_paths(CELL_MODELS.read_text()))
        program = folder / "power_tb.vvp"
        run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-o", str(program), str(TESTBENCH), str(netlist),
             str(models), str(PRIMITIVES)], folder, "build.log")
        waves = {"bitstream": simulate(program, folder, "bitstream", rows, sdf),
                 "idle": simulate(program, folder, "idle", [0] * len(rows), sdf)}

    # power at typical from each run's activity
    period = decimator.clock_period_ns(SDC)
    groups = {}
    for name, (vcd, _) in waves.items():
        report = openroad("power.tcl", folder, f"power_{name}.log", vcd=vcd, scope=SCOPE, **routed)
        decimator.annotated_pins(report)
        decimator.check_clock_rates(decimator.clock_densities(report), period, CLOCK_DIVISIONS)
        decimator.clock_buffers(report)
        groups[name] = decimator.power_groups(report)
    shares = decimator.power_breakdown(groups["bitstream"], groups["idle"])

    lines = [f"decimator_power_mw = {groups['bitstream']['Total'][3] * 1e3:.4f}"]
    lines += [f"{name}_mw = {value * 1e3:.4f}" for name, value in shares.items()]
    lines.append(f"words_compared = {waves['bitstream'][1]}")
    (build / "power.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (decimator.ReportError, decimate.DecimationError) as error:
        sys.exit(f"power: {error}")
