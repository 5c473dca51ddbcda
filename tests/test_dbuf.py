"""ipv_dbuf_2 drawing tests."""

import dataclasses

import klayout.db as db
import pytest

from cells import dbuf, magic, rules
from ipvane import layers
from ipvane import template as row_template
from tests.drawn import check_row_margins, draw_sized, labels, region, track_crossings
from tests.paths import TALL

TEMPLATE = row_template.load(TALL)
NAME = "ipv_dbuf_2"
FAR = 10 * TEMPLATE.height


def draw(tmp_path, size):
    """Draw the buffer with the given devices and read it back."""
    return draw_sized(dbuf, TEMPLATE, NAME, size, size.devices(), tmp_path)


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dbuf")
    print(f"{NAME} drawn in {folder}")
    return draw(folder, dbuf.SIZES[NAME])


def width(layout):
    return region(layout, layers.PR_BOUNDARY).bbox().width()


def halves(layout, spec):
    """The left half and the right half mirrored onto it."""
    centre = width(layout) // 2
    shapes = region(layout, spec)
    left = shapes & db.Region(db.Box(-FAR, -FAR, centre, FAR))
    right = shapes & db.Region(db.Box(centre, -FAR, FAR, FAR))
    return left, right.transformed(db.Trans(db.Trans.M90, 2 * centre, 0))


def test_width_in_sites(layout):
    box = region(layout, layers.PR_BOUNDARY).bbox()
    assert (box.left, box.bottom, box.top) == (0, 0, TEMPLATE.height)
    assert box.width() % TEMPLATE.site_width == 0
    print(f"{NAME} is {box.width() // TEMPLATE.site_width} sites, {box.width() / 1000:.2f} um wide")


@pytest.mark.parametrize("spec", [layers.ACTIV, layers.GATPOLY, layers.METAL1], ids=["Activ", "GatPoly", "Metal1"])
def test_halves_mirror_each_other(layout, spec):
    left, mirrored = halves(layout, spec)
    assert not left.is_empty()
    assert (left ^ mirrored).is_empty()


def test_only_cross_coupling_contacts_break_the_mirror(layout):
    left, mirrored = halves(layout, layers.CONT)
    print(f"contacts on the left only: {[str(p.bbox()) for p in (left - mirrored).each()]}")
    print(f"contacts on the right only, mirrored: {[str(p.bbox()) for p in (mirrored - left).each()]}")
    assert (left - mirrored).count() == 2
    assert (mirrored - left).count() == 2


def test_cross_coupling_crosses_the_centre_once_on_poly_and_once_on_metal1(layout):
    centre = width(layout) // 2
    line = db.Region(db.Box(centre - 1, 0, centre + 1, TEMPLATE.height))
    rails = db.Region(db.Box(-FAR, TEMPLATE.vss_y - 1, FAR, TEMPLATE.vss_y + 1))
    rails += db.Region(db.Box(-FAR, TEMPLATE.vdd_y - 1, FAR, TEMPLATE.vdd_y + 1))
    poly = region(layout, layers.GATPOLY).interacting(line)
    metal = region(layout, layers.METAL1).interacting(line).not_interacting(rails)
    assert (poly.count(), metal.count()) == (1, 1)


@pytest.mark.parametrize("net", ["A", "AB", "Q", "QB"])
def test_pin_holds_a_track_crossing_with_via_landing(layout, net):
    found = track_crossings(TEMPLATE, layout, net)
    print(f"{net} track crossings: {found}")
    assert found


def test_device_widths(layout):
    gates = region(layout, layers.ACTIV) & region(layout, layers.GATPOLY)
    nwell = region(layout, layers.NWELL)
    fingers = {"nmos": [], "pmos": []}
    for gate in gates.each():
        box = gate.bbox()
        kind = "pmos" if (db.Region(box) - nwell).is_empty() else "nmos"
        assert box.width() == 130
        fingers[kind].append(box.height())
    # MN1, MN2, MNQ, MNQB: two fingers each; MP1, MP2: one; MPQ, MPQB: two
    assert sorted(fingers["nmos"]) == [740] * 8
    assert sorted(fingers["pmos"]) == [740] * 2 + [1120] * 4


def test_keeps_to_the_template(layout):
    check_row_margins(TEMPLATE, layout)


def test_every_port_is_labelled(layout):
    assert sorted(labels(layout)) == ["A", "AB", "Q", "QB", "VDD", "VSS"]


# PMOS finger widths at the limit and one 10 nm step past it. The drains
# must keep M1.b to the VDD rail.
PMOS_LIMITS = {
    "output_at_limit": ("out_p", 1.37, 2, None),
    "output_past_limit": ("out_p", 1.38, 2, "output PMOS finger 1.38 um brings its drain Metal1 within M1.b"),
    "load_at_limit": ("load", 1.37, 1, None),
    "load_past_limit": ("load", 1.38, 1, "load PMOS finger 1.38 um brings its drain Metal1 within M1.b"),
}


@pytest.mark.parametrize("case", list(PMOS_LIMITS))
def test_pmos_finger_limits(tmp_path, case):
    role, finger, count, refusal = PMOS_LIMITS[case]
    print(f"{case}: {role} with fingers of {finger} um")
    size = dataclasses.replace(dbuf.SIZES[NAME], **{role: magic.Device("pmos", finger, 0.13, count)})
    if refusal is None:
        assert not region(draw(tmp_path, size), layers.ACTIV).is_empty()
    else:
        with pytest.raises(dbuf.DbufError, match=refusal):
            draw(tmp_path, size)


def test_input_landing_keeps_its_space_to_the_side_island(layout):
    metal = region(layout, layers.METAL1)
    assert metal.space_check(rules.METAL1_SPACE).is_empty()
