"""Row template reader tests."""

import pytest

from ipvane import template
from tests.paths import TALL


def edited(tmp_path, old, new):
    """Copy the tall template with one line changed."""
    text = TALL.read_text()
    assert old in text, f"template has no line {old!r}"
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_tall_template_in_database_units():
    row = template.load(TALL)
    assert row.site_name == "IpvaneSite"
    assert (row.site_width, row.height, row.grid) == (480, 5040, 5)
    assert (row.rail_width, row.vss_y, row.vdd_y) == (440, 0, 5040)
    assert row.pin_track_ys() == [840 + 420 * k for k in range(9)]
    assert (row.nwell_bottom, row.nwell_top, row.nwell_overhang) == (2770, 5430, 240)
    assert row.psd_bands == ((-180, 180), (2870, 5040))
    assert (row.substrate_tie, row.nwell_tie, row.nwell_tie_inset) == ((-150, 150), (3210, 4700), 270)
    assert (row.tap_distance, row.ring_min_width) == (20000, 4000)
    assert (row.mirror_tolerance_pct, row.latch_match_tolerance_pct) == (5, 0)


def test_one_grid_step_on_grid_is_read(tmp_path):
    row = template.load(edited(tmp_path, "width_um = 0.44", "width_um = 0.445"))
    assert row.rail_width == 445


def test_value_off_grid_is_refused(tmp_path):
    path = edited(tmp_path, "width_um = 0.44", "width_um = 0.443")
    with pytest.raises(template.TemplateError, match=r"rails\.width_um.*off the 5 nm"):
        template.load(path)


def test_fraction_of_a_nanometre_is_refused(tmp_path):
    path = edited(tmp_path, "bottom_um = 2.77", "bottom_um = 2.7705")
    with pytest.raises(template.TemplateError, match=r"nwell\.bottom_um.*whole number of nm"):
        template.load(path)


def test_off_grid_band_edge_is_refused(tmp_path):
    path = edited(tmp_path, "[2.87, 5.04]", "[2.87, 5.042]")
    with pytest.raises(template.TemplateError, match=r"psd\.bands_um"):
        template.load(path)


def test_missing_key_is_named(tmp_path):
    path = edited(tmp_path, "distance_um = 20.0\n", "")
    with pytest.raises(template.TemplateError, match=r"edited\.toml: missing key 'tap\.distance_um'"):
        template.load(path)


def test_garbled_file_is_refused(tmp_path):
    path = edited(tmp_path, "[site]", "[site")
    with pytest.raises(template.TemplateError, match=r"edited\.toml: not a TOML file"):
        template.load(path)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(template.TemplateError, match=r"can't read"):
        template.load(tmp_path / "absent.toml")


def test_text_for_a_length_is_refused(tmp_path):
    path = edited(tmp_path, "pitch_um = 0.42", 'pitch_um = "0.42"')
    with pytest.raises(template.TemplateError, match=r"y_tracks\.pitch_um.*must be a number"):
        template.load(path)


def test_inverted_band_is_refused(tmp_path):
    path = edited(tmp_path, "substrate_um = [-0.15, 0.15]", "substrate_um = [0.15, -0.15]")
    with pytest.raises(template.TemplateError, match=r"ties\.substrate_um.*not below"):
        template.load(path)


def test_pmos_band_reaches_the_top_edge():
    row = template.load(TALL)
    assert row.psd_bands[-1][1] == row.height


def test_tap_placement_from_tie_inset():
    row = template.load(TALL)
    assert row.tap_placement() == (19730, 39460)
    assert row.tap_placement(240) == (19760, 39520)
    assert row.tap_placement(19995) == (5, 10)
    with pytest.raises(template.TemplateError):
        row.tap_placement(20000)


def test_tie_inset_of_zero_is_refused(tmp_path):
    path = edited(tmp_path, "nwell_inset_um = 0.27", "nwell_inset_um = 0.0")
    with pytest.raises(template.TemplateError, match=r"ties\.nwell_inset_um.*positive"):
        template.load(path)
