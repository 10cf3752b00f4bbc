"""Readers for the decimator's flow: the bitstream's activity, OpenSTA's slack and power, and the router's reports."""

import re
from pathlib import Path

import numpy as np

from noovar.spice import NUMBER

BITS = 15


class ReportError(RuntimeError):
    pass


def read_bitstream(path):
    """Samples of bits[14:0] as rows of 15 zeros and ones, column k holding bits[k]. Each line of the file holds one
    sample with bits[14] first, and lines starting with // are comments."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no bitstream at {path}")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        text = line.strip()
        if not text or text.startswith("//"):
            continue
        if not re.fullmatch(f"[01]{{{BITS}}}", text):
            raise ReportError(f"{path}:{number}: expected {BITS} binary digits, got '{text[:40]}'")
        rows.append([int(digit) for digit in reversed(text)])
    if len(rows) < 2:
        raise ReportError(f"{path} holds fewer than two samples")
    return np.array(rows, dtype=int)


def activities(samples):
    """Per bit, the changes between successive samples per clock cycle and the fraction of samples at one."""
    samples = np.asarray(samples, dtype=int)
    if samples.ndim != 2 or samples.shape[1] != BITS or len(samples) < 2:
        raise ReportError(f"expected at least two samples of {BITS} bits")
    toggles = np.abs(np.diff(samples, axis=0)).sum(axis=0) / (len(samples) - 1)
    return [(float(rate), float(duty)) for rate, duty in zip(toggles, samples.mean(axis=0))]


def activity_tcl(samples, period_ns):
    """OpenSTA commands that set each bits[k] port's transition density and duty, with rst_n held high. The rates
    go in as densities, since OpenSTA turned the first -activity of a session into an infinite rate."""
    lines = ["set_power_activity -input_ports [get_ports rst_n] -density 0 -duty 1"]
    for k, (rate, duty) in enumerate(activities(samples)):
        lines.append(f"set_power_activity -input_ports [get_ports {{bits[{k}]}}] -density {rate / period_ns:.6f} "
                     f"-duty {duty:.6f}")
    return "\n".join(lines) + "\n"


def clock_period_ns(sdc):
    """The period that the SDC sets as clk_period."""
    found = re.findall(rf"(?m)^set clk_period ({NUMBER})\s*$", Path(sdc).read_text())
    if len(found) != 1 or float(found[0]) <= 0:
        raise ReportError(f"{sdc} sets no single positive clk_period")
    return float(found[0])


def total_power_w(report):
    """Total of OpenSTA's report_power table, in watts: the 'Total' row of internal, switching, leakage, total."""
    found = re.findall(rf"(?m)^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%\s*$", report)
    if len(found) != 1:
        raise ReportError(f"expected one 'Total' row in the power report, found {len(found)}")
    internal, switching, leakage, total = (float(value) for value in found[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise ReportError(f"the power report's total {total:g} W does not add up")
    return total


def slack_ns(report, check):
    """The one figure 'CHECK_slack_ns = X' that timing.tcl prints (check is setup or hold)."""
    found = re.findall(rf"(?m)^{check}_slack_ns = ({NUMBER})\s*$", report)
    if len(found) != 1:
        raise ReportError(f"expected one {check}_slack_ns line, found {len(found)}")
    # OpenSTA gives a slack of about 1e30 where no path is constrained
    if abs(float(found[0])) > 1e3:
        raise ReportError(f"{check}_slack_ns = {found[0]}: no constrained path")
    return float(found[0])


def worst_slacks(reports):
    """Worst setup and hold slack over the corners' timing reports, {corner: text}."""
    if not reports:
        raise ReportError("no corner was timed")
    setup = {corner: slack_ns(text, "setup") for corner, text in reports.items()}
    hold = {corner: slack_ns(text, "hold") for corner, text in reports.items()}
    return min(setup.values()), min(hold.values()), setup, hold


def check_setup_clean(report):
    """check_setup prints a warning for each unconstrained or unclocked object; any of them fails the run."""
    warnings = re.findall(r"(?m)^Warning: There (?:is|are) \d+ .*$", report)
    if warnings:
        raise ReportError(f"check_setup: {warnings[0]}")


def route_violations(drc_report, route_log):
    """Violations left by the detailed router. The report lists one 'violation type' a violation and is empty when the
    route is clean, so the count must agree with the log's last 'Number of violations' line."""
    drc_report, route_log = Path(drc_report), Path(route_log)
    for path in (drc_report, route_log):
        if not path.is_file():
            raise ReportError(f"no {path}")
    listed = len(re.findall(r"(?m)^\s*violation type:", drc_report.read_text()))
    counts = re.findall(r"Number of violations = (\d+)\.", route_log.read_text())
    if "Complete detail routing" not in route_log.read_text() or not counts:
        raise ReportError(f"{route_log} does not show a finished detailed route")
    if int(counts[-1]) != listed:
        raise ReportError(f"{drc_report} lists {listed} violations and {route_log} ends with {counts[-1]}")
    return listed


def antenna_violations(route_log):
    """Nets that break the antenna rule in the last check_antennas of the route log."""
    text = Path(route_log).read_text() if Path(route_log).is_file() else ""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if not nets or not pins:
        raise ReportError(f"{route_log} has no antenna check")
    if (int(nets[-1]) == 0) != (int(pins[-1]) == 0):
        raise ReportError(f"{route_log}: antenna nets and pins disagree")
    return int(nets[-1])
