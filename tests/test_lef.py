"""LEF writer tests."""

import klayout.db as db
import pytest

from cells import lef, manifest
from ipvane import layers
from ipvane import template as row_template
from tests.paths import TALL

TEMPLATE = row_template.load(TALL)
CDL = """* test cell
.SUBCKT ipv_test A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
"""


def entry(name="ipv_test"):
    return manifest.Entry(name=name, cell_class="static", central=True, kit_peer="",
                          state="built", generator="cells.none", step=1)


def terminal(top, layout, box, kind):
    """A contact from the foot of a pin box to a gate or to a source/drain island."""
    left, bottom, right, _ = box
    shapes = {layers.CONT: [db.Box(left + 20, bottom + 20, right - 20, bottom + 80)]}
    if kind == "gate":
        shapes[layers.GATPOLY] = [db.Box(left + 10, bottom + 10, right - 10, bottom + 300)]
        shapes[layers.ACTIV] = [db.Box(left - 30, bottom + 150, right + 30, bottom + 250)]
    else:
        shapes[layers.ACTIV] = [db.Box(left + 10, bottom + 10, right - 10, bottom + 90)]
    for spec, boxes in shapes.items():
        for shape in boxes:
            top.shapes(layout.layer(*spec)).insert(shape)


TERMINALS = {"A": "gate", "AB": "gate", "Y": "drain", "Q": "drain", "QB": "drain"}


def write_cell(path, pins, extra_metal=(), boundaries=((0, 0, 960, 5040),)):
    """A flat GDS with labelled Metal1 pins, more Metal1, a boundary, and a device under each signal pin."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ipv_test")
    for box in boundaries:
        top.shapes(layout.layer(*layers.PR_BOUNDARY)).insert(db.Box(*box))
    for net, box, label_at in pins:
        for spec in (layers.METAL1, layers.METAL1_PIN):
            top.shapes(layout.layer(*spec)).insert(db.Box(*box))
        if label_at:
            top.shapes(layout.layer(*layers.METAL1_TEXT)).insert(db.Text(net, db.Trans(db.Vector(*label_at))))
        if net in TERMINALS:
            terminal(top, layout, box, TERMINALS[net])
    for box in extra_metal:
        top.shapes(layout.layer(*layers.METAL1)).insert(db.Box(*box))
    layout.write(str(path))
    return path


GOOD_PINS = [("VSS", (0, -220, 960, 220), (480, 0)), ("VDD", (0, 4820, 960, 5260), (480, 5040)),
             ("A", (100, 1000, 300, 2000), (200, 1500)), ("Y", (600, 1000, 800, 3000), (700, 2000))]


def test_macro_from_layout(tmp_path):
    gds = write_cell(tmp_path / "ipv_test.gds", GOOD_PINS, extra_metal=[(400, 2500, 560, 3500)])
    (tmp_path / "ipv_test.cdl").write_text(CDL)
    text = lef.macro(entry(), TEMPLATE, gds, tmp_path / "ipv_test.cdl", "# test")
    print(text)
    assert "SIZE 0.96 BY 5.04 ;" in text
    assert "SITE IpvaneSite ;" in text
    assert ("PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAMODEL OXIDE1 ;\n"
            "    ANTENNAGATEAREA 0.018 LAYER Metal1 ;\n    PORT") in text
    assert "PIN Y\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    ANTENNADIFFAREA 0.0144 LAYER Metal1 ;\n    PORT" in text
    assert "PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;\n    SHAPE ABUTMENT ;" in text
    assert "RECT 0.1 1 0.3 2 ;" in text
    assert "  OBS\n    LAYER Metal1 ;\n      RECT 0.4 2.5 0.56 3.5 ;" in text
    assert text.index("PIN A") < text.index("PIN Y") < text.index("PIN VDD") < text.index("PIN VSS")


def test_label_off_pin_is_refused(tmp_path):
    pins = GOOD_PINS[:2] + [("A", (100, 1000, 300, 2000), (350, 1500))] + GOOD_PINS[3:]
    gds = write_cell(tmp_path / "ipv_test.gds", pins)
    with pytest.raises(lef.LefError, match="label A lies on no pin shape"):
        lef.read_cell(gds)


def test_unlabelled_pin_is_refused(tmp_path):
    pins = GOOD_PINS[:2] + [("A", (100, 1000, 300, 2000), None)] + GOOD_PINS[3:]
    gds = write_cell(tmp_path / "ipv_test.gds", pins)
    with pytest.raises(lef.LefError, match="pin shapes without a label"):
        lef.read_cell(gds)


def test_two_boundaries_are_refused(tmp_path):
    gds = write_cell(tmp_path / "ipv_test.gds", GOOD_PINS, boundaries=[(0, 0, 480, 5040), (960, 0, 1440, 5040)])
    with pytest.raises(lef.LefError, match="exactly one rectangular prBoundary"):
        lef.read_cell(gds)


def test_port_missing_from_layout_is_refused(tmp_path):
    gds = write_cell(tmp_path / "ipv_test.gds", GOOD_PINS[:3])
    (tmp_path / "ipv_test.cdl").write_text(CDL)
    with pytest.raises(lef.LefError, match="differ from layout pins"):
        lef.macro(entry(), TEMPLATE, gds, tmp_path / "ipv_test.cdl", "# test")


def test_garbled_pininfo_is_refused(tmp_path):
    path = tmp_path / "ipv_test.cdl"
    path.write_text(CDL.replace("Y:O", "Y:Q"))
    with pytest.raises(lef.LefError, match="unparsed PININFO item 'Y:Q'"):
        lef.read_pininfo(path, "ipv_test")


def test_port_without_direction_is_refused(tmp_path):
    path = tmp_path / "ipv_test.cdl"
    path.write_text(CDL.replace(" Y:O", ""))
    with pytest.raises(lef.LefError, match="no direction for Y"):
        lef.read_pininfo(path, "ipv_test")


def test_missing_subcircuit_is_refused(tmp_path):
    path = tmp_path / "ipv_test.cdl"
    path.write_text(CDL)
    with pytest.raises(lef.LefError, match="no subcircuit ipv_other"):
        lef.read_pininfo(path, "ipv_other")


def test_site_definition():
    text = lef.site(TEMPLATE, "# test")
    assert "SITE IpvaneSite\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY 5.04 ;" in text


PAIR_CDL = """* test pair cell
.SUBCKT ipv_test A AB Q QB VDD VSS
*.PININFO A:I AB:I Q:O QB:O VDD:B VSS:B
*.DIFFPAIR A AB
*.DIFFPAIR Q QB
.ENDS
"""
PAIR_PINS = GOOD_PINS[:2] + [("A", (100, 1000, 200, 2000), (150, 1500)), ("AB", (300, 1000, 400, 2000), (350, 1500)),
                             ("Q", (500, 1000, 600, 2000), (550, 1500)), ("QB", (700, 1000, 800, 2000), (750, 1500))]


def test_pairs_become_pin_properties(tmp_path):
    gds = write_cell(tmp_path / "ipv_test.gds", PAIR_PINS)
    (tmp_path / "ipv_test.cdl").write_text(PAIR_CDL)
    text = lef.macro(entry(), TEMPLATE, gds, tmp_path / "ipv_test.cdl", "# test")
    print(text)
    assert "PROPERTYDEFINITIONS\n  PIN DIFFPAIR STRING ;\nEND PROPERTYDEFINITIONS" in text
    assert text.index("END PROPERTYDEFINITIONS") < text.index("MACRO ipv_test")
    for pin, partner in (("A", "AB"), ("AB", "A"), ("Q", "QB"), ("QB", "Q")):
        block = text[text.index(f"  PIN {pin}\n"):text.index(f"  END {pin}\n")]
        assert f'PROPERTY DIFFPAIR "{partner}" ;' in block
    for pin in ("VDD", "VSS"):
        block = text[text.index(f"  PIN {pin}\n"):text.index(f"  END {pin}\n")]
        assert "PROPERTY" not in block


def test_cell_without_pairs_has_no_property_definition(tmp_path):
    gds = write_cell(tmp_path / "ipv_test.gds", GOOD_PINS)
    (tmp_path / "ipv_test.cdl").write_text(CDL)
    assert "PROPERTY" not in lef.macro(entry(), TEMPLATE, gds, tmp_path / "ipv_test.cdl", "# test")


@pytest.mark.parametrize("card, message", [
    ("*.DIFFPAIR Q", "names two ports"),
    ("*.DIFFPAIR Q Q", "names two ports"),
    ("*.DIFFPAIR Q QX", "QX, which is no port"),
    ("*.DIFFPAIR Q QB\n*.DIFFPAIR QB AB", "is in two DIFFPAIR cards"),
])
def test_bad_pair_card_is_refused(tmp_path, card, message):
    path = tmp_path / "ipv_test.cdl"
    path.write_text(PAIR_CDL.replace("*.DIFFPAIR Q QB", card))
    with pytest.raises(lef.LefError, match=message):
        lef.read_pininfo(path, "ipv_test")
