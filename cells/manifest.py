"""Library manifest reader."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

CLASSES = ("static", "cvsl", "tap", "fill", "tie")
STATES = ("built", "planned")
DEFAULT = Path(__file__).resolve().parent / "cells.toml"


class ManifestError(Exception):
    """A manifest that can't describe the library."""


@dataclass(frozen=True)
class Entry:
    name: str
    cell_class: str
    central: bool
    kit_peer: str
    state: str
    generator: str
    step: int
    clock: str = ""
    functions: tuple = ()
    nodes: tuple = ()


def load(path=DEFAULT):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise ManifestError(f"{path}: can't read: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise ManifestError(f"{path}: not a TOML file: {error}") from error

    entries = []
    for index, row in enumerate(data.get("cell", [])):
        where = f"{path}: cell {index + 1}"
        try:
            entry = Entry(name=row["name"], cell_class=row["class"], central=row["central"],
                          kit_peer=row["kit_peer"], state=row["state"],
                          generator=row.get("generator", ""), step=row.get("step", 1),
                          clock=row.get("clock", ""), functions=tuple(sorted(row.get("functions", {}).items())),
                          nodes=tuple(sorted(row.get("nodes", {}).items())))
        except KeyError as error:
            raise ManifestError(f"{where}: missing key {error}") from error
        except AttributeError:
            raise ManifestError(f"{where}: functions and nodes must be tables keyed by output") from None
        if entry.clock and not entry.functions:
            raise ManifestError(f"{where}: clocked cell '{entry.name}' states no functions")
        if any(not isinstance(value, str) for _, value in entry.functions):
            raise ManifestError(f"{where}: functions must be a table of output = expression")
        outputs = sorted(output for output, _ in entry.functions)
        if entry.clock and sorted(output for output, _ in entry.nodes) != outputs:
            raise ManifestError(f"{where}: clocked cell '{entry.name}' must name the precharged node of each output")
        if any(not isinstance(value, str) or not value for _, value in entry.nodes):
            raise ManifestError(f"{where}: nodes must be a table of output = internal node name")
        if not entry.name.startswith("ipv_"):
            raise ManifestError(f"{where}: name '{entry.name}' does not start with ipv_")
        if entry.cell_class not in CLASSES:
            raise ManifestError(f"{where}: class '{entry.cell_class}' is none of {', '.join(CLASSES)}")
        if entry.state not in STATES:
            raise ManifestError(f"{where}: state '{entry.state}' is none of {', '.join(STATES)}")
        if entry.state == "built" and not entry.generator:
            raise ManifestError(f"{where}: built cell '{entry.name}' names no generator")
        entries.append(entry)
    if not entries:
        raise ManifestError(f"{path}: no cells")
    names = [entry.name for entry in entries]
    if len(set(names)) != len(names):
        raise ManifestError(f"{path}: a cell is listed twice")
    return entries


def built(path=DEFAULT):
    return [entry for entry in load(path) if entry.state == "built"]
