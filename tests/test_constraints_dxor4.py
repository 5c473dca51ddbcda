"""ipv_dxor4_1 constraint bench tests."""

import shutil

import pytest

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


def test_slowest_state_of_each_output():
    delays = {"ABCD=0000": 1.31, "ABCD=0011": 1.33, "ABCD=0001": 1.22, "ABCD=1000": 1.24}
    print(f"Q from {constraints.slowest(delays, 'Q')}, QB from {constraints.slowest(delays, 'QB')}")
    assert constraints.slowest(delays, "QB") == "ABCD=0011"
    assert constraints.slowest(delays, "Q") == "ABCD=1000"


# What works

@pytest.mark.parametrize("delay, expected", [(0.4400, True), (0.4401, False)], ids=["at_the_pushout", "just_past"])
def test_delay_just_past_the_pushout_fails(delay, expected):
    print(f"delay {delay} ns against a settled 0.4 ns")
    assert constraints.works(True, delay, 0.4) is expected


def test_wrong_ending_or_no_rise_fails():
    assert not constraints.works(False, 0.3, 0.4)
    assert not constraints.works(True, None, 0.4)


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

def test_case_liberty_gives_the_middle_values_and_loads():
    cell = constraints.read_liberty(CASE)
    print(f"setups {cell.setups}\nwidths {cell.widths}, loads {cell.loads}")
    assert cell.setups[("A", "rise")] == -0.101 and cell.setups[("A", "fall")] == -0.052
    assert cell.setups[("AB", "rise")] == -0.052 and cell.setups[("DB", "fall")] == -0.047
    assert cell.widths == {"high": 2.04, "low": 0.26}
    assert cell.loads == (0.0047, 0.16)


def figures_of(cell):
    """Measured figures equal to a Liberty cell's values, as the bench would give them."""
    figures = {}
    for pair in constraints.PAIRS:
        for rising in (True, False):
            figures[(pair, rising)] = constraints.Figure(cell.setups[(pair, "rise" if rising else "fall")], 0.005,
                                                         "side BCD=000")
    for kind in ("high", "low"):
        figures[kind] = constraints.Figure(cell.widths[kind], 0.005, "Q")
    return figures


def test_matching_figures_pass_every_row():
    cell = constraints.read_liberty(CASE)
    rows = constraints.compare(figures_of(cell), cell, 0.005)
    assert len(rows) == 18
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
    assert failed == ["min pulse width low"]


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


def test_liberty_without_the_cell_gives_no_values_or_loads(tmp_path):
    path = tmp_path / f"ipvane_{CORNER}.lib"
    path.write_text(WITHOUT_CELL)
    cell = constraints.read_liberty(path)
    print(f"a Liberty without the cell: loads {cell.loads}")
    assert cell.loads == "no cell ipv_dxor4_1"
    assert set(cell.setups.values()) == {"no cell ipv_dxor4_1"}


GARBLED = {
    "values_short": ('values ("-0.131, -0.111, -0.081", "-0.121, -0.101, -0.071", "-0.111, -0.091, -0.061");',
                     'values ("-0.131, -0.111, -0.081", "-0.121, -0.101, -0.071");',
                     "values are 2 x 3, expected 3 x 3"),
    "middle_index_moved": ('index_2 ("0.01, 0.113, 1.28");', 'index_2 ("0.01, 0.2, 1.28");',
                           "expected a middle point of 0.113"),
    "width_values_long": ('values ("0.21, 0.26, 0.33");', 'values ("0.21, 0.26, 0.33, 0.4");',
                          "values are 1 x 4, expected 1 x 3"),
    "load_not_a_number": ("max_capacitance : 0.15;", "max_capacitance : big;", "unreadable load"),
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


GARBLED_TRACES = {"empty": ("", "no rising time axis"), "text": ("0 0 0 0\nx y z w\n", "2: unparsed line"),
                  "columns": ("0 0 0 0\n1e-9 0 0\n", "2: 3 columns, expected 4"),
                  "time_back": ("0 0 0 0\n2e-9 0 0 0\n1e-9 0 0 0\n", "no rising time axis"),
                  "stopped_early": ("0 0 0 0\n1.999e-9 0 0 0\n", "the run stopped at 1.999 ns of 2 ns")}


@pytest.mark.parametrize("case", list(GARBLED_TRACES))
def test_garbled_waveforms_fail(tmp_path, case):
    text, message = GARBLED_TRACES[case]
    (tmp_path / "run.data").write_text(text)
    with pytest.raises(constraints.ConstraintError, match=message):
        constraints.read_trace(tmp_path / "run.data", 2.0)


def test_run_that_reaches_its_stop_is_complete(tmp_path):
    (tmp_path / "run.data").write_text("0 0 0 0\n2.0000000001e-9 0 0 0\n")
    assert constraints.read_trace(tmp_path / "run.data", 2.0).times[-1] == pytest.approx(2.0)


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(constraints.ConstraintError, match="No such file"):
        constraints.read_trace(tmp_path / "run.data", 2.0)


def test_evaluation_takes_the_last_rise_and_the_end_levels(tmp_path):
    # QB glitches through 50% at 1.1 ns, falls back, and rises for good at 1.5 ns; Q stays low
    rows = [(0.0, 0, 0, 0), (1.0, 1.2, 0, 0), (1.2, 1.2, 0, 1.0), (1.3, 1.2, 0, 0), (1.4, 1.2, 0.05, 0.4),
            (1.6, 1.2, 0.05, 0.8), (3.0, 1.2, 0.05, 1.2)]
    (tmp_path / "run.data").write_text("".join(f"{t * 1e-9:g} {pc} {q} {qb}\n" for t, pc, q, qb in rows))
    trace = constraints.read_trace(tmp_path / "run.data", 3.0)
    right, delay = constraints.evaluation(trace, 1.2, "QB", 1.0)
    print(f"right {right}, delay {delay:.3f} ns")
    assert right and delay == pytest.approx(0.5)
    assert constraints.evaluation(trace, 1.2, "Q", 1.0) == (False, None)


# The command

def test_liberty_without_the_cell_fails_before_any_run(tmp_path, capsys):
    print("a Liberty without ipv_dxor4_1, and no --loads given")
    netlist = tmp_path / "ipv_dxor4_1.spice"
    netlist.write_text(".subckt ipv_dxor4_1 A AB B BB C CB D DB PC Q QB VDD VSS\n.ends\n")
    for corner in views.LIBERTY_CORNERS:
        (tmp_path / f"ipvane_{corner}.lib").write_text(WITHOUT_CELL)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    pdk_root()
    status = constraints.main(["--netlist", str(netlist), "--lib", str(tmp_path), "--out", str(tmp_path / "runs"),
                               "--report", str(tmp_path / "report.md")])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1
    assert "no cell ipv_dxor4_1; not measured without --loads" in printed
    assert "0 runs" in printed
    assert "Not measured" in (tmp_path / "report.md").read_text()


@pytest.mark.parametrize("header, message", [(None, "No such file"), (".subckt ipv_dxor4_1 A AB PC Q QB VDD VSS",
                                                                       "no subcircuit ipv_dxor4_1 with the ports")],
                         ids=["missing", "wrong_ports"])
def test_bad_netlist_fails(tmp_path, capsys, header, message):
    netlist = tmp_path / "ipv_dxor4_1.spice"
    if header:
        netlist.write_text(header + "\n.ends\n")
    status = constraints.main(["--netlist", str(netlist), "--report", str(tmp_path / "report.md")])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1 and message in printed
    assert not (tmp_path / "report.md").exists()


def test_report_fails_on_any_row():
    rows = [("setup A rise", "side BCD=000", "-0.1000", "-0.1010", "+0.0010", "0.0120", True)]
    swap = [("swap", "0.950", "0.960", True, True), ("no swap", "0.000", "1.000", True, True)]
    assert constraints.passes([(CORNER, "", rows, swap)])
    assert not constraints.passes([(CORNER, "", rows, swap[:1] + [("no swap", "0.950", "1.000", False, True)])])

    # A listed miss shows in the report but does not decide it
    miss = ("early swap (listed miss)", "1.000", "0.000", False, False)
    assert constraints.passes([(CORNER, "", rows, swap + [miss])])
    assert not constraints.passes([(CORNER, "", [], swap)])
    assert not constraints.passes([])


# The swap on the extracted netlist

def typical_bench(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make cells lef, then signoff extract signoff/ipvane.toml ipv_dxor4_1")
    library = views.read_library("signoff/ipvane.toml", ROOT)
    corner = views.liberty_corners(library, [CORNER])[0]
    fanout_one, max_load = constraints.read_liberty(CASE).loads
    workers = constraints.Workers(tmp_path, 1, pdk_root(), library.spice)
    setting = constraints.Setting(corner, fanout_one, max_load, "the case Liberty")
    return constraints.Bench(setting, NETLIST, pdk_root(), library.spice, workers)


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


@pytest.mark.parametrize("corner, counted", [("typ_1p20V_25C", [False, False, True]),
                                             ("slow_1p08V_125C", [True, False, True])])
def test_listed_misses_of_the_swap_are_per_corner(corner, counted):
    levels = {"Q": 1.0, "QB": 0.95}
    swap = {1.0: levels, 0.3: {"Q": 1.0, "QB": 0.0}, None: {"Q": 0.0, "QB": 1.0}}
    rows = constraints.swap_rows(swap, corner)
    print(corner, rows)
    assert [row[-1] for row in rows] == counted
    assert [row[-2] for row in rows] == [True, False, True]
