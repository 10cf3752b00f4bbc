"""Writes the noise budget's tables at typical and slow_cold from the kit's gm/ID tables and one kit run a corner
for flicker noise and the passives as drawn. The slow_cold tables come from scripts/tables_gmid.py --process ss --temp -40 --out
build/tables/slow_cold."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from noovar import noise_budget as budget, spice  # noqa: E402

CORNERS = {"typical": dict(res="typ", cap="typ", vdd=1.2), "slow_cold": dict(res="wcs", cap="wcs", vdd=1.14)}

# shares: the plan's integrator side, then the tuning resistor as drawn and an even split of the rest of 25 uV
INTEGRATOR_SHARES = {"source, 1 kohm": 11.5, "Rin, 4 kohm": 23.0, "DAC, 15 elements and the fixed element": 22.5,
                     "OTA, input pair and loads": 25.0}
AFTER_LIMIT_UV = 25.0
INTEGRATOR_LIMIT_UV = 42.0
TOTAL_LIMIT_UV = 49.0
RING = "ring"


def corner_lines(folder, tables_folder, corner):
    tables = budget.read_tables(tables_folder)
    process, temp = budget.table_corner(Path(tables_folder) / "gmid_nmos.txt")
    header = spice.kit_header(process=process, temp=temp, **CORNERS[corner])
    flicker, passives = budget.kit_run(header, tables, Path(folder) / f"kit_{corner}")
    point = budget.tuning_point(tables, passives)
    lines = budget.integrator_lines(tables, flicker, temp, passives)
    lines += budget.after_lines(tables, flicker, temp, point, passives)
    point["passives"] = passives
    return lines, point


def shares(lines):
    """Each line's share: the plan's on the integrator side; after it, the tuning resistor as drawn and the rest of
    25 uV split evenly over the other lines."""
    after = [line for line in lines if line.side == "after"]
    resistor = next(line for line in after if line.name.startswith("tuning resistor"))
    rest = math.sqrt(AFTER_LIMIT_UV ** 2 - resistor.uv() ** 2) / math.sqrt(len(after) - 1)
    found = {}
    for line in lines:
        if line.side == "integrator":
            found[line.name] = INTEGRATOR_SHARES[line.name]
        else:
            found[line.name] = resistor.uv() if line is resistor else rest
    return found


def need(line, share):
    """What the line's devices need to meet the share, with the power to cut as a factor."""
    if line.uv() <= share * 1.02:
        return "meets"
    factor = (line.uv() / share) ** 2
    if "resistor" in line.name or "degeneration" in line.name or line.name.startswith(("source", "Rin", "DAC")):
        return f"power / {factor:.1f}: R / {factor:.1f}"
    if line.name.startswith(("OTA", "boosters")):
        return f"power / {factor:.1f}: gm x {factor:.1f} (current at the same gm/ID) and gate area x {factor:.1f}"
    if line.name.startswith(RING):
        return f"power / {factor:.1f}: current and width x {factor:.1f} at the same gm/ID"
    return (f"power / {factor:.1f}: current / {factor:.1f} at the same gm/ID, or gm/ID / {factor:.1f}, "
            f"and gate area x {factor:.1f}")


def markdown(typical, slow_cold, point):
    rows = ["| Contributor | Typical (uV) | slow_cold (uV) | Flicker part, typical | Bias, typical | Share (uV) | "
            "Needs at typical |", "|---|---|---|---|---|---|---|"]
    found = shares(typical)
    for line, cold in zip(typical, slow_cold):
        rows.append(f"| {line.name} | {line.uv():.1f} | {cold.uv():.1f} | {100 * line.flicker_part():.0f} % | "
                    f"{line.note} | {found[line.name]:.1f} | {need(line, found[line.name])} |")

    def total(lines, side=None, prefix=None):
        chosen = [line for line in lines if (side is None or line.side == side) and
                  (prefix is None or line.name.startswith(prefix) == (prefix != "!" + RING))]
        return budget.rss(line.uv() for line in chosen)

    sums = ["", "| Line | Typical (uV) | slow_cold (uV) | Limit at typical (uV) | Typical against its limit |",
            "|---|---|---|---|---|"]
    for name, side, limit in (("integrator side", "integrator", INTEGRATOR_LIMIT_UV),
                              ("after the integrator", "after", AFTER_LIMIT_UV), ("total", None, TOTAL_LIMIT_UV)):
        value, cold = total(typical, side), total(slow_cold, side)
        verdict = "meets" if value <= limit else f"misses by {value - limit:.1f} uV ({value / limit:.2f} times)"
        sums.append(f"| {name} | {value:.1f} | {cold:.1f} | {limit:.0f} | {verdict} |")
    ring_typical = budget.rss(line.uv() for line in typical if line.name.startswith(RING))
    ring_cold = budget.rss(line.uv() for line in slow_cold if line.name.startswith(RING))
    vi_typical = budget.rss(line.uv() for line in typical if line.side == "after" and not line.name.startswith(RING))
    vi_cold = budget.rss(line.uv() for line in slow_cold if line.side == "after" and not line.name.startswith(RING))
    sums.append(f"| of which the V-to-I and its bias | {vi_typical:.1f} | {vi_cold:.1f} | | |")
    sums.append(f"| of which the ring's masters and stages | {ring_typical:.1f} | {ring_cold:.1f} | | |")

    facts = ["", f"Operating point at typical: Vx {point['vx']:.3f} V, tuning resistor {point['resistor'] * 1e6:.1f} uA, "
             f"common gate {point['common_gate'] * 1e6:.1f} uA, tuning current {point['tune'] * 1e6:.2f} uA, ictl "
             f"{point['control'] * 1e6:.1f} uA, ring stage {point['stage'] * 1e6:.1f} uA at mid-swing. White noise "
             f"at vint is referred with {budget.after_weight_per_sqrt_hz():.0f} uV per V/sqrt(Hz)."]
    return "\n".join(rows + sums + facts) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--typical", default="build/tables")
    parser.add_argument("--slow-cold", default="build/tables/slow_cold")
    parser.add_argument("--out", default="build/noise_budget")
    arguments = parser.parse_args()
    try:
        typical, point = corner_lines(arguments.out, arguments.typical, "typical")
        slow_cold, _ = corner_lines(arguments.out, arguments.slow_cold, "slow_cold")
    except spice.SimulationError as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    print(markdown(typical, slow_cold, point), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
