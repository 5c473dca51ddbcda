"""ipv_tap drawing tests."""

import klayout.db as db
import pytest

from cells import tap
from ipvane import layers
from ipvane import template as row_template
from tests.paths import TALL

TEMPLATE = row_template.load(TALL)


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    path = tap.draw(TEMPLATE, {}).write(tmp_path_factory.mktemp("tap"))
    print(f"ipv_tap drawn to {path}")
    result = db.Layout()
    result.read(str(path))
    return result


def region(layout, spec):
    index = layout.find_layer(*spec)
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def boxes(layout, spec):
    return sorted((p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)
                  for p in region(layout, spec).each())


def test_one_site_wide(layout):
    assert boxes(layout, layers.PR_BOUNDARY) == [(0, 0, TEMPLATE.site_width, TEMPLATE.height)]


def test_ties_under_rails_with_one_contact_each(layout):
    width = TEMPLATE.site_width
    substrate, nwell = TEMPLATE.substrate_tie, TEMPLATE.nwell_tie
    assert boxes(layout, layers.ACTIV) == [(0, substrate[0], width, substrate[1]), (0, nwell[0], width, nwell[1])]
    centre = TEMPLATE.x_track_offset
    assert [(b[0] + b[2]) // 2 for b in boxes(layout, layers.CONT)] == [centre, centre]
    assert [(b[1] + b[3]) // 2 for b in boxes(layout, layers.CONT)] == [sum(substrate) // 2, sum(nwell) // 2]


def test_nwell_tie_is_n_type_inside_nwell(layout):
    nwell_tie = region(layout, layers.ACTIV) & region(layout, layers.NWELL)
    assert not nwell_tie.is_empty()
    assert (nwell_tie & region(layout, layers.PSD)).is_empty()
    substrate_tie = region(layout, layers.ACTIV) - region(layout, layers.NWELL)
    assert (substrate_tie - region(layout, layers.PSD)).is_empty()


def test_bands_reach_past_side_edges(layout):
    width, grow = TEMPLATE.site_width, TEMPLATE.nwell_overhang
    assert boxes(layout, layers.NWELL) == [(-grow, TEMPLATE.nwell_bottom, width + grow, TEMPLATE.nwell_top)]
    grow = TEMPLATE.psd_overhang
    assert boxes(layout, layers.PSD) == [(-grow, bottom, width + grow, top) for bottom, top in TEMPLATE.psd_bands]


def test_rails_are_labelled_pins(layout):
    half, width = TEMPLATE.rail_width // 2, TEMPLATE.site_width
    rails = [(0, TEMPLATE.vss_y - half, width, TEMPLATE.vss_y + half),
             (0, TEMPLATE.vdd_y - half, width, TEMPLATE.vdd_y + half)]
    assert boxes(layout, layers.METAL1) == rails
    assert boxes(layout, layers.METAL1_PIN) == rails
    texts = layout.top_cell().begin_shapes_rec(layout.find_layer(*layers.METAL1_TEXT))
    assert sorted(shape.shape().text_string for shape in texts.each()) == ["VDD", "VSS"]
