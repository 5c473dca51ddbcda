"""Fill cells ipv_fill_1 and ipv_fill_2."""

import re

from cells import rules
from cells.draw import RowCell


class FillError(Exception):
    """A fill cell that the name or the template's numbers can't draw."""


def devices(template, name):
    return []


def sites(template, name):
    """Sites of a fill cell, from the count that ends its name."""
    match = re.fullmatch(r"ipv_fill_([1-9][0-9]*)", name)
    if match is None:
        raise FillError(f"'{name}' is no fill cell name of the form ipv_fill_<sites>")
    return int(match.group(1))


def draw(template, device_paths, name):
    """Wells, implant bands, the substrate tie and the rails, and no device."""
    t = template
    cell = RowCell(name, t, sites(t, name))

    # Substrate tie, legal in the cell alone
    bottom, top = t.substrate_tie
    contact = rules.CONT_SIZE + 2 * rules.CONT_ACTIV_ENCLOSURE
    if top - bottom < contact:
        raise FillError(f"the substrate tie is {top - bottom} nm high, too low for a contact with Cnt.c")
    if min(t.x_track_offset, t.site_width - t.x_track_offset) < contact // 2:
        raise FillError(f"a site of {t.site_width} nm holds no contact at its centre with Cnt.c")
    if cell.width * (top - bottom) < rules.ACTIV_AREA:
        raise FillError(f"the substrate tie of {cell.width} x {top - bottom} nm is under Act.d")

    # One site's lower pSD band is under pSD.k on its own. In a row it merges
    # with the bands of the cells beside it, which reach past their edges.
    cell.boundary()
    cell.wells()
    cell.tie(t.substrate_tie)
    cell.rails()
    return cell
