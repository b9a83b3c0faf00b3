#!/usr/bin/env python3
# ==============================================================================
# figures.py    flow figures from the route log and STA reports
# ==============================================================================

import re
import sys
from pathlib import Path

ROUTE_LOG    = "logs/ihp-sg13g2/sahbal_cal/base/5_2_route.log"
SLOW_REPORT  = "sta/slow.rpt"
FAST_REPORT  = "sta/fast.rpt"
POWER_REPORT = "sta/typ_power_calibration.rpt"
AFTER_DONE_REPORT = "sta/typ_power_after_done.rpt"


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------

def route_violations(text):
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.", text)
    if not counts:
        raise ReportError("route log: no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in text.split("DRT-0199")[-1]:
        raise ReportError("route log: detailed routing did not complete")
    try:
        return int(counts[-1])
    except ValueError:
        raise ReportError(f"route log: unreadable violation count '{counts[-1]}'")


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
# OpenSTA prints each path's type, then its slack near the end of the path.

def worst_slack(text):
    worst = {}
    kind = None
    for line in text.splitlines():
        header = re.match(r"\s*Path Type:\s*(\S+)", line)
        if header:
            kind = header.group(1)
            if kind not in ("max", "min"):
                raise ReportError(f"timing report: unknown path type '{kind}'")
            continue
        if "slack (" not in line:
            continue
        slack = re.match(r"\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", line)
        if not slack or kind is None:
            raise ReportError(f"timing report: unreadable slack line '{line.strip()}'")
        value = float(slack.group(1))
        if (value < 0) != (slack.group(2) == "VIOLATED"):
            raise ReportError(f"timing report: slack and verdict disagree in '{line.strip()}'")
        worst[kind] = min(value, worst.get(kind, value))
        kind = None
    for kind in ("max", "min"):
        if kind not in worst:
            raise ReportError(f"timing report: no {kind} path")
    return min(worst.values())


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

# A pin that the activity run left unannotated would take OpenSTA's default
# activity, which overstates the power many times over.

def total_power_uw(text):
    unannotated = re.findall(r"^\s*unannotated\s+(\d+)\s*$", text, re.MULTILINE)
    if len(unannotated) != 1:
        raise ReportError("power report: no activity annotation")
    if int(unannotated[0]) != 0:
        raise ReportError(f"power report: {unannotated[0]} pins without simulated activity")
    totals = [line for line in text.splitlines() if re.match(r"\s*Total\s", line)]
    if len(totals) != 1:
        raise ReportError(f"power report: {len(totals)} total lines, expected one")
    fields = totals[0].split()
    try:
        watts = float(fields[4])
    except (IndexError, ValueError):
        raise ReportError(f"power report: unreadable total '{totals[0].strip()}'")
    return watts * 1e6


def main(arguments):
    if len(arguments) != 1:
        print("usage: figures.py WORK_DIR", file=sys.stderr)
        return 2
    work = Path(arguments[0])
    try:
        figures = {
            "violations":    route_violations(read(work / ROUTE_LOG)),
            "slack_slow_ns": worst_slack(read(work / SLOW_REPORT)),
            "slack_fast_ns": worst_slack(read(work / FAST_REPORT)),
            "power_uw":      total_power_uw(read(work / POWER_REPORT)),
            "power_after_done_uw": total_power_uw(read(work / AFTER_DONE_REPORT)),
        }
    except ReportError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
