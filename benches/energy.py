"""Energy per input event."""

import bisect
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

# Input and outputs must lie this close to a rail, as a share of the supply, where a window starts or ends.
SETTLED_SHARE = 0.02

PS, FF, FJ = 1e12, 1e15, 1e15


class MeasureError(Exception):
    """A run whose waveforms can't be measured."""


@dataclass
class Trace:
    """Waveforms of one cell, as the bench writes them with wrdata.

    supply is ngspice's branch current of the cell's own VDD source, negative while the source delivers.
    outputs holds each output's voltage by port name, loads the current into that output's load inputs.
    complement is the complement input rail of a differential cell, or None.
    clock is the branch current of the source that drives the clock of a clocked cell, whose voltage is then
    the input, or None.
    """

    time: list
    input: list
    supply: list
    outputs: dict
    loads: dict
    complement: list = None
    clock: list = None


@dataclass
class Edge:
    """One input event: its window, the energy drawn, and each output's crossing and load charge."""

    start: float
    end: float
    input_time: float
    energy: float
    internal: float
    output_times: dict
    output_rises: dict
    load_charges: dict


def read(path):
    """Read a wrdata file with vector names: time, input, supply, and out_PORT with load_PORT per output.

    A differential cell's file adds input_b, its complement input rail. A clocked cell's file adds
    clock_supply, the current of the source that drives its clock, and its input is the clock.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    # Check the columns
    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column in {names}")
    ports = [name[4:] for name in names if name.startswith("out_")]
    expected = {"time", "input", "supply"} | {f"out_{port}" for port in ports} | {f"load_{port}" for port in ports}
    if not ports or set(names) - {"input_b", "clock_supply"} != expected or {"input_b", "clock_supply"} <= set(names):
        raise MeasureError(f"{path}: columns {names} are not time, input, one of input_b and clock_supply or "
                           "neither, supply and out_PORT with load_PORT")

    # Parse the rows
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {fields}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a finite number in {fields}")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")

    return Trace(time=time, input=columns["input"], supply=columns["supply"],
                 outputs={port: columns[f"out_{port}"] for port in ports},
                 loads={port: columns[f"load_{port}"] for port in ports},
                 complement=columns.get("input_b"), clock=columns.get("clock_supply"))


def value_at(time, values, moment):
    """Linear interpolation of a waveform at one moment inside it."""
    index = bisect.bisect_right(time, moment)
    if index == 0 or moment > time[-1]:
        raise MeasureError(f"{moment:.4g} s lies outside the waveform")
    if index == len(time):
        return values[-1]
    share = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def integral(time, values, start, end):
    """Trapezoidal integral of a waveform from start to end."""
    inner = [index for index, moment in enumerate(time) if start < moment < end]
    points = [(start, value_at(time, values, start))]
    points += [(time[index], values[index]) for index in inner]
    points.append((end, value_at(time, values, end)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def crossings(time, values, level, start=None, end=None):
    """Times and senses (True for rising) where a waveform crosses a level, between start and end."""
    start = time[0] if start is None else start
    end = time[-1] if end is None else end
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) == (after < 0):
            continue
        moment = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
        if start < moment <= end:
            found.append((moment, after >= 0))
    return found


def check_settled(name, trace, values, moment, vdd):
    """Fail unless a waveform lies near a rail at a window's bound."""
    value = value_at(trace.time, values, moment)
    distance = min(abs(value), abs(value - vdd))
    if distance > SETTLED_SHARE * vdd:
        raise MeasureError(f"{name} is {value:.4g} V at {moment * PS:.1f} ps, "
                           f"more than {SETTLED_SHARE:.0%} of {vdd} V from a rail")


def input_events(trace, vdd):
    """Time and sense of each input event.

    A single input switches where it crosses half the supply. A differential pair switches where its two
    rails cross, because either rail may lead.
    """
    if trace.complement is None:
        inputs = crossings(trace.time, trace.input, vdd / 2)
        what = f"the input crosses {vdd / 2} V"
    else:
        difference = [high - low for high, low in zip(trace.input, trace.complement)]
        inputs = crossings(trace.time, difference, 0.0)
        what = "the input rails cross"
    if len(inputs) != 2:
        raise MeasureError(f"{what} {len(inputs)} times, expected one rise and one fall")
    return inputs


def edges(trace, vdd):
    """Split the run into one window per input event and measure each."""
    inputs = input_events(trace, vdd)
    middle = (inputs[0][0] + inputs[1][0]) / 2
    bounds = [trace.time[0], middle, trace.time[-1]]

    result = []
    for (input_time, _), start, end in zip(inputs, bounds, bounds[1:]):
        for moment in (start, end):
            check_settled("input", trace, trace.input, moment, vdd)
            if trace.complement is not None:
                check_settled("input_b", trace, trace.complement, moment, vdd)
            for port, values in trace.outputs.items():
                check_settled(f"output {port}", trace, values, moment, vdd)

        # Supply charge less leakage. The state before the input crossing leaks as at the window's start,
        # the state after it as at the window's end, where the cell is quiet.
        drawn = -integral(trace.time, trace.supply, start, end)
        leak_before = -value_at(trace.time, trace.supply, start)
        leak_after = -value_at(trace.time, trace.supply, end)
        leakage = leak_before * (input_time - start) + leak_after * (end - input_time)
        energy = vdd * (drawn - leakage)

        # Output crossings and load charge
        output_times, output_rises, load_charges = {}, {}, {}
        for port, values in trace.outputs.items():
            found = crossings(trace.time, values, vdd / 2, start, end)
            if len(found) != 1:
                raise MeasureError(f"output {port} crosses {vdd / 2} V {len(found)} times "
                                   f"between {start * PS:.1f} and {end * PS:.1f} ps, expected once")
            output_times[port], output_rises[port] = found[0]
            load_charges[port] = integral(trace.time, trace.loads[port], start, end)

        # Each output that rises here has charged its load from this supply.
        load_energy = sum(vdd * load_charges[port] for port in trace.outputs if output_rises[port])
        result.append(Edge(start=start, end=end, input_time=input_time, energy=energy,
                           internal=energy - load_energy, output_times=output_times,
                           output_rises=output_rises, load_charges=load_charges))
    return result


@dataclass
class Cycle:
    """One clock cycle of a clocked cell: its evaluation and precharge, and the energy they draw."""

    start: float
    end: float
    rise: float
    fall: float
    energy: float
    clock_energy: float
    internal: float
    rising: str
    output_rise: float
    output_fall: float
    load_charge: float


def cycles(trace, vdd):
    """Split a clocked run into cycles, each one rise and one fall of the clock, and measure each.

    The run starts at 0 with the clock low, at the operating point. A cycle runs from midway between the
    last clock fall and its rise to midway between its fall and the next rise, the first one from the start.
    In it exactly one output rises in evaluation and falls in precharge. Its energy is the charge drawn from
    the cell's supply, less leakage, plus the charge that the clock's source delivers while the clock rises,
    each times VDD. Leakage is the supply current at the operating point, over the whole cycle. The current
    at a cycle's bounds is no measure of it, because inner nodes that the evaluation discharged may still be
    recharging there through devices that barely conduct. In ipv_dxor4_1 the evaluated state's true leakage
    is of the same sub-nA order as the operating point's. The internal figure removes the C V^2 of the load
    of the output that rises. The clock's and the load's charge are taken up to the middle of the high
    phase, so the outputs must have settled there.
    """
    # Leakage at the operating point
    if trace.time[0] != 0:
        raise MeasureError(f"the run starts at {trace.time[0] * PS:.4g} ps; a clocked run must start at 0, "
                           "its operating point, where its leakage is taken")
    leakage_current = -trace.supply[0]

    # Clock edges and cycle bounds
    clock = crossings(trace.time, trace.input, vdd / 2)
    if len(clock) < 2 or len(clock) % 2 or any(rises != (index % 2 == 0) for index, (_, rises) in enumerate(clock)):
        raise MeasureError(f"the clock crosses {vdd / 2} V {len(clock)} times; expected rises and falls in turn, "
                           "starting with a rise")
    rises, falls = [moment for moment, _ in clock[0::2]], [moment for moment, _ in clock[1::2]]
    bounds = [trace.time[0]] + [(fall + rise) / 2 for fall, rise in zip(falls, rises[1:])] + [trace.time[-1]]

    result = []
    for number, (start, end, rise, fall) in enumerate(zip(bounds, bounds[1:], rises, falls)):
        for moment in (start, end):
            check_settled("clock", trace, trace.input, moment, vdd)
            for port, values in trace.outputs.items():
                check_settled(f"output {port}", trace, values, moment, vdd)

        # Evaluation over midway through the high phase, where the clock's and the load's charge end
        for port, values in trace.outputs.items():
            check_settled(f"output {port}", trace, values, (rise + fall) / 2, vdd)
        evaluated = fall - (fall - rise) / 10
        for port, values in trace.outputs.items():
            check_settled(f"output {port}", trace, values, evaluated, vdd)

        # Supply charge less leakage, and the clock's charge while it rises
        drawn = -integral(trace.time, trace.supply, start, end)
        leakage = leakage_current * (end - start)
        clock_energy = -vdd * integral(trace.time, trace.clock, start, (rise + fall) / 2)
        energy = vdd * (drawn - leakage) + clock_energy

        # The one output that rises in evaluation and falls in precharge
        found = {}
        for port, values in trace.outputs.items():
            moments = crossings(trace.time, values, vdd / 2, start, end)
            if moments:
                found[port] = moments
        if len(found) != 1:
            raise MeasureError(f"cycle {number}: {len(found)} outputs switch, expected one")
        port, moments = next(iter(found.items()))
        if [rises_ for _, rises_ in moments] != [True, False] or not rise < moments[0][0] < fall < moments[1][0]:
            raise MeasureError(f"cycle {number}: output {port} does not rise after the clock rises and fall "
                               "after it falls")
        load_charge = integral(trace.time, trace.loads[port], start, (rise + fall) / 2)
        result.append(Cycle(start=start, end=end, rise=rise, fall=fall, energy=energy, clock_energy=clock_energy,
                            internal=energy - vdd * load_charge, rising=port, output_rise=moments[0][0],
                            output_fall=moments[1][0], load_charge=load_charge))
    return result


def clocked_figures(cell, trace, vdd):
    """Load, evaluation and precharge delays of each output and energy per cycle of a clocked cell.

    The first cycle brings the cell from its operating point to the state that a cycle leaves, and is left
    out. Each delay is the worst over the measured cycles in which its output rises, the evaluation and the
    precharge delay each on its own, and the load is the mean over those cycles.
    """
    measured = cycles(trace, vdd)[1:]
    if not measured:
        raise MeasureError("the clock rises once; expected a first cycle to leave out and at least one more")
    result = {}
    for port in trace.outputs:
        rising = [cycle for cycle in measured if cycle.rising == port]
        if not rising:
            raise MeasureError(f"output {port} rises in no cycle after the first")
        load = sum(cycle.load_charge for cycle in rising) / len(rising)
        result[f"load_ff_{port}_{cell}"] = load / vdd * FF
        result[f"delay_evaluate_ps_{port}_{cell}"] = max(cycle.output_rise - cycle.rise for cycle in rising) * PS
        result[f"delay_precharge_ps_{port}_{cell}"] = max(cycle.output_fall - cycle.fall for cycle in rising) * PS
    result[f"energy_total_fj_{cell}"] = sum(cycle.energy for cycle in measured) / len(measured) * FJ
    result[f"energy_internal_fj_{cell}"] = sum(cycle.internal for cycle in measured) / len(measured) * FJ
    result[f"energy_clock_fj_{cell}"] = sum(cycle.clock_energy for cycle in measured) / len(measured) * FJ
    return result


def figures(cell, trace, vdd):
    """Load, delays and energy per input event of one cell, as name and value in the bench's units.

    Energy is the mean over the input events. The internal figure removes the C V^2 of each output's load in
    the event where that output rises, which is once per rise and fall pair for a single-ended cell. A
    clocked cell's figures are per cycle instead.
    """
    if trace.clock is not None:
        return clocked_figures(cell, trace, vdd)
    measured = edges(trace, vdd)
    several = len(trace.outputs) > 1
    result = {}
    for port in trace.outputs:
        suffix = f"{port}_{cell}" if several else cell

        # Two input events, so each output rises in one and falls in the other
        rise, fall = measured if measured[0].output_rises[port] else measured[::-1]
        result[f"load_ff_{suffix}"] = rise.load_charges[port] / vdd * FF
        result[f"delay_rise_ps_{suffix}"] = (rise.output_times[port] - rise.input_time) * PS
        result[f"delay_fall_ps_{suffix}"] = (fall.output_times[port] - fall.input_time) * PS
    result[f"energy_total_fj_{cell}"] = sum(edge.energy for edge in measured) / len(measured) * FJ
    result[f"energy_internal_fj_{cell}"] = sum(edge.internal for edge in measured) / len(measured) * FJ
    return result


def main(arguments):
    """Print the figures of each cell named, from energy_CELL.data in $SIGNOFF_DIR."""
    if not arguments:
        print("usage: energy.py CELL [CELL ...]", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"energy: SIGNOFF_DIR and a numeric SIGNOFF_VDD are needed ({error})", file=sys.stderr)
        return 1
    for cell in arguments:
        try:
            values = figures(cell, read(folder / f"energy_{cell}.data"), vdd)
        except MeasureError as error:
            print(f"energy: {cell}: {error}", file=sys.stderr)
            return 1
        for name, value in values.items():
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
