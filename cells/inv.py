"""Inverter family."""

from cells import stage
from cells.draw import RowCell

# Finger counts and widths of each drive
SIZES = {
    "ipv_inv_8": stage.StageSize(n_fingers=5, n_width_um=1.18, p_fingers=6, p_width_um=1.49),
}


def devices(template, name):
    size = SIZES[name]
    return [size.nmos, size.pmos]


def draw(template, device_paths, name):
    """One ringed stage between the rails, input A and output Y."""
    size = SIZES[name]
    sites = stage.width(template, device_paths, size)
    cell = RowCell(name, template, sites)
    cell.boundary()
    cell.wells()
    cell.tie(template.substrate_tie)
    cell.rails()

    drawn = stage.draw(cell, device_paths, size, 0, sites)
    cell.net_pin("A", drawn.input_metal, *drawn.input_pin)
    cell.net_pin("Y", drawn.output_metal, *drawn.output_pin)
    return cell
