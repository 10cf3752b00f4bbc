"""Ranks every device of the noise deck's run by its input-referred share and prints the budget's groups, then the
run's CPU seconds. A run that wrote no spectra, or whose devices do not add to the deck's total, fails."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from noovar import noise, spice  # noqa: E402
import cpu_time  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def report(folder, schematic):
    folder = Path(folder)
    log = (folder / "run.log").read_text(errors="replace")
    if cpu_time.operating_point_fallback(log):
        raise spice.SimulationError("the operating point failed and ngspice fell back to a transient one")
    total = spice.values(log).get("input_noise_uvrms")
    if total is None:
        raise spice.SimulationError("the deck printed no input_noise_uvrms")
    names, values = noise.read_raw(folder / "noise_spectra.raw")
    found = noise.shares(*noise.device_spectra(names, values))
    noise.check_sum(found, total)
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise spice.SimulationError(f"{netlist} is missing, so the ring's devices can't be named")
    names = noise.extracted_names(netlist.read_text(errors="replace"), Path(schematic).read_text())

    lines = []
    for rank, (device, share, flicker) in enumerate(noise.ranked(found), start=1):
        lines.append(f"contributor {rank} {noise.display_name(device, names)} {share:.2f} uV, flicker {100 * flicker:.0f} %")
    grouped = noise.groups(found)
    for group, share in sorted(grouped.items(), key=lambda item: -item[1]):
        lines.append(f"group {group}: {share:.2f} uV")
    lines.append(f"integrator_side_uvrms = {noise.side_uv(grouped, noise.INTEGRATOR_SIDE):.2f}")
    lines.append(f"after_integrator_uvrms = {noise.side_uv(grouped, noise.AFTER_INTEGRATOR):.2f}")
    lines.append(f"cpu_s = {cpu_time.analysis_seconds(log):.2f}")
    return "\n".join(lines)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        print(report(folder, ROOT / "cells" / "noovar_vco.spice"))
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
