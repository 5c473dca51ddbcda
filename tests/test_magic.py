"""Magic device generator tests."""

import klayout.db as db
import pytest

from cells import magic
from cells.draw import RowCell
from ipvane import layers
from ipvane import template as row_template
from tests.paths import TALL

NMOS = magic.Device("nmos", 1.0, 0.13)
PMOS = magic.Device("pmos", 1.5, 0.15)


def region(layout, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("magic")
    print(f"Magic draws {NMOS.name} and {PMOS.name} in {run_dir}")
    return magic.generate([NMOS, PMOS, NMOS], run_dir)


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


@pytest.mark.parametrize("device", [NMOS, PMOS], ids=["nmos", "pmos"])
def test_gate_has_drawn_w_and_l(drawn, device):
    layout = read(drawn[device])
    gate = region(layout, layers.ACTIV) & region(layout, layers.GATPOLY)
    assert gate.count() == 1
    box = gate.bbox()
    length, width = sorted((box.width(), box.height()))
    assert (width, length) == (round(device.w_um * 1000), round(device.l_um * 1000))


def test_nmos_layers(drawn):
    layout = read(drawn[NMOS])
    for spec in (layers.ACTIV, layers.GATPOLY, layers.CONT, layers.METAL1):
        assert not region(layout, spec).is_empty(), spec
    for spec in (layers.PSD, layers.NWELL, layers.VIA1, layers.METAL2, layers.THICKGATEOX):
        assert region(layout, spec).is_empty(), spec


def test_pmos_layers(drawn):
    layout = read(drawn[PMOS])
    gate = region(layout, layers.ACTIV) & region(layout, layers.GATPOLY)
    assert (gate - region(layout, layers.PSD)).is_empty()
    assert (gate - region(layout, layers.NWELL)).is_empty()
    for spec in (layers.VIA1, layers.METAL2, layers.THICKGATEOX):
        assert region(layout, spec).is_empty(), spec


def test_each_distinct_device_once(drawn):
    assert sorted(drawn) == [NMOS, PMOS]


def test_devices_whose_magic_names_collide_stay_apart(tmp_path):
    # Magic gives both of these the generated cell name sg13_lv_pmos_KD6RST.
    first, second = magic.Device("pmos", 1.12, 0.13, 1), magic.Device("pmos", 1.52, 0.13, 2)
    print(f"Magic draws {first.name} and {second.name} in {tmp_path}")
    drawn = magic.generate([first, second], tmp_path)
    for device in (first, second):
        strips = region(read(drawn[device]), layers.METAL1).count()
        print(f"{device.name}: {strips} Metal1 strips")
        assert strips == device.nf + 1


def test_unknown_kind_is_refused(tmp_path):
    with pytest.raises(magic.MagicError, match="unknown device kind"):
        magic.generate([magic.Device("npn", 1.0, 0.13)], tmp_path)


def test_missing_kit_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(magic.MagicError, match="no Magic start-up file"):
        magic.generate([NMOS], tmp_path / "run")


def test_failed_generator_is_reported(tmp_path, monkeypatch):
    monkeypatch.setitem(magic.KINDS, "nmos", "sg13_nokit_nmos")
    with pytest.raises(magic.MagicError, match="Magic exited 1"):
        magic.generate([NMOS], tmp_path)
    assert "ipvane: nmos_w1_l0p13_nf1" in (tmp_path / "magic.log").read_text()


def test_placed_device_keeps_its_gate(drawn):
    row = row_template.load(TALL)
    device = read(drawn[NMOS])
    cell = RowCell("ipv_place_test", row, 4)
    cell.place(drawn[NMOS], 960, 1500)
    cell.place(drawn[NMOS], 960, 3000, rotation=1)

    gate = region(device, layers.ACTIV) & region(device, layers.GATPOLY)
    placed = (db.Region(cell.cell.begin_shapes_rec(cell.layer(layers.ACTIV)))
              & db.Region(cell.cell.begin_shapes_rec(cell.layer(layers.GATPOLY))))
    expected = [gate.bbox().moved(db.Vector(960, 1500)),
                gate.transformed(db.Trans(1, False, db.Vector(960, 3000))).bbox()]
    assert sorted(p.bbox().to_s() for p in placed.each()) == sorted(b.to_s() for b in expected)
