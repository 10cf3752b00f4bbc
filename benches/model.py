"""Block simulations for the modulator model: tuning curve with the V-to-I operating points, and the edge deck."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from noovar import blocks, edges, spice, trim, tuning  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model")).resolve()
    corner = spice.corner_from_environment()
    prefix = spice.prefix(**corner)
    cpu = 0.0

    # trim at 27 c first, as on silicon
    trimmed = trim.procedure(prefix, folder / "trim", corner["vdd"], confirm=False)
    cpu += trimmed["cpu_s"]
    print(f"trim_code = {trimmed['code']}")
    print(f"trim_runs_with_flops = {trimmed['runs_with_flops']}")
    print(f"trim_cpu_s = {trimmed['cpu_s']:.1f}")

    # tuning curve at this corner's temperature
    curve = tuning.tuning_curve(prefix, folder / "tuning", trimmed["code"])
    cpu += curve["cpu_s"]
    print(f"tuning_cpu_s = {curve['cpu_s']:.1f}")
    if not curve["saturated"]:
        raise spice.SimulationError("a V-to-I device left saturation in the tuning sweep, so no figure is given")
    print(f"kvco_mhz_per_v = {curve['kvco_hz_per_v'] / 1e6:.2f}")
    print(f"f0_mhz = {curve['f0_hz'] / 1e6:.3f}")
    print(f"nonlinearity_pct = {curve['nonlinearity_pct']:.4f}")

    # sampler, xor and dac edges into the integrator
    edge = edges.edges(prefix, folder / "edges")
    cpu += edge["cpu_s"]
    print(f"edges_cpu_s = {edge['cpu_s']:.1f}")
    print(f"delay_ts = {edge['delay_ts']:.4f}")
    print(f"duty = {edge['duty']:.4f}")
    print(f"charge_rise_fc = {edge['charge_rise_c'] * 1e15:.4f}")
    print(f"charge_fall_fc = {edge['charge_fall_c'] * 1e15:.4f}")
    print(f"charge_glitch_fc = {edge['charge_glitch_c'] * 1e15:.4f}")

    # block spreads that a mismatch sample adds
    if os.environ.get("SIGNOFF_SEED"):
        vrefp, vcm = float(os.environ.get("SIGNOFF_VREFP", 1.2)), float(os.environ.get("SIGNOFF_VCM", 0.6))
        elements = blocks.element_spread(prefix, folder / "elements", corner["vdd"], vrefp, vcm)
        point = blocks.summing_point(prefix, folder / "offset", vcm, corner["vdd"], vrefp, vcm)
        cpu += elements["cpu_s"] + point["cpu_s"]
        print(f"element_spread_pct = {elements['element_spread'] * 100:.4f}")
        print(f"ota_offset_mv = {(point['vsum_v'] - vcm) * 1e3:.4f}")
        print(f"stage_spread_pct = {curve['stage_spread'] * 100:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
