"""Cell views for characterisation."""

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from cells import manifest
from cells.lef import LefError, read_pininfo

# The corners that get Liberty. The other corners of the specification serve the logic check only.
LIBERTY_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")

SUPPLY_USES = {"POWER": "primary_power", "GROUND": "primary_ground"}
PRIMITIVES = ("buf", "not", "and", "nand", "or", "nor", "xor", "xnor")
INVERTING = {"nand": "and", "nor": "or", "xnor": "xor"}
OPERATORS = {"and": "&", "or": "|", "xor": "^"}


class ViewError(Exception):
    """A configuration or cell view that characterisation can't use."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    def as_json(self):
        return {"name": self.name, "process": self.process, "vdd": self.vdd, "temp": self.temp}


@dataclass
class Library:
    """The cells and corners of a sign-off configuration, with its view paths."""

    cells: list
    corners: dict
    schematic: str
    lef: str
    verilog: str
    spice: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    sense: str


@dataclass
class Group:
    """Inputs that switch together in one run: one pin, or a differential pair.

    The first pin rises in the run's first edge and its partner falls. side holds the other inputs' levels.
    Where creeping is set, the states approach their operating points far more slowly than a run lasts (a
    clocked cell's tree nodes, charged through devices that barely conduct), so the run gives no leakage
    figures, and the current at the run's start, where the operating point holds, is taken out of the
    edges' energy.
    A group with settling unset gives pin capacitance only: a clocked cell's data pins, switched while
    the clock holds the tree precharged, move its supply current for far longer than a run.
    """

    pins: list
    side: dict
    arcs: list
    creeping: bool = False
    settling: bool = True

    def state(self, edge):
        """Input levels after an edge (0 before the first edge, 1 after it, 2 after the second)."""
        high = edge == 1
        levels = {pin: int(high if number == 0 else not high) for number, pin in enumerate(self.pins)}
        return {**self.side, **levels}


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    partners: dict
    supplies: dict
    area: float
    functions: dict = field(default_factory=dict)
    clock: str = ""
    nodes: dict = field(default_factory=dict)

    def supply(self, kind):
        """The one supply pin of a kind, primary_power or primary_ground."""
        found = [pin for pin, own in self.supplies.items() if own == kind]
        if len(found) != 1:
            raise ViewError(f"{self.name}: needs one {kind.split('_')[1]} pin in LEF, found {found}")
        return found[0]

    @property
    def power(self):
        return self.supply("primary_power")

    @property
    def ground(self):
        return self.supply("primary_ground")


# Configuration

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ViewError(f"{path}: no such file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ViewError(f"{path}: {error}") from None


def read_library(config, root="."):
    """Cells, corners and view paths of a configuration and the files it includes."""
    root = Path(root)
    data = read_toml(root / config)
    includes = data.get("include", [])
    documents = [data] + [read_toml(root / path) for path in ([includes] if isinstance(includes, str) else includes)]

    corners = {}
    for document in documents:
        for entry in document.get("corner", []):
            try:
                corner = Corner(name=entry["name"], process=entry["process"], vdd=float(entry["vdd"]),
                                temp=float(entry["temp"]), res=entry.get("res", "typ"),
                                cap=entry.get("cap", "typ"), hbt=entry.get("hbt", "typ"))
            except (KeyError, TypeError, ValueError) as error:
                raise ViewError(f"{config}: corner {entry.get('name', '?')} lacks name, process, "
                                f"vdd or temp ({error})") from None
            corners[corner.name] = corner

    library = data.get("library", {})
    lefs = library.get("lef", [])
    lefs = [lefs] if isinstance(lefs, str) else lefs
    per_cell = [path for path in lefs if "{cell}" in path]
    if len(per_cell) != 1:
        raise ViewError(f"{config}: [library] lef needs one path with {{cell}}, found {per_cell}")
    for key in ("cells", "schematic", "verilog"):
        if key not in library:
            raise ViewError(f"{config}: [library] has no {key}")
    spice = {}
    for document in documents:
        spice.update(document.get("spice", {}))
    return Library(cells=list(library["cells"]), corners=corners, schematic=library["schematic"],
                   lef=per_cell[0], verilog=library["verilog"], spice=spice)


def liberty_corners(library, names=None):
    """The Liberty corners of a library, or the named ones among them."""
    chosen = list(LIBERTY_CORNERS) if not names else list(names)
    for name in chosen:
        if name not in LIBERTY_CORNERS:
            raise ViewError(f"corner {name} is not a Liberty corner ({', '.join(LIBERTY_CORNERS)})")
        if name not in library.corners:
            raise ViewError(f"corner {name} is not in the configuration")
    return [library.corners[name] for name in chosen]


# LEF

def read_lef(path, cell):
    """Area and supply pins of a LEF macro."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path}: no such file")
    size, supplies, inside, pin = None, {}, False, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.replace(";", " ; ").split()
        if not words:
            continue
        if words[0] == "MACRO":
            inside = len(words) > 1 and words[1] == cell
        elif not inside:
            continue
        elif words[0] == "SIZE":
            try:
                if words[2] != "BY":
                    raise ValueError
                size = (float(words[1]), float(words[3]))
            except (IndexError, ValueError):
                raise ViewError(f"{path}:{number}: unparsed SIZE line") from None
        elif words[0] == "PIN" and len(words) > 1:
            pin = words[1]
        elif words[0] == "USE" and pin is not None and len(words) > 1 and words[1] in SUPPLY_USES:
            supplies[pin] = SUPPLY_USES[words[1]]
        elif words[0] == "END" and len(words) > 1 and words[1] == cell:
            break
    if size is None:
        raise ViewError(f"{path}: no SIZE for macro {cell}")
    return round(size[0] * size[1], 6), supplies


# Verilog

def strip_verilog(text):
    """Verilog text without comments, directives and specify blocks."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"`[^\n]*", " ", text)
    return re.sub(r"\bspecify\b.*?\bendspecify\b", " ", text, flags=re.S)


def module_body(path, cell):
    """The statements of a Verilog module, comments, directives and specify blocks taken out."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path}: no such file")
    match = re.search(rf"\bmodule\s+{re.escape(cell)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b",
                      strip_verilog(path.read_text()), flags=re.S)
    if match is None:
        raise ViewError(f"{path}: no module {cell}")
    return match.group(2)


def read_verilog(path, cell):
    """Inputs, outputs and the Boolean function of each output of a gate-level Verilog model."""
    body = module_body(path, cell)

    # Declarations and gates
    inputs, outputs, drivers = [], [], {}
    for statement in (part.strip() for part in body.split(";")):
        if not statement:
            continue
        words = statement.split(None, 1)
        if words[0] in ("input", "output", "wire") and len(words) == 2:
            names = [name.strip() for name in words[1].split(",")]
            if words[0] == "input":
                inputs += names
            elif words[0] == "output":
                outputs += names
            continue
        gate = re.fullmatch(r"(\w+)\s*(\w+)?\s*\(([^()]*)\)", statement)
        if gate is None or gate.group(1) not in PRIMITIVES:
            raise ViewError(f"{path}: unparsed statement '{statement}' in module {cell}")
        kind, terminals = gate.group(1), [name.strip() for name in gate.group(3).split(",")]
        if len(terminals) < 2:
            raise ViewError(f"{path}: gate '{statement}' needs an output and an input")
        if kind in ("buf", "not"):
            for net in terminals[:-1]:
                drivers[net] = ("not", ("pin", terminals[-1])) if kind == "not" else ("pin", terminals[-1])
        else:
            body = (INVERTING.get(kind, kind), tuple(("pin", name) for name in terminals[1:]))
            drivers[terminals[0]] = ("not", body) if kind in INVERTING else body

    # Functions of the outputs over the inputs
    def resolve(expression, seen):
        if expression[0] == "pin":
            name = expression[1]
            if name in inputs:
                return expression
            if name in seen or name not in drivers:
                raise ViewError(f"{path}: net {name} of module {cell} is undriven or in a loop")
            return resolve(drivers[name], seen | {name})
        if expression[0] == "not":
            inner = resolve(expression[1], seen)
            return inner[1] if inner[0] == "not" else ("not", inner)
        return (expression[0], tuple(resolve(item, seen) for item in expression[1]))

    functions = {output: resolve(("pin", output), frozenset()) for output in outputs}
    return inputs, outputs, functions


def read_verilog_ports(path, cell):
    """Inputs and outputs of a Verilog model whose body is behavioural."""
    inputs, outputs = [], []
    for statement in (part.strip() for part in module_body(path, cell).split(";")):
        words = statement.split(None, 1)
        if len(words) == 2 and words[0] in ("input", "output"):
            names = [name.strip() for name in words[1].split(",")]
            (inputs if words[0] == "input" else outputs).extend(names)
    return inputs, outputs


def parse_function(text, inputs, where):
    """A Liberty Boolean expression (! & * ^ | + and parentheses) as the expression tuples of this module."""
    tokens = re.findall(r"[A-Za-z_]\w*|[!&*^|+()]|\S", text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None or (expected is not None and token != expected):
            raise ViewError(f"{where}: '{text}' is no Liberty expression")
        position += 1
        return token

    def operand():
        token = take()
        if token == "!":
            inner = operand()
            return inner[1] if inner[0] == "not" else ("not", inner)
        if token == "(":
            inner = level(0)
            take(")")
            return inner
        if token not in inputs:
            raise ViewError(f"{where}: '{text}' names {token}, which is no input pin")
        return ("pin", token)

    # Binding from loosest to tightest; XOR binds tighter than AND, as liberty-parser reads it
    levels = (("or", ("|", "+")), ("and", ("&", "*")), ("xor", ("^",)))

    def level(number):
        if number == len(levels):
            return operand()
        kind, symbols = levels[number]
        items = [level(number + 1)]
        while peek() in symbols:
            take()
            items.append(level(number + 1))
        return items[0] if len(items) == 1 else (kind, tuple(items))

    expression = level(0)
    if peek() is not None:
        raise ViewError(f"{where}: '{text}' is no Liberty expression")
    return expression


def evaluate(expression, levels):
    kind = expression[0]
    if kind == "pin":
        return int(levels[expression[1]])
    if kind == "not":
        return 1 - evaluate(expression[1], levels)
    values = [evaluate(item, levels) for item in expression[1]]
    if kind == "and":
        return int(all(values))
    if kind == "or":
        return int(any(values))
    return sum(values) % 2


def support(expression):
    if expression[0] == "pin":
        return {expression[1]}
    if expression[0] == "not":
        return support(expression[1])
    return set().union(*(support(item) for item in expression[1]))


def liberty_text(expression, inner=False):
    """A function in Liberty syntax."""
    kind = expression[0]
    if kind == "pin":
        return expression[1]
    if kind == "not":
        return "!" + liberty_text(expression[1], inner=True)
    text = OPERATORS[kind].join(liberty_text(item, inner=True) for item in expression[1])
    return f"({text})" if inner else text


def when_text(levels, inputs):
    """A static input state in Liberty syntax."""
    return "&".join(pin if levels[pin] else f"!{pin}" for pin in inputs)


# The cell

def read_cell(library, name, root=".", entries=None):
    """A cell's ports, supplies, area and functions from its CDL, LEF and Verilog views and the manifest."""
    root = Path(root)
    if entries is None:
        try:
            entries = manifest.load()
        except manifest.ManifestError as error:
            raise ViewError(str(error)) from None
    schematic = root / library.schematic.format(cell=name)
    if not schematic.is_file():
        raise ViewError(f"{schematic}: no such file")
    try:
        ports, directions, partners = read_pininfo(schematic, name)
    except LefError as error:
        raise ViewError(str(error)) from None
    area, supplies = read_lef(root / library.lef.format(cell=name), name)

    inputs = [port for port in ports if directions[port] == "INPUT"]
    outputs = [port for port in ports if directions[port] == "OUTPUT"]
    others = [port for port in ports if directions[port] == "INOUT"]
    if sorted(others) != sorted(supplies):
        raise ViewError(f"{name}: CDL bidirectional ports {others} are not the LEF supplies {sorted(supplies)}")
    cell = Cell(name=name, ports=ports, inputs=inputs, outputs=outputs,
                partners={pin: other for pin, other in partners.items() if pin in inputs + outputs},
                supplies={pin: supplies[pin] for pin in ports if pin in supplies}, area=area)
    for pin, other in cell.partners.items():
        if (pin in inputs) != (other in inputs):
            raise ViewError(f"{name}: DIFFPAIR {pin} {other} joins an input and an output")

    # Functions from the Verilog model, or for a clocked cell from the manifest
    if inputs or outputs:
        model = root / library.verilog.format(cell=name)
        entry = next((entry for entry in entries if entry.name == name), None)
        if entry is not None and entry.clock:
            model_inputs, model_outputs = read_verilog_ports(model, name)
            functions = {output: parse_function(text, inputs, f"{name}: function of {output}")
                         for output, text in entry.functions}
            if entry.clock not in inputs:
                raise ViewError(f"{name}: clock {entry.clock} is no input pin")
            cell.clock = entry.clock
            cell.nodes = dict(entry.nodes)
        else:
            model_inputs, model_outputs, functions = read_verilog(model, name)
        if sorted(model_inputs) != sorted(inputs) or sorted(model_outputs) != sorted(outputs):
            raise ViewError(f"{name}: Verilog ports {model_inputs} -> {model_outputs} differ from CDL "
                            f"{inputs} -> {outputs}")
        if sorted(functions) != sorted(outputs):
            raise ViewError(f"{name}: functions of {sorted(functions)}, outputs {sorted(outputs)}")
        cell.functions = functions
    return cell


def legal_states(cell):
    """Every input state in which each differential input pair is complementary."""
    states = []
    for values in itertools.product((0, 1), repeat=len(cell.inputs)):
        levels = dict(zip(cell.inputs, values))
        if all(levels[pin] != levels[other] for pin, other in cell.partners.items() if pin in levels):
            states.append(levels)
    return states


def sense(cell, pin, output):
    """Timing sense of an arc over all legal states, the pin's partner switching with it."""
    partner = cell.partners.get(pin)
    rising, falling = False, False
    for levels in legal_states(cell):
        if levels[pin]:
            continue
        raised = {**levels, pin: 1, **({partner: 0} if partner else {})}
        before, after = evaluate(cell.functions[output], levels), evaluate(cell.functions[output], raised)
        rising |= after > before
        falling |= after < before
    if rising and falling:
        return "non_unate"
    return "negative_unate" if falling else "positive_unate"


def groups(cell):
    """The runs that a cell needs: one per input or input pair, each with its side state and arcs."""
    found, done = [], set()
    for pin in cell.inputs:
        if pin in done:
            continue
        pins = [pin] + ([cell.partners[pin]] if pin in cell.partners else [])
        done.update(pins)
        others = [other for other in cell.inputs if other not in pins]

        # Side states under which an output follows the group
        sides = []
        for levels in legal_states(cell):
            side = {other: levels[other] for other in others}
            if side in sides:
                continue
            group = Group(pins=pins, side=side, arcs=[])
            before, after = group.state(0), group.state(1)
            if any(evaluate(cell.functions[output], before) != evaluate(cell.functions[output], after)
                   for output in cell.outputs):
                sides.append(side)
        if not sides:
            raise ViewError(f"{cell.name}: input {'/'.join(pins)} switches no output")
        if len(sides) > 1:
            raise ViewError(f"{cell.name}: input {'/'.join(pins)} has {len(sides)} side states; "
                            "the search for the slowest side state is not written")

        # Arcs of this group
        group = Group(pins=pins, side=sides[0], arcs=[])
        for output in cell.outputs:
            function = cell.functions[output]
            if evaluate(function, group.state(0)) == evaluate(function, group.state(1)):
                continue
            for related in pins:
                if related in support(function):
                    group.arcs.append(Arc(related_pin=related, pin=output, sense=sense(cell, related, output)))
        found.append(group)
    return found
