"""ipv_inv_8 drawing tests."""

import klayout.db as db
import pytest

from cells import inv, magic, stage
from ipvane import layers
from ipvane import template as row_template
from tests.drawn import draw_sized, labels, nmos_groups, point, region, ring_holes, rings, track_crossings
from tests.paths import TALL

TEMPLATE = row_template.load(TALL)


def draw(tmp_path, size, name="ipv_inv_8"):
    """Draw one inverter of the given size and read it back."""
    return draw_sized(inv, TEMPLATE, name, size, [size.nmos, size.pmos], tmp_path)


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inv")
    print(f"ipv_inv_8 drawn in {folder}")
    return draw(folder, inv.SIZES["ipv_inv_8"])


def test_width_in_sites(layout):
    box = region(layout, layers.PR_BOUNDARY).bbox()
    assert (box.left, box.bottom, box.top) == (0, 0, TEMPLATE.height)
    assert box.width() % TEMPLATE.site_width == 0
    print(f"ipv_inv_8 is {box.width() // TEMPLATE.site_width} sites wide")


def test_drive_of_the_kit_cell(layout):
    gates = region(layout, layers.ACTIV) & region(layout, layers.GATPOLY)
    nwell = region(layout, layers.NWELL)
    widths = {"nmos": 0, "pmos": 0}
    for gate in gates.each():
        box = gate.bbox()
        kind = "pmos" if (db.Region(box) - nwell).is_empty() else "nmos"
        assert box.width() == 130
        widths[kind] += box.height()
    assert widths == {"nmos": 5900, "pmos": 8940}


def test_nmos_lies_in_a_closed_ring(layout):
    holes = ring_holes(layout)
    assert len(holes) == 1, "one P+ ring with a hole"
    for group in nmos_groups(layout):
        assert (group - holes[0]).is_empty(), "every NMOS finger lies inside the ring"


def test_no_poly_crosses_the_ring(layout):
    assert (region(layout, layers.GATPOLY) & rings(layout)).is_empty()


def test_ring_is_tied_to_the_vss_rail(layout):
    ring_contacts = region(layout, layers.CONT) & rings(layout)
    rail = region(layout, layers.METAL1).interacting(point(labels(layout)["VSS"]))
    assert ring_contacts.count() > TEMPLATE.height // 1000
    assert (ring_contacts - rail).is_empty(), "every ring contact sits on VSS metal"


@pytest.mark.parametrize("net", ["A", "Y"])
def test_pin_holds_a_track_crossing_with_via_landing(layout, net):
    found = track_crossings(TEMPLATE, layout, net)
    print(f"{net} track crossings: {found}")
    assert found


# Finger widths at each limit and one 10 nm step past it. The NMOS poly bar
# must fit under the ring, and the PMOS drains must keep M1.b to the VDD rail.
FINGER_LIMITS = {
    "nmos_at_limit": (1.31, 1.49, None),
    "nmos_past_limit": (1.32, 1.49, "NMOS finger 1.32 um leaves no room for the poly bar"),
    "pmos_at_limit": (1.18, 1.54, None),
    "pmos_past_limit": (1.18, 1.55, "PMOS finger 1.55 um brings its drain Metal1 within M1.b"),
}


@pytest.mark.parametrize("case", list(FINGER_LIMITS))
def test_finger_limits(tmp_path, case):
    n_width, p_width, refusal = FINGER_LIMITS[case]
    print(f"{case}: NMOS fingers of {n_width} um, PMOS fingers of {p_width} um")
    size = stage.StageSize(n_fingers=5, n_width_um=n_width, p_fingers=6, p_width_um=p_width)
    if refusal is None:
        assert not region(draw(tmp_path, size), layers.ACTIV).is_empty()
    else:
        with pytest.raises(stage.StageError, match=refusal):
            draw(tmp_path, size)


def test_off_grid_finger_is_refused(tmp_path):
    with pytest.raises(magic.MagicError, match="not a multiple of 10 nm"):
        magic.generate([magic.Device("nmos", 1.185, 0.13, 5)], tmp_path)
