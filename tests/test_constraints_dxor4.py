"""ipv_dxor4_1 constraint bench tests."""

import shutil
import subprocess

import pytest

from benches import tree
from char import views
from tests.paths import ROOT, load_script, pdk_root

SCRIPT = ROOT / "benches" / "constraints_dxor4.py"
CASE = ROOT / "tests" / "cases" / "constraints_dxor4" / "ipvane_case.lib"
NETLIST = ROOT / "build" / "extracted" / "ipv_dxor4_1.spice"
CORNER = "typ_1p20V_25C"

constraints = load_script(SCRIPT)


# Bisection

def threshold_trial(threshold, seen=None):
    """A trial that works from a threshold up, and records what it was asked."""
    def trial(value):
        if seen is not None:
            seen.append(value)
        return value >= threshold
    return trial


@pytest.mark.parametrize("threshold", [-0.2371, 0.0, 0.4123])
def test_bisection_ends_within_one_step_above_the_threshold(threshold):
    seen = []
    value, step = constraints.bisect(threshold_trial(threshold, seen), (-0.64, 0.64))
    print(f"threshold {threshold} ns: {value:.5f} ns, step {step * 1000:.2f} ps, {len(seen)} runs")
    assert len(seen) == 8
    assert step == pytest.approx(1.28 / 256)
    assert threshold <= value < threshold + step


def test_bisection_never_runs_the_bracket_ends():
    seen = []
    constraints.bisect(threshold_trial(0.1, seen), (-0.64, 0.64))
    assert -0.64 not in seen and 0.64 not in seen


@pytest.mark.parametrize("threshold, message", [(0.7, "no trial worked"), (-0.7, "every trial worked")],
                         ids=["past_the_working_end", "past_the_failing_end"])
def test_bisection_outside_its_bracket_fails(threshold, message):
    with pytest.raises(constraints.ConstraintError, match=message) as error:
        constraints.bisect(threshold_trial(threshold), (-0.64, 0.64))
    print(f"threshold {threshold} ns: {error.value}")


def test_bisection_just_inside_the_working_end_holds():
    step = 1.28 / 256
    value, _ = constraints.bisect(threshold_trial(0.64 - step), (-0.64, 0.64))
    print(f"threshold one step inside the working end: {value:.5f} ns")
    assert value == pytest.approx(0.64 - step)


# Worst of several values

@pytest.mark.parametrize("order", ["greater_first", "greater_second"])
def test_worst_is_the_greater_value(order):
    values = {"side BCD=000": -0.155, "side BCD=001": -0.150}
    if order == "greater_first":
        values = dict(reversed(list(values.items())))
    key, value = constraints.worst(values)
    print(f"{order}: {key} at {value} ns")
    assert (key, value) == ("side BCD=001", -0.150)


def test_worst_on_a_tie_is_the_first_listed():
    assert constraints.worst({"Q at ABCD=1011": 0.43, "QB at ABCD=0011": 0.43}) == ("Q at ABCD=1011", 0.43)


def test_worst_of_nothing_fails():
    with pytest.raises(constraints.ConstraintError, match="no values"):
        constraints.worst({})


@pytest.mark.parametrize("order", ["greater_first", "greater_second"])
def test_picked_figure_keeps_the_worst_state_and_its_step(order):
    results = {"side BCD=010": (-0.120, 0.005), "side BCD=011": (-0.100, 0.005)}
    if order == "greater_first":
        results = dict(reversed(list(results.items())))
    figure = constraints.picked(results)
    print(f"{order}: {figure}")
    assert (figure.value, figure.step, figure.state) == (-0.100, 0.005, "side BCD=011")


def test_one_failed_state_fails_the_figure():
    failure = "no trial worked within -0.64 to 0.64 ns"
    figure = constraints.picked({"side BCD=000": (-0.1, 0.005), "side BCD=001": failure})
    print(figure.value)
    assert figure.value == f"side BCD=001: {failure}"


@pytest.mark.parametrize("order", ["later_first", "later_second"])
def test_slowest_state_of_each_output(order):
    times = {"ABCD=0000": 0.41, "ABCD=0011": 0.43, "ABCD=0001": 0.38, "ABCD=1000": 0.40}
    if order == "later_first":
        times = dict(reversed(list(times.items())))
    print(f"{order}: Q from {constraints.slowest(times, 'Q')}, QB from {constraints.slowest(times, 'QB')}")
    assert constraints.slowest(times, "QB") == "ABCD=0011"
    assert constraints.slowest(times, "Q") == "ABCD=1000"


def test_failed_settled_run_fails_the_slowest_state():
    times = {"ABCD=0000": 0.41, "ABCD=0011": "ABCD=0011 does not evaluate QB"}
    with pytest.raises(constraints.ConstraintError, match="ABCD=0011: ABCD=0011 does not evaluate QB"):
        constraints.slowest(times, "QB")


@pytest.mark.parametrize("greater", ["Q", "QB"])
def test_high_width_is_the_greater_of_the_two_outputs(greater):
    results = {"Q at ABCD=1011": (0.40, 0.01), "QB at ABCD=0011": (0.43, 0.01)}
    if greater == "Q":
        results = {"Q at ABCD=1011": (0.45, 0.01), "QB at ABCD=0011": (0.43, 0.01)}
    figure = constraints.picked(results)
    print(f"{greater} greater: {figure}")
    assert figure.state.startswith(f"{greater} at")
    assert figure.value == max(value for value, _ in results.values())


# What works

@pytest.mark.parametrize("delay, expected", [(0.4400, True), (0.4401, False)], ids=["at_the_pushout", "just_past"])
def test_delay_just_past_the_pushout_fails(delay, expected):
    print(f"delay {delay} ns against a settled 0.4 ns")
    assert constraints.works(True, delay, 0.4) is expected


def test_wrong_ending_or_no_rise_fails():
    assert not constraints.works(False, 0.3, 0.4)
    assert not constraints.works(True, None, 0.4)


VDD = 1.2


def synthetic(tmp_path, rows, stop):
    """A trace from rows of (ns, PC, Q, QB, N1, N2) in volts, read as the bench reads ngspice's."""
    (tmp_path / "run.data").write_text("".join(" ".join(f"{value:g}" for value in (row[0] * 1e-9,) + row[1:]) + "\n"
                                               for row in rows))
    return constraints.read_trace(tmp_path / "run.data", stop)


@pytest.mark.parametrize("selected_end, other_end, expected", [
    (0.91, 0.09, True), (0.89, 0.09, False), (0.91, 0.11, False)],
    ids=["both_just_inside", "selected_just_below_high", "other_just_above_low"])
def test_evaluation_end_levels_against_high_and_low_share(tmp_path, selected_end, other_end, expected):
    # QB is selected and rises through 50% after PC at 1.0 ns; the shares are of VDD at the end of the run
    q, qb = other_end * VDD, selected_end * VDD
    rows = [(0.0, 0, 0, 0, 1.2, 1.2), (1.0, 1.2, 0, 0, 1.2, 1.2), (2.0, 1.2, q, qb, 1.2, 0), (3.0, 1.2, q, qb, 1.2, 0)]
    right, delay = constraints.evaluation(synthetic(tmp_path, rows, 3.0), VDD, "QB", 1.0)
    print(f"QB ends at {selected_end}, Q at {other_end} of VDD: right {right}, delay {delay}")
    assert right is expected


def high_trace(tmp_path, final):
    """PC high from 0.5 to 1.0 ns between its 50% points; the outputs and nodes move on straight ramps from their
    levels in precharge at 0.5 ns to final shares of VDD at 1.0 ns."""
    start = {"Q": 0.0, "QB": 0.0, "n1": 1.0, "n2": 1.0}
    final = {**start, **final}
    clock = {0.0: 0.0, 0.4: 0.0, 0.5: 0.5, 0.6: 1.0, 0.9: 1.0, 1.0: 0.5, 1.1: 0.0, 1.2: 0.0}
    rows = []
    for moment, level in clock.items():
        share = min(1.0, max(0.0, (moment - 0.5) / 0.5))
        rows.append((moment, level * VDD) + tuple((start[name] + share * (final[name] - start[name])) * VDD
                                                  for name in ("Q", "QB", "n1", "n2")))
    return synthetic(tmp_path, rows, 1.2)


@pytest.mark.parametrize("node, output, expected", [
    (0.099, 0.501, True), (0.101, 0.501, False), (0.099, 0.499, False)],
    ids=["node_just_below_10_output_just_past_50", "node_just_above_10", "output_just_below_50"])
def test_high_width_judge_at_the_falling_edge_of_pc(tmp_path, node, output, expected):
    trace = high_trace(tmp_path, {"QB": output, "n2": node})
    judged = constraints.evaluated(trace, VDD, "QB", 1.0)
    print(f"N2 at {node}, QB at {output} of VDD as PC falls: {judged}")
    assert judged is expected


@pytest.mark.parametrize("selected, falling", [("Q", "n1"), ("QB", "n2")])
def test_high_width_judge_reads_the_node_of_the_selected_output(tmp_path, selected, falling):
    # Both outputs are past 50%, but only the selected output's own node has fallen
    trace = high_trace(tmp_path, {"Q": 0.6, "QB": 0.6, falling: 0.05})
    other = "QB" if selected == "Q" else "Q"
    print(f"{falling} fallen: {selected} {constraints.evaluated(trace, VDD, selected, 1.0)}, "
          f"{other} {constraints.evaluated(trace, VDD, other, 1.0)}")
    assert constraints.evaluated(trace, VDD, selected, 1.0)
    assert not constraints.evaluated(trace, VDD, other, 1.0)


@pytest.mark.parametrize("moment, expected", [(1.0, True), (0.995, False)],
                         ids=["pc_falls_after_the_crossing", "pc_falls_before_the_crossing"])
def test_high_width_judge_needs_the_output_past_50_before_pc_falls(tmp_path, moment, expected):
    # QB reaches 50.1% of VDD at 1.0 ns on its ramp from 0.5 ns, so it crosses 50% about 1 ps earlier
    trace = high_trace(tmp_path, {"QB": 0.501, "n2": 0.0})
    crossing = trace.crossings("QB", VDD / 2, True)[0]
    judged = constraints.evaluated(trace, VDD, "QB", moment)
    print(f"QB crosses 50% at {crossing:.4f} ns, PC falls at {moment} ns: {judged}")
    assert (crossing <= moment) is expected and judged is expected


COMPLETION = {
    # QB passes 50% at 1.4 ns, N2 falls below 10% at 1.3 ns
    "output_later": [(1.3, 1.2, 0, 0.3, 1.2, 0.12), (1.4, 1.2, 0, 0.6, 1.2, 0.06)],
    # QB passes 50% at 1.3 ns, N2 falls below 10% at 1.4 ns
    "node_later": [(1.3, 1.2, 0, 0.6, 1.2, 0.6), (1.4, 1.2, 0, 0.9, 1.2, 0.12)],
}


@pytest.mark.parametrize("case", list(COMPLETION))
def test_completion_is_the_later_of_output_and_node(tmp_path, case):
    rows = [(0.0, 0, 0, 0, 1.2, 1.2), (1.0, 1.2, 0, 0, 1.2, 1.2)] + COMPLETION[case] + [(2.0, 1.2, 0, 1.2, 1.2, 0)]
    complete = constraints.completion(synthetic(tmp_path, rows, 2.0), VDD, "QB", 1.0)
    print(f"{case}: complete {complete:.3f} ns after PC")
    assert complete == pytest.approx(0.4)


def test_completion_without_the_node_falling_is_none(tmp_path):
    rows = [(0.0, 0, 0, 0, 1.2, 1.2), (1.0, 1.2, 0, 0, 1.2, 1.2), (2.0, 1.2, 0, 1.2, 1.2, 0.2)]
    assert constraints.completion(synthetic(tmp_path, rows, 2.0), VDD, "QB", 1.0) is None


@pytest.mark.parametrize("reference", [(False, 0.3), (True, None)], ids=["wrong_ending", "no_rise"])
def test_failing_settled_run_fails_the_bisection(reference):
    tried = []

    def attempt(value):
        tried.append(value)
        return reference if value == 1.5 else (True, 0.3)
    with pytest.raises(constraints.ConstraintError, match="does not evaluate right") as error:
        constraints.settled_bisection(attempt, 1.5, (-0.64, 0.64), "the data settled 1.5 ns before PC")
    print(f"{reference}: {error.value}")
    assert tried == [1.5]


def test_settled_run_that_works_sets_the_pushout():
    # Trials work from 0.1 ns up, and a trial's delay grows as its value falls
    def attempt(value):
        return value >= -0.2, 0.3 * (1.5 if value < 0.1 else 1.0)
    value, _ = constraints.settled_bisection(attempt, 1.5, (-0.64, 0.64), "settled")
    print(f"works from {value:.4f} ns")
    assert 0.1 <= value < 0.1 + 1.28 / 256


def test_old_output_staying_high_beside_the_new_one_fails_the_low_width(tmp_path):
    # At typ_1p20V_25C and FO1, Q first from ABCD=0010 with a 5 ps low phase stayed above half of VDD 1.26 ns
    # after PC rose again, 1.05 ns after QB had risen, and the judge of the end levels alone passed it.
    # PC rises again at 1.0 ns; QB rises on time, and Q falls through 10% of VDD only at 2.378 ns
    rows = [(0.0, 1.2, 1.2, 0, 0.6, 1.2), (1.0, 1.2, 1.2, 0, 0.6, 1.2), (1.3, 1.2, 1.2, 1.2, 0.6, 0),
            (2.2, 1.2, 1.1, 1.2, 0.6, 0), (2.4, 1.2, 0, 1.2, 1.2, 0), (3.0, 1.2, 0, 1.2, 1.2, 0)]
    trace = synthetic(tmp_path, rows, 3.0)
    right, delay = constraints.evaluation(trace, VDD, "QB", 1.0)
    print(f"Q high until 2.3 ns beside QB: right {right}, delay {delay:.3f} ns against a settled 0.3 ns")
    assert right and delay == pytest.approx(1.378, abs=0.001) and not constraints.works(right, delay, 0.3)


@pytest.mark.parametrize("levels, swapped, expected", [
    ({"Q": 0.95, "QB": 0.91}, True, True),
    ({"Q": 1.0, "QB": 0.89}, True, False),
    ({"Q": 1.0, "QB": 0.09}, False, True),
    ({"Q": 1.0, "QB": 0.11}, False, False),
    ({"Q": 0.95, "QB": 0.91}, False, False),
], ids=["swap_both_high", "swap_just_below", "single_right", "single_other_just_above", "single_both_high"])
def test_swap_levels(levels, swapped, expected):
    print(f"{'swap' if swapped else 'no swap'}: {levels}")
    assert constraints.swap_passes(levels, swapped) is expected


# Agreement with the Liberty

@pytest.mark.parametrize("measured, expected", [(0.1119, True), (0.1121, False), (0.0881, True), (0.0879, False)],
                         ids=["above_just_inside", "above_just_past", "below_just_inside", "below_just_past"])
def test_agreement_within_both_steps_and_the_margin(measured, expected):
    # Liberty 0.1 ns, steps 5 and 5 ps: the limit is 12 ps, more than 5% of 0.1 ns
    print(f"measured {measured} ns against 0.1 ns: limit {constraints.limit(0.1, 0.005, 0.005)} ns")
    assert constraints.agrees(measured, 0.1, 0.005, 0.005) is expected


@pytest.mark.parametrize("measured, expected", [(2.0999, True), (2.1001, False), (-1.9001, True), (-1.8999, False)],
                         ids=["just_inside_the_share", "just_past_the_share", "negative_just_inside",
                              "negative_just_past"])
def test_agreement_within_five_percent_of_a_large_value(measured, expected):
    liberty = 2.0 if measured > 0 else -2.0
    print(f"measured {measured} ns against {liberty} ns: limit {constraints.limit(liberty, 0.02, 0.005)} ns")
    assert constraints.agrees(measured, liberty, 0.02, 0.005) is expected


# Liberty reading

def test_case_liberty_gives_the_middle_values_and_fanout_one():
    cell = constraints.read_liberty(CASE)
    print(f"setups {cell.setups}\nwidths {cell.widths}, FO1 {cell.fanout_one}")
    assert cell.setups[("A", "rise")] == -0.101 and cell.setups[("A", "fall")] == -0.052
    assert cell.setups[("AB", "rise")] == -0.052 and cell.setups[("DB", "fall")] == -0.047
    assert cell.widths == {"high": 0.44, "low": 0.26}
    assert cell.fanout_one == 0.0047
    assert cell.max_loads == {"Q": 0.15, "QB": 0.16}


@pytest.mark.parametrize("least", ["Q", "QB"])
def test_fanout_one_is_the_least_load_of_either_output(tmp_path, least):
    # The case gives Q 0.0047 pF and QB 0.0048 pF; raising Q's to 0.0049 pF leaves QB's as the least
    path = CASE if least == "Q" else edited(tmp_path, 'index_2 ("0.0047, 0.15");', 'index_2 ("0.0049, 0.15");', 2)
    fanout_one = constraints.read_liberty(path).fanout_one
    print(f"least on {least}: FO1 {fanout_one} pF")
    assert fanout_one == (0.0047 if least == "Q" else 0.0048)


def test_zero_load_fails(tmp_path):
    with pytest.raises(constraints.ConstraintError, match="a load of zero or less"):
        constraints.read_liberty(edited(tmp_path, 'index_2 ("0.0048, 0.16");', 'index_2 ("0, 0.16");', 2))


def test_liberty_without_delay_tables_gives_no_fanout_one(tmp_path):
    path = edited(tmp_path, "cell_rise (delay_2x2)", "rise_transition (delay_2x2)", 2)
    path.write_text(path.read_text().replace("cell_fall (delay_2x2)", "fall_transition (delay_2x2)"))
    assert constraints.read_liberty(path).fanout_one == "no delay tables from PC"


def figures_of(cell):
    """Measured figures equal to a Liberty cell's values, as the bench would give them."""
    figures = {}
    for pair in constraints.PAIRS:
        for rising in (True, False):
            figures[(pair, rising)] = constraints.Figure(cell.setups[(pair, "rise" if rising else "fall")], 0.005,
                                                         "side BCD=000")
    for kind in ("high", "low"):
        figures[kind] = constraints.Figure(cell.widths[kind], 0.005, "Q")
    figures["low loaded"] = constraints.Figure(cell.widths["low"], 0.005, "QB")
    return figures


def test_matching_figures_pass_every_row():
    cell = constraints.read_liberty(CASE)
    rows = constraints.compare(figures_of(cell), cell, 0.005)
    assert len(rows) == 19
    assert all(passed for *_, passed in rows)


def test_swapped_edges_of_a_pair_fail():
    cell = constraints.read_liberty(CASE)
    figures = figures_of(cell)
    figures[("A", True)], figures[("A", False)] = figures[("A", False)], figures[("A", True)]
    failed = [name for name, *_, passed in constraints.compare(figures, cell, 0.005) if not passed]
    print(f"A's rise and fall swapped: {failed}")
    assert failed == ["setup A rise", "setup A fall", "setup AB rise", "setup AB fall"]


def test_doubled_width_fails():
    cell = constraints.read_liberty(CASE)
    figures = figures_of(cell)
    figures["low"] = constraints.Figure(2 * cell.widths["low"], 0.005, "Q")
    failed = [name for name, *_, passed in constraints.compare(figures, cell, 0.005) if not passed]
    assert failed == ["min pulse width low at FO1"]


def low_outcome(fanout_one, loaded, liberty=0.26):
    """The low rows at FO1 and max_capacitance: (pass, allowed column) of each, against a Liberty width."""
    rows = constraints.low_rows({"low": constraints.Figure(fanout_one, 0.005, "Q first"),
                                 "low loaded": constraints.Figure(loaded, 0.005, "QB first")}, liberty, 0.005)
    print(f"FO1 {fanout_one}, max_capacitance {loaded} against {liberty}: {rows}")
    assert [row[0] for row in rows] == ["min pulse width low at FO1", "min pulse width low at max_capacitance"]
    return [(row[-1], row[-2]) for row in rows]


@pytest.mark.parametrize("order", ["fo1_less", "fo1_greater"])
def test_greater_low_width_must_agree_and_the_other_lies_below(order):
    # At 0.26 ns the allowance is 0.013 ns; the lesser width lies far below and passes as a bound
    lesser, greater = 0.13, 0.26
    widths = (lesser, greater) if order == "fo1_less" else (greater, lesser)
    outcome = low_outcome(*widths)
    bound = 0 if order == "fo1_less" else 1
    assert outcome[bound] == (True, "0.0130 above")
    assert outcome[1 - bound] == (True, "0.0130")


@pytest.mark.parametrize("order", ["fo1_less", "fo1_greater"])
def test_greater_low_width_far_below_the_liberty_fails(order):
    widths = (0.10, 0.13) if order == "fo1_less" else (0.13, 0.10)
    outcome = low_outcome(*widths)
    greater = 1 if order == "fo1_less" else 0
    assert not outcome[greater][0] and outcome[1 - greater][0]


@pytest.mark.parametrize("loaded, expected", [(0.2729, True), (0.2731, False)], ids=["just_inside", "just_past"])
def test_loaded_low_width_above_the_liberty_fails_just_past_its_allowance(loaded, expected):
    # Liberty 0.26 ns with an allowance of 0.013 ns: the loaded width is the greater, so it must agree
    assert low_outcome(0.13, loaded)[1][0] is expected


def test_today_fault_of_the_loaded_low_width_fails():
    # The bench's typical figures against the Liberty of cb14c47: 0.125 ns at FO1 and 0.195 ns at
    # max_capacitance, against 0.1262 ns
    outcome = low_outcome(0.125, 0.195, liberty=0.1262)
    assert outcome[0][0] and not outcome[1][0]


def test_unmeasured_low_width_fails_and_the_other_must_agree():
    rows = constraints.low_rows({"low": constraints.Figure(0.13, 0.005, "Q first"),
                                 "low loaded": constraints.Figure("no max_capacitance on Q")}, 0.26, 0.005)
    print(rows)
    assert [row[-1] for row in rows] == [False, False]
    assert rows[1][2] == "failed: no max_capacitance on Q"
    rows = constraints.low_rows({"low": constraints.Figure(0.26, 0.005, "Q first")}, 0.26, 0.005)
    assert [(row[2], row[-1]) for row in rows] == [("0.2600", True), ("not measured", False)]


def edited(tmp_path, old, new, count=1):
    text = CASE.read_text()
    assert text.count(old) >= count
    path = tmp_path / "ipvane_case.lib"
    path.write_text(text.replace(old, new, count))
    return path


def test_missing_table_fails_its_row(tmp_path):
    # The first fall_constraint of the file is pin A's
    text = CASE.read_text()
    start = text.index("        fall_constraint (constraint_3x3)")
    end = text.index("        }\n", start) + len("        }\n")
    path = tmp_path / "ipvane_case.lib"
    path.write_text(text[:start] + text[end:])
    cell = constraints.read_liberty(path)
    rows = {name: (liberty, passed) for name, _, _, liberty, *_, passed in
            constraints.compare(figures_of(constraints.read_liberty(CASE)), cell, 0.005)}
    print(f"setup A fall: {rows['setup A fall']}")
    assert rows["setup A fall"] == ("no setup_rising fall_constraint", False)
    assert [name for name, (_, passed) in rows.items() if not passed] == ["setup A fall"]


def test_missing_width_timing_fails_both_rows(tmp_path):
    path = edited(tmp_path, "timing_type : min_pulse_width;", "timing_type : minimum_period;")
    cell = constraints.read_liberty(path)
    print(cell.widths)
    assert cell.widths == {"high": "no min_pulse_width timing", "low": "no min_pulse_width timing"}


WITHOUT_CELL = "library (ipvane_case) {\n  cell (ipv_inv_8) {\n    area : 1;\n  }\n}\n"


def test_liberty_without_max_capacitance_fails_the_loaded_width(tmp_path):
    cell = constraints.read_liberty(edited(tmp_path, "max_capacitance : 0.16;", ""))
    print(f"max_capacitance: {cell.max_loads}")
    assert cell.max_loads == "no max_capacitance on QB"
    library = views.read_library("signoff/ipvane.toml", ROOT)
    corner = views.liberty_corners(library, [CORNER])[0]
    bench = constraints.Bench(constraints.Setting(corner, 0.0047, "the case Liberty", cell.max_loads), NETLIST,
                              pdk_root(), library.spice, None)
    with pytest.raises(constraints.ConstraintError, match="no max_capacitance on QB"):
        constraints.loaded_low_value(bench, {pair: 0 for pair in constraints.PAIRS})


def test_liberty_without_the_cell_gives_no_values_or_load(tmp_path):
    path = tmp_path / f"ipvane_{CORNER}.lib"
    path.write_text(WITHOUT_CELL)
    cell = constraints.read_liberty(path)
    print(f"a Liberty without the cell: FO1 {cell.fanout_one}")
    assert cell.fanout_one == "no cell ipv_dxor4_1"
    assert set(cell.setups.values()) == {"no cell ipv_dxor4_1"}


GARBLED = {
    "values_short": ('values ("-0.131, -0.111, -0.081", "-0.121, -0.101, -0.071", "-0.111, -0.091, -0.061");',
                     'values ("-0.131, -0.111, -0.081", "-0.121, -0.101, -0.071");',
                     "values are 2 x 3, expected 3 x 3"),
    "middle_index_moved": ('index_2 ("0.01, 0.113, 1.28");', 'index_2 ("0.01, 0.2, 1.28");',
                           "expected a middle point of 0.113"),
    "width_values_long": ('values ("0.21, 0.26, 0.33");', 'values ("0.21, 0.26, 0.33, 0.4");',
                          "values are 1 x 4, expected 1 x 3"),
    "load_not_a_number": ('index_2 ("0.0047, 0.15");', 'index_2 ("0.0047, big");', "unreadable load"),
    "max_capacitance_not_a_number": ("max_capacitance : 0.15;", "max_capacitance : big;",
                                     "max_capacitance big is not a number"),
    "max_capacitance_zero": ("max_capacitance : 0.16;", "max_capacitance : 0;", "max_capacitance 0 is not positive"),
    "unclosed_group": ("pin (PC) {", "pin (PC) { timing () {", "not a Liberty file"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_liberty_fails(tmp_path, case):
    old, new, message = GARBLED[case]
    with pytest.raises(constraints.ConstraintError, match=message) as error:
        constraints.read_liberty(edited(tmp_path, old, new))
    print(f"{case}: {error.value}")


def test_truncated_liberty_fails(tmp_path):
    path = tmp_path / "ipvane_case.lib"
    path.write_text(CASE.read_text()[:3000])
    with pytest.raises(constraints.ConstraintError, match="not a Liberty file"):
        constraints.read_liberty(path)


def test_unreadable_liberty_fails(tmp_path):
    with pytest.raises(constraints.ConstraintError, match="can't read"):
        constraints.read_liberty(tmp_path / "absent.lib")


# Stimulus and waveforms

def test_pulse_narrower_than_its_ramp_turns_where_the_ramps_cross():
    # A 0.1 ns high pulse on a 0.2 ns ramp peaks at 75% of VDD, halfway between its 50% points
    wave = constraints.Wave(0, (1.0, 1.1), 0.2)
    points = wave.points(1.2)
    print(points)
    assert max(volts for _, volts in points) == pytest.approx(0.9)
    assert max(points, key=lambda point: point[1])[0] == pytest.approx(1.05)
    assert wave.level(1.0) == pytest.approx(0.5) and wave.level(1.1) == pytest.approx(0.5)


def test_low_pulse_and_complement():
    wave = constraints.Wave(0, (0.5, 2.0, 2.3), 0.2)
    print(wave.points(1.0))
    assert [wave.level(moment) for moment in (0.3, 1.0, 2.15, 3.0)] == pytest.approx([0.0, 1.0, 0.0, 1.0])
    assert wave.complement().level(1.0) == 0.0


def test_pair_rails_move_together():
    waves = constraints.data_waves({"A": 0, "B": 1, "C": 0, "D": 1}, {"A": [1.0]})
    assert waves["A"].level(2.0) == 1.0 and waves["AB"].level(2.0) == 0.0
    assert waves["B"].level(2.0) == 1.0 and waves["BB"].level(2.0) == 0.0
    assert waves["A"].level(1.0) == waves["AB"].level(1.0) == 0.5


GARBLED_TRACES = {"empty": ("", "no rising time axis"), "text": ("0 0 0 0 0 0\nx y z w v u\n", "2: unparsed line"),
                  "columns": ("0 0 0 0 0 0\n1e-9 0 0 0 0\n", "2: 5 columns, expected 6"),
                  "time_back": ("0 0 0 0 0 0\n2e-9 0 0 0 0 0\n1e-9 0 0 0 0 0\n", "no rising time axis"),
                  "stopped_early": ("0 0 0 0 0 0\n1.999e-9 0 0 0 0 0\n", "the run stopped at 1.999 ns of 2 ns")}


@pytest.mark.parametrize("case", list(GARBLED_TRACES))
def test_garbled_waveforms_fail(tmp_path, case):
    text, message = GARBLED_TRACES[case]
    (tmp_path / "run.data").write_text(text)
    with pytest.raises(constraints.ConstraintError, match=message):
        constraints.read_trace(tmp_path / "run.data", 2.0)


def test_run_that_reaches_its_stop_is_complete(tmp_path):
    (tmp_path / "run.data").write_text("0 0 0 0 0 0\n2.0000000001e-9 0 0 0 0 0\n")
    assert constraints.read_trace(tmp_path / "run.data", 2.0).times[-1] == pytest.approx(2.0)


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(constraints.ConstraintError, match="No such file"):
        constraints.read_trace(tmp_path / "run.data", 2.0)


def test_evaluation_takes_the_last_rise_and_the_end_levels(tmp_path):
    # QB glitches through 50% at 1.1 ns, falls back, and rises for good at 1.5 ns; Q stays low
    rows = [(0.0, 0, 0, 0), (1.0, 1.2, 0, 0), (1.2, 1.2, 0, 1.0), (1.3, 1.2, 0, 0), (1.4, 1.2, 0.05, 0.4),
            (1.6, 1.2, 0.05, 0.8), (3.0, 1.2, 0.05, 1.2)]
    trace = synthetic(tmp_path, [row + (1.2, 0) for row in rows], 3.0)
    right, delay = constraints.evaluation(trace, 1.2, "QB", 1.0)
    print(f"right {right}, delay {delay:.3f} ns")
    assert right and delay == pytest.approx(0.5)
    assert constraints.evaluation(trace, 1.2, "Q", 1.0) == (False, None)


# The command

NETLIST_BODY = "R1 n1 n2 1k\n"


def run_without_the_cell(tmp_path, report, body=NETLIST_BODY):
    """The bench on a Liberty without ipv_dxor4_1 at both corners, which fails before any run."""
    netlist = tmp_path / "ipv_dxor4_1.spice"
    netlist.write_text(".subckt ipv_dxor4_1 A AB B BB C CB D DB PC Q QB VDD VSS\n" + body + ".ends\n")
    for corner in views.LIBERTY_CORNERS:
        (tmp_path / f"ipvane_{corner}.lib").write_text(WITHOUT_CELL)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    pdk_root()
    return constraints.main(["--netlist", str(netlist), "--lib", str(tmp_path), "--out", str(tmp_path / "runs"),
                             "--report", str(report)])


def test_liberty_without_the_cell_fails_before_any_run(tmp_path, capsys):
    print("a Liberty without ipv_dxor4_1, and no --load given")
    status = run_without_the_cell(tmp_path, tmp_path / "report.md")
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1
    assert "no cell ipv_dxor4_1; not measured without --load" in printed
    assert "0 runs" in printed
    assert "Not measured" in (tmp_path / "report.md").read_text()


def test_default_report_is_under_build():
    print(f"default report: {constraints.arguments([]).report}")
    assert constraints.arguments([]).report == "build/constraints_dxor4/constraints_dxor4.md"


IDENTITY = ["-c", "user.name=test", "-c", "user.email=test@example.invalid"]


def repository(folder, dirty):
    """A git repository with one committed file, changed where dirty."""
    folder.mkdir()
    for words in (["init", "-q"], ["add", "a.txt"], [*IDENTITY, "commit", "-q", "-m", "one"]):
        if words[0] == "add":
            (folder / "a.txt").write_text("one\n")
        subprocess.run(["git", *words], cwd=folder, check=True, capture_output=True)
    if dirty:
        (folder / "a.txt").write_text("two\n")
    return folder


@pytest.mark.parametrize("dirty, folder, written", [(True, "reports", False), (False, "reports", True),
                                                     (True, "build", True)],
                         ids=["dirty_into_reports", "clean_into_reports", "dirty_into_build"])
def test_report_in_reports_needs_a_clean_tree(tmp_path, capsys, monkeypatch, dirty, folder, written):
    root = repository(tmp_path / "tree", dirty)
    monkeypatch.setattr(constraints, "report_commit", lambda path: tree.report_commit(path, root))
    report = root / folder / "constraints_dxor4.md"
    status = run_without_the_cell(tmp_path, report)
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1
    assert report.exists() is written
    if not written:
        assert "differ from commit" in printed and not (tmp_path / "runs").exists()
    else:
        named = "with uncommitted changes" in report.read_text()
        assert named is dirty


@pytest.mark.parametrize("header, message", [
    (None, "No such file"),
    (".subckt ipv_dxor4_1 A AB PC Q QB VDD VSS", "no subcircuit ipv_dxor4_1 with the ports"),
    (".subckt ipv_dxor4_1 A AB B BB C CB D DB PC Q QB VDD VSS\nR1 q qb 1k", "has no node n1 or n2"),
    (".subckt ipv_dxor4_1 A AB B BB C CB D DB PC Q QB VDD VSS\nR1 n1 q 1k\nR2 q N3 1k w=n2",
     "has no node n2, which the high width probes as the falling node of QB")],
    ids=["missing", "wrong_ports", "no_internal_nodes", "no_n2"])
def test_bad_netlist_fails(tmp_path, capsys, header, message):
    netlist = tmp_path / "ipv_dxor4_1.spice"
    if header:
        netlist.write_text(header + "\n.ends\n")
    status = constraints.main(["--netlist", str(netlist), "--report", str(tmp_path / "report.md")])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1 and message in printed
    assert not (tmp_path / "report.md").exists()


def test_netlist_without_its_ends_fails(tmp_path):
    netlist = tmp_path / "ipv_dxor4_1.spice"
    netlist.write_text(".subckt ipv_dxor4_1 A AB B BB C CB D DB PC Q QB VDD VSS\n" + NETLIST_BODY)
    with pytest.raises(constraints.ConstraintError, match="has no .ends"):
        constraints.check_netlist(netlist)


def test_extracted_netlist_holds_both_falling_nodes():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make cells lef, then signoff extract signoff/ipvane.toml ipv_dxor4_1")
    constraints.check_netlist(NETLIST)


def test_deck_probes_the_falling_nodes_inside_the_instance():
    library = views.read_library("signoff/ipvane.toml", ROOT)
    corner = views.liberty_corners(library, [CORNER])[0]
    setting = constraints.Setting(corner, 0.0047, "the case Liberty")
    waves = {**constraints.data_waves({pair: 0 for pair in constraints.PAIRS}), "PC": constraints.clock([1.0])}
    text = constraints.deck_text(setting, NETLIST, waves, {"Q": 0.15, "QB": 0.16}, 2.0, 0.005, pdk_root(),
                                 library.spice)
    probes = [line for line in text.splitlines() if line.startswith("wrdata")]
    loads = [line for line in text.splitlines() if line.startswith("cload")]
    print(probes, loads)
    assert any(line.startswith("xdut ") for line in text.splitlines())
    assert probes == ["wrdata run.data v(pc) v(q) v(qb) v(xdut.n1) v(xdut.n2)"]
    assert loads == ["cload_q q 0 0.15p", "cload_qb qb 0 0.16p"]


# Verdict and report

ROWS = [("setup A rise", "side BCD=000", "-0.1000", "-0.1010", "+0.0010", "0.0120", True)] * 18


def test_report_fails_on_any_row():
    rows = ROWS[:1]
    swap = [("swap", "0.950", "0.960", True, True), ("no swap", "0.000", "1.000", True, True)]
    assert constraints.passes([(CORNER, "", rows, swap)])
    assert not constraints.passes([(CORNER, "", rows, swap[:1] + [("no swap", "0.950", "1.000", False, True)])])

    # A listed miss shows in the report but does not decide it
    miss = ("early swap (listed miss)", "1.000", "0.000", False, False)
    assert constraints.passes([(CORNER, "", rows, swap + [miss])])
    assert not constraints.passes([(CORNER, "", [], swap)])
    assert not constraints.passes([])


SWAP_LEVELS = {1.0: {"Q": 1.0, "QB": 0.95}, 0.3: {"Q": 1.0, "QB": 0.0}, None: {"Q": 0.0, "QB": 1.0}}


@pytest.mark.parametrize("corner, counted", [("typ_1p20V_25C", [False, False, True]),
                                             ("slow_1p08V_125C", [True, False, True])])
def test_listed_misses_of_the_swap_are_per_corner(corner, counted):
    rows = constraints.swap_rows(SWAP_LEVELS, corner)
    print(corner, rows)
    assert [row[-1] for row in rows] == counted
    assert [row[-2] for row in rows] == [True, False, True]


def test_listed_miss_that_passes_is_an_unexpected_pass():
    # At typ the swap at 1.0 ns is a listed miss; here it leaves both outputs high
    swap = constraints.swap_rows(SWAP_LEVELS, CORNER)
    sections = [(CORNER, "", ROWS, swap)]
    lines, verdict = constraints.report_lines("command", sections, 0.005, "0123abc")
    logged = constraints.outcome_lines(sections)
    print("\n".join(lines[-8:] + logged[-3:]))
    assert verdict
    assert "| A/AB swapped 1 ns after PC rises (listed miss) | 1.000 | 0.950 | yes, unexpected pass |" in lines
    assert "| A/AB swapped 0.3 ns after PC rises (listed miss) | 1.000 | 0.000 | no, listed miss |" in lines
    assert logged[-3].endswith("(listed miss): Q 1.000, QB 0.950 of VDD: unexpected pass")
    assert logged[-2].endswith("(listed miss): Q 1.000, QB 0.000 of VDD: listed miss")
    assert lines[-1] == "18 of 18 figures agree; 1 of 1 counted swap run passes; 1 listed miss, 1 unexpected pass."


def test_listed_case_whose_run_failed_is_counted():
    swap = constraints.swap_rows({**SWAP_LEVELS, 0.3: "ngspice exited with 1"}, CORNER)
    print(swap)
    assert swap[1][3:] == (False, True)
    assert not constraints.passes([(CORNER, "", ROWS, swap)])


def test_last_line_counts_listed_misses_apart_from_agreements():
    swap = constraints.swap_rows({**SWAP_LEVELS, 1.0: {"Q": 1.0, "QB": 0.899}}, CORNER)
    slow = constraints.swap_rows(SWAP_LEVELS, "slow_1p08V_125C")
    rows = ROWS[:17] + [ROWS[0][:-1] + (False,)]
    lines, verdict = constraints.report_lines("command", [(CORNER, "", rows, swap), ("slow_1p08V_125C", "", ROWS, slow),
                                                          ("fast", "not measured", [], [])], 0.005, "0123abc")
    print(lines[-1])
    assert not verdict
    assert lines[-1] == ("35 of 36 figures agree; 3 of 3 counted swap runs pass; 3 listed misses, 0 unexpected passes; "
                         "1 corner not measured.")
    assert "At commit 0123abc, `command` wrote it" in lines[2]


def test_report_says_the_load_of_the_widths(tmp_path):
    library = views.read_library("signoff/ipvane.toml", ROOT)
    corner = views.liberty_corners(library, [CORNER])[0]
    cell = constraints.read_liberty(CASE)
    args = constraints.arguments(["--lib", "tests/cases/constraints_dxor4"])
    setting = constraints.Setting(corner, cell.fanout_one, "the Liberty", cell.max_loads)
    _, text, rows, _ = constraints.section(corner, args, cell, setting, {**figures_of(cell), "swap": SWAP_LEVELS})
    print(text)
    assert "for setup, both widths and the swap, loads Q and QB with 0.0047 pF (FO1)" in text
    assert "The low width at max_capacitance loads Q with 0.15 pF and QB with 0.16 pF from the Liberty." in text
    assert len(rows) == 19


# The extracted netlist at typ

def typical_bench(tmp_path, max_loads="not read"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make cells lef, then signoff extract signoff/ipvane.toml ipv_dxor4_1")
    library = views.read_library("signoff/ipvane.toml", ROOT)
    corner = views.liberty_corners(library, [CORNER])[0]
    workers = constraints.Workers(tmp_path, 1, pdk_root(), library.spice)
    setting = constraints.Setting(corner, constraints.read_liberty(CASE).fanout_one, "the case Liberty", max_loads)
    return constraints.Bench(setting, NETLIST, pdk_root(), library.spice, workers)


@pytest.mark.slow
def test_low_phase_at_fo1_width_fails_at_max_capacitance(tmp_path):
    # ABCD 1001 then 0001 at typ with 0.148 pF on Q and QB: a low phase of 0.126 ns, the width that FO1 needs,
    # leaves QB partly high, while 0.25 ns works
    bench = typical_bench(tmp_path, {"Q": 0.148, "QB": 0.148})
    attempt = constraints.low_run(bench, {"A": 1, "B": 0, "C": 0, "D": 1}, bench.setting.max_loads,
                                  constraints.LOADED_SETTLE_NS)
    _, reference = attempt(constraints.LONG_LOW_NS)
    short, long = (constraints.works(*attempt(width), reference) for width in (0.126, 0.25))
    print(f"reference delay {reference:.4f} ns; low phase of 0.126 ns works: {short}, of 0.25 ns: {long}")
    assert not short and long


@pytest.mark.slow
def test_high_phase_judge_on_the_extracted_cell(tmp_path):
    # QB at ABCD=0011 completes in about 0.43 ns at typ and FO1
    trial = constraints.high_run(typical_bench(tmp_path), {"A": 0, "B": 0, "C": 1, "D": 1})
    short, long = trial(0.2), trial(1.0)
    print(f"high phase of 0.2 ns: {short}, of 1.0 ns: {long}")
    assert not short and long


@pytest.mark.slow
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss: at typ_1p20V_25C QB has not evaluated 0.3 ns after PC rises, so the swap selects Q "
                          "alone")
def test_swap_in_evaluation_leaves_both_outputs_high(tmp_path):
    levels = constraints.swap_levels(typical_bench(tmp_path), 0.3)
    print(f"A/AB swapped 0.3 ns after PC rises: Q {levels['Q']:.3f}, QB {levels['QB']:.3f} of VDD")
    assert constraints.swap_passes(levels, True)


@pytest.mark.slow
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss: at typ_1p20V_25C on the layout in which N2 runs apart from PC, QB ends at 0.899 of "
                          "VDD after the swap, just under the 90% that counts as high, as AB couples N2 up")
def test_swap_after_the_evaluation_leaves_both_outputs_high(tmp_path):
    levels = constraints.swap_levels(typical_bench(tmp_path), 1.0)
    print(f"A/AB swapped 1.0 ns after PC rises: Q {levels['Q']:.3f}, QB {levels['QB']:.3f} of VDD")
    assert constraints.swap_passes(levels, True)


@pytest.mark.slow
def test_same_state_without_swap_leaves_one_output_high(tmp_path):
    levels = constraints.swap_levels(typical_bench(tmp_path), None)
    print(f"no swap: Q {levels['Q']:.3f}, QB {levels['QB']:.3f} of VDD")
    assert levels["QB"] > 0.9 and levels["Q"] < 0.1


@pytest.mark.parametrize("crossing, expected", [(1.329, True), (1.331, False)], ids=["just_inside", "just_past"])
def test_old_output_must_reach_low_share_within_the_pushout(tmp_path, crossing, expected):
    # PC rises again at 1.0 ns and QB rises at 1.2 ns; Q falls through 10% of VDD at the crossing, against a
    # settled delay of 0.3 ns and so a limit of 1.33 ns
    rows = [(0.0, 1.2, 1.2, 0, 0.6, 1.2), (1.0, 1.2, 1.2, 0, 0.6, 1.2), (1.1, 1.2, 1.2, 0, 0.6, 0.6),
            (1.3, 1.2, 1.2, 1.2, 0.6, 0), (crossing - 0.001, 1.2, 0.2, 1.2, 1.0, 0),
            (crossing + 0.001, 1.2, 0.04, 1.2, 1.2, 0), (3.0, 1.2, 0, 1.2, 1.2, 0)]
    right, delay = constraints.evaluation(synthetic(tmp_path, rows, 3.0), VDD, "QB", 1.0)
    print(f"Q through 10% at {crossing} ns: right {right}, delay {delay:.4f} ns")
    assert right and delay == pytest.approx(crossing - 1.0, abs=1e-6)
    assert constraints.works(right, delay, 0.3) is expected
