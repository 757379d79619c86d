#!/usr/bin/env python3
"""Worst slack and routing violations of the ORFS run of arasha_phases, from its own reports."""

import json
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGES = "sky130hd/arasha_phases/base"


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def corner_slacks(path):
    """{(corner, check): worst slack over the path groups} from 6_corners.rpt."""
    slacks = {}
    section = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words or set(line.strip()) == {"-"} or words == ["Group", "Slack"]:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[2] not in CHECKS:
                raise ReportError(f"{path}:{number}: unknown section {line.strip()!r}")
            section = (words[1], words[2])
            if section in slacks:
                raise ReportError(f"{path}:{number}: {words[1]} {words[2]} is reported twice")
            slacks[section] = None
            continue
        if section is None or len(words) != 2:
            raise ReportError(f"{path}:{number}: unexpected line {line.strip()!r}")
        try:
            slack = float(words[1])
        except ValueError:
            raise ReportError(f"{path}:{number}: slack is not a number: {words[1]!r}") from None
        if slacks[section] is None or slack < slacks[section]:
            slacks[section] = slack

    for corner in CORNERS:
        for check in CHECKS:
            if slacks.get((corner, check)) is None:
                raise ReportError(f"{path}: no {check} slack at the {corner} corner")
    return slacks


def worst_slacks(slacks):
    return {check: min(slacks[corner, check] for corner in CORNERS) for check in CHECKS}


def route_violations(metrics_path, drc_path):
    """DRC violations left by detailed routing; its metric and its report must agree."""
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_path}: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if type(count) is not int or count < 0:
        raise ReportError(f"{metrics_path}: no count of routing violations")

    listed = sum(line.startswith("violation type:") for line in read_text(drc_path).splitlines())
    if listed != count:
        raise ReportError(f"{drc_path} lists {listed} violations, {metrics_path} counts {count}")
    return count


def figures(work):
    work = Path(work)
    reports = work / "reports" / STAGES
    logs = work / "logs" / STAGES
    worst = worst_slacks(corner_slacks(reports / "6_corners.rpt"))
    return {
        "setup_slack_ns": worst["setup"],
        "hold_slack_ns": worst["hold"],
        "route_violations": route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt"),
    }


def main(argv):
    if len(argv) != 2:
        print(f"usage: {argv[0]} WORK_HOME", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
