#!/usr/bin/env python3
import json
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

LOGS = "logs/ihp-sg13g2/edesense_seq/base"


def metrics(work, step):
    path = Path(work) / LOGS / f"{step}.json"
    with open(path) as report:
        return json.load(report)


def drc_counts(work):
    """Violations of the kit's KLayout deck, split into local rules and the chip's density rules."""
    path = Path(work) / LOGS.replace("logs", "reports") / "6_drc.lyrdb"
    database = ElementTree.parse(path).getroot()
    density = set()
    for category in database.iter("category"):
        description = category.findtext("description", "")
        if "density" in description or "coverage ratio" in description:
            density.add(category.findtext("name").strip("'"))
    local = global_ = 0
    for item in database.iter("item"):
        if item.findtext("category").strip("'") in density:
            global_ += 1
        else:
            local += 1
    return local, global_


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
    # The deck's density and coverage rules hold over the chip, which fills them; a block without
    # fill breaks each of them once, so they are printed apart.
    local, density = drc_counts(work)
    violations = figure(route, "detailedroute__route__drc_errors") + figure(
        route, "detailedroute__antenna__violating__nets") + local

    # TIMING
    # Worst over the slow and fast corners of one session, with the SDC's derate.
    setup = figure(finish, "finish__timing__setup__ws")
    hold = figure(finish, "finish__timing__hold__ws")

    print(f"route_violations = {violations:g}")
    print(f"density_rules_open = {density:g}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
