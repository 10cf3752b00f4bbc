"""V-to-I and ring VCO in open loop, the tuning input driven by a sine: HD2 of the ring's frequency."""

import os
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from noovar import codes, edges, harmonics, loop, spectrum, spice, trim  # noqa: E402

TS = 2e-9
SIGNAL_BIN, LENGTH = 3, 512
# centre and swing of vint in the sine record at typical (0.495 to 0.713 V), ripple included
CENTRE, AMPLITUDE = 0.604, 0.109
TRIM_CODE = 13
SETTLE_NS = 12
STAGES = 15


def deck(prefix, vdd, trim_code=TRIM_CODE, centre=CENTRE, amplitude=AMPLITUDE):
    frequency = SIGNAL_BIN / (LENGTH * TS)
    begin = (trim.RELEASE_NS + SETTLE_NS) * 1e-9
    stop = begin + LENGTH / SIGNAL_BIN * TS + 2 * TS
    saved = " ".join(f"v(p{k})" for k in range(STAGES))
    tune = f"sin({centre} {amplitude} {frequency:.8g} {begin:.6g})"
    return trim.deck(prefix, vdd, temperature=None, trim_code=trim_code, test_open=False, tune=tune) + f"""
.control
set num_threads=1
save v(vint) {saved}
tran {trim.TIME_STEP} {stop:.6g} 0 {trim.LARGEST_STEP} uic
linearize v(vint) {saved}
wrdata ring.txt v(vint) {saved}
.endc
"""


def ring_phase(times, phases, threshold):
    """Transitions of the ring counted up to each time, interpolated between successive crossings."""
    instants = []
    for wave in phases:
        instants += list(edges.crossings(times, wave, threshold, True)) + list(edges.crossings(times, wave, threshold, False))
    instants = np.sort(instants)
    if len(instants) < 2 * STAGES:
        raise codes.MeasurementError("the ring made fewer than one turn")
    return instants


def sample_rates(instants, sample_times):
    """Transitions in each sample period, with the fraction of the transition in flight at each end."""
    if sample_times[0] < instants[0] or sample_times[-1] > instants[-1]:
        raise codes.MeasurementError("a sample lies outside the ring's transitions")
    counted = np.interp(sample_times, instants, np.arange(len(instants)))
    return np.diff(counted)


def analyse(times, vint, phases, vdd):
    """Open-loop HD2 of the ring's rate over one period of the tone, and the bend that gives it."""
    begin = (trim.RELEASE_NS + SETTLE_NS) * 1e-9
    count = int(round(LENGTH / SIGNAL_BIN))
    sample_times = begin + TS * np.arange(count + 1)
    inside = (times >= sample_times[0]) & (times <= sample_times[-1])
    rates = sample_rates(ring_phase(times, phases, vdd / 2), sample_times)
    found = harmonics.tone(rates, SIGNAL_BIN, LENGTH)
    hd2 = harmonics.second_harmonic(rates, SIGNAL_BIN, LENGTH)
    gain = abs(found["first"]) / AMPLITUDE

    # rate = g v + bend (g v)^2 gives a second harmonic of bend A^2 / 2 at twice the fundamental's phase
    amplitude = abs(found["first"])
    bend = 2 * abs(found["second"]) * np.cos(np.radians(hd2["phase_deg"])) / amplitude ** 2
    return {"mean_code": found["mean"], "gain_lsb_per_v": gain, "amplitude_lsb": amplitude,
            "open_hd2_dbc": hd2["hd2_dbc"], "open_hd2_phase_deg": hd2["phase_deg"], "bend_per_lsb": bend,
            "vint_min_v": float(np.min(vint[inside])), "vint_max_v": float(np.max(vint[inside]))}


def closed_loop(bend, amplitude=3.54):
    """HD2 of the behavioural loop with that bend alone, by the sine bench's measure, and its phase."""
    record = loop.run(loop.Loop(bend=bend), loop.sine_inputs(amplitude))[110:]
    found = spectrum.band_figures(record, SIGNAL_BIN, 8)
    return {"hd2_dbc": found["hd2_dbc"], "phase_deg": harmonics.second_harmonic(record, SIGNAL_BIN, LENGTH)["phase_deg"]}


def main():
    started = clock.time()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/vco_sine")).resolve()
    corner = spice.corner_from_environment()
    vdd = corner["vdd"]
    cpu = 0.0
    if "--reuse" not in sys.argv[1:]:
        log, cpu = spice.run(deck(edges.prefix_with_vco(corner), vdd), folder, "ring", minutes=60)
    rows = np.array(spice.read_table(folder / "ring.txt"))
    if rows.ndim != 2 or rows.shape[1] != 2 * (STAGES + 1):
        raise spice.SimulationError(f"{folder}/ring.txt: expected {STAGES + 1} traces")
    times = rows[:, 0]
    found = analyse(times, rows[:, 1], [rows[:, 2 * k + 3] for k in range(STAGES)], vdd)
    for name, value in found.items():
        print(f"{name} = {value:.5g}")
    print(f"ring = {'extracted' if os.environ.get('VCO_NETLIST') else 'schematic'}")
    closed = closed_loop(found["bend_per_lsb"])
    print(f"loop_hd2_dbc = {closed['hd2_dbc']:.2f}")
    print(f"loop_hd2_phase_deg = {closed['phase_deg']:.0f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {clock.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, codes.MeasurementError, ValueError) as error:
        print(f"vco_sine failed: {error}", file=sys.stderr)
        sys.exit(1)
