"""ipv_inv_8 drawing tests."""

import klayout.db as db
import pytest

from cells import inv, magic, rules, stage
from ipvane import layers
from ipvane import template as row_template
from tests.paths import TALL

TEMPLATE = row_template.load(TALL)


def region(layout, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def draw(tmp_path, size, name="ipv_inv_8"):
    """Draw one inverter of the given size and read it back."""
    paths = magic.generate([size.nmos, size.pmos], tmp_path / "magic")
    saved = inv.SIZES.get(name)
    inv.SIZES[name] = size
    try:
        path = inv.draw(TEMPLATE, paths, name).write(tmp_path / "gds")
    finally:
        if saved is None:
            del inv.SIZES[name]
        else:
            inv.SIZES[name] = saved
    layout = db.Layout()
    layout.read(str(path))
    return layout


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inv")
    print(f"ipv_inv_8 drawn in {folder}")
    return draw(folder, inv.SIZES["ipv_inv_8"])


def labels(layout):
    texts = layout.top_cell().begin_shapes_rec(layout.find_layer(*layers.METAL1_TEXT))
    return {shape.shape().text_string: shape.shape().text.transformed(shape.trans()) for shape in texts.each()}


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
    assert widths == {"nmos": 5900, "pmos": 8960}


def test_nmos_lies_in_a_closed_ring(layout):
    activ, psd, nwell = (region(layout, spec) for spec in (layers.ACTIV, layers.PSD, layers.NWELL))
    ring = ((activ & psd) - nwell).merged()
    nmos = (activ - psd) - nwell
    assert not nmos.is_empty()
    holders = [polygon for polygon in ring.each() if polygon.holes() > 0]
    assert len(holders) == 1, "one P+ ring with a hole"
    hole = db.Region(db.Polygon(list(holders[0].each_point_hole(0))))
    assert (nmos - hole).is_empty(), "every NMOS finger lies inside the ring"


def test_no_poly_crosses_the_ring(layout):
    activ, psd = region(layout, layers.ACTIV), region(layout, layers.PSD)
    ring = (activ & psd) - region(layout, layers.NWELL)
    assert (region(layout, layers.GATPOLY) & ring).is_empty()


def test_ring_is_tied_to_the_vss_rail(layout):
    activ, psd = region(layout, layers.ACTIV), region(layout, layers.PSD)
    ring = (activ & psd) - region(layout, layers.NWELL)
    ring_contacts = region(layout, layers.CONT) & ring
    vss = labels(layout)["VSS"]
    rail = region(layout, layers.METAL1).interacting(db.Region(db.Box(vss.x - 1, vss.y - 1, vss.x + 1, vss.y + 1)))
    assert ring_contacts.count() > TEMPLATE.height // 1000
    assert (ring_contacts - rail).is_empty(), "every ring contact sits on VSS metal"


@pytest.mark.parametrize("net", ["A", "Y"])
def test_pin_holds_a_track_crossing_with_via_landing(layout, net):
    label = labels(layout)[net]
    pin = region(layout, layers.METAL1_PIN).interacting(
        db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1)))
    short = rules.VIA1_SIZE // 2 + rules.VIA1_ENCLOSURE
    long = rules.VIA1_SIZE // 2 + rules.VIA1_ENDCAP
    found = []
    for y in TEMPLATE.pin_track_ys():
        for j in range(region(layout, layers.PR_BOUNDARY).bbox().width() // TEMPLATE.x_track_pitch):
            x = TEMPLATE.x_track_offset + j * TEMPLATE.x_track_pitch
            for half_x, half_y in ((short, long), (long, short)):
                if (db.Region(db.Box(x - half_x, y - half_y, x + half_x, y + half_y)) - pin).is_empty():
                    found.append((x, y))
    print(f"{net} track crossings: {sorted(set(found))}")
    assert found


def test_nmos_finger_at_its_limit_is_drawn(tmp_path):
    layout = draw(tmp_path, stage.StageSize(n_fingers=5, n_width_um=1.27, p_fingers=8, p_width_um=1.12))
    assert not region(layout, layers.ACTIV).is_empty()


def test_nmos_finger_past_its_limit_is_refused(tmp_path):
    with pytest.raises(stage.StageError, match="NMOS finger 1.28 um"):
        draw(tmp_path, stage.StageSize(n_fingers=5, n_width_um=1.28, p_fingers=8, p_width_um=1.12))


def test_pmos_finger_at_its_limit_is_drawn(tmp_path):
    layout = draw(tmp_path, stage.StageSize(n_fingers=5, n_width_um=1.18, p_fingers=8, p_width_um=1.22))
    assert not region(layout, layers.ACTIV).is_empty()


def test_pmos_finger_past_its_limit_is_refused(tmp_path):
    with pytest.raises(stage.StageError, match="PMOS finger 1.23 um"):
        draw(tmp_path, stage.StageSize(n_fingers=5, n_width_um=1.18, p_fingers=8, p_width_um=1.23))


def test_off_grid_finger_is_refused(tmp_path):
    with pytest.raises(magic.MagicError, match="not a multiple of 10 nm"):
        magic.generate([magic.Device("nmos", 1.185, 0.13, 5)], tmp_path)
