"""Specify blocks of the Verilog models from the typical Liberty."""

import argparse
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from cells import manifest

BEGIN = "// Begin of the specify block written by python -m char.specify"
END = "// End of the specify block written by python -m char.specify"
INDENT = " " * 4

# Timing checks of a clocked cell, and the variables of their table templates
CHECKS = ("setup_rising", "min_pulse_width")
CONSTRAINTS = ("rise_constraint", "fall_constraint")
SETUP_VARIABLES = ("constrained_pin_transition", "related_pin_transition")
WIDTH_VARIABLES = ("constrained_pin_transition", None)


class SpecifyError(Exception):
    """A Liberty file or Verilog model that can't take a generated specify block."""


def unquoted(value):
    return getattr(value, "value", value)


def index_values(table, key, where):
    if key not in table:
        raise SpecifyError(f"{where}: no {key}")
    return [float(value) for value in table.get_array(key).flatten()]


def table_middle(timing, key, where, dimensions):
    """A table's value at its middle index point, the point, and the table's range and template."""
    tables = timing.get_groups(key)
    if len(tables) != 1:
        raise SpecifyError(f"{where}: expected one {key} table, found {len(tables)}")
    table = tables[0]
    if f"index_{dimensions + 1}" in table:
        raise SpecifyError(f"{where}: {key} has index_{dimensions + 1}, expected {dimensions} index")
    indexes = [index_values(table, f"index_{number_ + 1}", f"{where}: {key}") for number_ in range(dimensions)]
    if "values" not in table:
        raise SpecifyError(f"{where}: {key}: no values")
    values = table.get_array("values")
    shape = tuple(len(index) for index in indexes)
    if dimensions == 1:
        shape = (1,) + shape
    if values.shape != shape:
        raise SpecifyError(f"{where}: {key} values are {' x '.join(map(str, values.shape))}, "
                           f"its index {' x '.join(map(str, shape))}")
    point = [(len(index) - 1) // 2 for index in indexes]
    value = values[point[0]][point[1]] if dimensions == 2 else values[0][point[0]]
    template = table.args[0] if table.args else ""
    return (float(value), tuple(index[at] for index, at in zip(indexes, point)),
            (float(values.min()), float(values.max())), template)


def middle(timing, key, where):
    """A delay table's value at its middle index point, the point's slew and load, and the table's range."""
    value, (slew, load), value_range, _ = table_middle(timing, key, where, 2)
    return value, slew, load, value_range


def number(value):
    """A delay as Liberty states it, six decimals without trailing zeros."""
    text = f"{value + 0.0:f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def in_range(value, value_range, where, what):
    """Refuse a written value that lies outside its table's range after rounding."""
    least, greatest = value_range
    if not least <= float(number(value)) <= greatest:
        raise SpecifyError(f"{where}: {what} {number(value)} outside its table's range")


def arcs(cell):
    """Each delay arc of a cell as (related pin, pin, rise, fall, slew, load)."""
    name = cell.args[0]
    found = []
    for pin in cell.get_groups("pin"):
        related_pins = []
        for timing in pin.get_groups("timing"):
            related = unquoted(timing.get("related_pin"))
            where = f"cell {name}, arc {related} -> {pin.args[0]}"
            kind = timing.get("timing_type", "combinational")
            if kind in CHECKS:
                continue
            if kind != "combinational":
                raise SpecifyError(f"{where}: timing_type {kind}; only combinational arcs, "
                                   f"{' and '.join(CHECKS)} are written")
            if related in related_pins:
                raise SpecifyError(f"{where}: a second timing group; conditional arcs are not written")
            related_pins.append(related)
            rise, slew, load, rise_range = middle(timing, "cell_rise", where)
            fall, fall_slew, fall_load, fall_range = middle(timing, "cell_fall", where)
            if (slew, load) != (fall_slew, fall_load):
                raise SpecifyError(f"{where}: cell_rise and cell_fall have different index points")

            # The written delay must lie in its table's range after rounding.
            in_range(rise, rise_range, where, "cell_rise delay")
            in_range(fall, fall_range, where, "cell_fall delay")
            found.append((related, pin.args[0], rise, fall, slew, load))
    return found


def templates(library):
    """The variables of each table template of a library, by name."""
    return {group.args[0]: tuple(group.get(f"variable_{number_}") for number_ in (1, 2))
            for group in library.get_groups("lu_table_template") if group.args}


def check_tables(timing, dimensions, variables, where, known):
    """The middle points of a check's rise_constraint and fall_constraint, on the expected template variables."""
    found = {}
    for key in CONSTRAINTS:
        value, point, value_range, template = table_middle(timing, key, where, dimensions)
        if known.get(template) != variables:
            raise SpecifyError(f"{where}: {key} template {template or 'none'} has variables "
                               f"{known.get(template)}, expected {variables}")
        found[key] = (value, point, value_range)
    if found[CONSTRAINTS[0]][1] != found[CONSTRAINTS[1]][1]:
        raise SpecifyError(f"{where}: rise_constraint and fall_constraint have different index points")
    return found


def checks(cell, known):
    """Each timing check of a clocked cell as (kind, pin, clock, value, key, point).

    A setup is the larger of rise_constraint and fall_constraint of the pin's setup_rising group, a width
    the rise_constraint (high phase) or fall_constraint (low phase) of the clock's min_pulse_width group.
    """
    name = cell.args[0]
    pins = cell.get_groups("pin")
    clocks = [pin.args[0] for pin in pins if unquoted(pin.get("clock")) == "true"]
    groups = {kind: [] for kind in CHECKS}
    for pin in pins:
        for timing in pin.get_groups("timing"):
            kind = timing.get("timing_type", "combinational")
            if kind in CHECKS:
                groups[kind].append((pin, timing))
    if not clocks:
        if any(groups.values()):
            pin, timing = next(found for found in groups["setup_rising"] + groups["min_pulse_width"])
            raise SpecifyError(f"cell {name}, pin {pin.args[0]}: {timing.get('timing_type')} in a cell "
                               f"without a clock pin")
        return []
    if len(clocks) > 1:
        raise SpecifyError(f"cell {name}: clock pins {', '.join(clocks)}; one clock is written")
    clock = clocks[0]

    # Related pins and places of the groups
    for kind, found in groups.items():
        for pin, timing in found:
            related = unquoted(timing.get("related_pin"))
            where = f"cell {name}, pin {pin.args[0]}, {kind}"
            if related != clock:
                raise SpecifyError(f"{where}: related to {related}, not to the clock {clock}")
            if (pin.args[0] == clock) != (kind == "min_pulse_width"):
                raise SpecifyError(f"{where}: on the wrong pin; min_pulse_width belongs on the clock, "
                                   f"setup_rising on a data pin")

    # One setup per data pin
    written = []
    data_pins = [pin.args[0] for pin in pins if pin.get("direction") == "input" and pin.args[0] != clock]
    for data_pin in data_pins:
        found = [timing for pin, timing in groups["setup_rising"] if pin.args[0] == data_pin]
        where = f"cell {name}, pin {data_pin}, setup_rising"
        if len(found) != 1:
            raise SpecifyError(f"{where}: expected one group against {clock}, found {len(found)}")
        tables = check_tables(found[0], 2, SETUP_VARIABLES, where, known)
        key = max(CONSTRAINTS, key=lambda key: tables[key][0])
        value, point, value_range = tables[key]
        in_range(value, value_range, where, f"{key} setup")
        written.append(("setup", data_pin, clock, value, key, point))

    # Widths of both phases of the clock
    where = f"cell {name}, pin {clock}, min_pulse_width"
    if len(groups["min_pulse_width"]) != 1:
        raise SpecifyError(f"{where}: expected one group, found {len(groups['min_pulse_width'])}")
    tables = check_tables(groups["min_pulse_width"][0][1], 1, WIDTH_VARIABLES, where, known)
    for key, edge in zip(CONSTRAINTS, ("posedge", "negedge")):
        value, point, value_range = tables[key]
        in_range(value, value_range, where, f"{key} width")
        written.append(("width", edge, clock, value, key, point))
    return written


def block(found, written, liberty_path):
    lines = [f"{INDENT}{BEGIN} from {liberty_path}; do not edit.",
             f"{INDENT}// Delays (rise, fall) in ns are cell_rise and cell_fall at the middle index point",
             f"{INDENT}// of each arc's tables, at the input slew and load stated beside it."]
    if written:
        lines += [f"{INDENT}// Each setup in ns is the larger of the setup_rising rise_constraint and",
                  f"{INDENT}// fall_constraint, each width the min_pulse_width rise_constraint (high) or",
                  f"{INDENT}// fall_constraint (low), at the middle index point of its tables, at the",
                  f"{INDENT}// slews stated beside it. A setup may be negative, which only $setuphold",
                  f"{INDENT}// honours, so each setup is written there with the high width as its hold:",
                  f"{INDENT}// data must stay for the whole high phase, and the model gives X after that."]
    lines.append(f"{INDENT}specify")
    for related, pin, rise, fall, slew, load in found:
        lines.append(f"{INDENT * 2}({related} => {pin}) = ({number(rise)}, {number(fall)});"
                     f"  // slew {number(slew)} ns, load {number(load)} pF")
    high = [value for kind, edge, _, value, _, _ in written if kind == "width" and edge == "posedge"]
    for kind, pin, clock, value, key, point in written:
        if kind == "setup":
            data_slew, clock_slew = point
            if len(high) != 1:
                raise SpecifyError(f"{liberty_path}: setup of {pin} without one high width of {clock} as its hold")
            if float(number(value)) + float(number(high[0])) <= 0:
                raise SpecifyError(f"{liberty_path}: setup {number(value)} and hold {number(high[0])} of {pin} "
                                   "leave no window, which simulators read as no check")
            lines.append(f"{INDENT * 2}$setuphold(posedge {clock}, {pin}, {number(value)}, {number(high[0])});  "
                         f"// {key}, data slew {number(data_slew)} ns, {clock} slew {number(clock_slew)} ns")
        else:
            lines.append(f"{INDENT * 2}$width({pin} {clock}, {number(value)});  // {key}, "
                         f"{clock} slew {number(point[0])} ns")
    lines += [f"{INDENT}endspecify", f"{INDENT}{END}; do not edit."]
    return lines


def updated(path, text, lines):
    """The model's text with its generated block replaced, inserted before endmodule, or absent."""
    rows = text.splitlines()
    begins = [number_ for number_, row in enumerate(rows) if row.strip().startswith(BEGIN)]
    ends = [number_ for number_, row in enumerate(rows) if row.strip().startswith(END)]
    modules = [number_ for number_, row in enumerate(rows) if re.match(r"\s*module\s", row)]
    endmodules = [number_ for number_, row in enumerate(rows) if row.strip() == "endmodule"]
    if len(modules) != 1 or len(endmodules) != 1:
        raise SpecifyError(f"{path}: expected one module and one endmodule line")
    if len(begins) > 1 or len(ends) > 1 or len(begins) != len(ends):
        raise SpecifyError(f"{path}: expected one begin and one end marker of the generated block, found "
                           f"{len(begins)} and {len(ends)}")
    if begins and not modules[0] < begins[0] < ends[0] < endmodules[0]:
        raise SpecifyError(f"{path}: the generated block's markers are out of order or outside the module")

    # Hand-written specify blocks outside the markers
    inside = range(begins[0], ends[0] + 1) if begins else range(0)
    for number_, row in enumerate(rows):
        if re.match(r"\s*specify\b", row) and number_ not in inside:
            raise SpecifyError(f"{path}:{number_ + 1}: a specify block outside the generated markers")

    if not begins:
        if not lines:
            return text
        before = rows[:endmodules[0]]
        if before and before[-1].strip():
            before.append("")
        return "\n".join(before + lines + rows[endmodules[0]:]) + "\n"
    if not lines:
        raise SpecifyError(f"{path}: holds a generated specify block, but the Liberty cell has no arcs "
                           f"and no checks")
    return "\n".join(rows[:begins[0]] + lines + rows[ends[0] + 1:]) + "\n"


def plan(liberty_path, verilog_folder, planned=()):
    """New text of every model that changes, or an error before anything is written.

    A model of a planned cell, which has no Liberty yet, is left as it is and listed with no arc count.
    """
    try:
        library = parse_liberty(Path(liberty_path).read_text())
    except OSError as error:
        raise SpecifyError(f"{liberty_path}: can't read: {error.strerror}") from error
    except Exception as error:
        raise SpecifyError(f"{liberty_path}: not a Liberty file: {error}") from error
    cells = {cell.args[0]: cell for cell in library.get_groups("cell")}
    known = templates(library)
    models = sorted(Path(verilog_folder).glob("*.v"))
    if not models:
        raise SpecifyError(f"{verilog_folder}: no Verilog models")
    unmodelled = sorted(set(cells) - {model.stem for model in models})
    if unmodelled:
        raise SpecifyError(f"{verilog_folder}: no model for the Liberty cells {', '.join(unmodelled)}")

    changes = []
    for model in models:
        if model.stem in planned and model.stem not in cells:
            changes.append((model, model.read_text(), None, None, False))
            continue
        if model.stem not in cells:
            raise SpecifyError(f"{liberty_path}: no cell {model.stem}, which {model} models")
        text = model.read_text()
        if not re.search(rf"^\s*module\s+{re.escape(model.stem)}\b", text, re.MULTILINE):
            raise SpecifyError(f"{model}: no module {model.stem}")
        found = arcs(cells[model.stem])
        written = checks(cells[model.stem], known)
        new = updated(model, text, block(found, written, liberty_path) if found or written else [])
        changes.append((model, new, len(found), len(written), new != text))
    return changes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.specify",
                                     description="Write the specify blocks of the Verilog models from a Liberty file.")
    parser.add_argument("--liberty", default="lib/ipvane_typ_1p20V_25C.lib")
    parser.add_argument("--verilog", default="cells/verilog")
    parser.add_argument("--manifest", default=str(manifest.DEFAULT), help="library manifest, for the planned cells")
    args = parser.parse_args(argv)

    try:
        planned = [entry.name for entry in manifest.load(args.manifest) if entry.state == "planned"]
        changes = plan(args.liberty, args.verilog, planned)
    except manifest.ManifestError as error:
        print(f"specify: {error}; no model written", flush=True)
        return 1
    except SpecifyError as error:
        print(f"specify: {error}; no model written", flush=True)
        return 1

    # Write the models
    for model, new, count, check_count, changed in changes:
        if count is None:
            print(f"specify: {model}: a planned cell with no Liberty yet, unchanged", flush=True)
            continue
        if changed:
            model.write_text(new)
        counted = "1 arc" if count == 1 else f"{count} arcs"
        if check_count:
            counted += f" and {check_count} checks"
        print(f"specify: {model}: {counted}, {'written' if changed else 'unchanged'}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
