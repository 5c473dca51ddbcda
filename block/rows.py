"""Block row settings."""

import argparse
import sys
from pathlib import Path

from ipvane.template import DBU_PER_UM, TemplateError, load


def tap_argument(template):
    """The tapcell -distance argument, in nm, as a whole number of sites.

    tapcell lays a checkerboard: the taps of one row stand twice the argument
    apart, and an odd row's first tap stands twice the argument from the row's
    start. Half the template's reach (tap distance less the tie's inset) keeps
    both within reach, rounded down to a site so that no rounding by tapcell
    takes it past.
    """
    reach, _ = template.tap_placement()
    sites = (reach // 2) // template.site_width
    if sites < 1:
        raise TemplateError(f"{template.path}: a reach of {reach} nm leaves less than one site between taps")
    return sites * template.site_width


def microns(nm):
    """A length in nm as a Tcl number of microns."""
    return f"{nm / DBU_PER_UM:.3f}"


def rows_tcl(template, source):
    """The Tcl settings of the block's rows, tracks and taps."""
    return "\n".join([
        f"# Written by python -m block.rows from {source}; do not edit.",
        "",
        f"set ipvane_site {template.site_name}",
        f"set ipvane_tap_cell {template.tap_cell}",
        f"set ipvane_tap_argument {microns(tap_argument(template))}",
        f"set ipvane_tap_distance {microns(template.tap_distance)}",
        "",
        "# Metal1 on the pin tracks, Metal2 on the site centres",
        f"set ipvane_metal1_y_offset 0.000",
        f"set ipvane_metal1_y_pitch {microns(template.y_track_pitch)}",
        f"set ipvane_metal2_x_offset {microns(template.x_track_offset)}",
        f"set ipvane_metal2_x_pitch {microns(template.x_track_pitch)}",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the block's row, track and tap settings from a row template.")
    parser.add_argument("--template", required=True, help="row template TOML")
    parser.add_argument("--out", required=True, help="Tcl file to write")
    args = parser.parse_args(argv)

    print(f"rows: reading {args.template}")
    try:
        template = load(args.template)
        text = rows_tcl(template, args.template)
    except TemplateError as error:
        print(f"rows: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"rows: tapcell distance {microns(tap_argument(template))} um, written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
