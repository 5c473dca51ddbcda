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


def check_row_margins(template, layout):
    """Devices, wiring and bands that let any two cells abut, and nothing above Metal1."""
    far = 10 * template.height
    right = region(layout, layers.PR_BOUNDARY).bbox().width()
    activ = region(layout, layers.ACTIV)
    psd, nwell = region(layout, layers.PSD), region(layout, layers.NWELL)
    substrate, pmos_band = template.psd_bands
    nmos = (activ - psd - nwell).bbox()
    pmos = (activ & psd & nwell).bbox()
    print(f"NMOS Activ {nmos}, PMOS Activ {pmos}")
    assert nmos.bottom >= substrate[1] + rules.PSD_GATE
    assert nmos.top + rules.NWELL_SPACE_NACTIV <= template.nwell_bottom
    assert pmos.bottom >= pmos_band[0] + rules.PSD_GATE and pmos.top <= pmos_band[1] - rules.PSD_GATE

    # Margins to the side edges
    devices = activ - db.Region(db.Box(-far, template.substrate_tie[0], far, template.substrate_tie[1]))
    assert devices.bbox().left >= rules.ACTIV_SPACE // 2 and devices.bbox().right <= right - rules.ACTIV_SPACE // 2
    half = template.rail_width // 2
    wiring = region(layout, layers.METAL1) - db.Region(db.Box(-far, template.vss_y - half, far, template.vss_y + half))
    wiring -= db.Region(db.Box(-far, template.vdd_y - half, far, template.vdd_y + half))
    inset = rules.METAL1_SPACE // 2
    assert wiring.bbox().left >= inset and wiring.bbox().right <= right - inset

    # Bands at both side edges
    for x in (0, right):
        edge = psd & db.Region(db.Box(x - 1, -far, x + 1, far))
        assert sorted((p.bbox().bottom, p.bbox().top) for p in edge.each()) == list(template.psd_bands)
        wells = nwell & db.Region(db.Box(x - 1, -far, x + 1, far))
        assert [(p.bbox().bottom, p.bbox().top) for p in wells.each()] == [(template.nwell_bottom, template.nwell_top)]
    for spec in (layers.VIA1, layers.METAL2):
        assert region(layout, spec).is_empty(), spec
