"""Readers for the decimator's flow: the gate-level simulation's inputs, OpenSTA's slack, power and activity, and the
router's reports."""

import re
from pathlib import Path

from noovar.spice import NUMBER


class ReportError(RuntimeError):
    pass


def plain_specify_paths(models):
    """The kit's cell models with every specify path made unconditional, one a pin pair and edge, for Icarus, which
    refuses ifnone on an edge-sensitive path. The SDF's unconditional IOPATH entries then set the delays."""
    lines, inside, seen, paths = [], False, set(), 0
    for line in models.split("\n"):
        text = line.strip()
        if text.startswith("endspecify"):
            inside = False
        elif text.startswith("specify"):
            inside, seen = True, set()
        elif inside and re.fullmatch(r"if\s*\(.*\)|ifnone", text):
            continue
        elif inside and "=>" in text:
            found = re.fullmatch(r"(?:if\s*\(.*?\)\s*|ifnone\s+)?(\(.*=>.*\))\s*=\s*(\S.*?)\s*;", text)
            if not found:
                raise ReportError(f"unread specify path in the cell models: '{text[:60]}'")
            key = re.sub(r"\s+", "", found.group(1))
            if key not in seen:
                seen.add(key)
                paths += 1
                lines.append(f"\t\t{found.group(1)} = {found.group(2)};")
            continue
        lines.append(line)
    if not paths:
        raise ReportError("the cell models hold no specify path")
    return "\n".join(lines)


def sdf_for_icarus(sdf):
    """OpenSTA's SDF with the header's operating conditions dropped, since they carry no typical value and Icarus
    reads the typical one. Every delay must hold a typical value (write_sdf -include_typ)."""
    if not re.search(r"\(IOPATH ", sdf):
        raise ReportError("the SDF holds no IOPATH delay")
    if re.search(r"\(-?[\d.]+::-?[\d.]+\)", sdf.split("(CELL", 1)[-1]):
        raise ReportError("the SDF's delays have no typical values")
    return re.sub(r"(?m)^\s*\((?:VOLTAGE|PROCESS|TEMPERATURE) [^)]*\)\n", "", sdf)


def count(text, name):
    """The one value printed as 'name = integer' in a tool's output."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\d+)\s*$", text)
    if len(found) != 1:
        raise ReportError(f"the output holds {len(found)} lines '{name} = N', not one")
    return int(found[0])


def clock_period_ns(sdc):
    """The period that the SDC sets as clk_period."""
    found = re.findall(rf"(?m)^set clk_period ({NUMBER})\s*$", Path(sdc).read_text())
    if len(found) != 1 or float(found[0]) <= 0:
        raise ReportError(f"{sdc} sets no single positive clk_period")
    return float(found[0])


GROUPS = ("Sequential", "Combinational", "Clock", "Total")


def power_groups(report):
    """Rows of OpenSTA's report_power table, {group: (internal, switching, leakage, total)} in watts, with the groups
    adding up to the total."""
    groups = {}
    for group in GROUPS:
        found = re.findall(rf"(?m)^{group}\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$",
                           report)
        if len(found) != 1:
            raise ReportError(f"expected one '{group}' row in the power report, found {len(found)}")
        groups[group] = tuple(float(value) for value in found[0])
    internal, switching, leakage, total = groups["Total"]
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise ReportError(f"the power report's total {total:g} W does not add up")
    if abs(sum(groups[group][3] for group in GROUPS[:-1]) - total) > 0.02 * total:
        raise ReportError("the power report's groups do not add up to its total")
    return groups


def total_power_w(report):
    """Total of OpenSTA's report_power table, in watts."""
    return power_groups(report)["Total"][3]


def annotated_pins(report):
    """Pins that report_activity_annotation counts from the VCD. Every pin must be annotated."""
    vcd = re.findall(r"(?m)^vcd\s+(\d+)\s*$", report)
    unannotated = re.findall(r"(?m)^unannotated\s+(\d+)\s*$", report)
    if len(vcd) != 1 or len(unannotated) != 1:
        raise ReportError("the report holds no single activity annotation count")
    if int(vcd[0]) == 0 or int(unannotated[0]) != 0:
        raise ReportError(f"{vcd[0]} pins annotated from the VCD and {unannotated[0]} left unannotated")
    return int(vcd[0])


def clock_densities(report):
    """Transitions per second that power.tcl prints as 'density NAME = X', at clk, every clock gate's output and every
    register's clock pin."""
    found = re.findall(rf"(?m)^density (\S+) = ({NUMBER})\s*$", report)
    densities = dict((name, float(value)) for name, value in found)
    if len(densities) != len(found):
        raise ReportError("a clock density is printed twice")
    if "clk" not in densities:
        raise ReportError("no clock density of clk")
    if not any(name.endswith("/GCLK") for name in densities):
        raise ReportError("no clock density of a clock gate's output")
    return densities


def check_clock_rates(densities, period_ns, divisions, tolerance=0.02):
    """clk must toggle twice a period. Every other clock pin toggles at that rate divided by the division of the
    first prefix in divisions that begins its name, or at the full rate where none does. Each prefix must name a
    pin, and some register must run at the full rate. Returns {division: pins}."""
    full = 2 / (period_ns * 1e-9)
    pins = [name for name in densities if name != "clk"]
    expected, found = {"clk": full}, {}
    for name in pins:
        division = next((value for prefix, value in divisions.items() if name.startswith(prefix)), 1)
        expected[name] = full / division
        found[division] = found.get(division, 0) + 1
    for prefix in divisions:
        if not any(name.startswith(prefix) for name in pins):
            raise ReportError(f"no clock pin begins with {prefix}")
    if found.get(1, 0) == 0:
        raise ReportError("no register runs at the full rate")
    for name, rate in expected.items():
        if abs(densities[name] / rate - 1) > tolerance:
            raise ReportError(f"{name} toggles {densities[name]:.4g} times a second, expected {rate:.4g}")
    return found


def clock_buffers(report):
    """Buffers of the built clock tree that power.tcl counts."""
    found = re.findall(r"(?m)^clock_buffers = (\d+)\s*$", report)
    if len(found) != 1 or int(found[0]) == 0:
        raise ReportError("the power run finds no built clock tree")
    return int(found[0])


def power_breakdown(active, idle):
    """Shares of the total in watts from the power groups of the bitstream's run and of a run with every bit held
    low. The clock tree is the Clock group, the registers' clocking the idle run's sequential internal power, the
    leakage the total's, and the logic whatever the data add besides."""
    total = active["Total"][3]
    shares = {"clock_tree": active["Clock"][3], "register_clock": idle["Sequential"][0],
              "leakage": active["Total"][2]}
    shares["logic"] = total - sum(shares.values())
    if shares["logic"] < 0 or idle["Total"][3] >= total:
        raise ReportError(f"the idle run's {idle['Total'][3]:g} W is not below the bitstream's {total:g} W")
    return shares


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
