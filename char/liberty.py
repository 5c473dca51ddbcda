"""Liberty writer for the characterised cells."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np
from liberty.boolean_functions import parse_boolean_function
from liberty.types import Attribute, EscapedString, Group

from char.views import LIBERTY_CORNERS

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
SENSES = ("positive_unate", "negative_unate", "non_unate")
SUPPLY_TYPES = ("primary_power", "primary_ground")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")

# Thresholds of the kit's Liberty, in percent of the supply
THRESHOLDS = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
              "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
              "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
              "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80}

# Half a unit of the six decimals that the writer keeps
ROUNDING = 0.5e-6


class LibertyError(Exception):
    """Characterisation data that can't give a Liberty file."""


def number(value):
    """A scalar with six decimals, trailing zeros dropped."""
    text = f"{value + 0.0:f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def table_array(values):
    """A table for the package's array writer, rounded to its six decimals and free of -0."""
    return np.round(np.array(values, dtype=float), 6) + 0.0


# JSON checks

def need(mapping, key, where):
    if not isinstance(mapping, dict):
        raise LibertyError(f"{where}: expected an object")
    if key not in mapping:
        raise LibertyError(f"{where}: missing key '{key}'")
    return mapping[key]


def finite(value, where, least=None, above=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {value} is not a finite number")
    if least is not None and value < least:
        raise LibertyError(f"{where}: {value} is below {least}")
    if above is not None and value <= above:
        raise LibertyError(f"{where}: {value} is not above {above}")
    return float(value)


def string(value, where):
    if not isinstance(value, str) or not value.strip():
        raise LibertyError(f"{where}: expected a non-empty string")
    return value


def expression(value, inputs, where):
    """A Liberty Boolean expression over the cell's input pins."""
    string(value, where)
    try:
        parsed = parse_boolean_function(value)
    except Exception as error:
        raise LibertyError(f"{where}: '{value}' is no Liberty expression ({type(error).__name__})") from error
    unknown = sorted(str(symbol) for symbol in parsed.free_symbols if str(symbol) not in inputs)
    if unknown:
        raise LibertyError(f"{where}: '{value}' names {', '.join(unknown)}, which is no input pin")
    return value


def index(values, where, least=None, above=None):
    if not isinstance(values, list) or len(values) < 2:
        raise LibertyError(f"{where}: expected a list of two or more numbers")
    numbers = [finite(value, f"{where}[{position}]", least, above) for position, value in enumerate(values)]
    for position in range(1, len(numbers)):
        if numbers[position] <= numbers[position - 1]:
            raise LibertyError(f"{where}: not ascending at entry {position} ({numbers[position - 1]} then "
                               f"{numbers[position]})")
    return numbers


def table(values, rows, columns, where, above=None):
    if not isinstance(values, list) or len(values) != rows:
        raise LibertyError(f"{where}: expected {rows} rows of {columns}, one per index_1 entry")
    for row, line in enumerate(values):
        if not isinstance(line, list) or len(line) != columns:
            raise LibertyError(f"{where}: row {row} does not hold {columns} values, one per index_2 entry")
        for column, value in enumerate(line):
            finite(value, f"{where}[{row}][{column}]", above=above)
    return values


def check_pins(data, where):
    pins = need(data, "pins", where)
    if not isinstance(pins, dict):
        raise LibertyError(f"{where}: pins: expected an object")
    inputs = [name for name, pin in pins.items() if need(pin, "direction", f"{where}: pin {name}") == "input"]
    for name, pin in pins.items():
        place = f"{where}: pin {name}"
        direction = pin["direction"]
        if direction == "input":
            for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition"):
                finite(need(pin, key, place), f"{place}: {key}", above=0)
            if pin.get("clock", False) is not False and pin["clock"] is not True:
                raise LibertyError(f"{place}: clock must be true or absent")
        elif direction == "output":
            expression(need(pin, "function", place), inputs, f"{place}: function")
            finite(need(pin, "max_capacitance", place), f"{place}: max_capacitance", above=0)
        else:
            raise LibertyError(f"{place}: direction '{direction}' is neither input nor output")
        partner = need(pin, "complementary", place)
        if partner is None:
            continue
        if not isinstance(partner, str) or partner not in pins or partner == name:
            raise LibertyError(f"{place}: complementary '{partner}' is no other pin of the cell")
        if pins[partner].get("complementary") != name or pins[partner]["direction"] != direction:
            raise LibertyError(f"{place}: complementary '{partner}' does not name {name} back with the same "
                               "direction")
    return inputs, [name for name in pins if name not in inputs]


def check_arc(arc, position, inputs, outputs, where):
    place = f"{where}: arc {position}"
    related = need(arc, "related_pin", place)
    pin = need(arc, "pin", place)
    if related not in inputs:
        raise LibertyError(f"{place}: related_pin '{related}' is no input pin")
    if pin not in outputs:
        raise LibertyError(f"{place}: pin '{pin}' is no output pin")
    place = f"{where}: arc {related} -> {pin}"
    if need(arc, "sense", place) not in SENSES:
        raise LibertyError(f"{place}: sense '{arc['sense']}' is none of {', '.join(SENSES)}")
    slews = index(need(arc, "index_1", place), f"{place}: index_1", above=0)
    loads = index(need(arc, "index_2", place), f"{place}: index_2", least=0)
    for key in DELAY_TABLES + POWER_TABLES:
        table(need(arc, key, place), len(slews), len(loads), f"{place}: {key}",
              above=0 if key.endswith("transition") else None)
    return related, pin


def check_constraint(entry, position, pins, where):
    """A setup of a data pin against a clock's rising edge, or a clock's minimum pulse widths."""
    place = f"{where}: constraint {position}"
    pin, related = need(entry, "pin", place), need(entry, "related_pin", place)
    kind = need(entry, "type", place)
    if related not in pins or pins[related]["direction"] != "input" or pins[related].get("clock") is not True:
        raise LibertyError(f"{place}: related_pin '{related}' is no clock input")
    if pin not in pins or pins[pin]["direction"] != "input":
        raise LibertyError(f"{place}: pin '{pin}' is no input pin")
    place = f"{where}: {kind} of {pin} on {related}"
    if kind == "setup_rising":
        if pin == related:
            raise LibertyError(f"{place}: a clock has no setup against itself")
        data = index(need(entry, "index_1", place), f"{place}: index_1", above=0)
        clock = index(need(entry, "index_2", place), f"{place}: index_2", above=0)
        for key in CONSTRAINT_TABLES:
            table(need(entry, key, place), len(data), len(clock), f"{place}: {key}")
    elif kind == "min_pulse_width":
        if pin != related:
            raise LibertyError(f"{place}: a pulse width belongs to the clock pin itself")
        clock = index(need(entry, "index_1", place), f"{place}: index_1", above=0)
        for key in CONSTRAINT_TABLES:
            values = need(entry, key, place)
            if not isinstance(values, list) or len(values) != len(clock):
                raise LibertyError(f"{place}: {key}: expected {len(clock)} values, one per index_1 entry")
            for number, value in enumerate(values):
                finite(value, f"{place}: {key}[{number}]", above=0)
    else:
        raise LibertyError(f"{place}: type '{kind}' is neither setup_rising nor min_pulse_width")
    return pin, related, kind


def check(data, path, corner):
    """Refuse a cell's data that is missing, garbled or incomplete."""
    where = str(path)
    if not isinstance(data, dict):
        raise LibertyError(f"{where}: expected a JSON object")
    if need(data, "cell", where) != path.stem:
        raise LibertyError(f"{where}: cell '{data['cell']}' differs from the file name")
    own = need(data, "corner", where)
    if need(own, "name", f"{where}: corner") != corner:
        raise LibertyError(f"{where}: corner '{own['name']}' differs from the folder {corner}")
    string(need(own, "process", f"{where}: corner"), f"{where}: corner: process")
    finite(need(own, "vdd", f"{where}: corner"), f"{where}: corner: vdd", above=0)
    finite(need(own, "temp", f"{where}: corner"), f"{where}: corner: temp")
    finite(need(data, "area", where), f"{where}: area", above=0)

    # Supplies
    supplies = need(data, "supplies", where)
    if not isinstance(supplies, dict) or sorted(map(str, supplies.values())) != sorted(SUPPLY_TYPES):
        raise LibertyError(f"{where}: supplies must name one primary_power and one primary_ground pin")

    # Pins, leakage and arcs
    inputs, outputs = check_pins(data, where)
    clash = sorted(set(supplies) & set(data["pins"]))
    if clash:
        raise LibertyError(f"{where}: {', '.join(clash)} is both a supply and a signal pin")
    leakage = need(data, "leakage", where)
    if not isinstance(leakage, list) or (data["pins"] and not leakage):
        raise LibertyError(f"{where}: leakage: expected one entry per legal input state")
    states = set()
    for position, state in enumerate(leakage):
        place = f"{where}: leakage {position}"
        states.add(expression(need(state, "when", place), inputs, f"{place}: when"))
        finite(need(state, "value", place), f"{place}: value", least=0)
    if len(states) != len(leakage):
        raise LibertyError(f"{where}: leakage: a state is listed twice")
    arcs = need(data, "arcs", where)
    if not isinstance(arcs, list):
        raise LibertyError(f"{where}: arcs: expected a list")
    pairs = [check_arc(arc, position, inputs, outputs, where) for position, arc in enumerate(arcs)]
    if len(set(pairs)) != len(pairs):
        raise LibertyError(f"{where}: arcs: an arc is listed twice")
    for pin in outputs:
        if pin not in {output for _, output in pairs}:
            raise LibertyError(f"{where}: output {pin} has no arc")
    constraints = data.get("constraints", [])
    if not isinstance(constraints, list):
        raise LibertyError(f"{where}: constraints: expected a list")
    checks = [check_constraint(entry, position, data["pins"], where) for position, entry in enumerate(constraints)]
    if len(set(checks)) != len(checks):
        raise LibertyError(f"{where}: constraints: a constraint is listed twice")
    clocks = [name for name in inputs if data["pins"][name].get("clock")]
    for clock in clocks:
        if (clock, clock, "min_pulse_width") not in checks:
            raise LibertyError(f"{where}: clock {clock} has no min_pulse_width")
    for pin in inputs:
        constrained = any(own == pin and kind == "setup_rising" for own, _, kind in checks)
        if pin not in {related for related, _ in pairs} and not constrained:
            raise LibertyError(f"{where}: input {pin} is related to no arc and has no setup")
    return data


def check_one_axis(cells, where):
    """One input-slew axis in every table, whose last point is every input's max_transition."""
    axes = {(cell["cell"], arc["related_pin"], arc["pin"]): arc["index_1"] for cell in cells for arc in cell["arcs"]}
    if not axes:
        return None
    first_arc, axis = next(iter(axes.items()))
    for arc, other in axes.items():
        if other != axis:
            raise LibertyError(f"{where}: arc {'/'.join(arc)} has slews {other}, arc {'/'.join(first_arc)} "
                               f"{axis}; the library has one slew axis")
    for cell in cells:
        for name, pin in cell["pins"].items():
            if pin["direction"] == "input" and pin["max_transition"] != axis[-1]:
                raise LibertyError(f"{where}: {cell['cell']} input {name} has max_transition "
                                   f"{pin['max_transition']}, not the last slew {axis[-1]}")
    return axis


def check_output_slews(cells, where):
    """Every output's slowest transition at its max_capacitance within every input's max_transition.

    Works on the figures as written, to six decimals. The transition is interpolated linearly in each row of
    each table, and may pass the limit by half a unit of the sixth decimal, which the tables' rounding gives.
    """
    limits = [pin["max_transition"] for cell in cells for pin in cell["pins"].values() if pin["direction"] == "input"]
    if not limits:
        return
    limit = min(limits)
    for cell in cells:
        for name, pin in cell["pins"].items():
            if pin["direction"] != "output":
                continue
            load = float(number(pin["max_capacitance"]))
            for arc in (arc for arc in cell["arcs"] if arc["pin"] == name):
                place = f"{where}: {cell['cell']} arc {arc['related_pin']} -> {name}"
                loads = table_array(arc["index_2"])
                if not loads[0] <= load <= loads[-1]:
                    raise LibertyError(f"{place}: max_capacitance {number(load)} pF lies outside the table's loads "
                                       f"{number(loads[0])} to {number(loads[-1])} pF")
                slowest = max(np.interp(load, loads, row) for key in ("rise_transition", "fall_transition")
                              for row in table_array(arc[key]))
                if slowest > limit + ROUNDING:
                    raise LibertyError(f"{place}: transition {number(slowest)} ns at max_capacitance {number(load)} "
                                       f"pF exceeds the inputs' max_transition {limit} ns")


def load(path, corner):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise LibertyError(f"{path}: can't read: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: not a JSON file: {error}") from error
    return check(data, path, corner)


# Liberty groups

def template_name(kind, arc):
    return f"{kind}_{len(arc['index_1'])}x{len(arc['index_2'])}"


def lookup(name, template, arc, key):
    group = Group(name, args=[template])
    group.set_array("index_1", table_array(arc["index_1"]))
    group.set_array("index_2", table_array(arc["index_2"]))
    group.set_array("values", table_array(arc[key]))
    return group


def constraint_group(entry):
    """The timing group of a setup or a minimum pulse width."""
    related = Attribute("related_pin", EscapedString(entry["related_pin"]))
    timing = Group("timing", attributes=[related, Attribute("timing_type", entry["type"])])
    for key in CONSTRAINT_TABLES:
        if entry["type"] == "setup_rising":
            group = Group(key, args=[f"constraint_{len(entry['index_1'])}x{len(entry['index_2'])}"])
            group.set_array("index_1", table_array(entry["index_1"]))
            group.set_array("index_2", table_array(entry["index_2"]))
        else:
            group = Group(key, args=[f"width_{len(entry['index_1'])}"])
            group.set_array("index_1", table_array(entry["index_1"]))
        group.set_array("values", table_array(entry[key]))
        timing.groups.append(group)
    return timing


def pin_group(name, pin, cell):
    supplies = {kind: supply for supply, kind in cell["supplies"].items()}
    attributes = [Attribute("direction", pin["direction"])]
    if pin.get("clock"):
        attributes.append(Attribute("clock", "true"))
    if pin["direction"] == "input":
        for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition"):
            attributes.append(Attribute(key, number(pin[key])))
    else:
        attributes.append(Attribute("function", EscapedString(pin["function"])))
        attributes.append(Attribute("max_capacitance", number(pin["max_capacitance"])))
    if pin["complementary"] is not None:
        attributes.append(Attribute("complementary_pin", EscapedString(pin["complementary"])))
    attributes.append(Attribute("related_power_pin", supplies["primary_power"]))
    attributes.append(Attribute("related_ground_pin", supplies["primary_ground"]))
    group = Group("pin", args=[name], attributes=attributes)

    # Setup and pulse widths held by this pin
    for entry in cell.get("constraints", []):
        if entry["pin"] == name:
            group.groups.append(constraint_group(entry))

    # Arcs ending on this pin
    for arc in sorted((arc for arc in cell["arcs"] if arc["pin"] == name), key=lambda arc: arc["related_pin"]):
        related = Attribute("related_pin", EscapedString(arc["related_pin"]))
        timing = Group("timing", attributes=[related, Attribute("timing_sense", arc["sense"]),
                                             Attribute("timing_type", "combinational")])
        timing.groups = [lookup(key, template_name("delay", arc), arc, key) for key in DELAY_TABLES]
        power = Group("internal_power", attributes=[Attribute("related_pin", EscapedString(arc["related_pin"]))])
        power.groups = [lookup(key, template_name("power", arc), arc, key) for key in POWER_TABLES]
        group.groups += [timing, power]
    return group


def cell_group(cell):
    group = Group("cell", args=[cell["cell"]], attributes=[Attribute("area", number(cell["area"]))])
    states = sorted(cell["leakage"], key=lambda state: state["when"])
    if states:
        mean = sum(state["value"] for state in states) / len(states)
        group.attributes.append(Attribute("cell_leakage_power", number(mean)))
    for supply, kind in sorted(cell["supplies"].items()):
        group.groups.append(Group("pg_pin", args=[supply], attributes=[Attribute("voltage_name", supply),
                                                                        Attribute("pg_type", kind)]))
    for state in states:
        group.groups.append(Group("leakage_power", attributes=[Attribute("value", number(state["value"])),
                                                               Attribute("when", EscapedString(state["when"]))]))
    for name, pin in cell["pins"].items():
        group.groups.append(pin_group(name, pin, cell))
    return group


def template(family, name, variables, indices):
    """A table template with its variables and index lists."""
    group = Group(family, args=[name],
                  attributes=[Attribute(f"variable_{place}", variable) for place, variable in enumerate(variables, 1)])
    for place, values in enumerate(indices, 1):
        group.set_array(f"index_{place}", table_array(values))
    return group


def least(tables):
    """Of the tables' index lists, one for each table, the least, compared entry by entry."""
    return min(tuple(tuple(values) for values in indices) for indices in tables)


def templates(cells):
    """One template per table shape, with index lists as in the kit's Liberty. Each table still states its own.

    Yosys's ABC reads a template's index lists and fails on a template without them.
    """
    # Template indices: the least index lists among the shape's tables, compared entry by entry
    groups = []

    # Delay and power templates
    arcs = [arc for cell in cells for arc in cell["arcs"]]
    shapes = sorted({(len(arc["index_1"]), len(arc["index_2"])) for arc in arcs})
    for rows, columns in shapes:
        shaped = [arc for arc in arcs if (len(arc["index_1"]), len(arc["index_2"])) == (rows, columns)]
        indices = least((arc["index_1"], arc["index_2"]) for arc in shaped)
        groups.append(template("lu_table_template", f"delay_{rows}x{columns}",
                               ("input_net_transition", "total_output_net_capacitance"), indices))
        groups.append(template("power_lut_template", f"power_{rows}x{columns}",
                               ("input_transition_time", "total_output_net_capacitance"), indices))

    # Constraint templates, ordered as the kit's
    entries = [entry for cell in cells for entry in cell.get("constraints", [])]
    setups = [entry for entry in entries if entry["type"] == "setup_rising"]
    for rows, columns in sorted({(len(entry["index_1"]), len(entry["index_2"])) for entry in setups}):
        shaped = [entry for entry in setups if (len(entry["index_1"]), len(entry["index_2"])) == (rows, columns)]
        indices = least((entry["index_1"], entry["index_2"]) for entry in shaped)
        groups.append(template("lu_table_template", f"constraint_{rows}x{columns}",
                               ("constrained_pin_transition", "related_pin_transition"), indices))
    widths = [entry for entry in entries if entry["type"] == "min_pulse_width"]
    for points in sorted({len(entry["index_1"]) for entry in widths}):
        indices = least((entry["index_1"],) for entry in widths if len(entry["index_1"]) == points)
        groups.append(template("lu_table_template", f"width_{points}", ("constrained_pin_transition",), indices))
    return groups


def library(corner, cells):
    """The library group of one corner from its checked cells."""
    own = cells[0]["corner"]
    for cell in cells[1:]:
        if cell["corner"] != own:
            raise LibertyError(f"{corner}: {cell['cell']} has corner {cell['corner']}, {cells[0]['cell']} has {own}")
    supplies = cells[0]["supplies"]
    for cell in cells[1:]:
        if cell["supplies"] != supplies:
            raise LibertyError(f"{corner}: {cell['cell']} and {cells[0]['cell']} name different supplies")
    axis = check_one_axis(cells, corner)
    check_output_slews(cells, corner)

    group = Group("library", args=[f"ipvane_{corner}"])
    attributes = [("delay_model", "table_lookup"), ("time_unit", EscapedString("1ns")),
                  ("voltage_unit", EscapedString("1V")), ("current_unit", EscapedString("1uA")),
                  ("pulling_resistance_unit", EscapedString("1kohm")),
                  ("leakage_power_unit", EscapedString("1pW")), ("capacitive_load_unit", [1, "pf"])]
    attributes += list(THRESHOLDS.items())
    attributes += [("slew_derate_from_library", 1), ("nom_process", 1),
                   ("nom_temperature", number(own["temp"])), ("nom_voltage", number(own["vdd"]))]
    if axis is not None:
        attributes.append(("default_max_transition", number(axis[-1])))
    for supply, kind in sorted(supplies.items()):
        attributes.append(("voltage_map", [supply, number(own["vdd"] if kind == "primary_power" else 0)]))
    attributes.append(("default_operating_conditions", corner))
    group.attributes = [Attribute(name, value) for name, value in attributes]

    # Process 1 as in the kit's files, whose corners all name it so.
    conditions = Group("operating_conditions", args=[corner],
                       attributes=[Attribute("process", 1), Attribute("temperature", number(own["temp"])),
                                   Attribute("voltage", number(own["vdd"]))])
    group.groups = [conditions] + templates(cells)
    group.groups += [cell_group(cell) for cell in sorted(cells, key=lambda cell: cell["cell"])]
    return group


def write_corner(folder, out):
    """Check every cell of a corner folder, then write its Liberty file, or none."""
    folder = Path(folder)
    corner = folder.name
    target = Path(out) / f"ipvane_{corner}.lib"
    try:
        paths = sorted(folder.glob("*.json"))
        if not paths:
            raise LibertyError(f"{folder}: no cell JSON files")
        cells = [load(path, corner) for path in paths]
        body = str(library(corner, cells))
    except LibertyError:
        target.unlink(missing_ok=True)
        raise

    # The package writes no comments, so the header is put in front of its text.
    header = (f"/* Written by python -m char.liberty from {folder}; do not edit.\n"
              f"   Inputs: {' '.join(path.name for path in paths)} */\n")
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_suffix(".lib.partial")
    partial.write_text(header + body + "\n")
    partial.replace(target)
    return target, [cell["cell"] for cell in cells]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.liberty",
                                     description="Write Liberty files from the characteriser's JSON files.")
    parser.add_argument("--char", default="build/char", help="folder of corner folders")
    parser.add_argument("--out", default="build/lib")
    args = parser.parse_args(argv)

    # One Liberty file per corner folder
    failed, axes = 0, {}
    for corner in LIBERTY_CORNERS:
        folder = Path(args.char) / corner
        if not folder.is_dir():
            (Path(args.out) / f"ipvane_{corner}.lib").unlink(missing_ok=True)
            print(f"liberty: {corner}: no folder {folder}, no Liberty written", flush=True)
            failed += 1
            continue
        try:
            target, names = write_corner(folder, args.out)
        except LibertyError as error:
            print(f"liberty: {corner}: {error}; no Liberty written", flush=True)
            failed += 1
            continue
        print(f"liberty: {corner}: {', '.join(names)} -> {target}", flush=True)
        axes[corner] = check_one_axis([load(path, corner) for path in sorted(folder.glob("*.json"))], corner)

    # Both corners on the same slew axis
    if len({tuple(axis or ()) for axis in axes.values()}) > 1:
        for corner in axes:
            (Path(args.out) / f"ipvane_{corner}.lib").unlink()
        print(f"liberty: the corners have different slew axes {axes}; no Liberty written", flush=True)
        failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
