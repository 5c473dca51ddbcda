"""Report tables from a sign-off run."""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

# The project's packages lie one folder up when this file runs as a script.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.tree import TreeError, report_commit  # noqa: E402
from cells import manifest  # noqa: E402
from char.views import LIBERTY_CORNERS, ViewError, read_lef  # noqa: E402
from ipvane import template as row_template  # noqa: E402

COMMAND = "$PYTHON_EXE benches/report.py"
DEFAULTS = {"run": "build/signoff/ipvane", "out": "reports", "config": "signoff/ipvane.toml",
            "manifest": "cells/cells.toml", "template": "templates/ipvane_tall.toml"}
KIT_LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")

REPORT_KEYS = ("version", "name", "verdict", "figures", "checks", "inputs")
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
REPORTED_VERDICTS = ("PASS", "OPEN")
COLUMNS = ["row", "where", "value", "unit", "netlist"]

# Cell classes that drive a load and so have FO4 rows
LOGIC_CLASSES = ("static", "cvsl")


class ReportError(Exception):
    """A run folder or view that can't give the report tables."""


@dataclass(frozen=True)
class Kind:
    """One FO4 figure: its row name part, title and unit, and whether each output has its own row."""

    key: str
    title: str
    unit: str
    per_output: bool


KINDS = (
    Kind("fo4_load", "Load", "fF", True),
    Kind("fo4_delay_rise", "Rise delay", "ps", True),
    Kind("fo4_delay_fall", "Fall delay", "ps", True),
    Kind("energy_total", "Total energy", "fJ", False),
    Kind("energy_internal", "Internal energy", "fJ", False),
)

# A clocked cell's figures: delays from PC rising and falling, energy per cycle of PC
CLOCKED_KINDS = (
    Kind("fo4_load", "Load", "fF", True),
    Kind("fo4_delay_evaluate", "Evaluation delay", "ps", True),
    Kind("fo4_delay_precharge", "Precharge delay", "ps", True),
    Kind("energy_total", "Total energy", "fJ", False),
    Kind("energy_internal", "Internal energy", "fJ", False),
    Kind("energy_clock", "Clock energy", "fJ", False),
)

# Clocked cells, which the manifest has no field for
CLOCKED = ("ipv_dxor4_1",)


@dataclass(frozen=True)
class Peer:
    """A comparison cell: its row name in the run, the kit cell it is made of, and how many of them."""

    name: str
    kit_cell: str
    count: int
    about: str


# Peers that the manifest has no field for. Two sg13g2_buf_2, one on each rail, do the work of one
# differential buffer.
EXTRA_PEERS = {
    "ipv_dbuf_2": (Peer("sg13g2_buf_2_pair", "sg13g2_buf_2", 2, "two sg13g2_buf_2 with one on each rail"),),
}

# Peers that stand in place of the manifest's kit peer. The kit has no XOR4 cell, so three sg13g2_xor2_1
# in two levels do the work of ipv_dxor4_1.
PEERS_IN_PLACE = {
    "ipv_dxor4_1": (Peer("sg13g2_xor2_1_tree", "sg13g2_xor2_1", 3, "an XOR4 tree of three sg13g2_xor2_1 in two levels"),),
}

# How many kit cells a peer is made of, in words
TIMES = {2: "twice", 3: "three times"}


@dataclass
class Cell:
    """A built cell with its FO4 figures, and each peer with its figures."""

    entry: manifest.Entry
    figures: tuple
    peers: list

    @property
    def logic(self):
        return self.entry.cell_class in LOGIC_CLASSES

    @property
    def clocked(self):
        return self.entry.name in CLOCKED


def shown(path):
    """A path relative to the project's root where it lies inside it."""
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


def number(text, where):
    if isinstance(text, bool):
        raise ReportError(f"{where}: '{text}' is not a number")
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not a finite number")
    return value


def read_report(run):
    path = run / "report.json"
    if not path.is_file():
        raise ReportError(f"{shown(path)}: no such file; sign off first")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{shown(path)}: not JSON: {error}") from error
    if not isinstance(report, dict):
        raise ReportError(f"{shown(path)}: not a JSON object")
    for key in REPORT_KEYS:
        if key not in report:
            raise ReportError(f"{shown(path)}: missing key '{key}'")
    if report["verdict"] not in VERDICTS:
        raise ReportError(f"{shown(path)}: verdict '{report['verdict']}' is none of {', '.join(VERDICTS)}")
    for key in ("figures", "inputs"):
        if not isinstance(report[key], dict):
            raise ReportError(f"{shown(path)}: '{key}' is not an object")
    return report


def read_values(run):
    """Spec values by row and corner, as (value, unit)."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise ReportError(f"{shown(path)}: no such file; sign off first")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != COLUMNS:
        found = ",".join(lines[0]) if lines else "nothing"
        raise ReportError(f"{shown(path)}: columns {found}, expected {','.join(COLUMNS)}")

    values = {}
    for line, fields in enumerate(lines[1:], start=2):
        where = f"{shown(path)}:{line}"
        if len(fields) != len(COLUMNS):
            raise ReportError(f"{where}: {len(fields)} fields, expected {len(COLUMNS)}")
        row, corner, text, unit, _ = fields
        if not row or not corner:
            raise ReportError(f"{where}: no row or corner name")
        if (row, corner) in values:
            raise ReportError(f"{where}: row {row} at {corner} appears twice")
        values[(row, corner)] = (number(text, where), unit)
    return path, values


def device_figures(values, path, name, kinds=KINDS):
    """FO4 figures of one cell or peer by (kind, output, corner), and the kinds it has.

    output is the row's suffix, or None for a cell with one output.
    """
    found = {}
    for kind in kinds:
        pattern = re.compile(rf"{re.escape(name)}_{kind.key}" + (r"(?:_([A-Za-z0-9]+))?" if kind.per_output else ""))
        for (row, corner) in values:
            match = pattern.fullmatch(row)
            if match:
                found.setdefault(kind, set()).add(match.group(1) if kind.per_output else None)
    if not found:
        raise ReportError(f"{shown(path)}: no FO4 rows of {name}")

    # Every output needs every per-output figure at both Liberty corners
    outputs = sorted(set().union(*(found[kind] for kind in kinds if kind.per_output and kind in found)),
                     key=lambda output: output or "")
    if None in outputs and len(outputs) > 1:
        raise ReportError(f"{shown(path)}: {name} has load or delay rows both with and without an output suffix")
    figures = {}
    for kind in kinds:
        for output in outputs if kind.per_output else [None]:
            row = f"{name}_{kind.key}" + (f"_{output}" if output else "")
            for corner in LIBERTY_CORNERS:
                if (row, corner) not in values:
                    raise ReportError(f"{shown(path)}: no row {row} at {corner}")
                value, unit = values[(row, corner)]
                if unit != kind.unit:
                    raise ReportError(f"{shown(path)}: row {row} at {corner} is in '{unit}', expected {kind.unit}")
                figures[(kind, output, corner)] = value
    return outputs, figures, kinds


def git(*arguments):
    try:
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ReportError(f"git {' '.join(arguments)} could not run: {error}") from error
    if done.returncode != 0:
        raise ReportError(f"git {' '.join(arguments)}: {done.stderr.strip()}")
    return done.stdout


def compare_inputs(report, run):
    """Counts of the run's inputs that git tracks, all equal to this tree's files, and of the others."""
    tracked = set(git("ls-files", "-z").split("\0"))
    compared = 0
    for name, digest in sorted(report["inputs"].items()):
        if name not in tracked:
            continue
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            raise ReportError(f"{shown(run)}: the run read another {name} than this tree holds; sign off again")
        compared += 1
    return compared, len(report["inputs"]) - compared


def cross_check(report, values_path, values):
    """Each spec figure of the run must be one of its row's values, or the two files come from different runs.

    A stretch row's figure is its value at the typical corner, and a bounded row's its worst corner's. A row
    without a typical value is left to the checks of missing rows, which name it.
    """
    by_row = {}
    for (row, corner), (value, _) in values.items():
        by_row.setdefault(row, []).append((corner, value))
    for key, figure in sorted(report["figures"].items()):
        if not key.startswith("spec."):
            continue
        row = key[len("spec."):]
        figure = number(figure, f"report.json: {key}")
        found = by_row.get(row, [])
        if LIBERTY_CORNERS[0] not in (corner for corner, _ in found):
            continue
        if not any(math.isclose(figure, value, rel_tol=1e-9, abs_tol=1e-12) for _, value in found):
            listed = ", ".join(f"{value} at {corner}" for corner, value in found) or "no value"
            raise ReportError(f"{shown(values_path)}: row {row} holds {listed}, report.json holds {figure}; "
                              "the two come from different runs")


def header(title, context):
    compared, others = context["inputs"]
    return [
        f"# {title}",
        "",
        f"This file is generated. At commit {context['commit']}, `{context['command']}` wrote it "
        f"from the run folder of `signoff run {context['config']}`. "
        f"The run ended with `SIGNOFF {context['verdict']}`. "
        f"Of the {compared + others} input files that the run lists, the {compared} that git tracks equal "
        f"this tree's files, and the other {others} were not compared.",
        "",
    ]


def fmt(value):
    return f"{value:.2f}"


def table(titles, rows):
    lines = ["| " + " | ".join(titles) + " |", "|" + "---|" * len(titles)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows] + [""]


def label(name, output):
    return f"{name} {output.upper()}" if output else name


def fo4_text(cells, context):
    lines = header("FO4 delay and energy beside the kit peers", context)
    lines += [
        "Every figure comes from the sign-off benches at a fanout of 4, at both Liberty corners. "
        "The load is the charge into the four load inputs in the output's rise, over VDD. "
        "A delay runs from the input's 50% point, or the crossing of the two input rails of a "
        "differential cell, to the output's 50% point. "
        "Total energy is the energy drawn from the cell's VDD per input event, less leakage. "
        "Internal energy also leaves out the C V^2 of each output's load in the event where that output rises.",
        "",
    ]
    without = [cell.entry.name for cell in cells if not cell.logic]
    if without:
        classes = [name for name in manifest.CLASSES if name not in LOGIC_CLASSES]
        lines += [f"Cells of class {', '.join(classes[:-1])} or {classes[-1]} have no FO4 figures: "
                  f"{', '.join(without)}.", ""]

    for cell in cells:
        if not cell.logic:
            continue
        name = cell.entry.name
        lines += [f"## {name}", ""]
        if not cell.peers:
            lines += [f"{name} has no kit peer in the library manifest."]
        for index, (peer, _) in enumerate(cell.peers):
            lines += [f"{name if index == 0 else 'It also'} stands beside {peer.name}, {peer.about}."]
        if name in PEERS_IN_PLACE:
            lines += [f"The kit has no cell of its function, so {PEERS_IN_PLACE[name][0].name} stands in place of "
                      f"{cell.entry.kit_peer}, its kit peer in the library manifest."]
        if cell.clocked:
            lines += [f"{name} is clocked. Its evaluation and precharge delays run from the 50% point of PC rising "
                      "and falling to the output's 50% point, each the worst over the cycles in which that output "
                      "rises, and its load is the mean over those cycles. Its energy is per cycle of PC, with one "
                      "data pair moving in each precharge, and holds the C V^2 that PC draws from its driver, which "
                      "the clock energy gives alone. Its internal energy leaves out the C V^2 of the load of the "
                      "output that rises. Each peer's energy is per input event."]
        lines += [""]

        # One pair of tables for each set of figure kinds, in the order of the devices
        devices = [(name, cell.figures)] + [(peer.name, figures) for peer, figures in cell.peers]
        groups = []
        for device, figures in devices:
            if groups and groups[-1][0] == figures[2]:
                groups[-1][1].append((device, figures))
            else:
                groups.append((figures[2], [(device, figures)]))
        for kinds, members in groups:
            lines += fo4_tables(kinds, members)
    return "\n".join(lines).rstrip("\n") + "\n"


def fo4_tables(kinds, devices):
    """The delay and energy tables of devices that share their figure kinds."""
    delay_kinds = [kind for kind in kinds if kind.per_output]
    energy_kinds = [kind for kind in kinds if not kind.per_output]
    delays, energies = [], []
    for corner in LIBERTY_CORNERS:
        for device, (outputs, figures, _) in devices:
            for output in outputs:
                delays.append([corner, label(device, output)]
                              + [fmt(figures[(kind, output, corner)]) for kind in delay_kinds])
            energies.append([corner, device] + [fmt(figures[(kind, None, corner)]) for kind in energy_kinds])
    return (table(["Corner", "Cell"] + [f"{kind.title} ({kind.unit})" for kind in delay_kinds], delays)
            + table(["Corner", "Cell"] + [f"{kind.title} ({kind.unit})" for kind in energy_kinds], energies))


def cell_sizes(report, path, cells, row):
    """Sites, width and area of each cell, from its area in the run and the row height."""
    sizes = {}
    for cell in cells:
        key = f"{cell.entry.name}.area_um2"
        if key not in report["figures"]:
            raise ReportError(f"{shown(path)}: no figure {key}")
        area = number(report["figures"][key], f"{shown(path)}: {key}")
        width_nm = area * 1e6 / row.height
        sites = width_nm / row.site_width
        if area <= 0 or abs(sites - round(sites)) > 1e-6:
            raise ReportError(f"{shown(path)}: {key} = {area} um2 is not a whole number of "
                              f"{row.site_width / 1000} um sites at the {row.height / 1000} um row height")
        sizes[cell.entry.name] = (round(sites), width_nm / 1000, area)
    return sizes


def area_text(cells, sizes, row, kit_lef, context):
    lines = header("Cell areas beside the kit peers", context)
    height_um = row.height / 1000
    site_um = row.site_width / 1000
    lines += [
        f"A cell's width is its area in the run over the row height of {height_um:.2f} um in the row template, "
        f"and its sites are that width over the {site_um:.2f} um site. "
        "The kit peers' areas come from the kit's standard-cell LEF.",
        "",
    ]

    # Our cells
    lines += table(["Cell", "Sites", "Width (um)", "Height (um)", "Area (um2)"],
                   [[name, str(sites), fmt(width), fmt(height_um), fmt(area)]
                    for name, (sites, width, area) in sizes.items()])

    # Beside the kit peers
    rows, notes, without = [], [], []
    for cell in cells:
        name = cell.entry.name
        if not cell.peers:
            without.append(name)
        for peer, _ in cell.peers:
            try:
                kit_area = read_lef(kit_lef, peer.kit_cell)[0] * peer.count
            except ViewError as error:
                raise ReportError(str(error)) from error
            area = sizes[name][2]
            rows.append([name, peer.name, fmt(area), fmt(kit_area), fmt(area / kit_area)])
            if peer.count > 1:
                times = TIMES.get(peer.count, f"{peer.count} times")
                notes.append(f"{peer.name} is {peer.about}, so its area is {times} that of {peer.kit_cell}.")
    lines += table(["Cell", "Kit peer", "Area (um2)", "Kit peer area (um2)", "Ratio, cell to kit peer"], rows)
    if without:
        notes.append(f"Cells with no kit peer in the library manifest: {', '.join(without)}.")
    lines += notes
    return "\n".join(lines).rstrip("\n") + "\n"


def command(args):
    """The command that writes these files, with the options that differ from their defaults."""
    words = [COMMAND, "--run", shown(args.run), "--out", shown(args.out)]
    for option in ("config", "manifest", "template"):
        value = shown(getattr(args, option)) if option != "config" else args.config
        if value != DEFAULTS[option]:
            words += [f"--{option}", value]
    return " ".join(words)


def build(args):
    """The text of both files."""
    try:
        tree = report_commit(args.out)
    except TreeError as error:
        raise ReportError(str(error)) from error
    if not os.environ.get("PDK_ROOT"):
        raise ReportError("PDK_ROOT is not set; it names the folder that holds ihp-sg13g2")
    kit_lef = Path(os.environ["PDK_ROOT"]) / KIT_LEF
    run = Path(args.run)

    report = read_report(run)
    print(f"report: read {shown(run / 'report.json')}, SIGNOFF {report['verdict']}", flush=True)
    if report["verdict"] not in REPORTED_VERDICTS:
        raise ReportError(f"{shown(run)}: a run that ended SIGNOFF {report['verdict']} gives no report figures")
    config_name = Path(args.config).stem
    if report["name"] != config_name:
        raise ReportError(f"{shown(run)}: a run of '{report['name']}', not of {args.config}")
    values_path, values = read_values(run)
    print(f"report: read {shown(values_path)}, {len(values)} values", flush=True)
    cross_check(report, values_path, values)

    # Cells and their peers
    try:
        entries = manifest.built(args.manifest)
        row = row_template.load(args.template)
    except (manifest.ManifestError, row_template.TemplateError) as error:
        raise ReportError(str(error)) from error
    cells = []
    for entry in entries:
        if entry.name in PEERS_IN_PLACE:
            peers = list(PEERS_IN_PLACE[entry.name])
        else:
            peers = [Peer(entry.kit_peer, entry.kit_peer, 1, "its kit peer in the library manifest")] \
                if entry.kit_peer else []
        peers += EXTRA_PEERS.get(entry.name, ())
        cell = Cell(entry, None, [(peer, None) for peer in peers])
        if cell.logic:
            cell.figures = device_figures(values, values_path, entry.name,
                                          CLOCKED_KINDS if cell.clocked else KINDS)
            cell.peers = [(peer, device_figures(values, values_path, peer.name)) for peer in peers]
        cells.append(cell)
        print(f"report: {entry.name} beside {', '.join(peer.name for peer in peers) or 'no kit peer'}", flush=True)
    sizes = cell_sizes(report, run / "report.json", cells, row)

    context = {"command": command(args), "config": args.config, "verdict": report["verdict"],
               "commit": tree, "inputs": compare_inputs(report, run)}
    return {"fo4.md": fo4_text(cells, context), "area.md": area_text(cells, sizes, row, kit_lef, context)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the FO4 and area tables from a sign-off run.")
    parser.add_argument("--run", default=DEFAULTS["run"], help="run folder of signoff run")
    parser.add_argument("--out", default=DEFAULTS["out"], help="folder for fo4.md and area.md")
    parser.add_argument("--config", default=DEFAULTS["config"], help="sign-off configuration of the run")
    parser.add_argument("--manifest", default=ROOT / DEFAULTS["manifest"])
    parser.add_argument("--template", default=ROOT / DEFAULTS["template"])
    args = parser.parse_args(argv)

    try:
        texts = build(args)
    except ReportError as error:
        print(f"report: {error}; no report written", file=sys.stderr, flush=True)
        return 1

    # Write both files once both are made
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / name).write_text(text)
        print(f"report: wrote {shown(out / name)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
