"""Feedback PMOS share of the energy of ipv_dxor4_1."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

# The project's packages lie one folder up when this file runs as a script.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import energy  # noqa: E402
from benches.tree import REPORT_HELP, TreeError, report_commit  # noqa: E402
from char import views  # noqa: E402
from char.deck import model_header, spiceinit  # noqa: E402

CELL = "ipv_dxor4_1"
POWER, GROUND = "VDD", "VSS"
NGSPICE = "ngspice"

# Each feedback PMOS by the output that gates it
KEEPERS = {"Q": "T1", "QB": "T2"}

# The kit's MOS devices, as the extraction names their models
MOS = re.compile(r"sg13_(?:lv|hv)_([np])mos", re.I)

# The sign-off bench, its measured instance, and the files that its run writes
BENCH = "fo4_dxor4_1"
BENCH_DECK = ROOT / "benches" / f"{BENCH}.sp"
INSTANCE = "xdut_ipv"
ENERGY_DATA = f"energy_{CELL}.data"
KEEPER_DATA = f"keeper_{CELL}.data"

# signoff's row of the cell's energy per cycle, and the share by which this run's figure may differ from it
SIGNOFF_ROW = f"{CELL}_energy_total"
AGREEMENT = 0.005


class KeeperError(Exception):
    """A netlist, bench or run that can't give the keeper's share."""


def log(message):
    print(f"keeper: {message}", flush=True)


def source_name(label):
    return f"vkeeper_{label.lower()}"


def source_net(label):
    return f"{label.lower()}_source"


# Netlist

@dataclass
class Device:
    """One MOS device of the subcircuit, its nets in lower case, and its place among the logical lines."""

    name: str
    nets: list
    model: str
    line: int

    @property
    def pmos(self):
        return MOS.fullmatch(self.model).group(1).lower() == "p"

    @property
    def gate(self):
        return self.nets[1]

    @property
    def ends(self):
        """Drain and source, which the extraction does not tell apart."""
        return {self.nets[0], self.nets[2]}


def logical_lines(text):
    """Lines with their continuations joined, each with the number of its first physical line."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return lines


@dataclass
class Subcircuit:
    """The cell's subcircuit among the logical lines of a netlist: where it starts and ends, its MOS devices
    and every net that it names, in lower case."""

    lines: list
    header: int
    ends: int
    devices: list
    nets: set


def parse(text, path):
    """The cell's subcircuit in a netlist.

    Every line inside the subcircuit must be a comment, a MOS device of the kit with four nets, or a capacitor
    or resistor with two nets and a value.
    """
    lines = logical_lines(text)
    headers = [index for index, (_, line) in enumerate(lines)
               if re.match(rf"\.subckt\s+{CELL}(\s|$)", line.strip(), re.I)]
    if len(headers) != 1:
        raise KeeperError(f"{path}: {len(headers)} subcircuits {CELL}, expected one")
    header = headers[0]
    ends = next((index for index in range(header + 1, len(lines))
                 if re.match(r"\.ends\b", lines[index][1].strip(), re.I)), None)
    if ends is None:
        raise KeeperError(f"{path}: subcircuit {CELL} has no .ends")
    nets = {port.lower() for port in lines[header][1].split()[2:]}
    if not {POWER.lower(), GROUND.lower()} <= nets:
        raise KeeperError(f"{path}: subcircuit {CELL} has no port {POWER} and {GROUND}")

    devices = []
    for index in range(header + 1, ends):
        number, line = lines[index]
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        positional = [word for word in words if "=" not in word]
        if kind in "XM":
            if len(positional) != 6 or positional != words[:6] or not MOS.fullmatch(positional[5]):
                raise KeeperError(f"{path}:{number}: unparsed device line: {line.strip()}")
            devices.append(Device(words[0], [net.lower() for net in words[1:5]], words[5], index))
            nets |= set(devices[-1].nets)
        elif kind in "CR":
            if len(words) < 4 or "=" in "".join(words[:4]):
                raise KeeperError(f"{path}:{number}: unparsed {kind} line: {line.strip()}")
            nets |= {net.lower() for net in words[1:3]}
        else:
            raise KeeperError(f"{path}:{number}: unparsed line: {line.strip()}")
    return Subcircuit(lines, header, ends, devices, nets)


def inverter_input(devices, output, path):
    """The net at the gates of the devices that drive an output from a rail."""
    rails = {POWER.lower(), GROUND.lower()}
    nets = {device.gate for device in devices if output in device.ends and device.ends - {output} <= rails
            and len(device.ends) == 2}
    if len(nets) != 1:
        raise KeeperError(f"{path}: output {output.upper()} is driven from the gates {sorted(nets)}, expected one net")
    return nets.pop()


def find_keepers(devices, path):
    """T1 and T2: for each output, the PMOS gated by it between VDD and the input of its own inverter."""
    found = {}
    for output, label in KEEPERS.items():
        node = inverter_input(devices, output.lower(), path)
        found[label] = [device for device in devices if device.pmos and device.gate == output.lower()
                        and device.ends == {POWER.lower(), node}]
    count = sum(len(devices) for devices in found.values())
    if count != len(KEEPERS) or any(len(devices) != 1 for devices in found.values()):
        listed = "; ".join(f"{label}: {', '.join(device.name for device in devices) or 'none'}"
                           for label, devices in found.items())
        raise KeeperError(f"{path}: found {count} feedback PMOS, expected one per output ({listed})")
    return {label: devices[0] for label, devices in found.items()}


def rewrite(text, path):
    """The netlist with the source of T1 and T2 joined to VDD through a 0 V source inside the subcircuit.

    Returns the new text and the instance name of T1 and T2 in the netlist.
    """
    cell = parse(text, path)
    keepers = find_keepers(cell.devices, path)
    for label in keepers:
        if source_net(label) in cell.nets:
            raise KeeperError(f"{path}: the net {source_net(label)} is already in use")

    # Move each keeper's VDD end to its own net
    body = [line for _, line in cell.lines]
    for label, device in keepers.items():
        words = body[device.line].split()
        position = 1 if words[1].lower() == POWER.lower() else 3
        words[position] = source_net(label)
        body[device.line] = " ".join(words)

    # The 0 V sources, first in the subcircuit
    sources = [f"{source_name(label)} {POWER} {source_net(label)} 0" for label in keepers]
    body = body[:cell.header + 1] + sources + body[cell.header + 1:]
    title = (f"* {CELL} with the source of each feedback PMOS joined to {POWER} through a 0 V source, "
             f"written by benches/keeper_dxor4.py from {path}")
    return "\n".join([title] + body) + "\n", {label: device.name for label, device in keepers.items()}


# Deck

def bench_cells(text):
    """The subcircuits that the bench instantiates."""
    return {line.split()[-1] for line in text.splitlines() if line[:1].lower() == "x" and len(line.split()) > 1}


def deck_text(bench, corner, pdk_root, spice):
    """The sign-off bench as signoff runs it, with the kit's models, the cells from cells.spice, and the
    current through each keeper's source written beside the bench's own waveforms."""
    lines = bench.splitlines()
    if not lines:
        raise KeeperError(f"{BENCH_DECK.name} is empty")
    body = lines[1:]
    for line in body:
        if re.match(r"\s*\.(include|inc|lib|subckt)\b", line, re.I):
            raise KeeperError(f"{BENCH_DECK.name} holds its own models or cells: {line.strip()}")
    instances = [line.split() for line in body if line.split() and line.split()[0].lower() == INSTANCE]
    if len(instances) != 1 or instances[0][-1] != CELL:
        raise KeeperError(f"{BENCH_DECK.name} has no single instance {INSTANCE} of {CELL}")
    closes = [index for index, line in enumerate(body) if line.strip().lower() == ".endc"]
    if len(closes) != 1:
        raise KeeperError(f"{BENCH_DECK.name} has {len(closes)} .endc lines, expected one")

    # Keeper currents, after the bench's own writes
    probe = ["* Current through the source of each feedback PMOS of the measured cell"]
    probe += [f"let keeper_{label.lower()} = i(v.{INSTANCE}.{source_name(label)})" for label in KEEPERS.values()]
    probe.append(f"wrdata {KEEPER_DATA} " + " ".join(f"keeper_{label.lower()}" for label in KEEPERS.values()))
    body = body[:closes[0]] + probe + body[closes[0]:]

    options = " ".join([spice["options"]] if spice.get("options") else [])
    head = [lines[0], model_header(corner, pdk_root)]
    head += [f".option {options}"] if options else []
    head += [f".include {path}" for path in spice.get("include", [])]
    head.append(".include cells.spice")
    return "\n".join(head + body) + "\n"


def cells_text(netlist, extracted, kit_cells):
    """The cells of one run: the rewritten cell and each kit cell as the extraction wrote it."""
    parts = [netlist]
    for name in sorted(kit_cells):
        path = extracted / f"{name}.spice"
        if not path.is_file():
            raise KeeperError(f"{path}: no such file; run signoff extract signoff/ipvane.toml {name}")
        parts.append(path.read_text())
    return "\n".join(parts)


def run(folder, deck, cells, pdk_root, spice):
    """Run one deck with one thread in a folder of its own."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root, spice))
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    try:
        done = subprocess.run([NGSPICE, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise KeeperError(f"{NGSPICE} is not on PATH") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise KeeperError(f"{folder / 'run.sp'}: ngspice exited with {done.returncode}; see run.log")


# Measurement

@dataclass
class Share:
    """Energy per cycle in fJ: the cell's, and that through T1 and T2, whole and by phase and device."""

    cell: float
    keeper: float
    evaluation: float
    precharge: float
    devices: dict
    cycles: int

    @property
    def share(self):
        return self.keeper / self.cell


def read_keeper(path):
    """The keeper currents that the run writes: time, then the current of each keeper's source."""
    names = ["time"] + [f"keeper_{label.lower()}" for label in KEEPERS.values()]
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise KeeperError(f"{path}: {error.strerror}") from None
    if not rows or rows[0] != names:
        raise KeeperError(f"{path}: columns {rows[0] if rows else []}, expected {names}")
    columns = {name: [] for name in names}
    for number, words in enumerate(rows[1:], 2):
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise KeeperError(f"{path}:{number}: unparsed line") from None
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise KeeperError(f"{path}:{number}: expected {len(names)} finite numbers")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise KeeperError(f"{path}: fewer than two rows of data")
    return columns


def measure(folder, vdd):
    """The cell's energy per cycle and that through T1 and T2, over the cycles that benches/energy.py measures.

    Each keeper's charge in a cycle is taken less its current at the operating point over the cycle, as the
    cell's supply charge is. Evaluation runs between PC's crossings of half the supply, and precharge is the
    rest of the cycle.
    """
    folder = Path(folder)
    try:
        trace = energy.read(folder / ENERGY_DATA)
        cell = energy.clocked_figures(CELL, trace, vdd)[f"energy_total_fj_{CELL}"]
        cycles = energy.cycles(trace, vdd)[1:]
    except energy.MeasureError as error:
        raise KeeperError(f"{folder / ENERGY_DATA}: {error}") from None
    keeper = read_keeper(folder / KEEPER_DATA)
    if keeper["time"] != trace.time:
        raise KeeperError(f"{folder / KEEPER_DATA}: its time points differ from those of {ENERGY_DATA}")

    # Charge by device and phase, less the current at the operating point
    devices, evaluation, whole = {}, 0.0, 0.0
    for label in KEEPERS.values():
        current = keeper[f"keeper_{label.lower()}"]
        leakage = current[0]
        total = high = 0.0
        for cycle in cycles:
            total += energy.integral(trace.time, current, cycle.start, cycle.end) - leakage * (cycle.end - cycle.start)
            high += energy.integral(trace.time, current, cycle.rise, cycle.fall) - leakage * (cycle.fall - cycle.rise)
        devices[label] = vdd * total / len(cycles) * energy.FJ
        evaluation += vdd * high / len(cycles) * energy.FJ
        whole += devices[label]
    return Share(cell=cell, keeper=whole, evaluation=evaluation, precharge=whole - evaluation, devices=devices,
                 cycles=len(cycles))


# signoff's figure

def signoff_figure(folder, corner):
    """The cell's energy per cycle at a corner, from the values.csv of a signoff sim of the bench."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise KeeperError(f"{path}: {error.strerror}; run signoff sim --out {folder} signoff/ipvane.toml "
                          f"{BENCH}") from None
    found = [row for row in rows if row.get("row") == SIGNOFF_ROW and row.get("where") == corner]
    if len(found) != 1:
        raise KeeperError(f"{path}: {len(found)} values of {SIGNOFF_ROW} at {corner}, expected one")
    try:
        value = float(found[0]["value"])
    except (TypeError, ValueError):
        raise KeeperError(f"{path}: {SIGNOFF_ROW} at {corner} is not a number: {found[0]['value']}") from None
    if not math.isfinite(value) or value <= 0:
        raise KeeperError(f"{path}: {SIGNOFF_ROW} at {corner} is {value}")
    return value


def agrees(measured, reference):
    return abs(measured - reference) <= AGREEMENT * reference


# Report

def report_lines(command, tree, args, names, results):
    """The Markdown report; results maps each corner to (Share, signoff's figure)."""
    t1, t2 = (names[label] for label in KEEPERS.values())
    lines = ["# Feedback PMOS share of the energy of ipv_dxor4_1", "",
             f"This file is generated. At commit {tree}, `{command}` wrote it from its own ngspice runs of the "
             f"sign-off bench `benches/{BENCH}.sp`, one run per corner and one thread per run, on a copy of the "
             f"extracted netlist `{args.netlist}`.", "",
             "## Method", "",
             f"T1 is the PMOS gated by Q between {POWER} and the input of Q's inverter, and T2 the one gated by QB. "
             f"In the extracted netlist they are {t1} and {t2}. The copy joins the source of each to {POWER} through "
             "a 0 V source inside the subcircuit, and every copy of the cell in the bench uses it. The runs take "
             "the kit's models as signoff writes them and the kit cells as `signoff extract` writes them.", "",
             "The cycles are those that `benches/energy.py` measures for a clocked cell: the first is left out, "
             "and each runs from midway through one low phase of PC to midway through the next. The energy through "
             f"T1 and T2 is {POWER} times the charge through both 0 V sources in a cycle, less their current at the "
             "operating point, as the mean over the cycles. Evaluation runs from PC rising through half the supply "
             "to PC falling through it, and precharge is the rest of the cycle. In evaluation the tree pulls one "
             "node low against its keeper until that node's output rises, and in precharge the same keeper helps to "
             "recharge the node once the output has fallen. The cell's energy per cycle is the total of "
             "`benches/energy.py` on the same run, and the share is the energy through T1 and T2 over it.",
             "",
             "## Figures", "",
             "| Corner | Cell (fJ per cycle) | T1 and T2 (fJ per cycle) | Share | T1 and T2 in evaluation (fJ) | "
             "T1 and T2 in precharge (fJ) |",
             "|---|---|---|---|---|---|"]
    for corner, (share, _) in results.items():
        lines.append(f"| {corner} | {share.cell:.2f} | {share.keeper:.2f} | {share.share:.1%} | "
                     f"{share.evaluation:.2f} | {share.precharge:.2f} |")
    lines += ["", "## Agreement with signoff", "",
              f"`signoff sim` of the unchanged bench, read from `{args.signoff}/spec/values.csv`, gives the cell's "
              f"energy per cycle beside that of these runs. They must agree within {AGREEMENT:.1%}. `make keeper` "
              "runs that `signoff sim` just before this script.", "",
              "| Corner | These runs (fJ) | signoff sim (fJ) | Difference | Agrees |", "|---|---|---|---|---|"]
    for corner, (share, reference) in results.items():
        lines.append(f"| {corner} | {share.cell:.3f} | {reference:.3f} | {(share.cell - reference) / reference:+.2%} "
                     f"| {'yes' if agrees(share.cell, reference) else 'no'} |")
    return lines


# Command

def arguments(argv):
    parser = argparse.ArgumentParser(prog="benches/keeper_dxor4.py",
                                     description=f"Measure the energy per cycle of {CELL} through its feedback "
                                                 "PMOS T1 and T2 in the FO4 bench, on the extracted cell.")
    parser.add_argument("--config", default="signoff/ipvane.toml")
    parser.add_argument("--netlist", default=f"build/extracted/{CELL}.spice")
    parser.add_argument("--signoff", default="build/keeper_dxor4/signoff",
                        help="folder of a signoff sim of the bench, whose energy figure these runs must meet")
    parser.add_argument("--out", default="build/keeper_dxor4")
    parser.add_argument("--report", default="build/keeper_dxor4/keeper_dxor4.md",
                        help=REPORT_HELP)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    start = time.monotonic()
    try:
        # The commit that the report names, checked before any run
        report = ROOT / args.report
        tree = report_commit(report)

        if shutil.which(NGSPICE) is None:
            raise KeeperError(f"{NGSPICE} is not on PATH")
        if not os.environ.get("PDK_ROOT"):
            raise KeeperError("PDK_ROOT is not set")
        if args.jobs < 1:
            raise KeeperError(f"--jobs {args.jobs} is not a count of workers")
        pdk_root = Path(os.environ["PDK_ROOT"])
        library = views.read_library(args.config, ROOT)
        corners = views.liberty_corners(library)

        # Rewrite the extracted cell
        netlist = ROOT / args.netlist
        try:
            text = netlist.read_text()
        except OSError as error:
            raise KeeperError(f"{netlist}: {error.strerror}; run make cells lef, then signoff extract "
                              f"signoff/ipvane.toml {CELL}") from None
        copy, names = rewrite(text, args.netlist)
        out = ROOT / args.out
        out.mkdir(parents=True, exist_ok=True)
        (out / f"{CELL}.spice").write_text(copy)
        log(f"T1 is {names['T1']} and T2 is {names['T2']}; wrote {args.out}/{CELL}.spice")

        # Decks of each corner
        bench = BENCH_DECK.read_text()
        cells = cells_text(copy, netlist.parent, bench_cells(bench) - {CELL})
        decks = {corner.name: deck_text(bench, corner, pdk_root, library.spice) for corner in corners}
        references = {corner.name: signoff_figure(ROOT / args.signoff, corner.name) for corner in corners}
    except (KeeperError, TreeError, views.ViewError, OSError) as error:
        log(f"FAILED {error}")
        return 1

    # Run and measure each corner
    def task(corner):
        folder = out / corner.name
        log(f"{corner.name}: ngspice runs {folder.relative_to(ROOT)}/run.sp")
        run(folder, decks[corner.name], cells, pdk_root, library.spice)
        found = measure(folder, corner.vdd)
        log(f"{corner.name}: cell {found.cell:.2f} fJ per cycle, T1 {found.devices['T1']:.2f} fJ and T2 "
            f"{found.devices['T2']:.2f} fJ, {found.share:.1%} ({found.evaluation:.2f} fJ in evaluation, "
            f"{found.precharge:.2f} fJ in precharge) over {found.cycles} cycles")
        return found

    log(f"{len(corners)} corners, {args.jobs} jobs, run folders in {args.out}")
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            shares = dict(zip([corner.name for corner in corners], pool.map(task, corners)))
    except KeeperError as error:
        log(f"FAILED {error}")
        return 1
    results = {name: (shares[name], references[name]) for name in shares}

    # Report
    command = " ".join(["$PYTHON_EXE benches/keeper_dxor4.py"] + list(sys.argv[1:] if argv is None else argv))
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(report_lines(command, tree, args, names, results)) + "\n")
    failed = [name for name, (share, reference) in results.items() if not agrees(share.cell, reference)]
    for name, (share, reference) in results.items():
        log(f"{name}: cell {share.cell:.3f} fJ here, {reference:.3f} fJ in signoff sim: "
            f"{'agrees' if name not in failed else 'FAILED to agree'}")
    log(f"wrote {args.report} in {time.monotonic() - start:.0f} s")
    if failed:
        log(f"FAILED: the cell's energy differs from signoff's by more than {AGREEMENT:.1%} at {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
