"""Flow bench: trim_search through the stock OpenROAD flow, then its slack and routing violations."""

import json
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
LOGS = WORK / "logs" / "ihp-sg13g2" / "trim_search" / "base"
FLOW_COMMAND = ["make", "flow"]
CORNERS = ("slow", "fast")
TOLERANCE_NS = 1e-3  # the metrics carry six significant digits


class BenchError(Exception):
    pass


# FLOW

def run_flow(command=FLOW_COMMAND, log=WORK / "make.log"):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-15:])
        raise BenchError(f"'{' '.join(command)}' exited with {result.returncode}\n{tail}")


# METRICS

def parse_metrics(text, source):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"{source}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise BenchError(f"{source}: not a table of metrics")
    return metrics


def read_metrics(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    return parse_metrics(text, path.name)


def metric(metrics, name):
    if name not in metrics:
        raise BenchError(f"{name}: missing")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"{name}: {value!r} is not a number")
    if not math.isfinite(value):
        raise BenchError(f"{name}: {value}")
    return float(value)


def worst(slacks):
    """Smallest slack of {corner: slack}."""
    if not slacks:
        raise BenchError("no slack to pick from")
    return min(slacks.values())


def corner_slacks(finish, check):
    return {corner: metric(finish, f"finish__timing__{check}__ws__corner:{corner}") for corner in CORNERS}


def worst_slack(finish, check):
    """Worst slack over CORNERS, which must agree with the flow's own worst over all its corners."""
    slack = worst(corner_slacks(finish, check))
    flow_slack = metric(finish, f"finish__timing__{check}__ws")
    if abs(slack - flow_slack) > TOLERANCE_NS:
        raise BenchError(f"{check}: {slack} over {', '.join(CORNERS)} but {flow_slack} in the flow")
    return slack


def violations(route):
    count = metric(route, "detailedroute__route__drc_errors")
    if count < 0 or count != int(count):
        raise BenchError(f"detailedroute__route__drc_errors: {count} is not a count")
    return int(count)


def figures(finish, route):
    return {
        "setup_slack_ns": worst_slack(finish, "setup"),
        "hold_slack_ns": worst_slack(finish, "hold"),
        "drc_violations": violations(route),
    }


def main():
    run_flow()
    # Slacks are the per-corner worst slacks that flow/corner_slack.tcl adds to the
    # finish metrics, timed in the flow's final session on its SPEF and derated SDC.
    finish = read_metrics(LOGS / "6_report.json")
    route = read_metrics(LOGS / "5_2_route.json")
    results = figures(finish, route)
    print(f"setup_slack_ns = {results['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {results['hold_slack_ns']:.4f}")
    print(f"drc_violations = {results['drc_violations']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
