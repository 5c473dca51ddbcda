"""Tap cell ipv_tap."""

import klayout.db as db

from cells import rules
from cells.draw import RowCell
from ipvane import layers

NAME = "ipv_tap"


class TapError(Exception):
    """A tap that the template's numbers can't draw."""


def devices(template, name=NAME):
    return []


def sites(template):
    """Fewest sites that hold a contacted NWell tie at the template's inset from both edges."""
    activ = rules.CONT_SIZE + 2 * rules.CONT_ACTIV_ENCLOSURE
    return -(-(2 * template.nwell_tie_inset + activ) // template.site_width)


def draw(template, device_paths, name=NAME):
    """Substrate tie under VSS, and an NWell tie in a hole of the PMOS pSD band, strapped to VDD."""
    t = template
    cell = RowCell(name, t, sites(t))
    bottom, top = t.nwell_tie
    tie = db.Box(t.nwell_tie_inset, bottom, cell.width - t.nwell_tie_inset, top)

    # Hole in the pSD band around the tie
    hole = db.Box(tie.left - rules.PSD_SPACE_NWELL_TIE, tie.bottom - rules.PSD_SPACE_NWELL_TIE,
                  tie.right + rules.PSD_SPACE_NWELL_TIE, tie.top + rules.PSD_SPACE_NWELL_TIE)
    band = next((b for b in t.psd_bands if b[0] <= hole.bottom and hole.top <= b[1]), None)
    if band is None:
        raise TapError("the NWell tie's pSD hole lies in no pSD band of the template")
    if hole.left + t.psd_overhang < rules.PSD_WIDTH:
        raise TapError(f"pSD beside the tie is {hole.left + t.psd_overhang} nm wide, under pSD.a")
    if min(hole.bottom - band[0], band[1] - hole.top) < rules.PSD_WIDTH:
        raise TapError("pSD below or above the tie is narrower than pSD.a")
    if min(tie.bottom - t.nwell_bottom, t.nwell_top - tie.top) < rules.NWELL_ENCLOSURE_TIE:
        raise TapError("NWell encloses the tie by less than NW.e")

    cell.boundary()
    cell.wells(psd_holes=db.Region(hole))
    cell.tie(t.substrate_tie)
    cell.box(layers.ACTIV, tie.left, tie.bottom, tie.right, tie.top)

    # Contact column, centred, and its strap up to VDD
    half = rules.CONT_SIZE // 2
    pitch = rules.CONT_SIZE + rules.CONT_SPACE
    room = tie.height() - 2 * rules.CONT_ACTIV_ENCLOSURE
    count = (room + rules.CONT_SPACE) // pitch
    if count < 1:
        raise TapError("the NWell tie holds no contact")
    x = (tie.left + tie.right) // 2
    first = (tie.bottom + tie.top) // 2 - (count - 1) * pitch // 2
    for k in range(count):
        y = first + k * pitch
        cell.box(layers.CONT, x - half, y - half, x + half, y + half)
    cell.box(layers.METAL1, x - half, first - half - rules.METAL1_ENDCAP, x + half, t.vdd_y)

    cell.rails()
    return cell
