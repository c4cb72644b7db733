#!/usr/bin/env python3
import json
import math
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
SLACK_REPORT = WORK / "reports" / "sky130hd" / "sg_cal" / "base" / "6_slack.txt"
ROUTE_METRICS = WORK / "logs" / "sky130hd" / "sg_cal" / "base" / "5_2_route.json"
CORNERS = ("slow", "fast")
LINE = re.compile(r"(setup|hold)_slack_(\w+)_ns = (\S+)")


def read_slack(text):
    """Worst slack in ns for each (check, corner) of the flow's slack report."""
    slack = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise ValueError(f"unparsed slack line: {line!r}")
        value = float(match[3])
        # An unconstrained corner reports an infinite slack, which must not pass.
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ValueError(f"no timed path behind {line!r}")
        slack[match[1], match[2]] = value
    return slack


def worst(slack, check):
    missing = [corner for corner in CORNERS if (check, corner) not in slack]
    if missing:
        raise ValueError(f"no {check} slack at {', '.join(missing)}")
    return min(slack[check, corner] for corner in CORNERS)


def route_violations(metrics):
    count = metrics["detailedroute__route__drc_errors"]
    if not isinstance(count, int) or count < 0:
        raise ValueError(f"unreadable violation count {count!r}")
    return count


def main():
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if run.returncode != 0:
        sys.exit(f"flow/run.sh exited with {run.returncode}")

    slack = read_slack(SLACK_REPORT.read_text())
    violations = route_violations(json.loads(ROUTE_METRICS.read_text()))

    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"flow CPU time {cpu:.0f} s")
    for (check, corner), value in sorted(slack.items()):
        print(f"{check}_slack_{corner}_ns = {value:.4f}")
    print(f"setup_slack_ns = {worst(slack, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slack, 'hold'):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
