"""Figures of the flow bench: violations and slack of the sequencer's routed block, from the flow's reports."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "build" / "flow"
REPORTS = FLOW / "reports" / "sky130hd" / "wimn_seq" / "base"
RESULTS = FLOW / "results" / "sky130hd" / "wimn_seq" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DRV_SECTIONS = {
    "max_slew_violation_count": "max slew violation count",
    "max_cap_violation_count": "max cap violation count",
    "max_fanout_violation_count": "max fanout violation count",
}
DERATE = {"early": 0.95, "late": 1.05}
NO_PATH_NS = 1e6            # OpenSTA gives a huge slack where no path is timed


class ReportError(RuntimeError):
    """A flow report that is missing or can't be read."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no report {path}")
    return path.read_text()


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"unreadable {what} '{text}'") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is {text}")
    return value


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"unreadable {what} '{text}'")
    return int(text)


# ROUTING DRC
# The detailed router writes one block per marker: a "violation type:" line, then
# indented "srcs:" and "bbox" lines. An empty file means no marker.

def route_markers(text):
    markers = 0
    for line_number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            markers += 1
        elif markers and line[0].isspace() and line.split()[0] in ("srcs:", "bbox"):
            continue
        else:
            raise ReportError(f"5_route_drc.rpt line {line_number} is not part of a marker: '{line.strip()}'")
    return markers


# FINAL TIMING REPORT

def sections(text):
    """Bodies of the final report's sections, by title without the stage name."""
    lines = text.splitlines()
    found = {}
    for index, line in enumerate(lines):
        if not re.fullmatch(r"=+", line.strip()) or index + 2 >= len(lines):
            continue
        title = lines[index + 1].strip()
        if not re.fullmatch(r"-+", lines[index + 2].strip()):
            raise ReportError(f"section '{title}' has no rule under its title")
        body = []
        for following in lines[index + 3:]:
            if re.fullmatch(r"=+", following.strip()):
                break
            body.append(following)
        name = title.split(" ", 1)[1] if " " in title else title
        found.setdefault(name, []).append("\n".join(body).strip())
    return found


def drv_violations(text):
    """Max slew, capacitance and fanout violations at the end of the flow."""
    found = sections(text)
    total = 0
    for name, label in DRV_SECTIONS.items():
        if len(found.get(name, [])) != 1:
            raise ReportError(f"6_finish.rpt has {len(found.get(name, []))} sections '{name}' where one is expected")
        body = found[name][0]
        match = re.fullmatch(rf"{label} (\S+)", body)
        if match is None:
            raise ReportError(f"unreadable section '{name}': '{body}'")
        total += count(match.group(1), name)
    return total


# SLACK AT EACH CORNER
# syn/flow/final.tcl writes "CORNER setup|hold SLACK" lines and "antenna_nets N".

def corner_report(text):
    slack = {}
    antenna = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) == 3 and words[0] in CORNERS and words[1] in CHECKS:
            key = (words[0], words[1])
            if key in slack:
                raise ReportError(f"{words[0]} {words[1]} slack appears twice")
            slack[key] = number(words[2], f"{words[0]} {words[1]} slack")
            if abs(slack[key]) >= NO_PATH_NS:
                raise ReportError(f"no {words[1]} path is timed at the {words[0]} corner")
        elif len(words) == 2 and words[0] == "antenna_nets":
            if antenna is not None:
                raise ReportError("antenna_nets appears twice")
            antenna = count(words[1], "antenna_nets")
        else:
            raise ReportError(f"unreadable line in 6_corner_slack.rpt: '{line.strip()}'")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise ReportError(f"6_corner_slack.rpt has no slack for {', '.join(missing)}")
    if antenna is None:
        raise ReportError("6_corner_slack.rpt has no antenna_nets line")
    return slack, antenna


def check_derate(text):
    """The flow's final constraints keep the 5 % derate on both edges."""
    for edge, bound in DERATE.items():
        values = re.findall(rf"^\s*set_timing_derate\s+-{edge}\s+(\S+)\s*$", text, flags=re.M)
        if len(values) != 1:
            raise ReportError(f"6_final.sdc has {len(values)} 'set_timing_derate -{edge}' lines where one is expected")
        value = number(values[0], f"{edge} derate")
        if (edge == "early" and value > bound) or (edge == "late" and value < bound):
            raise ReportError(f"{edge} derate {value} is weaker than {bound}")


# FIGURES
# violations counts the router's DRC markers, the nets that fail the antenna check
# on the final layout, and the max slew, capacitance and fanout violations of the
# final timing report. Setup and hold are judged by slack alone.

def figures(reports=None, results=None):
    reports, results = Path(reports or REPORTS), Path(results or RESULTS)
    markers = route_markers(read(reports / "5_route_drc.rpt"))
    drv = drv_violations(read(reports / "6_finish.rpt"))
    slack, antenna = corner_report(read(reports / "6_corner_slack.rpt"))
    check_derate(read(results / "6_final.sdc"))

    values = {
        "violations": markers + antenna + drv,
        "worst_slack_ns": min(slack.values()),
        "route_drc_markers": markers,
        "antenna_nets": antenna,
        "drv_violations": drv,
    }
    for (corner, check), value in slack.items():
        values[f"{corner}_{check}_slack_ns"] = value
    return values


def main():
    try:
        values = figures()
    except (ReportError, OSError) as error:
        print(f"Error: flow bench: {error} (the reports come from 'make flow')")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
