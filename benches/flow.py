#!/usr/bin/env python3
# ==============================================================================
# flow.py    Logic through the OpenROAD flow, routed figures
# ==============================================================================

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "pll_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")

# Power is read at the fast corner (1.32 V, -40 C), the highest switching
# power of the two, with the flow's default activity at 125 MHz.
POWER_CORNER = "fast"

# Rows of report_cell_usage left out of the logic's figures
PHYSICAL = ("Fill cell", "Tap cell", "Antenna cell", "Endcap cell", "Tie cell")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Report parsers
# ------------------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def corner_slacks(text):
    """Worst setup and hold slack (ns) of each corner from 6_corner_slack.rpt.

    The report holds one 'corner NAME setup|hold' heading per table, each
    followed by OpenSTA's slack_only table of path groups.
    """
    tables = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or set(line) == {"-"} or re.fullmatch(r"Group\s+Slack", line):
            continue
        heading = re.fullmatch(r"corner (\w+) (setup|hold)", line)
        if heading:
            current = (heading.group(1), heading.group(2))
            if current in tables:
                raise FlowError(f"line {number}: corner {current[0]} {current[1]} is given twice")
            tables[current] = []
            continue
        row = re.fullmatch(rf"(.+?)\s+({NUMBER})", line)
        if current is None or not row:
            raise FlowError(f"line {number}: unparsed slack line {line!r}")
        tables[current].append(float(row.group(2)))

    slacks = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            values = tables.get((corner, check))
            if not values:
                raise FlowError(f"no {check} slack at the {corner} corner")
            slacks[f"{check}_slack_{corner}_ns"] = min(values)
    return slacks


def derate_pct(sdc):
    """Least on-chip variation derate (%) over cells and nets, early and late.

    set_timing_derate without -cell_delay or -net_delay covers both.
    """
    found = {(kind, side): [] for kind in ("cell", "net") for side in ("early", "late")}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        sides = [side for side in ("early", "late") if f"-{side}" in words]
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in words] or ["cell", "net"]
        values = [word for word in words[1:] if re.fullmatch(NUMBER, word)]
        if len(sides) != 1 or len(values) != 1:
            raise FlowError(f"unparsed derate line {line.strip()!r}")
        for kind in kinds:
            found[(kind, sides[0])].append(float(values[0]))

    margins = []
    for (kind, side), factors in found.items():
        if not factors:
            raise FlowError(f"no {side} derate on {kind} delays in the flow's SDC")
        margins += [100 * (1 - factor) if side == "early" else 100 * (factor - 1) for factor in factors]
    return min(margins)


def route_violations(drc_text, metrics):
    """Detailed-route DRC violations, the DRC report and the metric agreeing."""
    counted = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if drc_text.strip() and counted == 0:
        raise FlowError("the detailed-route DRC report holds no violation entry")
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, (int, float)):
        raise FlowError("detailedroute__route__drc_errors is missing from the route metrics")
    if int(value) != counted:
        raise FlowError(f"the route metrics give {value} violations and the DRC report {counted}")
    return counted


def power_mw(text, corner):
    """Total power (mW) of report_power under 'Corner: NAME' in 6_finish.rpt."""
    heading = list(re.finditer(r"^\w+ report_power\s*$", text, re.MULTILINE))
    if not heading:
        raise FlowError("no report_power section in the final report")
    section = text[heading[-1].end():]
    start = re.search(rf"^Corner: {re.escape(corner)}\s*$", section, re.MULTILINE)
    if not start:
        raise FlowError(f"no power report for the {corner} corner")
    section = section[start.end():]
    following = re.search(r"^(Corner: |=====)", section, re.MULTILINE)
    if following:
        section = section[:following.start()]
    total = re.search(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%",
                      section, re.MULTILINE)
    if not total:
        raise FlowError(f"no Total line in the {corner} power report")
    internal, switching, leakage, watts = (float(value) for value in total.groups())
    if abs(internal + switching + leakage - watts) > 0.02 * abs(watts) + 1e-9:
        raise FlowError(f"the {corner} power report's parts do not add up to its total")
    return 1e3 * watts


def cell_usage(text):
    """Logic cells and their area (um2), from the last report_cell_usage."""
    starts = [match.end() for match in re.finditer(r"^Cell type report:.*$", text, re.MULTILINE)]
    if not starts:
        raise FlowError("no cell type report in the final report log")
    rows = {}
    for line in text[starts[-1]:].splitlines()[1:]:
        row = re.fullmatch(rf"\s+([A-Za-z][\w /-]*?)\s+(\d+)\s+({NUMBER})\s*", line)
        if not row:
            break
        rows[row.group(1)] = (int(row.group(2)), float(row.group(3)))
    if "Total" not in rows:
        raise FlowError("the cell type report has no Total line")
    listed = [value for name, value in rows.items() if name != "Total"]
    total_cells, total_area = rows["Total"]
    if sum(cells for cells, _ in listed) != total_cells:
        raise FlowError("the cell type report's rows do not add up to its total")
    cells = total_cells - sum(rows[name][0] for name in PHYSICAL if name in rows)
    area = total_area - sum(rows[name][1] for name in PHYSICAL if name in rows)
    if cells <= 0 or area <= 0:
        raise FlowError("the cell type report holds no logic")
    return cells, area


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"garbled metrics {path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"garbled metrics {path}")
    return metrics


def figures(work):
    """Every figure of the bench from the flow's folders under work."""
    work = Path(work)
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"

    values = {"route_violations": route_violations(read_text(reports / "5_route_drc.rpt"),
                                                   read_metrics(logs / "5_2_route.json"))}
    values.update(corner_slacks(read_text(reports / "6_corner_slack.rpt")))
    values["derate_pct"] = derate_pct(read_text(results / "6_final.sdc"))
    cells, area = cell_usage(read_text(logs / "6_report.log"))
    values["logic_area_um2"] = area
    values["logic_cells"] = cells
    values["logic_power_mw"] = power_mw(read_text(reports / "6_finish.rpt"), POWER_CORNER)
    return values


# ------------------------------------------------------------------------------
# Flow run
# ------------------------------------------------------------------------------

def run_flow(work):
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    with open(log, "w") as handle:
        done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                              stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"the flow exited with {done.returncode} (see {log}):\n" + "\n".join(tail))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    try:
        run_flow(work)
        values = figures(work)
    except (FlowError, OSError) as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1

    usage = os.times()
    print(f"flow.py: {(usage.children_user + usage.children_system) / 60:.1f} CPU-minutes in the flow",
          file=sys.stderr)
    print(f"route_violations = {values['route_violations']}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            print(f"{check}_slack_{corner}_ns = {values[f'{check}_slack_{corner}_ns']:.4f}")
    print(f"derate_pct = {values['derate_pct']:.2f}")
    print(f"logic_area_um2 = {values['logic_area_um2']:.1f}")
    print(f"logic_cells = {values['logic_cells']}")
    print(f"logic_power_mw = {values['logic_power_mw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
