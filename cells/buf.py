"""Buffer family."""

import klayout.db as db

from cells import stage
from cells.draw import RowCell
from ipvane import layers

# Finger counts and widths of each drive, first stage then output stage
SIZES = {
    "ipv_buf_16": (stage.StageSize(n_fingers=4, n_width_um=1.11, p_fingers=6, p_width_um=1.12),
                   stage.StageSize(n_fingers=9, n_width_um=1.31, p_fingers=12, p_width_um=1.49)),
}


def devices(template, name):
    return [device for size in SIZES[name] for device in (size.nmos, size.pmos)]


def draw(template, device_paths, name):
    """Two ringed stages side by side, input A and output X."""
    first, second = SIZES[name]
    first_sites = stage.width(template, device_paths, first)
    second_sites = stage.width(template, device_paths, second)
    cell = RowCell(name, template, first_sites + second_sites)
    cell.boundary()
    cell.wells()
    cell.tie(template.substrate_tie)
    cell.rails()

    front = stage.draw(cell, device_paths, first, 0, first_sites)
    back = stage.draw(cell, device_paths, second, first_sites, second_sites)

    # Join the first stage's output column to the second stage's input jog
    column_x, jog_y = front.output_pin
    link = db.Region(db.Box(column_x - front.column_half, jog_y - stage.JOG_HALF,
                            back.input_pin[0], jog_y + stage.JOG_HALF))
    cell.insert(layers.METAL1, (front.output_metal + link + back.input_metal).merged())

    cell.net_pin("A", front.input_metal, *front.input_pin)
    cell.net_pin("X", back.output_metal, *back.output_pin)
    return cell
