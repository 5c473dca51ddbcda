"""Library build."""

import argparse
import importlib
import sys
from pathlib import Path

from cells import magic, manifest
from ipvane import template as row_template


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cells.build",
                                     description="Build the row cells as flat GDS.")
    parser.add_argument("--template", default="templates/ipvane_tall.toml")
    parser.add_argument("--manifest", default=str(manifest.DEFAULT))
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: every built cell)")
    args = parser.parse_args(argv)

    template = row_template.load(args.template)
    entries = manifest.built(args.manifest)
    if args.cells:
        known = {entry.name for entry in entries}
        unknown = sorted(set(args.cells) - known)
        if unknown:
            parser.error(f"not built cells: {', '.join(unknown)}")
        entries = [entry for entry in entries if entry.name in args.cells]
    out = Path(args.out)

    # Collect every distinct device
    generators = {entry.name: importlib.import_module(entry.generator) for entry in entries}
    wanted = set()
    for name, generator in generators.items():
        wanted.update(generator.devices(template, name))

    # Draw devices in one Magic run
    paths = {}
    if wanted:
        print(f"build: Magic draws {len(wanted)} devices in {out / 'magic'}", flush=True)
        paths = magic.generate(wanted, out / "magic")

    # Draw and write each cell
    for name, generator in generators.items():
        cell = generator.draw(template, paths, name)
        path = cell.write(out / "gds")
        print(f"build: {name} -> {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
