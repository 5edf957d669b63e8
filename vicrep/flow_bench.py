"""Stock OpenROAD flow on the sequencer: route violations and the worst slack at both corners."""

import math
import os
import re
import subprocess
import sys

SCRIPT = "flow/run.sh"
WORK = "build/flow"
REPORTS = "reports/sky130hd/sequencer/base"
LOGS = "logs/sky130hd/sequencer/base"
CORNERS = ("slow", "fast")

# the flow takes under a minute on 2 cores here
FLOW_SECONDS = 900

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
CHECK_SETUP = re.compile(r"^check_setup: (.*)$")


class FlowError(RuntimeError):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path} is missing")
    with open(path) as handle:
        return handle.read()


def route_violations(route_log, drc_report):
    """The detailed router's last count, which its DRC report must agree with."""
    counts = ROUTE_COUNT.findall(route_log)
    if not counts:
        raise FlowError("the detailed route log has no violation count")
    count = int(counts[-1])
    listed = sum(1 for line in drc_report.splitlines() if line.strip().startswith("violation type"))
    if listed != count:
        raise FlowError(f"the router counts {count} violations and its DRC report lists {listed}")
    return count


def corner_slack(log):
    """Worst setup and hold slack in ns of one corner's timing log, whose check_setup must be clean."""
    checks = [match.group(1) for match in map(CHECK_SETUP.match, log.splitlines()) if match]
    if len(checks) != 1:
        raise FlowError("no single check_setup line")
    if checks[0].strip() != "clean":
        raise FlowError("check_setup found unconstrained or unclocked items")
    slack = {}
    for line in log.splitlines():
        match = SLACK.match(line)
        if not match:
            continue
        kind, value = match.groups()
        if kind in slack:
            raise FlowError(f"worst slack {kind} is printed twice")
        try:
            slack[kind] = float(value)
        except ValueError:
            slack[kind] = math.nan
        if not math.isfinite(slack[kind]):
            raise FlowError(f"worst slack {kind} is not a finite number: {value!r}")
    for kind in ("max", "min"):
        if kind not in slack:
            raise FlowError(f"no worst slack {kind} line")
    return slack["max"], slack["min"]


def figures(work=WORK):
    route = route_violations(read_text(os.path.join(work, LOGS, "5_2_route.log")),
                             read_text(os.path.join(work, REPORTS, "5_route_drc.rpt")))
    result = [("route_violations", route)]
    setups, holds = [], []
    for corner in CORNERS:
        setup, hold = corner_slack(read_text(os.path.join(work, f"timing_{corner}.log")))
        result += [(f"setup_slack_{corner}_ns", setup), (f"hold_slack_{corner}_ns", hold)]
        setups.append(setup)
        holds.append(hold)
    result += [("setup_slack_ns", min(setups)), ("hold_slack_ns", min(holds))]
    return result


def main():
    try:
        try:
            run = subprocess.run(["bash", SCRIPT], timeout=FLOW_SECONDS)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {FLOW_SECONDS} s") from None
        if run.returncode != 0:
            raise FlowError(f"{SCRIPT} exited with {run.returncode}")
        result = figures()
    except FlowError as error:
        print(f"vicrep.flow_bench: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
