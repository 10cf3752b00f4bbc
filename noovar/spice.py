"""ngspice runs for the project's own scripts: tables, trim search and command benches."""

import os
import re
import subprocess
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


class StepError(SimulationError):
    """A run that stopped with 'Timestep too small', with the cpu seconds that it took."""

    def __init__(self, message, cpu_s):
        super().__init__(message)
        self.cpu_s = cpu_s


def kit_header(process="tt", res="typ", cap="typ", temp=27, vdd=1.2, mismatch=False):
    """Model lines for a run outside signoff, as signoff's own header gives them."""
    end = "_mismatch" if mismatch else ""
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{process}{end}",
             f".lib {MODELS}/cornerRES.lib res_{res}{end}",
             f".lib {MODELS}/cornerCAP.lib cap_{cap}{end}",
             f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def signoff_header():
    """The header and the cells that signoff hands a command bench, or None outside one."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        return None
    return f'.include "{header}"\n.include "{netlist}"\n'


def _userinit(folder):
    if os.environ.get("SPICE_USERINIT_DIR"):
        return os.environ["SPICE_USERINIT_DIR"]
    osdi = sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
    return str(folder)


ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Too (few|many) parameters for subcircuit|"
                   r"could not find a valid modelname", re.M)


def run(deck, folder, name="run", minutes=30):
    """Run a deck in folder. Returns (log text, cpu seconds). Any ngspice error raises SimulationError."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=_userinit(folder), OMP_NUM_THREADS="1")
    begun = os.times()
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path}: ngspice ran past {minutes} minutes") from error
    ended = os.times()
    cpu = (ended.children_user - begun.children_user) + (ended.children_system - begun.children_system)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERROR.search(log)
    if found or done.returncode != 0:
        line = found.group(0) if found else f"exit code {done.returncode}"
        if "Timestep too small" in log:
            raise StepError(f"{path}: ngspice failed: Timestep too small", cpu)
        raise SimulationError(f"{path}: ngspice failed: {line.strip()[:160]}")
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", log)
    if failed:
        raise SimulationError(f"{path}: measure {failed[0][0] or failed[0][1]} failed")
    return log, cpu


def values(log):
    """{name: last value} of the lines 'name = number' in a log."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?:\s+(?:from|at|targ|trig)=.*)?\s*$", log):
        found[name.lower()] = float(value)
    return found


def read_table(path):
    """Columns of a wrdata file: a list of rows of floats."""
    rows = []
    for line in Path(path).read_text().split("\n"):
        if line.strip():
            rows.append([float(word) for word in line.split()])
    if not rows:
        raise SimulationError(f"{path} holds no data")
    return rows


ROOT = Path(__file__).resolve().parents[1]
CELLS = ["noovar_bias", "noovar_ota", "noovar_rc", "noovar_vi", "noovar_vco", "noovar_sampler", "noovar_dac", "noovar_switches"]


def prefix(**corner):
    """Models and cells: signoff's when it runs a command bench, else the kit's and the schematics here."""
    given = signoff_header()
    if given:
        return given
    lines = [kit_header(**corner), f".include {STDCELLS}"]
    lines += [f".include {ROOT / 'cells' / (name + '.spice')}" for name in CELLS if (ROOT / "cells" / f"{name}.spice").exists()]
    return "\n".join(lines) + "\n"


def vco_extracted(cells):
    """True when the cells that signoff wrote into a run's folder hold the ring VCO extracted, False for its
    schematic."""
    path = Path(cells)
    if not path.is_file():
        raise SimulationError(f"{path} is missing, so the run's netlist is unknown")
    text = path.read_text(errors="replace")
    if re.search(r"(?m)^\*\s*noovar_vco, extracted", text):
        return True
    if re.search(r"(?im)^\.subckt\s+noovar_vco\s", text):
        return False
    raise SimulationError(f"{path} holds no noovar_vco")


def corner_from_environment():
    """The corner that signoff names, or typical."""
    return {
        "process": os.environ.get("SIGNOFF_PROCESS", "tt"), "res": os.environ.get("SIGNOFF_RES", "typ"),
        "cap": os.environ.get("SIGNOFF_CAP", "typ"), "temp": float(os.environ.get("SIGNOFF_TEMP", 27)),
        "vdd": float(os.environ.get("SIGNOFF_VDD", 1.2)),
    }
