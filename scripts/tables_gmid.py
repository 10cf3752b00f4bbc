"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at typical, 27 C, written to build/tables/."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from noovar import spice  # noqa: E402

LENGTHS = [0.13, 0.26, 0.5, 1.0, 2.0]
WIDTH = 1.0


def deck(kind, length, corner):
    sign = -1 if kind == "pmos" else 1
    header = spice.kit_header(**corner)
    return f"""* gm/ID sweep {kind} l={length}u
{header}
vd d 0 {sign * 0.6}
vg g 0 0
vb b 0 0
xm d g 0 b sg13_{'lv'}_{kind} w={WIDTH}u l={length}u ad={WIDTH * 0.34}p as={WIDTH * 0.34}p pd={2 * WIDTH + 0.68}u ps={2 * WIDTH + 0.68}u
.control
dc vg 0 {sign * 1.2} {sign * 0.01}
let id = abs(i(vd))
let gm = abs(deriv(id))
wrdata sweep.txt id gm
.endc
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    corner = {"process": arguments.process, "temp": arguments.temp}
    for kind in ("nmos", "pmos"):
        lines = ["# sg13_lv_%s, |vds| = 0.6 V, w = %g um, %s, %g C" % (kind, WIDTH, arguments.process, arguments.temp),
                 "# l_um vgs_v id_ua_per_um gm_over_id_per_v gm_us"]
        for length in LENGTHS:
            folder = out / "work" / f"{kind}_{length}"
            spice.run(deck(kind, length, corner), folder, "sweep")
            rows = spice.read_table(folder / "sweep.txt")
            for row in rows[::5]:
                vgs, current, gm = abs(row[0]), row[1], row[3]
                if current <= 0:
                    continue
                lines.append(f"{length:g} {vgs:.3f} {current / WIDTH * 1e6:.5g} {gm / current:.4g} {gm * 1e6:.5g}")
        (out / f"gmid_{kind}.txt").write_text("\n".join(lines) + "\n")
        print(f"wrote {out / f'gmid_{kind}.txt'}")


if __name__ == "__main__":
    main()
