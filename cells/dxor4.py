"""Clocked CVSL 4-way XOR."""

from dataclasses import dataclass, fields

import klayout.db as db

from cells import rules
from cells.draw import RowCell, centre_x, moved_device, read_device
from cells.magic import Device
from ipvane import layers

PAD = rules.CONT_SIZE + 2 * rules.CONT_POLY_ENCLOSURE
PAD_HALF = PAD // 2
CONT_HALF = rules.CONT_SIZE // 2
POLY_HALF = rules.GATPOLY_WIDTH // 2
# A contact at a wire's end: the wire runs on one endcap past it
WIRE_END = CONT_HALF + rules.METAL1_ENDCAP
SHORT = rules.VIA1_SIZE // 2 + rules.VIA1_ENCLOSURE
LONG = rules.VIA1_SIZE // 2 + rules.VIA1_ENDCAP
# A gate pin in a gap is one upright landing wide, and tall enough for M1.d
PIN_HEIGHT = -(-rules.METAL1_AREA // (2 * SHORT))


class Dxor4Error(Exception):
    """A 4-way XOR that does not fit the row."""


@dataclass(frozen=True)
class Dxor4Size:
    """One device for each row of the floorplan.

    The four tree levels, the footer MNF, the output NMOS (MNQ and MNQB),
    the output PMOS (MPQ and MPQB), the precharge PMOS (MPC1 and MPC2 as one
    device of two fingers) and the keepers (MT1 and MT2).
    """

    level_a: Device
    level_b: Device
    level_c: Device
    level_d: Device
    footer: Device
    out_n: Device
    out_p: Device
    precharge: Device
    keeper: Device

    def devices(self):
        return [getattr(self, field.name) for field in fields(self)]


SIZES = {
    "ipv_dxor4_1": Dxor4Size(
        level_a=Device("nmos", 0.74, 0.13, 4), level_b=Device("nmos", 0.74, 0.13, 4),
        level_c=Device("nmos", 0.74, 0.13, 4), level_d=Device("nmos", 0.74, 0.13, 2),
        footer=Device("nmos", 0.37, 0.13, 2), out_n=Device("nmos", 0.5, 0.13, 1),
        out_p=Device("pmos", 0.74, 0.13, 1), precharge=Device("pmos", 0.3, 0.13, 2),
        keeper=Device("pmos", 0.15, 0.13, 1)),
}

# Kind and finger count that the floorplan draws for each row
ROLES = {"level_a": ("nmos", 4), "level_b": ("nmos", 4), "level_c": ("nmos", 4), "level_d": ("nmos", 2),
         "footer": ("nmos", 2), "out_n": ("nmos", 1), "out_p": ("pmos", 1), "precharge": ("pmos", 2),
         "keeper": ("pmos", 1)}

# Tree levels left to right: the net of each strip and the gate of each finger.
# Fingers 1 and 3 of a level join on a bar above the Activ, fingers 2 and 4 on
# a bar below it. Level D is drawn mirrored, so that its F strip faces the footer.
TREE = {
    "level_a": (("P0", "N1", "P1", "N2", "P0"), ("A", "AB", "A", "AB")),
    "level_b": (("R0", "P1", "R1", "P0", "R0"), ("B", "BB", "B", "BB")),
    "level_c": (("S1", "R0", "S0", "R1", "S1"), ("C", "CB", "C", "CB")),
    "level_d": (("S0", "F", "S1"), ("DB", "D")),
}

# Tree nets that join on Metal1 below the Activ, and above it, as (level, strip)
LOW_WIRES = {"P1": (("level_a", 2), ("level_b", 1)), "R1": (("level_b", 2), ("level_c", 3)),
             "S1": (("level_c", 4), ("level_d", 2))}
HIGH_WIRES = {"P0": (("level_a", 4), ("level_b", 3)), "R0": (("level_b", 4), ("level_c", 1)),
              "S0": (("level_c", 2), ("level_d", 0)), "F": (("level_d", 1), ("footer", 1))}

# The end strips of a four-finger level join on a poly bar over its gate bar.
JOINED_ENDS = ("level_a", "level_b", "level_c")



def devices(template, name):
    return SIZES[name].devices()




def _place(shapes, left, bottom):
    """The device with its Activ's lower left corner at (left, bottom)."""
    origin = moved_device(shapes, 0, 0)
    return moved_device(shapes, left - origin.activ.left, bottom - origin.activ.bottom)



def _span(low, size):
    return low, low + size


def _box(left, bottom, right, top):
    return db.Region(db.Box(left, bottom, right, top))


def _contact(x, y):
    return db.Box(x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF)


def _track_at_or_after(template, x):
    """The first x track at or right of x."""
    pitch, offset = template.x_track_pitch, template.x_track_offset
    return offset + pitch * -(-(x - offset) // pitch)


class _Misfit(Exception):
    """A NMOS height at which the gate pins do not fit."""


class Rows:
    """Every height of the cell, from the NMOS Activ bottom up."""

    def __init__(self, template, origin, n_bottom):
        t = template
        tracks = t.pin_track_ys()
        self.n_bottom = n_bottom
        self.n_top = n_bottom + max(origin[role].activ.height() for role in TREE)
        self.vss_top = t.vss_y + t.rail_width // 2
        self.vdd_bottom = t.vdd_y - t.rail_width // 2

        # Gate bars: each clears the end caps of the fingers it passes
        reach = rules.GATPOLY_ENDCAP + rules.GATPOLY_SPACE
        self.upper_bar = _span(self.n_top + reach, rules.GATPOLY_WIDTH)
        self.lower_bar = (n_bottom - reach - rules.GATPOLY_WIDTH, n_bottom - reach)

        # Metal1 rows: under the tree, the end-strip poly contacts, over the tree, then higher
        self.low_wire = _span(self.vss_top + rules.METAL1_SPACE_WIDE, rules.METAL1_WIDTH)
        self.end_pad = _span(self.upper_bar[1] + rules.GATPOLY_SPACE, PAD)
        self.end_contact = _span(self.end_pad[0] + rules.CONT_POLY_ENCLOSURE, rules.CONT_SIZE)
        self.middle = _span(self.end_contact[1] + rules.METAL1_SPACE, rules.METAL1_WIDTH)
        self.high = _span(self.middle[1] + rules.METAL1_SPACE, rules.METAL1_WIDTH)
        pc_ys = [y for y in tracks if y - SHORT >= self.high[1] + rules.METAL1_SPACE
                 and y + SHORT + rules.METAL1_SPACE <= self.vdd_bottom]
        if not pc_ys:
            raise _Misfit("no pin track for PC over the tree")
        # PC on the highest track, farthest from the tree's wires
        self.pc_y = pc_ys[-1]
        self.pc_wire = (self.pc_y - SHORT, self.pc_y + SHORT)
        # N2 crosses the tree midway between the tree's wires and PC
        centre = (self.middle[1] + self.pc_wire[0]) // 2 // template.grid * template.grid
        self.n2_wire = _span(centre - rules.METAL1_WIDTH // 2, rules.METAL1_WIDTH)

        # Gate pins in the gaps: the upper net's pad hangs from its bar, its landing on the next track up
        self.gate_pad = (self.upper_bar[1] - PAD, self.upper_bar[1])
        self.upper_contact = _span(self.gate_pad[0] + rules.CONT_POLY_ENCLOSURE, rules.CONT_SIZE)
        pin_height = -(-PIN_HEIGHT // t.grid) * t.grid
        bottom = self.upper_contact[0] - rules.METAL1_ENDCAP
        highs = [y for y in tracks if y - LONG >= bottom]
        if not highs:
            raise _Misfit("no track for the upper gate pin in a gap")
        self.upper_y = highs[0]
        self.upper_metal = (bottom, max(self.upper_contact[1] + rules.METAL1_ENDCAP, self.upper_y + LONG,
                                        bottom + pin_height))
        if self.upper_metal[1] + rules.METAL1_SPACE > self.middle[0]:
            raise _Misfit("upper gate pin in a gap reaches the wires over the tree")

        # The lower net's pad clears the upper pad, and its landing the upper metal
        contact_top = self.gate_pad[0] - rules.GATPOLY_SPACE - rules.CONT_POLY_ENCLOSURE
        metal_top = self.upper_metal[0] - rules.METAL1_SPACE
        self.lower = {}
        for floor_name, floor in (("wire", self.low_wire[1] + rules.METAL1_SPACE),
                                  ("rail", self.vss_top + rules.METAL1_SPACE)):
            lows = [y for y in tracks if floor + LONG <= y <= metal_top - LONG]
            if not lows:
                raise _Misfit("no track for the lower gate pin in a gap")
            y = lows[-1]
            centre = min(y, contact_top - CONT_HALF)
            reach = CONT_HALF + rules.METAL1_ENDCAP
            metal = (min(y - LONG, centre - reach), max(y + LONG, centre + reach))
            if metal[1] > metal_top:
                raise _Misfit("lower gate contact reaches the upper gate pin")
            # Grow to M1.d, upwards first
            short_by = max(0, pin_height - (metal[1] - metal[0]))
            up = min(short_by, metal_top - metal[1])
            metal = (metal[0] - (short_by - up), metal[1] + up)
            if metal[0] < floor:
                raise _Misfit("lower gate contact below its floor")
            self.lower[floor_name] = (y, centre, metal)


def _rows(template, size, origin):
    """The lowest NMOS placement at which every gate pin fits."""
    t = template
    tree = [origin[role] for role in TREE]
    strip_inset = max(p.strips[0].bottom - p.activ.bottom for p in tree)
    lowest = max(t.psd_bands[0][1] + rules.PSD_GATE,
                 t.substrate_tie[1] + rules.GATPOLY_SPACE_ACTIV + rules.GATPOLY_ENDCAP
                 + rules.GATPOLY_SPACE + rules.GATPOLY_WIDTH,
                 t.vss_y + t.rail_width // 2 + rules.METAL1_SPACE_WIDE + rules.METAL1_WIDTH
                 + rules.METAL1_SPACE - strip_inset)
    ceiling = t.nwell_bottom - rules.NWELL_SPACE_NACTIV
    tallest = max(p.activ.height() for p in tree)
    for n_bottom in range(lowest, ceiling - tallest + 1, t.grid):
        try:
            return Rows(t, origin, n_bottom)
        except _Misfit:
            continue
    widths = ", ".join(f"{getattr(size, role).w_um:g}" for role in TREE)
    raise Dxor4Error(f"tree fingers of {widths} um leave no room for the gate pins below NW.d of the NWell")


def _pmos_bottoms(template, size, origin, rows):
    """Activ bottoms of the output, keeper and precharge PMOS, each checked against the VDD rail."""
    t = template
    floor = max(t.psd_bands[1][0] + rules.PSD_GATE, t.nwell_bottom + rules.NWELL_ENCLOSURE_PACTIV)

    def inset(role):
        placed = origin[role]
        return placed.strips[0].bottom - placed.activ.bottom

    bottoms = {
        # Q and QB wires run under the output PMOS and reach the keeper gates under the keepers
        "out_p": max(floor, rows.high[1] + rules.METAL1_SPACE - inset("out_p"),
                     rows.high[1] + rules.POLY_CONT_SPACE_ACTIV),
        "keeper": max(floor, rows.high[1] + rules.METAL1_SPACE - inset("keeper"),
                      rows.high[1] + rules.POLY_CONT_SPACE_ACTIV),
        # The precharge gate bar lies under the precharge PMOS, over the tree's end-strip poly
        "precharge": max(floor, rows.end_pad[1] + rules.GATPOLY_SPACE + rules.GATPOLY_WIDTH
                         + rules.GATPOLY_SPACE_ACTIV),
    }
    names = {"out_p": "output", "keeper": "keeper", "precharge": "precharge"}
    for role, bottom in bottoms.items():
        placed = origin[role]
        drain_top = bottom + placed.strips[1].top - placed.activ.bottom
        if drain_top + rules.METAL1_SPACE > rows.vdd_bottom:
            finger = f"{names[role]} PMOS finger {getattr(size, role).w_um:g} um"
            if bottom > floor:
                widths = ", ".join(f"{getattr(size, level).w_um:g}" for level in TREE)
                raise Dxor4Error(f"tree fingers of {widths} um raise the wires under the {finger}, which "
                                 f"brings its drain Metal1 within M1.b of the VDD rail")
            raise Dxor4Error(f"{finger} brings its drain Metal1 within M1.b of the VDD rail")
        if bottom + placed.activ.height() + rules.PSD_GATE > t.psd_bands[1][1]:
            raise Dxor4Error(f"{names[role]} PMOS finger {getattr(size, role).w_um:g} um needs pSD above "
                             f"the template's band")
    return bottoms


def draw(template, device_paths, name):
    """Output inverters at the ends, the tree levels and the footer between them in one NMOS row.

    Each tree level is one device of shared diffusion. Its end strips join on
    a poly bar over its gate bar, so that the middle strips reach the Metal1
    rows above and below the tree without crossing. The precharge PMOS sits
    over level A with its drains straight above N1 and N2. Every gate pin
    lies in a gap between two levels, on the gap's track.
    """
    size = SIZES[name]
    t = template
    for role, (kind, fingers) in ROLES.items():
        device = getattr(size, role)
        if (device.kind, device.nf) != (kind, fingers):
            raise Dxor4Error(f"{role} must be {kind} with {fingers} fingers, not {device.kind} with {device.nf}")
    raw = {role: read_device(device_paths[getattr(size, role)]) for role in ROLES}
    for role, shapes in raw.items():
        if layers.GATPOLY not in shapes or layers.METAL1 not in shapes:
            raise Dxor4Error(f"{getattr(size, role).name}: device GDS has no gate poly or no Metal1")
    origin = {role: _place(raw[role], 0, 0) for role in ROLES}

    # Vertical plan
    rows = _rows(t, size, origin)
    ceiling = t.nwell_bottom - rules.NWELL_SPACE_NACTIV
    for role in ("footer", "out_n"):
        if rows.n_bottom + origin[role].activ.height() > ceiling:
            raise Dxor4Error(f"{role} finger {getattr(size, role).w_um:g} um reaches within NW.d of the NWell")
    # Gate contacts on the middle row lie over the output NMOS and the footer: N1 and N2 over their
    # sources, QB on the keeper MT2 over the footer. Held to Cnt.e, the sources also keep M1.b to the wires.
    for role, what in (("out_n", "output NMOS"), ("footer", "footer")):
        if rows.n_bottom + origin[role].activ.height() + rules.POLY_CONT_SPACE_ACTIV > rows.middle[0]:
            raise Dxor4Error(f"{what} finger {getattr(size, role).w_um:g} um leaves no room for the gate "
                             f"contacts over it")
    p_bottom = _pmos_bottoms(t, size, origin, rows)

    # Margins at the side edges: Activ space, and the PMOS implant and well inside the template's overhangs
    margin = rules.ACTIV_SPACE // 2
    for role in ("out_p", "keeper"):
        placed = origin[role]
        margin = max(margin, placed.activ.left - placed.shapes[layers.PSD].bbox().left - t.psd_overhang,
                     placed.activ.left - placed.shapes[layers.NWELL].bbox().left - t.nwell_overhang)
    side = min(origin[role].strips[0].left - origin[role].activ.left for role in ROLES)
    gap_half = SHORT + rules.METAL1_SPACE - side
    assert gap_half >= max(PAD_HALF + rules.GATPOLY_SPACE_ACTIV, CONT_HALF + rules.POLY_CONT_SPACE_ACTIV)

    def gate_x(placed, index=0):
        return centre_x(placed.poly[index])

    def strip_x(placed, index):
        return centre_x(placed.strips[index])

    def aligned(role, x, index, bottom, by="gate"):
        """A device whose gate or strip of the given index is centred on x."""
        placed = _place(raw[role], 0, bottom)
        now = gate_x(placed, index) if by == "gate" else strip_x(placed, index)
        return _place(raw[role], x - now, bottom)

    # Left end: MNQ, MPQ over it, then MT1
    mnq = _place(raw["out_n"], margin, rows.n_bottom)
    mpq = aligned("out_p", gate_x(mnq), 0, p_bottom["out_p"])
    mt1 = _place(raw["keeper"], mpq.activ.right + rules.ACTIV_SPACE, p_bottom["keeper"])

    # Level A under the precharge PMOS, whose middle strip sits over A's middle strip
    a_origin, pre_origin = origin["level_a"], origin["precharge"]
    a_left = (mt1.activ.right + rules.ACTIV_SPACE + strip_x(pre_origin, 1) - pre_origin.activ.left
              - strip_x(a_origin, 2) + a_origin.activ.left)
    # Each gap's pin sits on the first track past the device to its left
    gaps = []
    tree = {}
    right = mnq.activ.right
    for role in TREE:
        gaps.append(_track_at_or_after(t, right + gap_half))
        left = gaps[-1] + gap_half if role != "level_a" else max(a_left, gaps[-1] + gap_half)
        tree[role] = _place(raw[role], left, rows.n_bottom)
        right = tree[role].activ.right
    gaps.append(_track_at_or_after(t, right + gap_half))
    footer = _place(raw["footer"], gaps[-1] + gap_half, rows.n_bottom)
    level_a = tree["level_a"]
    pre = aligned("precharge", strip_x(level_a, 2), 1, p_bottom["precharge"], by="strip")

    # Right end: MT2 right of the PC wire's end over the footer's left source, and its gate
    # contact clear of the F wire over the footer's drain; then MPQB over MNQB at the right edge
    pc_column = strip_x(footer, 0)
    mt2_origin = origin["keeper"]
    mt2_left = max(pc_column + WIRE_END + rules.METAL1_SPACE - (mt2_origin.strips[0].left - mt2_origin.activ.left),
                   footer.strips[1].right + rules.METAL1_SPACE + WIRE_END
                   - (strip_x(mt2_origin, 1) - mt2_origin.activ.left))
    mt2 = _place(raw["keeper"], mt2_left, p_bottom["keeper"])
    out_origin = origin["out_n"]
    qb_left = max(footer.activ.right + rules.ACTIV_SPACE, mt2.activ.right + rules.ACTIV_SPACE)
    sites = -(-(qb_left + out_origin.activ.width() + margin) // t.site_width)
    width = sites * t.site_width
    mnqb = _place(raw["out_n"], width - margin - out_origin.activ.width(), rows.n_bottom)
    mpqb = aligned("out_p", gate_x(mnqb), 0, p_bottom["out_p"])
    if mpqb.activ.left < mt2.activ.right + rules.ACTIV_SPACE:
        raise Dxor4Error("output PMOS of QB too close to the keeper MT2")

    # Nets of the strips
    strips = {}
    for role, (nets, _) in TREE.items():
        strips[role] = list(zip(nets, tree[role].strips))
    placed = {"footer": footer, "mnq": mnq, "mnqb": mnqb, "mpq": mpq, "mpqb": mpqb, "pre": pre,
              "mt1": mt1, "mt2": mt2, **tree}
    strips["footer"] = list(zip(("VSS", "F", "VSS"), footer.strips))
    strips["mnq"] = list(zip(("Q", "VSS"), mnq.strips))
    strips["mnqb"] = list(zip(("VSS", "QB"), mnqb.strips))
    strips["mpq"] = list(zip(("Q", "VDD"), mpq.strips))
    strips["mpqb"] = list(zip(("VDD", "QB"), mpqb.strips))
    strips["pre"] = list(zip(("N1", "VDD", "N2"), pre.strips))
    strips["mt1"] = list(zip(("VDD", "N1"), mt1.strips))
    strips["mt2"] = list(zip(("N2", "VDD"), mt2.strips))

    metal, poly, contacts = {}, db.Region(), db.Region()

    def wire(net, left, bottom, right, top):
        metal[net] = metal.get(net, db.Region()) + _box(left, bottom, right, top)

    def column(net, strip, bottom, top):
        wire(net, strip.left, min(bottom, strip.bottom), strip.right, max(top, strip.top))

    for key, pairs in strips.items():
        for net, strip in pairs:
            wire(net, strip.left, strip.bottom, strip.right, strip.top)

    # Supplies
    for key, pairs in strips.items():
        for net, strip in pairs:
            if net == "VSS":
                column(net, strip, t.vss_y, strip.top)
            elif net == "VDD":
                column(net, strip, strip.bottom, t.vdd_y)

    # Tree nets under and over the Activ
    for net, ends in LOW_WIRES.items():
        boxes = [tree[role].strips[index] for role, index in ends]
        for strip in boxes:
            column(net, strip, rows.low_wire[0], strip.top)
        wire(net, boxes[0].left, rows.low_wire[0], boxes[-1].right, rows.low_wire[1])
    for net, ends in HIGH_WIRES.items():
        boxes = [placed[role].strips[index] for role, index in ends]
        for strip in boxes:
            column(net, strip, strip.bottom, rows.middle[1])
        wire(net, boxes[0].left, rows.middle[0], boxes[-1].right, rows.middle[1])

    # End strips of each four-finger level: columns up to a poly bar over the gate bar
    end_y = sum(rows.end_contact) // 2
    for role in JOINED_ENDS:
        level = tree[role]
        first, last = level.strips[0], level.strips[-1]
        for strip in (first, last):
            if strip.width() < rules.CONT_SIZE + 2 * rules.METAL1_ENDCAP:
                raise Dxor4Error(f"{role} strips are too narrow to hold the end contact")
            column(TREE[role][0][0], strip, strip.bottom, rows.end_contact[1])
            contacts.insert(_contact(centre_x(strip), end_y))
        poly.insert(db.Box(centre_x(first) - PAD_HALF, rows.end_pad[0], centre_x(last) + PAD_HALF, rows.end_pad[1]))

    # Gate bars: fingers 1 and 3 over the Activ out to the left gap, 2 and 4 under it out to the right gap
    gate_pins = []
    for number, role in enumerate(TREE):
        level = tree[role]
        upper = level.poly[0::2] if len(level.poly) == 4 else level.poly[:1]
        lower = level.poly[1::2] if len(level.poly) == 4 else level.poly[1:]
        left_gap, right_gap = gaps[number], gaps[number + 1]
        for gate in upper:
            poly.insert(db.Box(gate.left, gate.top, gate.right, rows.upper_bar[1]))
        poly.insert(db.Box(left_gap - PAD_HALF, rows.upper_bar[0], upper[-1].right, rows.upper_bar[1]))
        for gate in lower:
            poly.insert(db.Box(gate.left, rows.lower_bar[0], gate.right, gate.bottom))
        poly.insert(db.Box(lower[0].left, rows.lower_bar[0], right_gap + POLY_HALF, rows.lower_bar[1]))

        # Upper net's pin in the left gap
        net = TREE[role][1][0]
        poly.insert(db.Box(left_gap - PAD_HALF, rows.gate_pad[0], left_gap + PAD_HALF, rows.gate_pad[1]))
        contacts.insert(_contact(left_gap, sum(rows.upper_contact) // 2))
        gate_pins.append((net, _box(left_gap - SHORT, rows.upper_metal[0], left_gap + SHORT, rows.upper_metal[1]),
                          left_gap, rows.upper_y))

        # Lower net's pin in the right gap, over the Metal1 row under the tree where it passes
        net = TREE[role][1][1]
        y, centre, span = rows.lower["wire" if role != "level_d" else "rail"]
        poly.insert(db.Box(right_gap - POLY_HALF, rows.lower_bar[0], right_gap + POLY_HALF, centre))
        poly.insert(db.Box(right_gap - PAD_HALF, centre - PAD_HALF, right_gap + PAD_HALF, centre + PAD_HALF))
        contacts.insert(_contact(right_gap, centre))
        gate_pins.append((net, _box(right_gap - SHORT, span[0], right_gap + SHORT, span[1]), right_gap, y))

    # N1: A's drain strip up to the precharge drain, over to MT1's drain and the output gates
    middle_y = sum(rows.middle) // 2
    high_y = sum(rows.high) // 2
    n1_strip, n2_strip = level_a.strips[1], level_a.strips[3]
    column("N1", n1_strip, n1_strip.bottom, pre.strips[0].top)
    column("N2", n2_strip, n2_strip.bottom, pre.strips[2].top)
    n1_x = strip_x(mnq, 1)
    wire("N1", n1_x - WIRE_END, rows.middle[0], n1_strip.right, rows.middle[1])
    column("N1", mt1.strips[1], rows.middle[0], mt1.strips[1].top)
    contacts.insert(_contact(n1_x, middle_y))

    # N2: from the precharge drain on its own wire to MT2's drain, down to the high row and the output gates
    n2_x = strip_x(mnqb, 0)
    column("N2", pre.strips[2], min(pre.strips[2].bottom, rows.n2_wire[0]), max(pre.strips[2].top, rows.n2_wire[1]))
    wire("N2", pre.strips[2].left, rows.n2_wire[0], mt2.strips[0].right, rows.n2_wire[1])
    column("N2", mt2.strips[0], rows.high[0], max(mt2.strips[0].top, rows.n2_wire[1]))
    wire("N2", mt2.strips[0].left, rows.high[0], n2_x + WIRE_END, rows.high[1])
    contacts.insert(_contact(n2_x, high_y))

    # Output gates: straight poly from NMOS to PMOS, a branch to the contact over the NMOS source
    for n_dev, p_dev, x, y in ((mnq, mpq, n1_x, middle_y), (mnqb, mpqb, n2_x, high_y)):
        gate = n_dev.poly[0]
        poly.insert(db.Box(gate.left, gate.top, gate.right, p_dev.poly[0].bottom))
        poly.insert(db.Box(min(gate.left, x - PAD_HALF), y - PAD_HALF, max(gate.right, x + PAD_HALF), y + PAD_HALF))

    # Q and QB: drain columns, and wires to the keeper gates, Q on the high row and QB under N2
    q_column, qb_column = mnq.strips[0], mnqb.strips[1]
    column("Q", q_column, q_column.bottom, mpq.strips[0].top)
    column("QB", qb_column, qb_column.bottom, mpqb.strips[1].top)
    for keeper, pad_index, y in ((mt1, 0, high_y), (mt2, 1, middle_y)):
        x = strip_x(keeper, pad_index)
        gate = keeper.poly[0]
        poly.insert(db.Box(gate.left, y - PAD_HALF, gate.right, gate.bottom))
        poly.insert(db.Box(min(gate.left, x - PAD_HALF), y - PAD_HALF, max(gate.right, x + PAD_HALF), y + PAD_HALF))
        contacts.insert(_contact(x, y))
    wire("Q", q_column.left, rows.high[0], strip_x(mt1, 0) + WIRE_END, rows.high[1])
    wire("QB", strip_x(mt2, 1) - WIRE_END, rows.middle[0], qb_column.right, rows.middle[1])

    # PC: footer bar and column, precharge bar and column, joined on a wire along the highest pin track
    footer_top = footer.activ.top
    poly.insert(db.Box(footer.poly[0].left, footer_top + rules.GATPOLY_SPACE_ACTIV, footer.poly[-1].right,
                       footer_top + rules.GATPOLY_SPACE_ACTIV + rules.GATPOLY_WIDTH))
    poly.insert(db.Box(pc_column - POLY_HALF, footer_top + rules.GATPOLY_SPACE_ACTIV, footer.poly[0].left,
                       footer_top + rules.GATPOLY_SPACE_ACTIV + rules.GATPOLY_WIDTH))
    poly.insert(db.Box(pc_column - POLY_HALF, footer_top + rules.GATPOLY_SPACE_ACTIV, pc_column + POLY_HALF, rows.pc_y))
    poly.insert(db.Box(pc_column - PAD_HALF, rows.pc_y - PAD_HALF, pc_column + PAD_HALF, rows.pc_y + PAD_HALF))
    contacts.insert(_contact(pc_column, rows.pc_y))
    pc_x = pre.strips[2].right + rules.METAL1_SPACE + WIRE_END
    pre_bar = (pre.activ.bottom - rules.GATPOLY_SPACE_ACTIV - rules.GATPOLY_WIDTH,
               pre.activ.bottom - rules.GATPOLY_SPACE_ACTIV)
    for gate in pre.poly:
        poly.insert(db.Box(gate.left, pre_bar[0], gate.right, gate.bottom))
    poly.insert(db.Box(pre.poly[0].left, pre_bar[0], pc_x + PAD_HALF, pre_bar[1]))
    poly.insert(db.Box(pc_x - POLY_HALF, pre_bar[0], pc_x + POLY_HALF, rows.pc_y))
    poly.insert(db.Box(pc_x - PAD_HALF, rows.pc_y - PAD_HALF, pc_x + PAD_HALF, rows.pc_y + PAD_HALF))
    contacts.insert(_contact(pc_x, rows.pc_y))
    wire("PC", pc_x - WIRE_END, rows.pc_wire[0], pc_column + WIRE_END, rows.pc_wire[1])

    # Cell
    cell = RowCell(name, t, sites)
    cell.boundary()
    cell.wells()
    cell.tie(t.substrate_tie)
    cell.rails()
    for device in placed.values():
        for spec, region in device.shapes.items():
            if spec != layers.METAL1:
                cell.insert(spec, region)
    cell.insert(layers.GATPOLY, poly.merged())
    cell.insert(layers.CONT, contacts)

    # Pins: gate pins in the gaps, PC on its wire, Q and QB on their drain columns
    pins = {net: (region, x, y) for net, region, x, y in gate_pins}
    pc_tracks = [x for x in range(_track_at_or_after(t, pc_x - WIRE_END + LONG), pc_column + WIRE_END - LONG + 1,
                                  t.x_track_pitch)]
    if not pc_tracks:
        raise Dxor4Error("no track crossing on the PC wire")
    pins["PC"] = (metal.pop("PC"), pc_tracks[len(pc_tracks) // 2], rows.pc_y)
    for net, strip, low, high in (("Q", q_column, q_column.bottom, rows.high[0]),
                                  ("QB", qb_column, qb_column.bottom, rows.high[0])):
        x = min(range(_track_at_or_after(t, strip.left - t.x_track_pitch), strip.right + t.x_track_pitch,
                      t.x_track_pitch), key=lambda track: abs(track - centre_x(strip)))
        ys = [y for y in t.pin_track_ys() if y - LONG >= low and y + LONG <= high]
        if not ys:
            raise Dxor4Error(f"no pin track on the {net} column")
        region = metal.pop(net) + _box(min(x - SHORT, strip.left), ys[0] - LONG, max(x + SHORT, strip.right),
                                       ys[0] + LONG)
        pins[net] = (region, x, ys[0])
    for net in ("VSS", "VDD"):
        cell.insert(layers.METAL1, metal.pop(net))
    cell.insert(layers.METAL1, sum(metal.values(), db.Region()).merged())
    for net, (region, x, y) in pins.items():
        cell.net_pin(net, region, x, y)
    return cell
