"""Power of the routed decimator at the typical Liberty, with the model's bitstream as the activity of bits[14:0]."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from noovar import decimator  # noqa: E402

LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
RESULTS = "results/ihp-sg13g2/decimator/base"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build/decimator")
    parser.add_argument("--bitstream", default="tests/cases/model_bitstream.txt")
    arguments = parser.parse_args()
    build = Path(arguments.build).resolve()
    results = build / RESULTS
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            sys.exit(f"power: no {results / name}; run the flow first (make decimator)")

    # The bitstream's toggle rates go on the ports and OpenSTA propagates them. The bits return to zero for the
    # rank skew in every sample, but the falling-edge registers see only the sample values, so those pulses are
    # left out of the rates.
    sdc = ROOT / "flow/decimator/constraint.sdc"
    activity = build / "activity.tcl"
    samples = decimator.read_bitstream(arguments.bitstream)
    activity.write_text(decimator.activity_tcl(samples, decimator.clock_period_ns(sdc)))

    environment = dict(os.environ, DECIMATOR_ODB=str(results / "6_final.odb"), DECIMATOR_LIBERTY=str(LIBERTY),
                       DECIMATOR_SDC=str(sdc),
                       DECIMATOR_SPEF=str(results / "6_final.spef"), DECIMATOR_ACTIVITY=str(activity))
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/decimator/power.tcl")],
                          env=environment, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (build / "power.log").write_text(log)
    if done.returncode != 0 or "Error" in log:
        sys.exit(f"power: openroad failed, see {build / 'power.log'}")
    power_mw = decimator.total_power_w(log) * 1e3
    (build / "power.txt").write_text(f"decimator_power_mw = {power_mw:.4f}\n")
    print(f"decimator_power_mw = {power_mw:.4f}")


if __name__ == "__main__":
    main()
