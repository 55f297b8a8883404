#!/usr/bin/env python3
import json
import sys
from pathlib import Path

LOGS = "logs/ihp-sg13g2/edesense_seq/base"


def metrics(work, step):
    path = Path(work) / LOGS / f"{step}.json"
    with open(path) as report:
        return json.load(report)


def figure(table, key):
    if key not in table:
        sys.exit(f"flow figure {key} missing")
    return float(table[key])


def main():
    work = sys.argv[1]
    route = metrics(work, "5_2_route")
    finish = metrics(work, "6_report")

    # ROUTING
    # Shorts and spacing left by the detailed router, and nets that break the antenna rule.
    violations = figure(route, "detailedroute__route__drc_errors") + figure(
        route, "detailedroute__antenna__violating__nets")

    # TIMING
    # Worst over the slow and fast corners of one session, with the SDC's derate.
    setup = figure(finish, "finish__timing__setup__ws")
    hold = figure(finish, "finish__timing__hold__ws")

    print(f"route_violations = {violations:g}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
