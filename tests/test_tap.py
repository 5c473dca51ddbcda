"""ipv_tap drawing tests."""

import dataclasses

import klayout.db as db
import pytest

from cells import rules, tap
from ipvane import layers
from ipvane import template as row_template
from tests.drawn import labels, point
from tests.paths import TALL

TEMPLATE = row_template.load(TALL)


def draw(folder, template=TEMPLATE):
    path = tap.draw(template, {}).write(folder)
    print(f"ipv_tap drawn to {path}")
    result = db.Layout()
    result.read(str(path))
    return result


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("tap"))


def region(layout, spec):
    index = layout.find_layer(*spec)
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def boxes(layout, spec):
    return sorted((p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)
                  for p in region(layout, spec).each())


def test_two_sites_wide(layout):
    assert boxes(layout, layers.PR_BOUNDARY) == [(0, 0, 2 * TEMPLATE.site_width, TEMPLATE.height)]


def test_ties_at_the_template_heights(layout):
    width, inset = 2 * TEMPLATE.site_width, TEMPLATE.nwell_tie_inset
    substrate, nwell = TEMPLATE.substrate_tie, TEMPLATE.nwell_tie
    assert boxes(layout, layers.ACTIV) == [(0, substrate[0], width, substrate[1]),
                                           (inset, nwell[0], width - inset, nwell[1])]


def test_substrate_tie_has_a_contact_at_each_site_centre(layout):
    substrate = TEMPLATE.substrate_tie
    contacts = region(layout, layers.CONT) & db.Region(db.Box(0, substrate[0], 2 * TEMPLATE.site_width, substrate[1]))
    centres = sorted((p.bbox().center().x, p.bbox().center().y) for p in contacts.each())
    y = sum(substrate) // 2
    assert centres == [(TEMPLATE.x_track_offset, y), (TEMPLATE.x_track_offset + TEMPLATE.x_track_pitch, y)]


def test_nwell_tie_is_n_type_inside_nwell(layout):
    nwell_tie = region(layout, layers.ACTIV) & region(layout, layers.NWELL)
    assert not nwell_tie.is_empty()
    assert (nwell_tie & region(layout, layers.PSD)).is_empty()
    substrate_tie = region(layout, layers.ACTIV) - region(layout, layers.NWELL)
    assert (substrate_tie - region(layout, layers.PSD)).is_empty()


def test_psd_hole_keeps_its_spaces(layout):
    tie = region(layout, layers.ACTIV) & region(layout, layers.NWELL)
    psd = region(layout, layers.PSD)
    assert psd.separation_check(tie, rules.PSD_SPACE_NWELL_TIE).is_empty(), "pSD.d1"
    assert psd.width_check(rules.PSD_WIDTH).is_empty(), "pSD.a"
    contacts = region(layout, layers.CONT) & tie
    assert contacts.count() == 4
    assert psd.separation_check(contacts, 90).is_empty(), "Cnt.g1"


def test_nwell_tie_is_strapped_to_vdd(layout):
    tie = region(layout, layers.ACTIV) & region(layout, layers.NWELL)
    contacts = region(layout, layers.CONT) & tie
    vdd = region(layout, layers.METAL1).interacting(point(labels(layout)["VDD"]))
    assert (contacts - vdd).is_empty(), "every tie contact lies under VDD metal"


def test_bands_reach_past_side_edges(layout):
    width = 2 * TEMPLATE.site_width
    grow = TEMPLATE.nwell_overhang
    assert boxes(layout, layers.NWELL) == [(-grow, TEMPLATE.nwell_bottom, width + grow, TEMPLATE.nwell_top)]
    psd = region(layout, layers.PSD)
    for x in (-TEMPLATE.psd_overhang, width + TEMPLATE.psd_overhang - 1):
        edge = psd & db.Region(db.Box(x, -TEMPLATE.height, x + 1, 2 * TEMPLATE.height))
        assert sorted((p.bbox().bottom, p.bbox().top) for p in edge.each()) == list(TEMPLATE.psd_bands)


def test_rails_are_labelled_pins(layout):
    half, width = TEMPLATE.rail_width // 2, 2 * TEMPLATE.site_width
    rails = [(0, TEMPLATE.vss_y - half, width, TEMPLATE.vss_y + half),
             (0, TEMPLATE.vdd_y - half, width, TEMPLATE.vdd_y + half)]
    assert boxes(layout, layers.METAL1_PIN) == rails
    assert sorted(labels(layout)) == ["VDD", "VSS"]


# Tie positions at each pSD limit and one grid step past it
TIE_LIMITS = {
    "inset_at_limit": ({"nwell_tie_inset": 270}, None),
    "inset_past_limit": ({"nwell_tie_inset": 265}, "under pSD.a"),
    "bottom_at_limit": ({"nwell_tie": (3210, 4700)}, None),
    "bottom_past_limit": ({"nwell_tie": (3205, 4700)}, "narrower than pSD.a"),
    "top_past_limit": ({"nwell_tie": (3210, 4705)}, "narrower than pSD.a"),
    "outside_band": ({"nwell_tie": (2500, 4700)}, "no pSD band"),
}


@pytest.mark.parametrize("case", list(TIE_LIMITS))
def test_tie_limits(tmp_path, case):
    change, refusal = TIE_LIMITS[case]
    print(f"{case}: {change}")
    template = dataclasses.replace(TEMPLATE, **change)
    if refusal is None:
        assert not region(draw(tmp_path, template), layers.ACTIV).is_empty()
    else:
        with pytest.raises(tap.TapError, match=refusal):
            draw(tmp_path, template)


def test_nwell_enclosure_of_the_tie_is_checked(tmp_path):
    template = dataclasses.replace(TEMPLATE, nwell_bottom=3210 - rules.NWELL_ENCLOSURE_TIE + 5)
    with pytest.raises(tap.TapError, match="NW.e"):
        draw(tmp_path, template)
