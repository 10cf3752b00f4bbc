"""The datasheet's plots from the run folders of signoff: the model's -3 dBFS spectrum at its worst corner, the tuning
curves of the extracted VCO and the DC transfer of the whole modulator.

    python3 scripts/datasheet_plots.py [SPEC ...] [--out doc/plots] [--run "commit f188762, CI"]
"""

import argparse
import importlib.util
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import dc, loop  # noqa: E402
from noovar import spice  # noqa: E402

DEFAULT_SPEC = "build/signoff/noovar/spec"
LAYOUT_PNG = "doc/vco_layout.png"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VIN_FOLDER = re.compile(rf"^(\w+?)_vin_({NUMBER})$")


class DatasheetError(RuntimeError):
    pass


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def figure(text, name, where):
    found = re.findall(rf"(?m)^{name} = ({NUMBER})\s*$", text)
    if len(found) != 1:
        raise DatasheetError(f"{where} holds {len(found)} lines '{name} = number', not one")
    return float(found[0])


def tuning_points(text, where):
    """(vtune, code) of the line 'tuning_points: v:code ...', or None where the log has no such line."""
    lines = re.findall(r"(?m)^tuning_points:(.*)$", text)
    if not lines:
        return None
    if len(lines) > 1:
        raise DatasheetError(f"{where} holds {len(lines)} lines of tuning points")
    points = []
    for word in lines[0].split():
        match = re.fullmatch(rf"({NUMBER}):({NUMBER})", word)
        if not match:
            raise DatasheetError(f"{where}: the tuning point '{word}' is not v:code")
        points.append((float(match[1]), float(match[2])))
    if len(points) < 3:
        raise DatasheetError(f"{where} holds {len(points)} tuning points, too few for a curve")
    return sorted(points)


def failure(text):
    """The reason a bench's log gives for a failed run, or an empty string."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    failed = [line for line in lines if re.search(r"\bfailed:|Error\b|Traceback", line)]
    return failed[-1] if failed else ""


def netlist(run):
    """Which VCO a run simulated, from the cells that signoff wrote into its folder."""
    try:
        return "extracted VCO" if spice.vco_extracted(run / "cells.spice") else "schematic VCO"
    except spice.SimulationError as error:
        raise DatasheetError(str(error)) from error


def runs(specs, bench):
    """Run folders of a bench under every spec folder, by name."""
    found = {}
    for spec in specs:
        spec = Path(spec)
        if not spec.is_dir():
            raise DatasheetError(f"{spec} is not a folder of signoff runs")
        for folder in sorted((spec / bench).glob("*/")):
            if folder.name in found:
                first = found[folder.name].parent.parent
                raise DatasheetError(f"run {bench}/{folder.name} stands in both {first} and {spec}")
            if not (folder / "command.log").is_file():
                raise DatasheetError(f"{folder} holds no command.log")
            found[folder.name] = folder
    if not found:
        raise DatasheetError(f"no run of {bench} under {', '.join(str(spec) for spec in specs)}")
    return found


def read_runs(specs, bench, name):
    """Each run's log, its figure name where it printed one, and the runs that failed with their reasons."""
    logs, failed = {}, {}
    for run, folder in runs(specs, bench).items():
        text = (folder / "command.log").read_text(errors="replace")
        if re.search(rf"(?m)^{name} = ", text):
            logs[run] = (folder, text, figure(text, name, folder / "command.log"))
        elif failure(text):
            failed[run] = failure(text)
        else:
            raise DatasheetError(f"{folder / 'command.log'} has no line '{name} = ' and gives no reason")
    if not logs:
        raise DatasheetError(f"no run of {bench} printed {name}: " + "; ".join(f"{k}: {v}" for k, v in failed.items()))
    return logs, failed


def worst_model_run(specs):
    """The model run of the lowest sndr_db, its codes, and the runs that gave none."""
    logs, failed = read_runs(specs, "model", "sndr_db")
    run = min(logs, key=lambda name: logs[name][2])
    folder, text, sndr = logs[run]
    path = folder / "model_codes.txt"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        codes = np.loadtxt(path, ndmin=1)
    except ValueError as error:
        raise DatasheetError(f"{path} is garbled ({error})") from error
    return {"run": run, "folder": folder, "sndr_db": sndr, "codes": codes, "failed": failed,
            "others": {name: value[2] for name, value in logs.items() if name != run}}


def tuning_curves(specs):
    """Tuning points of every model run that has them, with its netlist, and the runs without."""
    curves, without = {}, []
    for run, folder in runs(specs, "model").items():
        points = tuning_points((folder / "command.log").read_text(errors="replace"), folder / "command.log")
        if points is None:
            without.append(run)
        else:
            curves[run] = (points, netlist(folder))
    if not curves:
        raise DatasheetError("no model run printed its tuning points")
    return curves, without


def dc_transfer(specs):
    """Mean and nominal codes of every dc_codes run by corner and input, and the runs that failed."""
    logs, failed = read_runs(specs, "dc_codes", "mean_code")
    points, netlists = {}, set()
    for run, (folder, text, mean) in logs.items():
        match = VIN_FOLDER.match(run)
        if not match:
            raise DatasheetError(f"the run folder {folder} is not named CORNER_vin_V")
        vin = float(match[2])
        nominal = figure(text, "nominal_code", folder / "command.log")
        if abs(nominal - dc.nominal_code(vin)) > 1e-3:
            raise DatasheetError(f"{folder} prints nominal_code {nominal} for vin = {vin} V, "
                                 f"not {dc.nominal_code(vin):.4f}")
        points.setdefault(match[1], []).append((vin, mean, nominal))
        netlists.add(netlist(folder))
    return {corner: sorted(values) for corner, values in points.items()}, failed, netlists


def spectrum(codes, cycles):
    """Blackman-Harris power of a coherent record against its fundamental, in dB per bin, as spectrum_figures
    windows it."""
    x = np.asarray(codes, dtype=float)
    n = np.arange(len(x))
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * n / len(x)) + 0.14128 * np.cos(4 * np.pi * n / len(x))
              - 0.01168 * np.cos(6 * np.pi * n / len(x)))
    power = np.abs(np.fft.rfft((x - x.mean()) * window)) ** 2
    signal = power[cycles - 3:cycles + 4].sum()
    return 10 * np.log10(np.maximum(power, 1e-30) / signal)


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def wrap(label):
    return textwrap.fill(f"{label}; generated by scripts/datasheet_plots.py", 110)


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path)
    size = path.stat().st_size
    if size > 200e3:
        raise DatasheetError(f"{path} came out at {size / 1e3:.0f} kB")
    print(f"wrote {path} ({size / 1e3:.0f} kB)")


def plot_spectrum(worst, label, path):
    bench = model_bench()
    codes = worst["codes"]
    if len(codes) != bench.RECORD or not np.all(np.isfinite(codes)):
        raise DatasheetError(f"{worst['folder']}/model_codes.txt holds {len(codes)} codes, not {bench.RECORD}")
    found = loop.spectrum_figures(codes, bench.CYCLES, bench.BAND_BINS)
    if abs(found["sndr_db"] - worst["sndr_db"]) > 0.01:
        raise DatasheetError(f"model_codes.txt of {worst['run']} gives {found['sndr_db']:.2f} dB, its log "
                             f"{worst['sndr_db']:.2f} dB")
    levels = spectrum(codes, bench.CYCLES)
    frequencies = np.arange(len(levels)) / (len(codes) * bench.TS)
    band = bench.BAND_BINS / (len(codes) * bench.TS)

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogx(frequencies[1:] / 1e6, levels[1:], linewidth=0.6)
    axes.axvspan(frequencies[1] / 1e6, band / 1e6, color="tab:green", alpha=0.12,
                 label=f"band, 0 to {band / 1e6:.0f} MHz")
    axes.set_xlim(frequencies[1] / 1e6, frequencies[-1] / 1e6)
    axes.set_ylim(-160, 10)
    axes.set_xlabel("MHz")
    axes.set_ylabel("dB against the fundamental, per bin")
    axes.grid(alpha=0.3, which="both")
    others = ", ".join(f"{name} {value:.1f} dB" for name, value in sorted(worst["others"].items()))
    notes = f"others: {others}" if others else "the only run"
    if worst["failed"]:
        notes += "; no record at " + ", ".join(sorted(worst["failed"]))
    summary = f"SNDR {found['sndr_db']:.1f} dB, SFDR {found['sfdr_dbc']:.1f} dBc, HD2 {found['hd2_dbc']:.1f} dBc"
    axes.legend(fontsize=7, loc="lower right", title=summary, title_fontsize=7)
    axes.set_title(f"Model of errors and noise, -3 dBFS at {bench.CYCLES / (bench.RECORD * bench.TS) / 1e6:.3f} MHz, "
                   f"{bench.RECORD} samples, Blackman-Harris\nworst model run: {worst['run']} ({notes})\n"
                   f"parameters from block simulations (schematic, {netlist(worst['folder'])})\n{wrap(label)}",
                   fontsize=7)
    save(figure, path)
    plt.close(figure)


def plot_tuning(curves, without, label, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for run, (points, _) in sorted(curves.items()):
        vtunes, codes = zip(*points)
        axes.plot(vtunes, codes, "o-", markersize=3, label=run)
    axes.set_xlabel("V-to-I input (V)")
    axes.set_ylabel("code a sample")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    netlists = ", ".join(sorted({kind for _, kind in curves.values()}))
    notes = f"; no sweep at {', '.join(sorted(without))}" if without else ""
    axes.set_title(f"Tuning curve of the V-to-I and ring VCO after trim, with flop loads (model bench{notes})\n"
                   f"schematic V-to-I, {netlists}\n{wrap(label)}", fontsize=7)
    save(figure, path)
    plt.close(figure)


def plot_transfer(points, failed, netlists, label, path):
    plt = pyplot()
    figure, (transfer, error) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100, sharex=True,
                                             gridspec_kw={"height_ratios": [2, 1]})
    line = np.linspace(0.35, 0.85, 11)
    transfer.plot(line, dc.nominal_code(line), "k-", linewidth=0.8, label="7.5 - 20/V (vin - 0.6 V)")
    for corner, values in sorted(points.items()):
        vin, mean, nominal = np.array(values).T
        transfer.plot(vin, mean, "o", markersize=4, label=corner)
        error.plot(vin, mean - nominal, "o-", markersize=4, label=corner)
    transfer.set_ylabel("mean code")
    transfer.grid(alpha=0.3)
    transfer.legend(fontsize=7)
    error.axhline(0, color="k", linewidth=0.8)
    error.set_ylabel("against nominal (LSB)")
    error.set_xlabel("vin (V)")
    error.grid(alpha=0.3)
    notes = f"; failed: {', '.join(sorted(failed))}" if failed else ""
    transfer.set_title(f"DC transfer, whole modulator on transistors (dc_codes{notes})\n"
                       f"schematic, {', '.join(sorted(netlists))}\n{wrap(label)}", fontsize=7)
    save(figure, path)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("specs", nargs="*", default=[DEFAULT_SPEC], help="spec folders of signoff runs")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--run", help="what the runs were, for the titles (default: the folders)")
    options = parser.parse_args(arguments)
    specs = [Path(spec) for spec in options.specs]
    label = options.run or ", ".join(str(spec) for spec in options.specs)
    out = Path(options.out)

    # every input is read before the first plot is written
    worst = worst_model_run(specs)
    curves, without = tuning_curves(specs)
    points, failed, netlists = dc_transfer(specs)
    layout = ROOT / LAYOUT_PNG
    if not layout.is_file():
        raise DatasheetError(f"{LAYOUT_PNG} is missing; make layout and python3 layout/plot.py draw it")

    print(f"worst model run: {worst['run']}, sndr_db = {worst['sndr_db']:.2f}")
    for run, reason in sorted({**worst["failed"], **failed}.items()):
        print(f"no figure from {run}: {reason}")
    plot_spectrum(worst, label, out / "model_spectrum.png")
    plot_tuning(curves, without, label, out / "tuning.png")
    plot_transfer(points, failed, netlists, label, out / "dc_transfer.png")
    print(f"layout: {LAYOUT_PNG}")


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, loop.ModelError, OSError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        sys.exit(1)
