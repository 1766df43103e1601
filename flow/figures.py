#!/usr/bin/env python3
"""Figures of the sequencer's routed flow run, from the flow's reports and flow/measure.tcl's logs."""

import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

STAGE_DIR = Path("sky130hd") / "ciera_seq" / "base"

# Liberty views timed by flow/measure.tcl, one session each; a corner's figure is its worst view
VIEWS = {
    "slow": ["ss_n40C_1v60"],
    "fast": ["ff_n40C_1v95", "ff_100C_1v95"],
}

MEASURE_KEYS = (
    "unannotated_drivers", "setup_check_warnings", "setup_ns", "hold_ns",
    "slew_violations", "capacitance_violations", "antenna_nets", "clk_loads", "clk_foreign_loads",
)

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class FlowError(Exception):
    pass


def read_figures(text, keys, source):
    """{name: value} of the `name = number` lines for exactly the given keys."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in keys:
            continue
        name, value = match.groups()
        if name in found:
            raise FlowError(f"{source}: {name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise FlowError(f"{source}: {name} is not a number ({value!r})") from None
    missing = [key for key in keys if key not in found]
    if missing:
        raise FlowError(f"{source}: no {', '.join(missing)}")
    return found


def last_count(pattern, text, source, what):
    counts = re.findall(pattern, text)
    if not counts:
        raise FlowError(f"{source}: no count of {what}")
    return int(counts[-1])


def route_violations(route_log, drc_report):
    """Detailed-route violations: the router's last count, and the entries of its report."""
    logged = last_count(r"Number of violations = (\d+)", route_log, "route log", "route violations")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    return max(logged, listed)


def route_antennas(route_log):
    """Antenna violations of the last check in the route stage, nets and pins."""
    nets = last_count(r"Found (\d+) net violations", route_log, "route log", "antenna nets")
    pins = last_count(r"Found (\d+) pin violations", route_log, "route log", "antenna pins")
    return max(nets, pins)


def klayout_violations(lyrdb_text):
    """Items of the flow's KLayout DRC database; a database without rule categories did not run."""
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise FlowError(f"KLayout DRC database is not XML: {error}") from None
    categories = root.find("categories")
    if categories is None or len(categories.findall("category")) == 0:
        raise FlowError("KLayout DRC database has no rule categories")
    items = root.find("items")
    if items is None:
        raise FlowError("KLayout DRC database has no items section")
    return len(items.findall("item"))


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def collect(out_dir):
    """(figures, breakdown of the violations, CLK check messages) of a flow run in out_dir."""
    out_dir = Path(out_dir)
    logs = out_dir / "logs" / STAGE_DIR
    reports = out_dir / "reports" / STAGE_DIR

    route_log = read(logs / "5_2_route.log")
    breakdown = {
        "route": route_violations(route_log, read(reports / "5_route_drc.rpt")),
        "route_antenna": route_antennas(route_log),
        "klayout_drc": klayout_violations(read(reports / "6_drc.lyrdb")),
        "antenna": 0,
        "slew": 0,
        "capacitance": 0,
    }

    figures = {}
    problems = []
    for corner, views in VIEWS.items():
        setups, holds = [], []
        for view in views:
            source = out_dir / "measure" / f"{view}.log"
            measured = read_figures(read(source), MEASURE_KEYS, source)
            if measured["unannotated_drivers"]:
                problems.append(f"{view}: {measured['unannotated_drivers']:.0f} loaded drivers lack parasitics")
            if measured["setup_check_warnings"]:
                problems.append(f"{view}: check_setup reports {measured['setup_check_warnings']:.0f} items")
            if measured["clk_loads"] != 1 or measured["clk_foreign_loads"]:
                problems.append(f"{view}: CLK has {measured['clk_loads']:.0f} loads, "
                                f"{measured['clk_foreign_loads']:.0f} of them not the clock gate")
            breakdown["antenna"] = max(breakdown["antenna"], measured["antenna_nets"])
            breakdown["slew"] += measured["slew_violations"]
            breakdown["capacitance"] += measured["capacitance_violations"]
            setups.append(measured["setup_ns"])
            holds.append(measured["hold_ns"])
        figures[f"setup_{corner}_ns"] = min(setups)
        figures[f"hold_{corner}_ns"] = min(holds)

    figures = {"violations": sum(breakdown.values()), **figures}
    return figures, breakdown, problems


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py FLOW_OUT_DIR", file=sys.stderr)
        return 2
    try:
        figures, breakdown, problems = collect(argv[1])
    except FlowError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print("violations by kind: " + ", ".join(f"{kind} {count:.0f}" for kind, count in breakdown.items()))
    print(f"violations = {figures['violations']:.0f}")
    for name in ("setup_slow_ns", "hold_slow_ns", "setup_fast_ns", "hold_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    for problem in problems:
        print(f"flow check failed: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
