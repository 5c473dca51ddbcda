"""Energy measurement tests."""

import math
import os
import shutil
import subprocess
import sys

import pytest

from tests.paths import ROOT, load_script

MEASURE = ROOT / "benches" / "energy.py"
CASES = ROOT / "tests" / "cases"
SWITCH_DECK = CASES / "energy_switch.sp"

# Planted bugs and the figures each must spoil
PLANTED = {
    "energy_load_on_falling_edge.patch": ["energy_internal_fj_switch"],
    "energy_sum_not_mean.patch": ["energy_total_fj_switch", "energy_internal_fj_switch"],
}



energy = load_script(MEASURE)

# Values of the switch deck
VDD = 1.2
C_OWN, C_LOAD = 10e-15, 30e-15
R_UP, R_DOWN, R_LEAK = 3e3, 2e3, 200e3


def parallel(first, second):
    return first * second / (first + second)


def hand_figures():
    """The switch deck's figures, calculated by hand."""
    low = VDD * R_DOWN / (R_DOWN + R_LEAK)
    swing = VDD - low
    rise_tau = parallel(R_UP, R_LEAK) * (C_OWN + C_LOAD)
    fall_tau = parallel(R_DOWN, R_LEAK) * (C_OWN + C_LOAD)

    # The rise draws C V^2 into both capacitors. In the fall, the leak resistor's current reaches its
    # low-state value only as OUT falls, so the leakage that the measurement removes from the input
    # crossing on exceeds the resistor's charge by swing x tau / R_LEAK.
    rise = VDD * (C_OWN + C_LOAD) * swing
    fall = -VDD * swing * fall_tau / R_LEAK
    load_energy = VDD * C_LOAD * swing
    return {
        "load_ff_switch": C_LOAD * swing / VDD * 1e15,
        "delay_rise_ps_switch": rise_tau * math.log(swing / (VDD / 2)) * 1e12,
        "delay_fall_ps_switch": fall_tau * math.log(swing / (VDD / 2 - low)) * 1e12,
        "energy_total_fj_switch": (rise + fall) / 2 * 1e15,
        "energy_internal_fj_switch": (rise + fall - load_energy) / 2 * 1e15,
    }


TOLERANCE = 0.01


def patched(folder, planted):
    """The measurement module with one planted bug, from a copy in folder."""
    copy = folder / "benches" / "energy.py"
    copy.parent.mkdir()
    shutil.copy(MEASURE, copy)
    print(f"patch {planted} into a copy in {folder}")
    subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(CASES / planted)], check=True, timeout=60)
    return load_script(copy)


def mismatches(module, path):
    """Figures of a measurement module on the switch run that miss the hand calculation."""
    return compared(module.figures("switch", module.read(path), VDD), hand_figures(), {})


def compared(measured, expected, missed):
    """Add each measured figure that misses its hand calculation to missed."""
    assert sorted(measured) == sorted(expected)
    for name, value in expected.items():
        print(f"  {name}: measured {measured[name]:.4f}, by hand {value:.4f}")
        if abs(measured[name] - value) > TOLERANCE * abs(value):
            missed[name] = (measured[name], value)
    return missed


def run_deck(factory, deck, data):
    """Run a hand-calculation deck in a folder of its own; returns its waveform file."""
    folder = factory.mktemp(deck.stem)
    print(f"ngspice runs {deck.name} in {folder}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / data


@pytest.fixture(scope="module")
def switch_run(tmp_path_factory):
    return run_deck(tmp_path_factory, SWITCH_DECK, "energy_switch.data")


def test_switch_run_matches_hand_calculation(switch_run):
    print("benches/energy.py against the hand calculation")
    assert mismatches(energy, switch_run) == {}


@pytest.mark.parametrize("planted", sorted(PLANTED))
def test_planted_bug_misses_hand_calculation(switch_run, tmp_path, planted):
    missed = mismatches(patched(tmp_path, planted), switch_run)
    for name in PLANTED[planted]:
        assert name in missed


# Values of the complementary switch deck, by rail
PAIR_DECK = CASES / "energy_switch_pair.sp"
PAIR_OWN = {"q": 10e-15, "qb": 15e-15}
PAIR_LOAD = {"q": 30e-15, "qb": 20e-15}
PAIR_RISE_R = {"q": 1e3, "qb": 1e3}
PAIR_FALL_R = {"q": 1.5e3, "qb": 1.5e3}

# Each rail's switches act where its input crosses half the supply. The input rails cross midway between
# those moments, so Q switches 20 ps before the crossing and QB 20 ps after it.
PAIR_SWITCH_PS = {"q": -20.0, "qb": 20.0}

# Planted bugs on the complementary run, and whether each must spoil the per-event or the mean figures
PAIR_PLANTED = {
    "energy_falling_rail.patch": "events",
    "energy_sum_not_mean.patch": "mean",
}


def pair_hand_events():
    """Energy and internal energy of each input event, rising input first, calculated by hand.

    In each event the rail that rises draws C V^2 for its own and its load capacitor, the other rail
    discharges to ground, and the internal figure keeps the rising rail's own capacitor only.
    """
    events = []
    for rising in ("q", "qb"):
        energy = VDD ** 2 * (PAIR_OWN[rising] + PAIR_LOAD[rising])
        events.append((energy * 1e15, VDD ** 2 * PAIR_OWN[rising] * 1e15))
    return events


def pair_hand_figures():
    events = pair_hand_events()
    result = {"energy_total_fj_pair": sum(event[0] for event in events) / 2,
              "energy_internal_fj_pair": sum(event[1] for event in events) / 2}
    for rail in ("q", "qb"):
        total = PAIR_OWN[rail] + PAIR_LOAD[rail]
        result[f"load_ff_{rail}_pair"] = PAIR_LOAD[rail] * 1e15
        result[f"delay_rise_ps_{rail}_pair"] = PAIR_RISE_R[rail] * total * math.log(2) * 1e12 + PAIR_SWITCH_PS[rail]
        result[f"delay_fall_ps_{rail}_pair"] = PAIR_FALL_R[rail] * total * math.log(2) * 1e12 + PAIR_SWITCH_PS[rail]
    return result


def pair_mismatches(module, path):
    """Per-event and mean figures of a measurement module on the pair run that miss the hand calculation."""
    trace = module.read(path)
    missed = {}
    measured = [(edge.energy * 1e15, edge.internal * 1e15) for edge in module.edges(trace, VDD)]
    for index, (got, want) in enumerate(zip(measured, pair_hand_events())):
        print(f"  event {index}: measured {got[0]:.3f} and {got[1]:.3f} fJ, by hand {want[0]:.3f} and {want[1]:.3f} fJ")
        if any(abs(g - w) > TOLERANCE * abs(w) for g, w in zip(got, want)):
            missed[f"event {index}"] = (got, want)
    return compared(module.figures("pair", trace, VDD), pair_hand_figures(), missed)


@pytest.fixture(scope="module")
def pair_run(tmp_path_factory):
    return run_deck(tmp_path_factory, PAIR_DECK, "energy_switch_pair.data")


def test_pair_run_matches_hand_calculation(pair_run):
    print("benches/energy.py against the hand calculation, complementary rails")
    assert pair_mismatches(energy, pair_run) == {}


@pytest.mark.parametrize("planted", sorted(PAIR_PLANTED))
def test_planted_bug_misses_pair_hand_calculation(pair_run, tmp_path, planted):
    missed = pair_mismatches(patched(tmp_path, planted), pair_run)
    if PAIR_PLANTED[planted] == "events":
        assert "event 0" in missed and "event 1" in missed
    else:
        assert "energy_total_fj_pair" in missed and "energy_internal_fj_pair" in missed


# Values of the clocked switch deck, by rail: own, load and node capacitors, and the clock's capacitor
CLOCKED_DECK = CASES / "energy_switch_clocked.sp"
CLOCKED_OWN = {"q": 10e-15, "qb": 15e-15}
CLOCKED_LOAD = {"q": 30e-15, "qb": 20e-15}
CLOCKED_NODE = {"q": 6e-15, "qb": 4e-15}
CLOCKED_CLOCK = 8e-15
CLOCKED_UP_R, CLOCKED_DOWN_R = 1e3, 1.5e3

# The slowly recharged node N3 and the low phase, between the clock's crossings of half the supply
CLOCKED_SLOW_C, CLOCKED_SLOW_R = 10e-15, 200e3
CLOCKED_LOW = 1e-9

# Planted bugs on the clocked run; each must spoil both energy figures
CLOCKED_PLANTED = ["energy_clocked_no_clock.patch", "energy_clocked_no_precharge.patch",
                   "energy_clocked_sum_not_mean.patch", "energy_clocked_leak_at_bounds.patch"]


def clocked_hand_figures():
    """The clocked switch deck's figures per cycle, calculated by hand.

    In each cycle the rail that rises draws C V^2 for its own and its load capacitor in evaluation, its node
    draws C V^2 again in precharge, and the clock's source draws C V^2 for the clock's capacitor. N3 loses in
    each evaluation what it regained through its resistor and switch in the low phase before, C V (1 - e^-L/tau)
    for a low phase L, and regains as much in the cycle's own low phase. The leak resistor draws the same
    current in every state, and none of it counts. The first cycle is left out, so QB rises in the first
    measured cycle and Q in the second. The internal figure leaves out the rising rail's load.
    """
    tau = (CLOCKED_SLOW_R + CLOCKED_DOWN_R) * CLOCKED_SLOW_C
    slow = VDD ** 2 * CLOCKED_SLOW_C * (1 - math.exp(-CLOCKED_LOW / tau))
    totals, internals, result = [], [], {}
    for rail in ("q", "qb"):
        supply = VDD ** 2 * (CLOCKED_OWN[rail] + CLOCKED_LOAD[rail] + CLOCKED_NODE[rail]) + slow
        total = supply + VDD ** 2 * CLOCKED_CLOCK
        totals.append(total)
        internals.append(total - VDD ** 2 * CLOCKED_LOAD[rail])
        output = CLOCKED_OWN[rail] + CLOCKED_LOAD[rail]
        result[f"load_ff_{rail}_clocked"] = CLOCKED_LOAD[rail] * 1e15
        result[f"delay_evaluate_ps_{rail}_clocked"] = CLOCKED_UP_R * output * math.log(2) * 1e12
        result[f"delay_precharge_ps_{rail}_clocked"] = CLOCKED_DOWN_R * output * math.log(2) * 1e12
    result["energy_total_fj_clocked"] = sum(totals) / 2 * 1e15
    result["energy_internal_fj_clocked"] = sum(internals) / 2 * 1e15
    result["energy_clock_fj_clocked"] = VDD ** 2 * CLOCKED_CLOCK * 1e15
    return result


@pytest.fixture(scope="module")
def clocked_run(tmp_path_factory):
    return run_deck(tmp_path_factory, CLOCKED_DECK, "energy_switch_clocked.data")


def clocked_mismatches(module, path):
    return compared(module.figures("clocked", module.read(path), VDD), clocked_hand_figures(), {})


def test_clocked_run_matches_hand_calculation(clocked_run):
    print("benches/energy.py against the hand calculation, clocked cell")
    assert clocked_mismatches(energy, clocked_run) == {}


@pytest.mark.parametrize("planted", CLOCKED_PLANTED)
def test_planted_bug_misses_clocked_hand_calculation(clocked_run, tmp_path, planted):
    missed = clocked_mismatches(patched(tmp_path, planted), clocked_run)
    assert "energy_total_fj_clocked" in missed and "energy_internal_fj_clocked" in missed


# Synthetic waveforms on a 1 ps grid, with every corner on the grid so that the trapezoids are exact
PS = 1e-12
STEP = 10
INPUT_EDGES = (500, 1500)
TIMES = list(range(0, 2001))


def pwl(points):
    """A piecewise-linear waveform through (ps, value) points, sampled on the grid."""
    values = []
    for moment in TIMES:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= moment <= t1:
                values.append(v0 + (v1 - v0) * (moment - t0) / (t1 - t0))
                break
        else:
            values.append(points[-1][1] if moment > points[-1][0] else points[0][1])
    return values


def steps(levels, changes):
    """Points of a wave that moves through levels, over STEP ps from each change."""
    points = [(0, levels[0])]
    for change, level in zip(changes, levels[1:]):
        points += [(change, points[-1][1]), (change + STEP, level)]
    return points


def pulse(start, charge):
    """A current that moves a charge in a triangle of 2 STEP ps from start."""
    peak = charge / (STEP * PS)
    return pwl([(0, 0.0), (start, 0.0), (start + STEP, peak), (start + 2 * STEP, 0.0), (TIMES[-1], 0.0)])


def add(*waves):
    return [sum(values) for values in zip(*waves)]


def synthetic(*, input_rises_first=True, rise_delay=30, fall_delay=20, low=0.0, outputs=("y",),
              leak_high=2e-6, leak_low=5e-6, load=50e-15, own=10e-15, fall_charge=4e-15):
    """A cell's run built from closed-form waveforms, with its expected energy and load.

    The first output inverts and a second one follows. An output's rise draws its own and its load's
    charge from the supply, and its fall draws fall_charge. Leakage changes at each input crossing.
    """
    rails = [0.0, VDD, 0.0] if input_rises_first else [VDD, 0.0, VDD]
    input_points = steps(rails, INPUT_EDGES)
    crossings = [edge + STEP // 2 for edge in INPUT_EDGES]
    swing = VDD - low

    output_waves, load_waves, supply_waves = {}, {}, []
    drawn_energy, load_energy = [0.0, 0.0], [0.0, 0.0]
    for number, port in enumerate(outputs):
        levels = [VDD - level for level in rails] if number == 0 else rails
        rises = [levels[1] > levels[0], levels[2] > levels[1]]
        changes = [crossing + (rise_delay if up else fall_delay) - STEP // 2
                   for crossing, up in zip(crossings, rises)]
        output_waves[port] = pwl(steps([max(level, low) for level in levels], changes))
        load_waves[port] = add(*(pulse(change, load * swing if up else -load * swing)
                                  for change, up in zip(changes, rises)))
        for index, (change, up) in enumerate(zip(changes, rises)):
            charge = (load + own) * swing if up else fall_charge
            supply_waves.append(pulse(change, charge))
            drawn_energy[index] += VDD * charge
            load_energy[index] += VDD * load * swing if up else 0.0

    # Leakage of each state, changing over 2 ps centred on the input crossing
    leaks = [leak_high, leak_low] if input_rises_first else [leak_low, leak_high]
    leakage = pwl([(0, leaks[0]), (crossings[0] - 1, leaks[0]), (crossings[0] + 1, leaks[1]),
                   (crossings[1] - 1, leaks[1]), (crossings[1] + 1, leaks[0]), (TIMES[-1], leaks[0])])
    supply = [-current for current in add(leakage, *supply_waves)]

    trace = energy.Trace(time=[moment * PS for moment in TIMES], input=pwl(input_points), supply=supply,
                         outputs=output_waves, loads=load_waves)
    return trace, {
        "total": sum(drawn_energy) / 2 * 1e15,
        "internal": (sum(drawn_energy) - sum(load_energy)) / 2 * 1e15,
        "load": load * swing / VDD * 1e15,
    }


def write(trace, path, names=None, garble=None):
    """Write a trace as the bench's wrdata does, with optional other column names or one garbled row."""
    columns = {"time": trace.time, "input": trace.input}
    if trace.complement is not None:
        columns["input_b"] = trace.complement
    for port, values in trace.outputs.items():
        columns[f"out_{port}"] = values
    columns["supply"] = trace.supply
    for port, values in trace.loads.items():
        columns[f"load_{port}"] = values
    header = names or list(columns)
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns.values())]
    if garble is not None:
        rows[garble[0]] = garble[1]
    path.write_text(" " + " ".join(header) + "\n" + "\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("input_rises_first", [True, False], ids=["input_rises_first", "input_falls_first"])
def test_delays_and_energy_in_both_orders(input_rises_first):
    print(f"synthetic run, input rises first: {input_rises_first}")
    trace, expected = synthetic(input_rises_first=input_rises_first, rise_delay=30, fall_delay=20)
    figures = energy.figures("cell", trace, VDD)
    print(f"  {figures}")
    assert figures["delay_rise_ps_cell"] == pytest.approx(30, abs=1e-6)
    assert figures["delay_fall_ps_cell"] == pytest.approx(20, abs=1e-6)
    assert figures["load_ff_cell"] == pytest.approx(expected["load"], rel=1e-6)
    assert figures["energy_total_fj_cell"] == pytest.approx(expected["total"], rel=1e-6)
    assert figures["energy_internal_fj_cell"] == pytest.approx(expected["internal"], rel=1e-6)


def test_fall_slower_than_rise():
    print("synthetic run with the fall slower than the rise")
    trace, _ = synthetic(rise_delay=15, fall_delay=40)
    figures = energy.figures("cell", trace, VDD)
    assert (figures["delay_rise_ps_cell"], figures["delay_fall_ps_cell"]) == pytest.approx((15, 40), abs=1e-6)


@pytest.mark.parametrize("input_rises_first", [True, False], ids=["input_rises_first", "input_falls_first"])
def test_complementary_outputs_remove_the_rising_rail(input_rises_first):
    print("synthetic run with a complementary output pair")
    trace, expected = synthetic(input_rises_first=input_rises_first, outputs=("q", "qb"))
    figures = energy.figures("cell", trace, VDD)
    print(f"  {figures}")
    assert sorted(figures) == sorted([f"{kind}_{port}_cell" for port in ("q", "qb")
                                      for kind in ("load_ff", "delay_rise_ps", "delay_fall_ps")]
                                     + ["energy_total_fj_cell", "energy_internal_fj_cell"])
    assert figures["energy_total_fj_cell"] == pytest.approx(expected["total"], rel=1e-6)
    assert figures["energy_internal_fj_cell"] == pytest.approx(expected["internal"], rel=1e-6)


def lagging_complement(trace, lag):
    """The complement of a synthetic run's input, later by lag ps."""
    shifted = [trace.input[0]] * lag + trace.input[:len(trace.input) - lag]
    return [VDD - value for value in shifted]


@pytest.mark.parametrize("input_rises_first", [True, False], ids=["input_rises_first", "input_falls_first"])
def test_differential_input_switches_where_its_rails_cross(input_rises_first):
    print("synthetic differential run with the complement rail 5 ps late")
    trace, expected = synthetic(input_rises_first=input_rises_first, outputs=("q", "qb"))
    trace.complement = lagging_complement(trace, 5)
    figures = energy.figures("cell", trace, VDD)
    print(f"  {figures}")

    # The rails cross 2.5 ps after the input alone crosses half the supply.
    assert figures["delay_rise_ps_q_cell"] == pytest.approx(30 - 2.5, abs=1e-6)
    assert figures["delay_fall_ps_q_cell"] == pytest.approx(20 - 2.5, abs=1e-6)
    assert figures["energy_internal_fj_cell"] == pytest.approx(expected["internal"], rel=1e-6)


def test_complement_that_never_crosses_fails():
    print("complement rail held high")
    trace, _ = synthetic(outputs=("q", "qb"))
    trace.complement = [VDD * 1.01] * len(trace.input)
    with pytest.raises(energy.MeasureError, match="the input rails cross 0 times"):
        energy.figures("cell", trace, VDD)


def test_complement_not_settled_fails():
    print("complement rail still moving at the end of the run")
    trace, _ = synthetic(outputs=("q", "qb"))
    trace.complement = lagging_complement(trace, 5)
    trace.complement[-1] = 0.021 * VDD
    with pytest.raises(energy.MeasureError, match="input_b is"):
        energy.figures("cell", trace, VDD)


def test_complement_file_round_trip(tmp_path):
    print("synthetic differential run through a wrdata file")
    trace, _ = synthetic(outputs=("q", "qb"))
    trace.complement = lagging_complement(trace, 5)
    read = energy.read(write(trace, tmp_path / "energy_cell.data"))
    assert read.complement == pytest.approx(trace.complement, abs=1e-9)
    assert energy.figures("cell", read, VDD) == pytest.approx(energy.figures("cell", trace, VDD), rel=1e-6)


@pytest.mark.parametrize("share, settled", [(0.019, True), (0.021, False)], ids=["inside", "just_past"])
def test_output_settled_limit(share, settled):
    print(f"output low level at {share:.1%} of the supply")
    trace, _ = synthetic(low=share * VDD)
    if settled:
        energy.figures("cell", trace, VDD)
    else:
        with pytest.raises(energy.MeasureError, match="from a rail"):
            energy.figures("cell", trace, VDD)


def test_input_not_settled_fails():
    print("input still moving at the end of the run")
    trace, _ = synthetic()
    trace.input[-1] = 0.021 * VDD
    with pytest.raises(energy.MeasureError, match="input is"):
        energy.figures("cell", trace, VDD)


@pytest.mark.parametrize("high_from, count", [(1400, 1), (1900, 3)], ids=["one_crossing", "three_crossings"])
def test_input_must_rise_and_fall_once(high_from, count):
    print(f"input high from {high_from} ps, {count} crossings")
    trace, _ = synthetic()
    trace.input[high_from:] = [VDD] * (len(trace.input) - high_from)
    with pytest.raises(energy.MeasureError, match=f"crosses {VDD / 2} V {count} times"):
        energy.figures("cell", trace, VDD)


def test_output_glitch_fails():
    print("output glitch through half the supply")
    trace, _ = synthetic()
    trace.outputs["y"][800:803] = [VDD, VDD, VDD]
    with pytest.raises(energy.MeasureError, match="output y crosses"):
        energy.figures("cell", trace, VDD)


def test_file_round_trip(tmp_path):
    print("synthetic run through a wrdata file")
    trace, expected = synthetic()
    figures = energy.figures("cell", energy.read(write(trace, tmp_path / "energy_cell.data")), VDD)
    assert figures["energy_internal_fj_cell"] == pytest.approx(expected["internal"], rel=1e-6)


NAMES = ["time", "input", "out_y", "supply", "load_y"]
BAD_FILES = {
    "missing": (None, None, "no such file"),
    "header_only": ([], None, "fewer than two rows"),
    "not_a_number": (NAMES, (7, "7e-12 1.2 O.5 -1e-6 0.0"), "not a number"),
    "short_row": (NAMES, (7, "7e-12 1.2 0.5 -1e-6"), "4 fields, expected 5"),
    "infinite": (NAMES, (7, "7e-12 1.2 nan -1e-6 0.0"), "not a finite number"),
    "unknown_column": (["time", "input", "out_y", "supply", "load_z"], None, "columns"),
    "no_load": (["time", "input", "out_y", "supply", "current"], None, "columns"),
    "repeated_column": (["time", "input", "out_y", "supply", "supply"], None, "repeated column"),
    "time_backwards": (NAMES, (7, "1e-12 1.2 0.0 -1e-6 0.0"), "time does not increase"),
}


@pytest.mark.parametrize("case", list(BAD_FILES))
def test_bad_file_fails(tmp_path, case):
    print(f"bad file: {case}")
    names, garble, message = BAD_FILES[case]
    path = tmp_path / "energy_cell.data"
    if names == []:
        path.write_text(" " + " ".join(NAMES) + "\n")
    elif names is not None:
        write(synthetic()[0], path, names=names, garble=garble)
    with pytest.raises(energy.MeasureError, match=message):
        energy.read(path)


def run_script(arguments, folder, vdd):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(MEASURE), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_script_prints_figures(tmp_path):
    print("benches/energy.py as the bench's post script")
    trace, expected = synthetic()
    write(trace, tmp_path / "energy_cell.data")
    done = run_script(["cell"], tmp_path, "1.2")
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert sorted(printed) == ["delay_fall_ps_cell", "delay_rise_ps_cell", "energy_internal_fj_cell",
                               "energy_total_fj_cell", "load_ff_cell"]
    assert float(printed["energy_internal_fj_cell"]) == pytest.approx(expected["internal"], abs=1e-4)


@pytest.mark.parametrize("arguments, vdd", [(["cell"], None), (["cell"], "1,2"), (["absent"], "1.2"), ([], "1.2")],
                         ids=["no_vdd", "garbled_vdd", "missing_file", "no_cell"])
def test_script_fails_without_input(tmp_path, arguments, vdd):
    print(f"benches/energy.py {arguments} with SIGNOFF_VDD={vdd}")
    trace, _ = synthetic()
    write(trace, tmp_path / "energy_cell.data")
    done = run_script(arguments, tmp_path, vdd)
    print(done.stderr)
    assert done.returncode != 0
    assert done.stdout == ""


def clocked_edit(source, folder, change):
    """A copy of the clocked run's waveforms with each row passed through change(names, values)."""
    lines = source.read_text().splitlines()
    names = lines[0].split()
    rows = [change(names, [float(field) for field in line.split()]) for line in lines[1:] if line.strip()]
    path = folder / "edited.data"
    path.write_text("\n".join([" ".join(names)] + [" ".join(f"{value:.9e}" for value in row)
                                                   for row in rows if row is not None]) + "\n")
    return path


def column(names, name):
    return names.index(name)


CLOCKED_GARBLED = {
    "clock_cut_after_a_rise": (lambda names, row: row if row[0] < 3.5e-9 else None,
                               "expected rises and falls in turn"),
    "output_never_rises": (lambda names, row: row[:column(names, "out_q")] + [0.0] + row[column(names, "out_q") + 1:],
                           "cycle 0: 0 outputs switch"),
    "both_outputs_rise": (lambda names, row: [row[column(names, "out_q")] if name == "out_qb" else value
                                              for name, value in zip(names, row)], "cycle 0: 2 outputs switch"),
    "one_cycle_only": (lambda names, row: row if row[0] < 2.8e-9 else None, "the clock rises once"),
    "starts_after_the_operating_point": (lambda names, row: row if row[0] > 0 else None,
                                         "the run starts at .* ps; a clocked run must start at 0"),
}


@pytest.mark.parametrize("case", list(CLOCKED_GARBLED))
def test_garbled_clocked_run_fails(clocked_run, tmp_path, case):
    change, message = CLOCKED_GARBLED[case]
    print(f"clocked run: {case}")
    trace = energy.read(clocked_edit(clocked_run, tmp_path, change))
    with pytest.raises(energy.MeasureError, match=message):
        energy.figures("clocked", trace, VDD)


# The clocked switch run's first high phase runs from 1.05 to 2.05 ns at half the supply, so its middle is 1.55 ns.
MIDDLE_OF_HIGH = 1.55e-9


@pytest.mark.parametrize("share, settled", [(0.019, True), (0.021, False)], ids=["inside", "just_past"])
def test_clocked_output_settled_midway_through_evaluation(clocked_run, tmp_path, share, settled):
    print(f"clocked run with Q held {share:.1%} of the supply below VDD around the middle of the first high phase")

    def dip(names, row):
        if abs(row[column(names, "time")] - MIDDLE_OF_HIGH) <= 0.05e-9:
            index = column(names, "out_q")
            row[index] = min(row[index], (1 - share) * VDD)
        return row

    trace = energy.read(clocked_edit(clocked_run, tmp_path, dip))
    if settled:
        energy.figures("clocked", trace, VDD)
    else:
        with pytest.raises(energy.MeasureError, match="output q is .* at 1550.0 ps"):
            energy.figures("clocked", trace, VDD)


def test_clock_and_complement_together_fail(clocked_run, tmp_path):
    print("a file with both clock_supply and input_b")
    path = clocked_edit(clocked_run, tmp_path, lambda names, row: row + [0.0])
    text = path.read_text().splitlines()
    path.write_text("\n".join([text[0] + " input_b"] + text[1:]) + "\n")
    with pytest.raises(energy.MeasureError, match="one of input_b and clock_supply or neither"):
        energy.read(path)


# A synthetic clocked run on the same grid: PC rises at 100 ps and every 400 ps after, each time for 200 ps.
# Q and QB rise in turn, QB first, so that the measured cycles hold two rises of each.
CLOCK_RISES = tuple(range(100, 2000, 400))
CLOCK_HIGH = 200
CLOCKED_RISING = ("qb", "q", "qb", "q", "qb")
CLOCKED_LEAK, CLOCKED_OWN_C = 2e-6, 10e-15


def synthetic_clocked(evaluate, precharge, loads):
    """A clocked cell's run built from closed-form waveforms, with one evaluation and precharge delay in ps and
    one load in F for each cycle."""
    clock_changes = [moment for rise in CLOCK_RISES for moment in (rise, rise + CLOCK_HIGH)]
    clock = pwl(steps([0.0] + [VDD, 0.0] * len(CLOCK_RISES), clock_changes))

    # Each wave crosses half the supply STEP / 2 after its change, so a delay runs from change to change.
    outputs, load_waves, supply_waves = {}, {}, []
    for port in ("q", "qb"):
        changes, load_pulses = [], []
        for number, rise in enumerate(CLOCK_RISES):
            if CLOCKED_RISING[number] != port:
                continue
            up, down = rise + evaluate[number], rise + CLOCK_HIGH + precharge[number]
            changes += [up, down]
            load_pulses += [pulse(up, loads[number] * VDD), pulse(down, -loads[number] * VDD)]
            supply_waves.append(pulse(up, (loads[number] + CLOCKED_OWN_C) * VDD))
        outputs[port] = pwl(steps([0.0] + [VDD, 0.0] * (len(changes) // 2), changes))
        load_waves[port] = add(*load_pulses)
    supply = [-current - CLOCKED_LEAK for current in add(*supply_waves)]
    return energy.Trace(time=[moment * PS for moment in TIMES], input=clock, supply=supply, outputs=outputs,
                        loads=load_waves, clock=[0.0] * len(TIMES))


@pytest.mark.parametrize("slow_first", [True, False], ids=["slow_evaluation_first", "slow_evaluation_last"])
def test_clocked_delays_are_the_worst_cycle(slow_first):
    # Each output's slower evaluation and slower precharge lie in different cycles, and the order swaps both.
    # Cycle 0 is left out, so its slower edges and greater load must not show.
    order = (lambda pair: pair) if slow_first else (lambda pair: pair[::-1])
    q_evaluate, q_precharge, q_load = order((60, 35)), order((25, 50)), order((30e-15, 34e-15))
    qb_evaluate, qb_precharge, qb_load = order((55, 30)), order((20, 45)), order((20e-15, 22e-15))
    evaluate = (80, q_evaluate[0], qb_evaluate[0], q_evaluate[1], qb_evaluate[1])
    precharge = (85, q_precharge[0], qb_precharge[0], q_precharge[1], qb_precharge[1])
    loads = (50e-15, q_load[0], qb_load[0], q_load[1], qb_load[1])
    print(f"synthetic clocked run, evaluation delays {evaluate} ps, precharge delays {precharge} ps by cycle")
    figures = energy.figures("cell", synthetic_clocked(evaluate, precharge, loads), VDD)
    print(f"  {figures}")

    # The evaluation and precharge delays are each the worst of their own, from different cycles.
    assert figures["delay_evaluate_ps_q_cell"] == pytest.approx(60, abs=1e-6)
    assert figures["delay_precharge_ps_q_cell"] == pytest.approx(50, abs=1e-6)
    assert figures["delay_evaluate_ps_qb_cell"] == pytest.approx(55, abs=1e-6)
    assert figures["delay_precharge_ps_qb_cell"] == pytest.approx(45, abs=1e-6)
    assert figures["load_ff_q_cell"] == pytest.approx(32, rel=1e-6)
    assert figures["load_ff_qb_cell"] == pytest.approx(21, rel=1e-6)
