"""ngspice decks for characterisation."""

from dataclasses import dataclass
from pathlib import Path

# Share of the input ramp between its 20% and 80% points; the ramp is straight.
SLEW_SHARE = 0.6

# Diode corner of each process. The kit's diode models have tt, ss and ff sections only, so the skewed
# MOS corners sf and fs take the typical diodes.
DIODES = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"}

OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")


@dataclass
class Plan:
    """One run's table and timing, in seconds and farads.

    Each window starts quiet for lead, ramps the inputs over slew / 0.6, and holds them for that ramp time
    and settle more. The first window, t0 to t1, holds the first edge, and the second, t1 to t2, the return.
    """

    slews: list
    loads: list
    step: float
    settle: float

    @property
    def lead(self):
        return 10 * self.step


def node(port):
    return port.lower()


def model_header(corner, pdk_root):
    """Kit models, seed, temperature and supply as signoff writes them for a corner."""
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if corner.process not in DIODES:
        raise ValueError(f"corner {corner.name}: process {corner.process} is none of {', '.join(DIODES)}")
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".lib {models}/cornerHBT.lib hbt_{corner.hbt}",
        f".lib {models}/cornerDIO.lib dio_{DIODES[corner.process]}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ])


def spiceinit(pdk_root, spice=None):
    """The run folder's .spiceinit: one thread and the kit's compact models."""
    spice = spice or {}
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}.osdi" for name in OSDI]
    lines += [f"osdi {path}" for path in spice.get("osdi", [])]
    lines += list(spice.get("init", []))
    return "\n".join(lines) + "\n"


def edges_of(group, output, function_of):
    """The edge (1 or 2) in which an output rises and the one in which it falls."""
    levels = [function_of(output, group.state(edge)) for edge in (0, 1, 2)]
    if levels[0] == levels[1]:
        raise ValueError(f"output {output} does not switch with {'/'.join(group.pins)}")
    return (1, 2) if levels[1] > levels[0] else (2, 1)


def names(cell, group):
    """The names that a run prints for each point, besides t0, t1 and t2."""
    power = node(cell.power)
    found = ["inslew1"]
    for edge in (1, 2):
        found += [f"cross{edge}", f"charge{edge}_{power}"]
        found += [f"pin{edge}_{node(pin)}" for pin in group.pins]
        for arc in group.arcs:
            found += [f"delay{edge}_{node(arc.related_pin)}_{node(arc.pin)}", f"slew{edge}_{node(arc.pin)}"]
    for bound in (0, 1, 2):
        found.append(f"current{bound}_{power}")
        found += [f"pincurrent{bound}_{node(pin)}" for pin in cell.inputs]
        found += [f"level{bound}_{node(output)}" for output in cell.outputs]
    found += [f"settle{bound}_{power}" for bound in (1, 2)]
    found += [f"load_{node(output)}" for output in cell.outputs]
    return list(dict.fromkeys(found))


def preamble(title, cell, corner, netlist, pdk_root, spice):
    """A deck's first lines: title, models, options, includes, the cell and its supplies."""
    power, ground = node(cell.power), node(cell.ground)
    options = " ".join(["method=gear"] + ([spice["options"]] if spice.get("options") else []))
    lines = [f"* {title}", model_header(corner, pdk_root), f".option {options}"]
    lines += [f".include {path}" for path in spice.get("include", [])]
    lines += [f'.include "{Path(netlist).resolve()}"',
              f"xdut {' '.join(node(port) for port in cell.ports)} {cell.name}",
              f"vsupply_{power} {power} 0 {corner.vdd:g}",
              f"vsupply_{ground} {ground} 0 0"]
    return lines


def deck(cell, group, corner, netlist, plan, pdk_root, function_of, spice=None):
    """A deck that sweeps the plan's table in one control loop and prints each point's measurements."""
    spice = spice or {}
    vdd = corner.vdd
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    power = node(cell.power)
    first = node(group.pins[0])
    lines = preamble(f"{cell.name}: {'/'.join(group.pins)} switching at {corner.name}", cell, corner, netlist,
                     pdk_root, spice)

    # Inputs: the group ramps, the others hold their side state
    for number, pin in enumerate(group.pins):
        start, end = (0, vdd) if number == 0 else (vdd, 0)
        lines.append(f"vin_{node(pin)} {node(pin)} 0 pulse({start:g} {end:g} 1n 1n 1n 1n 10n)")
    for pin, level in group.side.items():
        lines.append(f"vin_{node(pin)} {node(pin)} 0 {vdd * level:g}")
    for output in cell.outputs:
        lines.append(f"cload_{node(output)} {node(output)} 0 1f")

    # The table loop
    slews = " ".join(f"{value:.6g}" for value in plan.slews)
    loads = " ".join(f"{value:.6g}" for value in plan.loads)
    saved = [f"v({node(pin)})" for pin in group.pins] + [f"v({node(output)})" for output in cell.outputs]
    saved += [f"i(vsupply_{power})"] + [f"i(vin_{node(pin)})" for pin in cell.inputs]
    lines += [".control",
              "set num_threads=1",
              f"save {' '.join(saved)}",
              "let row = 0",
              f"foreach slew {slews}",
              "let column = 0",
              f"foreach load {loads}",
              f"let ramp = $slew / {SLEW_SHARE}",
              f"let hold = ramp + {plan.settle:.6g}",
              f"let lead = {plan.lead:.6g}",
              "let t0 = lead",
              "let t1 = t0 + lead + ramp + hold",
              "let t2 = t1 + lead + ramp + hold",
              "let start = t0 + lead",
              "let width = hold + lead",
              "let early1 = t1 - hold / 4",
              "let early2 = t2 - hold / 4",
              "let period = 4 * t2"]
    for number, pin in enumerate(group.pins):
        start, end = (0, vdd) if number == 0 else (vdd, 0)
        lines.append(f"alter @vin_{node(pin)}[pulse] = [ {start:g} {end:g} $&start $&ramp $&ramp $&width $&period ]")
    for output in cell.outputs:
        lines += [f"alter cload_{node(output)} = $load",
                  f"let load_{node(output)} = @cload_{node(output)}[capacitance]"]
    lines += ["let stop = t2 + lead",
              f"tran {plan.step:.6g} $&stop 0 {plan.step:.6g}"]

    # Measurements
    lines.append(f"meas tran inslew1 trig v({first}) val={low:g} rise=1 targ v({first}) val={high:g} rise=1")
    for edge, (start, end) in ((1, ("t0", "t1")), (2, ("t1", "t2"))):
        way = "rise" if edge == 1 else "fall"
        lines.append(f"meas tran cross{edge} when v({first})={half:g} {way}=1")
        lines.append(f"meas tran charge{edge}_{power} integ i(vsupply_{power}) from=$&{start} to=$&{end}")
        for number, pin in enumerate(group.pins):
            lines.append(f"meas tran pin{edge}_{node(pin)} integ i(vin_{node(pin)}) from=$&{start} to=$&{end}")
        for arc in group.arcs:
            related, output = node(arc.related_pin), node(arc.pin)
            rises = edges_of(group, arc.pin, function_of)[0] == edge
            related_rises = (group.pins.index(arc.related_pin) == 0) == (edge == 1)
            out_way, in_way = ("rise" if rises else "fall"), ("rise" if related_rises else "fall")
            lines.append(f"meas tran delay{edge}_{related}_{output} trig v({related}) val={half:g} {in_way}=1 "
                         f"targ v({output}) val={half:g} {out_way}=1")
            first_level, second_level = (low, high) if rises else (high, low)
            lines.append(f"meas tran slew{edge}_{output} trig v({output}) val={first_level:g} {out_way}=1 "
                         f"targ v({output}) val={second_level:g} {out_way}=1")
    for bound in (0, 1, 2):
        lines.append(f"meas tran current{bound}_{power} find i(vsupply_{power}) at=$&t{bound}")
        for pin in cell.inputs:
            lines.append(f"meas tran pincurrent{bound}_{node(pin)} find i(vin_{node(pin)}) at=$&t{bound}")
        for output in cell.outputs:
            lines.append(f"meas tran level{bound}_{node(output)} find v({node(output)}) at=$&t{bound}")
    for bound in (1, 2):
        lines.append(f"meas tran settle{bound}_{power} find i(vsupply_{power}) at=$&early{bound}")

    # One line per figure: char: ROW COLUMN NAME VALUE
    for name in ["t0", "t1", "t2"] + names(cell, group):
        lines.append(f'echo "char: $&row $&column {name} $&{name}"')
    lines += ["destroy all",
              "let column = column + 1",
              "end",
              "let row = row + 1",
              "end",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"
