"""Tap cell ipv_tap."""

from cells.draw import RowCell

NAME = "ipv_tap"
SITES = 1


def devices(template, name=NAME):
    return []


def draw(template, device_paths, name=NAME):
    """Substrate tie under VSS and NWell tie under VDD, one site wide."""
    cell = RowCell(name, template, SITES)
    cell.boundary()
    cell.wells()
    cell.tie(template.substrate_tie)
    cell.tie(template.nwell_tie)
    cell.rails()
    return cell
