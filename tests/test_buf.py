"""ipv_buf_16 drawing tests."""

import pytest

from cells import buf, magic
from ipvane import layers
from ipvane import template as row_template
from tests.drawn import labels, nmos_groups, point, read, region, ring_holes, rings, track_crossings
from tests.paths import TALL

TEMPLATE = row_template.load(TALL)


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    folder = tmp_path_factory.mktemp("buf")
    print(f"ipv_buf_16 drawn in {folder}")
    paths = magic.generate(buf.devices(TEMPLATE, "ipv_buf_16"), folder / "magic")
    return read(buf.draw(TEMPLATE, paths, "ipv_buf_16").write(folder / "gds"))


def test_no_wider_than_the_kit_cell(layout):
    box = region(layout, layers.PR_BOUNDARY).bbox()
    assert box.width() % TEMPLATE.site_width == 0
    print(f"ipv_buf_16 is {box.width() // TEMPLATE.site_width} sites wide")
    assert box.width() <= 12000


def test_each_driver_group_lies_in_its_own_ring(layout):
    holes = ring_holes(layout)
    groups = nmos_groups(layout)
    widths = sorted(sum(gate.bbox().height() for gate in group.each()) for group in groups)
    assert widths == [4440, 11790]
    assert len(holes) == 2
    for group in groups:
        assert sum(1 for hole in holes if (group - hole).is_empty()) == 1


def test_no_poly_crosses_a_ring(layout):
    assert (region(layout, layers.GATPOLY) & rings(layout)).is_empty()


def test_internal_net_has_no_pin(layout):
    assert sorted(labels(layout)) == ["A", "VDD", "VSS", "X"]
    pins = region(layout, layers.METAL1_PIN)
    for net in ("A", "X"):
        assert not pins.interacting(point(labels(layout)[net])).is_empty()


@pytest.mark.parametrize("net", ["A", "X"])
def test_pin_holds_a_track_crossing_with_via_landing(layout, net):
    found = track_crossings(TEMPLATE, layout, net)
    print(f"{net} track crossings: {found}")
    assert found
