"""Sizing sweep of ipv_dxor4_1."""

import argparse
import itertools
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

# The project's packages lie one folder up when this file runs as a script.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import energy  # noqa: E402
from benches.tree import REPORT_HELP, TreeError, report_commit  # noqa: E402
from char import deck, views  # noqa: E402

CELL = "ipv_dxor4_1"
PEER = "sg13g2_xor2_1"
SCHEMATIC = ROOT / "cells" / "cdl" / f"{CELL}.cdl"
KIT_CDL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl")
FANOUT = 4

# Device roles by instance name in the schematic
ROLES = {"tree": r"MN[ABCD]\d", "footer": r"MNF", "precharge": r"MPC\d", "keeper": r"MT\d",
         "out_n": r"MNQB?", "out_p": r"MPQB?"}

# The swept widths in um; the footer's is a multiple of the tree's, drawn in as many fingers
GRID = {"tree": (0.3, 0.5, 0.74, 1.0), "footer": (1, 2), "precharge": (0.15, 0.3, 0.5), "keeper": (0.15, 0.3),
        "out": ((0.3, 0.5), (0.5, 0.74), (0.74, 1.12))}

# Bench timing in ns: PC high for 1 ns in each 2 ns cycle, data moving while PC is low
CYCLE_NS, HIGH_NS, RAMP_NS, CYCLES = 2.0, 1.0, 0.04, 3


class SweepError(Exception):
    """A sweep that can't give its figures."""


@dataclass(frozen=True)
class Size:
    """One point of the sweep, widths in um."""

    tree: float
    footer: int
    precharge: float
    keeper: float
    out_n: float
    out_p: float

    def widths(self):
        """Width and fingers of each role."""
        return {"tree": (self.tree, 1), "footer": (round(self.tree * self.footer, 3), self.footer),
                "precharge": (self.precharge, 1), "keeper": (self.keeper, 1),
                "out_n": (self.out_n, 1), "out_p": (self.out_p, 1)}

    def label(self):
        return (f"tree {self.tree:g}, footer {self.footer} x, precharge {self.precharge:g}, "
                f"keeper {self.keeper:g}, output {self.out_n:g}/{self.out_p:g}")


def grid():
    return [Size(tree, footer, precharge, keeper, out_n, out_p) for tree, footer, precharge, keeper, (out_n, out_p)
            in itertools.product(GRID["tree"], GRID["footer"], GRID["precharge"], GRID["keeper"], GRID["out"])]


# Netlists

def subcircuit(text, name):
    """One subcircuit of a CDL text, with its devices as X instances of the kit's MOS subcircuits."""
    found = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s.*?^\.ENDS", text, flags=re.M | re.S | re.I)
    if found is None:
        raise SweepError(f"no subcircuit {name}")
    lines = []
    for line in found.group(0).splitlines():
        if line.startswith("*"):
            continue
        if line[:1].upper() == "M":
            line = "X" + line[1:]
        lines.append(line)
    return "\n".join(lines)


def sized(text, size):
    """The cell's subcircuit with each device's width and fingers set by its role."""
    widths = size.widths()
    lines = []
    for line in subcircuit(text, CELL).splitlines():
        if line[:1] != "X":
            lines.append(line)
            continue
        name = "M" + line.split()[0][1:]
        roles = [role for role, pattern in ROLES.items() if re.fullmatch(pattern, name)]
        if len(roles) != 1:
            raise SweepError(f"device {name} has {len(roles)} roles")
        width, fingers = widths[roles[0]]
        line, count = re.subn(r"\bw=\S+", f"w={width:g}u", line)
        line, fingers_set = re.subn(r"\bng=\S+", f"ng={fingers}", line)
        if count != 1 or fingers_set != 1:
            raise SweepError(f"device {name} has no single w= and ng=")
        lines.append(line)
    return "\n".join(lines)


def cell_deck(header, netlist):
    """ipv_dxor4_1 driven by a PC ramp, with A moving in each precharge, and four copies on each output."""
    pc, a = [], []
    for cycle in range(CYCLES):
        rise = 0.5 + cycle * CYCLE_NS
        pc += [f"{rise:g}n 0", f"{rise + RAMP_NS:g}n {{vdd}}", f"{rise + HIGH_NS:g}n {{vdd}}",
               f"{rise + HIGH_NS + RAMP_NS:g}n 0"]

        # A moves in the precharge after each cycle, so that Q and QB rise in turn
        before, after = ("0", "{vdd}") if cycle % 2 == 0 else ("{vdd}", "0")
        move = rise + HIGH_NS + 0.4
        a += [f"{move:g}n {before}", f"{move + RAMP_NS:g}n {after}"]
    stop = 0.5 + CYCLES * CYCLE_NS
    lines = [f"* {CELL} at fanout of {FANOUT}", header, netlist,
             "vdd VDD 0 {vdd}", "vload VLOAD 0 {vdd}", "vss VSS 0 0",
             f"vpc PC 0 PWL(0 0 {' '.join(pc)})",
             f"va A 0 PWL(0 0 {' '.join(a)})",
             "ba AB 0 V = {vdd} - v(a)",
             "vlow LOW 0 0", "vhigh HIGH 0 {vdd}",
             f"xdut A AB LOW HIGH LOW HIGH LOW HIGH PC Q QB VDD VSS {CELL}",
             "vsenseq Q LQ 0", "vsenseqb QB LQB 0"]
    for copy in range(FANOUT):
        lines.append(f"xload{copy} LQ LQB LOW HIGH LOW HIGH LOW HIGH LOW Z{copy} ZB{copy} VLOAD VSS {CELL}")
    lines += [".control", "set num_threads=1", f"tran 1p {stop}n",
              "set wr_singlescale", "set wr_vecnames",
              "let input = v(pc)", "let out_q = v(q)", "let out_qb = v(qb)", "let supply = i(vdd)",
              "let clock_supply = i(vpc)", "let load_q = i(vsenseq)", "let load_qb = i(vsenseqb)",
              "wrdata cell.data input out_q out_qb supply clock_supply load_q load_qb", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def peer_deck(header, netlist):
    """Three sg13g2_xor2_1 as an XOR4 tree of two levels, A moving once per cycle at fanout of 4.

    A copy of the peer cell, fed by a ramp, drives A together with three more inputs, so that A's edge is
    an FO4 edge, and the tree's output drives four inputs.
    """
    lines = [f"* XOR4 tree of three {PEER} at fanout of {FANOUT}", header, netlist,
             "vdd VDD 0 {vdd}", "vdrive VDRIVE 0 {vdd}", "vload VLOAD 0 {vdd}", "vss VSS 0 0",
             "vramp RAMP 0 PWL(0 0 0.5n 0 0.54n {vdd} 3n {vdd} 3.04n 0)", "vlow LOW 0 0",
             f"xdrive A RAMP LOW VDRIVE VSS {PEER}"]
    lines += [f"xside{copy} S{copy} A LOW VLOAD VSS {PEER}" for copy in range(FANOUT - 1)]
    lines += [f"xfirst XAB A LOW VDD VSS {PEER}", f"xsecond XCD LOW LOW VDD VSS {PEER}",
              f"xlast X XAB XCD VDD VSS {PEER}", "vsense X LX 0"]
    lines += [f"xload{copy} Z{copy} LX LOW VLOAD VSS {PEER}" for copy in range(FANOUT)]
    lines += [".control", "set num_threads=1", "tran 1p 5.5n",
              "set wr_singlescale", "set wr_vecnames",
              "let input = v(a)", "let out_x = v(x)", "let supply = i(vdd)", "let load_x = i(vsense)",
              "wrdata peer.data input out_x supply load_x", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Runs

def run(folder, name, text, pdk_root, reuse=False):
    """Run one deck in its own folder with one thread; returns its waveform file.

    With reuse, a folder whose deck and start-up file are the same and whose run finished is not run again.
    """
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = deck.spiceinit(pdk_root)
    paths = {"deck": folder / f"{name}.sp", "init": folder / ".spiceinit", "done": folder / f"{name}.done"}
    if (reuse and paths["done"].is_file() and paths["deck"].read_text() == text
            and paths["init"].read_text() == spiceinit):
        return folder / f"{name}.data"
    paths["done"].unlink(missing_ok=True)
    paths["init"].write_text(spiceinit)
    paths["deck"].write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SweepError(f"{folder / name}.sp: ngspice exited with {done.returncode}")
    paths["done"].write_text("ngspice exited with 0\n")
    return folder / f"{name}.data"


def cell_figures(path, vdd):
    """Evaluation delay (worse of Q and QB) and energy per cycle, the first cycle left out as a start-up."""
    trace = energy.read(path)
    measured = energy.cycles(trace, vdd)[1:]
    if sorted(cycle.rising for cycle in measured) != ["q", "qb"]:
        raise SweepError(f"{path}: Q and QB must each rise once after the first cycle")
    delay = max(cycle.output_rise - cycle.rise for cycle in measured) * energy.PS
    return {"delay_ps": delay,
            "energy_fj": sum(cycle.energy for cycle in measured) / len(measured) * energy.FJ,
            "clock_fj": sum(cycle.clock_energy for cycle in measured) / len(measured) * energy.FJ}


def peer_figures(path, vdd):
    """Delay (worse of rise and fall) and energy per input event of the peer tree."""
    found = energy.figures("peer", energy.read(path), vdd)
    return {"delay_ps": max(found["delay_rise_ps_peer"], found["delay_fall_ps_peer"]),
            "energy_fj": found["energy_total_fj_peer"]}


def fitting(results, limits):
    """Sizes whose delay at each corner is within that corner's limit, least typical energy first."""
    found = [size for size, corners in results.items()
             if all(isinstance(corners[corner], dict) and corners[corner]["delay_ps"] <= limit
                    for corner, limit in limits.items())]
    first = next(iter(limits))
    return sorted(found, key=lambda size: results[size][first]["energy_fj"])


def choose(results, limits):
    """The size with the least typical energy whose delay at each corner is within that corner's limit.

    results maps each size to {corner: figures}, where figures is a text instead for a size that did not
    work at that corner; limits maps each corner to the greatest delay allowed. A tie in energy goes to the
    size listed first.
    """
    found = fitting(results, limits)
    if not found:
        raise SweepError("no size keeps within the peer's delay at every corner")
    return found[0]


def table(results, chosen, skewed, typical, slow):
    """The sweep as Markdown rows, least typical energy first, sizes that failed last."""
    def cells(figures):
        if not isinstance(figures, dict):
            return f"{figures} | "
        return f"{figures['delay_ps']:.1f} | {figures['energy_fj']:.2f}"

    def order(size):
        figures = results[size][typical]
        return (0, figures["energy_fj"]) if isinstance(figures, dict) else (1, 0.0)

    lines = [f"| Size (um) | {typical} delay (ps) | {typical} energy (fJ) | {slow} delay (ps) | {slow} energy (fJ) |",
             "|---|---|---|---|---|"]
    for size in sorted(results, key=order):
        mark = " (chosen)" if size == chosen else (" (fails a skewed corner)" if size in skewed else "")
        lines.append(f"| {size.label()}{mark} | {cells(results[size][typical])} | {cells(results[size][slow])} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/size_dxor4.py",
                                     description="Sweep the sizes of ipv_dxor4_1 at schematic level.")
    parser.add_argument("--config", default="signoff/ipvane.toml")
    parser.add_argument("--out", default="build/size_dxor4")
    parser.add_argument("--report", default="build/size_dxor4/size_dxor4.md",
                        help=REPORT_HELP)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--reuse", action="store_true", help="keep finished runs whose decks are unchanged")
    args = parser.parse_args(argv)

    root = os.environ.get("PDK_ROOT")
    if not root:
        print("size: PDK_ROOT is not set", file=sys.stderr)
        return 1
    pdk_root = Path(root)
    try:
        library = views.read_library(args.config, ROOT)
        corners = views.liberty_corners(library)
        others = [corner for name, corner in library.corners.items() if name not in views.LIBERTY_CORNERS]
        schematic = SCHEMATIC.read_text()
        peer_netlist = subcircuit((pdk_root / KIT_CDL).read_text(), PEER)
        sizes = grid()
        tree_commit = report_commit(ROOT / args.report)
    except (OSError, TreeError, views.ViewError, SweepError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    out = ROOT / args.out
    print(f"size: {len(sizes)} sizes at {len(corners)} corners, {args.jobs} jobs", flush=True)

    def peer_task(corner):
        path = run(out / corner.name / "peer", "peer", peer_deck(deck.model_header(corner, pdk_root), peer_netlist),
                   pdk_root, args.reuse)
        return corner.name, peer_figures(path, corner.vdd)

    # A size whose cell does not evaluate, precharge and settle is no candidate; its reason is listed.
    def cell_task(item):
        index, size, corner = item
        path = run(out / corner.name / f"size{index:03d}", "cell",
                   cell_deck(deck.model_header(corner, pdk_root), sized(schematic, size)), pdk_root, args.reuse)
        try:
            return size, corner.name, cell_figures(path, corner.vdd)
        except (SweepError, energy.MeasureError) as error:
            return size, corner.name, f"fails: {error}"

    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:

            # Peer and every size at the Liberty corners
            peers = dict(pool.map(peer_task, corners))
            results = {size: {} for size in sizes}
            items = [(index, size, corner) for index, size in enumerate(sizes) for corner in corners]
            for size, corner, figures in pool.map(cell_task, items):
                results[size][corner] = figures
            limits = {corner.name: peers[corner.name]["delay_ps"] for corner in corners}
            candidates = fitting(results, limits)

            # The least energy that also switches at every skewed corner
            chosen, skewed = None, {}
            for size in candidates:
                index = sizes.index(size)
                found = list(pool.map(cell_task, [(index, size, corner) for corner in others]))
                failures = [f"{corner}, where {figures.removeprefix('fails: ')}" for _, corner, figures in found
                            if not isinstance(figures, dict)]
                print(f"size: {size.label()}: {'works at the skewed corners' if not failures else 'fails at ' + failures[0]}",
                      flush=True)
                if not failures:
                    chosen = size
                    break
                skewed[size] = failures
        if chosen is None:
            raise SweepError("no size within the peer's delay switches at every skewed corner")
    except (SweepError, energy.MeasureError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1

    # Report
    typical, slow = corners[0].name, corners[1].name
    lines = ["# Sizing sweep of ipv_dxor4_1", "",
             f"This file is generated. At commit {tree_commit}, `$PYTHON_EXE benches/size_dxor4.py` wrote it from "
             f"{len(sizes)} sizes at schematic level, each simulated at {typical} and {slow}.", "",
             f"The peer, an XOR4 tree of three {PEER} at fanout of {FANOUT}, takes "
             f"{peers[typical]['delay_ps']:.1f} ps and {peers[typical]['energy_fj']:.2f} fJ per input event at "
             f"{typical}, and {peers[slow]['delay_ps']:.1f} ps and {peers[slow]['energy_fj']:.2f} fJ at {slow}. "
             "A size fits where its evaluation delay is within the peer's delay at both corners. The chosen size "
             "has the least energy per cycle at the typical corner of those that fit and also switch at "
             f"{', '.join(corner.name for corner in others)}.", "",
             f"The chosen size is {chosen.label()}. Its clock pin draws "
             f"{results[chosen][typical]['clock_fj']:.2f} fJ of its energy per cycle at {typical}.", ""]
    lines += [f"{size.label()} fails at {failures[0]}." for size, failures in skewed.items()]
    lines += [""] if skewed else []
    lines += table(results, chosen, skewed, typical, slow)
    report = ROOT / args.report
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    print(f"size: chosen {chosen.label()}; wrote {report}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
