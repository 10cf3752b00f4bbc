"""Trim search at 27 C, then the trim range at codes 0, 31 and 16 at the corners."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from noovar import spice, trim  # noqa: E402

CENTRE_HZ = 125e6


def main():
    corner = spice.corner_from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/vco_trim")) / "trim"

    # a mismatch sample is judged on its centre alone, so the range codes run at the corners only
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    try:
        result = trim.procedure(spice.prefix(**corner), folder, corner["vdd"], extra=() if sample else (0, 31, 16))
    except (trim.TrimError, spice.SimulationError, ValueError) as error:
        print(f"vco_trim failed: {error}", file=sys.stderr)
        return 1
    measured = result["measured"]
    for code in sorted(measured):
        print(f"f_code_{code}_mhz = {measured[code] / 1e6:.3f}")
    print(f"code = {result['code']}")
    print(f"mean_code = {result['mean_code']:.4f}")
    print(f"centre_error_pct = {abs(result['frequency_hz'] - CENTRE_HZ) / CENTRE_HZ * 100:.3f}")
    if sample:
        print("trim range: not run in a mismatch sample")
    else:
        print(f"range_down_pct = {(1 - measured[0] / measured[16]) * 100:.2f}")
        print(f"range_up_pct = {(measured[31] / measured[16] - 1) * 100:.2f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
