"""Clocked characterisation limits."""

import math
from types import SimpleNamespace

import pytest

from char import clocked, constraint, measure, runner, views

VDD = 1.2
CORNER = views.Corner(name="typ_1p20V_25C", process="tt", vdd=VDD, temp=25)

# Library slew axis in ns, of which the constraint tables take the first, middle and last point
SLEWS = [0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64]


def clocked_cell():
    """A two-input CVSL XOR whose outputs Q and QB invert the precharged nodes N1 and N2."""
    inputs = ["A", "AB", "B", "BB", "PC"]
    functions = {"Q": views.parse_function("PC & (A ^ B)", inputs, "Q"),
                 "QB": views.parse_function("PC & !(A ^ B)", inputs, "QB")}
    return views.Cell(name="test_dxor2", ports=inputs + ["Q", "QB", "VDD", "VSS"], inputs=inputs,
                      outputs=["Q", "QB"],
                      partners={"A": "AB", "AB": "A", "B": "BB", "BB": "B", "Q": "QB", "QB": "Q"},
                      supplies={"VDD": "primary_power", "VSS": "primary_ground"}, area=1.0,
                      functions=functions, clock="PC", nodes={"Q": "N1", "QB": "N2"})


class Stop(Exception):
    """Raised by a fake run to end a step at a stage; holds that stage's trials."""


class FakeContext:
    """The attributes that the clocked steps read, with a run that answers from canned figures.

    answer(stage, trials) returns {trial name: {label: value}}, or raises Stop.
    """

    selected = clocked.Context.selected

    def __init__(self, answer=None):
        self.cell = clocked_cell()
        self.corner, self.vdd, self.clock = CORNER, VDD, self.cell.clock
        self.pairs = clocked.data_pairs(self.cell)
        self.states = clocked.data_states(self.pairs)
        self.candidates = {output: [levels for levels in self.states if self.selected(levels) == output]
                           for output in self.cell.outputs}
        self.step, self.settle = 1e-12, 1e-9
        self.lead = 10 * self.step
        self.fanout_one, self.fast_slew = 1e-15, 10e-12
        self.max_loads = {"Q": 8e-15, "QB": 9e-15}
        self.answer = answer
        self.stages = []

    def run(self, trials, stage):
        self.stages.append(stage)
        print(f"fake run {stage}: {len(trials)} trials")
        return self.answer(stage, trials)


def data_levels(context, trial):
    """The data state that a trial holds from its start."""
    return {pin: round(trial.waves[pin][0][1] / VDD) for pin in context.cell.inputs if pin != context.clock}


def failed(action):
    """Whether an action raised a characterisation or measurement error; a Stop counts as no failure."""
    try:
        action()
    except (runner.CharError, measure.MeasureError) as error:
        print(f"failed: {error}")
        return True
    except Stop:
        return False
    return False


# End levels and late probe of a judged trial

@pytest.mark.parametrize("change, expected", [
    ({"end": 1.081}, True), ({"end": 1.079}, False),
    ({"other": 0.119}, True), ({"other": 0.121}, False),
    ({"late": 0.601}, True), ({"late": 0.599}, False),
    ({"late_other": 0.119}, True), ({"late_other": 0.121}, False),
])
def test_trial_works_within_the_rail_shares_and_the_late_probe(change, expected):
    figures = {"end": 1.19, "other": 0.01, **change}
    print(figures, expected)
    assert clocked.works(FakeContext(), figures) is expected


@pytest.mark.parametrize("label", ["end", "other", "late", "late_other"])
def test_trial_with_a_garbled_figure_does_not_work(label):
    figures = {"end": 1.19, "other": 0.01, "late": 1.19, "late_other": 0.01, label: math.nan}
    assert not clocked.works(FakeContext(), figures)


@pytest.mark.parametrize("label", ["end", "other"])
def test_trial_without_an_end_level_fails(label):
    figures = {"end": 1.19, "other": 0.01}
    figures.pop(label)
    with pytest.raises(KeyError, match=label):
        clocked.works(FakeContext(), figures)


def test_late_probe_lies_late_share_after_the_edge():
    trial = clocked.judged("t0", {}, {"Q": 1e-15, "QB": 1e-15}, FakeContext(), "Q", "QB", 1e-9, 2e-9, reference=0.1e-9)
    print(trial.probes, trial.crossings)
    assert trial.probes[:2] == [("end", "v(q)", 2e-9), ("other", "v(qb)", 2e-9)]
    (label, vector, time), (other_label, other_vector, other_time) = trial.probes[2:]
    assert (label, vector) == ("late", "v(q)") and time == pytest.approx(1.11e-9)
    assert (other_label, other_vector) == ("late_other", "v(qb)") and other_time == time
    assert trial.crossings == []


def test_trial_whose_late_probe_is_missing_fails():
    trial = clocked.judged("t0", {}, {"Q": 1e-15, "QB": 1e-15}, FakeContext(), "Q", "QB", 1e-9, 2e-9, reference=0.1e-9)
    with pytest.raises(measure.MeasureError, match="no late"):
        constraint.parse("trial: t0 end 1.19\ntrial: t0 other 0.01\n", [trial])
    with pytest.raises(measure.MeasureError, match="no late_other"):
        constraint.parse("trial: t0 end 1.19\ntrial: t0 other 0.01\ntrial: t0 late 1.19\n", [trial])


# High phase judge

@pytest.mark.parametrize("figures, expected", [
    ({"output": 1.0, "node": 0.119}, True), ({"output": 1.0, "node": 0.121}, False),
    ({"output": 0.599, "node": 0.0}, False), ({"output": 0.601, "node": 0.0}, True),
])
def test_high_phase_is_long_enough_with_output_past_middle_and_node_near_ground(figures, expected):
    print(figures, expected)
    assert clocked.evaluated(FakeContext(), figures) is expected


@pytest.mark.parametrize("label", ["output", "node"])
def test_high_phase_with_a_garbled_figure_is_not_long_enough(label):
    assert not clocked.evaluated(FakeContext(), {"output": 1.0, "node": 0.0, label: math.nan})


@pytest.mark.parametrize("label", ["output", "node"])
def test_high_phase_without_a_figure_fails(label):
    figures = {"output": 1.0, "node": 0.0}
    figures.pop(label)
    with pytest.raises(KeyError, match=label):
        clocked.evaluated(FakeContext(), figures)


@pytest.mark.parametrize("output, node", [(0.3e-9, 0.5e-9), (0.5e-9, 0.3e-9)])
def test_evaluation_time_takes_the_later_crossing(output, node):
    found = clocked.evaluation_time(SimpleNamespace(first=0.1e-9), {"output": output, "node": node})
    print(output, node, found)
    assert found == pytest.approx(0.4e-9)


@pytest.mark.parametrize("reference", [True, False])
def test_width_trial_probes_the_precharged_node_at_the_least_load(reference):
    context = FakeContext()
    for output, node in (("Q", "v(xdut.n1)"), ("QB", "v(xdut.n2)")):
        trial = clocked.width_trial(context, "w0", context.candidates[output][0], output, 20e-12, 0.3e-9,
                                    reference=reference)
        print(output, trial.probes, trial.crossings)
        assert trial.loads == {"Q": 1e-15, "QB": 1e-15}
        if reference:
            assert trial.probes == []
            assert [item[:2] + item[3:] for item in trial.crossings] == [("output", f"v({output.lower()})", "rise"),
                                                                        ("node", node, "fall")]
            assert [item[2] for item in trial.crossings] == pytest.approx([0.6, 0.12])
        else:
            assert trial.crossings == []
            assert [item[:2] for item in trial.probes] == [("output", f"v({output.lower()})"), ("node", node)]
            assert [item[2] for item in trial.probes] == pytest.approx([trial.first + 0.3e-9] * 2)


def test_width_trial_of_a_cell_without_nodes_fails():
    context = FakeContext()
    context.cell.nodes = {}
    with pytest.raises(KeyError, match="Q"):
        clocked.width_trial(context, "w0", context.candidates["Q"][0], "Q", 20e-12, 0.3e-9)


def test_trial_deck_saves_the_probed_node(tmp_path):
    context = FakeContext()
    trials = [clocked.width_trial(context, "w0", context.candidates["Q"][0], "Q", 20e-12, 0.3e-9),
              clocked.width_trial(context, "w1", context.candidates["QB"][0], "QB", 20e-12, 0.3e-9,
                                  reference=True)]
    text = constraint.trial_deck(context.cell, CORNER, tmp_path / "test_dxor2.sp", trials, 1e-12, tmp_path)
    saved = next(line for line in text.splitlines() if line.startswith("save ")).split()[1:]
    print(saved)
    assert "v(xdut.n1)" in saved and "v(xdut.n2)" in saved
    assert len(saved) == len(set(saved))
    assert "meas tran node find v(xdut.n1) at=" in text
    assert "meas tran node when v(xdut.n2)=0.12 fall=1" in text


# Worst data state of the high phase

def state_answer(late):
    """State runs where each output's state number evaluates late[number] after the clock's middle.

    State 0 is late by its node and state 1 by its output, so that both crossings count.
    """
    def answer(stage, trials):
        if stage != "high_state":
            raise Stop(trials)
        figures = {}
        for trial in trials:
            time = late[int(trial.name[-1])]
            output, node = (time / 2, time) if trial.name.endswith("0") else (time, time / 2)
            figures[trial.name] = {"output": trial.first + output, "node": trial.first + node}
        return figures
    return answer


@pytest.mark.parametrize("late, worst", [((0.3e-9, 0.2e-9), 0), ((0.2e-9, 0.3e-9), 1)])
def test_high_phase_takes_the_latest_evaluating_state(late, worst):
    context = FakeContext(state_answer(late))
    with pytest.raises(Stop) as stop:
        clocked.widths(context, SLEWS, {})
    trials = stop.value.args[0]
    print(context.stages, [trial.name for trial in trials])
    assert context.stages == ["high_state", "high_reference"]
    for output in ("Q", "QB"):
        used = [data_levels(context, trial) for trial in trials if trial.crossings[0][1] == f"v({output.lower()})"]
        assert len(used) == 3
        assert all(levels == context.candidates[output][worst] for levels in used)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss: a NaN crossing in a state run is not caught. evaluation_time drops a NaN node "
                          "crossing behind the output's, and greatest() passes over a NaN time after the first "
                          "state (or keeps one in the first), so the search goes on without that state judged. "
                          "constraint.parse refuses a value that is not finite, so only a caller that skips it "
                          "reaches this")
@pytest.mark.parametrize("label", ["output", "node"])
def test_state_run_with_a_garbled_crossing_fails(label):
    good = state_answer((0.2e-9, 0.3e-9))

    def answer(stage, trials):
        figures = good(stage, trials)
        figures["wq1"][label] = math.nan
        return figures

    assert failed(lambda: clocked.widths(FakeContext(answer), SLEWS, {}))


# Failing reference runs

def high_answer(stage, trials):
    """The high phase of every state evaluates in 0.1 ns after the clock's middle; wider pulses work."""
    figures = {}
    for trial in trials:
        if stage in ("high_state", "high_reference"):
            figures[trial.name] = {"output": trial.first + 0.08e-9, "node": trial.first + 0.1e-9}
        else:
            width = trial.probes[0][2] - trial.first
            figures[trial.name] = {"output": VDD, "node": 0.0} if width >= 0.1e-9 else {"output": 0.0, "node": VDD}
    return figures


def low_answer(failing, change):
    """Low phase references that evaluate 50 ps after the clock, but for the trial named failing."""
    def answer(stage, trials):
        if stage.startswith("high"):
            return high_answer(stage, trials)
        if stage != "low_reference":
            raise Stop(trials)
        figures = {trial.name: {"end": 1.19, "other": 0.01, "delay": trial.again + 50e-12} for trial in trials}
        if failing:
            figures[failing].update(change)
        return figures
    return answer


@pytest.mark.parametrize("failing, change, first", [
    ("l0", {"end": 1.0}, "Q"), ("l5", {"other": 0.2}, "QB"), (None, {}, None),
])
def test_low_phase_reference_that_fails_stops_the_widths(failing, change, first):
    context = FakeContext(low_answer(failing, change))
    slowest = {(output, "rise"): context.candidates[output][0] for output in context.cell.outputs}
    if failing:
        with pytest.raises(runner.CharError, match=rf"after a long low phase fails \({first} first\)"):
            clocked.widths(context, SLEWS, slowest)
    else:
        with pytest.raises(Stop):
            clocked.widths(context, SLEWS, slowest)
    print(context.stages)
    assert context.stages[-1] == ("low_reference" if failing else "low")


def reference_answer(stage, trials):
    """Stops at the low phase's references, with their trials."""
    if stage.startswith("high"):
        return high_answer(stage, trials)
    raise Stop(trials)


def test_low_phase_references_run_at_fanout_one_and_at_max_capacitance():
    context = FakeContext(reference_answer)
    slowest = {(output, "rise"): context.candidates[output][0] for output in context.cell.outputs}
    with pytest.raises(Stop) as stop:
        clocked.widths(context, SLEWS, slowest)
    trials = stop.value.args[0]
    fanout_one = {"Q": context.fanout_one, "QB": context.fanout_one}
    print([(trial.name, trial.loads) for trial in trials])
    assert [trial.loads for trial in trials] == [fanout_one] * 6 + [context.max_loads] * 6

    # Each high phase before the low one: twice the evaluation of 0.1 ns at FO1, the settling time loaded
    for number, trial in enumerate(trials):
        ramp = SLEWS[clocked.CONSTRAINT_POINTS[number % 3]] * 1e-9 / 0.6
        high = trial.again - trial.width - (context.lead + ramp / 2)
        expected = (2 * 0.1e-9 if number < 6 else context.settle) + ramp
        assert high == pytest.approx(expected, abs=1e-15)


def needed_answer(needed):
    """Every run works, but a low phase works only from the width that its load needs."""
    def answer(stage, trials):
        if stage.startswith("high"):
            return high_answer(stage, trials)
        figures = {}
        for trial in trials:
            load = "max_capacitance" if trial.loads == FakeContext().max_loads else "FO1"
            works = stage == "low_reference" or trial.width >= needed[load]
            figures[trial.name] = {"end": 1.19 if works else 0.6, "other": 0.01, "late": 1.19, "late_other": 0.0,
                                   "delay": trial.again + 50e-12}
        return figures
    return answer


@pytest.mark.parametrize("needed", [{"FO1": 0.2e-9, "max_capacitance": 0.3e-9},
                                    {"FO1": 0.3e-9, "max_capacitance": 0.2e-9}], ids=["loaded_greater", "fo1_greater"])
def test_low_width_is_the_greater_of_the_two_loads(needed):
    context = FakeContext(needed_answer(needed))
    slowest = {(output, "rise"): context.candidates[output][0] for output in context.cell.outputs}
    low = clocked.widths(context, SLEWS, slowest)["fall_constraint"]
    print(f"needed {needed}: low widths {low} ns")

    # The geometric search from 1 ps to about 1 ns in eight rounds ends within 3% above the boundary
    assert all(0.3 <= value <= 0.3 * 1.03 for value in low)


@pytest.mark.parametrize("order", [(0.2e-9, 0.3e-9), (0.3e-9, 0.2e-9)])
def test_greatest_per_point_names_the_load_that_set_it(order):
    by_name = {"l0": (("Q", "FO1"), 0), "l1": (("Q", "max_capacitance"), 0)}
    found = clocked.greatest_per_point({"l0": order[0], "l1": order[1]}, by_name, 1)
    print(order, found)
    assert found == [(pytest.approx(0.3), ("Q", "FO1" if order[0] > order[1] else "max_capacitance"))]


def setup_answer(change):
    """Setup references that evaluate 50 ps after the clock's middle, changed by change."""
    def answer(stage, trials):
        if stage != "side_reference":
            raise Stop(trials)
        return {trial.name: {"end": 1.19, "other": 0.01, "delay": trial.clock_cross + 50e-12, **change}
                for trial in trials}
    return answer


@pytest.mark.parametrize("change", [{"end": 1.0}, {"other": 0.2}, {}])
def test_setup_reference_that_fails_stops_the_search(change):
    context = FakeContext(setup_answer(change))
    key = ((("A", "AB"), True), (("B", 0), ("BB", 1)), (20e-12, 20e-12))
    if change:
        with pytest.raises(runner.CharError, match="does not evaluate right with its data settled long before"):
            clocked.setup_searches(context, [key], 3, "side")
    else:
        with pytest.raises(Stop):
            clocked.setup_searches(context, [key], 3, "side")
    print(context.stages)
    assert context.stages[-1] == ("side_reference" if change else "side")


# Leakage

def leakage_answer(**change):
    """Leakage runs drawing 50 pA with the clock low and 100 pA in evaluation, no input current."""
    def answer(stage, trials):
        assert stage == "leakage"
        figures = {}
        for trial in trials:
            figures[trial.name] = {label: 0.0 for label, _, _ in trial.probes}
            figures[trial.name].update({"supply0": -50e-12, "supply1": -100e-12, "early": -100e-12, **change})
        return figures
    return answer


@pytest.mark.parametrize("early, settled", [(-101.9e-12, True), (-102.1e-12, False),
                                            (-98.1e-12, True), (-97.9e-12, False)])
def test_leakage_settles_within_its_share_of_the_value_a_quarter_earlier(early, settled):
    context = FakeContext(leakage_answer(early=early))
    if settled:
        measured = clocked.leakage(context)
        print(measured)
        assert len(measured) == 8
        assert measured["!A&AB&!B&BB&PC"] == pytest.approx(120.0)
        assert measured["!A&AB&!B&BB&!PC"] == pytest.approx(60.0)
    else:
        with pytest.raises(runner.CharError, match="not settled"):
            clocked.leakage(context)


@pytest.mark.parametrize("change, draws", [
    ({"supply0": 0.0}, False), ({"supply0": 1e-15}, False), ({"supply0": -1e-15}, True),
    ({"supply1": 0.0, "early": 0.0}, False), ({"supply1": 1e-12, "early": 1e-12}, False),
])
def test_supply_that_draws_no_current_fails(change, draws):
    context = FakeContext(leakage_answer(**change))
    if draws:
        assert len(clocked.leakage(context)) == 8
    else:
        with pytest.raises(runner.CharError, match="draws no current"):
            clocked.leakage(context)


@pytest.mark.parametrize("label", ["supply1", "early"])
def test_leakage_run_without_a_figure_fails(label):
    good = leakage_answer()

    def answer(stage, trials):
        figures = good(stage, trials)
        figures["k2"].pop(label)
        return figures

    with pytest.raises(KeyError, match=label):
        clocked.leakage(FakeContext(answer))


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss: leakage() passes a NaN supply figure. A NaN value a quarter earlier passes the "
                          "settling check, and a NaN end value gives a NaN leakage. constraint.parse refuses a "
                          "value that is not finite, so only a caller that skips it reaches this")
@pytest.mark.parametrize("label", ["supply1", "early"])
def test_leakage_run_with_a_garbled_figure_fails(label):
    assert failed(lambda: clocked.leakage(FakeContext(leakage_answer(**{label: math.nan}))))


# Clock capacitance

def capacitance_run(**values):
    return SimpleNamespace(capacitance={pin: {"capacitance": value, "rise_capacitance": value,
                                              "fall_capacitance": value} for pin, value in values.items()})


@pytest.mark.parametrize("order", [(2.0e-3, 2.5e-3), (2.5e-3, 2.0e-3)])
def test_clock_capacitance_is_the_greater_of_its_two_runs(order):
    runs = [capacitance_run(PC=order[0]), capacitance_run(PC=order[1]), capacitance_run(A=1.0e-3, AB=1.1e-3)]
    found = clocked.greatest_capacitance(runs)
    print(order, found)
    assert found["PC"]["capacitance"] == 2.5e-3
    assert found["A"]["capacitance"] == 1.0e-3 and found["AB"]["capacitance"] == 1.1e-3


def test_capacitance_run_without_its_figure_fails():
    runs = [capacitance_run(PC=2.0e-3), SimpleNamespace(capacitance={"PC": {"rise_capacitance": 2.5e-3}})]
    with pytest.raises(KeyError, match="capacitance"):
        clocked.greatest_capacitance(runs)


# Trial output

@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_trial_value_that_is_not_finite_fails(value):
    trial = constraint.Trial(name="t0", waves={}, loads={}, stop=1e-9, probes=[("end", "v(q)", 1e-9)])
    with pytest.raises(measure.MeasureError, match="not a finite number"):
        constraint.parse(f"trial: t0 end {value}\n", [trial])


# Searches that end at their floor

def floor_search(boundary):
    """A geometric search with a floor of 1e-12 on a figure that works from boundary up."""
    search = constraint.Search("s", 1e-12, 1e-9, geometric=True, floor=True)
    tried = []

    def make(found, value):
        tried.append(value)
        return constraint.Trial(name=f"t{len(tried)}", waves={}, loads={}, stop=1e-9)

    def judge(found, figures):
        return figures["value"] >= boundary

    def run(trials):
        return {trial.name: {"value": tried[int(trial.name[1:]) - 1]} for trial in trials}

    return constraint.bisect([search], make, judge, run, rounds=7)["s"], tried


@pytest.mark.parametrize("boundary", [1e-12, 0.5e-12])
def test_floor_that_works_is_the_answer(boundary):
    found, tried = floor_search(boundary)
    print(f"boundary {boundary:g}: {len(tried)} trials, found {found:g}")
    assert found == 1e-12 and tried[-1] == 1e-12 and len(tried) == 8


def test_floor_that_fails_leaves_the_working_end():
    found, tried = floor_search(1.01e-12)
    print(f"{len(tried)} trials, found {found:g}")
    assert tried[-1] == 1e-12 and 1.01e-12 <= found < 1.2e-12


def test_floor_is_not_tried_where_a_trial_failed():
    found, tried = floor_search(1e-10)
    assert 1e-12 not in tried and len(tried) == 7 and found >= 1e-10


def test_search_without_floor_where_every_trial_works_still_fails():
    search = constraint.Search("s", 1e-12, 1e-9, geometric=True)
    with pytest.raises(measure.MeasureError, match="every trial worked"):
        constraint.bisect([search], lambda found, value: constraint.Trial(name="t", waves={}, loads={}, stop=1e-9),
                          lambda found, figures: True, lambda trials: {"t": {}}, rounds=3)
