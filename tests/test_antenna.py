"""Antenna figures of the LEF macros."""

import klayout.db as db
import pytest

from cells import inv, lef, magic, manifest, tap
from ipvane import layers
from ipvane import template as row_template
from tests.paths import ROOT, TALL

TEMPLATE = row_template.load(TALL)
CDL = """* test cell
.SUBCKT ipv_test A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
"""

# One NMOS whose gate A reaches only through a poly jumper between two Metal1 islands
JUMPER_CELL = {
    "boundary": [(layers.PR_BOUNDARY, (0, 0, 1920, 5040))],
    "rails": [(layers.METAL1, (0, -220, 1920, 220)), (layers.METAL1, (0, 4820, 1920, 5260))],
    "device": [(layers.ACTIV, (300, 800, 1400, 1800)), (layers.GATPOLY, (740, 620, 870, 2400)),
               (layers.GATPOLY, (660, 2100, 950, 2400))],
    "source": [(layers.CONT, (440, 1220, 600, 1380)), (layers.METAL1, (400, 0, 640, 1500))],
    "drain": [(layers.CONT, (1100, 1220, 1260, 1380)), (layers.METAL1, (1060, 1100, 1300, 3000))],
    "gate": [(layers.CONT, (725, 2170, 885, 2330))],
    "jumper": [(layers.GATPOLY, (100, 2620, 600, 2940)), (layers.CONT, (170, 2700, 330, 2860)),
               (layers.METAL1, (100, 2600, 380, 3400))],
    "jumper_far": [(layers.CONT, (420, 2700, 580, 2860)), (layers.METAL1, (410, 2140, 960, 2900))],
}
JUMPER_PINS = [("VSS", (0, -220, 1920, 220), (960, 0)), ("VDD", (0, 4820, 1920, 5260), (960, 5040)),
               ("A", (100, 2600, 380, 3400), (240, 3000)), ("Y", (1060, 1100, 1300, 3000), (1180, 2000))]


def write_jumper_cell(folder, omit=(), omit_layer=None):
    """The jumper cell without some of its parts or without one layer."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ipv_test")
    for part, shapes in JUMPER_CELL.items():
        for spec, box in shapes:
            if part not in omit and spec != omit_layer:
                top.shapes(layout.layer(*spec)).insert(db.Box(*box))
    for net, box, label_at in JUMPER_PINS:
        top.shapes(layout.layer(*layers.METAL1_PIN)).insert(db.Box(*box))
        top.shapes(layout.layer(*layers.METAL1_TEXT)).insert(db.Text(net, db.Trans(db.Vector(*label_at))))
    path = folder / "ipv_test.gds"
    layout.write(str(path))
    (folder / "ipv_test.cdl").write_text(CDL)
    return path


def entry(name):
    """A built cell's manifest entry, or one for the test cell."""
    if name == "ipv_test":
        return manifest.Entry(name=name, cell_class="static", central=True, kit_peer="", state="built",
                              generator="cells.none", step=1)
    return next(cell for cell in manifest.built() if cell.name == name)


def pin_block(text, pin):
    return text[text.index(f"  PIN {pin}\n"):text.index(f"  END {pin}\n")]


def test_square_microns():
    for value, text in ((1929200, "1.9292"), (1, "0.000001"), (3000000, "3"), (0, "0"), (123456789, "123.456789")):
        print(f"{value} nm2 -> {lef.um2(value)} um2")
        assert lef.um2(value) == text


def test_inverter_matches_hand_calculation(tmp_path):
    # Gates: five NMOS fingers of 1.18 um and six PMOS fingers of 1.49 um, 0.13 um long.
    gate = 5 * 1180 * 130 + 6 * 1490 * 130
    # Magic's Activ is nf x 510 + 300 nm wide, so inner strips are 510 - 130 = 380 nm
    # and end strips 340 nm. Drains are strips 1, 3, 5: NMOS 380, 380, 340 of its six
    # strips, PMOS 380, 380, 380 of its seven. Sources would give 1100 and 1440 nm.
    drain = (380 + 380 + 340) * 1180 + 3 * 380 * 1490
    print(f"hand: A gate {gate} nm2, Y drain {drain} nm2")
    assert (gate, drain) == (1929200, 2996600)

    paths = magic.generate(inv.devices(TEMPLATE, "ipv_inv_8"), tmp_path / "magic")
    gds = inv.draw(TEMPLATE, paths, "ipv_inv_8").write(tmp_path / "gds")
    _, pins, _ = lef.read_cell(gds)
    areas = lef.antenna_areas(gds, {net: pins[net] for net in ("A", "Y")})
    print(f"drawn: {areas}")
    assert areas == {"A": (gate, 0), "Y": (0, drain)}

    text = lef.macro(entry("ipv_inv_8"), TEMPLATE, gds, ROOT / "cells" / "cdl" / "ipv_inv_8.cdl", "# test")
    assert "    USE SIGNAL ;\n    ANTENNAMODEL OXIDE1 ;\n    ANTENNAGATEAREA 1.9292 LAYER Metal1 ;\n    PORT" in pin_block(text, "A")
    assert "    USE SIGNAL ;\n    ANTENNADIFFAREA 2.9966 LAYER Metal1 ;\n    PORT" in pin_block(text, "Y")


def test_net_followed_through_poly_jumper(tmp_path):
    gds = write_jumper_cell(tmp_path)
    text = lef.macro(entry("ipv_test"), TEMPLATE, gds, tmp_path / "ipv_test.cdl", "# test")
    print(text)
    # Gate 130 x 1000 nm; drain 530 x 1000 nm, where the source would give 440 x 1000 nm.
    assert "ANTENNAGATEAREA 0.13 LAYER Metal1 ;" in pin_block(text, "A")
    assert "ANTENNADIFFAREA 0.53 LAYER Metal1 ;" in pin_block(text, "Y")
    for pin in ("VDD", "VSS"):
        assert "ANTENNA" not in pin_block(text, pin)
    assert text.count("ANTENNA") == 3


@pytest.mark.parametrize("omit, message", [
    ("gate", "ipv_test: input pin A reaches no gate"),
    ("jumper_far", "ipv_test: input pin A reaches no gate"),
    ("drain", "ipv_test: output pin Y reaches no source or drain"),
])
def test_pin_that_reaches_no_device_is_refused(tmp_path, omit, message):
    gds = write_jumper_cell(tmp_path, omit=[omit])
    print(f"without {omit}: expecting '{message}'")
    with pytest.raises(lef.LefError, match=message):
        lef.macro(entry("ipv_test"), TEMPLATE, gds, tmp_path / "ipv_test.cdl", "# test")


@pytest.mark.parametrize("spec, name", [(layers.CONT, "Cont 6/0"), (layers.GATPOLY, "GatPoly 5/0"),
                                        (layers.ACTIV, "Activ 1/0")])
def test_gds_without_a_layer_is_refused(tmp_path, spec, name):
    gds = write_jumper_cell(tmp_path, omit_layer=spec)
    print(f"without {name}")
    with pytest.raises(lef.LefError, match=f"no {name} layer"):
        lef.macro(entry("ipv_test"), TEMPLATE, gds, tmp_path / "ipv_test.cdl", "# test")


def test_tap_has_no_antenna_figures(tmp_path):
    gds = tap.draw(TEMPLATE, {}).write(tmp_path)
    text = lef.macro(entry("ipv_tap"), TEMPLATE, gds, ROOT / "cells" / "cdl" / "ipv_tap.cdl", "# test")
    print(f"ipv_tap drawn to {gds}")
    assert "PIN VDD" in text and "ANTENNA" not in text


def test_pin_reaching_both_gets_both_figures():
    lines = lef.antenna_lines("ipv_test", "Y", "OUTPUT", 130000, 530000, "Metal1")
    print(lines)
    assert lines == ["    ANTENNADIFFAREA 0.53 LAYER Metal1 ;", "    ANTENNAMODEL OXIDE1 ;",
                     "    ANTENNAGATEAREA 0.13 LAYER Metal1 ;"]


def test_inout_signal_is_refused():
    with pytest.raises(lef.LefError, match="ipv_test: signal pin Z is INOUT"):
        lef.antenna_lines("ipv_test", "Z", "INOUT", 130000, 530000, "Metal1")
