"""Constraint runs of clocked cells."""

import math
import re
from dataclasses import dataclass, field

from char import deck, measure

# Each bisection runs this many trials, after one reference run.
ROUNDS = 7

# ngspice prints each trial's figure as: trial: NAME LABEL VALUE
LINE = re.compile(r"trial: (\w+) (\w+) ?(.*)")


@dataclass
class Trial:
    """One transient: input waveforms, loads, and the figures that judge it.

    waves maps each input to its (time, volts) corners, loads each output to farads. A probe is (label,
    vector, time) and reads an ngspice vector such as v(q) or i(vsupply_vdd) then. A crossing is (label,
    vector, value, way) and reads the time of the vector's first crossing of that value; a run where it does
    not cross fails. step, where set, is the run's largest time step in place of the deck's.
    """

    name: str
    waves: dict
    loads: dict
    stop: float
    probes: list = field(default_factory=list)
    crossings: list = field(default_factory=list)
    step: float = None


def ramp(start, end, begin, duration):
    """Corners of a straight edge from start to end volts that begins at begin and lasts duration."""
    return [(begin, start), (begin + duration, end)]


def pulse(start, peak, first, width, duration):
    """Corners of a pulse from start to peak and back whose edges cross the middle at first and first + width.

    A pulse narrower than its edges is a triangle that turns at first + width / 2.
    """
    middle = (start + peak) / 2
    if width <= 0:
        raise measure.MeasureError(f"a pulse of width {width:.4g} s does not cross {middle:g} V twice")
    corners = [(first - duration / 2, start)]
    if width >= duration:
        corners += [(first + duration / 2, peak), (first + width - duration / 2, peak)]
    else:
        corners.append((first + width / 2, start + (peak - start) * (width + duration) / (2 * duration)))
    corners.append((first + width + duration / 2, start))
    return corners


def wave_text(corners):
    """ngspice PWL values, starting at time 0 and strictly later after that."""
    points, last = [], None
    for time, volts in corners:
        if last is not None and time <= last:
            raise measure.MeasureError(f"a waveform goes back in time at {time:.4g} s")
        points.append((time, volts))
        last = time
    if points[0][0] > 0:
        points.insert(0, (0.0, points[0][1]))
    elif points[0][0] < 0:
        raise measure.MeasureError(f"a waveform starts before time 0, at {points[0][0]:.4g} s")
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def trial_deck(cell, corner, netlist, trials, step, pdk_root, spice=None):
    """A deck that runs each trial in turn in one control block and prints its figures."""
    power = deck.node(cell.power)
    first = trials[0]
    lines = deck.preamble(f"{cell.name}: {len(trials)} constraint trials at {corner.name}", cell, corner, netlist,
                          pdk_root, spice or {})
    for pin in cell.inputs:
        lines.append(f"vin_{deck.node(pin)} {deck.node(pin)} 0 pwl({wave_text(first.waves[pin])})")
    for output in cell.outputs:
        lines.append(f"cload_{deck.node(output)} {deck.node(output)} 0 1f")

    saved = [f"v({deck.node(port)})" for port in cell.outputs] + [f"i(vsupply_{power})"]
    saved += [f"i(vin_{deck.node(pin)})" for pin in cell.inputs]
    saved += sorted({item[1] for trial in trials for item in trial.probes + trial.crossings} - set(saved))
    lines += [".control", "set num_threads=1", f"save {' '.join(saved)}"]
    for trial in trials:
        for pin in cell.inputs:
            lines.append(f"alter @vin_{deck.node(pin)}[pwl] = [ {wave_text(trial.waves[pin])} ]")
        for output in cell.outputs:
            lines.append(f"alter cload_{deck.node(output)} = {trial.loads[output]:.6g}")
        largest = trial.step or step
        # The run goes two steps past stop, so that a probe at stop lies inside it.
        stop = trial.stop + 2 * largest
        lines.append(f"tran {largest / 4 if trial.step else step:.6g} {stop:.6g} 0 {largest:.6g}")
        names = []
        for label, vector, time in trial.probes:
            lines.append(f"meas tran {label} find {vector} at={time:.6g}")
            names.append(label)
        for label, vector, value, way in trial.crossings:
            lines.append(f"meas tran {label} when {vector}={value:.6g} {way}=1")
            names.append(label)
        lines += [f'echo "trial: {trial.name} {name} $&{name}"' for name in names]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, trials):
    """Figures of each trial from a run's output: {name: {label: value}}.

    Fails on a missing, garbled, repeated or unexpected line, an empty value (a probe past the run's end or a
    crossing that did not happen), and on any other error that ngspice reported.
    """
    expected = {trial.name: {item[0] for item in trial.probes + trial.crossings} for trial in trials}
    found = {name: {} for name in expected}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("trial:"):
            continue
        match = LINE.fullmatch(line.rstrip())
        if match is None:
            raise measure.MeasureError(f"line {number}: unparsed result line '{line}'")
        name, label, value = match.groups()
        if name not in expected or label not in expected[name]:
            raise measure.MeasureError(f"line {number}: unexpected result line '{line}'")
        if label in found[name]:
            raise measure.MeasureError(f"line {number}: {label} of {name} repeated")
        if not value.strip():
            raise measure.MeasureError(f"trial {name}: ngspice could not make {label} (a level not crossed)")
        try:
            found[name][label] = float(value)
        except ValueError:
            raise measure.MeasureError(f"line {number}: unparsed value in '{line}'") from None
        if not math.isfinite(found[name][label]):
            raise measure.MeasureError(f"line {number}: {label} of {name} is not a finite number")
    for name, labels in expected.items():
        missing = sorted(labels - set(found[name]))
        if missing:
            raise measure.MeasureError(f"trial {name}: no {missing[0]} in the output")
    errors = [line.strip() for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise measure.MeasureError(f"ngspice reported '{errors[0]}'")
    return found


# Bisection

class Search:
    """A bisection for the least value that works, between one that fails and one that works.

    Each end counts as tried only once a trial has judged it; the answer is the working end, and a search
    whose working or failing end was never judged has not found a boundary and fails. A geometric search
    halves the ratio of its ends, for a positive value whose bracket spans decades. Where the failing end is
    a floor, the least value that the figure may take, a search in which every trial worked tries the floor
    itself, and the floor is the answer when it works too.
    """

    def __init__(self, key, fails, works, geometric=False, floor=False):
        if not fails < works:
            raise measure.MeasureError(f"{key}: failing end {fails:.4g} is not below working end {works:.4g}")
        if geometric and fails <= 0:
            raise measure.MeasureError(f"{key}: a geometric search needs a positive failing end, not {fails:.4g}")
        self.key, self.fails, self.works, self.geometric, self.floor = key, fails, works, geometric, floor
        self.tried = {"fails": False, "works": False}
        self.trials = 0

    @property
    def middle(self):
        if self.geometric:
            return (self.fails * self.works) ** 0.5
        return (self.fails + self.works) / 2

    def judge(self, value, works):
        self.trials += 1
        if works:
            self.works, self.tried["works"] = value, True
        else:
            self.fails, self.tried["fails"] = value, True

    def result(self):
        if not self.tried["works"]:
            raise measure.MeasureError(f"{self.key}: no trial worked down to {self.works:.4g}")
        if not self.tried["fails"]:
            raise measure.MeasureError(f"{self.key}: every trial worked, down to {self.works:.4g}; "
                                       f"the failing end {self.fails:.4g} was never tried")
        return self.works

    @property
    def resolution(self):
        return self.works - self.fails


def bisect(searches, make_trial, judge_trial, run, rounds=ROUNDS):
    """Run the searches in lockstep: each round is one batch with one trial per search."""
    for _ in range(rounds):
        trials = {search.key: make_trial(search, search.middle) for search in searches}
        figures = run(list(trials.values()))
        for search in searches:
            value = search.middle
            search.judge(value, judge_trial(search, figures[trials[search.key].name]))

    # Floors of the searches in which every trial worked
    open_floors = [search for search in searches if search.floor and not search.tried["fails"]]
    if open_floors:
        trials = {search.key: make_trial(search, search.fails) for search in open_floors}
        figures = run(list(trials.values()))
        for search in open_floors:
            search.trials += 1
            if judge_trial(search, figures[trials[search.key].name]):
                search.works = search.fails
            search.tried["fails"] = True
    return {search.key: search.result() for search in searches}
