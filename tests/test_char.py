"""Characteriser tests."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from char import deck, measure, runner, views
from tests.paths import ROOT, load_script, pdk_root

CONFIG = "signoff/ipvane.toml"
VDD = 1.2
PS, FF, FJ = 1e-12, 1e-15, 1e-15


def inverter():
    cell = views.Cell(name="test_inv", ports=["A", "Y", "VDD", "VSS"], inputs=["A"], outputs=["Y"], partners={},
                      supplies={"VDD": "primary_power", "VSS": "primary_ground"}, area=1.0,
                      functions={"Y": ("not", ("pin", "A"))})
    return cell, views.groups(cell)[0]


def differential():
    cell = views.Cell(name="test_dbuf", ports=["A", "AB", "Q", "QB", "VDD", "VSS"], inputs=["A", "AB"],
                      outputs=["Q", "QB"], partners={"A": "AB", "AB": "A", "Q": "QB", "QB": "Q"},
                      supplies={"VDD": "primary_power", "VSS": "primary_ground"}, area=1.0,
                      functions={"Q": ("or", (("pin", "A"), ("not", ("pin", "AB")))),
                                 "QB": ("or", (("pin", "AB"), ("not", ("pin", "A"))))})
    return cell, views.groups(cell)[0]


# Synthetic runs: the figures are chosen, and the lines that ngspice would print are worked back from them.
PLAN = deck.Plan(slews=[10 * PS, 40 * PS], loads=[5 * FF, 20 * FF], step=1 * PS, settle=1e-9)
LEAKAGE = {0: 300e-12, 1: 500e-12}
GATE_CURRENT = 40e-12
CAPACITANCE = {("A", "rise"): 3.1 * FF, ("A", "fall"): 3.3 * FF, ("AB", "rise"): 2.9 * FF, ("AB", "fall"): 3.2 * FF}
INTERNAL = {1: 7 * FJ, 2: -2 * FJ}


def delay(edge, arc, row, column):
    return (20 + 5 * row + 10 * column + (7 if edge == 2 else 0) + (3 if arc.pin == "QB" else 0)) * PS


def slew(edge, output, row, column):
    return (15 + 2 * row + 8 * column + (4 if edge == 1 else 0) + (1 if output == "QB" else 0)) * PS


def synthetic(cell, group, plan=PLAN, tweak=None):
    """The output lines of a run whose figures are the ones above."""
    function_of = runner.function_of(cell)
    lines = ["Note: No compatibility mode selected!", "charge1_vdd = 1.0e-15 from= 0 to= 1e-9"]
    for row in range(len(plan.slews)):
        for column in range(len(plan.loads)):
            values = {"t0": 20 * PS, "t1": 2e-9, "t2": 4e-9, "cross1": 0.3e-9 + row * 10 * PS,
                      "cross2": 2.3e-9 + row * 10 * PS, "inslew1": plan.slews[row]}
            bounds = {0: values["t0"], 1: values["t1"], 2: values["t2"]}
            state_leak = {bound: LEAKAGE[bound % 2] for bound in (0, 1, 2)}
            for edge in (1, 2):
                start, end, cross = bounds[edge - 1], bounds[edge], values[f"cross{edge}"]
                outputs = measure.switching(cell, group, edge, function_of)
                rising_load = sum(plan.loads[column] * VDD ** 2 for rises in outputs.values() if rises)
                drawn = (INTERNAL[edge] + rising_load) / VDD
                drawn += state_leak[edge - 1] * (cross - start) + state_leak[edge] * (end - cross)
                values[f"charge{edge}_vdd"] = -drawn
                for arc in group.arcs:
                    values[f"delay{edge}_{arc.related_pin.lower()}_{arc.pin.lower()}"] = delay(edge, arc, row, column)
                    values[f"slew{edge}_{arc.pin.lower()}"] = slew(edge, arc.pin, row, column)
                for pin in group.pins:
                    before, after = group.state(edge - 1)[pin], group.state(edge)[pin]
                    moved = CAPACITANCE[(pin, "rise")] * VDD if after > before else -CAPACITANCE[(pin, "fall")] * VDD
                    static = GATE_CURRENT * (before * (cross - start) + after * (end - cross))
                    values[f"pin{edge}_{pin.lower()}"] = -(moved + static)
            for bound in (0, 1, 2):
                values[f"current{bound}_vdd"] = -state_leak[bound]
                for pin in cell.inputs:
                    values[f"pincurrent{bound}_{pin.lower()}"] = -GATE_CURRENT * group.state(bound)[pin]
                for output in cell.outputs:
                    values[f"level{bound}_{output.lower()}"] = VDD * function_of(output, group.state(bound))
            for bound in (1, 2):
                values[f"settle{bound}_vdd"] = values[f"current{bound}_vdd"]
            for output in cell.outputs:
                values[f"load_{output.lower()}"] = plan.loads[column]
            if tweak is not None:
                tweak(row, column, values)
            for name in ["t0", "t1", "t2"] + deck.names(cell, group):
                if name not in values:
                    continue
                value = values[name]
                lines.append(f"char: {row} {column} {name} " + ("" if value is None else f"{value:.9E}"))
    return "\n".join(lines) + "\n"


def run_figures(cell, group, text, plan=PLAN):
    points = measure.parse(text, deck.names(cell, group), len(plan.slews), len(plan.loads))
    return measure.figures(cell, group, VDD, plan, points, runner.function_of(cell))


def test_inverter_figures_from_synthetic_run():
    print("synthetic inverter run")
    cell, group = inverter()
    found = run_figures(cell, group, synthetic(cell, group))
    tables = found.tables[("A", "Y")]
    arc = group.arcs[0]
    for row in range(2):
        for column in range(2):
            # The output falls in the first edge, where A rises, and rises in the second.
            assert tables["cell_fall"][row][column] == pytest.approx(delay(1, arc, row, column) * 1e9, rel=1e-6)
            assert tables["cell_rise"][row][column] == pytest.approx(delay(2, arc, row, column) * 1e9, rel=1e-6)
            assert tables["fall_transition"][row][column] == pytest.approx(slew(1, "Y", row, column) * 1e9, rel=1e-6)
            assert tables["rise_transition"][row][column] == pytest.approx(slew(2, "Y", row, column) * 1e9, rel=1e-6)
            assert tables["fall_power"][row][column] == pytest.approx(INTERNAL[1] * 1e12, rel=1e-5)
            assert tables["rise_power"][row][column] == pytest.approx(INTERNAL[2] * 1e12, rel=1e-5)
    assert found.capacitance["A"]["rise_capacitance"] == pytest.approx(3.1e-3, rel=1e-6)
    assert found.capacitance["A"]["fall_capacitance"] == pytest.approx(3.3e-3, rel=1e-6)
    assert found.capacitance["A"]["capacitance"] == pytest.approx(3.2e-3, rel=1e-6)

    # A high draws the gate current from its driver as well.
    leakage = {views.when_text(levels, cell.inputs): value for levels, value in found.leakage}
    print(f"  leakage {leakage}")
    assert leakage == pytest.approx({"A": VDD * (500e-12 + GATE_CURRENT) * 1e12, "!A": VDD * 300e-12 * 1e12})


def test_differential_arcs_share_each_edge():
    print("synthetic differential run")
    cell, group = differential()
    assert [(arc.related_pin, arc.pin, arc.sense) for arc in group.arcs] == [
        ("A", "Q", "positive_unate"), ("AB", "Q", "negative_unate"),
        ("A", "QB", "negative_unate"), ("AB", "QB", "positive_unate")]
    found = run_figures(cell, group, synthetic(cell, group))
    tables = {(arc.related_pin, arc.pin): found.tables[(arc.related_pin, arc.pin)] for arc in group.arcs}
    arcs = {(arc.related_pin, arc.pin): arc for arc in group.arcs}

    # Edge 1: A rises and AB falls, Q rises and QB falls. Each output has the same table from both rails.
    for related in ("A", "AB"):
        assert tables[(related, "Q")]["cell_rise"][1][0] == pytest.approx(
            delay(1, arcs[(related, "Q")], 1, 0) * 1e9, rel=1e-6)
        assert tables[(related, "QB")]["cell_fall"][1][0] == pytest.approx(
            delay(1, arcs[(related, "QB")], 1, 0) * 1e9, rel=1e-6)
        assert tables[(related, "QB")]["cell_rise"][0][1] == pytest.approx(
            delay(2, arcs[(related, "QB")], 0, 1) * 1e9, rel=1e-6)

    # The four arcs of an edge share its internal energy equally.
    first = [tables[(related, "Q")]["rise_power"][0][1] for related in ("A", "AB")]
    first += [tables[(related, "QB")]["fall_power"][0][1] for related in ("A", "AB")]
    second = [tables[(related, "Q")]["fall_power"][1][1] for related in ("A", "AB")]
    second += [tables[(related, "QB")]["rise_power"][1][1] for related in ("A", "AB")]
    assert first == pytest.approx([first[0]] * 4) and second == pytest.approx([second[0]] * 4)
    assert sum(first) == pytest.approx(INTERNAL[1] * 1e12, rel=1e-5)
    assert sum(second) == pytest.approx(INTERNAL[2] * 1e12, rel=1e-5)
    assert found.capacitance["AB"]["rise_capacitance"] == pytest.approx(2.9e-3, rel=1e-6)
    assert found.capacitance["AB"]["fall_capacitance"] == pytest.approx(3.2e-3, rel=1e-6)
    leakage = {views.when_text(levels, cell.inputs): value for levels, value in found.leakage}
    assert leakage == pytest.approx({"A&!AB": VDD * (500e-12 + GATE_CURRENT) * 1e12,
                                     "!A&AB": VDD * (300e-12 + GATE_CURRENT) * 1e12})


def drop(name, row=0, column=1):
    def tweak(r, c, values):
        if (r, c) == (row, column):
            del values[name]
    return tweak


def empty(name):
    def tweak(r, c, values):
        if (r, c) == (1, 1):
            values[name] = None
    return tweak


BAD_OUTPUTS = {
    "missing": (lambda text: "", "no result lines"),
    "ngspice_only": (lambda text: "Note: No compatibility mode selected!\nngspice-45 done\n", "no result lines"),
    "garbled_value": (lambda text: text.replace("char: 0 0 slew1_y 1.", "char: 0 0 slew1_y x."), "unparsed value"),
    "garbled_line": (lambda text: text.replace("char: 1 0 t1", "char: 1 O t1"), "unparsed result line"),
    "cut_short": (lambda text: "\n".join(text.splitlines()[:len(text.splitlines()) // 2]), "hole"),
    "repeated": (lambda text: text + "char: 0 0 t1 2E-09\n", "repeated"),
    "unexpected_name": (lambda text: text + "char: 0 0 delay9_a_y 2E-11\n", "unexpected"),
    "outside_table": (lambda text: text + "char: 2 0 t1 2E-09\n", "unexpected"),
    "not_finite": (lambda text: re.sub(r"(char: 0 0 slew1_y ).*", r"\1nan", text), "not a finite number"),
    "ngspice_error": (lambda text: text + "Error: no such vector cload_y\n", "ngspice reported"),
}


@pytest.mark.parametrize("case", list(BAD_OUTPUTS))
def test_bad_output_fails(case):
    print(f"bad ngspice output: {case}")
    cell, group = inverter()
    spoil, message = BAD_OUTPUTS[case]
    with pytest.raises(measure.MeasureError, match=message):
        run_figures(cell, group, spoil(synthetic(cell, group)))


@pytest.mark.parametrize("tweak, message", [(drop("cross2"), "hole: no cross2"),
                                            (empty("delay1_a_y"), "could not make 1 measurements")],
                         ids=["hole", "threshold_not_reached"])
def test_missing_measurement_fails(tweak, message):
    print(f"missing measurement: {message}")
    cell, group = inverter()
    with pytest.raises(measure.MeasureError, match=message):
        run_figures(cell, group, synthetic(cell, group, tweak=tweak))


def set_value(name, value, point=(1, 1)):
    def tweak(row, column, values):
        if (row, column) == point:
            values[name] = value(values) if callable(value) else value
    return tweak


# Cases just inside and just past each limit of the measurement
LIMITS = {
    "output_settled": (lambda share: set_value("level1_y", share * VDD), 0.0099, 0.0101, "output Y is"),
    "leakage_settled": (lambda share: set_value("settle2_vdd", -300e-12 * (1 + share), (0, 0)), 0.019, 0.021,
                        "not settled"),
    "applied_load": (lambda share: set_value("load_y", 20 * FF * (1 + share)), 0.0009, 0.0011, "load_y is"),
    "applied_slew": (lambda share: set_value("inslew1", 40 * PS * (1 - share)), 0.0009, 0.0011, "inslew1 is"),
    "crossing_in_window": (lambda share: set_value("cross2", 4e-9 * (1 + share - 0.0005)), 0.0, 0.001,
                           "outside window 2"),
}


@pytest.mark.parametrize("limit", list(LIMITS))
def test_limits(limit):
    make, inside, past, message = LIMITS[limit]
    cell, group = inverter()
    print(f"{limit}: {inside} passes")
    run_figures(cell, group, synthetic(cell, group, tweak=make(inside)))
    print(f"{limit}: {past} fails")
    with pytest.raises(measure.MeasureError, match=message):
        run_figures(cell, group, synthetic(cell, group, tweak=make(past)))


def test_no_leakage_fails():
    print("supply current of the wrong sign")
    cell, group = inverter()
    tweak = set_value("current1_vdd", 1e-12, (0, 0))
    with pytest.raises(measure.MeasureError, match="no leakage"):
        run_figures(cell, group, synthetic(cell, group, tweak=tweak))


# Index values

@pytest.mark.parametrize("capacitances", [[3.1e-3, 3.0e-3], [3.0e-3, 3.1e-3]], ids=["first", "second"])
def test_loads_start_at_the_largest_input(capacitances):
    loads = measure.choose_loads(capacitances)
    print(f"{capacitances} -> {loads}")
    assert loads[0] == 3.1e-3 and loads[-1] == 0.0992
    assert len(loads) == 7 and loads == sorted(loads)


def test_one_slew_axis_for_the_library():
    slews = measure.library_slews()
    print(f"library slews {slews} ns")
    assert slews == [0.01, 0.0224, 0.0504, 0.113, 0.254, 0.57, 1.28]


def test_index_values_keep_three_figures():
    print("index rounded to three significant figures")
    assert measure.geometric(0.0123456, 0.987654) == [0.0123, 0.0256, 0.0532, 0.11, 0.229, 0.476, 0.988]


@pytest.mark.parametrize("last, fails", [(1.06, False), (1.05, True)], ids=["inside", "just_past"])
def test_index_that_rounds_flat_fails(last, fails):
    print(f"index from 1.0 to {last}")
    if fails:
        with pytest.raises(measure.MeasureError, match="does not increase"):
            measure.geometric(1.0, last)
    else:
        assert measure.geometric(1.0, last) == [1.0, 1.01, 1.02, 1.03, 1.04, 1.05, 1.06]


@pytest.mark.parametrize("capacitances", [[], [0.0]], ids=["none", "zero"])
def test_loads_without_measurements_fail(capacitances):
    print(f"loads from {capacitances}")
    with pytest.raises(measure.MeasureError):
        measure.choose_loads(capacitances)


# Views

def write_verilog(folder, body):
    path = folder / "test_cell.v"
    path.write_text(f"// test cell\n`timescale 1ns/1ps\nmodule test_cell (A, B, Y);\n{body}\nendmodule\n")
    return path


def test_verilog_functions_through_wires(tmp_path):
    print("Verilog gates through a wire, with a specify block")
    path = write_verilog(tmp_path, "input A; input B; output Y; wire n1;\nnand g1 (n1, A, B);\nnot (Y, n1);\n"
                                   "specify\n(A => Y) = (0.1, 0.1);\nendspecify")
    inputs, outputs, functions = views.read_verilog(path, "test_cell")
    assert (inputs, outputs) == (["A", "B"], ["Y"])
    assert views.liberty_text(functions["Y"]) == "A&B"
    assert [views.evaluate(functions["Y"], {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [0, 0, 0, 1]


@pytest.mark.parametrize("body, message", [("input A; input B; output Y;\nassign Y = A & B;", "unparsed statement"),
                                           ("input A; input B; output Y;\nand (Y, A, n2);", "undriven")],
                         ids=["assign", "undriven"])
def test_verilog_that_cannot_be_read_fails(tmp_path, body, message):
    print(f"Verilog: {message}")
    with pytest.raises(views.ViewError, match=message):
        views.read_verilog(write_verilog(tmp_path, body), "test_cell")


def test_several_side_states_fail():
    print("an XOR2 has two side states for each input")
    cell = views.Cell(name="test_xor", ports=["A", "B", "Y", "VDD", "VSS"], inputs=["A", "B"], outputs=["Y"],
                      partners={}, supplies={"VDD": "primary_power", "VSS": "primary_ground"}, area=1.0,
                      functions={"Y": ("xor", (("pin", "A"), ("pin", "B")))})
    assert views.sense(cell, "A", "Y") == "non_unate"
    with pytest.raises(views.ViewError, match="2 side states"):
        views.groups(cell)


@pytest.mark.parametrize("order", ["greater_first", "greater_second"])
def test_leakage_of_a_state_held_by_two_runs_is_the_greater(order):
    cell, _ = inverter()
    runs = [[({"A": 1}, 120.0), ({"A": 0}, 40.0)], [({"A": 1}, 100.0)]]
    if order == "greater_second":
        runs.reverse()
    found = runner.leakage_by_state(cell, runs)
    print(f"{order}: {found}")
    assert found == {"A": 120.0, "!A": 40.0}


@pytest.mark.parametrize("drop", ["process", "vdd", "temp"])
def test_corner_without_a_key_is_refused(tmp_path, drop):
    print(f"a corner without {drop}")
    entry = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}
    del entry[drop]
    lines = ['[library]', 'cells = ["ipv_inv_8"]', 'schematic = "s"', 'lef = ["{cell}.lef"]', 'verilog = "v"',
             '[[corner]]'] + [f"{key} = {value!r}".replace("'", '"') for key, value in entry.items()]
    (tmp_path / "config.toml").write_text("\n".join(lines) + "\n")
    with pytest.raises(views.ViewError, match="lacks name, process, vdd or temp"):
        views.read_library("config.toml", tmp_path)


def test_process_without_models_is_refused():
    corner = views.Corner(name="nokit_corner", process="nokit", vdd=1.2, temp=25)
    with pytest.raises(ValueError, match="process nokit is none of"):
        deck.model_header(corner, "kit")


def test_lef_without_size_fails(tmp_path):
    print("LEF macro without SIZE")
    path = tmp_path / "test_cell.lef"
    path.write_text("MACRO test_cell\n  CLASS CORE ;\n  PIN VDD\n    USE POWER ;\n  END VDD\nEND test_cell\n")
    with pytest.raises(views.ViewError, match="no SIZE"):
        views.read_lef(path, "test_cell")


def test_library_views():
    print("cells, functions, arcs and corners from the configuration's views")
    library = views.read_library(CONFIG, ROOT)
    assert [corner.name for corner in views.liberty_corners(library)] == ["typ_1p20V_25C", "slow_1p08V_125C"]
    dbuf = views.read_cell(library, "ipv_dbuf_2", ROOT)
    assert dbuf.area == 24.192 and dbuf.supplies == {"VDD": "primary_power", "VSS": "primary_ground"}
    assert {pin: views.liberty_text(function) for pin, function in dbuf.functions.items()} == {
        "Q": "A|!AB", "QB": "AB|!A"}
    assert [views.when_text(levels, dbuf.inputs) for levels in views.legal_states(dbuf)] == ["!A&AB", "A&!AB"]
    assert [(arc.related_pin, arc.pin, arc.sense) for arc in views.groups(dbuf)[0].arcs] == [
        ("A", "Q", "positive_unate"), ("AB", "Q", "negative_unate"),
        ("A", "QB", "negative_unate"), ("AB", "QB", "positive_unate")]
    inv = views.read_cell(library, "ipv_inv_8", ROOT)
    assert [(arc.related_pin, arc.pin, arc.sense) for arc in views.groups(inv)[0].arcs] == [
        ("A", "Y", "negative_unate")]
    with pytest.raises(views.ViewError, match="not a Liberty corner"):
        views.liberty_corners(library, ["ff_1p32V_m40C"])


# The command with a broken ngspice

FAKES = {
    "garbled": "echo 'char: 0 0 t0 2E-11'; echo 'char: 0 0 t1 2.0E-O9'",
    "no_output": "echo 'Note: No compatibility mode selected!'",
    "exit_1": "echo 'char: 0 0 t0 2E-11'; exit 1",
}


def run_command(tmp_path, path_entries):
    out = tmp_path / "char"
    stale = out / "typ_1p20V_25C" / "ipv_inv_8.json"
    stale.parent.mkdir(parents=True)
    stale.write_text("{}\n")
    environment = {**os.environ, "PATH": os.pathsep.join(path_entries),
                   "PDK_ROOT": str(pdk_root())}
    done = subprocess.run([sys.executable, "-m", "char", "--config", CONFIG, "--out", str(out), "--corner",
                           "typ_1p20V_25C", "ipv_inv_8"], cwd=ROOT, env=environment, capture_output=True,
                          text=True)
    print(done.stdout + done.stderr)
    return done, stale


@pytest.mark.parametrize("fake", list(FAKES))
def test_command_fails_on_broken_ngspice(tmp_path, fake):
    print(f"python -m char with an ngspice that gives {fake}")
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n{FAKES[fake]}\n")
    script.chmod(0o755)
    done, stale = run_command(tmp_path, [str(folder), os.environ["PATH"]])
    assert done.returncode == 1
    assert "FAILED ipv_inv_8 at typ_1p20V_25C" in done.stderr
    assert not stale.exists() and not list(stale.parent.glob("*.json*"))


def test_command_fails_without_ngspice(tmp_path):
    print("python -m char with no ngspice on PATH")
    folder = tmp_path / "empty"
    folder.mkdir()
    done, stale = run_command(tmp_path, [str(folder)])
    assert done.returncode == 1
    assert "ngspice is not on PATH" in done.stderr


# Simulated checks on the smallest real case: ipv_inv_8 at the typical corner

@pytest.fixture(scope="module")
def inv_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inv_8")
    library = views.read_library(CONFIG, ROOT)
    cell = views.read_cell(library, "ipv_inv_8", ROOT)
    corner = library.corners["typ_1p20V_25C"]
    print(f"extract ipv_inv_8 and run the pre-runs and a 2 x 2 table in {folder}")
    netlist = runner.extract(CONFIG, [cell], ROOT)["ipv_inv_8"]
    kit = pdk_root()
    (folder / ".spiceinit").write_text(deck.spiceinit(kit))
    task = runner.Task(cell=cell, corner=corner, netlist=netlist, folder=folder, output=folder / "out.json",
                       pdk_root=kit, spice={})
    group = views.groups(cell)[0]
    slews, loads, plan = runner.choose_plan(task, [group])

    # Fastest and slowest chosen slews, at FO1, FO16 and FO32
    fanout_one = loads[0] * 1e-12
    check = deck.Plan(slews=[slews[0] * 1e-9, slews[-1] * 1e-9], loads=[fanout_one, 16 * fanout_one, 32 * fanout_one],
                      step=plan.step, settle=plan.settle)
    found = runner.run_group(task, group, check, "check")
    return {"task": task, "slews": slews, "loads": loads, "check": check, "found": found}


def transitions(tables, column, rows=(0, 1)):
    return [tables[key][row][column] for key in ("rise_transition", "fall_transition") for row in rows]


def test_slews_cover_fo1_and_fo16(inv_run):
    tables = inv_run["found"].tables[("A", "Y")]
    slews = inv_run["slews"]
    print(f"slews {slews} ns; transitions at FO1 {transitions(tables, 0)}, at FO16 {transitions(tables, 1)}")
    assert slews[0] <= min(transitions(tables, 0))
    assert slews[-1] >= max(transitions(tables, 1))


def test_index_follows_its_rule(inv_run):
    """The library's slew axis, and loads from FO1, the pin's capacitance, to FO32."""
    slews, loads = inv_run["slews"], inv_run["loads"]
    capacitance = inv_run["found"].capacitance["A"]["capacitance"]
    print(f"slews {slews} ns; loads {loads[0]} to {loads[-1]} pF against {capacitance} pF")
    assert slews == measure.library_slews()
    assert loads[0] == pytest.approx(capacitance, rel=0.03)
    assert loads[-1] == pytest.approx(32 * capacitance, rel=0.03)


def test_leakage_matches_operating_point(inv_run):
    task = inv_run["task"]
    measured = {views.when_text(levels, ["A"]): value for levels, value in inv_run["found"].leakage}
    header = deck.model_header(task.corner, task.pdk_root)
    lines = ["* ipv_inv_8 leakage at the operating point", header, f'.include "{task.netlist.resolve()}"',
             "xdut a y vdd vss ipv_inv_8", f"vsupply_vdd vdd 0 {VDD}", "vsupply_vss vss 0 0", "vin_a a 0 0",
             ".control", "set num_threads=1"]
    for level in (0, 1):
        lines += [f"alter vin_a dc {level * VDD}", "op",
                  f'echo "state {level} $&i(vsupply_vdd) $&i(vin_a)"']
    lines += [".endc", ".end"]
    (task.folder / "leakage.sp").write_text("\n".join(lines) + "\n")
    print(f"ngspice runs leakage.sp in {task.folder}")
    done = subprocess.run(["ngspice", "-b", "leakage.sp"], cwd=task.folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    expected = {}
    for line in done.stdout.splitlines():
        if line.startswith("state "):
            _, level, supply, pin = line.split()
            power = -VDD * float(supply) - int(level) * VDD * float(pin)
            expected["A" if level == "1" else "!A"] = power * 1e12
    print(f"  transient {measured} pW, operating point {expected} pW")
    assert sorted(expected) == ["!A", "A"]
    assert measured == pytest.approx(expected, rel=0.02)
    assert abs(expected["A"] - expected["!A"]) > 0.1 * expected["!A"]


def test_energy_matches_bench_measurement(inv_run):
    """The first point's energies against benches/energy.py on a waveform run of the same stimulus."""
    task, check = inv_run["task"], inv_run["check"]
    tables = inv_run["found"].tables[("A", "Y")]
    ramp = check.slews[0] / deck.SLEW_SHARE
    hold = ramp + check.settle
    start, width = 2 * check.lead, hold + check.lead
    stop = 3 * check.lead + 2 * (ramp + hold) + check.lead
    lines = ["* ipv_inv_8 energy waveforms", deck.model_header(task.corner, task.pdk_root), ".option method=gear",
             f'.include "{task.netlist.resolve()}"', "xdut a y vdd vss ipv_inv_8", f"vsupply_vdd vdd 0 {VDD}",
             "vsupply_vss vss 0 0", f"vin_a a 0 pulse(0 {VDD} {start:.6g} {ramp:.6g} {ramp:.6g} {width:.6g} 1)",
             "vsense y load 0", f"cload load 0 {check.loads[0]:.6g}",
             ".control", "set num_threads=1", f"tran {check.step:.6g} {stop:.6g} 0 {check.step:.6g}",
             "set wr_singlescale", "set wr_vecnames", "let input = v(a)", "let out_y = v(y)",
             "let supply = i(vsupply_vdd)", "let load_y = i(vsense)",
             "wrdata energy.data input out_y supply load_y", ".endc", ".end"]
    (task.folder / "energy.sp").write_text("\n".join(lines) + "\n")
    print(f"ngspice runs energy.sp in {task.folder}")
    done = subprocess.run(["ngspice", "-b", "energy.sp"], cwd=task.folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    energy = load_script(ROOT / "benches" / "energy.py")
    edges = energy.edges(energy.read(task.folder / "energy.data"), VDD)
    bench = {("rise" if edge.output_rises["y"] else "fall"): edge.internal * 1e12 for edge in edges}
    ours = {"rise": tables["rise_power"][0][0], "fall": tables["fall_power"][0][0]}
    print(f"  characteriser {ours} pJ, benches/energy.py {bench} pJ")
    assert ours["rise"] == pytest.approx(bench["rise"], rel=0.03)
    assert ours["fall"] == pytest.approx(bench["fall"], abs=0.03 * abs(bench["rise"]))


# Clocked runs: supply current that creeps or never settles

def test_creeping_run_takes_leakage_out_at_the_start_and_gives_no_states():
    print("synthetic run whose states creep")
    cell, group = inverter()
    group.creeping = True

    # The end of each window is not settled, which a creeping run does not check.
    def unsettled(row, column, values):
        values["settle1_vdd"] = 2 * values["current1_vdd"]

    found = run_figures(cell, group, synthetic(cell, group, tweak=unsettled))
    print(f"  fall_power {found.tables[('A', 'Y')]['fall_power']}, leakage {found.leakage}")
    assert found.leakage == []

    # The state after the first edge leaks 500 pA, but the run takes out the 300 pA of its start throughout.
    plain = run_figures(*inverter(), synthetic(*inverter()))
    first = VDD * (LEAKAGE[1] - LEAKAGE[0]) * (2e-9 - 0.3e-9)
    second = VDD * (LEAKAGE[1] - LEAKAGE[0]) * (2.3e-9 - 2e-9)
    for key, extra in (("fall_power", first), ("rise_power", second)):
        difference = found.tables[("A", "Y")][key][0][0] - plain.tables[("A", "Y")][key][0][0]
        print(f"  {key} {difference:.4g} pJ above the settled run")
        assert difference == pytest.approx(extra * 1e12, rel=1e-3)


def test_run_without_settling_gives_capacitance_only():
    print("synthetic run of a data pair in precharge")
    cell, group = inverter()
    group.arcs, group.settling = [], False

    def unsettled(row, column, values):
        values["settle1_vdd"] = 2 * values["current1_vdd"]

    found = run_figures(cell, group, synthetic(cell, group, tweak=unsettled))
    print(f"  capacitance {found.capacitance['A']}")
    assert found.leakage == [] and found.tables == {}
    assert found.capacitance["A"]["capacitance"] == pytest.approx(3.2e-3, rel=1e-6)


def test_run_without_settling_that_has_arcs_fails():
    cell, group = inverter()
    group.settling = False
    with pytest.raises(measure.MeasureError, match="must settle"):
        run_figures(cell, group, synthetic(cell, group))
