"""Measurement of characterisation runs."""

import math
import re
from dataclasses import dataclass

SECOND_TO_NS, FARAD_TO_PF, JOULE_TO_PJ, WATT_TO_PW = 1e9, 1e12, 1e12, 1e12
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")

# Outputs lie this close to their rail, as a share of the supply, at each window's bounds.
SETTLED_SHARE = 0.01

# The supply current at a window's end may differ this much, as a share, from a quarter of a hold earlier.
LEAKAGE_SETTLED_SHARE = 0.02

# The applied load and input slew match the plan to this share.
APPLIED_SHARE = 1e-3

# Index choice
FANOUT_TOP = 32
INDEX_POINTS = 7

# One input-slew axis for every cell at both Liberty corners, in ns, from 10 ps to 1.28 ns in equal ratios.
# Its last point is every input's max_transition and the library's default_max_transition, so it must lie
# beyond every output's slowest transition at its max_capacitance; the Liberty writer refuses a library
# where it does not. The slowest is that of ipv_inv_8 at FO32 at the slow corner, 0.69 ns in the
# characterisation at commit b865008.
SLEW_FIRST_NS = 0.01
SLEW_LAST_NS = 1.28

# ngspice prints each figure of each point as: char: ROW COLUMN NAME VALUE
LINE = re.compile(r"char: (\d+) (\d+) (\w+) ?(.*)")


class MeasureError(Exception):
    """A run whose output can't give the figures."""


@dataclass
class Figures:
    """A run's figures in the interface's units, tables by arc as (related pin, pin)."""

    tables: dict
    capacitance: dict
    leakage: list


def round3(value):
    """A value rounded to three significant figures."""
    return float(f"{value:.3g}")


# Reading a run

def parse(text, expected, rows, columns):
    """Values of each table point from a run's output: {(row, column): {name: value}}.

    Fails on a missing, garbled, repeated or unexpected line, an empty value (a measurement that ngspice could
    not make), a hole in the table, and on any error that ngspice reported besides those.
    """
    expected = ["t0", "t1", "t2"] + list(expected)
    points, empty = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("char:"):
            continue
        match = LINE.fullmatch(line.rstrip())
        if match is None:
            raise MeasureError(f"line {number}: unparsed result line '{line}'")
        row, column, name, value = int(match.group(1)), int(match.group(2)), match.group(3), match.group(4)
        if row >= rows or column >= columns or name not in expected:
            raise MeasureError(f"line {number}: unexpected result line '{line}'")
        values = points.setdefault((row, column), {})
        if name in values:
            raise MeasureError(f"line {number}: {name} repeated at slew {row}, load {column}")
        if not value.strip():
            empty.append(f"{name} at slew {row}, load {column}")
            values[name] = None
            continue
        try:
            values[name] = float(value)
        except ValueError:
            raise MeasureError(f"line {number}: unparsed value in '{line}'") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"line {number}: not a finite number in '{line}'")

    if not points:
        raise MeasureError("no result lines in the output")
    if empty:
        raise MeasureError(f"ngspice could not make {len(empty)} measurements, first {empty[0]} "
                           "(a threshold not crossed in its window)")
    for row in range(rows):
        for column in range(columns):
            missing = [name for name in expected if name not in points.get((row, column), {})]
            if missing:
                raise MeasureError(f"the table has a hole: no {missing[0]} at slew {row}, load {column}")
    errors = [line.strip() for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise MeasureError(f"ngspice reported '{errors[0]}'")
    return points


# Checks of a run

def check_applied(points, plan):
    """Fail unless every point ran at the plan's input slew and load."""
    for (row, column), values in points.items():
        for name, value in values.items():
            if name.startswith("load_"):
                want = plan.loads[column]
            elif name == "inslew1":
                want = plan.slews[row]
            else:
                continue
            if abs(value - want) > APPLIED_SHARE * max(abs(want), 1e-18):
                raise MeasureError(f"{name} is {value:.4g} at slew {row}, load {column}, "
                                   f"where the plan asks for {want:.4g}")


def check_settled(cell, group, vdd, points, function_of):
    """Fail unless each output lies at its rail at every window bound."""
    for (row, column), values in points.items():
        for bound in (0, 1, 2):
            for output in cell.outputs:
                want = vdd * function_of(output, group.state(bound))
                got = values[f"level{bound}_{output.lower()}"]
                if abs(got - want) > SETTLED_SHARE * vdd:
                    raise MeasureError(f"output {output} is {got:.4g} V at the end of window {bound} "
                                       f"(slew {row}, load {column}), not within {SETTLED_SHARE:.0%} of "
                                       f"{want:g} V")


def supply_leakage(cell, points, creeping=False):
    """Settled supply current drawn in the state after each edge, at the table's first point.

    Where the group creeps, both states take the current at the run's start, where the operating point of
    the state after the second edge holds. That figure serves only to take leakage out of the edges' energy,
    where it is a small term; the states' own leakage comes from runs long enough to settle.
    """
    values, supply = points[(0, 0)], cell.power.lower()
    drawn = {}
    for bound in (1, 2):
        read = 0 if creeping else bound
        final = -values[f"current{read}_{supply}"]
        if final <= 0:
            raise MeasureError(f"{cell.power} draws {final:.4g} A at the end of window {read}, no leakage")
        if not creeping:
            earlier = -values[f"settle{bound}_{supply}"]
            if abs(final - earlier) > LEAKAGE_SETTLED_SHARE * final:
                raise MeasureError(f"{cell.power} current is not settled at the end of window {bound}: "
                                   f"{earlier:.4g} A a quarter hold earlier, {final:.4g} A at the end")
        drawn[bound] = final
    return drawn


def switching(cell, group, edge, function_of):
    """Outputs that change in an edge, each with True where it rises."""
    found = {}
    for output in cell.outputs:
        before, after = function_of(output, group.state(edge - 1)), function_of(output, group.state(edge))
        if before != after:
            found[output] = after > before
    return found


# Figures of a run

def figures(cell, group, vdd, plan, points, function_of):
    """Tables, pin capacitances and leakage of one run, by the kit's thresholds.

    - Delay runs from the related pin's 50% crossing to the output's, transition from 20% to 80% of VDD.
    - Internal energy of an edge is VDD times the charge drawn from VDD in the edge's window, less the
      supply's leakage (that of the state before the input's 50% crossing, then that of the state after it),
      less C V^2 of each load that the edge charges. Where one edge switches several arcs (a differential
      pair, whose outputs each have arcs from both rails), the arcs share its energy equally, so that a power
      tool that adds up the arcs of one input event counts the event once.
    - Pin capacitance is the charge into the pin in its window, less its static current, over VDD. Rise and
      fall are each the mean over the table's points, and `capacitance` is the mean of the two.
    - Leakage of a state is the settled power from all sources at the end of the window that ends in that
      state, at the table's first point (fastest edge, smallest load): VDD times the supply current, plus the
      level of each input held high times the current into that pin (gate leakage, which the driving cell's
      supply pays while this cell holds the state).
    """
    check_applied(points, plan)
    check_settled(cell, group, vdd, points, function_of)
    if group.settling:
        leakage = supply_leakage(cell, points, group.creeping)
    elif group.arcs:
        raise MeasureError(f"a run of {'/'.join(group.pins)} with arcs must settle")
    else:
        leakage = {1: 0.0, 2: 0.0}
    leak_after = {1: leakage[1], 2: leakage[2]}
    leak_before = {1: leakage[2], 2: leakage[1]}
    supply = cell.power.lower()
    rows, columns = len(plan.slews), len(plan.loads)

    tables = {(arc.related_pin, arc.pin): {key: [[None] * columns for _ in range(rows)] for key in TABLES}
              for arc in group.arcs}
    charges = {(pin, way): [] for pin in group.pins for way in ("rise", "fall")}
    for (row, column), values in sorted(points.items()):
        for edge in (1, 2):
            start, end, cross = values[f"t{edge - 1}"], values[f"t{edge}"], values[f"cross{edge}"]
            if not start < cross < end:
                raise MeasureError(f"input crossing at {cross:.4g} s lies outside window {edge} "
                                   f"(slew {row}, load {column})")
            before, after = cross - start, end - cross

            # Internal energy, shared by the arcs that switch
            outputs = switching(cell, group, edge, function_of)
            drawn = -values[f"charge{edge}_{supply}"] - leak_before[edge] * before - leak_after[edge] * after
            energy = vdd * drawn - sum(plan.loads[column] * vdd ** 2 for rises in outputs.values() if rises)
            switched = [arc for arc in group.arcs if arc.pin in outputs]
            share = energy / len(switched) if switched else 0.0

            # Tables of the arcs that switch here
            for arc in group.arcs:
                way = "rise" if outputs[arc.pin] else "fall"
                entry = tables[(arc.related_pin, arc.pin)]
                delay = values[f"delay{edge}_{arc.related_pin.lower()}_{arc.pin.lower()}"]
                entry[f"cell_{way}"][row][column] = delay * SECOND_TO_NS
                entry[f"{way}_transition"][row][column] = values[f"slew{edge}_{arc.pin.lower()}"] * SECOND_TO_NS
                entry[f"{way}_power"][row][column] = share * JOULE_TO_PJ

            # Pin charge less its static current
            for pin in group.pins:
                name = pin.lower()
                charge = -values[f"pin{edge}_{name}"]
                charge += values[f"pincurrent{edge - 1}_{name}"] * before + values[f"pincurrent{edge}_{name}"] * after
                rises = group.state(edge)[pin] > group.state(edge - 1)[pin]
                charges[(pin, "rise" if rises else "fall")].append((charge if rises else -charge) / vdd)

    capacitance = {}
    for pin in group.pins:
        rise = sum(charges[(pin, "rise")]) / len(charges[(pin, "rise")]) * FARAD_TO_PF
        fall = sum(charges[(pin, "fall")]) / len(charges[(pin, "fall")]) * FARAD_TO_PF
        capacitance[pin] = {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall}

    # Leakage of the state after each edge, from the supply and the inputs held high
    states = []
    for bound in ((1, 2) if group.settling and not group.creeping else ()):
        levels = group.state(bound)
        total = vdd * leakage[bound]
        total -= sum(vdd * levels[pin] * points[(0, 0)][f"pincurrent{bound}_{pin.lower()}"] for pin in cell.inputs)
        states.append((levels, total * WATT_TO_PW))
    return Figures(tables=tables, capacitance=capacitance, leakage=states)


# Index values

def geometric(first, last, count=INDEX_POINTS):
    """count values from first to last in equal ratios, rounded to three significant figures."""
    if not 0 < first < last:
        raise MeasureError(f"an index needs 0 < first < last, got {first:.4g} and {last:.4g}")
    values = [round3(first * (last / first) ** (step / (count - 1))) for step in range(count)]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise MeasureError(f"index {values} does not increase")
    return values


def choose_loads(capacitances):
    """Loads in pF from FO1 to FO32, FO1 being the largest input pin capacitance (pF)."""
    if not capacitances:
        raise MeasureError("no input capacitance to set the loads")
    fanout_one = max(capacitances)
    if fanout_one <= 0:
        raise MeasureError(f"input capacitance {fanout_one:.4g} pF is not positive")
    return geometric(fanout_one, FANOUT_TOP * fanout_one)


def library_slews():
    """The library's one input-slew axis in ns."""
    return geometric(SLEW_FIRST_NS, SLEW_LAST_NS)
