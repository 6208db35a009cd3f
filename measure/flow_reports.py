import math
import re
import sys

from measure import cli

CORNERS = ("slow", "fast")
TIMING_NAMES = ("setup_slack_ns", "hold_slack_ns", "late_derate_pct", "early_derate_pct")
FLOW_FOLDER = "ihp-sg13g2/trim_sar/base"
DRC_REPORT = f"reports/{FLOW_FOLDER}/5_route_drc.rpt"
ROUTE_LOG = f"logs/{FLOW_FOLDER}/5_2_route.log"

# The timer keeps delays in single precision, so a 5% derate reads back as 4.99999%.
DERATE_DECIMALS = 2

TIMING_LINE = re.compile(r"(\w+) = (\S+)")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowReportError(ValueError):
    pass


# TIMING FIGURES

def read_timing(path):
    """The figures that timing.tcl wrote for one corner."""
    if not path.is_file():
        raise FlowReportError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = TIMING_LINE.fullmatch(line.strip())
        if not match:
            raise FlowReportError(f"{path}:{number}: not a 'name = value' line")
        name, text = match.groups()
        if name not in TIMING_NAMES:
            raise FlowReportError(f"{path}:{number}: unknown figure {name}")
        if name in values:
            raise FlowReportError(f"{path}:{number}: {name} given twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowReportError(f"{path}:{number}: {name} is not a number") from None
        if not math.isfinite(value):
            raise FlowReportError(f"{path}:{number}: {name} is not finite")
        values[name] = value
    missing = [name for name in TIMING_NAMES if name not in values]
    if missing:
        raise FlowReportError(f"{path}: no {', '.join(missing)}")
    return values


def derate_pct(corners):
    """The smallest derate, early or late, in force at any corner."""
    smallest = min(min(values["late_derate_pct"], values["early_derate_pct"]) for values in corners)
    return round(smallest, DERATE_DECIMALS)


# ROUTE VIOLATIONS

def count_drc_report(path):
    """Violations listed in the detailed router's DRC report; an empty report lists none."""
    if not path.is_file():
        raise FlowReportError(f"{path}: no such file")
    count = 0
    has_box = True
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if not has_box:
                raise FlowReportError(f"{path}:{number}: the violation above has no bbox")
            count += 1
            has_box = False
        elif line[0].isspace() and count:
            has_box = has_box or line.strip().startswith("bbox =")
        else:
            raise FlowReportError(f"{path}:{number}: not part of a violation")
    if not has_box:
        raise FlowReportError(f"{path}: the last violation has no bbox")
    return count


def final_route_count(path):
    """Violations that the detailed router counted in its last iteration."""
    if not path.is_file():
        raise FlowReportError(f"{path}: no such file")
    text = path.read_text()
    if ROUTE_DONE not in text:
        raise FlowReportError(f"{path}: detailed routing did not complete")
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise FlowReportError(f"{path}: no violation count")
    return int(counts[-1])


def route_violations(directory):
    listed = count_drc_report(directory / DRC_REPORT)
    counted = final_route_count(directory / ROUTE_LOG)
    if listed != counted:
        raise FlowReportError(
            f"the DRC report lists {listed} violations and the router's log counts {counted}")
    return listed


# FIGURES

def figures(directory):
    timing = {corner: read_timing(directory / f"timing_{corner}.txt") for corner in CORNERS}
    values = {}
    for corner in CORNERS:
        values[f"setup_slack_{corner}_ns"] = timing[corner]["setup_slack_ns"]
        values[f"hold_slack_{corner}_ns"] = timing[corner]["hold_slack_ns"]
    values["derate_pct"] = derate_pct(timing.values())
    values["route_violations"] = route_violations(directory)
    return values


if __name__ == "__main__":
    sys.exit(cli.main(figures))
