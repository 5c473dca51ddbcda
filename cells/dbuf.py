"""CVSL differential buffer."""

from dataclasses import dataclass

import klayout.db as db

from cells import rules
from cells.draw import RowCell, centre_x, moved_device, read_device
from cells.magic import Device
from ipvane import layers

PAD = rules.CONT_SIZE + 2 * rules.CONT_POLY_ENCLOSURE
CONT_HALF = rules.CONT_SIZE // 2
MIRROR = db.Trans(db.Trans.M90)


class DbufError(Exception):
    """A buffer that does not fit the row."""


@dataclass(frozen=True)
class DbufSize:
    """The four devices of one half: tree, load and output inverter."""

    tree: Device
    load: Device
    out_n: Device
    out_p: Device

    def devices(self):
        return [self.tree, self.load, self.out_n, self.out_p]


# MN1, MP1, MNQ and MPQ of the left half; the right half mirrors them
SIZES = {
    "ipv_dbuf_2": DbufSize(tree=Device("nmos", 0.74, 0.13, 2), load=Device("pmos", 0.74, 0.13, 1),
                           out_n=Device("nmos", 0.74, 0.13, 2), out_p=Device("pmos", 1.12, 0.13, 2)),
}



def devices(template, name):
    return SIZES[name].devices()




def _box(left, bottom, right, top):
    return db.Region(db.Box(left, bottom, right, top))



def _contact(x, y):
    """A contact centred on (x, y)."""
    return db.Box(x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF)


def _span(low, size):
    """An interval of the given size that starts at low."""
    return low, low + size


def draw(template, device_paths, name):
    """Tree, cross-coupled load and output inverter in each half, mirrored about the centre.

    Every shape of Activ, GatPoly and Metal1 is drawn in the left half and
    mirrored. Only contacts differ between the halves: they decide which of
    the mirrored poly and Metal1 pieces carry N1 and which N2, so that N1
    crosses the centre on Metal1 and N2 on poly.
    """
    size = SIZES[name]
    t = template
    raw = {device: read_device(device_paths[device]) for device in size.devices()}
    for device in size.devices():
        if layers.GATPOLY not in raw[device] or layers.METAL1 not in raw[device]:
            raise DbufError(f"{device.name}: device GDS has no gate poly or no Metal1")

    # Vertical plan from the template and the rules
    n_bottom = t.psd_bands[0][1] + rules.PSD_GATE

    def at(device, bottom, x_strip=None, x_activ=None):
        """A device with its Activ at bottom, and its last strip centred on x_strip or its Activ from x_activ."""
        origin = moved_device(raw[device], 0, 0)
        y = bottom - origin.activ.bottom
        if x_strip is not None:
            return moved_device(raw[device], x_strip - centre_x(origin.strips[-1]), y)
        return moved_device(raw[device], x_activ - origin.activ.left, y)

    # NMOS: the tree shares its inner source with the other half, the output device its outer one
    tree = at(size.tree, n_bottom, x_strip=0)
    out_n = at(size.out_n, n_bottom, x_strip=centre_x(tree.strips[0]))
    n_top = tree.activ.top
    n_strip_top = tree.strips[0].top

    # The A contact over the NMOS, and its pin landing on the first track above
    bar = _span(n_top + rules.GATPOLY_SPACE_ACTIV, rules.GATPOLY_WIDTH)
    a_contact = _span(max(n_top + rules.POLY_CONT_SPACE_ACTIV,
                          n_strip_top + rules.METAL1_SPACE + rules.METAL1_ENDCAP), rules.CONT_SIZE)
    a_metal = (a_contact[0] - rules.METAL1_ENDCAP, a_contact[1] + rules.METAL1_ENDCAP)
    short = rules.VIA1_SIZE // 2 + rules.VIA1_ENCLOSURE
    long = rules.VIA1_SIZE // 2 + rules.VIA1_ENDCAP
    a_y = min(y for y in t.pin_track_ys() if y - long >= a_metal[0])

    def below_pmos(p_bottom):
        """The load, and under the PMOS the contacts of the load gate pads G, the branch Z and the bar P."""
        load = at(size.load, p_bottom, x_strip=0)
        g_top = min(p_bottom - rules.POLY_CONT_SPACE_ACTIV,
                    load.strips[0].bottom - rules.METAL1_SPACE - rules.METAL1_ENDCAP)
        g_contact = (g_top - rules.CONT_SIZE, g_top)
        z_contact = _span(g_contact[0] - rules.CONT_POLY_ENCLOSURE - rules.GATPOLY_SPACE
                          - rules.CONT_POLY_ENCLOSURE - rules.CONT_SIZE, rules.CONT_SIZE)
        p_contact = _span(z_contact[0] - rules.CONT_POLY_ENCLOSURE - rules.GATPOLY_SPACE
                          - rules.CONT_POLY_ENCLOSURE - rules.CONT_SIZE, rules.CONT_SIZE)
        return load, g_contact, z_contact, p_contact

    # PMOS as low as the band allows, raised until the side island over the
    # P contact clears the A pin landing. The load shares its source with the other half.
    p_bottom = t.psd_bands[1][0] + rules.PSD_GATE
    island_bottom = below_pmos(p_bottom)[3][0] - rules.METAL1_ENDCAP
    p_bottom += max(0, a_y + long + rules.METAL1_SPACE - island_bottom)
    load, g_contact, z_contact, p_contact = below_pmos(p_bottom)
    p_strip_bottom = load.strips[0].bottom
    rail_bottom = t.vdd_y - t.rail_width // 2
    if load.activ.top + rules.PSD_GATE > t.psd_bands[1][1]:
        raise DbufError(f"load PMOS finger {size.load.w_um} um needs pSD above the template's band")
    if load.strips[0].top + rules.METAL1_SPACE > rail_bottom:
        raise DbufError(f"load PMOS finger {size.load.w_um} um brings its drain Metal1 within M1.b of the VDD rail")

    def pad(contact):
        return contact[0] - rules.CONT_POLY_ENCLOSURE, contact[1] + rules.CONT_POLY_ENCLOSURE

    g_pad, z_pad, p_pad = pad(g_contact), pad(z_contact), pad(p_contact)
    if p_pad[0] - rules.GATPOLY_SPACE < pad(a_contact)[1]:
        raise DbufError("no room for the poly crossing between the input contact and the load gates")
    crossing = (z_contact[0] - rules.METAL1_ENDCAP, g_contact[1] + rules.METAL1_ENDCAP)

    # Metal1 inside out: the crossing block M over the load gates, then the N1 column
    gate_x = centre_x(load.poly[0])
    if gate_x + PAD // 2 > -rules.GATPOLY_SPACE // 2:
        raise DbufError("load gate pads of the two halves are too close")
    block_left = gate_x - CONT_HALF
    n1_upper = (block_left - rules.METAL1_SPACE - rules.METAL1_WIDTH, block_left - rules.METAL1_SPACE)
    n1_strip = load.strips[0]
    if n1_upper[1] <= n1_strip.left:
        raise DbufError("N1 column misses the load's drain")

    # Output PMOS as far out as the row allows. Its own pSD reaches past its
    # Activ and must stay within the band's overhang at the side edge.
    origin = at(size.out_p, p_bottom, x_activ=0)
    psd_reach = origin.activ.left - origin.shapes[layers.PSD].bbox().left
    margin = max(rules.ACTIV_SPACE // 2, psd_reach - t.psd_overhang)
    # Farthest in it may sit: Activ space to the load, room for the side island beside N1
    poly_right = (n1_upper[0] - rules.METAL1_SPACE - rules.CONT_SIZE - rules.CONT_POLY_ENCLOSURE
                  - rules.GATPOLY_SPACE)
    shift = min(load.activ.left - rules.ACTIV_SPACE - origin.activ.right, poly_right - origin.poly[-1].right)
    p_half = margin - shift
    n_half = rules.ACTIV_SPACE // 2 - out_n.activ.left
    sites = -(-2 * max(p_half, n_half) // t.site_width)
    half = sites * t.site_width // 2
    out_p = at(size.out_p, p_bottom, x_activ=-half + margin)
    if out_p.activ.top + rules.PSD_GATE > t.psd_bands[1][1]:
        raise DbufError(f"output PMOS finger {size.out_p.w_um} um needs pSD above the template's band")
    if out_p.strips[1].top + rules.METAL1_SPACE > rail_bottom:
        raise DbufError(f"output PMOS finger {size.out_p.w_um} um brings its drain Metal1 within M1.b of the VDD rail")

    cell = RowCell(name, t, sites)
    cell.boundary()
    cell.wells()
    cell.tie(t.substrate_tie)
    cell.rails()
    left = {}

    def add(spec, region):
        left[spec] = left.get(spec, db.Region()) + region

    for placed in (tree, out_n, load, out_p):
        for spec, region in placed.shapes.items():
            add(spec, region)

    # Sources to the rails
    for strip in (out_n.strips[0], out_n.strips[2], tree.strips[2]):
        add(layers.METAL1, _box(strip.left, t.vss_y, strip.right, strip.top))
    for strip in (out_p.strips[0], out_p.strips[2], load.strips[1]):
        add(layers.METAL1, _box(strip.left, strip.bottom, strip.right, t.vdd_y))

    # Input A: poly bar under the tree's gates, contact left of them
    a_gates = tree.poly
    add(layers.GATPOLY, _box(a_gates[0].left, bar[0], a_gates[-1].right, bar[1]))
    a_pad_left = out_n.poly[-1].right + rules.GATPOLY_SPACE
    if a_pad_left + PAD < a_gates[0].left:
        raise DbufError("input contact pad misses the tree's gate")
    a_x = a_pad_left + PAD // 2
    add(layers.GATPOLY, _box(a_pad_left, a_contact[0] - rules.CONT_POLY_ENCLOSURE,
                             a_pad_left + PAD, a_contact[1] + rules.CONT_POLY_ENCLOSURE))
    a_contact_box = _contact(a_x, sum(a_contact) // 2)

    # Output Q: column between the NMOS and PMOS drains
    q_left = max(out_n.strips[1].left, out_p.strips[1].left)
    q_right = min(out_n.strips[1].right, out_p.strips[1].right)
    if q_right - q_left < rules.METAL1_WIDTH:
        raise DbufError("output drains of NMOS and PMOS do not line up")
    q_metal = (db.Region(out_n.strips[1]) + db.Region(out_p.strips[1])
               + _box(q_left, n_strip_top, q_right, p_strip_bottom))

    # Output gates N1: one poly bar over the NMOS, columns up to the PMOS gates
    q_polys = out_n.poly + out_p.poly
    add(layers.GATPOLY, _box(min(p.left for p in q_polys), bar[0], max(p.right for p in q_polys), bar[1]))
    for gate in out_p.poly:
        add(layers.GATPOLY, _box(gate.left, bar[0], gate.right, gate.bottom))
    if out_n.poly[-1].right + rules.GATPOLY_SPACE > a_pad_left:
        raise DbufError("input contact pad too close to the output gates")

    # Pin landings on track crossings
    a_tracks = [x - half for x in _track_xs(t, sites)
                if x - half - short >= q_right + rules.METAL1_SPACE and x - half + short <= a_contact_box.right]
    if not a_tracks:
        raise DbufError("no track for the input pin")
    a_track = min(a_tracks, key=lambda x: abs(x - a_x))
    a_metal_region = (_box(a_track - short, a_metal[0], a_contact_box.right, a_metal[1])
                      + _box(a_track - short, a_metal[0], a_track + short, a_y + long))
    q_track = min((x - half for x in _track_xs(t, sites)), key=lambda x: abs(x - (q_left + q_right) // 2))
    q_y = min(y for y in t.pin_track_ys() if y - long >= n_strip_top + rules.METAL1_SPACE)
    q_metal += _box(min(q_track - short, q_left), q_y - long, max(q_track + short, q_right), q_y + long)
    if not q_metal.separation_check(a_metal_region, rules.METAL1_SPACE).is_empty():
        raise DbufError("output pin landing too close to the input pin")

    # N1 column: up from the tree's drain beside the input contact, over to the load's drain
    n1_lower = (a_contact_box.right + rules.METAL1_SPACE, a_contact_box.right + rules.METAL1_SPACE + rules.METAL1_WIDTH)
    jog = a_metal[1] + rules.METAL1_SPACE
    if not (n1_lower[0] < n1_upper[1] and n1_upper[0] < n1_lower[1]):
        raise DbufError("N1 column can't jog between the input contact and the crossing")
    if jog + rules.METAL1_WIDTH + rules.METAL1_SPACE > crossing[0]:
        raise DbufError("N1 column jog too close to the crossing block")
    add(layers.METAL1, _box(n1_lower[0], n_strip_top, n1_lower[1], jog + rules.METAL1_WIDTH))
    add(layers.METAL1, _box(n1_upper[0], jog, n1_upper[1], n1_strip.bottom + rules.METAL1_WIDTH))

    # Load gate G1: pad under the crossing block, branch out to a side pad under the island
    g_outer_left = out_p.poly[-1].right + rules.GATPOLY_SPACE
    g_right = gate_x + PAD // 2
    add(layers.GATPOLY, _box(g_outer_left, g_pad[0], g_right, g_pad[1]))
    add(layers.GATPOLY, _box(load.poly[0].left, g_pad[0], load.poly[0].right, load.poly[0].bottom))
    island = _span(g_outer_left + rules.CONT_POLY_ENCLOSURE, rules.CONT_SIZE)
    if island[1] + rules.METAL1_SPACE > n1_upper[0]:
        raise DbufError("no room for the side island between the output gates and N1")
    island_x = sum(island) // 2
    add(layers.METAL1, _box(island[0], p_contact[0] - rules.METAL1_ENDCAP, island[1],
                            g_contact[1] + rules.METAL1_ENDCAP))

    # Z: branch of the output gates under N1 to a pad under the crossing block
    add(layers.GATPOLY, _box(out_p.poly[-1].left, z_pad[0], g_right, z_pad[1]))
    # P: poly across the centre from side pad to side pad
    add(layers.GATPOLY, _box(g_outer_left, p_pad[0], -g_outer_left, p_pad[1]))
    # M: Metal1 block across the centre over the load gate and Z pads
    add(layers.METAL1, _box(block_left, crossing[0], -block_left, crossing[1]))

    # Contacts common to both halves
    n1_x = (n1_upper[0] + n1_upper[1]) // 2
    z_y, g_y, p_y = sum(z_contact) // 2, sum(g_contact) // 2, sum(p_contact) // 2
    for box in (a_contact_box, _contact(n1_x, z_y), _contact(island_x, g_y)):
        add(layers.CONT, db.Region(box))

    # Mirror the left half onto the right
    for spec, region in left.items():
        both = (region + region.transformed(MIRROR)).merged()
        cell.insert(spec, both.moved(half, 0))

    # Cross-coupling contacts, on one side only
    # N2 crosses on P: N2 column onto P, P onto the left island, island onto G1.
    # N1 crosses on M: Z, part of the output gates' N1 poly, onto M, M onto G2.
    for box in (_contact(island_x, p_y), _contact(gate_x, z_y), _contact(-gate_x, g_y), _contact(-n1_x, p_y)):
        cell.box(layers.CONT, box.left + half, box.bottom, box.right + half, box.top)

    # Pins
    cell.net_pin("A", a_metal_region.moved(half, 0), a_track + half, a_y)
    cell.net_pin("AB", a_metal_region.transformed(MIRROR).moved(half, 0), -a_track + half, a_y)
    cell.net_pin("Q", q_metal.moved(half, 0), q_track + half, q_y)
    cell.net_pin("QB", q_metal.transformed(MIRROR).moved(half, 0), -q_track + half, q_y)
    return cell


def _track_xs(template, sites):
    return [template.x_track_offset + j * template.x_track_pitch for j in range(sites)]
