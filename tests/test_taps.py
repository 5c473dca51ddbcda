"""Tap distance tests."""

import json
import math
import os
import re
import subprocess

import klayout.db as db
import pytest

from block import taps
from ipvane import layers
from ipvane import template as row_template
from tests.paths import ROOT, TALL

TEMPLATE = row_template.load(TALL)
SITE, HEIGHT = TEMPLATE.site_width, TEMPLATE.height


def write_master(folder, name, sites, activ=(), psd_hole=None):
    """A flat master with the row's NWell and pSD bands and the given Activ shapes."""
    width = sites * SITE
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    # Row bands as the template draws them
    nwell = db.Box(-TEMPLATE.nwell_overhang, TEMPLATE.nwell_bottom, width + TEMPLATE.nwell_overhang, TEMPLATE.nwell_top)
    psd = db.Region()
    for bottom, top in TEMPLATE.psd_bands:
        psd.insert(db.Box(-TEMPLATE.psd_overhang, bottom, width + TEMPLATE.psd_overhang, top))
    if psd_hole is not None:
        psd -= db.Region(psd_hole)

    cell.shapes(layout.layer(*layers.PR_BOUNDARY)).insert(db.Box(0, 0, width, HEIGHT))
    cell.shapes(layout.layer(*layers.NWELL)).insert(nwell)
    cell.shapes(layout.layer(*layers.PSD)).insert(psd)
    for shape in activ:
        cell.shapes(layout.layer(*layers.ACTIV)).insert(shape)
    layout.write(str(folder / f"{name}.gds"))


def write_cell(folder, name, sites, p_activ):
    """A row cell with one P+Activ shape in NWell and a substrate tie."""
    write_master(folder, name, sites, [p_activ, db.Box(0, -150, sites * SITE, 150)])


@pytest.fixture
def folder(tmp_path):
    """A folder holding the tap: tie y 3.21 to 4.70 um, inset 0.27 um, in a hole of the pSD band."""
    write_master(tmp_path, "ipv_tap", 2, [db.Box(270, 3210, 690, 4700), db.Box(0, -150, 960, 150)],
                 psd_hole=db.Box(170, 3110, 790, 4800))
    write_cell(tmp_path, "small", 4, db.Box(480, 3300, 1440, 4600))
    return tmp_path


def row(folder, y, orientation, cells, x=0):
    """Components abutted from x; a cell is (instance, master, sites) or a number of fill sites."""
    components = []
    for cell in cells:
        if cell == 0:
            continue
        if isinstance(cell, int):
            if not (folder / f"fill_{cell}.gds").exists():
                write_master(folder, f"fill_{cell}", cell)
            cell = (f"fill_{x}_{y}", f"fill_{cell}", cell)
        instance, master, sites = cell
        components.append((instance, master, x, y, orientation))
        x += sites * SITE
    return components


def write_def(folder, components, units=1000):
    """A DEF with the components in multi-line entries among sections to skip."""
    scale = units // 1000
    entries = [f"    - {instance} {master}\n      + SOURCE DIST + PLACED ( {x * scale} {y * scale} ) {orientation} ;"
               for instance, master, x, y, orientation in components]
    text = "\n".join([
        "# Synthetic block written by tests/test_taps.py",
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        "DESIGN taps_case ;",
        "PROPERTYDEFINITIONS",
        "    COMPONENTPIN text STRING ;",
        "END PROPERTYDEFINITIONS",
        f"UNITS DISTANCE MICRONS {units} ;",
        "DIEAREA ( 0 0 ) ( 100000 100000 ) ;",
        "ROW ROW_0 IpvaneSite 0 0 N DO 100 BY 1 STEP 480 0 ;",
        "PINS 1 ;",
        "    - A + NET A + DIRECTION INPUT + USE SIGNAL",
        "      + PLACED ( 0 0 ) W ;",
        "END PINS",
        f"COMPONENTS {len(components)} ;",
        *entries,
        "END COMPONENTS",
        "SPECIALNETS 1 ;",
        "    - VDD ( * VDD ) + USE POWER",
        "      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 0 5040 ) ( 100000 * ) ;",
        "END SPECIALNETS",
        "NETS 1 ;",
        "    - COMPONENTS ( PIN A ) ;",
        "END NETS",
        "END DESIGN",
        "",
    ])
    path = folder / "block.def"
    path.write_text(text)
    return path


def measure(folder, components, units=1000):
    return taps.measure(TEMPLATE, write_def(folder, components, units), folder)


@pytest.mark.parametrize("extra, gap, distance, status", [
    (0, 0, "20.000", 0),
    (5, 0, "20.005", 1),
    (0, 1, "20.480", 1),
], ids=["at the limit", "one grid step past", "tap one site farther"])
def test_limit(folder, capsys, extra, gap, distance, status):
    # The tie's right edge is at 0.69 um and the P+Activ right edge at
    # 20.69 um, one grid step or one site farther in the failing cases
    write_cell(folder, "far", 42, db.Box(480, 3300, 19730 + extra, 4600))
    components = row(folder, 0, "N", [("u_tap", "ipv_tap", 2), gap, ("u_far", "far", 42)])
    path = write_def(folder, components)
    assert taps.main(["--template", str(TALL), "--def", str(path), "--gds", str(folder)]) == status
    verdict = "met" if status == 0 else "VIOLATED"
    out = capsys.readouterr().out
    assert f"largest distance {distance} um at u_far (far)" in out
    assert out.rstrip().endswith(f"limit 20.000 um: {verdict}")


def test_hand_calculation(folder):
    # With DEF units of 2000 per um, the cell stands at x = 0.96 um and its
    # P+Activ box spans (2.400, 2.900) to (6.690, 3.200) um. Its far corner
    # (6.690, 2.900) lies right of and below the tie's lower-right corner
    # (0.690, 3.210): dx = 6.000 um, dy = 0.310 um, and the distance is
    # sqrt(36.000000 + 0.096100) = sqrt(36.096100) = 6.008003 um.
    write_cell(folder, "corner", 13, db.Box(1440, 2900, 5730, 3200))
    result = measure(folder, row(folder, 0, "N", [("u_tap", "ipv_tap", 2), ("u_corner", "corner", 13)]), units=2000)
    assert abs(result.distance - 6008.003) < 1
    assert result.point == (6690, 2900)
    assert (result.instance, result.master, result.tie_instance) == ("u_corner", "corner", "u_tap")
    assert result.tie == (270, 3210, 690, 4700)
    assert result.met


@pytest.mark.parametrize("before, after, distance, tie", [
    (2, 14, 2670, ("u_left", (270, 3210, 690, 4700))),
    (15, 1, 2190, ("u_right", (10830, 3210, 11250, 4700))),
], ids=["left tie nearer", "right tie nearer"])
def test_nearest_tie(folder, before, after, distance, tie):
    # Taps at 0 and 10.56 um; the P+Activ box 0.96 um wide lies near one of them
    cells = [("u_left", "ipv_tap", 2), before, ("u_small", "small", 4), after, ("u_right", "ipv_tap", 2)]
    result = measure(folder, row(folder, 0, "N", cells))
    assert result.distance == pytest.approx(distance, abs=1e-6)
    assert (result.tie_instance, result.tie) == tie


@pytest.mark.parametrize("order", [1, -1], ids=["worst last", "worst first"])
def test_greatest_distance(folder, order):
    # u_near's far edge is 2.67 um from the tie, u_far's 5.55 um
    cells = [("u_tap", "ipv_tap", 2), 2, ("u_near", "small", 4), 2, ("u_far", "small", 4)]
    result = measure(folder, row(folder, 0, "N", cells)[::order])
    assert (result.instance, result.polygons) == ("u_far", 2)
    assert result.distance == pytest.approx(5550, abs=1e-6)


@pytest.mark.parametrize("orientation, y, point", [
    ("N", 0, (3360, 3170)),
    ("FN", 0, (6240, 3170)),
    ("FS", HEIGHT, (3360, 6910)),
    ("S", HEIGHT, (6240, 6910)),
])
def test_orientation(folder, orientation, y, point):
    # The P+Activ box sits near the cell's left edge: FN and S move it to the
    # right end, FS and S turn the row over so that it shares the VDD NWell
    write_cell(folder, "lopsided", 10, db.Box(480, 3170, 1440, 4660))
    components = row(folder, 0, "N", [("u_tap", "ipv_tap", 2), 2])
    components += row(folder, y, orientation, [("u_cell", "lopsided", 10)], x=1920)
    result = measure(folder, components)
    assert result.point == point
    dy = 3210 - point[1] if point[1] < 3210 else point[1] - 4700
    assert result.distance == pytest.approx(math.hypot(point[0] - 690, dy), abs=1e-6)
    assert result.instance == "u_cell"


@pytest.mark.parametrize("shift, status, message", [
    (-10, 0, "largest distance 19.995 um at u_mid (small)"),
    (0, 2, "across the limit of 20000 nm"),
    (10, 1, "largest distance 20.005 um at u_mid (small)"),
], ids=["5 nm inside", "at the limit", "5 nm past"])
def test_ridge_between_two_taps(folder, capsys, shift, status, message):
    # The ties' facing edges stand 40 um apart, plus the shift, so every
    # point of the line midway has the same distance to both. A distance
    # exactly at the limit along a line can't be settled by the search.
    cells = [("u_left", "ipv_tap", 2), 40, ("u_mid", "small", 4), 38]
    components = row(folder, 0, "N", cells) + [("u_right", "ipv_tap", 40420 + shift, 0, "N")]
    path = write_def(folder, components)
    assert taps.main(["--template", str(TALL), "--def", str(path), "--gds", str(folder)]) == status
    assert message in capsys.readouterr()[1 if status == 2 else 0]


def pair_and_next_row(folder, own_tap):
    """A cell in a flipped row with its tap far left, and a tap of the next row pair just above it."""
    first = [("u_tap0", "ipv_tap", 2) if own_tap else 2, 18]
    components = row(folder, 0, "N", first)
    components += row(folder, HEIGHT, "FS", [("u_cell", "small", 4)], x=9600)
    components += row(folder, 2 * HEIGHT, "N", [("u_tap2", "ipv_tap", 2)], x=9600)
    return measure(folder, components)


def test_tie_in_another_nwell_does_not_count(folder):
    # The far corner (11.04, 6.78) um is 6.51 um below u_tap2's tie, but
    # u_tap2 stands in the NWell of the next row pair
    result = pair_and_next_row(folder, own_tap=True)
    assert result.tie_instance == "u_tap0"
    assert result.distance == pytest.approx(math.hypot(11040 - 690, 6780 - 4700), abs=1e-6)


def test_no_tie_in_the_nwell_fails(folder):
    result = pair_and_next_row(folder, own_tap=False)
    assert (result.distance, result.tie, result.met) == (math.inf, None, False)
    assert result.line().startswith("taps: no tie in the NWell of u_cell (small)")
    assert result.record()["no_tie"]


@pytest.mark.parametrize("old, new, message", [
    (None, None, r"block\.def: can't read"),
    ("( 960 0 ) N ;", "( 960 0 N ;", r"line 19: unparsed COMPONENTS entry '- u_cell small"),
    ("COMPONENTS 2 ;", "COMPONENTS 3 ;", r"COMPONENTS declares 3 but lists 2"),
    ("END DESIGN\n", "", r"no END DESIGN"),
    (" small\n", " nosuch\n", r"nosuch\.gds: no GDS for master nosuch"),
    ("PLACED ( 960 0 ) N", "UNPLACED", r"component u_cell \(small\) is UNPLACED"),
    ("( 960 0 ) N ;", "( 960 0 ) W ;", r"u_cell \(small\) has orientation W"),
    (" small\n", " ipv_tap\n", r"no P\+Activ in NWell"),
    (" small\n", " slanted\n", r"P\+Activ at \(1\.440, 3\.300\) um is not Manhattan"),
], ids=["missing", "unparsed entry", "count", "cut short", "no GDS", "unplaced", "rotated", "no P+Activ",
        "not Manhattan"])
def test_cannot_run(folder, capsys, old, new, message):
    write_master(folder, "slanted", 4, [db.Polygon([db.Point(480, 3300), db.Point(1440, 3300), db.Point(1440, 4600)])])
    path = write_def(folder, row(folder, 0, "N", [("u_tap", "ipv_tap", 2), ("u_cell", "small", 4)]))
    if old is None:
        path.unlink()
    else:
        text = path.read_text()
        assert text.count(old) == 1
        path.write_text(text.replace(old, new))
    assert taps.main(["--template", str(TALL), "--def", str(path), "--gds", str(folder)]) == 2
    error = capsys.readouterr().err
    assert re.search(message, error), error
    assert error.rstrip().endswith("not measured")


def test_bad_template(folder, tmp_path, capsys):
    template = tmp_path / "no_tap.toml"
    template.write_text(TALL.read_text().replace("distance_um = 20.0\n", ""))
    path = write_def(folder, row(folder, 0, "N", [("u_tap", "ipv_tap", 2), ("u_cell", "small", 4)]))
    assert taps.main(["--template", str(template), "--def", str(path), "--gds", str(folder)]) == 2
    assert "missing key 'tap.distance_um'" in capsys.readouterr().err


@pytest.mark.parametrize("gap, status, distance, x, verdict", [
    (0, 0, "20.000", "20.690", "met"),
    (1, 1, "20.480", "21.170", "VIOLATED"),
])
def test_command_line(folder, gap, status, distance, x, verdict):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set: point it at a Python with the klayout module")
    write_cell(folder, "far", 42, db.Box(480, 3300, 19730, 4600))
    path = write_def(folder, row(folder, 0, "N", [("u_tap", "ipv_tap", 2), gap, ("u_far", "far", 42)]))
    record = folder / "taps.json"
    done = subprocess.run([python, "-m", "block.taps", "--template", str(TALL), "--def", str(path),
                           "--gds", str(folder), "--json", str(record)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(done.stdout, done.stderr)
    assert done.returncode == status
    lines = done.stdout.splitlines()
    assert [line.split()[1] for line in lines[:3]] == ["reading", f"{2 + (gap > 0)}", "read"]
    assert lines[3].startswith("taps: measured 1 P+Activ polygons against 1 ties in 1 NWells")
    assert re.fullmatch(rf"taps: largest distance {distance} um at u_far \(far\) point \({re.escape(x)}, \d+\.\d{{3}}\) "
                        rf"to the tie \(0\.270, 3\.210; 0\.690, 4\.700\) of u_tap, limit 20\.000 um: {verdict}",
                        lines[4]), lines[4]
    result = json.loads(record.read_text())
    assert (result["verdict"], result["instance"], result["tie_box_um"]) == (verdict, "u_far", [0.27, 3.21, 0.69, 4.7])
    assert (result["limit_um"], result["largest_distance_um"]) == (20.0, float(distance))
    assert (result["components"], result["p_activ_polygons"], result["ties"]) == (2 + (gap > 0), 1, 1)
