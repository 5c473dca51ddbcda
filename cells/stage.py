"""Ringed inverter stage."""

from dataclasses import dataclass

import klayout.db as db

from cells import rules
from cells.magic import Device
from ipvane import layers

RING_WIDTH = 300
BAR_HEIGHT = rules.CONT_SIZE + 2 * rules.CONT_POLY_ENCLOSURE
JOG_HALF = rules.VIA1_SIZE // 2 + rules.VIA1_ENCLOSURE


class StageError(Exception):
    """A stage that does not fit the row."""


@dataclass(frozen=True)
class StageSize:
    """Finger counts and finger widths of one inverter stage."""

    n_fingers: int
    n_width_um: float
    p_fingers: int
    p_width_um: float
    length_um: float = 0.13

    @property
    def nmos(self):
        return Device("nmos", self.n_width_um, self.length_um, self.n_fingers)

    @property
    def pmos(self):
        return Device("pmos", self.p_width_um, self.length_um, self.p_fingers)


@dataclass
class Stage:
    """What a drawn stage leaves for the cell: its nets' Metal1 and pin points."""

    input_metal: db.Region
    output_metal: db.Region
    input_pin: tuple
    output_pin: tuple
    column_half: int
    right: int


def _device_region(paths, device, spec):
    layout = db.Layout()
    layout.read(str(paths[device]))
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def _box(left, bottom, right, top):
    return db.Region(db.Box(left, bottom, right, top))


def _strips(region):
    """Source and drain Metal1 strips, left to right."""
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)


def _tracks(template, low, high, half):
    """Track coordinates x whose landing [x - half, x + half] lies in [low, high]."""
    pitch, offset = template.x_track_pitch, template.x_track_offset
    first = -(-(low + half - offset) // pitch)
    return [offset + pitch * j for j in range(first, (high - half - offset) // pitch + 1)]


def width(template, paths, size):
    """Sites that the stage needs, with margins that let any two cells abut."""
    n_activ = _device_region(paths, size.nmos, layers.ACTIV).bbox().width()
    p_activ = _device_region(paths, size.pmos, layers.ACTIV).bbox().width()
    ring = n_activ + 2 * (rules.ACTIV_SPACE + RING_WIDTH)
    ring_margin = rules.PSD_SPACE // 2 + rules.PSD_ENCLOSURE_PWELL
    span = max(ring + 2 * ring_margin, p_activ + rules.ACTIV_SPACE)
    return -(-span // template.site_width)


def draw(cell, paths, size, left, sites):
    """Draw one ringed stage in sites [left, left + sites) of the cell.

    The NMOS fingers lie in a closed P+ ring whose lower side is the
    substrate tie under VSS. No poly crosses the ring, so the input reaches
    the NMOS and PMOS poly bars through Metal1 over the ring's upper side.
    """
    t = cell.template
    x0 = left * t.site_width
    centre = x0 + sites * t.site_width // 2

    # Vertical plan from the template and the rules
    n_bottom = t.psd_bands[0][1] + rules.PSD_GATE
    n_top = n_bottom + round(size.n_width_um * 1000)
    ring_top = t.nwell_bottom - rules.NWELL_SPACE_SUBSTRATE_TIE
    ring_bottom = ring_top - RING_WIDTH
    n_bar = (n_top + rules.GATPOLY_SPACE_ACTIV, n_top + rules.GATPOLY_SPACE_ACTIV + BAR_HEIGHT)
    if n_bar[1] + rules.GATPOLY_SPACE_ACTIV > ring_bottom:
        raise StageError(f"NMOS finger {size.n_width_um} um leaves no room for the poly bar under the ring")
    p_bottom = t.psd_bands[1][0] + rules.PSD_GATE
    p_top = p_bottom + round(size.p_width_um * 1000)
    if p_top + rules.PSD_GATE > t.psd_bands[1][1]:
        raise StageError(f"PMOS finger {size.p_width_um} um needs pSD above the template's band")
    p_bar = (p_bottom - rules.GATPOLY_SPACE_ACTIV - BAR_HEIGHT, p_bottom - rules.GATPOLY_SPACE_ACTIV)

    # Devices, centred
    placed = {}
    for device, bottom in ((size.nmos, n_bottom), (size.pmos, p_bottom)):
        activ = _device_region(paths, device, layers.ACTIV).bbox()
        x = centre - (activ.left + activ.right) // 2
        y = bottom - activ.bottom
        cell.place(paths[device], x, y)
        shift = db.Trans(db.Vector(x, y))
        placed[device.kind] = {
            "activ": activ.transformed(shift),
            "gates": sorted((p.bbox() for p in
                             (_device_region(paths, device, layers.ACTIV)
                              & _device_region(paths, device, layers.GATPOLY)).transformed(shift).each()),
                            key=lambda box: box.left),
            "strips": _strips(_device_region(paths, device, layers.METAL1).transformed(shift)),
        }
    n, p = placed["nmos"], placed["pmos"]
    rail_bottom = t.vdd_y - t.rail_width // 2
    if max(strip.top for strip in p["strips"][1::2]) + rules.METAL1_SPACE > rail_bottom:
        raise StageError(f"PMOS finger {size.p_width_um} um brings its drain Metal1 within M1.b of the VDD rail")

    # Ring Activ and pSD
    ring_left = n["activ"].left - rules.ACTIV_SPACE - RING_WIDTH
    ring_right = n["activ"].right + rules.ACTIV_SPACE + RING_WIDTH
    if ring_left - rules.PSD_ENCLOSURE_PWELL < x0 + rules.PSD_SPACE // 2:
        raise StageError("ring too close to the stage edge")
    ring = (_box(ring_left, t.substrate_tie[0], ring_left + RING_WIDTH, ring_top)
            + _box(ring_right - RING_WIDTH, t.substrate_tie[0], ring_right, ring_top)
            + _box(ring_left, ring_bottom, ring_right, ring_top)).merged()
    cell.insert(layers.ACTIV, ring)
    cell.insert(layers.PSD, ring.sized(rules.PSD_ENCLOSURE_PWELL))

    # Poly bars joining the gates, one input contact at the left of each
    half = rules.CONT_SIZE // 2
    n_contact_x = (n["strips"][0].left + n["strips"][0].right) // 2
    p_contact_x = (p["strips"][0].left + p["strips"][0].right) // 2
    n_contact = db.Box(n_contact_x - half, n_bar[0] + rules.CONT_POLY_ENCLOSURE,
                       n_contact_x + half, n_bar[1] - rules.CONT_POLY_ENCLOSURE)
    p_contact = db.Box(p_contact_x - half, p_bar[0] + rules.CONT_POLY_ENCLOSURE,
                       p_contact_x + half, p_bar[1] - rules.CONT_POLY_ENCLOSURE)
    cell.box(layers.GATPOLY, n_contact.left - rules.CONT_POLY_ENCLOSURE, n_bar[0], n["gates"][-1].right, n_bar[1])
    cell.box(layers.GATPOLY, p_contact.left - rules.CONT_POLY_ENCLOSURE, p_bar[0], p["gates"][-1].right, p_bar[1])
    for contact in (n_contact, p_contact):
        cell.box(layers.CONT, contact.left, contact.bottom, contact.right, contact.top)

    # Sources to the rails, drains to the output buses
    n_sources, n_drains = n["strips"][0::2], n["strips"][1::2]
    p_sources, p_drains = p["strips"][0::2], p["strips"][1::2]
    n_bus = _box(n_drains[0].left, n_top + 130, n_drains[-1].right, n_top + 390)
    p_bus = _box(p_drains[0].left, p_bottom - 360, p_drains[-1].right, p_bottom - 110)
    rails = db.Region()
    for strip in n_sources:
        rails += _box(strip.left, t.vss_y, strip.right, strip.top)
    for strip in p_sources:
        rails += _box(strip.left, strip.bottom, strip.right, t.vdd_y)
    output = n_bus + p_bus
    for strip in n_drains:
        output += _box(strip.left, strip.bottom, strip.right, n_bus.bbox().top)
    for strip in p_drains:
        output += _box(strip.left, p_bus.bbox().bottom, strip.right, strip.top)

    # Input: up from the NMOS bar, a jog on a pin track, up to the PMOS bar
    jog_half = JOG_HALF
    landing_half = rules.VIA1_SIZE // 2 + rules.VIA1_ENDCAP
    jog_ys = [y for y in t.pin_track_ys()
              if y - jog_half >= n_bus.bbox().top + rules.METAL1_SPACE
              and y + jog_half <= p_bus.bbox().bottom - rules.METAL1_SPACE]
    if not jog_ys:
        raise StageError("no pin track between the output buses")
    jog_y = jog_ys[0]
    n_column = (n["strips"][0].left, n["strips"][0].right)
    p_column = (p["strips"][0].left, p["strips"][0].right)
    jog_left, jog_right = min(n_column[0], p_column[0]), max(n_column[1], p_column[1])
    input_x = _tracks(t, jog_left, jog_right, landing_half)
    if not input_x:
        # Stretch the jog right to the next track.
        input_x = _tracks(t, jog_left, jog_right + t.x_track_pitch, landing_half)[:1]
        jog_right = input_x[0] + landing_half
    input_metal = (_box(n_column[0], n_contact.bottom, n_column[1], jog_y + jog_half)
                   + _box(jog_left, jog_y - jog_half, jog_right, jog_y + jog_half)
                   + _box(p_column[0], jog_y - jog_half, p_column[1], p_contact.top)).merged()

    # Output column on the track nearest the middle of the buses
    bus_left = max(n_bus.bbox().left, p_bus.bbox().left, jog_right + rules.METAL1_SPACE)
    bus_right = min(n_bus.bbox().right, p_bus.bbox().right)
    column_half = (n_drains[0].right - n_drains[0].left) // 2
    candidates = _tracks(t, bus_left, bus_right, column_half)
    if not candidates:
        raise StageError("no track for the output column")
    middle = (bus_left + bus_right) // 2
    output_x = min(candidates, key=lambda x: (abs(x - middle), x))
    output += _box(output_x - column_half, n_bus.bbox().bottom, output_x + column_half, p_bus.bbox().top)

    # Ring contacts and straps to VSS, below the input jog
    strap_top = jog_y - jog_half - rules.METAL1_SPACE
    pitch = rules.CONT_SIZE + rules.CONT_SPACE
    for side in (ring_left, ring_right - RING_WIDTH):
        x = side + RING_WIDTH // 2
        y = t.substrate_tie[1] + rules.CONT_SPACE + half
        top = y
        while y + half + rules.METAL1_ENDCAP <= strap_top:
            cell.box(layers.CONT, x - half, y - half, x + half, y + half)
            top = y
            y += pitch
        rails += _box(x - half, t.vss_y, x + half, top + half + rules.METAL1_ENDCAP)

    cell.insert(layers.METAL1, rails)
    return Stage(input_metal=input_metal, output_metal=output.merged(),
                 input_pin=(input_x[0], jog_y), output_pin=(output_x, jog_y),
                 column_half=column_half, right=x0 + sites * t.site_width)
