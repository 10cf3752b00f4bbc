"""Stage delay of the current-starved ring against starving current at the three corners."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from noovar import measure, spice  # noqa: E402

CORNERS = {
    "typical": dict(process="tt", res="typ", cap="typ", temp=27, vdd=1.20),
    "slow_cold": dict(process="ss", res="wcs", cap="wcs", temp=-40, vdd=1.14),
    "fast_hot": dict(process="ff", res="bcs", cap="bcs", temp=105, vdd=1.26),
}
CURRENTS_UA = [6, 12, 24, 40, 60]
FLOP_INPUT = "3f"


def deck(corner, currents):
    phases = " ".join(f"p{k}" for k in range(15))
    loads = "\n".join(f"xload{k} p{k} 0 cparasitic c={FLOP_INPUT}" for k in range(15))
    runs = []
    for k, current in enumerate(currents):
        stop = 2e-9 + 4 / (4.5e6 * current)
        # the largest step is a twentieth of a stage delay, which the default of 5 ps held far below at low currents
        largest = 1 / (4.5e6 * current * 30 * 20)
        runs.append(f"alter ibench dc = {current}u\ntran 5p {stop:.3g} 0 {largest:.3g} uic\nwrdata ring_{k}.txt v(p0)\nreset")
    # the runs start from a supply ramp, since the operating point failed at 60 ua and slow_cold
    body = "\n".join(runs)
    return f"""* ring stage delay
{spice.kit_header(**corner)}
.include {spice.STDCELLS}
.include {spice.ROOT / 'cells' / 'noovar_vco.spice'}
* reltol 1e-3 moved the stage delay by under 0.1 % against 1e-4 and saves a third of the time
.option method=gear reltol=1e-3
vsupply vdd 0 pwl(0 0 1n {corner['vdd']})
vreset rst_n 0 pwl(0 0 2n 0 2.05n {corner['vdd']})
ibench vdd ictl dc 20u
xring ictl rst_n {phases} vdd 0 noovar_vco
{loads}
.control
set wr_singlescale
{body}
.endc
"""


def sweep(name, corner, out, currents):
    folder = out / "work" / f"ring_{name}"
    log, cpu = spice.run(deck(corner, currents), folder, "ring")
    rows = []
    threshold = corner["vdd"] / 2
    for k, current in enumerate(currents):
        times, volts = measure.read_columns(folder / f"ring_{k}.txt")
        settled = times[-1] * 0.25
        period = measure.period(times, volts, threshold, start=settled)
        rows.append((current, period / 30, 1 / period))
    return rows, cpu


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--currents", default=",".join(str(x) for x in CURRENTS_UA))
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    lines = ["# 15-stage current-starved ring, each phase buffered into 3 fF, f = 1 / (30 t_stage)",
             "# fit t_stage = a + b / I between the end currents",
             "# corner starving_ua t_stage_ps f_mhz f_per_ua_mhz"]
    total = 0.0
    for name in arguments.corners.split(","):
        rows, cpu = sweep(name, CORNERS[name], out, [float(x) for x in arguments.currents.split(',')])
        total += cpu
        for current, stage, frequency in rows:
            lines.append(f"{name} {current:g} {stage * 1e12:.2f} {frequency / 1e6:.3f} {frequency / 1e6 / current:.4f}")
        (low, t_low, _), (high, t_high, _) = rows[0], rows[-1]
        b = (t_low - t_high) / (1 / low - 1 / high)
        lines.append(f"# {name} fit a = {(t_high - b / high) * 1e12:.1f} ps, b = {b * 1e12:.0f} ps uA")
    (out / "ring_delay.txt").write_text("\n".join(lines) + "\n")
    print(f"wrote {out / 'ring_delay.txt'}")
    print(f"cpu_s = {total:.1f}")


if __name__ == "__main__":
    main()
