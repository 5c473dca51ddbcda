"""Characterisation runs."""

import json
import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import CancelledError, ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from decimal import ROUND_FLOOR, Decimal
from pathlib import Path

from char import deck, measure, views

# Pre-runs: a fast 5 ps edge. The settling time holds the slowest edge of the present cells (ipv_dxor4_1 at
# FO32 at the slow corner, whose output slew is near 2 ns) several times over.
PRE_SLEW = 5e-12
PRE_STEP = 2e-12
PRE_SETTLE = 12e-9

# Table runs: settle for six of the slowest output transitions; eight steps in the fastest one. Halving the
# step moved no delay, transition or energy of ipv_inv_8 at typ by more than 1% at the table points tried.
SETTLE_TRANSITIONS = 6
STEPS_PER_EDGE = 8

NGSPICE = "ngspice"

# Workers of the pool, and the ngspice processes that may run at once, whichever task starts them.
JOBS = 1
SLOTS = threading.BoundedSemaphore(JOBS)


class CharError(Exception):
    """A cell that could not be characterised."""


@dataclass
class Task:
    """One cell at one corner."""

    cell: views.Cell
    corner: views.Corner
    netlist: Path
    folder: Path
    output: Path
    pdk_root: Path
    spice: dict


def log(message):
    print(f"char: {message}", flush=True)


def function_of(cell):
    return lambda output, levels: views.evaluate(cell.functions[output], levels)


# Extraction

def extract(config, cells, root="."):
    """Netlists that `signoff extract` writes, flat and with the schematic's port order."""
    root = Path(root)
    if not cells:
        return {}
    if shutil.which("signoff") is None:
        raise CharError("signoff is not on PATH")
    command = ["signoff", "extract", str(config)] + [cell.name for cell in cells]
    log(" ".join(command))
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise CharError(f"{' '.join(command)} exited with {done.returncode}: "
                        f"{(done.stdout + done.stderr).strip()[-2000:]}")
    netlists = {}
    for cell in cells:
        path = root / "build" / "extracted" / f"{cell.name}.spice"
        if f"wrote build/extracted/{cell.name}.spice" not in done.stdout or not path.is_file():
            raise CharError(f"signoff extract wrote no {path}")
        header = re.search(rf"^\.subckt\s+{re.escape(cell.name)}\s+(.*)$", path.read_text(),
                           flags=re.M | re.I)
        if header is None or header.group(1).split() != cell.ports:
            raise CharError(f"{path}: subcircuit {cell.name} does not have the ports {cell.ports}")
        netlists[cell.name] = path
    return netlists


# One run

def run_ngspice(folder, name, text):
    """Run a deck in its folder; returns ngspice's output, errors included."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    try:
        with SLOTS:
            done = subprocess.run([NGSPICE, "-b", path.name], cwd=folder, capture_output=True, text=True,
                                  env=environment)
    except FileNotFoundError:
        raise CharError(f"{NGSPICE} is not on PATH") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CharError(f"{path}: ngspice exited with {done.returncode}; see {folder / (name + '.log')}")

    # ngspice writes its errors to stderr
    return done.stdout + done.stderr


def run_group(task, group, plan, stage):
    """Run one group's table and measure it."""
    cell, corner = task.cell, task.corner
    name = f"{stage}_{'_'.join(group.pins).lower()}"
    text = deck.deck(cell, group, corner, task.netlist, plan, task.pdk_root, function_of(cell), task.spice)
    start = time.monotonic()
    output = run_ngspice(task.folder, name, text)
    try:
        points = measure.parse(output, deck.names(cell, group), len(plan.slews), len(plan.loads))
        found = measure.figures(cell, group, corner.vdd, plan, points, function_of(cell))
    except measure.MeasureError as error:
        raise CharError(f"{task.folder / (name + '.log')}: {error}") from None
    log(f"{cell.name} at {corner.name}: {name} run, {len(plan.slews)} x {len(plan.loads)} points, "
        f"{time.monotonic() - start:.1f} s")
    return found


# One cell at one corner

def choose_plan(task, groups):
    """Index values and run timing from two short pre-runs.

    Loads run in seven equal ratios from FO1 to FO32, so that they scale with the cell's drive. FO1 is one
    input of the same cell: the largest input pin capacitance of the cell, which the first pre-run measures
    at no load (for a differential cell that is one pin of a pair on each rail, since each rail has its own
    load). Every load is rounded to three significant figures.

    Slews are the library's one axis, the same for every cell at both corners. The second pre-run, with a
    fast 5 ps input edge at FO1 and FO32, sets the run's time step from the fastest output transition and
    its settling time from the slowest. The runs are deterministic, so a rebuild gives the same tables.
    """
    capacitances = []
    for group in groups:
        found = run_group(task, group, pre_plan(), "capacitance")
        capacitances += [pin["capacitance"] for pin in found.capacitance.values()]
    loads = measure.choose_loads(capacitances)
    slews, plan = table_plan(loads, [run_group(task, group, pre_plan(loads), "transition") for group in groups])
    return slews, loads, plan


def pre_plan(loads=None):
    """A pre-run with the fast edge, at no load, or at FO1 and FO32 of the loads (pF)."""
    chosen = [0.0] if loads is None else [loads[0] / 1e12, loads[-1] / 1e12]
    return deck.Plan(slews=[PRE_SLEW], loads=chosen, step=PRE_STEP, settle=PRE_SETTLE)


def table_plan(loads, runs):
    """The library slews and the table plan, timed from the output transitions of the FO1 and FO32 pre-runs."""
    fanout_one, top = [], []
    for found in runs:
        for tables in found.tables.values():
            for key in ("rise_transition", "fall_transition"):
                fanout_one.append(tables[key][0][0])
                top.append(tables[key][0][1])
    slews = measure.library_slews()
    plan = deck.Plan(slews=[value / 1e9 for value in slews], loads=[value / 1e12 for value in loads],
                     step=min(fanout_one) / 1e9 / STEPS_PER_EDGE, settle=SETTLE_TRANSITIONS * max(top) / 1e9)
    return slews, plan


def max_capacitance(loads, arcs, limit):
    """The load at which the slowest output transition of the arcs reaches limit (ns).

    loads in pF; arcs are the output's arcs as JSON entries, whose tables hold one column per load. The load
    is interpolated linearly between the two table loads around the first crossing and rounded down to the
    Liberty file's six decimals. Where no transition passes the limit it is the last load, never beyond.
    """
    # Slowest transition at each load
    slowest = [max(row[column] for arc in arcs for key in ("rise_transition", "fall_transition") for row in arc[key])
               for column in range(len(loads))]
    if slowest[0] > limit:
        raise CharError(f"the smallest load {loads[0]} pF gives an output transition beyond {limit} ns")

    # First crossing of the limit
    for column in range(1, len(loads)):
        if slowest[column] > limit:
            share = (limit - slowest[column - 1]) / (slowest[column] - slowest[column - 1])
            found = loads[column - 1] + share * (loads[column] - loads[column - 1])
            return float(Decimal(repr(found)).quantize(Decimal("0.000001"), rounding=ROUND_FLOOR))
    return loads[-1]


def tidy(value):
    return float(f"{value:.6g}")


def tidy_table(rows):
    return [[tidy(value) for value in row] for row in rows]


def json_text(value, indent=0):
    """JSON with each value on one line where it fits in 100 characters, as a table's rows do."""
    text = json.dumps(value)
    if len(text) + indent <= 100 or not isinstance(value, (dict, list)) or not value:
        return text
    inner = " " * (indent + 1)
    if isinstance(value, dict):
        items = [f"{inner}{json.dumps(key)}: {json_text(item, indent + 1)}" for key, item in value.items()]
        return "{\n" + ",\n".join(items) + "\n" + " " * indent + "}"
    items = [f"{inner}{json_text(item, indent + 1)}" for item in value]
    return "[\n" + ",\n".join(items) + "\n" + " " * indent + "]"


def leakage_by_state(cell, runs):
    """Leakage of each state that the runs hold. Where two runs hold a state, the greater figure stands."""
    measured = {}
    for states in runs:
        for levels, value in states:
            when = views.when_text(levels, cell.inputs)
            measured[when] = max(value, measured.get(when, value))
    return measured


def characterise_static(task, data):
    """Fill a static cell's pins, leakage and arcs into its JSON data."""
    cell, corner = task.cell, task.corner
    try:
        groups = views.groups(cell)
    except views.ViewError as error:
        raise CharError(str(error)) from None

    # Index values, then the tables
    slews, loads, plan = choose_plan(task, groups)
    log(f"{cell.name} at {corner.name}: slews {slews} ns, loads {loads} pF")
    runs = [(group, run_group(task, group, plan, "table")) for group in groups]

    # Pins in port order
    capacitance = {pin: values for _, found in runs for pin, values in found.capacitance.items()}
    for port in cell.ports:
        if port in cell.inputs:
            data["pins"][port] = {"direction": "input",
                                  **{key: tidy(value) for key, value in capacitance[port].items()},
                                  "max_transition": slews[-1], "complementary": cell.partners.get(port)}
        elif port in cell.outputs:
            data["pins"][port] = {"direction": "output",
                                  "function": views.liberty_text(cell.functions[port]),
                                  "max_capacitance": loads[-1], "complementary": cell.partners.get(port)}

    # Leakage of every legal state
    measured = leakage_by_state(cell, [found.leakage for _, found in runs])
    for levels in views.legal_states(cell):
        when = views.when_text(levels, cell.inputs)
        if when not in measured:
            raise CharError(f"{cell.name} at {corner.name}: no run holds the legal state {when}")
        data["leakage"].append({"when": when, "value": tidy(measured[when])})

    # Arcs
    for group, found in runs:
        for arc in group.arcs:
            tables = found.tables[(arc.related_pin, arc.pin)]
            entry = {"related_pin": arc.related_pin, "pin": arc.pin, "sense": arc.sense,
                     "index_1": slews, "index_2": loads}
            for key in measure.TABLES:
                entry[key] = tidy_table(tables[key])
            data["arcs"].append(entry)
    limit_capacitance(data, slews[-1])


def limit_capacitance(data, limit):
    """Each output's max_capacitance, the load at which its slowest transition reaches the last input slew."""
    for name, pin in data["pins"].items():
        if pin["direction"] == "output":
            arcs = [arc for arc in data["arcs"] if arc["pin"] == name]
            try:
                pin["max_capacitance"] = max_capacitance(arcs[0]["index_2"], arcs, limit)
            except CharError as error:
                raise CharError(f"{data['cell']} output {name}: {error}") from None


def characterise(task):
    """Characterise one cell at one corner and write its JSON file."""
    cell, corner = task.cell, task.corner
    if task.output.exists():
        task.output.unlink()
    data = {"cell": cell.name, "corner": corner.as_json(), "area": cell.area, "supplies": dict(cell.supplies),
            "pins": {}, "leakage": [], "arcs": []}

    if cell.inputs:
        if task.folder.exists():
            shutil.rmtree(task.folder)
        task.folder.mkdir(parents=True)
        (task.folder / ".spiceinit").write_text(deck.spiceinit(task.pdk_root, task.spice))
        if cell.clock:
            # Imported here: the clocked flow uses this module's runs.
            from char import clocked
            clocked.characterise(task, data)
        else:
            characterise_static(task, data)

    # Written whole or not at all
    task.output.parent.mkdir(parents=True, exist_ok=True)
    partial = task.output.with_suffix(".json.partial")
    partial.write_text(json_text(data) + "\n")
    os.replace(partial, task.output)
    log(f"{cell.name} at {corner.name}: wrote {task.output}")


def characterise_all(tasks, jobs):
    """Run the tasks in a pool of jobs workers; returns the failures' messages."""
    global JOBS, SLOTS
    JOBS, SLOTS = jobs, threading.BoundedSemaphore(jobs)
    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(characterise, task): task for task in tasks}
        for future in as_completed(futures):
            task = futures[future]
            try:
                future.result()
            except CancelledError:
                failures.append(f"{task.cell.name} at {task.corner.name}: not run after an earlier failure")
            except (CharError, measure.MeasureError, views.ViewError) as error:
                failures.append(f"{task.cell.name} at {task.corner.name}: {error}")
                for other in futures:
                    other.cancel()
    return failures
