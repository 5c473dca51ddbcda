"""Characteriser command."""

import argparse
import os
import shutil
import sys
import time
from pathlib import Path

from char import runner, views


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char",
                                     description="Characterise the library's cells at the Liberty corners.")
    parser.add_argument("--config", default="signoff/ipvane.toml")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice processes at once (default: one per free core)")
    parser.add_argument("--corner", action="append", help="a Liberty corner (default: both)")
    parser.add_argument("cells", nargs="*", help="cells of the configuration (default: all)")
    args = parser.parse_args(argv)
    start = time.monotonic()

    try:
        # Tools and kit
        if shutil.which(runner.NGSPICE) is None:
            raise runner.CharError(f"{runner.NGSPICE} is not on PATH")
        if not os.environ.get("PDK_ROOT"):
            raise runner.CharError("PDK_ROOT is not set")
        if args.jobs < 1:
            raise runner.CharError(f"--jobs {args.jobs} is not a count of workers")

        # Cells and corners
        library = views.read_library(args.config)
        unknown = [name for name in args.cells if name not in library.cells]
        if unknown:
            raise runner.CharError(f"{', '.join(unknown)} not among the cells of {args.config}")
        cells = [views.read_cell(library, name) for name in (args.cells or library.cells)]
        corners = views.liberty_corners(library, args.corner)

        # Netlists, then one task per cell and corner
        netlists = runner.extract(args.config, [cell for cell in cells if cell.inputs])
        tasks = [runner.Task(cell=cell, corner=corner, netlist=netlists.get(cell.name),
                             folder=Path(args.out) / corner.name / cell.name,
                             output=Path(args.out) / corner.name / f"{cell.name}.json",
                             pdk_root=Path(os.environ["PDK_ROOT"]), spice=library.spice)
                 for corner in corners for cell in cells]
    except (runner.CharError, views.ViewError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1

    runner.log(f"{len(cells)} cells at {len(corners)} corners, {args.jobs} jobs")
    failures = runner.characterise_all(tasks, args.jobs)
    for failure in failures:
        print(f"char: FAILED {failure}", file=sys.stderr)
    runner.log(f"wall time {time.monotonic() - start:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
