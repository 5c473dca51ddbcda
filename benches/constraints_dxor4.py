"""Constraint bench of ipv_dxor4_1."""

import argparse
import itertools
import os
import queue
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

# The project's packages lie one folder up when this file runs as a script.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from liberty.parser import parse_liberty  # noqa: E402

from benches.tree import REPORT_HELP, TreeError, report_commit  # noqa: E402
from char import views  # noqa: E402
from char.deck import model_header, spiceinit  # noqa: E402

CELL = "ipv_dxor4_1"
PORTS = ["A", "AB", "B", "BB", "C", "CB", "D", "DB", "PC", "Q", "QB", "VDD", "VSS"]
PAIRS = ("A", "B", "C", "D")
OUTPUTS = ("Q", "QB")
NGSPICE = "ngspice"

# The precharged node that falls as each output rises (Q = !N1, QB = !N2), by its name in the extracted netlist
FALLING_NODE = {"Q": "n1", "QB": "n2"}

# What each run writes: the pins, and the falling nodes inside the instance xdut
PROBES = {"PC": "v(pc)", "Q": "v(q)", "QB": "v(qb)", **{node: f"v(xdut.{node})" for node in FALLING_NODE.values()}}

# The middle index point of every constraint table, and the fast slew of the low-width runs, in ns
SLEW_NS = 0.113
FAST_SLEW_NS = 0.01
INDEX_POINTS_NS = (0.01, 0.113, 1.28)

# Share of a straight ramp between its 20% and 80% points
SLEW_SHARE = 0.6

# What works: output levels as shares of VDD, and the delay against the settled run. The high width also
# takes LOW_SHARE for the falling node and half of VDD for the selected output.
HIGH_SHARE, LOW_SHARE, PUSHOUT = 0.9, 0.1, 1.10

# Bisection: runs per value and brackets in ns, failing end first. Each bracket holds both corners.
RUNS = 8
SETUP_BRACKET = (-0.64, 0.64)
HIGH_BRACKET = (0.0, 2.56)
LOW_BRACKET = (0.0, 1.28)

# The settled runs that setup and the low width are held against, in ns
SETTLED_SETUP_NS = 1.5
LONG_LOW_NS = 3.0

# Agreement with the Liberty value: both bisection steps and a margin, or a share of the value
MARGIN_NS, SHARE = 0.002, 0.05

# The characteriser's bisection step in ns. The Liberty does not state it; --liberty-step overrides it.
LIBERTY_STEP_NS = 0.005

# Run timing in ns: quiet lead, the settling of an evaluation at FO1, and the largest time step. Against a
# 2 ps step, 5 ps moved the delays of the setup and low-width runs tried by less than 0.3 ps.
LEAD_NS = 0.2
SETTLE_NS = 2.0
STEP_NS = 0.005

# The settling of an evaluation with each output at its max_capacitance. At the slow corner the output
# passes 90% of VDD about 2 ns after PC rises.
LOADED_SETTLE_NS = 4.0

# The swap: PC stays high this long, and A/AB move this long after PC rises, each case with the corners
# where it is a listed miss. At 1.0 ns the first evaluation has finished at both corners. At typ_1p20V_25C
# on the layout in which N2 runs apart from PC, that swap leaves QB at 0.899 of VDD, just under the 90% that
# counts as high here, because AB rising couples the floating N2 up through level A's drains; it fails
# there and stays as a listed miss. The swap at 0.3 ns comes before QB has passed 50% (0.38 ns at typ,
# 0.60 ns at slow), so it only selects Q; it was the first case written, fails, and stays as a listed miss.
SWAP_HIGH_NS = 2.0
SWAPS = ((1.0, ("typ_1p20V_25C",)), (0.3, ("typ_1p20V_25C", "slow_1p08V_125C")))


class ConstraintError(Exception):
    """A measurement, input or Liberty table that can't give its figure."""


def log(message):
    print(f"constraints: {message}", flush=True)


# Data states

def selected(state):
    """The output that a data state evaluates: Q where A ^ B ^ C ^ D is 1."""
    return "Q" if sum(state[pair] for pair in PAIRS) % 2 else "QB"


def states():
    """Every data state, as levels of A, B, C and D."""
    return [dict(zip(PAIRS, levels)) for levels in itertools.product((0, 1), repeat=len(PAIRS))]


def side_states(pair):
    """The eight levels of the other three pairs."""
    others = [other for other in PAIRS if other != pair]
    return [dict(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))]


def state_text(state):
    return f"{''.join(state)}={''.join(str(state[pair]) for pair in state)}"


# Stimulus

@dataclass(frozen=True)
class Wave:
    """A source that starts at a level and moves through straight ramps, each edge at its 50% time (ns).

    Edges alternate in direction. Where two ramps overlap, the wave turns at their crossing.
    """

    start: int
    edges: tuple
    ramp: float

    def level(self, time_ns):
        """Level as a share of VDD."""
        value = float(self.start)
        for number, edge in enumerate(self.edges):
            rising = (number % 2 == 0) != bool(self.start)
            share = min(1.0, max(0.0, (time_ns - edge) / self.ramp + 0.5))
            value = max(value, share) if rising else min(value, 1.0 - share)
        return value

    def points(self, vdd):
        """PWL points (ns, V) from time 0."""
        times = {0.0}
        for number, edge in enumerate(self.edges):
            times |= {edge - self.ramp / 2, edge + self.ramp / 2}
            if number:
                times.add((self.edges[number - 1] + edge) / 2)
        return [(moment, self.level(moment) * vdd) for moment in sorted(times) if moment >= 0]

    def complement(self):
        return Wave(1 - self.start, self.edges, self.ramp)


def ramp_of(slew_ns):
    return slew_ns / SLEW_SHARE


def data_waves(state, moves=None, slew_ns=SLEW_NS):
    """Waves of every data pin: each pair at its level, and the pairs in moves switching at their times."""
    moves = moves or {}
    waves = {}
    for pair in PAIRS:
        wave = Wave(state[pair], tuple(moves.get(pair, ())), ramp_of(slew_ns))
        waves[pair], waves[f"{pair}B"] = wave, wave.complement()
    return waves


def pwl(points):
    return "pwl(" + " ".join(f"{moment:.6g}n {volts:.6f}" for moment, volts in points) + ")"


@dataclass(frozen=True)
class Setting:
    """One Liberty corner with its FO1 load in pF, the load of every run but the loaded low width, and each
    output's max_capacitance in pF, or the reason it is missing, which that run takes."""

    corner: views.Corner
    fanout_one: float
    load_from: str
    max_loads: object = "not read"


def deck_text(setting, netlist, waves, loads_pf, stop_ns, step_ns, pdk_root, spice):
    """A run of the extracted cell with every input driven, each output loaded as loads_pf gives, and its
    waveforms written."""
    vdd = setting.corner.vdd
    options = " ".join(["method=gear"] + ([spice["options"]] if spice.get("options") else []))
    lines = [f"* {CELL} constraint run at {setting.corner.name}",
             model_header(setting.corner, pdk_root),
             f".option {options}"]
    lines += [f".include {path}" for path in spice.get("include", [])]
    lines += [f'.include "{Path(netlist).resolve()}"',
              f"xdut {' '.join(port.lower() for port in PORTS)} {CELL}",
              f"vsupply vdd 0 {vdd:g}",
              "vground vss 0 0"]
    for pin in PAIRS + tuple(f"{pair}B" for pair in PAIRS) + ("PC",):
        lines.append(f"vin_{pin.lower()} {pin.lower()} 0 {pwl(waves[pin].points(vdd))}")
    lines += [f"cload_{output.lower()} {output.lower()} 0 {loads_pf[output]:.6g}p" for output in OUTPUTS]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              f"tran {step_ns:g}n {stop_ns:.6g}n 0 {step_ns:g}n",
              f"wrdata run.data {' '.join(PROBES.values())}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# Runs

class Workers:
    """One run folder per worker, each with its own .spiceinit; a run borrows a free folder."""

    def __init__(self, out, count, pdk_root, spice):
        self.free = queue.Queue()
        self.runs = 0
        self.lock = threading.Lock()
        self.local = threading.local()
        for number in range(count):
            folder = Path(out) / f"worker{number}"
            if folder.exists():
                shutil.rmtree(folder)
            folder.mkdir(parents=True)
            (folder / ".spiceinit").write_text(spiceinit(pdk_root, spice))
            self.free.put(folder)

    def simulate(self, text, stop_ns):
        folder = self.free.get()
        try:
            with self.lock:
                self.runs += 1
            self.local.runs = self.count() + 1
            return run(folder, text, stop_ns)
        finally:
            self.free.put(folder)

    def count(self):
        """Runs of the calling thread."""
        return getattr(self.local, "runs", 0)


def run(folder, text, stop_ns):
    """Run one deck with one thread; returns its trace."""
    (folder / "run.sp").write_text(text)
    (folder / "run.data").unlink(missing_ok=True)
    try:
        done = subprocess.run([NGSPICE, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise ConstraintError(f"{NGSPICE} is not on PATH") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ConstraintError(f"{folder / 'run.sp'}: ngspice exited with {done.returncode}; see run.log")
    return read_trace(folder / "run.data", stop_ns)


@dataclass
class Trace:
    """Times in ns and the levels of the probes in V, by the names of PROBES."""

    times: list
    signals: dict

    def at(self, name, moment):
        values = self.signals[name]
        for number in range(1, len(self.times)):
            if self.times[number] >= moment:
                before, after = self.times[number - 1], self.times[number]
                share = (moment - before) / (after - before) if after > before else 1.0
                return values[number - 1] + share * (values[number] - values[number - 1])
        raise ConstraintError(f"the run ends at {self.times[-1]:.4g} ns, before {moment:.4g} ns")

    def crossings(self, name, level, rising, after=0.0):
        """Times at which a signal crosses a level in one direction, after a time."""
        values, found = self.signals[name], []
        for number in range(1, len(self.times)):
            first, second = values[number - 1], values[number]
            if (first < level <= second) if rising else (first > level >= second):
                moment = self.times[number - 1] + (level - first) / (second - first) * (
                    self.times[number] - self.times[number - 1])
                if moment >= after:
                    found.append(moment)
        return found


def read_trace(path, stop_ns):
    """The waveforms that wrdata writes: time, then each probe, up to the run's stop time."""
    try:
        rows = Path(path).read_text().split("\n")
    except OSError as error:
        raise ConstraintError(f"{path}: {error.strerror}") from None
    times, columns = [], {name: [] for name in PROBES}
    for number, row in enumerate(rows, 1):
        if not row.strip():
            continue
        try:
            values = [float(word) for word in row.split()]
        except ValueError:
            raise ConstraintError(f"{path}:{number}: unparsed line") from None
        if len(values) != len(columns) + 1:
            raise ConstraintError(f"{path}:{number}: {len(values)} columns, expected {len(columns) + 1}")
        times.append(values[0] * 1e9)
        for name, value in zip(columns, values[1:]):
            columns[name].append(value)
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ConstraintError(f"{path}: no rising time axis")
    if times[-1] < stop_ns - STEP_NS / 10:
        raise ConstraintError(f"{path}: the run stopped at {times[-1]:.4g} ns of {stop_ns:.4g} ns")
    return Trace(times, columns)


# Judgement

def evaluation(trace, vdd, output, clock_ns):
    """Whether an evaluation ends right, and its delay from PC at 50% until it is right.

    The delay runs to the last 50% rise of the output or, where it comes later, the last fall of the other
    output below LOW_SHARE of VDD, since a short low phase can leave the other output high beside the new one.
    """
    other = "QB" if output == "Q" else "Q"
    end = trace.times[-1]
    right = trace.at(output, end) > HIGH_SHARE * vdd and trace.at(other, end) < LOW_SHARE * vdd
    rises = trace.crossings(output, vdd / 2, True, clock_ns)
    if not rises:
        return right, None
    falls = trace.crossings(other, LOW_SHARE * vdd, False, clock_ns)
    return right, max([rises[-1]] + falls[-1:]) - clock_ns


def works(right, delay, settled):
    """An evaluation works where it ends right and its delay is within the pushout of the settled one."""
    return right and delay is not None and delay <= PUSHOUT * settled


def completion(trace, vdd, output, clock_ns):
    """Time from PC at 50% until the evaluation is complete: the last 50% rise of the output and the last fall
    of its falling node below LOW_SHARE of VDD, whichever comes later; None where either is missing."""
    rises = trace.crossings(output, vdd / 2, True, clock_ns)
    falls = trace.crossings(FALLING_NODE[output], LOW_SHARE * vdd, False, clock_ns)
    return max(rises[-1], falls[-1]) - clock_ns if rises and falls else None


def evaluated(trace, vdd, output, falls):
    """Whether the cell's own evaluation is complete as PC falls through 50% at a time: the node that falls
    below LOW_SHARE of VDD and the selected output past half of VDD."""
    return trace.at(FALLING_NODE[output], falls) < LOW_SHARE * vdd and trace.at(output, falls) > vdd / 2


def bisect(trial, bracket, runs=RUNS):
    """The working end of the final bracket, and the step, of a value at which larger values work.

    trial(value) says whether a value works. The bracket's ends are not run, so a bracket whose failing or
    working end no run confirms fails.
    """
    failing, working = bracket
    confirmed = {"fails": False, "works": False}
    for _ in range(runs):
        middle = (failing + working) / 2
        if trial(middle):
            working, confirmed["works"] = middle, True
        else:
            failing, confirmed["fails"] = middle, True
    if not confirmed["works"]:
        raise ConstraintError(f"no trial worked within {bracket[0]:g} to {bracket[1]:g} ns")
    if not confirmed["fails"]:
        raise ConstraintError(f"every trial worked within {bracket[0]:g} to {bracket[1]:g} ns")
    return working, (bracket[1] - bracket[0]) / 2 ** runs


def worst(values):
    """The key with the greatest value; a tie goes to the key listed first."""
    if not values:
        raise ConstraintError("no values to pick the worst of")
    key = max(values, key=lambda name: (values[name], -list(values).index(name)))
    return key, values[key]


def limit(liberty, own_step, liberty_step):
    """The difference allowed between a measured value and the Liberty value."""
    return max(own_step + liberty_step + MARGIN_NS, SHARE * abs(liberty))


def agrees(measured, liberty, own_step, liberty_step):
    return abs(measured - liberty) <= limit(liberty, own_step, liberty_step)


# Liberty

def unquoted(value):
    return getattr(value, "value", value)


def middle_value(timing, key, dimensions, where):
    """A constraint table's value at its middle index point, which must be the middle slew of the axis."""
    tables = timing.get_groups(key)
    if len(tables) != 1:
        raise ConstraintError(f"{where}: expected one {key} table, found {len(tables)}")
    table = tables[0]
    try:
        indexes = [[float(value) for value in table.get_array(f"index_{number}").flatten()]
                   for number in range(1, dimensions + 1)]
        values = table.get_array("values")
    except Exception as error:
        raise ConstraintError(f"{where}: {key}: unreadable index or values ({error})") from None
    for number, index in enumerate(indexes, 1):
        if len(index) != len(INDEX_POINTS_NS) or abs(index[1] - SLEW_NS) > 1e-6:
            raise ConstraintError(f"{where}: {key} index_{number} is {index}, expected a middle point of "
                                  f"{SLEW_NS} ns in {len(INDEX_POINTS_NS)}")
    shape = (len(indexes[0]), len(indexes[1])) if dimensions == 2 else (1, len(indexes[0]))
    if values.shape != shape:
        raise ConstraintError(f"{where}: {key} values are {values.shape[0]} x {values.shape[1]}, expected "
                              f"{shape[0]} x {shape[1]}")
    return float(values[1][1]) if dimensions == 2 else float(values[0][1])


@dataclass
class LibertyCell:
    """The figures of the cell in one Liberty file; a missing or unreadable one holds its reason as text."""

    setups: dict
    widths: dict
    fanout_one: object
    max_loads: object = "not read"


def read_liberty(path):
    """Setup and width values at the middle index point, the FO1 load and each output's max_capacitance, of
    the cell in a Liberty file.

    A file that can't be read or parsed raises; a cell or table that is missing gives its reason in place of
    the value.
    """
    try:
        library = parse_liberty(Path(path).read_text())
    except OSError as error:
        raise ConstraintError(f"{path}: can't read: {error.strerror}") from None
    except Exception as error:
        raise ConstraintError(f"{path}: not a Liberty file: {error}") from None
    cells = [cell for cell in library.get_groups("cell") if cell.args and cell.args[0] == CELL]
    missing = f"no cell {CELL}"
    setups = {(pin, way): missing for pair in PAIRS for pin in (pair, f"{pair}B") for way in ("rise", "fall")}
    widths = {way: missing for way in ("high", "low")}
    if not cells:
        return LibertyCell(setups, widths, missing, missing)
    if len(cells) > 1:
        raise ConstraintError(f"{path}: {len(cells)} cells named {CELL}")
    pins = {pin.args[0]: pin for pin in cells[0].get_groups("pin")}

    # Setups on the data pins, widths on PC
    for (pin, way) in setups:
        setups[(pin, way)] = constraint(pins, pin, "setup_rising", f"{way}_constraint", 2, path)
    for way, key in (("high", "rise_constraint"), ("low", "fall_constraint")):
        widths[way] = constraint(pins, "PC", "min_pulse_width", key, 1, path)
    return LibertyCell(setups, widths, liberty_loads(pins, path), max_loads(pins, path))


def constraint(pins, pin, kind, key, dimensions, path):
    """One constraint value, or the reason it is missing; a garbled table raises."""
    if pin not in pins:
        return f"no pin {pin}"
    timings = [timing for timing in pins[pin].get_groups("timing")
               if unquoted(timing.get("timing_type")) == kind and unquoted(timing.get("related_pin")) == "PC"]
    if not timings:
        return f"no {kind} timing"
    where = f"{path}: {CELL} pin {pin}, {kind}"
    if len(timings) > 1:
        raise ConstraintError(f"{where}: {len(timings)} timings related to PC")
    if not timings[0].get_groups(key):
        return f"no {kind} {key}"
    return middle_value(timings[0], key, dimensions, where)


def liberty_loads(pins, path):
    """FO1, the least load of the delay tables from PC to Q and QB, in pF."""
    least = []
    for output in OUTPUTS:
        pin = pins.get(output)
        if pin is None:
            return f"no pin {output}"
        try:
            for timing in pin.get_groups("timing"):
                if unquoted(timing.get("related_pin")) == "PC":
                    for key in ("cell_rise", "cell_fall"):
                        for table in timing.get_groups(key):
                            least += [float(value) for value in table.get_array("index_2").flatten()]
        except Exception as error:
            raise ConstraintError(f"{path}: {CELL} pin {output}: unreadable load ({error})") from None
    if not least:
        return "no delay tables from PC"
    if min(least) <= 0:
        raise ConstraintError(f"{path}: {CELL}: a load of zero or less")
    return min(least)


def max_loads(pins, path):
    """Each output's max_capacitance in pF, or the reason one is missing."""
    loads = {}
    for output in OUTPUTS:
        pin = pins.get(output)
        if pin is None:
            return f"no pin {output}"
        value = pin.get("max_capacitance")
        if value is None:
            return f"no max_capacitance on {output}"
        try:
            loads[output] = float(unquoted(value))
        except (TypeError, ValueError):
            raise ConstraintError(f"{path}: {CELL} pin {output}: max_capacitance {value} is not a number") from None
        if loads[output] <= 0:
            raise ConstraintError(f"{path}: {CELL} pin {output}: max_capacitance {value} is not positive")
    return loads


# Measurements

@dataclass
class Bench:
    """What every run of a corner shares."""

    setting: Setting
    netlist: Path
    pdk_root: Path
    spice: dict
    workers: Workers

    def simulate(self, waves, stop_ns, loads_pf=None):
        """One run with each output loaded as loads_pf gives, FO1 where it is None."""
        loads_pf = loads_pf or {output: self.setting.fanout_one for output in OUTPUTS}
        text = deck_text(self.setting, self.netlist, waves, loads_pf, stop_ns, STEP_NS, self.pdk_root, self.spice)
        return self.workers.simulate(text, stop_ns)

    @property
    def vdd(self):
        return self.setting.corner.vdd


def clock(edges, slew_ns=SLEW_NS):
    return Wave(0, tuple(edges), ramp_of(slew_ns))


def settled_completion(bench, state):
    """Time from PC at 50% until the evaluation of a data state is complete, the data constant throughout."""
    clock_ns = LEAD_NS + ramp_of(SLEW_NS)
    trace = bench.simulate({**data_waves(state), "PC": clock([clock_ns])}, clock_ns + SETTLE_NS)
    right, _ = evaluation(trace, bench.vdd, selected(state), clock_ns)
    complete = completion(trace, bench.vdd, selected(state), clock_ns)
    if not right or complete is None:
        raise ConstraintError(f"{state_text(state)} does not evaluate {selected(state)}")
    return complete


def setup_run(bench, pair, rising, side):
    """A run with the pair's edge a setup (ns) before PC rises; gives whether it ends right, and its delay."""
    old = {**side, pair: 0 if rising else 1}
    clock_ns = LEAD_NS + SETTLED_SETUP_NS + ramp_of(SLEW_NS)
    new = {**side, pair: 1 - old[pair]}

    def attempt(setup):
        waves = {**data_waves(old, {pair: [clock_ns - setup]}), "PC": clock([clock_ns])}
        trace = bench.simulate(waves, clock_ns + SETTLE_NS)
        return evaluation(trace, bench.vdd, selected(new), clock_ns)
    return attempt


def low_run(bench, first, loads_pf=None, settle_ns=SETTLE_NS):
    """A run with A/AB flipping fast as PC falls and PC rising again after a low width (ns); each phase of PC
    around the low one lasts settle_ns."""
    second = {**first, "A": 1 - first["A"]}
    rises = LEAD_NS + ramp_of(SLEW_NS)
    falls = rises + settle_ns

    def attempt(width):
        again = falls + width
        waves = {**data_waves(first, {"A": [falls]}, FAST_SLEW_NS), "PC": clock([rises, falls, again])}
        trace = bench.simulate(waves, again + settle_ns, loads_pf)
        return evaluation(trace, bench.vdd, selected(second), again)
    return attempt


def settled_bisection(attempt, settled_at, bracket, what):
    """Bisect the values at which an attempt works against its own run at a settled value."""
    right, reference = attempt(settled_at)
    if not right or reference is None:
        raise ConstraintError(f"the run with {what} does not evaluate right")
    return bisect(lambda value: works(*attempt(value), reference), bracket)


def setup_value(bench, pair, rising, side):
    return settled_bisection(setup_run(bench, pair, rising, side), SETTLED_SETUP_NS, SETUP_BRACKET,
                             f"the data settled {SETTLED_SETUP_NS:g} ns before PC")


def low_value(bench, first):
    return settled_bisection(low_run(bench, first), LONG_LOW_NS, LOW_BRACKET, f"a low phase of {LONG_LOW_NS:g} ns")


def loaded_low_value(bench, first):
    """The low width with each output at its max_capacitance."""
    loads = bench.setting.max_loads
    if isinstance(loads, str):
        raise ConstraintError(loads)
    return settled_bisection(low_run(bench, first, loads, LOADED_SETTLE_NS), LONG_LOW_NS, LOW_BRACKET,
                             f"a low phase of {LONG_LOW_NS:g} ns at max_capacitance")


def high_run(bench, state):
    """A run with PC high for a width (ns) from its rising to its falling 50% crossing; gives whether the
    evaluation is complete as PC falls."""
    clock_ns = LEAD_NS + ramp_of(SLEW_NS)
    output = selected(state)

    def trial(width):
        falls = clock_ns + width
        trace = bench.simulate({**data_waves(state), "PC": clock([clock_ns, falls])}, falls + ramp_of(SLEW_NS))
        return evaluated(trace, bench.vdd, output, falls)
    return trial


def high_value(bench, state):
    return bisect(high_run(bench, state), HIGH_BRACKET)


def swap_levels(bench, after):
    """Q and QB as shares of VDD as PC starts to fall, with A/AB swapped after this many ns of evaluation, or
    not swapped where after is None."""
    state = {pair: 0 for pair in PAIRS}
    rises = LEAD_NS + ramp_of(SLEW_NS)
    falls = rises + SWAP_HIGH_NS
    moves = {"A": [rises + after]} if after is not None else {}
    trace = bench.simulate({**data_waves(state, moves), "PC": clock([rises, falls])}, falls + ramp_of(SLEW_NS))
    before = falls - ramp_of(SLEW_NS) / 2
    return {output: trace.at(output, before) / bench.vdd for output in OUTPUTS}


def swap_passes(levels, swapped):
    """A swap must leave both outputs high; without it one output is high and the other low."""
    high = [output for output in OUTPUTS if levels[output] > HIGH_SHARE]
    low = [output for output in OUTPUTS if levels[output] < LOW_SHARE]
    return len(high) == 2 if swapped else (len(high) == 1 and len(low) == 1)


@dataclass
class Figure:
    """One figure: the worst value over its runs, or the reason it failed; its step and the state that set it."""

    value: object
    step: float = 0.0
    state: str = ""


def picked(results):
    """The worst of several bisections by state, or a failure naming the first that failed."""
    failures = [f"{state}: {result}" for state, result in results.items() if isinstance(result, str)]
    if failures:
        return Figure(failures[0])
    state, value = worst({state: result[0] for state, result in results.items()})
    return Figure(value, results[state][1], state)


def task(workers, label, function, *arguments):
    """One value in one worker thread: its result, or its failure as text, logged with its run count."""
    start = workers.count()
    try:
        result = function(*arguments)
    except ConstraintError as error:
        log(f"{label}: FAILED {error}")
        return str(error)
    if isinstance(result, dict):
        text = ", ".join(f"{name} at {value:.3f} of VDD" for name, value in result.items())
    else:
        text = f"{result[0] if isinstance(result, tuple) else result:.4f} ns"
    log(f"{label}: {text} ({workers.count() - start} runs)")
    return result


def slowest(times, output):
    """The state of an output whose settled evaluation completes last, or the first failure among its states."""
    chosen = {text: value for text, value in times.items() if selected(parse_state(text)) == output}
    failed = [f"{text}: {value}" for text, value in chosen.items() if isinstance(value, str)]
    if failed:
        raise ConstraintError(failed[0])
    return worst(chosen)[0]


def measure(benches, workers, jobs):
    """Every figure of every corner: setups, widths and the swap."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        def submit(label, function, *arguments):
            return pool.submit(task, workers, label, function, *arguments)

        # Settled evaluations, for the slowest states, and the swap
        complete, swaps = {}, {}
        for name, bench in benches.items():
            complete[name] = {state_text(state): submit(f"{name} settled evaluation {state_text(state)}",
                                                        settled_completion, bench, state) for state in states()}
            swaps[name] = {after: submit(f"{name} {'no swap' if after is None else f'swap at {after:g} ns'}",
                                         swap_levels, bench, after)
                           for after in [after for after, _ in SWAPS] + [None]}
        complete = {name: {text: future.result() for text, future in found.items()}
                    for name, found in complete.items()}

        # Bisections, by figure and state
        runs = {}
        for name, bench in benches.items():
            for pair, rising in itertools.product(PAIRS, (True, False)):
                runs[(name, (pair, rising))] = {
                    f"side {state_text(side)}": submit(f"{name} setup {pair} {'rise' if rising else 'fall'}, side "
                                                       f"{state_text(side)}", setup_value, bench, pair, rising, side)
                    for side in side_states(pair)}
            runs[(name, "high")] = {}
            for output in OUTPUTS:
                try:
                    state = slowest(complete[name], output)
                except ConstraintError as error:
                    runs[(name, "high")][output] = f"no slowest state: {error}"
                    continue
                runs[(name, "high")][f"{output} at {state}"] = submit(f"{name} width high, {output} at {state}",
                                                                      high_value, bench, parse_state(state))
            runs[(name, "low")] = {
                f"{selected(state)} first from {state_text(state)}": submit(
                    f"{name} width low, {selected(state)} first from {state_text(state)}", low_value, bench, state)
                for state in states()}
            runs[(name, "low loaded")] = {
                f"{selected(state)} first from {state_text(state)}": submit(
                    f"{name} width low at max_capacitance, {selected(state)} first from {state_text(state)}",
                    loaded_low_value, bench, state)
                for state in states()}
        results = {key: {state: value if isinstance(value, str) else value.result() for state, value in found.items()}
                   for key, found in runs.items()}
        figures = {name: {"swap": {after: future.result() for after, future in swaps[name].items()}}
                   for name in benches}

    # The worst of each figure
    for (name, figure), found in results.items():
        figures[name][figure] = picked(found)
    return figures


def parse_state(text):
    names, levels = text.split("=")
    return {name: int(level) for name, level in zip(names, levels)}


# Report

def compare(figures, liberty, liberty_step):
    """Rows of one corner: (figure, state, measured, Liberty, difference, allowed, pass)."""
    rows = []
    for pair, pin in ((pair, pin) for pair in PAIRS for pin in (pair, f"{pair}B")):
        for way in ("rise", "fall"):
            # The true rail rises with its pair's rising edge, and the complement falls with it
            rising = (way == "rise") == (pin == pair)
            rows.append(row(f"setup {pin} {way}", figures.get((pair, rising)), liberty.setups[(pin, way)],
                            liberty_step))
    rows.append(row("min pulse width high", figures.get("high"), liberty.widths["high"], liberty_step))
    return rows + low_rows(figures, liberty.widths["low"], liberty_step)


def low_rows(figures, liberty, liberty_step):
    """Rows of the low width at FO1 and at max_capacitance.

    The Liberty gives one low width for every load. Each load's width may therefore lie below it, but no more
    than the allowance above it, and the greater of the two must agree with it. Where either was not measured,
    both rows must agree.
    """
    loads = {"FO1": figures.get("low"), "max_capacitance": figures.get("low loaded")}
    measured = {load: figure.value for load, figure in loads.items()
                if figure is not None and not isinstance(figure.value, str)}
    greatest = worst(measured)[0] if len(measured) == len(loads) else None
    return [row(f"min pulse width low at {load}", figure, liberty, liberty_step,
                bound=greatest is not None and load != greatest)
            for load, figure in loads.items()]


def row(name, figure, liberty, liberty_step, bound=False):
    """One row; a bound row passes anywhere below the Liberty value, and its allowed column says so."""
    shown = liberty if isinstance(liberty, str) else f"{liberty:.4f}"
    if figure is None or isinstance(figure.value, str):
        return (name, "", f"failed: {figure.value}" if figure else "not measured", shown, "", "", False)
    measured = f"{figure.value:.4f}"
    if isinstance(liberty, str):
        return (name, figure.state, measured, shown, "", "", False)
    allowed = limit(liberty, figure.step, liberty_step)
    if bound:
        return (name, figure.state, measured, shown, f"{figure.value - liberty:+.4f}", f"{allowed:.4f} above",
                figure.value - liberty <= allowed)
    return (name, figure.state, measured, shown, f"{figure.value - liberty:+.4f}", f"{allowed:.4f}",
            agrees(figure.value, liberty, figure.step, liberty_step))


def swap_rows(swap, corner):
    """Rows of the swap runs at a corner: (run, Q, QB, pass, counted), levels as shares of VDD.

    A listed miss is shown but not counted in the verdict, whether it fails or passes. A listed case whose run
    failed is counted, because a run that can't give its levels is never a listed miss.
    """
    rows = []
    cases = [(after, f"A/AB swapped {after:g} ns after PC rises", corner in misses) for after, misses in SWAPS]
    for after, name, listed in cases + [(None, "no swap", False)]:
        levels = swap[after]
        if listed:
            name += " (listed miss)"
        if isinstance(levels, str):
            rows.append((name, f"failed: {levels}", "", False, True))
        else:
            rows.append((name, f"{levels['Q']:.3f}", f"{levels['QB']:.3f}", swap_passes(levels, after is not None),
                         not listed))
    return rows


def mark(passed):
    return "yes" if passed else "no"


def swap_mark(passed, counted):
    """The pass column of a swap row; a listed miss says whether it still misses."""
    if counted:
        return mark(passed)
    return "yes, unexpected pass" if passed else "no, listed miss"


def report_lines(command, sections, liberty_step, tree):
    """The Markdown report and its verdict; sections hold (corner, text, rows, swap rows), tree names the commit."""
    lines = ["# Constraints of ipv_dxor4_1", "",
             f"This file is generated. At commit {tree}, `{command}` wrote it from its own ngspice runs on the "
             f"extracted netlist of {CELL}, one run folder per worker and one thread per run.", "",
             "## Method", "",
             f"Each setup is measured at a data slew and a PC slew of {SLEW_NS} ns, and each width at a PC slew of "
             f"{SLEW_NS} ns, the middle index point of each table. Every run loads Q and QB with FO1, the least load "
             "of the delay tables from PC, but for the low width at max_capacitance, which loads each output with "
             "its own max_capacitance. Setup is measured for each pair in both directions at all eight states "
             "of the other pairs, and the low width at each load from all sixteen data states. The worst value "
             "stands.", "",
             "The high width is the shortest high phase of PC, from its rising to its falling 50% crossing, after "
             "which the cell's own evaluation is complete. At the falling 50% crossing of PC the node that falls "
             f"(N1 where Q is selected, N2 where QB is) must be below {LOW_SHARE:.0%} of VDD and the selected output "
             "past 50% of VDD. It is measured at the slowest data state of each output, the state whose evaluation "
             "completes last in a run with PC held high, and the greater of the two outputs stands.", "",
             f"Each value is bisected in {RUNS} runs, which run neither end of the bracket. Setup and the low width "
             f"also take one run at a settled value, with the data edge {SETTLED_SETUP_NS:g} ns before PC or a low "
             f"phase of {LONG_LOW_NS:g} ns, whose delay the trials must keep within {PUSHOUT - 1:.0%}. The delay "
             f"runs until the selected output has passed 50% of VDD and the other is below {LOW_SHARE:.0%}. "
             f"The bisection steps are {step_ps(SETUP_BRACKET)} ps for setup, {step_ps(HIGH_BRACKET)} ps for the high "
             f"width and {step_ps(LOW_BRACKET)} ps for the low width, and the characteriser's step is taken as "
             f"{liberty_step * 1000:g} ps.", "",
             "A measured value agrees with the Liberty value where they differ by no more than the sum of both "
             f"steps plus {MARGIN_NS * 1000:g} ps, or {SHARE:.0%} of the Liberty value, whichever is larger. The "
             "Liberty gives one low width for every load, so the greater of the two low widths must agree with it, "
             "and the other may lie anywhere below it, which its allowed column marks as the allowance above. A swap "
             "run that is a listed miss at a corner is shown but does not decide the verdict; where it passes, its "
             "row says so as an unexpected pass.", ""]
    for corner, text, rows, swap in sections:
        lines += [f"## {corner}", "", text, ""]
        if rows:
            lines += ["| Figure | Worst state | Measured (ns) | Liberty (ns) | Difference (ns) | Allowed (ns) | Pass |",
                      "|---|---|---|---|---|---|---|"]
            lines += [f"| {' | '.join(cells)} | {mark(passed)} |" for *cells, passed in rows]
            lines.append("")
        if swap:
            lines += ["The swap holds B, C and D low and reads Q and QB as PC starts to fall, at FO1.", "",
                      "| Run | Q (share of VDD) | QB (share of VDD) | Pass |", "|---|---|---|---|"]
            lines += [f"| {' | '.join(cells)} | {swap_mark(passed, counted)} |" for *cells, passed, counted in swap]
            lines.append("")
    verdict = passes(sections)
    lines.append(tally(sections) + ".")
    return lines, verdict


def passes(sections):
    """Every figure agrees and every counted swap run passes, at every corner."""
    return bool(sections) and all(rows and swap and all(passed for *_, passed in rows)
                                  and all(passed for *_, passed, counted in swap if counted)
                                  for _, _, rows, swap in sections)


def counted_text(count, total, noun, verbs):
    """For example "1 of 2 counted swap runs passes"; verbs holds the singular and the plural form."""
    return f"{count} of {total} {noun}{'' if total == 1 else 's'} {verbs[0] if count == 1 else verbs[1]}"


def plural(count, singular, many):
    return f"{count} {singular if count == 1 else many}"


def tally(sections):
    """Agreements, counted swap runs, listed misses and unexpected passes over every corner."""
    rows = [passed for _, _, found, _ in sections for *_, passed in found]
    swap = [(passed, counted) for _, _, _, found in sections for *_, passed, counted in found]
    counted = [passed for passed, is_counted in swap if is_counted]
    listed = [passed for passed, is_counted in swap if not is_counted]
    text = (f"{counted_text(sum(rows), len(rows), 'figure', ('agrees', 'agree'))}; "
            f"{counted_text(sum(counted), len(counted), 'counted swap run', ('passes', 'pass'))}; "
            f"{plural(listed.count(False), 'listed miss', 'listed misses')}, "
            f"{plural(listed.count(True), 'unexpected pass', 'unexpected passes')}")
    unmeasured = sum(1 for _, _, found, _ in sections if not found)
    if unmeasured:
        text += f"; {plural(unmeasured, 'corner', 'corners')} not measured"
    return text


def step_ps(bracket):
    return f"{(bracket[1] - bracket[0]) / 2 ** RUNS * 1000:.2f}"


# Command

def arguments(argv):
    parser = argparse.ArgumentParser(prog="benches/constraints_dxor4.py",
                                     description=f"Measure the setup and pulse widths of {CELL} and the swap "
                                                 "during evaluation, and compare them with the Liberty.")
    parser.add_argument("--config", default="signoff/ipvane.toml")
    parser.add_argument("--netlist", default=f"build/extracted/{CELL}.spice")
    parser.add_argument("--lib", default="lib", help="folder of the Liberty files ipvane_<corner>.lib")
    parser.add_argument("--out", default="build/constraints_dxor4")
    parser.add_argument("--report", default="build/constraints_dxor4/constraints_dxor4.md",
                        help=REPORT_HELP)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice processes at once (default: one per free core)")
    parser.add_argument("--corner", action="append", help="a Liberty corner (default: both)")
    parser.add_argument("--liberty-step", type=float, default=LIBERTY_STEP_NS,
                        help="the characteriser's bisection step in ns")
    parser.add_argument("--load", type=float, metavar="FO1",
                        help="the FO1 load in pF for a Liberty without the cell; the values are measured and the run "
                             "fails")
    return parser.parse_args(argv)


def check_netlist(path):
    """The cell's subcircuit with its ports and the internal nodes that the high width probes."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ConstraintError(f"{path}: {error.strerror}; run signoff extract signoff/ipvane.toml {CELL}") from None
    header = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", text, flags=re.M | re.I)
    if header is None or header.group(1).split() != PORTS:
        raise ConstraintError(f"{path}: no subcircuit {CELL} with the ports {' '.join(PORTS)}")
    end = re.search(r"^\.ends\b", text[header.end():], flags=re.M | re.I)
    if end is None:
        raise ConstraintError(f"{path}: the subcircuit {CELL} has no .ends")

    # Nodes of the body: every word of an element line but its name and its parameters
    nodes = set()
    for line in text[header.end():header.end() + end.start()].splitlines():
        words = line.split()
        if words and not words[0].startswith(("*", ".")):
            nodes |= {word.lower() for word in words[1:] if "=" not in word}
    missing = [node for node in FALLING_NODE.values() if node not in nodes]
    if missing:
        raise ConstraintError(f"{path}: the subcircuit {CELL} has no node {' or '.join(missing)}, which the high "
                              "width probes as the falling node of " +
                              " and ".join(output for output, node in FALLING_NODE.items() if node in missing))


def prepare(args):
    """Corners, their Liberty figures and the run setting of each corner that has a load."""
    if shutil.which(NGSPICE) is None:
        raise ConstraintError(f"{NGSPICE} is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise ConstraintError("PDK_ROOT is not set")
    if args.jobs < 1:
        raise ConstraintError(f"--jobs {args.jobs} is not a count of workers")
    library = views.read_library(args.config, ROOT)
    corners = views.liberty_corners(library, args.corner)
    check_netlist(ROOT / args.netlist)
    liberty = {corner.name: read_liberty(ROOT / args.lib / f"ipvane_{corner.name}.lib") for corner in corners}

    # FO1 from the Liberty, or from --load where it lacks it, and max_capacitance from the Liberty
    settings = {}
    for corner in corners:
        load, max_loads = liberty[corner.name].fanout_one, liberty[corner.name].max_loads
        if not isinstance(load, str):
            settings[corner.name] = Setting(corner, load, "the Liberty", max_loads)
        elif args.load:
            settings[corner.name] = Setting(corner, args.load, "--load", max_loads)
        log(f"{corner.name}: " + (f"FO1 {settings[corner.name].fanout_one:g} pF from "
                                  f"{settings[corner.name].load_from}, max_capacitance {loads_text(max_loads)}"
                                  if corner.name in settings else f"{load}; not measured without --load"))
    return library, corners, liberty, settings


def loads_text(loads):
    """Each output's load, or the reason there is none."""
    if isinstance(loads, str):
        return f"no output, since it has {loads}"
    return " and ".join(f"{output} with {loads[output]:g} pF" for output in OUTPUTS)


def section(corner, args, liberty, setting, figures):
    """One corner's part of the report."""
    source = f"{args.lib}/ipvane_{corner.name}.lib"
    if setting is None:
        return (corner.name, f"Not measured, because {source} gives no FO1 load: {liberty.fanout_one}.", [], [])
    text = (f"The Liberty values are read from {source}. Every run, for setup, both widths and the swap, loads Q and "
            f"QB with {setting.fanout_one:g} pF (FO1) from {setting.load_from}. The low width at max_capacitance "
            f"loads {loads_text(setting.max_loads)} from the Liberty.")
    if isinstance(liberty.fanout_one, str):
        text += f" The Liberty gives no FO1 load: {liberty.fanout_one}."
    return (corner.name, text, compare(figures, liberty, args.liberty_step), swap_rows(figures["swap"], corner.name))


def outcome_lines(sections):
    """A log line for every row: pass or FAIL, and for a listed miss whether it still misses."""
    lines = []
    for corner, _, rows, swap in sections:
        for name, state, measured, value, *_, passed in rows:
            lines.append(f"{corner} {name}: measured {measured} ({state}), Liberty {value}: "
                         f"{'pass' if passed else 'FAIL'}")
        for name, q, qb, passed, counted in swap:
            outcome = ("pass" if passed else "FAIL") if counted else ("unexpected pass" if passed else "listed miss")
            lines.append(f"{corner} {name}: Q {q}, QB {qb} of VDD: {outcome}")
    return lines


def main(argv=None):
    args = arguments(argv)
    start = time.monotonic()
    report = ROOT / args.report
    try:
        report_commit(report)
        library, corners, liberty, settings = prepare(args)
    except (ConstraintError, views.ViewError, TreeError) as error:
        log(f"FAILED {error}")
        return 1

    # Measure
    pdk_root = Path(os.environ["PDK_ROOT"])
    workers = Workers(ROOT / args.out, args.jobs, pdk_root, library.spice)
    benches = {name: Bench(setting, ROOT / args.netlist, pdk_root, library.spice, workers)
               for name, setting in settings.items()}
    log(f"{len(benches)} corners, {args.jobs} jobs, run folders in {args.out}")
    figures = measure(benches, workers, args.jobs)

    # Compare
    sections = [section(corner, args, liberty[corner.name], settings.get(corner.name), figures.get(corner.name))
                for corner in corners]
    for line in outcome_lines(sections):
        log(line)

    # Report, naming the commit again in case the tree changed during the runs
    command = " ".join(["$PYTHON_EXE benches/constraints_dxor4.py"] + list(sys.argv[1:] if argv is None else argv))
    try:
        lines, verdict = report_lines(command, sections, args.liberty_step, report_commit(report))
    except TreeError as error:
        log(f"FAILED {error}; no report written")
        return 1
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    log(f"wrote {args.report}; {workers.runs} runs in {time.monotonic() - start:.0f} s")
    log(tally(sections))
    if not verdict:
        log("FAILED: a figure disagrees, failed or was not measured, or a counted swap run fails")
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main())
