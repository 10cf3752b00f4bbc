"""Runs the benches of benches/crossings.toml at each of its own corners and writes the table to doc/runs/crossings.txt.
A run that fails, times out or prints nothing readable is written as failed with its reason, and never stops the others."""

import argparse
import dataclasses
import os
import re
import signal
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
OUTPUT = "doc/runs/crossings.txt"
BUILD = "build/crossings"

# the whole loop runs at one input only
CONDITIONS = {"dc_codes": ["--at", "vin=0.55"]}

ERROR_LINE = re.compile(r"error|too small|abort|fail|time.?out|ran past|singular|cannot|can't|killed|no such", re.I)
MORE = re.compile(r"^(.*) and (\d+) more$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")


@dataclasses.dataclass
class Result:
    bench: str
    crossing: str
    where: str = ""
    figures: list = dataclasses.field(default_factory=list)
    fault: str = ""
    netlist: str = "unknown"


def configuration(path):
    """Benches of the whole include chain, and the corners of the top file alone."""
    benches, top = [], None
    for name in _chain(Path(path)):
        data = tomllib.loads((ROOT / name).read_text())
        top = top or data
        benches += [bench for bench in data.get("bench", []) if not bench.get("no_corners")]
    return [bench["name"] for bench in benches], top.get("corner", [])


def _chain(path):
    yield path
    data = tomllib.loads((ROOT / path).read_text())
    if "include" in data:
        yield from _chain(Path(data["include"]))


def parse_output(text, bench):
    """Points and row verdicts from the output of signoff sim for one bench at one corner."""
    points, rows = [], []
    for line in text.splitlines():
        if line.startswith(f"{bench} ") and ": " in line:
            where, body = line[len(bench) + 1:].split(": ", 1)
            points.append(_point(bench, where.strip(), body.strip()))
        elif line.startswith("row ") and ": " in line:
            rows.append(line[4:].strip())
    if not points:
        raise ValueError(f"the log has no result line for {bench}")
    return points, rows


def _point(bench, where, body):
    crossing = where.split()[0]
    figures, parts = [], body.split(", ")
    for index, part in enumerate(parts):
        extra = MORE.match(part) if index == len(parts) - 1 else None
        match = FIGURE.match(extra[1] if extra else part)
        if not match:
            figures = None
            break
        figures.append((match[1], match[2]))
        if extra:
            figures.append(("more", f"{extra[2]} figures left out of signoff's summary"))
    if figures:
        return Result(bench, crossing, where, figures=figures)
    fault, _, log = body.partition("; see ")
    if body == "no line 'name = number' was printed" or not fault:
        return Result(bench, crossing, where, fault=body or "an empty result")
    last = last_error(ROOT / log.strip()) if log else ""
    return Result(bench, crossing, where, fault=fault + (f" (last error in the log: {last})" if last and last not in fault else ""))


def last_error(path):
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError:
        return ""
    found = [line.strip() for line in lines if ERROR_LINE.search(line)]
    return found[-1] if found else ""


def netlist_of(folder):
    """Which VCO a run simulated, from the cells that signoff wrote for it."""
    try:
        text = (Path(folder) / "cells.spice").read_text(errors="replace")
    except OSError:
        return "unknown"
    if re.search(r"(?m)^\*\s*noovar_vco, extracted", text):
        return "extracted VCO"
    if re.search(r"(?im)^\.subckt\s+noovar_vco\s", text):
        return "schematic VCO"
    return "no VCO"


def read_run(bench, crossing, log, out, code):
    """Every point of one signoff sim call, or one failed result when its log can't be read."""
    try:
        text = Path(log).read_text(errors="replace")
        points, rows = parse_output(text, bench)
    except (OSError, ValueError) as error:
        reason = last_error(log) or str(error)
        if code not in (0, None):
            reason = f"exit {code}: {reason}"
        return [Result(bench, crossing, crossing, fault=reason)], []
    for point in points:
        point.netlist = netlist_of(Path(out) / "spec" / bench / re.sub(r"[^\w.+-]", "_", point.where))
    return points, rows


def run_one(bench, crossing, minutes, extra):
    out = Path(BUILD) / bench / crossing
    log = out.parent / f"{crossing}.log"
    out.parent.mkdir(parents=True, exist_ok=True)
    # mismatch rows stay at the locked corners
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "--out", str(out), "-j", "1", "--samples", "0", *extra]
    start = time.monotonic()
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, start_new_session=True)

        # a backstop beyond signoff's own limit of a run, in case signoff itself hangs
        expired = threading.Event()
        timer = threading.Timer(minutes * 60, lambda: (expired.set(), os.killpg(process.pid, signal.SIGKILL)))
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        timer.cancel()
    code = process.returncode
    cpu, wall = usage.ru_utime + usage.ru_stime, time.monotonic() - start
    if expired.is_set():
        results = [Result(bench, crossing, crossing, fault=f"timed out after {minutes:.0f} min (whole signoff sim call)")]
        rows = []
    else:
        results, rows = read_run(bench, crossing, ROOT / log, ROOT / out, code)
    print(f"{bench} at {crossing}: {'failed' if any(one.fault for one in results) else 'done'}, {cpu:.0f} s CPU", flush=True)
    return results, rows, cpu, wall


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", f":!{OUTPUT}"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return (head or "unknown") + (" with uncommitted changes" if changes else "")


def table(results, rows, times, corners, benches, workers, wall, revision):
    lines = [
        "Crossed corners (make crossings)",
        "",
        f"Commit {revision}, {workers} workers, benches {' '.join(benches)}.",
        f"Each run is: signoff sim {CONFIG} BENCH --corner CROSSING --out {BUILD}/BENCH/CROSSING -j 1 --samples 0"
        + "".join(f" ({bench}: {' '.join(extra)})" for bench, extra in CONDITIONS.items() if bench in benches) + ".",
        "Every figure is from the schematic, except the ring VCO where a line says extracted VCO.",
        "A row that fixes its own condition (such as a temperature) adds a run there, named in the conditions column.",
        "",
        f"{'crossing':<15}{'process':<9}{'vdd':<6}{'temp':<6}passives",
    ]
    lines += [f"{corner['name']:<15}{corner['process']:<9}{corner['vdd']:<6g}{corner['temp']:<6g}{corner.get('res', 'typ')}"
              for corner in corners]
    lines += ["", f"{'bench':<13}{'crossing':<15}{'conditions':<24}{'netlist':<15}{'figure':<22}value"]
    for result in results:
        conditions = result.where.split(maxsplit=1)[1] if " " in result.where else "-"
        start = f"{result.bench:<13}{result.crossing:<15}{conditions:<24}{result.netlist:<15}"
        if result.fault:
            lines.append(f"{start}{'-':<22}FAILED: {result.fault}")
        else:
            lines += [f"{start}{name:<22}{value}" for name, value in result.figures]
    lines += ["", "Rows as signoff judged them (the specification's limits):"]
    lines += [f"{bench:<13}{crossing:<15}{row}" for bench, crossing, row in rows] or ["none"]
    lines += ["", f"{'bench':<13}{'crossing':<15}{'CPU s':>8}{'wall s':>9}"]
    lines += [f"{bench:<13}{crossing:<15}{cpu:>8.0f}{seconds:>9.0f}" for bench, crossing, cpu, seconds in times]
    lines.append(f"{'total':<28}{sum(one[2] for one in times):>8.0f}{wall:>9.0f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("benches", nargs="*", help="default: every bench of the configuration")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args(argv)

    names, corners = configuration(CONFIG)
    if unknown := [name for name in args.benches if name not in names]:
        parser.error(f"no bench {', '.join(unknown)} in {CONFIG}; there are {', '.join(names)}")
    benches = args.benches or names
    settings = {}
    for path in _chain(Path(CONFIG)):
        for bench in tomllib.loads((ROOT / path).read_text()).get("bench", []):
            settings[bench["name"]] = bench
    jobs = [(bench, corner["name"]) for bench in benches for corner in corners]

    # signoff limits each ngspice run to the bench's minutes, and a bench may hold several runs
    # the commit is taken before the runs, since one may be made while they last
    revision, start = commit(), time.monotonic()
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        futures = [pool.submit(run_one, bench, crossing, 3 * settings[bench].get("minutes", 30) + 10,
                               CONDITIONS.get(bench, [])) for bench, crossing in jobs]
        outcomes = []
        for (bench, crossing), future in zip(jobs, futures):
            try:
                outcomes.append(future.result())
            except Exception as error:
                outcomes.append(([Result(bench, crossing, crossing, fault=f"the driver failed: {error}")], [], 0.0, 0.0))
    wall = time.monotonic() - start

    results = [result for outcome in outcomes for result in outcome[0]]
    rows = [(bench, crossing, row) for (bench, crossing), outcome in zip(jobs, outcomes) for row in outcome[1]]
    times = [(bench, crossing, outcome[2], outcome[3]) for (bench, crossing), outcome in zip(jobs, outcomes)]
    output = ROOT / args.output
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(table(results, rows, times, corners, benches, args.workers, wall, revision))
    print(f"{sum(1 for one in results if one.fault)} of {len(results)} results failed; table in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
