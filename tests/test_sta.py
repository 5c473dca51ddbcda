"""OpenSTA on the committed Liberty."""

import re
import shutil
import subprocess

import pytest

from tests.paths import ROOT

LIBERTY = ROOT / "lib" / "ipvane_typ_1p20V_25C.lib"
NETLIST = ROOT / "tests" / "cases" / "sta" / "dbuf_pair.v"
LATE_NS = 0.2


def worst_path(tmp_path, late, edge):
    """Startpoint of the worst path to an edge of q, with one input rail arriving late."""
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    delays = {"a": LATE_NS if late == "a" else 0.0, "ab": LATE_NS if late == "ab" else 0.0}
    script = tmp_path / "late.tcl"
    script.write_text("\n".join([
        f"read_liberty {LIBERTY}",
        f"read_verilog {NETLIST}",
        "link_design dbuf_pair",
        "create_clock -name clk -period 10",
        *(f"set_input_delay {delay} -clock clk [get_ports {port}]" for port, delay in delays.items()),
        "set_input_transition 0.05 [all_inputs]",
        "set_load 0.01 [all_outputs]",
        "set_output_delay 0 -clock clk [all_outputs]",
        f"report_checks -{edge}_to [get_ports q] -format full",
        "exit"]) + "\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                          text=True, timeout=60)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "Warning" not in done.stdout + done.stderr and "Error" not in done.stdout + done.stderr
    found = re.search(r"^Startpoint: (\w+) ", done.stdout, re.M)
    assert found is not None, "no path reported"
    return found.group(1)


@pytest.mark.parametrize("late", ["ab", "a"])
@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_output_edge_follows_the_late_rail(tmp_path, late, edge):
    print(f"{late} arrives {LATE_NS} ns late; worst {edge} of q")
    assert worst_path(tmp_path, late, edge) == late
