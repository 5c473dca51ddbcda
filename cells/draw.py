"""Row cell drawing helpers."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ipvane import layers
from ipvane.template import DBU_PER_UM


def nm(um):
    """A length in um as integer nm."""
    return round(um * DBU_PER_UM)


def centre_x(box):
    return (box.left + box.right) // 2


@dataclass
class Placed:
    """A device's shapes after placement, with its Activ, and its gate poly and Metal1 strips left to right."""

    shapes: dict
    activ: db.Box
    poly: list
    strips: list


def read_device(path):
    """Every layer of a device GDS that holds shapes, merged, by (layer, datatype)."""
    layout = db.Layout()
    layout.read(str(path))
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(layout.top_cell().begin_shapes_rec(index)).merged()
        if not region.is_empty():
            shapes[(info.layer, info.datatype)] = region
    return shapes


def moved_device(shapes, x, y):
    """A device's shapes moved by (x, y), with the boxes the drawing needs."""
    moved = {spec: region.moved(x, y) for spec, region in shapes.items()}

    def boxes(spec):
        return sorted((polygon.bbox() for polygon in moved[spec].each()), key=lambda box: box.left)

    return Placed(shapes=moved, activ=moved[layers.ACTIV].bbox(), poly=boxes(layers.GATPOLY),
                  strips=boxes(layers.METAL1))


class RowCell:
    """One flat row cell of the template, drawn in integer nm."""

    def __init__(self, name, template, sites):
        self.name = name
        self.template = template
        self.sites = sites
        self.width = sites * template.site_width
        self.layout = db.Layout()
        self.layout.dbu = 1.0 / DBU_PER_UM
        self.cell = self.layout.create_cell(name)
        self._layers = {}

    def layer(self, spec):
        if spec not in self._layers:
            self._layers[spec] = self.layout.layer(*spec)
        return self._layers[spec]

    def box(self, spec, left, bottom, right, top):
        self.cell.shapes(self.layer(spec)).insert(db.Box(left, bottom, right, top))

    def insert(self, spec, region):
        self.cell.shapes(self.layer(spec)).insert(region)

    def label(self, spec, text, x, y):
        self.cell.shapes(self.layer(spec)).insert(db.Text(text, db.Trans(db.Vector(x, y))))

    def pin(self, net, left, bottom, right, top):
        """Metal1 with its pin shape and a label at its centre."""
        self.box(layers.METAL1, left, bottom, right, top)
        self.box(layers.METAL1_PIN, left, bottom, right, top)
        self.label(layers.METAL1_TEXT, net, (left + right) // 2, (bottom + top) // 2)

    def net_pin(self, net, region, x, y):
        """A net's Metal1, all of it pin shape, labelled at (x, y)."""
        region = region.merged()
        if region.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).is_empty():
            raise ValueError(f"{self.name}: label {net} at ({x}, {y}) lies off its metal")
        self.insert(layers.METAL1, region)
        self.insert(layers.METAL1_PIN, region)
        self.label(layers.METAL1_TEXT, net, x, y)

    def boundary(self):
        self.box(layers.PR_BOUNDARY, 0, 0, self.width, self.template.height)

    def rails(self):
        """VSS and VDD across the whole cell, each a pin."""
        half = self.template.rail_width // 2
        for net, y in (("VSS", self.template.vss_y), ("VDD", self.template.vdd_y)):
            self.pin(net, 0, y - half, self.width, y + half)

    def wells(self, psd_holes=None):
        """NWell and pSD bands, past both side edges by the template's overhangs."""
        t = self.template
        self.box(layers.NWELL, -t.nwell_overhang, t.nwell_bottom,
                 self.width + t.nwell_overhang, t.nwell_top)
        bands = db.Region()
        for bottom, top in t.psd_bands:
            bands.insert(db.Box(-t.psd_overhang, bottom, self.width + t.psd_overhang, top))
        self.insert(layers.PSD, bands - (psd_holes or db.Region()))

    def tie(self, band):
        """Tie Activ across the cell with one contact at each site centre."""
        bottom, top = band
        self.box(layers.ACTIV, 0, bottom, self.width, top)
        self.site_contacts((bottom + top) // 2)

    def site_contacts(self, y):
        half = nm(layers.CONT_SIZE_UM) // 2
        t = self.template
        for site in range(self.sites):
            x = t.x_track_offset + site * t.x_track_pitch
            self.box(layers.CONT, x - half, y - half, x + half, y + half)

    def place(self, gds_path, x, y, rotation=0):
        """Copy a device GDS flat into the cell at (x, y)."""
        device = db.Layout()
        device.read(str(gds_path))
        if device.dbu != self.layout.dbu:
            raise ValueError(f"{gds_path}: database unit {device.dbu} is not {self.layout.dbu}")
        top = device.top_cell()
        placed = db.Trans(rotation, False, db.Vector(x, y))
        for index in device.layer_indexes():
            info = device.get_info(index)
            target = self.layer((info.layer, info.datatype))
            region = db.Region(top.begin_shapes_rec(index))
            self.cell.shapes(target).insert(region.transformed(placed))

    def write(self, out_dir):
        path = Path(out_dir) / f"{self.name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path
