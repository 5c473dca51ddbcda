"""Characterisation of clocked cells."""

import itertools
from concurrent.futures import ThreadPoolExecutor

from char import constraint, deck, measure, runner, views

# A trial works when the output that the data selects is within this share of VDD of its rail at the end,
# the other output within it of ground, and by LATE_SHARE times the delay with the data settled long before,
# counted from the clock's 50% crossing, the selected output is past half of VDD and the other within this
# share of ground. A high phase of the clock is long enough when, as it ends, the selected output is past
# half of VDD and the precharged node that it inverts is within this share of ground.
RAIL_SHARE = 0.1
LATE_SHARE = 1.1

# Constraint tables take the first, middle and last point of the library slew axis.
CONSTRAINT_POINTS = (0, 3, 6)

# The worst side state of a setup is found at the middle point with this many bisection rounds.
SIDE_ROUNDS = 6

# Settled data in a reference run ends this long before the clock edge begins.
REFERENCE_GAP = 0.1e-9

# Leakage of an evaluation state is read this long after the clock rises, with time steps of a 500th of it,
# and must by then lie within measure.LEAKAGE_SETTLED_SHARE of its value a quarter earlier. The tree's
# floating nodes creep for tens of microseconds: the supply current of ipv_dxor4_1 at typ in one state is
# 327 pA after 1 us, 181 pA after 10 us and 176 pA after 100 us and after 1 ms.
LEAKAGE_HOLD = 100e-6

# The low phase is searched in one round more than constraint.ROUNDS. Its geometric search spans 1 ps to
# about 9 ns, so that seven rounds leave the answer up to 6.9% above the boundary, or 17 ps at a width of
# 0.25 ns, and eight rounds 3.5%.
LOW_ROUNDS = 8

# The least low phase of the clock that a search tries. With a slow clock edge, a phase this short still
# holds the clock near the middle for most of the edge, which can precharge the cell, so the search may
# end at it.
LOW_FLOOR = 1e-12

# After the clock edge a trial runs for this many reference delays and this time more.
HOLD_DELAYS = 4
HOLD_EXTRA = 0.1e-9


class Context:
    """One clocked cell at one corner while it is characterised."""

    def __init__(self, task):
        self.task, self.cell, self.corner = task, task.cell, task.corner
        self.vdd = task.corner.vdd
        self.clock = task.cell.clock
        self.batches = 0
        self.pairs = data_pairs(self.cell)
        self.states = data_states(self.pairs)

    def selected(self, levels):
        return selected(self.cell, levels)

    def run(self, trials, stage):
        """Run trials spread over the workers, one deck per worker; returns {trial: {label: value}}."""
        self.batches += 1
        count = max(1, min(len(trials), runner.JOBS))
        chunks = [trials[number::count] for number in range(count)]

        def one(number):
            name = f"{stage}_{self.batches}_{number}"
            text = constraint.trial_deck(self.cell, self.corner, self.task.netlist, chunks[number], self.step,
                                         self.task.pdk_root, self.task.spice)
            output = runner.run_ngspice(self.task.folder, name, text)
            try:
                return constraint.parse(output, chunks[number])
            except measure.MeasureError as error:
                raise runner.CharError(f"{self.task.folder / (name + '.log')}: {error}") from None

        figures = {}
        with ThreadPoolExecutor(max_workers=count) as pool:
            for found in pool.map(one, range(count)):
                figures.update(found)
        return figures


def data_pairs(cell):
    """The data inputs of a clocked cell as complementary pairs."""
    pairs, done = [], set()
    for pin in cell.inputs:
        if pin == cell.clock or pin in done:
            continue
        partner = cell.partners.get(pin)
        if partner is None or partner == cell.clock:
            raise runner.CharError(f"{cell.name}: data input {pin} has no partner; the data inputs of a "
                                   "clocked cell are complementary pairs")
        pairs.append((pin, partner))
        done.update((pin, partner))
    if not pairs:
        raise runner.CharError(f"{cell.name}: no data inputs besides the clock {cell.clock}")
    return pairs


def data_states(pairs):
    """Every legal state of the data pairs."""
    states = []
    for values in itertools.product((0, 1), repeat=len(pairs)):
        levels = {}
        for (pin, partner), value in zip(pairs, values):
            levels[pin], levels[partner] = value, 1 - value
        states.append(levels)
    return states


def selected(cell, levels):
    """The one output that evaluates high in a data state; all are low while the clock is low."""
    if any(views.evaluate(cell.functions[output], {**levels, cell.clock: 0}) for output in cell.outputs):
        raise runner.CharError(f"{cell.name}: an output is high while {cell.clock} is low, in "
                               f"{views.when_text(levels, sorted(levels))}")
    high = [output for output in cell.outputs if views.evaluate(cell.functions[output], {**levels, cell.clock: 1})]
    if len(high) != 1:
        raise runner.CharError(f"{cell.name}: {len(high)} outputs evaluate high in "
                               f"{views.when_text(levels, sorted(levels))}; a clocked cell raises one")
    return high[0]


def volts(port):
    return f"v({deck.node(port)})"


def clock_group(context, levels, output):
    cell = context.cell
    arc = views.Arc(related_pin=cell.clock, pin=output, sense=views.sense(cell, cell.clock, output))
    return views.Group(pins=[cell.clock], side=dict(levels), arcs=[arc], creeping=True)


def data_group(context, pair):
    side = {pin: level for pin, level in context.states[0].items() if pin not in pair}
    return views.Group(pins=list(pair), side={**side, context.clock: 0}, arcs=[], settling=False)


def run_groups(task, jobs):
    """Run (group, plan, stage) jobs at once; returns their figures in order."""
    if not jobs:
        return []
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        return list(pool.map(lambda job: runner.run_group(task, *job), jobs))


# Tables, capacitance and leakage

def choose_plan(context):
    """Loads from the largest input, run timing from the clock's edges, as runner.choose_plan does."""
    task = context.task
    candidates = {output: [levels for levels in context.states if context.selected(levels) == output]
                  for output in context.cell.outputs}
    context.candidates = candidates

    jobs = [(clock_group(context, candidates[output][0], output), runner.pre_plan(), f"capacitance_{output.lower()}")
            for output in context.cell.outputs]
    jobs += [(data_group(context, pair), runner.pre_plan(), "capacitance") for pair in context.pairs]
    capacitances = [pin["capacitance"] for found in run_groups(task, jobs) for pin in found.capacitance.values()]
    loads = measure.choose_loads(capacitances)

    jobs = [(clock_group(context, candidates[output][0], output), runner.pre_plan(loads),
             f"transition_{output.lower()}") for output in context.cell.outputs]
    slews, plan = runner.table_plan(loads, run_groups(task, jobs))
    return slews, loads, plan


def slowest_states(context, plan):
    """The data state with the slowest rise and the slowest fall of each output, at the middle table point.

    Returns {(output, "rise" or "fall"): levels} and the runs' figures, which hold every legal state's leakage.
    """
    middle = len(plan.slews) // 2
    point = deck.Plan(slews=[plan.slews[middle]], loads=[plan.loads[middle]], step=plan.step, settle=plan.settle)
    jobs, keys = [], []
    for output in context.cell.outputs:
        for number, levels in enumerate(context.candidates[output]):
            jobs.append((clock_group(context, levels, output), point, f"search_{output.lower()}_{number}"))
            keys.append((output, number))
    runs = run_groups(context.task, jobs)

    delays = {}
    for (output, number), found in zip(keys, runs):
        tables = found.tables[(context.clock, output)]
        for way in ("rise", "fall"):
            delays[((output, way), number)] = tables[f"cell_{way}"][0][0]
    slowest = {}
    for (output, way), number in greatest(delays).items():
        levels = context.candidates[output][number]
        runner.log(f"{context.cell.name} at {context.corner.name}: slowest {way} of {output} "
                   f"{delays[((output, way), number)] * 1e3:.1f} ps in {views.when_text(levels, sorted(levels))}")
        slowest[(output, way)] = levels
    return slowest, runs


def greatest(values):
    """For each group of {(group, member): value}, the member with the greatest value; the first on a tie."""
    best = {}
    for (group, member), value in values.items():
        if group not in best or value > values[(group, best[group])]:
            best[group] = member
    return best


def tables(context, plan, slowest):
    """The clock's arcs, each edge's tables from the run of its slowest state, and the runs' figures."""
    jobs, keys = [], []
    for output in context.cell.outputs:
        distinct = []
        for way in ("rise", "fall"):
            if slowest[(output, way)] not in distinct:
                distinct.append(slowest[(output, way)])
        for number, levels in enumerate(distinct):
            jobs.append((clock_group(context, levels, output), plan, f"table_{output.lower()}_{number}"))
            keys.append((output, levels))
    runs = run_groups(context.task, jobs)
    by_state = {(output, views.when_text(levels, sorted(levels))): found for (output, levels), found in zip(keys, runs)}

    arcs = {}
    for output in context.cell.outputs:
        arc = clock_group(context, slowest[(output, "rise")], output).arcs[0]
        entry = {"related_pin": context.clock, "pin": output, "sense": arc.sense}
        for way in ("rise", "fall"):
            levels = slowest[(output, way)]
            found = by_state[(output, views.when_text(levels, sorted(levels)))]
            for key in measure.TABLES:
                if key.startswith(way) or key == f"cell_{way}":
                    entry[key] = found.tables[(context.clock, output)][key]
        arcs[output] = entry
    return arcs, runs


def leakage(context):
    """Leakage of every legal state: each data state precharged, then held in evaluation.

    A run starts at its operating point with the clock low, which gives the precharged state, then the clock
    rises and the evaluation state is read LEAKAGE_HOLD later, once it has settled.
    """
    cell, vdd = context.cell, context.vdd
    supply = f"i(vsupply_{deck.node(cell.power)})"
    trials = []
    for number, levels in enumerate(context.states):
        start = context.lead / 2
        edge = context.lead
        waves = {pin: [(0.0, vdd * level)] for pin, level in levels.items()}
        waves[context.clock] = [(0.0, 0.0)] + constraint.ramp(0.0, vdd, edge, context.fast_slew / deck.SLEW_SHARE)
        trial = constraint.Trial(name=f"k{number}", waves=waves,
                                 loads={output: context.fanout_one for output in cell.outputs},
                                 stop=LEAKAGE_HOLD, step=LEAKAGE_HOLD / 500)
        for bound, time in ((0, start), (1, LEAKAGE_HOLD)):
            trial.probes.append((f"supply{bound}", supply, time))
            trial.probes += [(f"pin{bound}_{deck.node(pin)}", f"i(vin_{deck.node(pin)})", time) for pin in cell.inputs]
        trial.probes.append(("early", supply, 0.75 * LEAKAGE_HOLD))
        trial.levels = levels
        trials.append(trial)
    figures = context.run(trials, "leakage")

    measured = {}
    for trial in trials:
        found = figures[trial.name]
        final, earlier = -found["supply1"], -found["early"]
        if abs(final - earlier) > measure.LEAKAGE_SETTLED_SHARE * abs(final):
            raise runner.CharError(f"{cell.name} at {context.corner.name}: supply current in evaluation is not "
                                   f"settled after {LEAKAGE_HOLD * 1e6:g} us in trial {trial.name}: {earlier:.4g} A "
                                   f"a quarter earlier, {final:.4g} A at the end")
        for bound in (0, 1):
            if found[f"supply{bound}"] >= 0:
                raise runner.CharError(f"{cell.name} at {context.corner.name}: {cell.power} draws no current in "
                                       f"trial {trial.name} with {context.clock} at {bound}")
            levels = {**trial.levels, context.clock: bound}
            total = -vdd * found[f"supply{bound}"]
            total -= sum(vdd * levels[pin] * found[f"pin{bound}_{deck.node(pin)}"] for pin in cell.inputs)
            measured[views.when_text(levels, cell.inputs)] = total * measure.WATT_TO_PW
    return measured


# Setup

def setup_trial(context, name, case, side, slews, value, hold, reference=None):
    """One setup trial: the pair's edge crosses value before the clock's rising edge."""
    cell, vdd = context.cell, context.vdd
    (pin, partner), rises = case
    new = {**side, pin: int(rises), partner: int(not rises)}
    old = {**side, pin: int(not rises), partner: int(rises)}
    high, low = context.selected(new), context.selected(old)
    data_ramp, clock_ramp = slews[0] / deck.SLEW_SHARE, slews[1] / deck.SLEW_SHARE

    clock_cross = context.lead + data_ramp / 2 + max(value, 0.0) + clock_ramp / 2
    data_cross = clock_cross - value
    waves = {other: [(0.0, vdd * level)] for other, level in new.items() if other not in (pin, partner)}
    for each in (pin, partner):
        waves[each] = [(0.0, vdd * old[each])] + constraint.ramp(vdd * old[each], vdd * new[each],
                                                                 data_cross - data_ramp / 2, data_ramp)
    waves[cell.clock] = [(0.0, 0.0)] + constraint.ramp(0.0, vdd, clock_cross - clock_ramp / 2, clock_ramp)
    stop = max(clock_cross + clock_ramp / 2, data_cross + data_ramp / 2) + hold
    trial = judged(name, waves, fanout_one(context), context, high, low, clock_cross, stop, reference)
    trial.clock_cross = clock_cross
    return trial


def fanout_one(context):
    """FO1 on every output, in farads."""
    return {output: context.fanout_one for output in context.cell.outputs}


def judged(name, waves, loads, context, high, low, edge, stop, reference):
    """A trial that works() judges: the end levels, then the delay from edge, or the late probes after it.

    The late probes read both outputs, because an output that the earlier data selected can stay high long
    after the new one has risen, where a short low phase left its node without precharge.
    """
    vdd = context.vdd
    trial = constraint.Trial(name=name, waves=waves, loads=dict(loads), stop=stop,
                             probes=[("end", volts(high), stop), ("other", volts(low), stop)])
    if reference is None:
        trial.crossings.append(("delay", volts(high), vdd / 2, "rise"))
    else:
        late = edge + LATE_SHARE * reference
        trial.probes += [("late", volts(high), late), ("late_other", volts(low), late)]
    return trial


def works(context, figures):
    """Judge a trial by its end levels and, where it has them, its late probes."""
    vdd = context.vdd
    settled = figures["end"] >= (1 - RAIL_SHARE) * vdd and figures["other"] <= RAIL_SHARE * vdd
    return settled and figures.get("late", vdd) >= vdd / 2 and figures.get("late_other", 0.0) <= RAIL_SHARE * vdd


def setup_searches(context, cases, rounds, stage):
    """Bisect the setup of each (case, side, slews) key, side as sorted (pin, level) items; returns {key: value}."""
    vdd = context.vdd

    # References: the data settled long before the clock
    references, trials = {}, []
    for key in cases:
        case, side, slews = key
        value = slews[0] / deck.SLEW_SHARE / 2 + slews[1] / deck.SLEW_SHARE / 2 + REFERENCE_GAP
        trial = setup_trial(context, f"r{len(trials)}", case, dict(side), slews, value, context.settle)
        references[key] = (trial, value)
        trials.append(trial)
    figures = context.run(trials, f"{stage}_reference")
    delays = {}
    for key, (trial, value) in references.items():
        found = figures[trial.name]
        if not works(context, found):
            raise runner.CharError(f"{context.cell.name} at {context.corner.name}: {describe(key)} does not "
                                   "evaluate right with its data settled long before the clock")
        delays[key] = found["delay"] - trial.clock_cross

    # Bisection between data late by the judged delay and the reference
    searches, by_name = [], {}
    for key, (trial, value) in references.items():
        late = -(LATE_SHARE * delays[key] + key[2][0] / deck.SLEW_SHARE / 2)
        search = constraint.Search(f"s{len(searches)}", late, value)
        search.tried["works"] = True
        searches.append(search)
        by_name[search.key] = key

    def make(search, value):
        key = by_name[search.key]
        hold = HOLD_DELAYS * delays[key] + key[2][1] / deck.SLEW_SHARE / 2 + HOLD_EXTRA
        return setup_trial(context, f"{search.key}t{search.trials}", key[0], dict(key[1]), key[2], value, hold,
                           reference=delays[key])

    found = constraint.bisect(searches, make, lambda search, figures: works(context, figures),
                              lambda trials: context.run(trials, stage), rounds)
    return {by_name[name]: value for name, value in found.items()}


def describe(key):
    ((pin, _), rises), side, slews = key
    return f"{pin} {'rising' if rises else 'falling'} at data slew {slews[0] * 1e9:g} ns, clock slew " \
           f"{slews[1] * 1e9:g} ns"


def setup_tables(context, slews):
    """Setup of each data pin against the clock's rising edge, rise and fall, on the constraint axis."""
    points = [slews[number] / 1e9 for number in CONSTRAINT_POINTS]
    middle = points[len(points) // 2]
    cases = [(pair, rises) for pair in context.pairs for rises in (True, False)]

    # Worst side state of each case at the middle point
    keys = [(case, tuple(sorted(levels.items())), (middle, middle)) for case in cases
            for levels in data_states([pair for pair in context.pairs if pair != case[0]])]
    found = setup_searches(context, keys, SIDE_ROUNDS, "side")
    worst = {case: (case, side, point) for case, (side, point) in
             greatest({(key[0], key[1:]): value for key, value in found.items()}).items()}

    # Tables at the worst side state
    keys = [(case, worst[case][1], (data, clock)) for case in cases for data in points for clock in points]
    found = setup_searches(context, keys, constraint.ROUNDS, "setup")

    entries = []
    for (pin, partner) in context.pairs:
        for own, rises_first in ((pin, True), (partner, False)):
            entry = {"pin": own, "related_pin": context.clock, "type": "setup_rising",
                     "index_1": [slews[number] for number in CONSTRAINT_POINTS],
                     "index_2": [slews[number] for number in CONSTRAINT_POINTS]}
            for way, rises in (("rise_constraint", rises_first), ("fall_constraint", not rises_first)):
                case = ((pin, partner), rises)
                side = worst[case][1]
                entry[way] = [[found[(case, side, (data, clock))] * 1e9 for clock in points] for data in points]
                entry[f"{way}_side"] = views.when_text(dict(side), sorted(dict(side)))
            entries.append(entry)
    return entries


# Pulse widths

def node_volts(context, output):
    """The precharged node that an output inverts, inside the cell's instance."""
    return f"v(xdut.{deck.node(context.cell.nodes[output])})"


def width_trial(context, name, levels, output, clock_slew, width, reference=False):
    """A high pulse of the clock, judged as its falling edge crosses the middle.

    A reference pulse is long, and gives the times at which the output passes the middle and its precharged
    node falls below RAIL_SHARE of VDD.
    """
    vdd, clock_ramp = context.vdd, clock_slew / deck.SLEW_SHARE
    first = context.lead + clock_ramp / 2
    waves = {pin: [(0.0, vdd * level)] for pin, level in levels.items()}
    waves[context.clock] = [(0.0, 0.0)] + constraint.pulse(0.0, vdd, first, width, clock_ramp)
    stop = first + width + clock_ramp / 2 + HOLD_EXTRA
    trial = constraint.Trial(name=name, waves=waves,
                             loads={each: context.fanout_one for each in context.cell.outputs}, stop=stop)
    if reference:
        trial.crossings += [("output", volts(output), vdd / 2, "rise"),
                            ("node", node_volts(context, output), RAIL_SHARE * vdd, "fall")]
    else:
        trial.probes += [("output", volts(output), first + width), ("node", node_volts(context, output), first + width)]
    trial.first = first
    return trial


def evaluated(context, figures):
    """The high phase was long enough: the selected output past the middle, its node near ground."""
    return figures["output"] >= context.vdd / 2 and figures["node"] <= RAIL_SHARE * context.vdd


def evaluation_time(trial, figures):
    """Time from the clock's rising middle until both the output and its node have switched."""
    return max(figures["output"], figures["node"]) - trial.first


def low_trial(context, name, first_levels, clock_slew, width, evaluation, hold, reference=None, loads=None):
    """A low pulse of the clock between two evaluations, the data flipping as the clock falls.

    loads maps each output to its load in farads, FO1 where it is None.
    """
    cell, vdd = context.cell, context.vdd
    clock_ramp, data_ramp = clock_slew / deck.SLEW_SHARE, context.fast_slew / deck.SLEW_SHARE
    (pin, partner) = context.pairs[0]
    second_levels = {**first_levels, pin: 1 - first_levels[pin], partner: 1 - first_levels[partner]}
    earlier, later = context.selected(first_levels), context.selected(second_levels)

    rise = context.lead + clock_ramp / 2
    fall = rise + evaluation
    again = fall + width
    waves = {other: [(0.0, vdd * level)] for other, level in first_levels.items() if other not in (pin, partner)}
    for each in (pin, partner):
        waves[each] = [(0.0, vdd * first_levels[each])] + constraint.ramp(
            vdd * first_levels[each], vdd * second_levels[each], fall - data_ramp / 2, data_ramp)
    waves[cell.clock] = [(0.0, 0.0)] + constraint.ramp(0.0, vdd, rise - clock_ramp / 2, clock_ramp)
    waves[cell.clock] += constraint.pulse(vdd, 0.0, fall, width, clock_ramp)
    waves[cell.clock].append((again + clock_ramp / 2 + hold, vdd))
    stop = again + clock_ramp / 2 + hold
    trial = judged(name, waves, loads or fanout_one(context), context, later, earlier, again, stop, reference)
    trial.again, trial.width = again, width
    return trial


def widths(context, slews, slowest):
    """The shortest high and low phase of the clock at each clock slew of the constraint axis.

    The high phase is the cell's own evaluation with the outputs at the least load of the tables. What the
    output then reaches through a larger load is a path that STA times through the clock's arcs. The low
    phase is the greater of its widths at FO1 and with each output at its max_capacitance, because one
    Liberty width must hold at every load.
    """
    points = [slews[number] / 1e9 for number in CONSTRAINT_POINTS]
    middle = len(points) // 2
    outputs = context.cell.outputs

    # Worst data state of each output: the latest evaluation after a long pulse at the middle slew
    trials = {(output, number): width_trial(context, f"w{output.lower()}{number}", levels, output, points[middle],
                                            context.settle + points[middle] / deck.SLEW_SHARE, reference=True)
              for output in outputs for number, levels in enumerate(context.candidates[output])}
    figures = context.run(list(trials.values()), "high_state")
    times = {key: evaluation_time(trial, figures[trial.name]) for key, trial in trials.items()}
    worst = {}
    for output, number in greatest(times).items():
        worst[output] = context.candidates[output][number]
        state = views.when_text(worst[output], sorted(worst[output]))
        runner.log(f"{context.cell.name} at {context.corner.name}: latest evaluation of {output} "
                   f"{times[(output, number)] * 1e12:.1f} ps in {state}")

    # High phase: references with a long pulse at each clock slew
    trials = {}
    for output in outputs:
        for number, clock_slew in enumerate(points):
            trials[(output, number)] = width_trial(context, f"h{len(trials)}", worst[output], output, clock_slew,
                                                   context.settle + clock_slew / deck.SLEW_SHARE, reference=True)
    figures = context.run(list(trials.values()), "high_reference")
    done = {key: evaluation_time(trial, figures[trial.name]) for key, trial in trials.items()}

    searches, by_name = [], {}
    for (output, number), time in done.items():
        ramp_time = points[number] / deck.SLEW_SHARE
        search = constraint.Search(f"h{len(searches)}", time / 2, time + ramp_time / 2 + HOLD_EXTRA)
        searches.append(search)
        by_name[search.key] = (output, number)
    high = constraint.bisect(
        searches,
        lambda search, value: width_trial(context, f"{search.key}t{search.trials}", worst[by_name[search.key][0]],
                                          by_name[search.key][0], points[by_name[search.key][1]], value),
        lambda search, figures: evaluated(context, figures),
        lambda trials: context.run(trials, "high"))
    high_values = per_point(high, by_name, len(points))

    # Low phase: references with a long low phase give the second evaluation's delay, at each load
    trials, evaluation, loads = {}, {}, low_loads(context)
    for load in loads:
        for output in outputs:
            for number, clock_slew in enumerate(points):
                key = (output, load, number)
                ramp_time = clock_slew / deck.SLEW_SHARE
                evaluation[key] = (2 * done[(output, number)] if load == "FO1" else context.settle) + ramp_time
                long_width = context.settle + ramp_time
                trials[key] = low_trial(context, f"l{len(trials)}", slowest[(output, "rise")], clock_slew, long_width,
                                        evaluation[key], context.settle, loads=loads[load])
    figures = context.run(list(trials.values()), "low_reference")
    delays = {}
    for key, trial in trials.items():
        found = figures[trial.name]
        if not works(context, found):
            raise runner.CharError(f"{context.cell.name} at {context.corner.name}: the evaluation after a long "
                                   f"low phase fails ({key[0]} first) with the outputs at {key[1]}")
        delays[key] = found["delay"] - trial.again

    searches, by_name = [], {}
    for key, trial in trials.items():
        search = constraint.Search(f"l{len(searches)}", LOW_FLOOR, trial.width, geometric=True, floor=True)
        search.tried["works"] = True
        searches.append(search)
        by_name[search.key] = key

    def make(search, value):
        output, load, number = key = by_name[search.key]
        hold = HOLD_DELAYS * delays[key] + points[number] / deck.SLEW_SHARE / 2 + HOLD_EXTRA
        return low_trial(context, f"{search.key}t{search.trials}", slowest[(output, "rise")], points[number], value,
                         evaluation[key], hold, reference=delays[key], loads=loads[load])

    low = constraint.bisect(searches, make, lambda search, figures: works(context, figures),
                            lambda trials: context.run(trials, "low"), LOW_ROUNDS)
    members = {name: ((output, load), number) for name, (output, load, number) in by_name.items()}
    low_values = []
    for number, (value, (output, load)) in enumerate(greatest_per_point(low, members, len(points))):
        runner.log(f"{context.cell.name} at {context.corner.name}: low phase {value * 1e3:.1f} ps at PC slew "
                   f"{points[number] * 1e9:g} ns, set by {output} first at {load}")
        low_values.append(value)
    return {"pin": context.clock, "related_pin": context.clock, "type": "min_pulse_width",
            "index_1": [slews[number] for number in CONSTRAINT_POINTS],
            "rise_constraint": high_values, "fall_constraint": low_values}


def low_loads(context):
    """The loads of the low-phase trials: FO1 on both outputs, and each output at its max_capacitance.

    A short low phase leaves the node of the output that must fall short of its precharge, and through a
    large load that output falls late and holds its feedback PMOS off, so the width needed grows with the load.
    """
    return {"FO1": fanout_one(context), "max_capacitance": dict(context.max_loads)}


def per_point(found, by_name, count):
    """The greatest width in ns at each clock slew; by_name maps a search to (member, point)."""
    return [value for value, _ in greatest_per_point(found, by_name, count)]


def greatest_per_point(found, by_name, count):
    """At each clock slew, the greatest width in ns and the member that set it; the first on a tie."""
    values = {(by_name[name][1], by_name[name][0]): value for name, value in found.items()}
    best = greatest(values)
    return [(values[(number, best[number])] * 1e9, best[number]) for number in range(count)]


# The cell

def greatest_capacitance(runs):
    """Each pin's capacitance figures from the run that measures it greatest; the first on a tie."""
    capacitance = {}
    for found in runs:
        for pin, values in found.capacitance.items():
            if pin not in capacitance or values["capacitance"] > capacitance[pin]["capacitance"]:
                capacitance[pin] = values
    return capacitance


def characterise(task, data):
    """Fill a clocked cell's pins, leakage, arcs and constraints into its JSON data."""
    context = Context(task)
    cell, corner = context.cell, context.corner

    # Index values, slowest data states, then the tables
    slews, loads, plan = choose_plan(context)
    runner.log(f"{cell.name} at {corner.name}: slews {slews} ns, loads {loads} pF")
    context.step, context.settle, context.lead = plan.step, plan.settle, plan.lead
    context.fanout_one = plan.loads[0]
    context.fast_slew = plan.slews[0]
    slowest, search_runs = slowest_states(context, plan)
    arcs, table_runs = tables(context, plan, slowest)
    capacitance_plan = deck.Plan(slews=plan.slews, loads=[plan.loads[0]], step=plan.step, settle=plan.settle)
    data_runs = run_groups(task, [(data_group(context, pair), capacitance_plan, "table") for pair in context.pairs])

    # Pins in port order; the clock's capacitance is the greater of its two runs
    capacitance = greatest_capacitance(table_runs + data_runs)
    for port in cell.ports:
        if port in cell.inputs:
            data["pins"][port] = {"direction": "input",
                                  **{key: runner.tidy(value) for key, value in capacitance[port].items()},
                                  "max_transition": slews[-1], "complementary": cell.partners.get(port)}
            if port == cell.clock:
                data["pins"][port]["clock"] = True
        elif port in cell.outputs:
            data["pins"][port] = {"direction": "output", "function": views.liberty_text(cell.functions[port]),
                                  "max_capacitance": loads[-1], "complementary": cell.partners.get(port)}

    # Leakage of every legal state, the clock's included
    measured = leakage(context)
    for levels in views.legal_states(cell):
        when = views.when_text(levels, cell.inputs)
        if when not in measured:
            raise runner.CharError(f"{cell.name} at {corner.name}: no run holds the legal state {when}")
        data["leakage"].append({"when": when, "value": runner.tidy(measured[when])})

    # Arcs from the clock
    for output in cell.outputs:
        entry = {**arcs[output], "index_1": slews, "index_2": loads}
        for key in measure.TABLES:
            entry[key] = runner.tidy_table(arcs[output][key])
        data["arcs"].append(entry)
    runner.limit_capacitance(data, slews[-1])
    context.max_loads = {output: data["pins"][output]["max_capacitance"] / 1e12 for output in cell.outputs}

    # Setup and pulse widths
    runner.log(f"{cell.name} at {corner.name}: setup and pulse widths")
    constraints = setup_tables(context, slews) + [widths(context, slews, slowest)]
    for entry in constraints:
        for key in ("rise_constraint", "fall_constraint"):
            entry[key] = (runner.tidy_table(entry[key]) if isinstance(entry[key][0], list)
                          else [runner.tidy(value) for value in entry[key]])
    data["constraints"] = constraints
