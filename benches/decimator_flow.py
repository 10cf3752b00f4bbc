"""Sign-off figures of the routed decimator: worst setup and hold slack over the slow and fast Liberty corners, each
timed alone with a 5 % derate, routing and antenna violations, and the power that make decimator wrote."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from noovar import decimator  # noqa: E402
from noovar.spice import NUMBER  # noqa: E402

BUILD = Path(os.environ.get("DECIMATOR_BUILD", ROOT / "build/decimator"))
RESULTS = BUILD / "results/ihp-sg13g2/decimator/base"
REPORTS = BUILD / "reports/ihp-sg13g2/decimator/base"
LOGS = BUILD / "logs/ihp-sg13g2/decimator/base"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


def time_corner(corner, folder):
    environment = dict(os.environ, DECIMATOR_ODB=str(RESULTS / "6_final.odb"),
                       DECIMATOR_LIBERTY=str(LIBERTY / CORNERS[corner]),
                       DECIMATOR_SDC=str(ROOT / "flow/decimator/constraint.sdc"),
                       DECIMATOR_SPEF=str(RESULTS / "6_final.spef"), DECIMATOR_SIDE=corner)
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/decimator/timing.tcl")],
                          env=environment, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"timing_{corner}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^(\[ERROR|Error)", log):
        raise decimator.ReportError(f"openroad failed at the {corner} corner, see {folder / f'timing_{corner}.log'}")
    decimator.check_setup_clean(log)
    return log


def read_power():
    path = BUILD / "power.txt"
    if not path.is_file():
        raise decimator.ReportError(f"no {path}; make decimator writes it")
    if path.stat().st_mtime < (RESULTS / "6_final.odb").stat().st_mtime:
        raise decimator.ReportError(f"{path} is older than the routed result")
    found = re.findall(rf"(?m)^decimator_power_mw = ({NUMBER})\s*$", path.read_text())
    if len(found) != 1 or float(found[0]) <= 0:
        raise decimator.ReportError(f"{path} holds no single positive decimator_power_mw")
    return float(found[0])


def main():
    begun = time.process_time()
    folder = Path(os.environ.get("SIGNOFF_DIR", BUILD / "bench"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for path in (RESULTS / "6_final.odb", RESULTS / "6_final.spef"):
            if not path.is_file():
                raise decimator.ReportError(f"no routed decimator at {path}; run make decimator first")
        reports = {corner: time_corner(corner, folder) for corner in CORNERS}
        setup, hold, each_setup, each_hold = decimator.worst_slacks(reports)
        route = decimator.route_violations(REPORTS / "5_route_drc.rpt", LOGS / "5_2_route.log")
        antenna = decimator.antenna_violations(LOGS / "5_2_route.log")
        power = read_power()
    except (decimator.ReportError, subprocess.TimeoutExpired) as error:
        print(f"decimator_flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {each_setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {each_hold[corner]:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {route}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {route + antenna}")
    print(f"decimator_power_mw = {power:.4f}")
    children = os.times()
    print(f"cpu_s = {time.process_time() - begun + children.children_user + children.children_system:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
