"""Tap distance of a placed block."""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy

from ipvane import layers
from ipvane.template import DBU_PER_UM, Template, TemplateError, load

# The farthest point is searched by branch and bound, not sampled on a
# grid. The distance is exact at every point visited, and the search stops
# when no point can lie more than this (nm) above the best one found, so
# the figure is a true distance at most 0.1 nm below the greatest. A bound
# that crosses the limit while the figure doesn't leaves the verdict open,
# and an open verdict stops the run.
TOLERANCE = 0.1

# DEF orientation as klayout rotation in quarter turns and mirror about x
ORIENTATIONS = {"N": (0, False), "S": (2, False), "FS": (0, True), "FN": (2, True)}
ROTATED = ("W", "E", "FW", "FE")

# Sections of a DEF file, each closed by END and its keyword
SECTIONS = ("VIAS", "NONDEFAULTRULES", "REGIONS", "COMPONENTS", "PINS", "PINPROPERTIES", "BLOCKAGES",
            "SLOTS", "FILLS", "SPECIALNETS", "NETS", "SCANCHAINS", "GROUPS", "PROPERTYDEFINITIONS", "STYLES")
PLACEMENTS = ("PLACED", "FIXED", "COVER")
TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|#[^\n]*|[();]|[^\s();"]+|(?P<bad>")')

# Points times tie edges in one numpy step
CHUNK = 1_000_000


class TapError(Exception):
    """A block whose tap distance can't be measured."""


@dataclass(frozen=True)
class Component:
    """One placed component of the DEF, its location in nm."""

    name: str
    master: str
    x: int
    y: int
    orientation: str
    line: int


@dataclass(frozen=True)
class Row:
    """One ROW statement of the DEF, its origin and step in nm."""

    name: str
    site: str
    x: int
    y: int
    count_x: int
    count_y: int
    step_x: int
    step_y: int


@dataclass(frozen=True)
class Design:
    """What the DEF gives the measurement and the block report, lengths in nm."""

    die: tuple
    rows: list
    components: list


@dataclass(frozen=True)
class Master:
    """One cell master's box and layers, in nm."""

    name: str
    box: db.Box
    activ: db.Region
    psd: db.Region
    nwell: db.Region


@dataclass(frozen=True)
class Result:
    """The largest distance from P+Activ in NWell to a tie in the same NWell, in nm."""

    limit: int
    distance: float
    instance: str
    master: str
    point: tuple
    tie: tuple | None
    tie_instance: str | None
    components: int
    polygons: int
    ties: int

    @property
    def met(self):
        return self.distance <= self.limit

    def line(self):
        """The result line."""
        verdict = "met" if self.met else "VIOLATED"
        where = f"{self.instance} ({self.master}) point ({_um(self.point[0])}, {_um(self.point[1])})"
        limit = f"limit {_um(self.limit)} um: {verdict}"
        if self.tie is None:
            return f"taps: no tie in the NWell of {where}, {limit}"
        left, bottom, right, top = self.tie
        return (f"taps: largest distance {_um(self.distance)} um at {where} to the tie "
                f"({_um(left)}, {_um(bottom)}; {_um(right)}, {_um(top)}) of {self.tie_instance}, {limit}")

    def record(self):
        """The result for a JSON file, lengths in um."""
        return {
            "limit_um": self.limit / DBU_PER_UM,
            "largest_distance_um": None if self.tie is None else self.distance / DBU_PER_UM,
            "verdict": "met" if self.met else "VIOLATED",
            "no_tie": self.tie is None,
            "instance": self.instance,
            "master": self.master,
            "point_um": [value / DBU_PER_UM for value in self.point],
            "tie_box_um": None if self.tie is None else [value / DBU_PER_UM for value in self.tie],
            "tie_instance": self.tie_instance,
            "components": self.components,
            "p_activ_polygons": self.polygons,
            "ties": self.ties,
        }


def progress(message):
    print(message, flush=True)


def _um(nm):
    return f"{nm / DBU_PER_UM:.3f}"


class _Tokens:
    """DEF tokens with their line numbers."""

    def __init__(self, path, text):
        self.path = path
        self.items = []
        line, last = 1, 0
        for match in TOKEN.finditer(text):
            line += text.count("\n", last, match.start())
            last = match.start()
            if match.group("bad"):
                raise TapError(f"{path}: line {line}: unclosed string")
            if not match.group().startswith("#"):
                self.items.append((match.group(), line))
        self.index = 0

    def peek(self):
        return self.items[self.index][0] if self.index < len(self.items) else None

    def take(self):
        token, line = self.items[self.index]
        self.index += 1
        return token, line

    def statement(self):
        """Tokens up to the next ';' and the line where they start."""
        start = self.items[self.index][1]
        words = []
        while self.index < len(self.items):
            token, _ = self.take()
            if token == ";":
                return words, start
            words.append(token)
        raise TapError(f"{self.path}: line {start}: '{' '.join(words[:6])}' has no closing ';'")

    def section(self, keyword, start):
        """Statements up to END keyword."""
        entries = []
        while True:
            token = self.peek()
            if token is None:
                raise TapError(f"{self.path}: line {start}: {keyword} has no END {keyword}")
            if token == "END":
                _, line = self.take()
                closing = self.peek()
                if closing != keyword:
                    raise TapError(f"{self.path}: line {line}: END {closing} inside {keyword}")
                self.take()
                return entries
            entries.append(self.statement())


def _whole(path, line, token, what):
    if not re.fullmatch(r"[+-]?\d+", token):
        raise TapError(f"{path}: line {line}: {what} '{token}' is not a whole number")
    return int(token)


def _nm(path, line, token, units):
    value, rest = divmod(_whole(path, line, token, "coordinate") * DBU_PER_UM, units)
    if rest:
        raise TapError(f"{path}: line {line}: coordinate {token} is not a whole number of nm")
    return value


def _component(path, units, words, line):
    """One COMPONENTS entry: - name master + PLACED ( x y ) orient ..."""
    unparsed = TapError(f"{path}: line {line}: unparsed COMPONENTS entry '{' '.join(words)} ;'")
    if len(words) < 3 or words[0] != "-" or words[1] in ("+", "(", ")") or words[2] in ("+", "(", ")"):
        raise unparsed
    name, master = words[1], words[2]
    placement = None
    index = 3
    while index < len(words):
        keyword = words[index + 1] if index + 1 < len(words) else None
        if words[index] != "+" or keyword is None:
            raise unparsed
        if keyword == "UNPLACED":
            raise TapError(f"{path}: line {line}: component {name} ({master}) is UNPLACED")
        if keyword in PLACEMENTS:
            fields = words[index + 2:index + 7]
            if placement is not None or len(fields) != 5 or fields[0] != "(" or fields[3] != ")":
                raise unparsed
            placement = fields
            index += 7
            continue

        # Other attributes, such as SOURCE, WEIGHT, HALO or PROPERTY
        index += 2
        while index < len(words) and words[index] != "+":
            index += 1

    if placement is None:
        raise TapError(f"{path}: line {line}: component {name} ({master}) has no placement")
    orientation = placement[4]
    if orientation in ROTATED:
        raise TapError(f"{path}: line {line}: component {name} ({master}) has orientation {orientation}; "
                       f"only N, S, FN and FS are handled")
    if orientation not in ORIENTATIONS:
        raise TapError(f"{path}: line {line}: component {name} has unknown orientation '{orientation}'")
    return Component(name, master, _nm(path, line, placement[1], units), _nm(path, line, placement[2], units),
                     orientation, line)


def _row(path, units, words, line):
    """One ROW statement: ROW name site x y orient DO n BY m STEP sx sy."""
    if len(words) != 13 or words[6] != "DO" or words[8] != "BY" or words[10] != "STEP":
        raise TapError(f"{path}: line {line}: unparsed ROW '{' '.join(words)}'")
    x, y, step_x, step_y = (_nm(path, line, words[k], units) for k in (3, 4, 11, 12))
    count_x, count_y = (_whole(path, line, words[k], "row count") for k in (7, 9))
    return Row(words[1], words[2], x, y, count_x, count_y, step_x, step_y)


def _die(path, units, words, line):
    """The DIEAREA statement as a box: DIEAREA ( x y ) ( x y )."""
    if len(words) != 9 or [words[k] for k in (1, 4, 5, 8)] != ["(", ")", "(", ")"]:
        raise TapError(f"{path}: line {line}: unparsed DIEAREA '{' '.join(words)}'; only a box is read")
    return tuple(_nm(path, line, words[k], units) for k in (2, 3, 6, 7))


def read_def(path):
    """The placed components of a DEF file."""
    return read_design(path).components


def read_design(path):
    """The die box, rows and placed components of a DEF file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TapError(f"{path}: can't read: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise TapError(f"{path}: not a text file") from error
    tokens = _Tokens(path, text)
    units = None
    components = None
    dies, rows = [], []

    # Top-level statements and sections up to END DESIGN
    while True:
        token = tokens.peek()
        if token is None:
            raise TapError(f"{path}: no END DESIGN, the file is cut short")
        if token == "END":
            _, line = tokens.take()
            if tokens.peek() != "DESIGN":
                raise TapError(f"{path}: line {line}: END {tokens.peek()} outside its section")
            break
        if token == "BEGINEXT":
            _, line = tokens.take()
            while tokens.peek() not in ("ENDEXT", None):
                tokens.take()
            if tokens.peek() is None:
                raise TapError(f"{path}: line {line}: BEGINEXT has no ENDEXT")
            tokens.take()
            continue
        if token in SECTIONS:
            _, line = tokens.take()
            header = []
            if token != "PROPERTYDEFINITIONS":
                header, _ = tokens.statement()
            entries = tokens.section(token, line)
            if token != "COMPONENTS":
                continue
            if components is not None:
                raise TapError(f"{path}: line {line}: a second COMPONENTS section")
            if units is None:
                raise TapError(f"{path}: line {line}: COMPONENTS before UNITS DISTANCE MICRONS")
            if len(header) != 1:
                raise TapError(f"{path}: line {line}: unparsed COMPONENTS header '{' '.join(header)}'")
            count = _whole(path, line, header[0], "component count")
            components = [_component(path, units, words, start) for words, start in entries]
            if len(components) != count:
                raise TapError(f"{path}: line {line}: COMPONENTS declares {count} but lists {len(components)}")
            continue
        words, line = tokens.statement()
        if words[:3] == ["UNITS", "DISTANCE", "MICRONS"]:
            if len(words) != 4:
                raise TapError(f"{path}: line {line}: unparsed UNITS '{' '.join(words)}'")
            units = _whole(path, line, words[3], "units")
            if units <= 0:
                raise TapError(f"{path}: line {line}: UNITS DISTANCE MICRONS {units} is not positive")
        elif words[:1] == ["DIEAREA"]:
            dies.append((words, line))
        elif words[:1] == ["ROW"]:
            rows.append((words, line))

    if components is None:
        raise TapError(f"{path}: no COMPONENTS section")
    names = set()
    for component in components:
        if component.name in names:
            raise TapError(f"{path}: line {component.line}: component {component.name} listed twice")
        names.add(component.name)

    # Die and rows, once the units are known
    if len(dies) != 1:
        raise TapError(f"{path}: {len(dies)} DIEAREA statements, expected 1")
    die = _die(path, units, *dies[0])
    return Design(die, [_row(path, units, words, line) for words, line in rows], components)


def read_master(folder, name):
    """A master's prBoundary box and layers from folder/name.gds."""
    path = Path(folder) / f"{name}.gds"
    if not path.is_file():
        raise TapError(f"{path}: no GDS for master {name}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TapError(f"{path}: can't read: {error}") from error
    if abs(layout.dbu * DBU_PER_UM - 1) > 1e-9:
        raise TapError(f"{path}: database unit {layout.dbu} um, not 1 nm")
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [name]:
        raise TapError(f"{path}: top cells {tops}, not just {name}")
    top = layout.top_cell()

    def region(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    boundary = region(layers.PR_BOUNDARY)
    if boundary.is_empty():
        raise TapError(f"{path}: no prBoundary {layers.PR_BOUNDARY[0]}/{layers.PR_BOUNDARY[1]}")
    box = boundary.bbox()
    if (box.left, box.bottom) != (0, 0):
        raise TapError(f"{path}: prBoundary starts at ({box.left}, {box.bottom}) nm, not (0, 0)")
    return Master(name, box, region(layers.ACTIV), region(layers.PSD), region(layers.NWELL))


def placement(component, master):
    """The transformation that puts a master's shapes where the DEF places it."""
    rotation, mirror = ORIENTATIONS[component.orientation]
    turn = db.Trans(rotation, mirror, 0, 0)

    # DEF gives the lower-left of the box after orientation
    corner = (turn * master.box).p1
    return db.Trans(db.Vector(component.x - corner.x, component.y - corner.y)) * turn


class Ties:
    """The ties of one NWell as convex parts, each a run of edges."""

    def __init__(self, ties):
        rows, starts, boxes, self.tie = [], [], [], []
        for number, tie in ties:
            for part in tie.decompose_convex():
                starts.append(len(rows))
                box = part.bbox()
                boxes.append((box.left, box.bottom, box.right, box.top))
                self.tie.append(number)
                rows += [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in part.each_edge()]
        self.edges = numpy.array(rows, dtype=float)
        self.starts = numpy.array(starts)
        self.ends = numpy.append(self.starts[1:], len(rows))
        self.boxes = numpy.array(boxes, dtype=float)

    def distances(self, points, parts):
        """Distance from each point to each of the given parts."""
        runs = [numpy.arange(self.starts[part], self.ends[part]) for part in parts]
        edges = self.edges[numpy.concatenate(runs)]
        starts = numpy.cumsum([0] + [len(run) for run in runs[:-1]])
        start = edges[:, :2]
        delta = edges[:, 2:] - start
        length2 = (delta ** 2).sum(axis=1)
        result = numpy.empty((len(points), len(parts)))
        step = max(1, CHUNK // len(edges))
        for first in range(0, len(points), step):
            offset = points[first:first + step, None, :] - start[None, :, :]
            along = numpy.divide((offset * delta).sum(axis=2), length2, out=numpy.zeros(offset.shape[:2]),
                                 where=length2 > 0)
            gap = offset - numpy.clip(along, 0, 1)[:, :, None] * delta
            squares = (gap ** 2).sum(axis=2)
            result[first:first + step] = numpy.sqrt(numpy.minimum.reduceat(squares, starts, axis=1))
        return result


def farthest(polygon, ties):
    """The point of a Manhattan polygon farthest from its nearest tie.

    A branch and bound over boxes of the polygon. The distance to one convex
    tie part is convex, so over a box it is greatest at a corner, and the
    least over parts of that corner maximum bounds every point of the box.
    A box is split until its bound lies within TOLERANCE of the best corner.
    Returns the distance, the point, the nearest tie's number and the bound
    on the distance of every point.
    """
    boxes = []
    for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        if not part.is_box():
            box = polygon.bbox()
            raise TapError(f"P+Activ at ({_um(box.left)}, {_um(box.bottom)}) um is not Manhattan")
        box = part.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    boxes = numpy.array(boxes, dtype=float)

    # Parts that can be nearest somewhere in the polygon
    low, high = boxes[:, :2].min(axis=0), boxes[:, 2:].max(axis=0)
    every = numpy.arange(len(ties.tie))
    reach = ties.distances(((low + high) / 2)[None, :], every).min() + numpy.hypot(*(high - low)) / 2
    gaps = numpy.maximum(numpy.maximum(ties.boxes[:, :2] - high, low - ties.boxes[:, 2:]), 0)
    parts = every[numpy.hypot(gaps[:, 0], gaps[:, 1]) <= reach]

    # Split boxes that may hold a farther point
    best, point, nearest, bound = -1.0, None, None, -1.0
    while len(boxes):
        left, bottom, right, top = boxes.T
        corners = numpy.concatenate([numpy.stack(corner, axis=1) for corner in
                                     ((left, bottom), (left, top), (right, bottom), (right, top))])
        distance = ties.distances(corners, parts).reshape(4, len(boxes), len(parts))
        least = distance.min(axis=2)
        corner, box = numpy.unravel_index(least.argmax(), least.shape)
        if least[corner, box] > best:
            best = least[corner, box]
            point = corners[corner * len(boxes) + box]
            nearest = parts[distance[corner, box].argmin()]
        box_bounds = distance.max(axis=0).min(axis=1)
        done = box_bounds <= best + TOLERANCE
        bound = max(bound, box_bounds[done].max(initial=bound))
        boxes = boxes[~done]

        # Halve each box across its longer side
        left, bottom, right, top = boxes.T
        wide = right - left >= top - bottom
        middle_x = numpy.where(wide, (left + right) / 2, right)
        middle_y = numpy.where(wide, top, (bottom + top) / 2)
        boxes = numpy.concatenate([
            numpy.stack([left, bottom, middle_x, middle_y], axis=1),
            numpy.stack([numpy.where(wide, middle_x, left), numpy.where(wide, bottom, middle_y), right, top], axis=1),
        ])
    return float(best), (float(point[0]), float(point[1])), ties.tie[nearest], float(max(best, bound))


def owner(placed, x, y):
    """The component whose Activ holds a point."""
    for component, master, trans, bounds in placed:
        if bounds.left <= x <= bounds.right and bounds.bottom <= y <= bounds.top:
            local = db.DTrans(trans.inverted()) * db.DPoint(x, y)
            if any(db.DPolygon(polygon).inside(local) for polygon in master.activ.each()):
                return component
    raise TapError(f"no component holds Activ at ({_um(x)}, {_um(y)}) um")


def measure(template, def_path, gds_dir, report=None):
    """The largest distance from P+Activ in NWell to a tie in the same merged NWell."""
    if report is None:
        report = progress
    if not isinstance(template, Template):
        template = load(template)

    # Components and masters
    report(f"taps: reading {def_path}")
    components = read_def(def_path)
    names = sorted({component.master for component in components})
    taps = sum(component.master == template.tap_cell for component in components)
    report(f"taps: {len(components)} components of {len(names)} masters, {taps} of them {template.tap_cell}")
    masters = {name: read_master(gds_dir, name) for name in names}
    report(f"taps: read {len(masters)} masters from {gds_dir}")

    # Block layers
    activ, psd, nwell = db.Region(), db.Region(), db.Region()
    placed = []
    for component in components:
        master = masters[component.master]
        trans = placement(component, master)
        activ += master.activ.transformed(trans)
        psd += master.psd.transformed(trans)
        nwell += master.nwell.transformed(trans)
        placed.append((component, master, trans, trans * master.activ.bbox()))
    wells = list(nwell.merged().each())
    p_activ = list((activ & psd & nwell).merged().each())
    ties = list(((activ & nwell) - psd).merged().each())
    if not p_activ:
        raise TapError(f"{def_path}: no P+Activ in NWell in the block, nothing to measure")

    # Merged NWell of each polygon
    well_boxes = numpy.array([(box.left, box.bottom, box.right, box.top) for box in (w.bbox() for w in wells)])

    def well_of(polygon):
        box = polygon.bbox()
        hits = numpy.flatnonzero((well_boxes[:, 0] <= box.left) & (well_boxes[:, 1] <= box.bottom)
                                 & (well_boxes[:, 2] >= box.right) & (well_boxes[:, 3] >= box.top))
        for index in hits:
            if len(hits) == 1 or (db.Region(polygon) - db.Region(wells[index])).is_empty():
                return int(index)
        raise TapError(f"shape at ({_um(box.left)}, {_um(box.bottom)}) um lies in no single NWell")

    # Ties of each NWell
    by_well = {}
    for number, tie in enumerate(ties):
        by_well.setdefault(well_of(tie), []).append((number, tie))
    by_well = {well: Ties(members) for well, members in by_well.items()}

    # Farthest point of every P+Activ polygon
    worst, bound = None, 0.0
    for polygon in p_activ:
        well = well_of(polygon)
        if well in by_well:
            distance, point, tie, ceiling = farthest(polygon, by_well[well])
        else:
            vertex = next(polygon.each_point_hull())
            distance, point, tie, ceiling = math.inf, (vertex.x, vertex.y), None, math.inf
        bound = max(bound, ceiling)
        if worst is None or distance > worst[0]:
            worst = (distance, point, tie)
    report(f"taps: measured {len(p_activ)} P+Activ polygons against {len(ties)} ties in {len(wells)} NWells")

    # Verdict settled on both sides of the limit
    distance, point, tie = worst
    if distance <= template.tap_distance < bound:
        raise TapError(f"the largest distance lies between {distance:.2f} and {bound:.2f} nm, across the limit "
                       f"of {template.tap_distance} nm, and a search to {TOLERANCE} nm can't settle the verdict")

    # Instance of the point and of the tie
    component = owner(placed, *point)
    tie_box, tie_instance = None, None
    if tie is not None:
        box = ties[tie].bbox()
        tie_box = (box.left, box.bottom, box.right, box.top)
        vertex = next(ties[tie].each_point_hull())
        tie_instance = owner(placed, vertex.x, vertex.y).name
    return Result(template.tap_distance, distance, component.name, component.master, point, tie_box,
                  tie_instance, len(components), len(p_activ), len(ties))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m block.taps",
                                     description="Measure the largest distance from P+Activ in NWell to an NWell "
                                                 "tie in a placed block.")
    parser.add_argument("--template", required=True, help="row template TOML")
    parser.add_argument("--def", dest="def_path", required=True, help="placed or routed DEF")
    parser.add_argument("--gds", required=True, help="folder of one GDS per master, <master>.gds")
    parser.add_argument("--json", help="file to write the result to")
    args = parser.parse_args(argv)

    try:
        template = load(args.template)
        result = measure(template, args.def_path, args.gds)
    except (TemplateError, TapError) as error:
        print(f"taps: {error}; not measured", file=sys.stderr)
        return 2
    progress(result.line())

    if args.json:
        try:
            Path(args.json).write_text(json.dumps(result.record(), indent=2) + "\n")
        except OSError as error:
            print(f"taps: {args.json}: can't write: {error.strerror}", file=sys.stderr)
            return 2
        progress(f"taps: result written to {args.json}")
    return 0 if result.met else 1


if __name__ == "__main__":
    sys.exit(main())
