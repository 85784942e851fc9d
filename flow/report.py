# ---------------------------------------------------------------------------
# report.py  figures of the sequencer's OpenROAD flow
# ---------------------------------------------------------------------------
"""Reads the flow's reports and prints slack, violations and leakage."""

import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class ReportError(Exception):
    """A report is missing, garbled or disagrees with another."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: not finite: {text!r}")
    return value


# ---- slack --------------------------------------------------------------------

CORNER_LINE = re.compile(r"^(\S+) (setup|hold) (\S+) (\S+)$")


def corner_slacks(path, corners):
    """Worst setup and hold slack (ns) at each corner of 6_corners.rpt."""
    slacks = {}
    for number_, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise ReportError(f"{path}:{number_}: unparsed line {line!r}")
        corner, check, value, _ = match.groups()
        if corner not in corners:
            raise ReportError(f"{path}:{number_}: unknown corner {corner}")
        value = number(value, f"{path}:{number_}")
        key = (corner, check)
        slacks[key] = min(value, slacks.get(key, math.inf))
    for corner in corners:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise ReportError(f"{path}: no {check} slack at corner {corner}")
    return slacks


def metric(metrics, key, path):
    if key not in metrics:
        raise ReportError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: {key} is not a number: {value!r}")
    return number(str(value), f"{path}: {key}")


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def worst_slacks(slacks, metrics, metrics_path, tolerance=0.01):
    """Worst setup and hold slack over the corners, checked against the
    flow's own worst figures (finish__timing__setup__ws, __hold__ws)."""
    worst = {}
    for check in ("setup", "hold"):
        worst[check] = min(v for (_, c), v in slacks.items() if c == check)
        flow = metric(metrics, f"finish__timing__{check}__ws", metrics_path)
        if abs(flow - worst[check]) > tolerance:
            raise ReportError(
                f"{check} slack: corners give {worst[check]:.4f} ns, "
                f"the flow's metrics {flow:.4f} ns")
    return worst["setup"], worst["hold"]


# ---- violations ---------------------------------------------------------------

DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
DRC_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


def routing_drc(report_path, log_path):
    """Detailed-routing violations: entries of the router's DRC report,
    which must equal the last count in the routing log."""
    entries = len(DRC_ENTRY.findall(read_text(report_path)))
    totals = DRC_TOTAL.findall(read_text(log_path))
    if not totals:
        raise ReportError(f"{log_path}: no final violation count")
    if int(totals[-1]) != entries:
        raise ReportError(
            f"{report_path} lists {entries} violations, {log_path} counts {totals[-1]}")
    return entries


def antenna_nets(log_path):
    """Nets that break the antenna rule, the routing log's last check."""
    found = ANTENNA_NETS.findall(read_text(log_path))
    if not found:
        raise ReportError(f"{log_path}: no antenna check")
    return int(found[-1])


def klayout_drc(path):
    """Markers in KLayout's DRC database of the final GDS."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not XML: {error}") from None
    if root.tag != "report-database":
        raise ReportError(f"{path}: not a KLayout report database")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None or len(categories) == 0:
        raise ReportError(f"{path}: no rule categories or no item list")
    return len(items.findall("item"))


MAGIC_BOX = re.compile(r"^bbox (-?\d+) (-?\d+) (-?\d+) (-?\d+)$")
MAGIC_TOTAL = re.compile(r"^total (\d+)$")
MAGIC_RULE = re.compile(r"^rule (\d+) (.+)$")


def magic_drc(path):
    """Markers of Magic's full DRC of a layout that is not empty; the rules'
    counts must add up to the total."""
    total = None
    area = 0
    rules = 0
    for number_, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = MAGIC_BOX.match(line)
        if match:
            left, bottom, right, top = (int(value) for value in match.groups())
            area = max(0, right - left) * max(0, top - bottom)
            continue
        match = MAGIC_TOTAL.match(line)
        if match and total is None:
            total = int(match.group(1))
            continue
        match = MAGIC_RULE.match(line)
        if match:
            rules += int(match.group(1))
            continue
        raise ReportError(f"{path}:{number_}: unparsed line {line!r}")
    if total is None:
        raise ReportError(f"{path}: no total")
    if area == 0:
        raise ReportError(f"{path}: no layout box, or an empty one")
    if rules != total:
        raise ReportError(f"{path}: rules list {rules} markers, the total is {total}")
    return total


DRV_KEYS = ("finish__timing__drv__max_slew",
            "finish__timing__drv__max_cap",
            "finish__timing__drv__max_fanout")


def electrical(metrics, path):
    """Slew, capacitance and fanout violations of the final timing."""
    counts = [metric(metrics, key, path) for key in DRV_KEYS]
    if any(count < 0 or count != int(count) for count in counts):
        raise ReportError(f"{path}: a violation count is not a whole number")
    return int(sum(counts))


# ---- leakage ------------------------------------------------------------------

CELL_OPEN = re.compile(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)')
LEAKAGE = re.compile(r"^\s*cell_leakage_power\s*:\s*([^;]+);")
POWER_UNIT = re.compile(r'^\s*leakage_power_unit\s*:\s*"?1(pW|nW|uW|mW)"?\s*;')
NOMINAL_VOLTAGE = re.compile(r"^\s*nom_voltage\s*:\s*([^;]+);")
UNIT_NW = {"pW": 1e-3, "nW": 1.0, "uW": 1e3, "mW": 1e6}
COMMENT = re.compile(r"/\*.*?\*/")


def liberty_leakage(path):
    """Each cell's cell_leakage_power in nW, and the library's voltage."""
    leakage = {}
    unit = voltage = None
    cell = None
    depth = 0
    for number_, line in enumerate(read_text(path).splitlines(), 1):
        line = COMMENT.sub("", line)
        if depth == 1:
            match = CELL_OPEN.match(line)
            if match:
                cell = match.group(1)
        if depth == 2 and cell is not None:
            match = LEAKAGE.match(line)
            if match:
                leakage[cell] = number(match.group(1).strip(), f"{path}:{number_}")
        if depth == 1:
            match = POWER_UNIT.match(line)
            if match:
                unit = match.group(1)
            match = NOMINAL_VOLTAGE.match(line)
            if match:
                voltage = number(match.group(1).strip(), f"{path}:{number_}")
        depth += line.count("{") - line.count("}")
        if depth < 0:
            raise ReportError(f"{path}:{number_}: unbalanced braces")
        if depth <= 1:
            cell = None
    if unit is None or voltage is None or not leakage:
        raise ReportError(f"{path}: no leakage unit, voltage or cell leakage")
    scale = UNIT_NW[unit]
    return {name: value * scale for name, value in leakage.items()}, voltage


INSTANCE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$\[\].]*)\s*\(")


def netlist_cells(path, module):
    """Instance count of each cell in one module of a flat netlist."""
    counts = {}
    inside = False
    for line in read_text(path).splitlines():
        if re.match(rf"^\s*module\s+{re.escape(module)}\b", line):
            inside = True
            continue
        if inside and re.match(r"^\s*endmodule\b", line):
            inside = False
            break
        if inside:
            match = INSTANCE.match(line)
            if match and match.group(1) not in ("input", "output", "inout", "wire", "assign"):
                counts[match.group(1)] = counts.get(match.group(1), 0) + 1
    if inside:
        raise ReportError(f"{path}: module {module} has no end")
    if not counts:
        raise ReportError(f"{path}: no cells in module {module}")
    return counts


def leakage_na(cells, leakage, volts):
    """Total leakage current (nA) of the cells at the library's voltage."""
    missing = sorted(name for name in cells if name not in leakage)
    if missing:
        raise ReportError(f"cells without leakage in the library: {', '.join(missing)}")
    if volts <= 0:
        raise ReportError(f"library voltage {volts} V")
    return sum(count * leakage[name] for name, count in cells.items()) / volts


# ---- command ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", required=True, help="the flow's WORK_HOME")
    parser.add_argument("--design", default="reapia_seq")
    parser.add_argument("--platform", default="sky130hd")
    parser.add_argument("--corners", default="slow fast")
    parser.add_argument("--magic-drc", required=True, help="report of flow/drc.tcl")
    parser.add_argument("--leakage-liberty", required=True,
                        help="Liberty whose cell_leakage_power is summed")
    args = parser.parse_args(argv)

    tail = Path(args.platform) / args.design / "base"
    work = Path(args.work)
    reports, logs, results = (work / "reports" / tail, work / "logs" / tail,
                              work / "results" / tail)
    corners = args.corners.split()
    try:
        metrics_path = logs / "6_report.json"
        metrics = read_metrics(metrics_path)
        slacks = corner_slacks(reports / "6_corners.rpt", corners)
        setup, hold = worst_slacks(slacks, metrics, metrics_path)
        drc = routing_drc(reports / "5_route_drc.rpt", logs / "5_2_route.log")
        antenna = antenna_nets(logs / "5_2_route.log")
        layout = klayout_drc(reports / "6_drc.lyrdb")
        magic = magic_drc(args.magic_drc)
        drv = electrical(metrics, metrics_path)
        leakage, volts = liberty_leakage(args.leakage_liberty)
        cells = netlist_cells(results / "6_final.v", args.design)
        current = leakage_na(cells, leakage, volts)
    except ReportError as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1

    for (corner, check), value in sorted(slacks.items()):
        print(f"# {check} slack at {corner}: {value:.3f} ns")
    print(f"# routing DRC {drc}, antenna nets {antenna}, KLayout DRC {layout}, "
          f"Magic DRC {magic}, slew, capacitance and fanout {drv}")
    print(f"# {sum(cells.values())} cells at {volts:g} V in {Path(args.leakage_liberty).name}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {drc + antenna + layout + magic + drv}")
    print(f"leakage_na = {current:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
