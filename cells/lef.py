"""LEF writer for the row cells."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from cells import manifest
from ipvane import layers
from ipvane import template as row_template

CLASSES = {"tap": "CORE WELLTAP", "fill": "CORE SPACER", "tie": "CORE TIEHIGH"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    """A cell whose views can't give a LEF macro."""


def um(value):
    """Integer nm as LEF microns with no trailing zeros."""
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def um2(value):
    """Integer nm2 as LEF square microns with no trailing zeros."""
    text = f"{value / 1e6:.6f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def read_pininfo(cdl_path, cell):
    """Port order, directions and differential pairs from a CDL subcircuit's cards."""
    ports, directions, pairs, inside = None, {}, [], False
    for number, line in enumerate(Path(cdl_path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].upper() == ".SUBCKT" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif inside and words[0].upper() == ".ENDS":
            break
        elif inside and words[0].upper() == "*.PININFO":
            for item in words[1:]:
                net, _, direction = item.rpartition(":")
                if direction not in DIRECTIONS or not net:
                    raise LefError(f"{cdl_path}:{number}: unparsed PININFO item '{item}'")
                directions[net] = DIRECTIONS[direction]
        elif inside and words[0].upper() == "*.DIFFPAIR":
            if len(words) != 3 or words[1] == words[2]:
                raise LefError(f"{cdl_path}:{number}: a DIFFPAIR card names two ports")
            pairs.append((words[1], words[2]))
    if ports is None:
        raise LefError(f"{cdl_path}: no subcircuit {cell}")
    missing = [port for port in ports if port not in directions]
    if missing:
        raise LefError(f"{cdl_path}: PININFO gives no direction for {', '.join(missing)}")
    partners = {}
    for first, second in pairs:
        for name, other in ((first, second), (second, first)):
            if name not in ports:
                raise LefError(f"{cdl_path}: DIFFPAIR names {name}, which is no port of {cell}")
            if name in partners:
                raise LefError(f"{cdl_path}: {name} is in two DIFFPAIR cards")
            partners[name] = other
    return ports, directions, partners


def open_cell(gds_path):
    """A flat cell's layout and a reader of its merged layers."""
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.top_cell()

    def region(spec):
        index = layout.find_layer(*spec)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    return layout, top, region


def read_cell(gds_path):
    """Boundary, pin shapes by net, and the remaining Metal1 of a flat cell."""
    layout, top, region = open_cell(gds_path)

    boundary = region(layers.PR_BOUNDARY)
    if boundary.count() != 1 or not boundary[0].is_box():
        raise LefError(f"{gds_path}: needs exactly one rectangular prBoundary")
    pin_shapes = region(layers.METAL1_PIN)
    metal = region(layers.METAL1)

    pins = {}
    text_index = layout.find_layer(*layers.METAL1_TEXT)
    if text_index is not None:
        for shape in top.begin_shapes_rec(text_index).each():
            if not shape.shape().is_text():
                continue
            text = shape.shape().text.transformed(shape.trans())
            point = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            touched = pin_shapes.interacting(point)
            if touched.is_empty():
                raise LefError(f"{gds_path}: label {text.string} lies on no pin shape")
            pins[text.string] = pins.get(text.string, db.Region()) + touched
    unlabelled = pin_shapes - sum((shapes for shapes in pins.values()), db.Region())
    if not unlabelled.is_empty():
        raise LefError(f"{gds_path}: pin shapes without a label")
    return boundary[0].bbox(), {net: shapes.merged() for net, shapes in pins.items()}, metal - pin_shapes


def antenna_areas(gds_path, pins):
    """Gate area and source/drain area in nm2 that each pin's net reaches.

    The net grows from the Metal1 under its pin shapes through contacts to
    gate poly and to source/drain islands, and back up to Metal1, until it
    stops growing.
    """
    layout, _, region = open_cell(gds_path)
    for name, spec in (("Activ", layers.ACTIV), ("GatPoly", layers.GATPOLY),
                       ("Cont", layers.CONT), ("Metal1", layers.METAL1)):
        if layout.find_layer(*spec) is None:
            raise LefError(f"{gds_path}: no {name} {spec[0]}/{spec[1]} layer, so no antenna areas")

    # Conductors
    metal, contacts, poly, activ = (region(spec) for spec in
                                    (layers.METAL1, layers.CONT, layers.GATPOLY, layers.ACTIV))
    gates = activ & poly
    diffusion = (activ - poly).merged()

    # Grow each net to a fixed point
    areas = {}
    for net, shapes in pins.items():
        net_metal = metal.overlapping(shapes)
        while True:
            cuts = contacts.overlapping(net_metal)
            net_poly, net_diffusion = poly.overlapping(cuts), diffusion.overlapping(cuts)
            grown = (net_metal + metal.overlapping(contacts.overlapping(net_poly + net_diffusion))).merged()
            if grown.count() == net_metal.count():
                break
            net_metal = grown
        areas[net] = ((gates & net_poly).area(), net_diffusion.area())
    return areas


def antenna_lines(cell, port, direction, gate_area, diffusion_area, layer):
    """Antenna figures of one signal pin on its pin layer, in the kit's form; refused where they can't be true."""
    if direction not in ("INPUT", "OUTPUT"):
        raise LefError(f"{cell}: signal pin {port} is {direction}, and only inputs and outputs get antenna figures")
    if direction == "INPUT" and not gate_area:
        raise LefError(f"{cell}: input pin {port} reaches no gate, so it has no antenna gate area")
    if direction == "OUTPUT" and not diffusion_area:
        raise LefError(f"{cell}: output pin {port} reaches no source or drain, so it has no antenna diffusion area")
    lines = []
    if diffusion_area:
        lines.append(f"    ANTENNADIFFAREA {um2(diffusion_area)} LAYER {layer} ;")
    if gate_area:
        lines.append("    ANTENNAMODEL OXIDE1 ;")
        lines.append(f"    ANTENNAGATEAREA {um2(gate_area)} LAYER {layer} ;")
    return lines


def shapes_lines(region, indent):
    lines = []
    for polygon in region.each():
        if polygon.is_box():
            box = polygon.bbox()
            lines.append(f"{indent}RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
        else:
            points = " ".join(f"{um(p.x)} {um(p.y)}" for p in polygon.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def macro(entry, template, gds_path, cdl_path, header):
    box, pins, obstruction = read_cell(gds_path)
    if (box.left, box.bottom) != (0, 0):
        raise LefError(f"{gds_path}: boundary origin is not (0, 0)")
    ports, directions, partners = read_pininfo(cdl_path, entry.name)
    if set(ports) != set(pins):
        raise LefError(f"{entry.name}: CDL ports {sorted(ports)} differ from layout pins {sorted(pins)}")
    signals = [port for port in ports if port not in SUPPLIES]
    areas = antenna_areas(gds_path, {port: pins[port] for port in signals}) if signals else {}

    lines = [header, "", "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    if partners:
        lines += ["PROPERTYDEFINITIONS", "  PIN DIFFPAIR STRING ;", "END PROPERTYDEFINITIONS", ""]
    lines += [f"MACRO {entry.name}",
             f"  CLASS {CLASSES.get(entry.cell_class, 'CORE')} ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {entry.name} 0 0 ;",
             f"  SIZE {um(box.width())} BY {um(box.height())} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {template.site_name} ;"]
    for port in ports:
        lines.append(f"  PIN {port}")
        lines.append(f"    DIRECTION {directions[port]} ;")
        lines.append(f"    USE {SUPPLIES.get(port, 'SIGNAL')} ;")
        if port in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        else:
            lines.extend(antenna_lines(entry.name, port, directions[port], *areas[port], template.rail_layer))
        lines.append("    PORT")
        lines.append(f"      LAYER {template.rail_layer} ;")
        lines.extend(shapes_lines(pins[port], "        "))
        lines.append("    END")
        if port in partners:
            lines.append(f'    PROPERTY DIFFPAIR "{partners[port]}" ;')
        lines.append(f"  END {port}")
    if not obstruction.is_empty():
        lines.append("  OBS")
        lines.append(f"    LAYER {template.rail_layer} ;")
        lines.extend(shapes_lines(obstruction, "      "))
        lines.append("  END")
    lines.append(f"END {entry.name}")
    lines.append("")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def site(template, header):
    return "\n".join([header, "", "VERSION 5.7 ;", "",
                      f"SITE {template.site_name}",
                      "  CLASS CORE ;",
                      f"  SYMMETRY {template.site_symmetry} ;",
                      f"  SIZE {um(template.site_width)} BY {um(template.height)} ;",
                      f"END {template.site_name}", "", "END LIBRARY"]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cells.lef",
                                     description="Write LEF macros from the built GDS.")
    parser.add_argument("--template", default="templates/ipvane_tall.toml")
    parser.add_argument("--manifest", default=str(manifest.DEFAULT))
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--cdl", default="cells/cdl")
    parser.add_argument("--out", default="build/lef")
    args = parser.parse_args(argv)

    template = row_template.load(args.template)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # Site definition
    header = f"# Written by python -m cells.lef from {args.template}; do not edit."
    (out / "ipvane_site.lef").write_text(site(template, header))
    print(f"lef: {template.site_name} -> {out / 'ipvane_site.lef'}", flush=True)

    # One macro per built cell
    for entry in manifest.built(args.manifest):
        gds_path = Path(args.gds) / f"{entry.name}.gds"
        header = f"# Written by python -m cells.lef from {gds_path}; do not edit."
        text = macro(entry, template, gds_path, Path(args.cdl) / f"{entry.name}.cdl", header)
        (out / f"{entry.name}.lef").write_text(text)
        print(f"lef: {entry.name} -> {out / (entry.name + '.lef')}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
