# ============================================================================
# droq/dac_flow.py : figures of the code register's routed layout
# ============================================================================

import math
import os
import re
import sys

STAGE = os.path.join("sky130hd", "dac_code", "base")

CORNER_LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_",
    "fast": "sky130_fd_sc_hd__ff_",
}

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
DRC_ENTRY = re.compile(r"^violation type:")
LIBERTY_LINE = re.compile(r"^liberty (\S+)\s*$")
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
SETUP_WARNING = re.compile(r"^Warning: There (is|are) \d+ ")


class FlowReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from error


def last_count(pattern, text, what):
    counts = [int(match.group(1)) for line in text.splitlines()
              if (match := pattern.search(line))]
    if not counts:
        raise FlowReportError(f"no {what} count in the detailed route log")
    return counts[-1]


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def route_violations(route_log, drc_report):
    """Detailed-route violations after the last iteration plus antenna nets."""
    routed = last_count(ROUTE_COUNT, route_log, "detailed-route violation")
    antenna = last_count(ANTENNA_COUNT, route_log, "antenna net violation")

    # The report lists the same violations one by one, so a disagreement
    # means the log and the report come from different runs.
    listed = sum(1 for line in drc_report.splitlines() if DRC_ENTRY.match(line))
    if listed != routed:
        raise FlowReportError(f"the route log counts {routed} violations "
                              f"and the DRC report lists {listed}")
    return routed + antenna


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def corner_slack(text, corner):
    """Worst of setup and hold slack, in ns, from one corner's timing log."""
    prefix = CORNER_LIBERTY[corner]
    libraries = []
    slacks = {}
    for line in text.splitlines():
        if SETUP_WARNING.match(line):
            raise FlowReportError(f"the {corner} corner is not fully constrained: {line.strip()}")
        if match := LIBERTY_LINE.match(line):
            libraries.append(match.group(1))
        elif match := SLACK_LINE.match(line):
            kind, value = match.groups()
            if kind in slacks:
                raise FlowReportError(f"two {kind} slacks at the {corner} corner")
            try:
                slacks[kind] = float(value)
            except ValueError as error:
                raise FlowReportError(f"unreadable {kind} slack {value!r} "
                                      f"at the {corner} corner") from error

    if len(libraries) != 1 or not libraries[0].startswith(prefix):
        raise FlowReportError(f"the {corner} corner loaded {libraries or 'no Liberty'}, "
                              f"expected one {prefix}* library")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowReportError(f"no {kind} slack at the {corner} corner")
        # OpenSTA prints INF where no path was timed
        if not math.isfinite(slacks[kind]):
            raise FlowReportError(f"no timed {kind} path at the {corner} corner")
    return min(slacks["max"], slacks["min"])


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def figures(folder):
    route_log = read_text(os.path.join(folder, "logs", STAGE, "5_2_route.log"))
    drc_report = read_text(os.path.join(folder, "reports", STAGE, "5_route_drc.rpt"))
    result = {"route_violations": route_violations(route_log, drc_report)}
    for corner in CORNER_LIBERTY:
        log = read_text(os.path.join(folder, f"slack_{corner}.log"))
        result[f"slack_{corner}_ns"] = corner_slack(log, corner)
    return result


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m droq.dac_flow FOLDER", file=sys.stderr)
        return 2
    try:
        result = figures(arguments[0])
    except FlowReportError as error:
        print(f"flow report failed: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {result['route_violations']}")
    print(f"slack_slow_ns = {result['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {result['slack_fast_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
