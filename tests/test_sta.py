"""OpenSTA on the committed Liberty."""

import math
import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from tests.paths import ROOT, pdk_root

LIBERTY = ROOT / "lib" / "ipvane_typ_1p20V_25C.lib"
CORNERS = [LIBERTY, ROOT / "lib" / "ipvane_slow_1p08V_125C.lib"]
CONSTRAINTS = ROOT / "lib" / "ipvane_constraints.tcl"
NETLIST = ROOT / "tests" / "cases" / "sta" / "dbuf_pair.v"
LAUNCH = ROOT / "tests" / "cases" / "sta" / "dxor4_launch.v"
NETWORKS = ROOT / "tests" / "cases" / "sta" / "dxor4_clock.v"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
LATE_NS = 0.2

# A high phase other than half the period, so that the hold shows where it was read from. Both phases must
# meet the pulse widths of PC.
PERIOD_NS = 4.0
HIGH_NS = 2.5
DATA_PINS = ["A", "AB", "B", "BB", "C", "CB", "D", "DB"]

# OpenSTA prints each time to 0.1 ps, so a figure worked from two others may differ by three half-steps.
ROUNDED_NS = 1.5e-4

# The margin on either side of the shortest period that meets setup
STEP_NS = 0.01


def run_sta(tmp_path, lines, name="run.tcl"):
    """OpenSTA's output on a script, and its exit status."""
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    script = tmp_path / name
    script.write_text("\n".join(lines + ["exit"]) + "\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                          text=True, timeout=60)
    print(done.stdout + done.stderr)
    return done.returncode, done.stdout + done.stderr


def clean_run(tmp_path, lines, name="run.tcl"):
    status, text = run_sta(tmp_path, lines, name)
    assert status == 0
    assert "Warning" not in text and "Error" not in text
    return text


def worst_path(tmp_path, late, edge):
    """Startpoint of the worst path to an edge of q, with one input rail arriving late."""
    delays = {"a": LATE_NS if late == "a" else 0.0, "ab": LATE_NS if late == "ab" else 0.0}
    text = clean_run(tmp_path, [
        f"read_liberty {LIBERTY}",
        f"read_verilog {NETLIST}",
        "link_design dbuf_pair",
        "create_clock -name clk -period 10",
        *(f"set_input_delay {delay} -clock clk [get_ports {port}]" for port, delay in delays.items()),
        "set_input_transition 0.05 [all_inputs]",
        "set_load 0.01 [all_outputs]",
        "set_output_delay 0 -clock clk [all_outputs]",
        f"report_checks -{edge}_to [get_ports q] -format full"], "late.tcl")
    found = re.search(r"^Startpoint: (\w+) ", text, re.M)
    assert found is not None, "no path reported"
    return found.group(1)


@pytest.mark.parametrize("late", ["ab", "a"])
@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_output_edge_follows_the_late_rail(tmp_path, late, edge):
    print(f"{late} arrives {LATE_NS} ns late; worst {edge} of q")
    assert worst_path(tmp_path, late, edge) == late


def tcl_list(paths):
    return "[list " + " ".join(f"{{{path}}}" for path in paths) + "]"


def launch_setup(period, high, constrain=True, widths_met=True):
    """The launch netlist on the kit's flops, its clock on PC, and the constraints of ipv_dxor4_1.

    Where the clock is too fast for the pulse widths of PC, the refusal is caught and printed, and the data
    checks that the proc sets before it stay in place.
    """
    lines = [f"read_liberty {pdk_root() / KIT_LIBERTY}",
             f"read_liberty {LIBERTY}",
             f"read_verilog {LAUNCH}",
             "link_design dxor4_launch",
             f"create_clock -name clk -period {period} -waveform {{0 {high}}} [get_ports clk]",
             "set_input_delay 0 -clock clk [get_ports {a b c d}]",
             "set_input_transition 0.05 [all_inputs]",
             "set_load 0.01 [all_outputs]",
             f"source {CONSTRAINTS}"]
    if constrain and widths_met:
        lines.append(f"ipvane_dxor4_nochange clk {tcl_list(CORNERS)}")
    elif constrain:
        lines.append(f"if {{[catch {{ipvane_dxor4_nochange clk {tcl_list(CORNERS)}}} refusal]}} "
                     "{puts \"refused: $refusal\"}")
    return lines


def reports(instance, delay):
    return [f"report_checks -path_delay {delay} -to [get_pins {instance}/{pin}] -format full -digits 4"
            for pin in DATA_PINS]


def checks(text):
    """Each reported path as a dict: pin, launch and capture edge, check row and its delay, arrival, required
    and slack."""
    found = []
    for block in text.split("Startpoint: ")[1:]:
        edges = [float(time) for time in re.findall(r"^\s+[-\d.]+\s+([-\d.]+)\s+clock \S+ \(rise edge\)$",
                                                    block, re.M)]
        pins = re.findall(r"^\s+[-\d.]+\s+[-\d.]+ [\^v] (\S+) \(ipv_dxor4_1\)$", block, re.M)
        row = re.search(r"^\s+([-\d.]+)\s+[-\d.]+\s+(data check hold time|library setup time)$", block, re.M)
        arrival = re.search(r"^\s+([-\d.]+)\s+data arrival time$", block, re.M)
        required = re.search(r"^\s+([-\d.]+)\s+data required time$", block, re.M)
        slack = re.search(r"^\s+([-\d.]+)\s+slack \((MET|VIOLATED)\)$", block, re.M)
        assert len(edges) == 2 and pins and row and arrival and required and slack, f"unparsed path: {block}"
        found.append({"start": block.split()[0], "pin": pins[-1], "launch": edges[0], "capture": edges[1],
                      "check": row.group(2), "check_delay": float(row.group(1)), "arrival": float(arrival.group(1)),
                      "required": float(required.group(1)), "slack": float(slack.group(1)),
                      "met": slack.group(2) == "MET"})
    return found


def checked(tmp_path, instance, delay, period=PERIOD_NS, high=HIGH_NS, widths_met=True):
    found = checks(clean_run(tmp_path, launch_setup(period, high, widths_met=widths_met) + reports(instance, delay)))
    assert sorted(path["pin"] for path in found) == sorted(f"{instance}/{pin}" for pin in DATA_PINS)
    return found


def test_hold_of_data_launched_by_pc_rising_is_violated(tmp_path):
    print(f"rise_xor: data launched by PC rising, period {PERIOD_NS} ns, high phase {HIGH_NS} ns")
    for path in checked(tmp_path, "rise_xor", "min"):
        print(path)
        assert path["start"].startswith("rise_flop_") and path["check"] == "data check hold time"
        assert path["launch"] == path["capture"]
        assert path["check_delay"] == HIGH_NS and path["required"] == pytest.approx(path["capture"] + HIGH_NS)
        assert path["slack"] == pytest.approx(path["arrival"] - path["required"], abs=ROUNDED_NS)
        assert path["slack"] < 0 and not path["met"]


def test_hold_of_data_launched_by_pc_falling_is_met(tmp_path):
    print(f"fall_xor: data launched by PC falling, period {PERIOD_NS} ns, high phase {HIGH_NS} ns")
    for path in checked(tmp_path, "fall_xor", "min"):
        print(path)
        assert path["start"].startswith("fall_flop_") and path["check"] == "data check hold time"
        assert path["launch"] == pytest.approx(path["capture"] + HIGH_NS)
        assert path["check_delay"] == HIGH_NS and path["required"] == pytest.approx(path["capture"] + HIGH_NS)
        assert path["slack"] == pytest.approx(path["arrival"] - path["launch"], abs=ROUNDED_NS)
        assert path["slack"] > 0 and path["met"]


def test_no_hold_check_without_the_constraints(tmp_path):
    print("rise_xor without ipvane_dxor4_nochange: no hold check reaches a data pin")
    text = clean_run(tmp_path, launch_setup(PERIOD_NS, HIGH_NS, constrain=False) + reports("rise_xor", "min"))
    assert text.count("No paths found.") == len(DATA_PINS)


def test_setup_of_data_launched_a_period_earlier_is_met(tmp_path):
    print(f"rise_xor: setup_rising of data launched one period of {PERIOD_NS} ns before PC rises")
    for path in checked(tmp_path, "rise_xor", "max"):
        print(path)
        assert path["start"].startswith("rise_flop_") and path["check"] == "library setup time"
        assert path["capture"] == pytest.approx(path["launch"] + PERIOD_NS)
        assert path["required"] == pytest.approx(path["capture"] + path["check_delay"], abs=ROUNDED_NS)
        assert path["slack"] == pytest.approx(path["required"] - path["arrival"], abs=ROUNDED_NS)
        assert path["met"]


def setup_limit(tmp_path):
    """The shortest period at which every data pin of rise_xor meets setup: clock to data, then setup."""
    found = checked(tmp_path, "rise_xor", "max")
    return max(path["arrival"] - path["launch"] - path["check_delay"] for path in found)


@pytest.mark.parametrize("offset, met", [(STEP_NS, True), (-STEP_NS, False)])
def test_period_on_either_side_of_the_setup_limit(tmp_path, offset, met):
    limit = setup_limit(tmp_path)
    period = round(limit + offset, 4)
    print(f"setup limit {limit:.4f} ns; period {period} ns should {'meet' if met else 'violate'} setup")
    found = checked(tmp_path, "rise_xor", "max", period, round(period / 2, 4), widths_met=False)
    for path in found:
        print(path)
    assert all(path["check"] == "library setup time" for path in found)
    assert all(path["met"] for path in found) == met


def test_unknown_clock_fails(tmp_path):
    print("ipvane_dxor4_nochange on a clock that does not exist")
    lines = launch_setup(PERIOD_NS, HIGH_NS, constrain=False) + [
        f"ipvane_dxor4_nochange no_such_clock {tcl_list(CORNERS)}"]
    status, text = run_sta(tmp_path, lines)
    assert status != 0 and "ipvane_dxor4_nochange: no clock no_such_clock" in text


def test_clock_that_does_not_reach_pc_fails(tmp_path):
    print("ipvane_dxor4_nochange on a virtual clock, which reaches no PC")
    lines = launch_setup(PERIOD_NS, HIGH_NS, constrain=False) + [
        "create_clock -name virtual -period 4", f"ipvane_dxor4_nochange virtual {tcl_list(CORNERS)}"]
    status, text = run_sta(tmp_path, lines)
    assert status != 0 and re.search(r"ipvane_dxor4_nochange: (rise|fall)_xor/PC is not clocked by virtual", text)


def test_block_without_the_cell_fails(tmp_path):
    print("ipvane_dxor4_nochange on a block without ipv_dxor4_1")
    status, text = run_sta(tmp_path, [f"read_liberty {LIBERTY}", f"read_verilog {NETLIST}",
                                      "link_design dbuf_pair", "create_clock -name clk -period 10",
                                      f"source {CONSTRAINTS}", f"ipvane_dxor4_nochange clk {tcl_list(CORNERS)}"])
    assert status != 0 and "ipvane_dxor4_nochange: no instance of ipv_dxor4_1" in text


def test_block_linked_without_the_liberty_fails(tmp_path):
    print("ipvane_dxor4_nochange on a block linked without the Ipvane Liberty")
    lines = [line for line in launch_setup(PERIOD_NS, HIGH_NS) if line != f"read_liberty {LIBERTY}"]
    status, text = run_sta(tmp_path, lines)
    assert status != 0 and re.search(r"ipvane_dxor4_nochange: (rise|fall)_xor has no Liberty cell", text)


# Pulse widths and sense of PC

# The width check resolves a picosecond
STEP_PS = 1

# Slews at PC: under the first index point, between points, on a point, and past the last point
SLEWS_NS = [0.005, 0.05, 0.113, 1.5]

WIDTH_LINE = re.compile(r"^ipvane_dxor4_nochange: (met|VIOLATED) (\S+): (high|low) phase of clk at (\S+) "
                        r"([\d.]+) ns, min_pulse_width ([\d.]+) ns at PC slew ([\d.]+) ns$", re.M)


def unquoted(value):
    return getattr(value, "value", value)


def liberty_widths(path):
    """The library name and the high and low min_pulse_width tables of PC, read with liberty-parser, in ns."""
    library = parse_liberty(path.read_text())
    assert unquoted(library["time_unit"]) == "1ns"
    cells = [cell for cell in library.get_groups("cell") if cell.args[0] == "ipv_dxor4_1"]
    assert len(cells) == 1
    pins = [pin for pin in cells[0].get_groups("pin") if pin.args[0] == "PC"]
    assert len(pins) == 1
    timings = [timing for timing in pins[0].get_groups("timing")
               if unquoted(timing["timing_type"]) == "min_pulse_width"]
    assert len(timings) == 1
    tables = {}
    for phase, key in (("high", "rise_constraint"), ("low", "fall_constraint")):
        table = timings[0].get_groups(key)[0]
        tables[phase] = ([float(value) for value in table.get_array("index_1").flatten()],
                         [float(value) for value in table.get_array("values").flatten()])
    return library.args[0], tables


def width_ps(table, slew):
    """The width at a slew in whole picoseconds, rounded up: linear between the index points, and past either
    end the end value or the extrapolation of the end segment, whichever is greater."""
    index, values = table
    segment = 0
    while segment < len(index) - 2 and slew > index[segment + 1]:
        segment += 1
    first_slew, last_slew = index[segment:segment + 2]
    first_width, last_width = values[segment:segment + 2]
    width = first_width + (slew - first_slew) * (last_width - first_width) / (last_slew - first_slew)
    if slew < first_slew:
        width = max(width, first_width)
    elif slew > last_slew:
        width = max(width, last_width)
    return math.ceil(round(width * 1e4) / 10)


def corner_widths(slew, paths=CORNERS):
    """Each corner's high and low width in picoseconds at a slew, by library name."""
    widths = {}
    for path in paths:
        library, tables = liberty_widths(path)
        widths[library] = {phase: width_ps(table, slew) for phase, table in tables.items()}
        print(f"{library}: widths at PC slew {slew} ns: {widths[library]} ps")
    return widths


def ns(picoseconds):
    return f"{picoseconds / 1000:.3f}"


def network_setup(top, period, high, paths=CORNERS, slew=0.05, extra=()):
    """A netlist of tests/cases/sta/dxor4_clock.v, its clock on port clk, and the constraints of ipv_dxor4_1."""
    return [f"read_liberty {pdk_root() / KIT_LIBERTY}",
            f"read_liberty {LIBERTY}",
            f"read_verilog {NETWORKS}",
            f"link_design {top}",
            f"create_clock -name clk -period {period} -waveform {{0 {high}}} [get_ports clk]",
            f"set_input_transition {slew} [all_inputs]",
            *extra,
            f"source {CONSTRAINTS}",
            f"ipvane_dxor4_nochange clk {tcl_list(paths)}"]


def width_lines(text):
    """Each met or VIOLATED line of the proc as a dict."""
    return [{"state": state, "library": library, "phase": phase, "pin": pin, "phase_ps": round(float(time) * 1000),
             "width_ps": round(float(width) * 1000), "slew": float(slew)}
            for state, library, phase, pin, time, width, slew in WIDTH_LINE.findall(text)]


def phases_for(phase, length_ps, widths):
    """Period and high phase, in ns, with one phase of the given length and the other 1 ns over its widths."""
    other = "low" if phase == "high" else "high"
    other_ps = max(corner[other] for corner in widths.values()) + 1000
    high_ps = length_ps if phase == "high" else other_ps
    return ns(length_ps + other_ps), ns(high_ps)


@pytest.mark.parametrize("slew", SLEWS_NS)
@pytest.mark.parametrize("phase", ["high", "low"])
@pytest.mark.parametrize("offset_ps", [0, -STEP_PS])
def test_phase_against_its_width(tmp_path, phase, slew, offset_ps):
    widths = corner_widths(slew)
    longest = max(corner[phase] for corner in widths.values())
    period, high = phases_for(phase, longest + offset_ps, widths)
    print(f"{phase} phase {ns(longest + offset_ps)} ns against the greater width {ns(longest)} ns; "
          f"period {period} ns, high {high} ns")
    status, text = run_sta(tmp_path, network_setup("dxor4_direct", period, high, slew=slew))
    lines = width_lines(text)

    # The widths read by the proc
    printed = {(line["library"], line["phase"]): line["width_ps"] for line in lines}
    expected = {(library, name): width for library, corner in widths.items() for name, width in corner.items()}
    assert printed == expected
    assert all(line["slew"] == slew and line["pin"] == "xor4/PC" for line in lines)

    # Met at the width, violated one step under it
    violated = sorted(line["library"] for line in lines if line["state"] == "VIOLATED")
    if offset_ps == 0:
        assert status == 0 and not violated and "Error" not in text
    else:
        assert violated == sorted(library for library, corner in widths.items() if corner[phase] == longest)
        assert all(line["phase"] == phase for line in lines if line["state"] == "VIOLATED")
        assert status != 0 and f"ipvane_dxor4_nochange: {len(violated)} VIOLATED pulse widths on PC" in text


@pytest.mark.parametrize("order", ["typ_first", "slow_first"])
@pytest.mark.parametrize("phase", ["high", "low"])
def test_phase_between_the_corners_is_caught_by_the_greater_width(tmp_path, phase, order):
    paths = CORNERS if order == "typ_first" else CORNERS[::-1]
    widths = corner_widths(0.05, paths)
    (lesser, lesser_ps), (greater, greater_ps) = sorted(((library, corner[phase])
                                                         for library, corner in widths.items()),
                                                        key=lambda corner: corner[1])
    if lesser_ps >= greater_ps:
        pytest.fail(f"the corners give one {phase} width, {ns(greater_ps)} ns, so no phase lies between them")
    period, high = phases_for(phase, greater_ps - STEP_PS, widths)
    print(f"{phase} phase {ns(greater_ps - STEP_PS)} ns: over {lesser} ({ns(lesser_ps)} ns), "
          f"under {greater} ({ns(greater_ps)} ns)")
    status, text = run_sta(tmp_path, network_setup("dxor4_direct", period, high, paths))
    violated = [(line["library"], line["phase"]) for line in width_lines(text) if line["state"] == "VIOLATED"]
    assert status != 0 and violated == [(greater, phase)]


def test_short_low_phase_of_the_review(tmp_path):
    print("1 GHz clock with waveform {0 0.88} and a slew of 0.113 ns at PC: each phase against each corner")
    widths = corner_widths(0.113)
    status, text = run_sta(tmp_path, network_setup("dxor4_direct", 1.0, 0.88, slew=0.113))
    lines = width_lines(text)
    assert sorted((line["library"], line["phase"]) for line in lines) == sorted(
        (library, phase) for library in widths for phase in ("high", "low"))
    for line in lines:
        assert line["phase_ps"] == (880 if line["phase"] == "high" else 120)
        assert (line["state"] == "VIOLATED") == (widths[line["library"]][line["phase"]] > line["phase_ps"])
    assert (status != 0) == any(line["state"] == "VIOLATED" for line in lines)


@pytest.mark.parametrize("top", ["dxor4_buffered", "dxor4_inverted_twice"])
def test_pc_through_buffers_or_two_inverters_is_accepted(tmp_path, top):
    print(f"{top}: PC takes clk in its own sense")
    text = clean_run(tmp_path, network_setup(top, PERIOD_NS, HIGH_NS))
    assert f"ipvane_dxor4_nochange: data pins of 1 ipv_dxor4_1 held for {HIGH_NS} after clk rises at PC" in text
    assert {line["phase_ps"] for line in width_lines(text)} == {round(HIGH_NS * 1000),
                                                                 round((PERIOD_NS - HIGH_NS) * 1000)}


@pytest.mark.parametrize("top, refusal", [
    ("dxor4_inverted", "xor4/PC takes clk inverted; drive PC through buffers only"),
    ("dxor4_xor_clock", "xor4/PC takes clk in both senses; drive PC through buffers only"),
    ("dxor4_two_clocks", "xor4/PC takes clock other_clk as well as clk; give PC one clock")])
def test_pc_not_in_the_clock_sense_is_refused(tmp_path, top, refusal):
    print(f"{top}: period 4 ns, high 1.5 ns; the high phase at PC is not the clock's")
    extra = ["create_clock -name other_clk -period 5 [get_ports other_clk]"] if top == "dxor4_two_clocks" else []
    status, text = run_sta(tmp_path, network_setup(top, 4.0, 1.5, extra=extra))
    assert status != 0 and f"ipvane_dxor4_nochange: {refusal}" in text
    assert "held for" not in text


# Derates on the propagated clock, so that early and late arrivals at PC differ
EARLY = 0.9
LATE = 1.1


def buffer_arcs(tmp_path, slow_edge):
    """Delay and output slew of each edge of the clock buffer in dxor4_buffered, from OpenSTA's delay calculation,
    the proc's lines and the hold checks of the data pins, with a propagated clock and one edge at clk slowed
    to 1 ns."""
    text = clean_run(tmp_path, network_setup("dxor4_buffered", PERIOD_NS, HIGH_NS, extra=[
        f"set_input_transition -{slow_edge} 1.0 [get_ports clk]", "set_propagated_clock [all_clocks]",
        f"set_timing_derate -early {EARLY}", f"set_timing_derate -late {LATE}",
        f"set_input_delay 0 -clock clk [get_ports {{{' '.join(pin.lower() for pin in DATA_PINS)}}}]"]) + [
        "report_dcalc -from clock_buffer/A -to clock_buffer/X -digits 6", *reports("xor4", "min")], "dcalc.tcl")
    arcs = {}
    for edge, arc in (("rise", "A ^ -> X ^"), ("fall", "A v -> X v")):
        found = re.search(re.escape(arc) + r"\n.*?^Delay = ([\d.]+)$.*?^Slew = ([\d.]+)$", text, re.M | re.S)
        assert found is not None, f"no delay or slew for {arc}"
        arcs[edge] = {"delay": float(found.group(1)), "slew": float(found.group(2))}
    return arcs, width_lines(text), checks(text)


@pytest.mark.parametrize("slow_edge", ["rise", "fall"])
def test_propagated_clock_phases_are_taken_at_pc(tmp_path, slow_edge):
    print(f"dxor4_buffered with a propagated clock, derated {EARLY} early and {LATE} late, "
          f"the {slow_edge} at clk slowed to 1 ns")
    arcs, lines, holds = buffer_arcs(tmp_path, slow_edge)
    rise, fall = arcs["rise"]["delay"], arcs["fall"]["delay"]

    # Earliest closing edge less the latest opening edge
    high_ps = math.floor(round((HIGH_NS + EARLY * fall - LATE * rise) * 1e4) / 10)
    low_ps = math.floor(round((PERIOD_NS - HIGH_NS + EARLY * rise - LATE * fall) * 1e4) / 10)
    slew = max(arcs["rise"]["slew"], arcs["fall"]["slew"])
    print(f"buffer {arcs}: high {high_ps} ps and low {low_ps} ps at PC, slew {slew} ns")
    assert abs(high_ps - round(HIGH_NS * 1000)) > 10
    assert {(line["phase"], line["phase_ps"]) for line in lines} == {("high", high_ps), ("low", low_ps)}
    widths = corner_widths(slew)
    assert all(line["slew"] == round(slew, 3) for line in lines)
    assert all(line["width_ps"] == widths[line["library"]][line["phase"]] for line in lines)

    # Hold from the earliest rise to the latest fall at PC
    hold = HIGH_NS + LATE * fall - EARLY * rise
    print(f"hold {hold:.4f} ns")
    assert sorted(path["pin"] for path in holds) == sorted(f"xor4/{pin}" for pin in DATA_PINS)
    for path in holds:
        print(path)
        assert path["check"] == "data check hold time"
        assert path["check_delay"] == pytest.approx(hold, abs=ROUNDED_NS)


def test_ideal_clock_transition_sets_the_slew(tmp_path):
    print("an ideal clock with set_clock_transition 0.113 over a slew of 0.05 ns at PC")
    text = clean_run(tmp_path, network_setup("dxor4_direct", PERIOD_NS, HIGH_NS, extra=[
        "set_clock_transition 0.113 [get_clocks clk]"]))
    widths = corner_widths(0.113)
    lines = width_lines(text)
    assert lines and all(line["slew"] == 0.113 for line in lines)
    assert all(line["width_ps"] == widths[line["library"]][line["phase"]] for line in lines)


def garble(text, old, new):
    """The text with the first match of old after PC's min_pulse_width replaced; the match must exist."""
    start = text.index("timing_type : min_pulse_width;")
    found = re.compile(old).search(text, start)
    assert found is not None, f"no {old} after the min_pulse_width of PC"
    return text[:found.start()] + found.expand(new) + text[found.end():]


GARBLES = {
    "truncated": (lambda text: text[:text.index("pin (Q)", text.index("timing_type : min_pulse_width;"))],
                  "the file ends inside a group"),
    "value_dropped": (lambda text: garble(text, r'values \( \\\n\s+"([-\d.]+), ', r'values ( \\\n "'),
                      "3 index points but 2 values"),
    "value_not_a_number": (lambda text: garble(text, r'values \( \\\n\s+"([-\d.]+)', r'values ( "\1x'),
                           "is not a number"),
    "no_min_pulse_width": (lambda text: text.replace("timing_type : min_pulse_width;", "timing_type : width;"),
                           "0 min_pulse_width timings, expected 1"),
    "unknown_time_unit": (lambda text: text.replace('time_unit : "1ns";', 'time_unit : "1fortnight";'),
                          'unknown time_unit "1fortnight"'),
    "comment_not_closed": (lambda text: text.replace("timing_type : min_pulse_width;",
                                                     "/* timing_type : min_pulse_width;"),
                           "a comment is not closed"),
}


@pytest.mark.parametrize("case", sorted(GARBLES))
def test_garbled_liberty_fails(tmp_path, case):
    change, message = GARBLES[case]
    original = CORNERS[1].read_text()
    garbled = tmp_path / f"garbled_{case}.lib"
    garbled.write_text(change(original))
    assert garbled.read_text() != original
    print(f"{case}: the slow Liberty garbled, expecting \"{message}\"")
    status, text = run_sta(tmp_path, network_setup("dxor4_direct", PERIOD_NS, HIGH_NS, [CORNERS[0], garbled]))
    assert status != 0 and f"ipvane_dxor4_nochange: Liberty {garbled}" in text and message in text
    assert "held for" not in text


@pytest.mark.parametrize("paths, message", [
    ([CORNERS[0], ROOT / "lib" / "missing.lib"], "missing.lib: cannot read"),
    ([], "no Liberty file given"),
    ([CORNERS[0], CORNERS[0]], "library ipvane_typ_1p20V_25C is given twice")])
def test_missing_liberty_fails(tmp_path, paths, message):
    print(f"Liberty paths {[str(path) for path in paths]}")
    status, text = run_sta(tmp_path, network_setup("dxor4_direct", PERIOD_NS, HIGH_NS, paths))
    assert status != 0 and message in text and "held for" not in text
