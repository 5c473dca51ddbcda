"""Shared reads of drawn cells."""

import klayout.db as db

from cells import magic, rules
from ipvane import layers


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def draw_sized(generator, template, name, size, devices, folder):
    """Draw one cell of a generator with a size in place of its table's entry, and read it back."""
    paths = magic.generate(devices, folder / "magic")
    saved = generator.SIZES.get(name)
    generator.SIZES[name] = size
    try:
        path = generator.draw(template, paths, name).write(folder / "gds")
    finally:
        if saved is None:
            del generator.SIZES[name]
        else:
            generator.SIZES[name] = saved
    return read(path)


def region(layout, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def labels(layout):
    """Metal1 labels by net, as points."""
    texts = layout.top_cell().begin_shapes_rec(layout.find_layer(*layers.METAL1_TEXT))
    return {shape.shape().text_string: shape.shape().text.transformed(shape.trans()) for shape in texts.each()}


def point(label):
    return db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1))


def rings(layout):
    """P+ substrate-tie Activ outside NWell, merged."""
    activ, psd = region(layout, layers.ACTIV), region(layout, layers.PSD)
    return ((activ & psd) - region(layout, layers.NWELL)).merged()


def ring_holes(layout):
    """Every hole of the rings, as one region each."""
    return [db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            for polygon in rings(layout).each() for index in range(polygon.holes())]


def nmos_groups(layout):
    """NMOS gates grouped by the poly bar that joins them."""
    gates = (region(layout, layers.ACTIV) & region(layout, layers.GATPOLY)) - region(layout, layers.NWELL)
    poly = region(layout, layers.GATPOLY)
    return [gates & db.Region(bar) for bar in poly.interacting(gates).each()]


def track_crossings(template, layout, net):
    """Track crossings whose Via1 landing lies inside the net's pin shape."""
    pin = region(layout, layers.METAL1_PIN).interacting(point(labels(layout)[net]))
    short = rules.VIA1_SIZE // 2 + rules.VIA1_ENCLOSURE
    long = rules.VIA1_SIZE // 2 + rules.VIA1_ENDCAP
    width = region(layout, layers.PR_BOUNDARY).bbox().width()
    found = set()
    for y in template.pin_track_ys():
        for j in range(width // template.x_track_pitch):
            x = template.x_track_offset + j * template.x_track_pitch
            for half_x, half_y in ((short, long), (long, short)):
                if (db.Region(db.Box(x - half_x, y - half_y, x + half_x, y + half_y)) - pin).is_empty():
                    found.add((x, y))
    return sorted(found)
