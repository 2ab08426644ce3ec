"""Figures of the sar_ctrl flow, read from its timing report and the detailed router's output."""

import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SECTIONS = [("setup", "slow"), ("setup", "fast"), ("hold", "slow"), ("hold", "fast"), ("output", "slow")]
HEADING = re.compile(r"^== (\w+) (\w+)\s*$")
GROUP = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)\s*$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.")


class ReportError(Exception):
    """A report is missing, or holds less than the figures need."""


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def slack_tables(text):
    """{(check, corner): [group slacks in ns]} from the '== CHECK CORNER' sections of the timing report.

    Each section holds OpenSTA's 'report_checks -format slack_only' table. Every row under the rule must be a
    group and a number, and every section of SECTIONS must have at least one row.
    """
    tables = {}
    key = None
    in_rows = False
    for number, line in enumerate(text.splitlines(), 1):
        heading = HEADING.match(line)
        if heading:
            key = heading.groups()
            if key in tables:
                raise ReportError(f"line {number}: {key[0]} at {key[1]} appears twice")
            tables[key] = []
            in_rows = False
        elif key is None or not line.strip() or line.startswith("Group"):
            continue
        elif line.startswith("---"):
            in_rows = True
        elif in_rows:
            row = GROUP.match(line)
            if not row:
                raise ReportError(f"line {number}: no group and slack in {line.strip()!r}")
            tables[key].append(float(row.group(2)))
    for check, corner in SECTIONS:
        if not tables.get((check, corner)):
            raise ReportError(f"no {check} slack at the {corner} corner")
    return tables


def worst(tables, check):
    return min(min(tables[check, corner]) for corner in CORNERS)


def route_violations(drc_text, log_text):
    """Violations left by the last detailed routing, from its DRC report, checked against the router's log."""
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise ReportError("the route log gives no violation count")
    listed = drc_text.count("violation type:")
    if listed != int(counts[-1]):
        raise ReportError(f"the DRC report lists {listed} violations, the route log ends on {counts[-1]}")
    return listed


def cell_figures(text):
    """Standard cells placed by the flow and their area, tap cells left out."""
    prefix = "finish__design__instance__"
    try:
        metrics = json.loads(text)
        cells = metrics[prefix + "count__stdcell"] - metrics.get(prefix + "count__class:tap_cell", 0)
        area = metrics[prefix + "area__stdcell"] - metrics.get(prefix + "area__class:tap_cell", 0)
        return {"cells": cells, "cell_area_um2": float(area), "die_area_um2": float(metrics["finish__design__die__area"])}
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"the final metrics lack {error}") from error


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", required=True, help="timing report of flow/timing.tcl")
    parser.add_argument("--drc", required=True, help="DRC report of the detailed router")
    parser.add_argument("--route-log", required=True, help="log of the detailed routing step")
    parser.add_argument("--metrics", help="the flow's final metrics (6_report.json), for the summary")
    parser.add_argument("--summary", help="file for every figure, the clock-to-output delay included")
    args = parser.parse_args()

    try:
        tables = slack_tables(read(args.timing))
        figures = {
            "setup_slack_ns": worst(tables, "setup"),
            "hold_slack_ns": worst(tables, "hold"),
            "route_violations": route_violations(read(args.drc), read(args.route_log)),
        }
        # The output section times every output from the clk port against a whole period, so its slack is the
        # clock-to-output delay, negated.
        extra = {"clock_to_output_slow_ns": -min(tables["output", "slow"])}
        if args.metrics:
            extra.update(cell_figures(read(args.metrics)))
    except ReportError as error:
        sys.exit(f"flow_figures: {error}")

    lines = [f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}"
             for name, value in {**figures, **extra}.items()]
    print("\n".join(lines[:len(figures)]))
    if args.summary:
        Path(args.summary).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
