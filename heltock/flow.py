import json
import math
import sys
from pathlib import Path

from heltock.waves import MeasureError

CORNERS = ("slow", "fast")

# The violation count adds the detailed router's DRC markers, the nets that
# still break the antenna rule after repair, and the pins over Liberty's max
# slew, capacitance or fanout at either corner.
SLACKS = ("setup_slack_ns", "hold_slack_ns")
ELECTRICAL = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")
ROUTE = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINAL = {"setup_slack_ns": "finish__timing__setup__ws", "hold_slack_ns": "finish__timing__hold__ws"}
AGREEMENT_NS = 0.001

# A corner that times no path reports an infinite slack, printed as about 1e39 ns.
LARGEST_SLACK_NS = 1000.0


# READERS
def count(text, where):
    try:
        value = int(text)
    except ValueError as error:
        raise MeasureError(f"{where}: {text!r} is not a count") from error
    if value < 0:
        raise MeasureError(f"{where}: negative count {value}")
    return value


def slack(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasureError(f"{where}: {text!r} is not a slack") from error
    if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
        raise MeasureError(f"{where}: slack {text} ns means no path was timed")
    return value


def read_corner_figures(path):
    """Slack of each corner and the electrical violation counts, as report_figures.tcl writes them."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    slacks, counts = {}, {}
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        fields = line.split()
        if not fields:
            continue
        if len(fields) == 3 and fields[0] in CORNERS and fields[1] in SLACKS:
            corner, name, value = fields
            if name in slacks.setdefault(corner, {}):
                raise MeasureError(f"{where}: second {name} for corner {corner}")
            slacks[corner][name] = slack(value, where)
        elif len(fields) == 2 and fields[0] in ELECTRICAL:
            if fields[0] in counts:
                raise MeasureError(f"{where}: second {fields[0]}")
            counts[fields[0]] = count(fields[1], where)
        else:
            raise MeasureError(f"{where}: unread line {line!r}")
    for corner in CORNERS:
        for name in SLACKS:
            if name not in slacks.get(corner, {}):
                raise MeasureError(f"{path} lacks {name} at corner {corner}")
    for name in ELECTRICAL:
        if name not in counts:
            raise MeasureError(f"{path} lacks {name}")
    return slacks, counts


def read_metrics(path, names):
    try:
        metrics = json.loads(Path(path).read_text())
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise MeasureError(f"{path} holds no metrics table")
    missing = [name for name in names if name not in metrics]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return {name: metrics[name] for name in names}


# FIGURES
def measure(corner_figures, route_metrics, final_metrics):
    """Worst slack over the corners and the violation count of the routed block.

    The worst slack must agree with the flow's own all-corner figure, so a
    corner that the report left out cannot pass unseen.
    """
    slacks, counts = read_corner_figures(corner_figures)
    figures = {name: min(slacks[corner][name] for corner in CORNERS) for name in SLACKS}

    final = read_metrics(final_metrics, FINAL.values())
    for name, key in FINAL.items():
        flow_value = slack(str(final[key]), f"{final_metrics} {key}")
        if abs(flow_value - figures[name]) > AGREEMENT_NS:
            raise MeasureError(f"worst {name} {figures[name]:.4f} over the corners disagrees "
                               f"with the flow's {key} {flow_value:.4f}")

    route = read_metrics(route_metrics, ROUTE)
    route_counts = {key: count(str(value), f"{route_metrics} {key}") for key, value in route.items()}
    figures["violations"] = sum(route_counts.values()) + sum(counts.values())
    return figures, slacks


def run_folder(work):
    work = Path(work)
    place = Path("sky130hd") / "heltock_dsp" / "base"
    return measure(work / "reports" / place / "6_corner_figures.txt",
                   work / "logs" / place / "5_2_route.json",
                   work / "logs" / place / "6_report.json")


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m heltock.flow WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        figures, slacks = run_folder(argv[0])
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        print(f"{corner} corner: setup {slacks[corner]['setup_slack_ns']:.4f} ns, "
              f"hold {slacks[corner]['hold_slack_ns']:.4f} ns")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
