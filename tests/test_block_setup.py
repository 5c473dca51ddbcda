"""Block set-up tests."""

import dataclasses
import os
import re
import subprocess

import pytest

from block import rows
from cells import manifest
from ipvane import template as row_template
from ipvane.template import TemplateError
from tests.paths import ROOT, TALL

TEMPLATE = row_template.load(TALL)
CONFIG = ROOT / "block" / "config.mk"
NETLIST = ROOT / "block" / "ipvane_block.v"


def flow_make(*goals):
    """make in block/, which needs FLOW_HOME."""
    if not os.environ.get("FLOW_HOME"):
        pytest.fail("FLOW_HOME is not set: point it at the flow folder of OpenROAD-flow-scripts")
    done = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT / "block"), *goals],
                          capture_output=True, text=True, timeout=120)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    return done.stdout


def config_value(name):
    match = re.search(rf"^export {name} = (.+)$", CONFIG.read_text(), re.M)
    assert match, f"config.mk sets no {name}"
    return [float(word) for word in match.group(1).split()]


def test_make_prints_the_place_site():
    assert "PLACE_SITE: IpvaneSite" in flow_make("print-PLACE_SITE").splitlines()


def test_flow_folders_are_under_build_block():
    out = flow_make("print-RESULTS_DIR", "print-LOG_DIR")
    assert f"RESULTS_DIR: {ROOT / 'build' / 'block'}" in out.splitlines()
    assert f"LOG_DIR: {ROOT / 'build' / 'block' / 'logs'}" in out.splitlines()


def test_flow_reads_every_built_cell():
    line = next(line for line in flow_make("print-IPVANE_CELLS").splitlines() if line.startswith("IPVANE_CELLS:"))
    assert sorted(line.split()[1:]) == sorted(entry.name for entry in manifest.built())


def test_tap_argument_keeps_twice_it_within_reach():
    # 20 um less the 0.27 um inset is 19.73 um; half is 9.865 um, or 20 whole sites of 0.48 um.
    argument = rows.tap_argument(TEMPLATE)
    print(f"tapcell distance {argument} nm")
    assert argument == 9600
    assert 2 * argument <= TEMPLATE.tap_distance - TEMPLATE.nwell_tie_inset
    assert 2 * (argument + TEMPLATE.site_width) > TEMPLATE.tap_distance - TEMPLATE.nwell_tie_inset


def test_tap_argument_refuses_a_reach_under_two_sites():
    short = dataclasses.replace(TEMPLATE, tap_distance=TEMPLATE.nwell_tie_inset + TEMPLATE.site_width)
    with pytest.raises(TemplateError):
        rows.tap_argument(short)


def test_rows_file_holds_the_template_pitches(tmp_path):
    out = tmp_path / "rows.tcl"
    assert rows.main(["--template", str(TALL), "--out", str(out)]) == 0
    text = out.read_text()
    print(text)
    assert "set ipvane_tap_argument 9.600" in text
    assert "set ipvane_metal1_y_pitch 0.420" in text
    assert "set ipvane_metal2_x_offset 0.240" in text
    assert "set ipvane_metal2_x_pitch 0.480" in text


def test_rows_refuses_a_garbled_template(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("height_um = [\n")
    assert rows.main(["--template", str(garbled), "--out", str(tmp_path / "rows.tcl")]) == 2
    assert not (tmp_path / "rows.tcl").exists()


def test_core_lies_on_the_site_and_track_grid():
    # Track offsets count from the die origin, so the core corner sits on the grid.
    left, bottom, right, top = (round(value * 1000) for value in config_value("CORE_AREA"))
    print(f"core {left} {bottom} {right} {top} nm")
    assert left % TEMPLATE.site_width == 0
    assert bottom % TEMPLATE.height == 0
    assert (right - left) % TEMPLATE.site_width == 0
    assert (top - bottom) % TEMPLATE.height == 0


def test_core_holds_the_power_straps():
    left, bottom, right, top = config_value("CORE_AREA")
    assert right - left >= 54 and top - bottom >= 54


def test_netlist_holds_every_row_cell():
    text = NETLIST.read_text()
    used = set(re.findall(r"^\s*(ipv_\w+)\s+u_\w+", text, re.M))
    row_cells = {entry.name for entry in manifest.built() if entry.cell_class in ("static", "cvsl")}
    print(f"netlist cells {sorted(used)}")
    assert row_cells <= used


def test_netlist_names_differ_beyond_case():
    # SPICE reads D0 and d0 as one net, so LVS would join them.
    code = re.sub(r"//.*", "", NETLIST.read_text())
    words = set(re.findall(r"\b[A-Za-z_]\w*\b", code))
    folded = {}
    for word in sorted(words):
        folded.setdefault(word.lower(), set()).add(word)
    clashes = [names for names in folded.values() if len(names) > 1]
    print(f"{len(words)} names, clashes {clashes}")
    assert not clashes


def test_netlist_holds_no_constant():
    text = NETLIST.read_text()
    assert not re.search(r"\d+'[bhd]", text)
