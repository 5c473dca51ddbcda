"""ipv_fill_1 and ipv_fill_2 drawing tests."""

import dataclasses

import klayout.db as db
import pytest

from cells import fill, lef, manifest, tap
from ipvane import layers
from ipvane import template as row_template
from tests.drawn import labels, read, region
from tests.paths import ROOT, TALL

TEMPLATE = row_template.load(TALL)
NAMES = {"ipv_fill_1": 1, "ipv_fill_2": 2}


def draw(folder, name, template=TEMPLATE):
    path = fill.draw(template, {}, name).write(folder)
    print(f"{name} drawn to {path}")
    return read(path)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fill")
    cells = {name: draw(folder, name) for name in NAMES}
    cells["ipv_tap"] = read(tap.draw(TEMPLATE, {}).write(folder))
    return cells


def boxes(layout, spec):
    return sorted((p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)
                  for p in region(layout, spec).each())


def width(layout):
    return region(layout, layers.PR_BOUNDARY).bbox().width()


@pytest.mark.parametrize("name", list(NAMES))
def test_width_in_sites(drawn, name):
    assert fill.sites(TEMPLATE, name) == NAMES[name]
    assert fill.devices(TEMPLATE, name) == []
    assert boxes(drawn[name], layers.PR_BOUNDARY) == [(0, 0, NAMES[name] * TEMPLATE.site_width, TEMPLATE.height)]


@pytest.mark.parametrize("name", list(NAMES))
def test_bands_at_both_side_edges(drawn, name):
    layout, right = drawn[name], NAMES[name] * TEMPLATE.site_width
    grow = TEMPLATE.nwell_overhang
    assert boxes(layout, layers.NWELL) == [(-grow, TEMPLATE.nwell_bottom, right + grow, TEMPLATE.nwell_top)]
    psd = region(layout, layers.PSD)
    for x in (-TEMPLATE.psd_overhang, 0, right - 1, right + TEMPLATE.psd_overhang - 1):
        edge = psd & db.Region(db.Box(x, -TEMPLATE.height, x + 1, 2 * TEMPLATE.height))
        assert sorted((p.bbox().bottom, p.bbox().top) for p in edge.each()) == list(TEMPLATE.psd_bands), x
    assert region(layout, layers.PSD).count() == len(TEMPLATE.psd_bands)


@pytest.mark.parametrize("name", list(NAMES))
def test_rails_are_the_only_metal_and_pins(drawn, name):
    layout, right = drawn[name], NAMES[name] * TEMPLATE.site_width
    half = TEMPLATE.rail_width // 2
    rails = [(0, TEMPLATE.vss_y - half, right, TEMPLATE.vss_y + half),
             (0, TEMPLATE.vdd_y - half, right, TEMPLATE.vdd_y + half)]
    assert boxes(layout, layers.METAL1_PIN) == rails
    assert boxes(layout, layers.METAL1) == rails
    assert sorted(labels(layout)) == ["VDD", "VSS"]
    for spec in (layers.VIA1, layers.METAL2):
        assert region(layout, spec).is_empty(), spec


@pytest.mark.parametrize("name", list(NAMES))
def test_only_the_substrate_tie_and_no_device(drawn, name):
    layout, sites = drawn[name], NAMES[name]
    bottom, top = TEMPLATE.substrate_tie
    assert boxes(layout, layers.ACTIV) == [(0, bottom, sites * TEMPLATE.site_width, top)]
    assert (region(layout, layers.ACTIV) - region(layout, layers.PSD)).is_empty(), "the tie is P+"
    assert region(layout, layers.GATPOLY).is_empty()
    centres = sorted((p.bbox().center().x, p.bbox().center().y) for p in region(layout, layers.CONT).each())
    assert centres == [(TEMPLATE.x_track_offset + k * TEMPLATE.x_track_pitch, (bottom + top) // 2)
                       for k in range(sites)]


@pytest.mark.parametrize("name", list(NAMES))
def test_lef_macro_is_a_spacer(name, tmp_path):
    path = fill.draw(TEMPLATE, {}, name).write(tmp_path)
    entry = next(entry for entry in manifest.built() if entry.name == name)
    text = lef.macro(entry, TEMPLATE, path, ROOT / "cells" / "cdl" / f"{name}.cdl", "# test")
    print(text)
    assert "CLASS CORE SPACER ;" in text
    assert f"SIZE {lef.um(NAMES[name] * TEMPLATE.site_width)} BY {lef.um(TEMPLATE.height)} ;" in text
    assert "OBS" not in text and "ANTENNA" not in text


# Pairs that meet in a row, each cell as drawn (R0) or mirrored about its vertical axis (M90)
PAIRS = [("ipv_fill_1", "ipv_fill_1"), ("ipv_fill_1", "ipv_fill_2"), ("ipv_fill_2", "ipv_fill_2"),
         ("ipv_fill_1", "ipv_tap"), ("ipv_tap", "ipv_fill_2")]
FLIPS = [(False, False), (False, True), (True, False), (True, True)]


def placed(layout, spec, x, mirrored):
    shapes = region(layout, spec)
    if mirrored:
        shapes = shapes.transformed(db.Trans(db.Trans.M90)).moved(width(layout), 0)
    return shapes.moved(x, 0)


@pytest.mark.parametrize("flips", FLIPS, ids=["R0-R0", "R0-M90", "M90-R0", "M90-M90"])
@pytest.mark.parametrize("pair", PAIRS, ids=["-".join(pair) for pair in PAIRS])
def test_abutment_leaves_no_band_gap(drawn, pair, flips):
    left, right = (drawn[name] for name in pair)
    junction, total = width(left), width(left) + width(right)
    print(f"{pair[0]} {'M90' if flips[0] else 'R0'} beside {pair[1]} {'M90' if flips[1] else 'R0'}")
    row = {spec: placed(left, spec, 0, flips[0]) + placed(right, spec, junction, flips[1])
           for spec in (layers.NWELL, layers.PSD, layers.ACTIV)}
    for spec in row:
        row[spec].merge()

    # NWell is one unbroken band along the pair
    nwell = db.Box(-TEMPLATE.nwell_overhang, TEMPLATE.nwell_bottom, total + TEMPLATE.nwell_overhang, TEMPLATE.nwell_top)
    assert (row[layers.NWELL] ^ db.Region(nwell)).is_empty()

    # Each pSD band runs unbroken across the pair; only the tap's hole lies inside one
    bands = db.Region([db.Box(-TEMPLATE.psd_overhang, bottom, total + TEMPLATE.psd_overhang, top)
                       for bottom, top in TEMPLATE.psd_bands])
    assert row[layers.PSD].count() == len(TEMPLATE.psd_bands)
    assert (row[layers.PSD] - bands).is_empty()
    for bottom, top in TEMPLATE.psd_bands:
        window = db.Region(db.Box(junction - 200, bottom, junction + 200, top))
        assert (window - row[layers.PSD]).is_empty(), f"pSD gap at the junction in band {bottom} to {top}"

    # The substrate ties join
    bottom, top = TEMPLATE.substrate_tie
    assert (db.Region(db.Box(0, bottom, total, top)) - row[layers.ACTIV]).is_empty()


# Names and templates the generator must refuse, each beside the case at its limit
REFUSED = {
    "name_without_count": ("ipv_fill_x", {}, "no fill cell name"),
    "name_of_no_sites": ("ipv_fill_0", {}, "no fill cell name"),
    "site_past_tie_area": ("ipv_fill_1", {"site_width": 405, "x_track_offset": 200, "x_track_pitch": 405},
                           "under Act.d"),
    "site_past_contact": ("ipv_fill_2", {"site_width": 290, "x_track_offset": 145, "x_track_pitch": 290},
                          "holds no contact"),
    "tie_past_contact": ("ipv_fill_2", {"substrate_tie": (-145, 145)}, "too low for a contact"),
}
AT_LIMIT = {
    "site_at_tie_area": ("ipv_fill_1", {"site_width": 410, "x_track_offset": 205, "x_track_pitch": 410}),
    "site_at_contact": ("ipv_fill_2", {"site_width": 300, "x_track_offset": 150, "x_track_pitch": 300}),
    "tie_at_contact": ("ipv_fill_2", {"substrate_tie": (-150, 150)}),
}


@pytest.mark.parametrize("case", list(REFUSED))
def test_refused(tmp_path, case):
    name, change, refusal = REFUSED[case]
    print(f"{case}: {name} {change}")
    with pytest.raises(fill.FillError, match=refusal):
        draw(tmp_path, name, dataclasses.replace(TEMPLATE, **change))


@pytest.mark.parametrize("case", list(AT_LIMIT))
def test_at_limit(tmp_path, case):
    name, change = AT_LIMIT[case]
    print(f"{case}: {name} {change}")
    layout = draw(tmp_path, name, dataclasses.replace(TEMPLATE, **change))
    assert region(layout, layers.CONT).count() == fill.sites(TEMPLATE, name)
