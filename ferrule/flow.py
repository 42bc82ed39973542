"""Routing violations and slack of the decoder's OpenROAD flow."""

import math
import re
import sys
from pathlib import Path

from ferrule import run_command

DESIGN = Path("sky130hd") / "ferrule_testmode" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# OpenSTA gives a check with no constrained path a slack of 1e30
LARGEST_SLACK_NS = 1e3

ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", re.M)
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", re.M)
SLACK_LINE = re.compile(r"^(\w+) (\w+)_slack_ns = (\S+)$")
STA_WARNING = re.compile(r"^(Warning|Error)\b|\[(WARNING|ERROR)\b")


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None


def drc_records(text):
    """Violations listed in a detailed router's DRC report; an empty report lists none."""
    lines = [line for line in text.splitlines() if line.strip()]
    if lines and not lines[0].startswith("violation type:"):
        raise ValueError(f"not a DRC report, it starts with '{lines[0][:60]}'")
    for line in lines:
        if not (line.startswith("violation type:") or line[0].isspace()):
            raise ValueError(f"unexpected line '{line[:60]}'")
    return sum(line.startswith("violation type:") for line in lines)


def last_count(pattern, text, what):
    counts = pattern.findall(text)
    if not counts:
        raise ValueError(f"no {what}")
    return int(counts[-1])


def violations(reports, logs):
    """DRC violations after detailed routing plus nets that break the antenna rule."""
    drc_path = reports / "5_route_drc.rpt"
    try:
        drc = drc_records(read_text(drc_path))
    except ValueError as error:
        raise ValueError(f"{drc_path}: {error}") from None

    # The report and the router's last count must agree, so a stale or cut
    # report is caught.
    log_path = logs / "5_2_route.log"
    log = read_text(log_path)
    routed = last_count(ROUTER_COUNT, log, f"violation count from the router in {log_path}")
    if routed != drc:
        raise ValueError(f"{drc_path} lists {drc} violations, but the router ended with {routed}")

    # the last check is the one after antenna repair
    antenna = last_count(ANTENNA_COUNT, log, f"antenna check in {log_path}")
    antenna_path = reports / "drt_antennas.log"
    if antenna == 0 and read_text(antenna_path).strip():
        raise ValueError(f"{antenna_path} is not empty, but the antenna check found no violation")
    return drc + antenna


def slack(text):
    """Worst setup and hold slack over the corners, from the lines that flow/sta.tcl prints."""
    found = {}
    for line in text.splitlines():
        if STA_WARNING.search(line):
            raise ValueError(f"the timer reported '{line.strip()[:80]}'")
        if "_slack_ns" not in line:
            continue
        match = SLACK_LINE.match(line.strip())
        if not match or match[1] not in CORNERS or match[2] not in CHECKS:
            raise ValueError(f"unexpected line '{line.strip()[:80]}'")
        corner, check, value = match[1], match[2], match[3]
        try:
            value = float(value)
        except ValueError:
            raise ValueError(f"{corner} {check} slack '{match[3]}' is not a number") from None
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise ValueError(f"{corner} {check} slack {match[3]} ns, so no path was timed")
        if (corner, check) in found:
            raise ValueError(f"{corner} {check} slack is printed twice")
        found[corner, check] = value

    figures = {}
    for check in CHECKS:
        missing = [corner for corner in CORNERS if (corner, check) not in found]
        if missing:
            raise ValueError(f"no {check} slack at {', '.join(missing)}")
        figures[f"{check}_slack_ns"] = min(found[corner, check] for corner in CORNERS)
    return figures


def measure(work):
    work = Path(work)
    figures = {"violations": violations(work / "reports" / DESIGN, work / "logs" / DESIGN)}
    sta_path = work / "sta.log"
    sta_log = read_text(sta_path)
    try:
        figures.update(slack(sta_log))
    except ValueError as error:
        raise ValueError(f"{sta_path}: {error}") from None
    return figures


def main(arguments):
    return run_command("ferrule.flow", "FLOW_WORK", measure, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
