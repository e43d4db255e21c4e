#!/usr/bin/env python3
"""Figures of the trim search flow, read from its routing, DRC and timing reports."""

import argparse
import math
import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")

# whole-die density and coverage rules, judged on the filled chip
DENSITY_WORDS = ("density", "coverage")


class ReportError(Exception):
    pass


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def route_violations(path):
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"{path}:{number}: unparsed line")
    return count


def klayout_markers(path):
    """Markers outside the density rules, and markers of the density rules."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: {error}") from None
    if root.tag != "report-database":
        raise ReportError(f"{path}: not a KLayout report database")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise ReportError(f"{path}: no categories or no items section")

    described = {}
    for category in categories.iter("category"):
        name = category.findtext("name")
        if name:
            described[name] = (category.findtext("description") or "").lower()

    rules, density = 0, 0
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip("'")
        if not name:
            raise ReportError(f"{path}: an item without a category")
        if any(word in described.get(name, "") for word in DENSITY_WORDS):
            density += 1
        else:
            rules += 1
    return rules, density


def worst_slacks(path):
    found = {}
    for line in read_text(path).splitlines():
        match = re.match(r"worst slack (max|min)\s+(\S+)\s*$", line)
        if not match:
            continue
        kind, text = match.groups()
        if kind in found:
            raise ReportError(f"{path}: worst slack {kind} given twice")
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}: worst slack {kind} is '{text}'") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}: worst slack {kind} is '{text}'")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"{path}: no worst slack {kind}")
    return found["max"], found["min"]


def derate_percent(path):
    """Smallest derate, in percent, that covers cell and net delays on clock and data paths."""
    applied = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = [word for word in words[1:] if word.startswith("-")]
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1 or any(word in options for word in ("-rise", "-fall", "-cell_check")):
            continue
        try:
            factor = float(values[0])
        except ValueError:
            raise ReportError(f"{path}:{number}: unparsed derate") from None
        sides = [side for side in ("early", "late") if f"-{side}" in options]
        delays = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in options] or ["cell_delay", "net_delay"]
        paths = [kind for kind in ("clock", "data") if f"-{kind}" in options] or ["clock", "data"]
        for side in sides:
            for delay in delays:
                for kind in paths:
                    applied[side, delay, kind] = factor

    margins = []
    for side in ("early", "late"):
        for delay in ("cell_delay", "net_delay"):
            for kind in ("clock", "data"):
                factor = applied.get((side, delay, kind), 1.0)
                margins.append(100.0 * (1.0 - factor if side == "early" else factor - 1.0))
    return min(margins)


def figures(arguments):
    rules, density = klayout_markers(arguments.drc)
    result = {
        "drc_violations": route_violations(arguments.route_drc) + rules,
        "drc_density_markers": density,
    }
    derates = []
    for corner in CORNERS:
        setup, hold = worst_slacks(getattr(arguments, f"{corner}_report"))
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
        derates.append(derate_percent(getattr(arguments, f"{corner}_sdc")))
    result["derate_pct"] = min(derates)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-drc", required=True, help="detailed router's violation report")
    parser.add_argument("--drc", required=True, help="KLayout report database of the final GDS")
    for corner in CORNERS:
        parser.add_argument(f"--{corner}-report", required=True, help=f"timing report, {corner} Liberty alone")
        parser.add_argument(f"--{corner}-sdc", required=True, help=f"constraints as applied, {corner} run")
    arguments = parser.parse_args(argv)

    try:
        result = figures(arguments)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for name in ("drc_violations", "drc_density_markers", "derate_pct"):
        print(f"{name} = {result[name]:g}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {result[f'setup_slack_{corner}_ns']:.3f}")
        print(f"hold_slack_{corner}_ns = {result[f'hold_slack_{corner}_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
