"""The model of errors and noise against the transistor sine record, with the record's input, length, window and band.

    python3 model/sine_compare.py [--parameters model_parameters.json]
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import dc_codes  # noqa: E402
from model import loop  # noqa: E402
from noovar import harmonics, spectrum, spice  # noqa: E402
from noovar.codes import MeasurementError  # noqa: E402

TS = 2e-9
CENTRE = 0.6
AMPLITUDE = 0.25 * 10 ** (-3 / 20)
SIGNAL_BIN, SETTLING = 3, 110
BAND_HZ = 8e6
SEED = 7
LEVELS = 15
CONFIG = "signoff/noovar.toml"
BENCH_OUT = "build/sine_model"
TRANSISTOR_RECORD = "doc/runs/sine_typical.txt"
TABLE = "doc/runs/sine_model_typical.txt"
PLOT = "doc/plots/sine_spectra.png"
FIGURES = ("sndr_db", "hd2_dbc", "hd3_dbc", "noise_dbc")


def band_bins(length):
    return int(length * BAND_HZ * TS)


def harmonics_removed(codes, signal_bin, orders):
    """The record less its mean and a least-squares fit of the given harmonics of the tone, and the fit's columns."""
    x = np.asarray(codes, dtype=float)
    angle = 2 * np.pi * signal_bin * np.arange(len(x)) / len(x)
    columns = [np.ones_like(angle)]
    for order in orders:
        columns += [np.cos(order * angle), np.sin(order * angle)]
    matrix = np.column_stack(columns)
    solution = np.linalg.lstsq(matrix, x, rcond=None)[0]
    return x - matrix @ solution, matrix


def white_share(matrix, bins):
    """Share of white noise's Hann power in bins that is left once the fit's columns are taken out."""
    length = len(matrix)
    window = np.hanning(length + 1)[:-1]
    rows = window * np.exp(-2j * np.pi * np.outer(bins, np.arange(length)) / length)
    mean_only = np.ones((length, 1))
    kept = lambda columns: rows - (rows @ columns) @ np.linalg.pinv(columns)
    return np.sum(np.abs(kept(matrix)) ** 2) / np.sum(np.abs(kept(mean_only)) ** 2)


def sine_figures(codes, signal_bin, bins):
    """SNDR and HD2 as the transistor bench measures them (noovar/spectrum.py, Hann, bins 2 to bins), HD3 from the
    same window, and the in-band noise in dBc: the error power in the SNDR's bins once every harmonic that reaches the
    band has been fitted and taken out of the record, with the share of white noise that the fit removes put back."""
    x = np.asarray(codes, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise MeasurementError("the record must be one row of finite codes")
    if np.any(x < 0) or np.any(x > LEVELS):
        raise MeasurementError(f"a code lies outside 0 to {LEVELS}")
    found = spectrum.band_figures(x, signal_bin, bins)
    power = spectrum.power_spectrum(x)
    lobe = lambda centre: range(centre - spectrum.LOBE, centre + spectrum.LOBE + 1)
    if 3 * signal_bin + spectrum.LOBE >= len(power):
        raise MeasurementError("the third harmonic lies past half the sample rate")
    signal = sum(power[k] for k in lobe(signal_bin))
    third = sum(power[k] for k in lobe(3 * signal_bin))

    # every harmonic whose lobe reaches the band, the fundamental included
    orders = [order for order in range(1, len(power)) if order * signal_bin - spectrum.LOBE <= bins
              and order * signal_bin + spectrum.LOBE < len(power)]
    residual, matrix = harmonics_removed(x, signal_bin, orders)
    error_bins = [k for k in range(1 + spectrum.LOBE, bins + 1) if k not in lobe(signal_bin)]
    noise = sum(spectrum.power_spectrum(residual)[k] for k in error_bins) / white_share(matrix, error_bins)
    if not noise > 0:
        raise MeasurementError("the record holds no noise in the band once its harmonics are taken out")
    found.update(hd3_dbc=10 * math.log10(max(third, 1e-30) / signal), noise_dbc=10 * math.log10(noise / signal),
                 hd3_in_band=3 * signal_bin <= bins, noise_bins=len(error_bins), harmonics_fitted=len(orders),
                 mean_code=float(np.mean(x)))
    return found


def compare(transistor, model, signal_bin, bins):
    """Figures of both records, and model minus transistors."""
    first, second = sine_figures(transistor, signal_bin, bins), sine_figures(model, signal_bin, bins)
    return {name: (first[name], second[name], second[name] - first[name]) for name in FIGURES + ("mean_code",)}


def read_transistor_record(path):
    """Commit, netlist line, codes and printed SNDR of a sine bench's record."""
    text = Path(path).read_text()
    commit = re.search(r"(?m)^Commit (\w+)", text)
    netlist = re.search(r"(?m)^(Schematic.*)$", text)
    sndr = re.findall(r"(?m)^sndr_db = ([-\d.]+)$", text)
    if not commit or not netlist or len(sndr) != 1:
        raise MeasurementError(f"{path} names no commit, no netlist or no single sndr_db")
    settling, recorded = harmonics.read_record(path)
    if len(settling) != SETTLING or len(recorded) & (len(recorded) - 1):
        raise MeasurementError(f"{path} holds {len(settling)} + {len(recorded)} codes, not {SETTLING} + a power of 2")
    found = spectrum.band_figures(recorded, SIGNAL_BIN, band_bins(len(recorded)))["sndr_db"]
    if abs(found - float(sndr[0])) > 0.01:
        raise MeasurementError(f"the codes of {path} give {found:.2f} dB, its sndr_db line {sndr[0]}")
    netlist = netlist[1].rstrip(".")
    return {"commit": commit[1], "netlist": netlist[0].lower() + netlist[1:], "codes": recorded}


def model_netlist(parameters_path):
    """Which VCO the model bench's block simulations used, from the cells that signoff wrote into its folder."""
    try:
        extracted = spice.vco_extracted(Path(parameters_path).parent / "cells.spice")
    except spice.SimulationError as error:
        raise MeasurementError(str(error)) from error
    return "schematic, with the ring VCO extracted" if extracted else "schematic, ring VCO included"


def read_parameters(path):
    """loop.Parameters from the model bench's model_parameters.json."""
    values = json.loads(Path(path).read_text())
    as_tuple = lambda value: tuple(as_tuple(item) for item in value) if isinstance(value, list) else value
    try:
        return loop.Parameters(**{name: as_tuple(value) for name, value in values.items()})
    except TypeError as error:
        raise loop.ModelError(f"{path} does not hold the model's parameters ({error})") from error


def run_bench():
    """The model bench at typical, whose block simulations give the parameters."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", "typical", "--samples", "0", "-j", "1",
               "--out", BENCH_OUT]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT)
    folder = ROOT / BENCH_OUT / "spec" / "model" / "typical"

    # signoff sim exits with 1 when a row misses its limit (sndr does today), so the bench's own last line and its
    # parameters file decide whether it ran through; --out empties the folder, so neither is left from before
    log = folder / "command.log"
    finished = log.is_file() and re.search(r"(?m)^cpu_s = ", log.read_text(errors="replace"))
    if not finished or not (folder / "model_parameters.json").is_file():
        raise MeasurementError(f"the model bench failed (signoff exit {done.returncode}); see {log}")
    return folder / "model_parameters.json"


def bench_cpu(parameters_path):
    log = Path(parameters_path).parent / "command.log"
    found = re.search(r"(?m)^cpu_s = ([\d.]+)$", log.read_text()) if log.is_file() else None
    return float(found[1]) if found else None


def model_record(parameters, length):
    """The model's codes for the transistor bench's input, timed so that its samples fall where the transistor run's
    clock edges fall against the sine, which starts at the transient's time zero."""
    frequency = SIGNAL_BIN / (length * TS)
    first_edge = float(dc_codes.clock_edges(dc_codes.RELEASE, 1)[0])
    source = lambda t: CENTRE + AMPLITUDE * np.sin(2 * np.pi * frequency * (t + first_edge - TS))
    record = loop.simulate(parameters, source, SETTLING + length, seed=SEED)
    return record.codes[SETTLING:]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    clean = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", ".", ":!doc/runs", ":!doc/plots"], cwd=ROOT)
    if head.returncode != 0:
        raise MeasurementError("git gives no commit")
    return head.stdout.strip() + ("" if clean.returncode == 0 else " with uncommitted changes")


def table(rows, heading, transistor=True):
    lines = [heading]
    if transistor:
        lines.append(f"{'':12}{'transistors':>14}{'model':>10}{'model - transistors':>22}")
        lines += [f"{name:12}{first:14.2f}{second:10.2f}{difference:+22.2f}"
                  for name, (first, second, difference) in rows.items()]
    else:
        lines.append(f"{'':12}{'model':>10}")
        lines += [f"{name:12}{value:10.2f}" for name, value in rows.items()]
    return lines


def plot(records, title, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.9), dpi=100)
    for label, codes, style in records:
        power = spectrum.power_spectrum(codes)
        bins = band_bins(len(codes))
        signal = sum(power[SIGNAL_BIN - spectrum.LOBE:SIGNAL_BIN + spectrum.LOBE + 1])
        k = np.arange(1, bins + 1)
        axes.plot(k / (len(codes) * TS) / 1e6, 10 * np.log10(power[k] / signal), style, label=label, markersize=4)
    second = 2 * SIGNAL_BIN / (len(records[0][1]) * TS) / 1e6
    axes.axvline(second, color="grey", linewidth=0.6)
    axes.text(second, 0, " HD2", fontsize=7, va="top")
    axes.set_xlim(0, BAND_HZ / 1e6)
    axes.set_xlabel("MHz")
    axes.set_ylabel("dB against the fundamental, per bin")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title(title, fontsize=7)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--parameters", help="model_parameters.json of a model bench run, in place of a new run")
    parser.add_argument("--record", default=TRANSISTOR_RECORD)
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("--plot", default=PLOT)
    options = parser.parse_args(arguments)
    started = os.times()

    transistor = read_transistor_record(ROOT / options.record)
    length = len(transistor["codes"])
    source = Path(options.parameters) if options.parameters else run_bench()
    parameters = read_parameters(source)
    netlist = model_netlist(source)
    head = commit()

    short = model_record(parameters, length)
    rows = compare(transistor["codes"], short, SIGNAL_BIN, band_bins(length))
    short_bins = sine_figures(short, SIGNAL_BIN, band_bins(length))["noise_bins"]
    long = model_record(parameters, 2 * length)
    alone = sine_figures(long, SIGNAL_BIN, band_bins(2 * length))
    ended = os.times()
    model_seconds = ended.user - started.user + ended.system - started.system

    frequency = SIGNAL_BIN / (length * TS)
    try:
        shown = source.resolve().relative_to(ROOT)
    except ValueError:
        shown = source
    lines = [
        f"Commit {head}. make sine_model (python3 model/sine_compare.py"
        + (f" --parameters {options.parameters})." if options.parameters else f"), which runs signoff sim {CONFIG} "
           f"model --corner typical --samples 0 --out {BENCH_OUT}."),
        f"Transistors: {options.record}, commit {transistor['commit']}, {transistor['netlist']}.",
        f"Model: the model of errors and noise with the parameters of {shown}, from the model bench's block "
        f"simulations at typical ({netlist}), seed {SEED}.",
        f"Input: {CENTRE} V + {AMPLITUDE * 1e3:.1f} mV sine through the bench's 1 kohm, {SETTLING} samples of settling "
        "before each record, both records sampled at the same phase of the sine.",
        f"Hann window as in the sine bench, SNDR over bins {1 + spectrum.LOBE} to {band_bins(length)} "
        f"({BAND_HZ / 1e6:g} MHz) less the fundamental's three bins. noise_dbc is the error in those bins once "
        "every harmonic reaching the band is fitted and taken out, corrected for the white noise the fit removes.",
        "",
    ]
    lines += table(rows, f"{frequency / 1e6:.5f} MHz, {length} samples, noise over {short_bins} bins")
    if 3 * SIGNAL_BIN > band_bins(length):
        lines.append(f"HD3 lies at {3 * frequency / 1e6:.2f} MHz, above the band, and counts in neither SNDR.")
    lines.append("")
    lines += table({name: alone[name] for name in FIGURES + ("mean_code",)},
                   f"{frequency / 2e6:.5f} MHz, {2 * length} samples, noise over {alone['noise_bins']} bins, "
                   "model only (no transistor record of this length has been made)", transistor=False)
    lines += ["", f"cpu_s = {model_seconds:.1f} (model and figures)"]
    cpu = bench_cpu(source)
    if cpu is None:
        lines.append("bench_cpu_s: the model bench's command.log gives none")
    else:
        lines.append(f"bench_cpu_s = {cpu:.1f}" + (" (the earlier run that gave the parameters)" if options.parameters
                                                  else ""))
    text = "\n".join(lines) + "\n"
    Path(ROOT / options.table).write_text(text)
    print(text, end="")

    title = (f"-3 dBFS sine at {frequency / 1e6:.3f} MHz, typical, {length} samples, Hann, in band\n"
             f"transistors: {transistor['netlist']}, commit {transistor['commit']}\nmodel of errors and noise from "
             f"block simulations ({netlist}), commit {head}\ngenerated by model/sine_compare.py")
    plot([("transistors", transistor["codes"], "o-"), ("model", short, "s--")], title, ROOT / options.plot)
    print(f"wrote {options.table} and {options.plot}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, loop.ModelError, OSError, ValueError) as error:
        print(f"sine_compare failed: {error}", file=sys.stderr)
        sys.exit(1)
