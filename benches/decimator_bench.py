"""The decimator's self-checking testbench and reset test in Icarus, word by word against noovar.decimate."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from noovar import blocks, decimate  # noqa: E402

CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
RTL = ROOT / "rtl" / "noovar_decimator.sv"
TESTBENCH = ROOT / "tests" / "decimator" / "noovar_decimator_tb.sv"
RESET_TESTBENCH = ROOT / "tests" / "decimator" / "noovar_decimator_reset_tb.sv"
MODEL_BITSTREAM = ROOT / "tests" / "cases" / "model_bitstream.txt"
CONSTANT_SAMPLES = 300
RAMP_SAMPLES = 620
RAMP_STEP = 5
LEAST_WORDS = 16
SECONDS = 120


class BenchError(RuntimeError):
    pass


def ring_rows(codes, start=0):
    """Samples whose set bits form the arcs of a ring that advances by each code in turn."""
    arcs, _ = blocks.arcs(codes, start)
    return [sum(bit << k for k, bit in enumerate(arc)) for arc in arcs]


def ramp_codes(length=RAMP_SAMPLES, step=RAMP_STEP):
    """Codes 0 up to 15 and down again, each held for step samples."""
    levels = list(range(16)) + list(range(14, 0, -1))
    return [levels[(n // step) % len(levels)] for n in range(length)]


def cases(bitstream=MODEL_BITSTREAM):
    """(name, samples or the bitstream's path)."""
    found = [(f"constant_{code}", ring_rows([code] * CONSTANT_SAMPLES, start=code)) for code in (0, 7, 15)]
    found.append(("ramp", ring_rows(ramp_codes(), start=3)))
    found.append(("model_bitstream", Path(bitstream)))
    return found


def count(text, name):
    """The one value printed as 'name = integer' in a simulation's output."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\d+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"the output holds {len(found)} lines '{name} = N', not one")
    return int(found[0])


def simulate(command, folder, log_name):
    """Runs one tool in folder; its output goes to log_name. Returns the output, raising on a failure to run."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=SECONDS)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} ran past {SECONDS} s") from error
    output = done.stdout + done.stderr
    (folder / log_name).write_text(output)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}; see {folder / log_name}")
    return output


def build(folder, testbench, name):
    models = [CELL_MODELS / "sg13g2_stdcell.v", CELL_MODELS / "sg13g2_udp.v"]
    for path in [testbench, RTL] + models:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    simulate(["iverilog", "-g2012", "-o", f"{name}.vvp", str(testbench), str(RTL)] + [str(path) for path in models],
             folder, f"{name}_build.log")
    return folder / f"{name}.vvp"


def prepare(folder, name, source):
    """Stimulus and expected words of one case in folder. Returns the plusargs of its run."""
    if isinstance(source, Path):
        rows = decimate.read_bitstream(source)
        stimulus = source.resolve()
    else:
        rows = source
        stimulus = folder / f"{name}_bits.txt"
        decimate.write_bitstream(stimulus, rows, comment=f"{name}, written by benches/decimator_bench.py")
    expected = decimate.words(decimate.codes(rows), words_needed=LEAST_WORDS)
    reference = folder / f"{name}_words.txt"
    reference.write_text("".join(f"{word:03x}\n" for word in expected))
    return [f"+case={name}", f"+stimulus={stimulus}", f"+expected={reference}", f"+samples={len(rows)}",
            f"+words={len(expected)}"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bitstream", default=str(MODEL_BITSTREAM), help="the model's bitstream file")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "decimator_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    failures, broken = 0, []

    # word by word
    all_cases = cases(arguments.bitstream)
    try:
        program = build(folder, TESTBENCH, "decimator_tb")
    except BenchError as error:
        broken.append(f"testbench: {error}")
        failures += len(all_cases)
        program = None
    for name, source in all_cases if program else []:
        try:
            plusargs = prepare(folder, name, source)
            output = simulate(["vvp", "-n", str(program)] + plusargs, folder, f"{name}.log")
            found = count(output, "failures")
        except (BenchError, decimate.DecimationError) as error:
            broken.append(f"{name}: {error}")
            failures += 1
            continue
        failures += found
        compared = re.search(r"(\d+) of (\d+) words compared", output)
        print(f"{name}: {compared.group(0) if compared else 'no words compared'}, {found} failures")

    # unknowns after reset
    unknowns = None
    try:
        program = build(folder, RESET_TESTBENCH, "decimator_reset_tb")
        output = simulate(["vvp", "-n", str(program)], folder, "reset.log")
        unknowns = count(output, "unknowns")
        checked = re.search(r"\d+ output bits checked", output)
        print(f"reset: {checked.group(0) if checked else 'no count of checked bits'}")
    except BenchError as error:
        broken.append(f"reset test: {error}")

    for line in broken:
        print(f"could not run {line}")
    print(f"failures = {failures}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    ended = os.times()
    cpu = ended.user + ended.system + ended.children_user + ended.children_system
    print(f"cpu_s = {cpu:.1f}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
