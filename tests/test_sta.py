"""OpenSTA on the committed Liberty."""

import re
import shutil
import subprocess

import pytest

from tests.paths import ROOT, pdk_root

LIBERTY = ROOT / "lib" / "ipvane_typ_1p20V_25C.lib"
CONSTRAINTS = ROOT / "lib" / "ipvane_constraints.tcl"
NETLIST = ROOT / "tests" / "cases" / "sta" / "dbuf_pair.v"
LAUNCH = ROOT / "tests" / "cases" / "sta" / "dxor4_launch.v"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
LATE_NS = 0.2

# A high phase other than half the period, so that the hold shows where it was read from
PERIOD_NS = 4.0
HIGH_NS = 1.5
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


def launch_setup(period, high, constrain=True):
    """The launch netlist on the kit's flops, its clock on PC, and the constraints of ipv_dxor4_1."""
    lines = [f"read_liberty {pdk_root() / KIT_LIBERTY}",
             f"read_liberty {LIBERTY}",
             f"read_verilog {LAUNCH}",
             "link_design dxor4_launch",
             f"create_clock -name clk -period {period} -waveform {{0 {high}}} [get_ports clk]",
             "set_input_delay 0 -clock clk [get_ports {a b c d}]",
             "set_input_transition 0.05 [all_inputs]",
             "set_load 0.01 [all_outputs]",
             f"source {CONSTRAINTS}"]
    if constrain:
        lines.append("ipvane_dxor4_nochange clk")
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


def checked(tmp_path, instance, delay, period=PERIOD_NS, high=HIGH_NS):
    found = checks(clean_run(tmp_path, launch_setup(period, high) + reports(instance, delay)))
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
    found = checked(tmp_path, "rise_xor", "max", period, round(period / 2, 4))
    for path in found:
        print(path)
    assert all(path["check"] == "library setup time" for path in found)
    assert all(path["met"] for path in found) == met


def test_unknown_clock_fails(tmp_path):
    print("ipvane_dxor4_nochange on a clock that does not exist")
    lines = launch_setup(PERIOD_NS, HIGH_NS, constrain=False) + ["ipvane_dxor4_nochange no_such_clock"]
    status, text = run_sta(tmp_path, lines)
    assert status != 0 and "ipvane_dxor4_nochange: no clock no_such_clock" in text


def test_clock_that_does_not_reach_pc_fails(tmp_path):
    print("ipvane_dxor4_nochange on a virtual clock, which reaches no PC")
    lines = launch_setup(PERIOD_NS, HIGH_NS, constrain=False) + ["create_clock -name virtual -period 4",
                                                                 "ipvane_dxor4_nochange virtual"]
    status, text = run_sta(tmp_path, lines)
    assert status != 0 and re.search(r"ipvane_dxor4_nochange: (rise|fall)_xor/PC is not clocked by virtual", text)


def test_block_without_the_cell_fails(tmp_path):
    print("ipvane_dxor4_nochange on a block without ipv_dxor4_1")
    status, text = run_sta(tmp_path, [f"read_liberty {LIBERTY}", f"read_verilog {NETLIST}",
                                      "link_design dbuf_pair", "create_clock -name clk -period 10",
                                      f"source {CONSTRAINTS}", "ipvane_dxor4_nochange clk"])
    assert status != 0 and "ipvane_dxor4_nochange: no instance of ipv_dxor4_1" in text


def test_block_linked_without_the_liberty_fails(tmp_path):
    print("ipvane_dxor4_nochange on a block linked without the Ipvane Liberty")
    lines = [line for line in launch_setup(PERIOD_NS, HIGH_NS) if line != f"read_liberty {LIBERTY}"]
    status, text = run_sta(tmp_path, lines)
    assert status != 0 and re.search(r"ipvane_dxor4_nochange: (rise|fall)_xor has no Liberty cell", text)
