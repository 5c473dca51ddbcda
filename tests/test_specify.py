"""Specify generator tests."""

import json
import re
import shutil
import subprocess

import pytest

from char import liberty, specify
from tests.paths import ROOT

CASES = ROOT / "tests" / "cases"
CORNER = "typ_1p20V_25C"

# A 3 x 5 inverter table whose middle point is row 1, column 2
SLEWS = [0.02, 0.1, 0.5]
LOADS = [0.001, 0.01, 0.03, 0.1, 0.2]
RISE, FALL = 0.14, 0.07


def grid(base, row_step, column_step):
    return [[round(base + row_step * row + column_step * column, 6) for column in range(len(LOADS))]
            for row in range(len(SLEWS))]


def on_slews(data):
    """A case on the slew axis SLEWS: its inputs' max_transition is the last slew."""
    for pin in data["pins"].values():
        if pin["direction"] == "input":
            pin["max_transition"] = SLEWS[-1]
    return data


def write_liberty(folder):
    """The cases' Liberty on one slew axis, with the inverter's tables made 3 x 5.

    The differential buffer's 2 x 2 tables get a middle row, the mean of their two rows, so that they share
    the inverter's three slews and keep their values' range.
    """
    char = folder / "char" / CORNER
    shutil.copytree(CASES / "char" / CORNER, char)
    path = char / "ipv_test_inv.json"
    data = on_slews(json.loads(path.read_text()))
    data["arcs"][0].update(index_1=SLEWS, index_2=LOADS, cell_rise=grid(0.02, 0.1, 0.01),
                           cell_fall=grid(0.01, 0.05, 0.005), rise_transition=grid(0.03, 0.1, 0.02),
                           fall_transition=grid(0.02, 0.08, 0.015), rise_power=grid(0.002, 0.001, 0.0001),
                           fall_power=grid(0.0015, 0.001, 0.0001))
    path.write_text(json.dumps(data))
    path = char / "ipv_test_dbuf.json"
    data = on_slews(json.loads(path.read_text()))
    for arc in data["arcs"]:
        arc["index_1"] = SLEWS
        for key in liberty.DELAY_TABLES + liberty.POWER_TABLES:
            first, last = arc[key]
            arc[key] = [first, [round((a + b) / 2, 6) for a, b in zip(first, last)], last]
    path.write_text(json.dumps(data))
    target, _ = liberty.write_corner(char, folder / "lib")
    return target


@pytest.fixture
def models(tmp_path):
    """Copies of the case models and the Liberty they are written from."""
    folder = tmp_path / "verilog"
    shutil.copytree(CASES / "verilog", folder)
    return write_liberty(tmp_path), folder


def run(liberty_path, folder):
    status = specify.main(["--liberty", str(liberty_path), "--verilog", str(folder)])
    return status, {path.name: path.read_text() for path in sorted(folder.glob("*.v"))}


def delays(text):
    return {(related, pin): (float(rise), float(fall)) for related, pin, rise, fall
            in re.findall(r"\((\w+) => (\w+)\) = \(([-\d.]+), ([-\d.]+)\);", text)}


def test_delays_are_the_middle_table_point(models):
    status, texts = run(*models)
    print(texts["ipv_test_inv.v"])
    assert status == 0
    assert delays(texts["ipv_test_inv.v"]) == {("A", "Y"): (RISE, FALL)}
    assert "// slew 0.1 ns, load 0.03 pF" in texts["ipv_test_inv.v"]


def test_delays_lie_within_their_tables(models):
    _, texts = run(*models)
    data = json.loads((CASES / "char" / CORNER / "ipv_test_dbuf.json").read_text())
    found = delays(texts["ipv_test_dbuf.v"])
    print(f"ipv_test_dbuf delays {found}")
    assert sorted(found) == [("A", "Q"), ("AB", "QB")]
    for arc in data["arcs"]:
        rise, fall = found[(arc["related_pin"], arc["pin"])]
        assert min(map(min, arc["cell_rise"])) <= rise <= max(map(max, arc["cell_rise"]))
        assert min(map(min, arc["cell_fall"])) <= fall <= max(map(max, arc["cell_fall"]))


def test_rerun_is_identical_and_keeps_the_model(models):
    _, first = run(*models)
    _, second = run(*models)
    assert first == second
    original = (CASES / "verilog" / "ipv_test_inv.v").read_text().splitlines()
    lines = first["ipv_test_inv.v"].splitlines()
    begin = next(number for number, line in enumerate(lines) if specify.BEGIN in line)
    end = next(number for number, line in enumerate(lines) if specify.END in line)
    print(f"generated block on lines {begin + 1} to {end + 1}")
    assert lines[:begin] == original[:-2] + [""] and lines[end + 1:] == original[-2:]
    assert first["ipv_test_tap.v"] == (CASES / "verilog" / "ipv_test_tap.v").read_text()


@pytest.mark.parametrize("name", ["ipv_test_inv", "ipv_test_dbuf", "ipv_test_tap"])
def test_icarus_and_yosys_read_the_model(models, name):
    run(*models)
    path = models[1] / f"{name}.v"
    icarus = subprocess.run(["iverilog", "-g2012", "-o", "/dev/null", str(path)], capture_output=True, text=True,
                            timeout=60)
    print(f"iverilog: {icarus.returncode} {icarus.stderr}")
    assert icarus.returncode == 0 and icarus.stderr == ""
    yosys = subprocess.run(["yosys", "-p", f"read_verilog -specify {path}; hierarchy -top {name}"],
                           capture_output=True, text=True, timeout=60)
    print(f"yosys: {yosys.returncode}")
    assert yosys.returncode == 0 and "ERROR" not in yosys.stdout


def test_simulated_edges_take_their_own_delay(models, tmp_path):
    run(*models)
    bench = tmp_path / "bench.v"
    bench.write_text("`timescale 1ns/1ps\n"
                     "module bench;\n"
                     "    reg A;\n"
                     "    wire Y;\n"
                     "    ipv_test_inv inverter (.A(A), .Y(Y));\n"
                     "    always @(Y) $display(\"Y %b %0.3f\", Y, $realtime);\n"
                     "    initial begin\n"
                     "        A = 1; #1 A = 0; #1 A = 1; #1 $finish;\n"
                     "    end\n"
                     "endmodule\n")
    binary = tmp_path / "bench.vvp"
    model = models[1] / "ipv_test_inv.v"
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(binary), str(bench), str(model)], check=True,
                   timeout=60)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    print(done.stdout)
    events = re.findall(r"^Y ([01]) ([\d.]+)$", done.stdout, re.MULTILINE)
    assert ("1", f"{1 + RISE:.3f}") in events and ("0", f"{2 + FALL:.3f}") in events


def unchanged(folder):
    return {path.name: path.read_text() for path in sorted(folder.glob("*.v"))}


def refused(liberty_path, folder, message):
    before = unchanged(folder)
    with pytest.raises(specify.SpecifyError, match=message) as error:
        specify.plan(liberty_path, folder)
    print(error.value)
    assert specify.main(["--liberty", str(liberty_path), "--verilog", str(folder)]) == 1
    assert unchanged(folder) == before


def test_model_without_liberty_cell_is_refused(models):
    liberty_path, folder = models
    text = (folder / "ipv_test_inv.v").read_text().replace("ipv_test_inv", "ipv_test_nand")
    (folder / "ipv_test_nand.v").write_text(text)
    refused(liberty_path, folder, "no cell ipv_test_nand")


def test_liberty_cell_without_model_is_refused(models):
    liberty_path, folder = models
    (folder / "ipv_test_dbuf.v").unlink()
    refused(liberty_path, folder, "no model for the Liberty cells ipv_test_dbuf")


def test_end_marker_missing_is_refused(models):
    liberty_path, folder = models
    run(liberty_path, folder)
    path = folder / "ipv_test_inv.v"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if specify.END not in line))
    refused(liberty_path, folder, "found 1 and 0")


def test_markers_outside_the_module_are_refused(models):
    liberty_path, folder = models
    run(liberty_path, folder)
    path = folder / "ipv_test_inv.v"
    lines = path.read_text().splitlines()
    block = [line for line in lines if line.startswith("    //") or "specify" in line or "=>" in line]
    rest = [line for line in lines if line not in block]
    path.write_text("\n".join(rest + block) + "\n")
    refused(liberty_path, folder, "out of order or outside the module")


def test_hand_written_specify_is_refused(models):
    liberty_path, folder = models
    path = folder / "ipv_test_inv.v"
    path.write_text(path.read_text().replace("endmodule", "    specify\n        (A => Y) = (1, 1);\n"
                                                          "    endspecify\nendmodule"))
    refused(liberty_path, folder, "a specify block outside the generated markers")


def test_tap_with_a_block_is_refused(models):
    liberty_path, folder = models
    run(liberty_path, folder)
    block = [line for line in (folder / "ipv_test_inv.v").read_text().splitlines()
             if line.startswith("    //") or "specify" in line or "=>" in line]
    path = folder / "ipv_test_tap.v"
    path.write_text(path.read_text().replace("endmodule", "\n".join(block) + "\nendmodule"))
    refused(liberty_path, folder, "the Liberty cell has no arcs")


def test_garbled_liberty_is_refused(models, tmp_path):
    _, folder = models
    broken = tmp_path / "broken.lib"
    broken.write_text("library (broken) {\n  cell (ipv_test_inv) {\n")
    refused(broken, folder, "not a Liberty file")


def test_committed_models_equal_their_generation(tmp_path, monkeypatch):
    print("cells/verilog against the specify blocks written from lib/ipvane_typ_1p20V_25C.lib")
    folder = tmp_path / "verilog"
    shutil.copytree(ROOT / "cells" / "verilog", folder)

    # The block names the Liberty file as given, so give it as make views does.
    monkeypatch.chdir(ROOT)
    status, written = run(f"lib/ipvane_{CORNER}.lib", folder)
    assert status == 0
    committed = {path.name: path.read_text() for path in sorted((ROOT / "cells" / "verilog").glob("*.v"))}
    assert written == committed, "run make views after characterising"


def test_model_of_a_planned_cell_is_left_alone(models, tmp_path, capsys):
    liberty_path, folder = models
    text = (folder / "ipv_test_inv.v").read_text().replace("ipv_test_inv", "ipv_test_nand")
    (folder / "ipv_test_nand.v").write_text(text)
    manifest = tmp_path / "cells.toml"
    manifest.write_text('[[cell]]\nname = "ipv_test_nand"\nclass = "static"\ncentral = false\nkit_peer = ""\n'
                        'state = "planned"\n')
    status = specify.main(["--liberty", str(liberty_path), "--verilog", str(folder), "--manifest", str(manifest)])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 0
    assert "ipv_test_nand.v: a planned cell with no Liberty yet, unchanged" in printed
    assert (folder / "ipv_test_nand.v").read_text() == text


def test_garbled_manifest_is_refused(models, tmp_path):
    liberty_path, folder = models
    manifest = tmp_path / "cells.toml"
    manifest.write_text("[[cell]\n")
    before = unchanged(folder)
    assert specify.main(["--liberty", str(liberty_path), "--verilog", str(folder), "--manifest", str(manifest)]) == 1
    assert unchanged(folder) == before


@pytest.fixture
def clocked(tmp_path):
    """A copy of the clocked case model and the Liberty it is written from."""
    folder = tmp_path / "verilog_clocked"
    shutil.copytree(CASES / "verilog_clocked", folder)
    return CASES / "specify" / "clocked.lib", folder


def timing_checks(text):
    setups = {pin: (float(setup), float(hold)) for pin, setup, hold in
              re.findall(r"\$setuphold\(posedge PC, (\w+), ([-\d.]+), ([-\d.]+)\);", text)}
    widths = {edge: float(value) for edge, value in re.findall(r"\$width\((\w+) PC, ([-\d.]+)\);", text)}
    return setups, widths


def test_clocked_cell_gets_middle_point_checks_and_delays(clocked):
    status, texts = run(*clocked)
    text = texts["ipv_test_clocked.v"]
    print(text)
    assert status == 0
    assert delays(text) == {("PC", "Q"): (0.085, 0.062), ("PC", "QB"): (0.088, 0.064)}

    # A's setup is larger on its rise, AB's on its fall, and AB's is negative.
    # Each hold is the high width.
    assert timing_checks(text) == ({"A": (0.071, 0.171), "AB": (-0.012, 0.171)}, {"posedge": 0.171, "negedge": 0.123})
    assert "$setuphold(posedge PC, A, 0.071, 0.171);  // rise_constraint, data slew 0.113 ns, PC slew 0.113 ns" in text
    assert "$setuphold(posedge PC, AB, -0.012, 0.171);  // fall_constraint, data slew 0.113 ns, PC slew 0.113 ns" \
        in text
    assert "$width(posedge PC, 0.171);  // rise_constraint, PC slew 0.113 ns" in text
    assert "$width(negedge PC, 0.123);  // fall_constraint, PC slew 0.113 ns" in text


def test_combinational_cells_get_no_checks(models):
    _, texts = run(*models)
    for name, text in texts.items():
        print(f"{name}: {timing_checks(text)}")
        assert timing_checks(text) == ({}, {}) and "setup_rising" not in text


def test_icarus_and_yosys_read_the_clocked_model(clocked):
    run(*clocked)
    path = clocked[1] / "ipv_test_clocked.v"

    # Icarus Verilog skips the specify block, or with -gspecify each timing check with a warning.
    for options, count in (([], 0), (["-gspecify"], 4)):
        icarus = subprocess.run(["iverilog", "-g2012", *options, "-o", "/dev/null", str(path)], capture_output=True,
                                text=True, timeout=60)
        print(f"iverilog {' '.join(options)}: {icarus.returncode} {icarus.stderr}")
        warnings = icarus.stderr.splitlines()
        assert icarus.returncode == 0 and len(warnings) == count
        assert all(line.rstrip().endswith("warning: Timing checks are not supported.") for line in warnings)

    # Yosys reads no $width in a specify block, so it reads the model with the block skipped.
    yosys = subprocess.run(["yosys", "-p", f"read_verilog {path}; hierarchy -top ipv_test_clocked"],
                           capture_output=True, text=True, timeout=60)
    print(f"yosys: {yosys.returncode}")
    assert yosys.returncode == 0 and "ERROR" not in yosys.stdout


def test_clocked_edges_take_their_own_delay(clocked, tmp_path):
    run(*clocked)
    bench = tmp_path / "bench.v"
    bench.write_text("`timescale 1ns/1ps\n"
                     "module bench;\n"
                     "    reg A, PC;\n"
                     "    wire Q, QB;\n"
                     "    ipv_test_clocked dut (.A(A), .AB(~A), .PC(PC), .Q(Q), .QB(QB));\n"
                     "    always @(Q) $display(\"Q %b %0.3f\", Q, $realtime);\n"
                     "    always @(QB) $display(\"QB %b %0.3f\", QB, $realtime);\n"
                     "    initial begin\n"
                     "        A = 1; PC = 0; #1 PC = 1; #1 PC = 0; #1 A = 0; #1 PC = 1; #1 $finish;\n"
                     "    end\n"
                     "endmodule\n")
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(binary), str(bench),
                    str(clocked[1] / "ipv_test_clocked.v")], check=True, timeout=60)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    print(done.stdout)
    events = re.findall(r"^(QB?) ([01]) ([\d.]+)$", done.stdout, re.MULTILINE)
    assert ("Q", "1", "1.085") in events and ("Q", "0", "2.062") in events and ("QB", "1", "4.088") in events


def variant(tmp_path, old, new):
    """The clocked case Liberty with one piece of text replaced."""
    text = (CASES / "specify" / "clocked.lib").read_text()
    assert old in text
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("case, message", [
    ("setup_missing.lib", r"pin AB, setup_rising: expected one fall_constraint table, found 0"),
    ("setup_garbled.lib", r"pin A, setup_rising: rise_constraint values are 2 x 3, its index 3 x 3")])
def test_broken_setup_tables_are_refused(clocked, case, message):
    refused(CASES / "specify" / case, clocked[1], message)


@pytest.mark.parametrize("old, new, message", [
    ("      clock : true;\n", "", "pin A: setup_rising in a cell without a clock pin"),
    ("timing_type : setup_rising;", "timing_type : hold_rising;", "timing_type hold_rising"),
    ("    pin (PC) {", "    pin (B) {\n      direction : input;\n    }\n    pin (PC) {",
     "pin B, setup_rising: expected one group against PC, found 0"),
    ("variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
     "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;",
     "template constraint_3x3 has variables"),
    ('related_pin : "PC";\n        timing_type : min_pulse_width;',
     'related_pin : "A";\n        timing_type : min_pulse_width;', "related to A, not to the clock PC")])
def test_broken_clocked_cells_are_refused(clocked, tmp_path, old, new, message):
    refused(variant(tmp_path, old, new), clocked[1], re.escape(message))


@pytest.mark.parametrize("value, accepted", [("0.071", True), ("0.0710004", False)])
def test_setup_rounded_out_of_its_table_is_refused(clocked, tmp_path, value, accepted):
    row = ", ".join([value] * 3)
    path = variant(tmp_path, '''values ("0.052000, 0.047000, 0.031000", "0.078000, 0.071000, 0.055000", \\
                  "0.121000, 0.113000, 0.096000");''', f'values ("{row}", "{row}", "{row}");')
    print(f"A's rise_constraint all {value}")
    if accepted:
        status, texts = run(path, clocked[1])
        assert status == 0 and timing_checks(texts["ipv_test_clocked.v"])[0]["A"][0] == 0.071
    else:
        refused(path, clocked[1], r"pin A, setup_rising: rise_constraint setup 0.071 outside its table's range")
