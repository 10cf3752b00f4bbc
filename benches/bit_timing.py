"""Timing of bits[14:0] into the routed decimator's bank flops at signoff's corner, the ring phases swept through
rank 1's sampling instant."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from noovar import bit_timing, spice  # noqa: E402


def main():
    corner = spice.corner_from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/bit_timing_bench")).resolve()
    figures = bit_timing.sweep(spice.prefix(**corner), folder, corner["vdd"])
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
