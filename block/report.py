"""Routed block report."""

import argparse
import json
import math
import re
import sys
from collections import Counter
from pathlib import Path

from benches.tree import REPORT_HELP, TreeError, report_commit
from block.taps import TapError, read_design
from ipvane.template import DBU_PER_UM
from cells import manifest

COMMAND = "$PYTHON_EXE -m block.report"
CORNERS = ("typ", "slow")
CHECKS = ("setup", "hold")

# Classes of the row cells that the block must hold
ROW_CLASSES = ("static", "cvsl")

STA_LINE = re.compile(r"^block_sta: (\S+) (\S+) worst slack (\S+) ns$")
ELAPSED = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\.")
THREADS = re.compile(r"^\[INFO ORD-0030\] Using (\d+) thread\(s\)\.")
ANTENNA = re.compile(r"^\[INFO ANT-000([12])\] Found (\d+) (net|pin) violations\.$")


class BlockError(Exception):
    """A build folder that can't give the report."""


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BlockError(f"can't read {path}: {error.strerror}") from None


def read_block(path):
    """The DEF's die box and rows, in nm, and the count of each component master."""
    try:
        design = read_design(path)
    except TapError as error:
        raise BlockError(str(error)) from None
    if not design.rows:
        raise BlockError(f"{path}: no ROW statement")
    return design.die, design.rows, Counter(component.master for component in design.components)


def core_of(rows):
    """Core box in microns from the rows, and the counts of sites and rows."""
    lefts = {row.x for row in rows}
    widths = {row.count_x for row in rows}
    steps = {row.step_x for row in rows}
    if len(lefts) != 1 or len(widths) != 1 or len(steps) != 1 or any(row.count_y != 1 for row in rows):
        raise BlockError("rows of unequal start, length or step; the report expects the floorplan's full rows")
    bottoms = sorted(row.y for row in rows)
    pitch = {b - a for a, b in zip(bottoms, bottoms[1:])}
    if len(pitch) != 1:
        raise BlockError("the rows are not evenly spaced, or a single row gives no row height")
    height, sites, step = pitch.pop(), widths.pop(), steps.pop()
    return {
        "left_um": lefts.pop() / DBU_PER_UM, "bottom_um": bottoms[0] / DBU_PER_UM,
        "width_um": sites * step / DBU_PER_UM, "height_um": len(rows) * height / DBU_PER_UM,
        "sites": sites, "rows": len(rows),
    }


def slacks(build):
    """Worst setup and hold slack of each corner, from the STA logs."""
    found = {}
    for corner in CORNERS:
        path = Path(build) / f"sta_{corner}.log"
        for line in read_text(path).splitlines():
            match = STA_LINE.match(line.strip())
            if not match:
                continue
            line_corner, check, value = match.groups()
            if line_corner != corner or check not in CHECKS:
                raise BlockError(f"{path}: unexpected line '{line.strip()}'")
            try:
                slack = float(value)
            except ValueError:
                raise BlockError(f"{path}: slack '{value}' is not a number") from None
            if not math.isfinite(slack):
                raise BlockError(f"{path}: slack '{value}' is not finite")
            if (corner, check) in found:
                raise BlockError(f"{path}: {check} slack given twice")
            found[(corner, check)] = slack
        for check in CHECKS:
            if (corner, check) not in found:
                raise BlockError(f"{path}: no {check} slack; the timing run did not finish")
    return found


def wall_time(build):
    """The flow's wall time in seconds, which make block writes."""
    path = Path(build) / "flow_seconds"
    text = read_text(path).strip()
    if not re.fullmatch(r"\d+", text):
        raise BlockError(f"{path}: '{text[:40]}' is not a whole number of seconds")
    return int(text)


def flow_time(build):
    """Seconds of every flow step from its log, and the threads that the flow used."""
    logs = sorted((Path(build) / "logs").glob("*.log"))
    if not logs:
        raise BlockError(f"{build}/logs holds no step log; the flow did not run")
    total = 0.0
    threads = set()
    for log in logs:
        times = []
        for line in read_text(log).splitlines():
            match = ELAPSED.match(line)
            if match:
                hours, minutes, seconds = match.groups()
                times.append(int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds))
            match = THREADS.match(line)
            if match:
                threads.add(int(match.group(1)))
        if not times:
            raise BlockError(f"{log}: no elapsed time; the step did not finish")
        total += sum(times)
    return total, len(logs), threads


def antennas(build):
    """Net and pin antenna violations of the last check_antennas after detailed routing."""
    path = Path(build) / "logs" / "5_2_route.log"
    found = {}
    for line in read_text(path).splitlines():
        match = ANTENNA.match(line.strip())
        if match:
            found[match.group(3)] = int(match.group(2))
    if set(found) != {"net", "pin"}:
        raise BlockError(f"{path}: no antenna check after routing")
    return found


def taps_result(path):
    """The tap measurement's JSON, with the largest distance infinite where a P+Activ has no tie."""
    try:
        data = json.loads(read_text(path))
        limit = float(data["limit_um"])
        largest = math.inf if data["no_tie"] is True else float(data["largest_distance_um"])
    except (ValueError, KeyError, TypeError) as error:
        raise BlockError(f"{path}: not a tap result ({error})") from None
    if math.isnan(largest) or not math.isfinite(limit) or limit <= 0:
        raise BlockError(f"{path}: largest distance {largest} or limit {limit} is not a length")
    data["largest_um"] = largest
    return data


def judge(figures, row_cells, limit_um):
    """Faults of the block: negative slack, a tap too far, an antenna violation, a row cell missing."""
    faults = []
    for (corner, check), slack in sorted(figures["slacks"].items()):
        if slack < 0:
            faults.append(f"{corner} {check} slack {slack:.3f} ns is negative")
    largest = float(figures["taps"]["largest_um"])
    if largest > limit_um:
        faults.append(f"tap distance {largest:.3f} um exceeds {limit_um:.3f} um")
    for kind, count in sorted(figures["antennas"].items()):
        if count > 0:
            faults.append(f"{count} {kind} antenna violations after routing")
    missing = [cell for cell in row_cells if figures["masters"].get(cell, 0) == 0]
    if missing:
        faults.append(f"no instance of {', '.join(missing)}")
    return faults


def gather(build, manifest_path):
    """Every figure of the report from the build folder."""
    build = Path(build)
    entries = manifest.built(manifest_path)
    row_cells = [entry.name for entry in entries if entry.cell_class in ROW_CLASSES]
    die, rows, masters = read_block(build / "6_final.def")
    core = core_of(rows)
    seconds, steps, threads = flow_time(build)
    return {
        "die_um": ((die[2] - die[0]) / DBU_PER_UM, (die[3] - die[1]) / DBU_PER_UM),
        "core": core,
        "masters": masters,
        "row_cells": row_cells,
        "slacks": slacks(build),
        "wall": wall_time(build),
        "seconds": seconds,
        "steps": steps,
        "threads": threads,
        "taps": taps_result(build / "taps.json"),
        "antennas": antennas(build),
    }


def markdown(figures, commit):
    """The report's text."""
    core = figures["core"]
    taps = figures["taps"]
    threads = ", ".join(str(count) for count in sorted(figures["threads"])) or "an unstated number of"
    lines = [
        "# Routed block",
        "",
        f"This file is generated. At commit {commit}, `make block` ran OpenROAD-flow-scripts on `block/` into "
        f"`build/block/`, timed the routed block in OpenSTA at each Liberty corner with its extracted "
        f"parasitics, and measured its tap distance. `{COMMAND} --build build/block` wrote this file from "
        "those results.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Core | {core['width_um']:.2f} x {core['height_um']:.2f} um, {core['sites']} sites by "
        f"{core['rows']} rows |",
        f"| Die | {figures['die_um'][0]:.2f} x {figures['die_um'][1]:.2f} um |",
        f"| Flow run time | {figures['wall']} s, {figures['seconds']:.0f} s of it in the {figures['steps']} "
        f"steps on {threads} threads |",
        f"| Largest tap distance | {float(taps['largest_um']):.3f} um at {taps.get('instance')} "
        f"({taps.get('master')}), limit {float(taps['limit_um']):.3f} um |",
        f"| Antenna violations after routing | {figures['antennas']['net']} nets, "
        f"{figures['antennas']['pin']} pins |",
        "",
        "## Instances",
        "",
        "| Cell | Instances |",
        "|---|---|",
    ]
    for name, count in sorted(figures["masters"].items()):
        lines.append(f"| {name} | {count} |")
    lines.append(f"| All | {sum(figures['masters'].values())} |")
    lines += [
        "",
        "## Timing",
        "",
        "Each corner is timed alone, with the constraints of `block/constraint.sdc` and the non-change and "
        "pulse-width checks of `ipv_dxor4_1` that it sets.",
        "",
        "| Corner | Worst setup slack (ns) | Worst hold slack (ns) |",
        "|---|---|---|",
    ]
    for corner in CORNERS:
        lines.append(f"| {corner} | {figures['slacks'][(corner, 'setup')]:.3f} | "
                     f"{figures['slacks'][(corner, 'hold')]:.3f} |")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Report and judge the routed block.")
    parser.add_argument("--build", default="build/block", help="the block's build folder")
    parser.add_argument("--manifest", default=str(manifest.DEFAULT))
    parser.add_argument("--report", default="build/block/block.md", help=REPORT_HELP)
    args = parser.parse_args(argv)

    print(f"block report: reading {args.build}", flush=True)
    try:
        figures = gather(args.build, args.manifest)
        commit = report_commit(args.report)
    except (BlockError, TreeError, manifest.ManifestError) as error:
        print(f"block report: {error}; no report written", file=sys.stderr, flush=True)
        return 2

    # Judge before writing
    faults = judge(figures, figures["row_cells"], float(figures["taps"]["limit_um"]))
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(markdown(figures, commit))
    print(f"block report: wrote {report}", flush=True)
    for fault in faults:
        print(f"block report: FAILED {fault}", flush=True)
    if faults:
        return 1
    print("block report: slack met at both corners, taps within reach, no antenna violation, every row cell placed",
          flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
