"""ipv_dxor4_1 drawing tests."""

import dataclasses

import klayout.db as db
import pytest

from cells import dxor4, magic, rules
from ipvane import layers
from ipvane import template as row_template
from tests.drawn import check_row_margins, draw_sized, labels, point, region, track_crossings
from tests.paths import TALL

TEMPLATE = row_template.load(TALL)
NAME = "ipv_dxor4_1"
SIGNALS = ["A", "AB", "B", "BB", "C", "CB", "D", "DB", "PC", "Q", "QB"]

# Gates of each row of the size table: MNQ and MNQB share out_n, MPQ and MPQB
# out_p, MT1 and MT2 keeper; the precharge row is MPC1 and MPC2 in one device.
GATES = {"level_a": 4, "level_b": 4, "level_c": 4, "level_d": 2, "footer": 2, "out_n": 2, "out_p": 2,
         "precharge": 2, "keeper": 2}
TREE = ("level_a", "level_b", "level_c", "level_d")


def draw(tmp_path, size):
    """Draw the cell with the given devices and read it back."""
    return draw_sized(dxor4, TEMPLATE, NAME, size, size.devices(), tmp_path)


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dxor4")
    print(f"{NAME} drawn in {folder}")
    return draw(folder, dxor4.SIZES[NAME])


def width(layout):
    return region(layout, layers.PR_BOUNDARY).bbox().width()


def test_width_in_sites(layout):
    box = region(layout, layers.PR_BOUNDARY).bbox()
    assert (box.left, box.bottom, box.top) == (0, 0, TEMPLATE.height)
    assert box.width() % TEMPLATE.site_width == 0
    print(f"{NAME} is {box.width() // TEMPLATE.site_width} sites, {box.width() / 1000:.2f} um wide")


def test_every_port_is_labelled(layout):
    assert sorted(labels(layout)) == sorted(SIGNALS + ["VDD", "VSS"])


@pytest.mark.parametrize("net", SIGNALS)
def test_pin_holds_a_track_crossing_with_via_landing(layout, net):
    found = track_crossings(TEMPLATE, layout, net)
    print(f"{net} track crossings: {found}")
    assert found


def test_keeps_to_the_template(layout):
    check_row_margins(TEMPLATE, layout)


def test_device_widths_and_counts_follow_the_size_table(layout):
    size = dxor4.SIZES[NAME]
    expected = {"nmos": [], "pmos": []}
    for role, count in GATES.items():
        device = getattr(size, role)
        expected[device.kind] += [round(device.w_um * 1000)] * count
    gates = region(layout, layers.ACTIV) & region(layout, layers.GATPOLY)
    nwell = region(layout, layers.NWELL)
    fingers = {"nmos": [], "pmos": []}
    for gate in gates.each():
        box = gate.bbox()
        kind = "pmos" if (db.Region(box) - nwell).is_empty() else "nmos"
        assert box.width() == round(size.level_a.l_um * 1000)
        fingers[kind].append(box.height())
    print(f"NMOS fingers {sorted(fingers['nmos'])}, PMOS fingers {sorted(fingers['pmos'])}")
    assert sorted(fingers["nmos"]) == sorted(expected["nmos"])
    assert sorted(fingers["pmos"]) == sorted(expected["pmos"])


def test_metal1_keeps_its_space(layout):
    assert region(layout, layers.METAL1).space_check(rules.METAL1_SPACE).is_empty()


# A wire on the next pin track runs within one track pitch of PC. Wires that
# cross PC's band from above or below are shorter than this.
LONGEST_BESIDE_PC = 1000


def test_no_metal1_runs_beside_pc(layout):
    metal = region(layout, layers.METAL1)
    pc = metal.interacting(point(labels(layout)["PC"]))
    band = pc.sized(0, TEMPLATE.y_track_pitch, 2) - pc
    runs = sorted(polygon.bbox().width() for polygon in (band & (metal - pc)).each())
    print(f"Metal1 within {TEMPLATE.y_track_pitch} nm above or below PC: {runs} nm long")
    assert all(run <= LONGEST_BESIDE_PC for run in runs)


def widen(roles, finger):
    size = dxor4.SIZES[NAME]
    return dataclasses.replace(size, **{role: dataclasses.replace(getattr(size, role), w_um=finger) for role in roles})


# Finger widths at each limit that the generator enforces and one 10 nm step
# past it. The PMOS drains must keep M1.b to the VDD rail; the output NMOS and
# the footer must keep Cnt.e to the gate contacts over them; wider tree
# fingers raise the wires under the output PMOS.
LIMITS = {
    "output_pmos": (("out_p",), 1.54, "output PMOS finger 1.55 um brings its drain Metal1 within M1.b"),
    "keeper": (("keeper",), 1.54, "keeper PMOS finger 1.55 um brings its drain Metal1 within M1.b"),
    "precharge": (("precharge",), 1.54, "precharge PMOS finger 1.55 um brings its drain Metal1 within M1.b"),
    "output_nmos": (("out_n",), 1.68, "output NMOS finger 1.69 um leaves no room for the gate contacts"),
    "footer": (("footer",), 1.68, "footer finger 1.69 um leaves no room for the gate contacts"),
    "tree": (TREE, 1.54, "tree fingers of 1.55, 1.55, 1.55, 1.55 um raise the wires under the output PMOS"),
}


@pytest.mark.parametrize("case", list(LIMITS))
def test_finger_limits(tmp_path, case):
    roles, limit, refusal = LIMITS[case]
    print(f"{case}: {', '.join(roles)} at {limit} um")
    assert not region(draw(tmp_path / "at", widen(roles, limit)), layers.ACTIV).is_empty()
    past = round(limit + 0.01, 2)
    print(f"{case}: {', '.join(roles)} at {past} um")
    with pytest.raises(dxor4.Dxor4Error, match=refusal):
        draw(tmp_path / "past", widen(roles, past))


def test_wrong_finger_count_is_refused(tmp_path):
    size = dataclasses.replace(dxor4.SIZES[NAME], level_a=magic.Device("nmos", 0.74, 0.13, 2))
    with pytest.raises(dxor4.Dxor4Error, match="level_a must be nmos with 4 fingers"):
        draw(tmp_path, size)
