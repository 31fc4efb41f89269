import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
BOUNDARIES = ("hw_next", "rd")
DERATE_TYPES = ("cell_delay", "net_delay")
DERATE_FLAGS = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-clock", "-data", "-rise", "-fall"}

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
CORNER_LINE = re.compile(r"^corner (\S+)$")
FILE_LINE = re.compile(r"^(liberty|spef) (\S+)$")
UNIT_LINE = re.compile(r"^ (time|capacitance|resistance|voltage|current|power|distance) (\S+)$")
SLACK_LINE = re.compile(rf"^worst slack (max|min) {NUMBER}$")
TNS_LINE = re.compile(rf"^tns (max|min) {NUMBER}$")
AREA_LINE = re.compile(rf"^Design area {NUMBER} um\^2 {NUMBER}% utilization\.$")
USAGE_HEAD = re.compile(r"^Cell type report:\s+Count\s+Area$")
USAGE_LINE = re.compile(rf"^  (\S.*?)\s+(\d+)\s+{NUMBER}$")
DERATE_LINE = re.compile(r"^derate (set_timing_derate .*)$")
BOUNDARY_LINE = re.compile(rf"^boundary (\S+) (max|min) {NUMBER}$")
WARNING_LINE = re.compile(r"^Warning: There (?:is|are) (\d+) (.+)\.$")
LISTED_LINE = re.compile(r"^  \S+$")
VIOLATION_LINE = re.compile(r"^violation type: \S")
ROUTER_COUNT_LINE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$")
PHYSICAL_ROWS = ("Fill cell", "Tap cell")


class FlowReportError(ValueError):
    pass


# TIMING REPORT
def _number(text, what):
    value = float(text)
    if not math.isfinite(value):
        raise FlowReportError(f"{what} is {text}")
    return value


def parse_timing(text):
    """Figures of one corner's timing report, written by flow/report.tcl.

    Every line must belong to a known section, and the report must end with its closing line,
    so a report that the session left half written or that a tool changed fails here.
    """
    lines = text.splitlines()
    if not lines or lines[-1] != "end of report":
        raise FlowReportError("the timing report does not end with its closing line")
    result = {"liberty": [], "units": {}, "slack": {}, "tns": {}, "usage": {}, "derates": [],
              "warnings": {}, "boundaries": {}}
    section = "head"
    listing = False
    for number, line in enumerate(lines[:-1], start=1):
        if section == "checks":
            match = WARNING_LINE.match(line)
            if match:
                result["warnings"][match.group(2)] = int(match.group(1))
                listing = True
                continue
            if listing and LISTED_LINE.match(line):
                continue
            if not line.strip():
                continue
            raise FlowReportError(f"line {number} of the timing checks is not understood: {line!r}")

        if section == "usage":
            match = USAGE_LINE.match(line)
            if match:
                result["usage"][match.group(1)] = (int(match.group(2)), _number(match.group(3), "cell area"))
                continue
            section = "body"

        match = CORNER_LINE.match(line)
        if match and number == 1:
            result["corner"] = match.group(1)
            continue
        match = FILE_LINE.match(line)
        if match:
            if match.group(1) == "liberty":
                result["liberty"].append(match.group(2))
            else:
                result["spef"] = match.group(2)
            continue
        match = UNIT_LINE.match(line)
        if match:
            result["units"][match.group(1)] = match.group(2)
            continue
        match = SLACK_LINE.match(line)
        if match:
            if match.group(1) in result["slack"]:
                raise FlowReportError(f"the timing report gives the worst {match.group(1)} slack twice")
            result["slack"][match.group(1)] = _number(match.group(2), "worst slack")
            continue
        match = TNS_LINE.match(line)
        if match:
            result["tns"][match.group(1)] = _number(match.group(2), "total negative slack")
            continue
        match = AREA_LINE.match(line)
        if match:
            result["area_um2"] = _number(match.group(1), "design area")
            result["utilization_pct"] = _number(match.group(2), "utilization")
            continue
        if USAGE_HEAD.match(line):
            section = "usage"
            continue
        match = DERATE_LINE.match(line)
        if match:
            result["derates"].append(match.group(1))
            continue
        match = BOUNDARY_LINE.match(line)
        if match:
            key = (match.group(1), match.group(2))
            if key in result["boundaries"]:
                raise FlowReportError(f"the timing report gives the {' '.join(key)} boundary slack twice")
            result["boundaries"][key] = _number(match.group(3), "boundary slack")
            continue
        if line == "check_setup":
            section = "checks"
            continue
        raise FlowReportError(f"line {number} of the timing report is not understood: {line!r}")

    for key, what in [("corner", "its corner"), ("spef", "its parasitics"), ("area_um2", "the design area")]:
        if key not in result:
            raise FlowReportError(f"the timing report does not give {what}")
    if section != "checks":
        raise FlowReportError("the timing report has no timing checks")
    if not result["liberty"]:
        raise FlowReportError("the timing report names no Liberty file")
    if set(result["slack"]) != {"max", "min"}:
        raise FlowReportError("the timing report lacks a worst setup or hold slack")
    if set(result["tns"]) != {"max", "min"}:
        raise FlowReportError("the timing report lacks a total negative setup or hold slack")
    if result["units"].get("time") != "1ps":
        raise FlowReportError(f"the timing report's time unit is {result['units'].get('time')}, not 1ps")
    for name in BOUNDARIES:
        for delay in ("max", "min"):
            if (name, delay) not in result["boundaries"]:
                raise FlowReportError(f"the timing report has no {delay} slack at the {name} boundary")
    for row in ("Total", "Sequential cell"):
        if row not in result["usage"]:
            raise FlowReportError(f"the timing report's cell usage has no {row} row")
    return result


def unconstrained_endpoints(timing):
    """Endpoints that check_setup found without a constraint."""
    return sum(count for what, count in timing["warnings"].items() if "unconstrained endpoint" in what)


def other_check_warnings(timing):
    """Everything else that check_setup counted: ports without delays, unclocked registers, loops."""
    return sum(count for what, count in timing["warnings"].items() if "unconstrained endpoint" not in what)


# DERATE
def derate_percent(lines):
    """Smallest early or late derate, in percent, over cell and net delays, clock and data, rise and fall.

    LINES are set_timing_derate commands as the timer wrote them back, later ones overriding
    earlier ones. A line without a type sets cell and net delays alike. An early factor counts
    as 1 - f and a late one as f - 1, and a slot that no line sets counts as 0.
    """
    factors = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            raise FlowReportError(f"not a derate command: {line!r}")
        flags = [word for word in words[1:] if word.startswith("-") and not _is_number(word)]
        values = [word for word in words[1:] if _is_number(word)]
        unknown = [word for word in words[1:] if word not in flags and word not in values]
        if unknown or len(values) != 1 or not set(flags) <= DERATE_FLAGS:
            raise FlowReportError(f"derate command not understood: {line!r}")
        factor = _number(values[0], "derate")
        if factor <= 0:
            raise FlowReportError(f"derate factor {factor} is not positive")
        timings = [kind for kind in ("early", "late") if f"-{kind}" in flags] or ["early", "late"]
        types = [kind for kind in DERATE_TYPES if f"-{kind}" in flags]
        if "-cell_check" in flags and not types:
            continue
        types = types or list(DERATE_TYPES)
        paths = [kind for kind in ("clock", "data") if f"-{kind}" in flags] or ["clock", "data"]
        edges = [kind for kind in ("rise", "fall") if f"-{kind}" in flags] or ["rise", "fall"]
        for timing in timings:
            for kind in types:
                for path in paths:
                    for edge in edges:
                        factors[(timing, kind, path, edge)] = factor
    worst = math.inf
    for timing in ("early", "late"):
        for kind in DERATE_TYPES:
            for path in ("clock", "data"):
                for edge in ("rise", "fall"):
                    factor = factors.get((timing, kind, path, edge), 1.0)
                    margin = (1.0 - factor) if timing == "early" else (factor - 1.0)
                    worst = min(worst, margin * 100.0)
    return worst


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# ROUTE
def route_violations(text):
    """Violations in the detailed router's DRC report, one 'violation type' line each."""
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if VIOLATION_LINE.match(line):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowReportError(f"line {number} of the route DRC report is not understood: {line!r}")
    return count


def route_finished(log_text):
    """True when the detailed-route log shows the router's closing summary."""
    return re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", log_text, re.MULTILINE) is not None


def router_count(log_text):
    """The last violation count that the router logged, or None when it logged none."""
    counts = [int(match.group(1)) for match in map(ROUTER_COUNT_LINE.match, log_text.splitlines()) if match]
    return counts[-1] if counts else None


# FIGURES
def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"no report at {path}")
    return path.read_text()


def figures(timings, drc_text, route_log_text):
    """Figures of the flow from the timing report of each corner and the router's report and log.

    cells counts every placed instance but fill and tap cells.
    """
    if set(timings) != set(CORNERS):
        raise FlowReportError(f"timing reports for {sorted(timings)}, not for {list(CORNERS)}")
    for corner, timing in timings.items():
        if timing["corner"] != corner:
            raise FlowReportError(f"the {corner} report was written at corner {timing['corner']}")
    if not route_finished(route_log_text):
        raise FlowReportError("the detailed-route log does not show a finished route")
    result = {}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ps"] = timings[corner]["slack"]["max"]
        result[f"hold_slack_{corner}_ps"] = timings[corner]["slack"]["min"]
    result["route_violations"] = route_violations(drc_text)
    logged = router_count(route_log_text)
    if logged is not None and logged != result["route_violations"]:
        raise FlowReportError(f"the route DRC report holds {result['route_violations']} violations "
                              f"and the router logged {logged} last")
    result["derate_pct"] = min(derate_percent(timings[corner]["derates"]) for corner in CORNERS)
    for corner in CORNERS:
        result[f"setup_tns_{corner}_ps"] = timings[corner]["tns"]["max"]
        result[f"hold_tns_{corner}_ps"] = timings[corner]["tns"]["min"]
        result[f"unconstrained_endpoints_{corner}"] = unconstrained_endpoints(timings[corner])
        result[f"check_warnings_{corner}"] = other_check_warnings(timings[corner])
        for name in BOUNDARIES:
            result[f"{name}_setup_slack_{corner}_ps"] = timings[corner]["boundaries"][(name, "max")]
            result[f"{name}_hold_slack_{corner}_ps"] = timings[corner]["boundaries"][(name, "min")]
    slow = timings["slow"]
    result["cells"] = slow["usage"]["Total"][0] - sum(slow["usage"].get(row, (0, 0.0))[0] for row in PHYSICAL_ROWS)
    result["flops"] = slow["usage"]["Sequential cell"][0]
    result["area_um2"] = slow["area_um2"]
    result["utilization_pct"] = slow["utilization_pct"]
    return result
