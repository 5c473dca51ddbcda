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


class SpecifyError(Exception):
    """A Liberty file or Verilog model that can't take a generated specify block."""


def unquoted(value):
    return getattr(value, "value", value)


def index_values(table, key, where):
    if key not in table:
        raise SpecifyError(f"{where}: no {key}")
    return [float(value) for value in table.get_array(key).flatten()]


def middle(timing, key, where):
    """A table's value at its middle index point, the point's slew and load, and the table's range."""
    tables = timing.get_groups(key)
    if len(tables) != 1:
        raise SpecifyError(f"{where}: expected one {key} table, found {len(tables)}")
    slews = index_values(tables[0], "index_1", f"{where}: {key}")
    loads = index_values(tables[0], "index_2", f"{where}: {key}")
    if "values" not in tables[0]:
        raise SpecifyError(f"{where}: {key}: no values")
    values = tables[0].get_array("values")
    if values.shape != (len(slews), len(loads)):
        raise SpecifyError(f"{where}: {key} values are {values.shape[0]} x {values.shape[1]}, "
                           f"its index {len(slews)} x {len(loads)}")
    row, column = (len(slews) - 1) // 2, (len(loads) - 1) // 2
    return float(values[row][column]), slews[row], loads[column], (float(values.min()), float(values.max()))


def number(value):
    """A delay as Liberty states it, six decimals without trailing zeros."""
    text = f"{value + 0.0:f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def arcs(cell):
    """Each timing arc of a combinational cell as (related pin, pin, rise, fall, slew, load)."""
    name = cell.args[0]
    found = []
    for pin in cell.get_groups("pin"):
        related_pins = []
        for timing in pin.get_groups("timing"):
            related = unquoted(timing.get("related_pin"))
            where = f"cell {name}, arc {related} -> {pin.args[0]}"
            kind = timing.get("timing_type", "combinational")
            if kind != "combinational":
                raise SpecifyError(f"{where}: timing_type {kind}; only combinational arcs are written")
            if related in related_pins:
                raise SpecifyError(f"{where}: a second timing group; conditional arcs are not written")
            related_pins.append(related)
            rise, slew, load, rise_range = middle(timing, "cell_rise", where)
            fall, fall_slew, fall_load, fall_range = middle(timing, "cell_fall", where)
            if (slew, load) != (fall_slew, fall_load):
                raise SpecifyError(f"{where}: cell_rise and cell_fall have different index points")

            # The written delay must lie in its table's range after rounding.
            for value, (least, greatest), key in ((rise, rise_range, "cell_rise"), (fall, fall_range, "cell_fall")):
                if not least <= float(number(value)) <= greatest:
                    raise SpecifyError(f"{where}: {key} delay {number(value)} outside its table's range")
            found.append((related, pin.args[0], rise, fall, slew, load))
    return found


def block(found, liberty_path):
    lines = [f"{INDENT}{BEGIN} from {liberty_path}; do not edit.",
             f"{INDENT}// Delays (rise, fall) in ns are cell_rise and cell_fall at the middle index point",
             f"{INDENT}// of each arc's tables, at the input slew and load stated beside it.",
             f"{INDENT}specify"]
    for related, pin, rise, fall, slew, load in found:
        lines.append(f"{INDENT * 2}({related} => {pin}) = ({number(rise)}, {number(fall)});"
                     f"  // slew {number(slew)} ns, load {number(load)} pF")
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
        raise SpecifyError(f"{path}: holds a generated specify block, but the Liberty cell has no arcs")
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
    models = sorted(Path(verilog_folder).glob("*.v"))
    if not models:
        raise SpecifyError(f"{verilog_folder}: no Verilog models")
    unmodelled = sorted(set(cells) - {model.stem for model in models})
    if unmodelled:
        raise SpecifyError(f"{verilog_folder}: no model for the Liberty cells {', '.join(unmodelled)}")

    changes = []
    for model in models:
        if model.stem in planned and model.stem not in cells:
            changes.append((model, model.read_text(), None, False))
            continue
        if model.stem not in cells:
            raise SpecifyError(f"{liberty_path}: no cell {model.stem}, which {model} models")
        text = model.read_text()
        if not re.search(rf"^\s*module\s+{re.escape(model.stem)}\b", text, re.MULTILINE):
            raise SpecifyError(f"{model}: no module {model.stem}")
        found = arcs(cells[model.stem])
        new = updated(model, text, block(found, liberty_path) if found else [])
        changes.append((model, new, len(found), new != text))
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
    for model, new, count, changed in changes:
        if count is None:
            print(f"specify: {model}: a planned cell with no Liberty yet, unchanged", flush=True)
            continue
        if changed:
            model.write_text(new)
        arcs_text = "1 arc" if count == 1 else f"{count} arcs"
        print(f"specify: {model}: {arcs_text}, {'written' if changed else 'unchanged'}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
