"""Clocked characterisation tests."""

import pytest

from cells import manifest
from char import clocked, constraint, liberty, measure, runner, views
from tests.paths import ROOT

VDD = 1.2


def clocked_cell():
    functions = {"Q": views.parse_function("PC & (A ^ B)", ["A", "AB", "B", "BB", "PC"], "Q"),
                 "QB": views.parse_function("PC & !(A ^ B)", ["A", "AB", "B", "BB", "PC"], "QB")}
    return views.Cell(name="test_dxor2", ports=["A", "AB", "B", "BB", "PC", "Q", "QB", "VDD", "VSS"],
                      inputs=["A", "AB", "B", "BB", "PC"], outputs=["Q", "QB"],
                      partners={"A": "AB", "AB": "A", "B": "BB", "BB": "B", "Q": "QB", "QB": "Q"},
                      supplies={"VDD": "primary_power", "VSS": "primary_ground"}, area=1.0,
                      functions=functions, clock="PC")


# Functions in Liberty syntax

@pytest.mark.parametrize("text, expected", [
    ("A & B ^ C", ("and", (("pin", "A"), ("xor", (("pin", "B"), ("pin", "C")))))),
    ("A | B & C", ("or", (("pin", "A"), ("and", (("pin", "B"), ("pin", "C")))))),
    ("!(A + B) * C", ("and", (("not", ("or", (("pin", "A"), ("pin", "B")))), ("pin", "C")))),
    ("!!A", ("pin", "A")),
])
def test_functions_bind_as_liberty_parser_reads_them(text, expected):
    print(f"{text}: {expected}")
    assert views.parse_function(text, ["A", "B", "C"], "test") == expected


@pytest.mark.parametrize("text, message", [("A & Z", "names Z"), ("A &", "no Liberty expression"),
                                           ("(A | B", "no Liberty expression"), ("A B", "no Liberty expression")])
def test_garbled_function_fails(text, message):
    with pytest.raises(views.ViewError, match=message):
        views.parse_function(text, ["A", "B"], "test")


def test_clocked_cell_takes_the_manifest_functions():
    library = views.read_library("signoff/ipvane.toml", ROOT)
    cell = views.read_cell(library, "ipv_dxor4_1", ROOT)
    print(cell.clock, cell.functions)
    assert cell.clock == "PC"
    assert views.liberty_text(cell.functions["QB"]) == "PC&!(A^B^C^D)"
    assert len(views.legal_states(cell)) == 32


def test_clock_that_is_no_input_fails():
    library = views.read_library("signoff/ipvane.toml", ROOT)
    entry = next(entry for entry in manifest.load() if entry.name == "ipv_dxor4_1")
    wrong = manifest.Entry(**{**entry.__dict__, "clock": "CLK"})
    with pytest.raises(views.ViewError, match="clock CLK is no input pin"):
        views.read_cell(library, "ipv_dxor4_1", ROOT, entries=[wrong])


def test_clock_without_functions_is_refused(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[[cell]]\nname = "ipv_x"\nclass = "cvsl"\ncentral = false\nkit_peer = ""\n'
                    'state = "planned"\nclock = "PC"\n')
    with pytest.raises(manifest.ManifestError, match="states no functions"):
        manifest.load(path)


# Data states and outputs

def test_data_states_keep_pairs_complementary():
    cell = clocked_cell()
    pairs = clocked.data_pairs(cell)
    states = clocked.data_states(pairs)
    print(pairs, states)
    assert pairs == [("A", "AB"), ("B", "BB")]
    assert len(states) == 4 and all(state["A"] != state["AB"] and state["B"] != state["BB"] for state in states)
    assert [clocked.selected(cell, state) for state in states] == ["QB", "Q", "Q", "QB"]


def test_unpaired_data_input_fails():
    cell = clocked_cell()
    cell.partners = {"A": "AB", "AB": "A"}
    with pytest.raises(runner.CharError, match="B has no partner"):
        clocked.data_pairs(cell)


def test_output_high_in_precharge_fails():
    cell = clocked_cell()
    cell.functions["Q"] = views.parse_function("A ^ B", cell.inputs, "Q")
    with pytest.raises(runner.CharError, match="high while PC is low"):
        clocked.selected(cell, {"A": 1, "AB": 0, "B": 0, "BB": 1})


def test_two_outputs_high_fail():
    cell = clocked_cell()
    cell.functions["QB"] = cell.functions["Q"]
    with pytest.raises(runner.CharError, match="2 outputs evaluate high"):
        clocked.selected(cell, {"A": 1, "AB": 0, "B": 0, "BB": 1})


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_greatest_member_of_each_group(order):
    values = {("rise", "first"): order[0], ("rise", "second"): order[1], ("fall", "first"): 3.0,
              ("fall", "second"): 3.0}
    best = clocked.greatest(values)
    print(order, best)
    assert best["rise"] == ("second" if order[1] > order[0] else "first")
    assert best["fall"] == "first"


@pytest.mark.parametrize("order", [(0.2e-9, 0.3e-9), (0.3e-9, 0.2e-9)])
def test_widths_take_the_greater_output(order):
    by_name = {"h0": ("Q", 0), "h1": ("QB", 0), "h2": ("Q", 1), "h3": ("QB", 1)}
    found = {"h0": order[0], "h1": order[1], "h2": 0.5e-9, "h3": 0.4e-9}
    values = clocked.per_point(found, by_name, 2)
    print(order, values)
    assert values == pytest.approx([0.3, 0.5])


# Trial decks and their output

def test_pulse_with_flat_top():
    corners = constraint.pulse(0.0, VDD, 1e-9, 0.5e-9, 0.1e-9)
    print(corners)
    expected = [(0.95e-9, 0.0), (1.05e-9, VDD), (1.45e-9, VDD), (1.55e-9, 0.0)]
    assert [value for corner in corners for value in corner] == pytest.approx(
        [value for corner in expected for value in corner])


def test_pulse_narrower_than_its_edges_is_a_triangle_that_crosses_the_middle_twice():
    corners = constraint.pulse(VDD, 0.0, 1e-9, 0.05e-9, 0.1e-9)
    print(corners)
    (start, high), (turn, low), (end, back) = corners
    assert turn == pytest.approx(1.025e-9) and low == pytest.approx(VDD * (1 - 0.75))
    assert high == back == VDD
    # Half the supply is crossed at the pulse's two edges
    assert start + (VDD / 2) / VDD * 0.1e-9 == pytest.approx(1e-9)
    assert end - (VDD / 2) / VDD * 0.1e-9 == pytest.approx(1.05e-9)


def test_pulse_of_no_width_fails():
    with pytest.raises(measure.MeasureError, match="does not cross"):
        constraint.pulse(0.0, VDD, 1e-9, 0.0, 0.1e-9)


@pytest.mark.parametrize("corners, message", [([(1e-9, 0.0), (1e-9, 1.0)], "back in time"),
                                              ([(-1e-9, 0.0), (1e-9, 1.0)], "before time 0")])
def test_waveform_out_of_order_fails(corners, message):
    with pytest.raises(measure.MeasureError, match=message):
        constraint.wave_text(corners)


def trials():
    return [constraint.Trial(name="t0", waves={}, loads={}, stop=1e-9, probes=[("end", "v(q)", 1e-9)],
                             crossings=[("delay", "v(q)", 0.6, "rise")])]


def test_trial_figures_are_read():
    found = constraint.parse("trial: t0 end 1.19\ntrial: t0 delay 3.2e-10\n", trials())
    assert found == {"t0": {"end": 1.19, "delay": 3.2e-10}}


@pytest.mark.parametrize("text, message", [
    ("trial: t0 end 1.19\n", "no delay"),
    ("trial: t0 end 1.19\ntrial: t0 delay \n", "could not make delay"),
    ("trial: t0 end 1.19\ntrial: t0 delay 3e-10\ntrial: t0 end 1.2\n", "repeated"),
    ("trial: t0 end 1.19\ntrial: t1 delay 3e-10\n", "unexpected"),
    ("trial: t0 end one\ntrial: t0 delay 3e-10\n", "unparsed value"),
    ("trial: t0 end 1.19\ntrial: t0 delay 3e-10\nError: no such vector\n", "ngspice reported"),
])
def test_trial_output_that_is_missing_or_garbled_fails(text, message):
    with pytest.raises(measure.MeasureError, match=message):
        constraint.parse(text, trials())


# Bisection

def run_against(boundary):
    """A run whose trials work where the value is at least boundary."""
    def make(search, value):
        trial = constraint.Trial(name=f"{search.key}_{search.trials}", waves={}, loads={}, stop=1.0)
        trial.value = value
        return trial

    made = {}

    def make_and_keep(search, value):
        made[search.key] = make(search, value)
        return made[search.key]

    def run(batch):
        return {trial.name: {"value": trial.value} for trial in batch}

    return make_and_keep, (lambda search, figures: figures["value"] >= boundary), run


@pytest.mark.parametrize("boundary", [0.1, 0.5, 0.93])
def test_bisection_finds_the_boundary_within_its_resolution(boundary):
    make, judge, run = run_against(boundary)
    search = constraint.Search("s", 0.0, 1.0)
    found = constraint.bisect([search], make, judge, run, rounds=7)["s"]
    print(boundary, found, search.resolution)
    assert boundary <= found <= boundary + 1.0 / 2 ** 7
    assert search.trials == 7


def test_bisection_where_every_trial_works_fails():
    make, judge, run = run_against(-1.0)
    with pytest.raises(measure.MeasureError, match="every trial worked"):
        constraint.bisect([constraint.Search("s", 0.0, 1.0)], make, judge, run, rounds=4)


def test_bisection_where_no_trial_works_fails():
    make, judge, run = run_against(2.0)
    with pytest.raises(measure.MeasureError, match="no trial worked"):
        constraint.bisect([constraint.Search("s", 0.0, 1.0)], make, judge, run, rounds=4)


def test_working_end_tried_by_a_reference_counts():
    make, judge, run = run_against(0.999)
    search = constraint.Search("s", 0.0, 1.0)
    search.tried["works"] = True
    assert constraint.bisect([search], make, judge, run, rounds=3)["s"] == 1.0


def test_search_with_ends_swapped_fails():
    with pytest.raises(measure.MeasureError, match="not below"):
        constraint.Search("s", 1.0, 0.5)


# Load limit from the output slews

def arc_with(transitions):
    return {"rise_transition": [transitions], "fall_transition": [[value / 2 for value in transitions]]}


# Loads 0.1, 0.2 and 0.3 pF against a limit of 1.28 ns. By hand: 1.0 then 1.5 ns crosses at
# 0.2 + 0.1 * 0.28 / 0.5 = 0.256 pF, and 1.0 then 1.2803 ns at 0.2998929... pF, kept as 0.299892
@pytest.mark.parametrize("transitions, expected", [
    ([0.5, 1.0, 1.5], 0.256),
    ([0.5, 1.0, 1.2803], 0.299892),
    ([0.5, 1.28, 1.5], 0.2),
    ([0.5, 1.0, 1.28], 0.3),
    ([0.5, 0.6, 0.7], 0.3),
    ([0.5, 1.3, 1.2], 0.1975),
], ids=["crossing", "just_past_rounded_down", "at_a_table_point", "at_the_last_load", "all_within",
        "first_crossing"])
def test_max_capacitance_interpolates_where_the_slowest_transition_reaches_the_limit(transitions, expected):
    found = runner.max_capacitance([0.1, 0.2, 0.3], [arc_with(transitions)], 1.28)
    print(transitions, found)
    assert found == expected


def test_max_capacitance_takes_the_slowest_arc_in_either_order():
    slow, fast = arc_with([0.5, 1.3, 1.4]), arc_with([0.5, 0.6, 0.7])
    assert runner.max_capacitance([0.1, 0.2, 0.3], [slow, fast], 1.28) == 0.1975
    assert runner.max_capacitance([0.1, 0.2, 0.3], [fast, slow], 1.28) == 0.1975


def test_max_capacitance_takes_the_slowest_table_and_row():
    fast = [[0.5, 0.6, 0.7], [0.5, 0.6, 0.7]]
    arc = {"rise_transition": fast, "fall_transition": [[0.5, 0.6, 0.7], [0.5, 1.0, 1.5]]}
    assert runner.max_capacitance([0.1, 0.2, 0.3], [arc], 1.28) == 0.256


def test_smallest_load_past_the_slew_limit_fails():
    with pytest.raises(runner.CharError, match="the smallest load 0.1 pF"):
        runner.max_capacitance([0.1, 0.2], [arc_with([1.2801, 1.0])], 1.28)


# Liberty constraints

def clocked_data():
    """A clocked cell's JSON data as the characteriser writes it, with made-up figures."""
    axis, loads = [0.01, 0.1], [0.001, 0.01]
    table = [[0.01, 0.02], [0.03, 0.04]]
    arcs = [{"related_pin": "PC", "pin": output, "sense": "positive_unate", "index_1": axis, "index_2": loads,
             **{key: table for key in liberty.DELAY_TABLES + liberty.POWER_TABLES}} for output in ("Q", "QB")]
    pin = {"direction": "input", "capacitance": 0.002, "rise_capacitance": 0.002, "fall_capacitance": 0.002,
           "max_transition": 0.1}
    pins = {"A": {**pin, "complementary": "AB"}, "AB": {**pin, "complementary": "A"},
            "PC": {**pin, "complementary": None, "clock": True},
            "Q": {"direction": "output", "function": "PC&A", "max_capacitance": 0.01, "complementary": "QB"},
            "QB": {"direction": "output", "function": "PC&!A", "max_capacitance": 0.01, "complementary": "Q"}}
    setups = [{"pin": pin_name, "related_pin": "PC", "type": "setup_rising", "index_1": axis, "index_2": axis,
               "rise_constraint": [[0.05, 0.1], [0.08, 0.12]], "fall_constraint": [[-0.01, 0.02], [0.03, 0.05]]}
              for pin_name in ("A", "AB")]
    width = {"pin": "PC", "related_pin": "PC", "type": "min_pulse_width", "index_1": axis,
             "rise_constraint": [0.3, 0.35], "fall_constraint": [0.2, 0.25]}
    return {"cell": "test_clocked", "corner": {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25},
            "area": 1.0, "supplies": {"VDD": "primary_power", "VSS": "primary_ground"}, "pins": pins,
            "leakage": [{"when": "A&!AB&PC", "value": 1.0}], "arcs": arcs, "constraints": setups + [width]}


def check(data, tmp_path):
    return liberty.check(data, tmp_path / "test_clocked.json", "typ_1p20V_25C")


def test_clocked_cell_writes_setup_width_and_clock(tmp_path):
    data = check(clocked_data(), tmp_path)
    text = str(liberty.library("typ_1p20V_25C", [data]))
    print(text[:600])
    assert "clock : true;" in text
    assert text.count("timing_type : setup_rising;") == 2
    assert text.count("timing_type : min_pulse_width;") == 1
    assert "lu_table_template (constraint_2x2)" in text and "variable_1 : constrained_pin_transition;" in text
    assert "lu_table_template (width_2)" in text


@pytest.mark.parametrize("change, message", [
    (lambda data: data["constraints"].pop(0), "input A is related to no arc and has no setup"),
    (lambda data: data["constraints"].pop(), "clock PC has no min_pulse_width"),
    (lambda data: data["constraints"][0].pop("fall_constraint"), "missing key 'fall_constraint'"),
    (lambda data: data["constraints"][0]["rise_constraint"].pop(), "expected 2 rows"),
    (lambda data: data["constraints"][0].update(type="hold_falling"), "neither setup_rising"),
    (lambda data: data["constraints"][0].update(related_pin="A"), "no clock input"),
    (lambda data: data["constraints"][2].update(pin="A"), "belongs to the clock pin"),
    (lambda data: data["constraints"][2]["fall_constraint"].__setitem__(0, 0.0), "not above 0"),
    (lambda data: data["constraints"][2]["rise_constraint"].__setitem__(1, "wide"), "is not a number"),
    (lambda data: data["constraints"].append(dict(data["constraints"][0])), "listed twice"),
    (lambda data: data["pins"]["PC"].update(clock="yes"), "clock must be true"),
])
def test_missing_or_garbled_constraint_fails(tmp_path, change, message):
    data = clocked_data()
    change(data)
    with pytest.raises(liberty.LibertyError, match=message):
        check(data, tmp_path)


def test_geometric_bisection_spans_decades():
    make, judge, run = run_against(0.02)
    search = constraint.Search("s", 0.001, 2.0, geometric=True)
    found = constraint.bisect([search], make, judge, run, rounds=7)["s"]
    print(found, search.works / search.fails)
    assert 0.02 <= found <= 0.02 * (2000 ** (1 / 2 ** 7))


def test_geometric_search_from_zero_fails():
    with pytest.raises(measure.MeasureError, match="positive failing end"):
        constraint.Search("s", 0.0, 1.0, geometric=True)
