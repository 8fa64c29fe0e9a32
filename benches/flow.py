# ----------------------------------------------------------------------------
# flow.py    route and slack figures of the lcvco_search flow
# ----------------------------------------------------------------------------
import json
import math
import pathlib
import re
import sys

CORNERS = ("ss_100C_1v60", "ss_n40C_1v60", "ff_n40C_1v95")
STAGE   = "sky130hd/lcvco_search/base"

SLACK     = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def corner_slacks(text, corner):
    """Worst setup and hold slack in ns from one corner's timing report."""
    lines = [line.strip() for line in text.splitlines()]
    if f"corner {corner}" not in lines:
        raise FlowError(f"{corner}: the report is not of this corner")

    try:
        begin = lines.index("check_setup begin")
        end = lines.index("check_setup end")
    except ValueError:
        raise FlowError(f"{corner}: no check_setup section")
    findings = [line for line in lines[begin + 1:end] if line]
    if end < begin or findings:
        raise FlowError(f"{corner}: check_setup reports '{findings[0] if findings else 'out of order'}'")

    slacks = {}
    for kind, value in SLACK.findall(text):
        if kind in slacks:
            raise FlowError(f"{corner}: worst slack {kind} is given twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{corner}: worst slack {kind} is not a number: {value}")
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"{corner}: worst slack {kind} is {value}, so no path was timed")
        slacks[kind] = number
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"{corner}: no worst slack {kind}")
    return slacks["max"], slacks["min"]


def route_violations(metrics_text, drc_text):
    """Detailed-route DRC errors plus nets that still break the antenna rule.

    The DRC count in the route metrics must agree with the violations listed in
    the router's own report, so a stale or cut report fails.
    """
    try:
        metrics = json.loads(metrics_text)
    except ValueError as error:
        raise FlowError(f"route metrics are not JSON: {error}")
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a table")

    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if type(value) is not int or value < 0:
            raise FlowError(f"route metrics: {key} is {value!r}")
        counts.append(value)

    listed = len(VIOLATION.findall(drc_text))
    if listed != counts[0]:
        raise FlowError(f"the DRC report lists {listed} violations, the metrics {counts[0]}")
    return sum(counts)


def worst(values):
    """The least of the corners' slacks."""
    values = list(values)
    if not values:
        raise FlowError("no corner to judge")
    return min(values)


# ----------------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------------

def summarize(reports, metrics_text, drc_text):
    """The three figures from the corner reports (corner to text) and the route files."""
    missing = [corner for corner in CORNERS if corner not in reports]
    if missing:
        raise FlowError(f"no timing report of {', '.join(missing)}")
    slacks = [corner_slacks(reports[corner], corner) for corner in CORNERS]
    return {
        "route_violations": route_violations(metrics_text, drc_text),
        "setup_slack_ns":   worst(setup for setup, _ in slacks),
        "hold_slack_ns":    worst(hold for _, hold in slacks),
    }


def read(path):
    try:
        return pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}")


def figures(folder):
    """The three figures of the flow run in folder (build/flow)."""
    folder = pathlib.Path(folder)
    reports = {corner: read(folder / "timing" / f"{corner}.rpt") for corner in CORNERS}
    metrics = read(folder / "logs" / STAGE / "5_2_route.json")
    drc = read(folder / "reports" / STAGE / "5_route_drc.rpt")
    return summarize(reports, metrics, drc)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/flow"
    try:
        result = figures(folder)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    main()
