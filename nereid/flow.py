import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "trim_reg" / "run.sh"
STAGE = "ihp-sg13g2/trim_reg/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# metrics of the detailed router and its antenna checker that count violations
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class FlowError(RuntimeError):
    """A failed flow, or a report or metric that is missing or cannot be read."""


def corner_slacks(text):
    """Slack of every check at every corner from the flow's corner report."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) (setup|hold) (\S+)\s*", line)
        if match is None:
            raise FlowError(f"garbled corner report line: {line!r}")
        corner, check, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"garbled slack: {line!r}") from None
        if not math.isfinite(slack):
            raise FlowError(f"no finite slack: {line!r}")
        if (corner, check) in slacks:
            raise FlowError(f"{corner} {check} given twice")
        slacks[(corner, check)] = slack
    return slacks


def worst(slacks, check):
    """The smaller slack of a check over the slow and fast corners; both must be there."""
    missing = [corner for corner in CORNERS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"no {check} slack at {', '.join(missing)}")
    return min(slacks[(corner, check)] for corner in CORNERS)


def route_violations(metrics):
    """Violations left after detailed routing, from the route step's metrics."""
    total = 0
    for key in ROUTE_METRICS:
        if key not in metrics:
            raise FlowError(f"no {key} in the route metrics")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{key} is {value!r}, not a count")
        total += value
    return total


def read_json(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from None


def figures(work):
    """The trim flow's figures from a finished run in the folder work."""
    report = work / "reports" / STAGE / "6_corners.rpt"
    if not report.is_file():
        raise FlowError(f"no corner report {report}")
    slacks = corner_slacks(report.read_text())
    setup = worst(slacks, "setup")
    hold = worst(slacks, "hold")

    # The flow's own worst slacks must agree with the corner report.
    final = read_json(work / "logs" / STAGE / "6_report.json")
    for check, value in (("setup", setup), ("hold", hold)):
        key = f"finish__timing__{check}__ws"
        if not isinstance(final.get(key), (int, float)):
            raise FlowError(f"no {key} in the final metrics")
        if abs(final[key] - value) > 1e-3:
            raise FlowError(f"{key} is {final[key]}, the corner report's worst is {value}")

    violations = route_violations(read_json(work / "logs" / STAGE / "5_2_route.json"))
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("trim_flow: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    work = Path(folder).resolve() / "orfs"
    with open(Path(folder) / "flow.log", "w") as log:
        result = subprocess.run(["bash", str(SCRIPT), str(work)], stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(f"trim_flow: the flow failed (exit {result.returncode}), see flow.log", file=sys.stderr)
        return 1
    try:
        values = figures(work)
    except FlowError as error:
        print(f"trim_flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"route_violations = {values['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
