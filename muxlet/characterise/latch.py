import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from muxlet import template
from muxlet.characterise import logic, waveform
from muxlet.characterise.cell import (CAPACITANCE_POINT, EDGES, SETTLED, CharacterisationError, Point, largest,
                                      ports, tables)
from muxlet.characterise.deck import (POINTS, SETTLE, SETTLE_PER_PF, START, Edge, LeakageDeck, Sequence, SequenceDeck,
                                     State, read_level, read_nodes, static_power)
from muxlet.characterise.model import (CONSTRAINT_SLEWS, LOADS, SLEWS, Arc, CellResult, Constraint, ConstraintTable,
                                       Leakage, PassivePower, Pin)
from muxlet.characterise.pool import run_tasks

# SET-UP EDGES
QUICK = SLEWS[0]  # ns, slew of the edges that set a state up before the measured one
PREPARE = 0.3  # ns from one set-up edge to the next
MEASURED = 1.0  # ns, where the measured edge begins once a state is set up
QUIET = 0.4  # ns before the measured edge over which the static supply current is taken

# SEARCHES
CONSTRAINT_LOAD = LOADS[0]  # pF on the output while a constraint is searched
PUSH_OUT = 0.10  # setup: D-to-Q may be this much longer than with D well ahead
HELD = 0.10  # share of VDD: how far a held output may move, and how near its rail a stored value must end
RESOLUTION = 0.005  # ns, the widest bracket that a search may end with
# ns, largest time step of a search transient and of its D-to-Q reference; why it is this fine, and
# its check against a 1 ps step, are in Characterisation, section Accuracy
SEARCH_STEP = 0.005
SEARCH_SETTLE = 1.0  # ns after the last edge of a search transient, plus the load's share
WINDOW_SHARE = 0.25  # of both ramps together, on each side of the closing edge
WINDOW_DELAY = 0.4  # ns on each side, for the cell's own delays
PULSE_SPAN = 1.0  # ns above a pulse as long as its own edges

# LEAKAGE
LEAKAGE_STOP = 1.0  # ns, end of the transient that sets a state up for its operating point

TIMING_TYPES = {"setup": "setup_falling", "hold": "hold_falling", "pulse": "min_pulse_width"}


def level(edge):
    return 1 if edge == "rise" else 0


def ramp(slew):
    return slew / 0.6


# WINDOWS
def window(kind, constrained, related):
    """(low, high) of a search in ns. Setup and hold are searched on both sides of the
    closing edge by a share of both ramps and a fixed delay; a pulse is no shorter than
    its own edges."""
    if kind == "pulse":
        return ramp(related), ramp(related) + PULSE_SPAN
    spread = WINDOW_SHARE * (ramp(constrained) + ramp(related)) + WINDOW_DELAY
    return -spread, spread


def steps(kind, slews=CONSTRAINT_SLEWS):
    """Bisection steps of a kind of search: enough to bring its widest window to RESOLUTION."""
    widest = max(high - low for low, high in (window(kind, a, b) for a in slews for b in slews))
    return math.ceil(math.log2(widest / RESOLUTION))


# PROBES
def first_crossing(time, value, level_volts, edge, after):
    try:
        return waveform.crossing(time, value, level_volts, edge, after)
    except waveform.MeasurementError:
        return None


def starts_at(value, rail, vdd, where):
    if abs(value[0] - rail) > SETTLED * vdd:
        raise waveform.MeasurementError(f"{where}: output starts at {value[0]:.4g} V, not {rail:.4g} V")


def setup_passes(time, data, output, edge, vdd, reference, where):
    """Whether the data edge is stored: the output ends within HELD of its new rail and
    crosses VDD / 2 at most PUSH_OUT later after the data edge than `reference` (s)."""
    new = vdd * level(edge)
    starts_at(output, vdd - new, vdd, where)
    begin = waveform.motion_start(time, data, edge, vdd, where)
    data_time = waveform.crossing(time, data, vdd / 2, edge, begin, f"{where} data")
    output_time = first_crossing(time, output, vdd / 2, edge, begin)
    if output_time is None or abs(output[-1] - new) > HELD * vdd:
        return False
    return bool(output_time - data_time <= (1 + PUSH_OUT) * reference)


def hold_passes(output, rail, vdd, where):
    """Whether the output stays within HELD of the rail it starts at."""
    starts_at(output, rail, vdd, where)
    return float(np.max(np.abs(output - rail))) < HELD * vdd


def pulse_passes(output, edge, vdd, where):
    """Whether the output, starting at the other rail, ends within HELD of the new one."""
    new = vdd * level(edge)
    starts_at(output, vdd - new, vdd, where)
    return bool(abs(output[-1] - new) <= HELD * vdd)


def judge(path, columns, data_pin, output_pin, kind, edge, vdd, reference=None):
    """Outcome of one search transient, from its wrdata file. A file that is missing or
    can't be read raises, as it is no outcome."""
    data = waveform.read(path, columns)
    output = data[f"v({output_pin.lower()})"]
    if kind == "setup":
        return setup_passes(data["time"], data[f"v({data_pin.lower()})"], output, edge, vdd, reference, str(path))
    if kind == "hold":
        return hold_passes(output, vdd * (1 - level(edge)), vdd, str(path))
    if kind == "pulse":
        return pulse_passes(output, edge, vdd, str(path))
    raise CharacterisationError(f"{path}: no search of kind {kind}")


# SEARCH
@dataclass
class Search:
    """Bisection of one kind over the points of a table, for one edge. Each point keeps
    a bracket whose high end passes and whose low end fails."""
    kind: str
    edge: str  # the data edge; for a pulse, the edge the output makes
    points: list  # (constrained slew, related slew) in ns
    load: float
    brackets: list = field(default_factory=list)
    passed: list = field(default_factory=list)
    failed: list = field(default_factory=list)

    def __post_init__(self):
        self.brackets = [list(window(self.kind, *point)) for point in self.points]
        self.passed = [False] * len(self.points)
        self.failed = [False] * len(self.points)

    def probes(self):
        return [(low + high) / 2 for low, high in self.brackets]

    def judge(self, outcomes):
        if len(outcomes) != len(self.points):
            raise CharacterisationError(f"{self.kind} {self.edge}: {len(outcomes)} outcomes for "
                                        f"{len(self.points)} points")
        for index, (passes, probe) in enumerate(zip(outcomes, self.probes())):
            if passes:
                self.brackets[index][1] = probe
                self.passed[index] = True
            else:
                self.brackets[index][0] = probe
                self.failed[index] = True

    def results(self, where):
        """The passing end of each bracket. A setup or hold whose probes all passed, or any
        search whose probes all failed, has its limit outside the window and stops here.
        A pulse that always captured is as short as its window lets it be."""
        for index, point in enumerate(self.points):
            low, high = window(self.kind, *point)
            text = f"{where}: {self.kind} {self.edge} at slews {point[0]:g} and {point[1]:g} ns"
            if not self.passed[index]:
                raise CharacterisationError(f"{text} never passed in [{low:.4g}, {high:.4g}] ns")
            if not self.failed[index] and self.kind != "pulse":
                raise CharacterisationError(f"{text} never failed in [{low:.4g}, {high:.4g}] ns")
        return [high for _, high in self.brackets]


def worst(first, second):
    """Pointwise larger of two lists of limits."""
    if len(first) != len(second):
        raise CharacterisationError("limits of unequal length")
    return [max(a, b) for a, b in zip(first, second)]


def grid(values, rows=len(CONSTRAINT_SLEWS)):
    """A flat list of table entries, constrained slew first, as rows."""
    columns = len(values) // rows
    if columns * rows != len(values):
        raise CharacterisationError(f"{len(values)} entries do not fill {rows} rows")
    return [list(values[row * columns:(row + 1) * columns]) for row in range(rows)]


# CELL
class LatchCell:
    """Decks and results of a latch at one corner: D-to-Q and G-to-Q tables, setup, hold and
    pulse width searches, input capacitance, passive input energy and leakage."""

    def __init__(self, module, corner, build, load=CONSTRAINT_LOAD):
        self.module = module
        self.corner = corner
        self.name = module.NAME
        self.kind = "logic"
        self.enable, self.data = module.LATCH["enable"], module.LATCH["data_in"]
        self.inputs = [pin for pin, direction in module.PINS.items() if direction == "INPUT"]
        self.outputs = [pin for pin, direction in module.PINS.items() if direction == "OUTPUT"]
        if sorted(self.inputs) != sorted([self.enable, self.data]) or len(self.outputs) != 1:
            raise CharacterisationError(f"{self.name}: a latch has the inputs {self.enable} and {self.data} "
                                        f"and one output, not {self.inputs} and {self.outputs}")
        if module.FUNCTION.get(self.output) != "IQ":
            raise CharacterisationError(f"{self.name}: output {self.output} must be IQ")
        self.folder = Path(build) / "char" / corner.name / self.name
        self.netlist = Path(build) / "extracted" / f"{self.name}.spice"
        self.load = load
        self.decks = {}
        self.searches = {}
        self.references = {}

    @property
    def output(self):
        return self.outputs[0]

    @property
    def vdd(self):
        return self.corner.vdd

    def deck(self, title):
        found = ports(self.netlist, self.name)
        if sorted(found) != sorted(self.module.PINS):
            raise CharacterisationError(f"{self.netlist}: ports {found}, expected {list(self.module.PINS)}")
        deck = SequenceDeck(title=f"{self.name} {title} at {self.corner.name}", folder=self.folder / title,
                            cell=self.name, netlist=self.netlist, ports=found, inputs=self.inputs,
                            output=self.output, corner=self.corner)
        self.decks[title] = deck
        return deck

    # sequences
    def start(self, enable, data):
        return {self.enable: enable, self.data: data}

    def transparent(self, label, edge, slew, load, step=None):
        """The data pin moves while the enable is high."""
        stop = START + ramp(slew) + SETTLE + SETTLE_PER_PF * load
        edges = {self.data: [Edge(START + ramp(slew) / 2, level(edge), slew)]}
        return Sequence(label, self.start(1, 1 - level(edge)), edges, load, stop, step or stop / POINTS)

    def opening(self, label, edge, slew, load):
        """The enable rises onto a data level that differs from the stored one."""
        stop = MEASURED + ramp(slew) + SETTLE + SETTLE_PER_PF * load
        closing = Edge(START + ramp(QUICK) / 2, 0, QUICK)
        edges = {self.enable: [closing, Edge(MEASURED + ramp(slew) / 2, 1, slew)],
                 self.data: [Edge(closing.time + PREPARE, level(edge), QUICK)]}
        return Sequence(label, self.start(1, 1 - level(edge)), edges, load, stop, stop / POINTS)

    def passive(self, label, pin, edge, slew, stored):
        """One input moves while the output keeps the stored level: the data pin with the
        enable low, or the enable with the data pin at the stored level."""
        stop = MEASURED + ramp(slew) + SETTLE
        measured = Edge(MEASURED + ramp(slew) / 2, level(edge), slew)
        closing = Edge(START + ramp(QUICK) / 2, 0, QUICK)
        if pin == self.data:
            edges = {self.enable: [closing], self.data: [measured]}
        elif edge == "rise":
            edges = {self.enable: [closing, measured]}
        else:
            edges = {self.enable: [measured]}
        return Sequence(label, self.start(1, stored), edges, LOADS[0], stop, stop / POINTS)

    def probe(self, label, kind, edge, constrained, related, value, load):
        """A search transient: setup and hold move the data pin by `edge` about the closing
        edge, `value` ns apart; a pulse opens the enable for `value` ns onto new data."""
        new = level(edge)
        if kind == "pulse":
            closing = Edge(START + ramp(QUICK) / 2, 0, QUICK)
            opening = Edge(MEASURED + ramp(related) / 2, 1, related)
            edges = {self.enable: [closing, opening, Edge(opening.time + value, 0, related)],
                     self.data: [Edge(closing.time + PREPARE, new, QUICK)]}
            last = opening.time + value + ramp(related) / 2
            return Sequence(label, self.start(1, 1 - new), edges, load,
                            last + SEARCH_SETTLE + SETTLE_PER_PF * load, SEARCH_STEP)
        if kind == "setup":  # value: closing edge less data edge
            data_time = START + max(ramp(constrained), ramp(related) - 2 * value) / 2
            closing_time = data_time + value
        else:  # value: data edge less closing edge
            closing_time = START + max(ramp(related), ramp(constrained) - 2 * value) / 2
            data_time = closing_time + value
        edges = {self.enable: [Edge(closing_time, 0, related)], self.data: [Edge(data_time, new, constrained)]}
        last = max(closing_time + ramp(related) / 2, data_time + ramp(constrained) / 2)
        return Sequence(label, self.start(1, 1 - new), edges, load,
                        last + SEARCH_SETTLE + SETTLE_PER_PF * load, SEARCH_STEP)

    def leakage_run(self, label, data, enable, stored):
        edges = {}
        closing = Edge(START + ramp(QUICK) / 2, 0, QUICK)
        if not enable:
            edges[self.enable] = [closing]
        if data != stored:
            edges[self.data] = [Edge(closing.time + PREPARE, data, QUICK)]
        return Sequence(label, self.start(1, stored), edges, LOADS[0], LEAKAGE_STOP, LEAKAGE_STOP / POINTS,
                        nodes=True)

    def states(self):
        """(data, enable, stored) of every consistent state; an open latch stores its data."""
        return [(data, enable, stored) for data in (0, 1) for enable in (0, 1) for stored in (0, 1)
                if enable == 0 or stored == data]

    def condition(self, data, enable, stored):
        values = {self.data: data, self.enable: enable, self.output: stored}
        return logic.condition({pin: values[pin] for pin in [*self.inputs, self.output]})

    # tasks
    def tasks(self):
        """(rank, task) of every task; rank 0 lies on the critical path."""
        return [(0, self.search_task("setup")), (0, self.search_task("hold")), (0, self.search_task("pulse")),
                (1, self.table_task())]

    def table_task(self):
        decks = []
        for pin, builder in ((self.data, self.transparent), (self.enable, self.opening)):
            for edge in EDGES:
                deck = self.deck(f"{pin}_{edge}")
                deck.runs = [builder(f"point_{i}_{j}", edge, slew, load)
                             for i, slew in enumerate(SLEWS) for j, load in enumerate(LOADS)]
                decks.append(deck)
        for pin in (self.data, self.enable):
            deck = self.deck(f"{pin}_passive")
            stored = (0, 1) if pin == self.enable else (None,)
            for value in stored:
                for edge in EDGES:
                    held = 1 - level(edge) if value is None else value
                    deck.runs += [self.passive(f"{edge}_{held}_{i}", pin, edge, slew, held)
                                  for i, slew in enumerate(SLEWS)]
            decks.append(deck)
        setting = self.deck("leakage_states")
        setting.runs = [self.leakage_run(f"state_{data}{enable}{stored}", data, enable, stored)
                        for data, enable, stored in self.states()]
        decks.append(setting)
        yield decks

        # A stored state has no operating point of its own, so each starts from where a
        # transient left it. Its floating nodes would take microseconds to settle there.
        deck = LeakageDeck(title=f"{self.name} leakage at {self.corner.name}", folder=self.folder / "leakage",
                           cell=self.name, netlist=self.netlist, ports=setting.ports, inputs=self.inputs,
                           output=self.output, corner=self.corner)
        for run, (data, enable, stored) in zip(setting.runs, self.states()):
            levels = {self.data: self.vdd * data, self.enable: self.vdd * enable}
            deck.states.append(State(run.label, levels, read_nodes(setting.nodes(run)), self.vdd * stored))
        self.decks["leakage"] = deck
        yield [deck]

    def search_task(self, kind, points=None, loads=None):
        """Bisection of one kind over its table, or over chosen (constrained, related) slews,
        for both edges at each load; a setup also measures D-to-Q with the data well ahead."""
        if points is None:
            constrained = CONSTRAINT_SLEWS if kind != "pulse" else (QUICK,)
            points = [(a, b) for a in constrained for b in CONSTRAINT_SLEWS]
        loads = loads or (self.load,)
        searches = [Search(kind, edge, list(points), load) for load in loads for edge in EDGES]
        self.searches[kind] = searches
        first = []
        if kind == "setup":
            deck = self.deck("reference")
            slews = sorted({slew for slew, _ in points})
            deck.runs = [self.transparent(f"{edge}_{i}_{j}", edge, slew, load, SEARCH_STEP)
                         for edge in EDGES for i, slew in enumerate(slews) for j, load in enumerate(loads)]
            first.append(deck)
        for step in range(steps(kind)):
            decks = []
            for search in searches:
                deck = self.deck(self.search_title(search, step))
                deck.runs = [self.probe(f"point_{index}", kind, search.edge, *point, value, search.load)
                             for index, (point, value) in enumerate(zip(search.points, search.probes()))]
                decks.append(deck)
            yield first + decks
            if first:
                self.references = self.reference_delays()
                first = []
            for search, deck in zip(searches, decks):
                search.judge([self.judge(deck, run, kind, search.edge, point, search.load)
                              for run, point in zip(deck.runs, search.points)])

    def search_title(self, search, step):
        loads = sorted({other.load for other in self.searches[search.kind]})
        tag = f"_load{loads.index(search.load)}" if len(loads) > 1 else ""
        return f"{search.kind}_{search.edge}{tag}_{step}"

    def reference_delays(self):
        """{(edge, slew, load): D-to-Q in s} with the enable held high."""
        deck = self.decks["reference"]
        found = {}
        for run in deck.runs:
            edge = "rise" if run.edges[self.data][0].level else "fall"
            point = self.measure(deck, run, self.data, 0, edge)
            found[(edge, run.edges[self.data][0].slew, run.load)] = point.delay * 1e-9
        return found

    def limits(self, kind):
        """{(edge, load): limits in ns, one for each point} of a finished search."""
        last = steps(kind) - 1
        return {(search.edge, search.load): search.results(self.decks[self.search_title(search, last)].path)
                for search in self.searches[kind]}

    def judge(self, deck, run, kind, edge, point, load):
        reference = self.references[(edge, point[0], load)] if kind == "setup" else None
        return judge(deck.waveform(run), deck.columns(), self.data, self.output, kind, edge, self.vdd, reference)

    # measurements
    def measure(self, deck, run, pin, index, output_edge):
        """Delay, output transition and internal energy of one edge of a transient."""
        where = str(deck.waveform(run))
        columns = deck.columns()
        data = waveform.read(deck.waveform(run), columns)
        time, vdd = data["time"], self.vdd
        source, target = data[f"v({pin.lower()})"], data[f"v({self.output.lower()})"]
        edge = run.edges[pin][index]
        input_edge = "rise" if edge.level else "fall"
        final = run.edges[pin][-1].level
        waveform.settled(source, vdd * run.start[pin], vdd * final, vdd, SETTLED, f"{where} input")
        waveform.settled(target, vdd * (1 - level(output_edge)), vdd * level(output_edge), vdd, SETTLED,
                         f"{where} output")
        begin = edge.begin * 1e-9
        quiet = None if begin <= START * 1e-9 + 1e-15 else begin - QUIET * 1e-9
        energy = waveform.supply_energy(time, data["i(vdd)"], vdd, begin, where, quiet)
        if output_edge == "rise":
            energy -= run.load * 1e-12 * vdd * target[-1]
        input_time = waveform.crossing(time, source, vdd / 2, input_edge, begin, f"{where} input")
        output_time = waveform.crossing(time, target, vdd / 2, output_edge, begin, f"{where} output")
        return Point(
            delay=(output_time - input_time) * 1e9,
            transition=waveform.transition(time, target, output_edge, vdd, begin, where) * 1e9,
            energy=energy * 1e12,
        )

    def quiet_energy(self, deck, run, pin):
        """Internal energy in pJ of the last edge of an input while the output keeps its level."""
        where = str(deck.waveform(run))
        data = waveform.read(deck.waveform(run), deck.columns())
        vdd = self.vdd
        stored = vdd * run.start[self.data]  # the operating point has the enable high
        waveform.settled(data[f"v({self.output.lower()})"], stored, stored, vdd, SETTLED, f"{where} output")
        begin = run.edges[pin][-1].begin * 1e-9
        quiet = None if begin <= START * 1e-9 + 1e-15 else begin - QUIET * 1e-9
        return waveform.supply_energy(data["time"], data["i(vdd)"], vdd, begin, where, quiet) * 1e12

    def input_charge(self, deck, run, pin):
        """(edge, capacitance in pF) of the last edge of an input, from the charge into it."""
        where = str(deck.waveform(run))
        data = waveform.read(deck.waveform(run), deck.columns())
        last = run.edges[pin][-1]
        edge = "rise" if last.level else "fall"
        return edge, waveform.capacitance(data["time"], data[f"i(v{pin.lower()})"], edge, self.vdd, where,
                                          start=last.begin * 1e-9) * 1e12

    def table_grid(self, pin, edge):
        deck = self.decks[f"{pin}_{edge}"]
        index = len(deck.runs[0].edges[pin]) - 1
        points = {run.label: self.measure(deck, run, pin, index, edge) for run in deck.runs}
        found = [[points.get(f"point_{i}_{j}") for j in range(len(LOADS))] for i in range(len(SLEWS))]
        if any(point is None for row in found for point in row):
            raise CharacterisationError(f"{deck.path}: a table point is missing")
        return found

    def capacitance(self, pin):
        """Largest rise and fall over the table and passive runs at the capacitance slew."""
        slew = SLEWS[CAPACITANCE_POINT[0]]
        found = []
        for edge in EDGES:
            deck = self.decks[f"{pin}_{edge}"]
            found += [self.input_charge(deck, run, pin) for run in deck.runs
                      if run.label == f"point_{CAPACITANCE_POINT[0]}_{CAPACITANCE_POINT[1]}"]
        deck = self.decks[f"{pin}_passive"]
        found += [self.input_charge(deck, run, pin) for run in deck.runs if run.edges[pin][-1].slew == slew]
        return largest(found, f"{deck.path} pin {pin}")

    def passive_power(self):
        """Energy of the data pin's edges with the enable low, and of the enable's edges with
        the data pin at each stored level."""
        groups = [(self.data, logic.condition({self.enable: 0}), None)]
        groups += [(self.enable, logic.condition({self.data: stored, self.output: stored}), stored) for stored in (0, 1)]
        found = []
        for pin, when, stored in groups:
            deck = self.decks[f"{pin}_passive"]
            energies = {}
            for run in deck.runs:
                if stored is None or run.start[self.data] == stored:
                    last = run.edges[pin][-1]
                    energies[("rise" if last.level else "fall", last.slew)] = self.quiet_energy(deck, run, pin)
            try:
                rise, fall = ([energies[(edge, slew)] for slew in SLEWS] for edge in EDGES)
            except KeyError as missing:
                raise CharacterisationError(f"{deck.path}: no run for {missing}") from None
            found.append(PassivePower(pin, when, rise, fall))
        return found

    def leakage(self):
        deck = self.decks["leakage"]
        found = []
        for state, (data, enable, stored) in zip(deck.states, self.states()):
            output = read_level(deck.level(state))
            if abs(output - self.vdd * stored) > SETTLED * self.vdd:
                raise CharacterisationError(f"{deck.level(state)}: output at {output:.4g} V, not storing {stored}")
            power = static_power(deck.currents(state), [self.vdd, *(state.levels[pin] for pin in self.inputs)])
            found.append(Leakage(self.condition(data, enable, stored), power * 1e12))
        return found

    def constraints(self):
        found = []
        for kind in ("setup", "hold"):
            limits = self.limits(kind)
            rise, fall = (ConstraintTable(grid(limits[(edge, self.load)])) for edge in EDGES)
            found.append(Constraint(self.data, self.enable, TIMING_TYPES[kind], rise, fall))
        limits = self.limits("pulse")
        widths = worst(*(limits[(edge, self.load)] for edge in EDGES))
        found.append(Constraint(self.enable, self.enable, TIMING_TYPES["pulse"], ConstraintTable(widths, related=None)))
        return found

    def result(self):
        area = getattr(self.module, "AREA", None)
        if area is None:
            area = round(self.module.SITES * template.SITE_WIDTH * template.ROW_HEIGHT, 4)
        pins = []
        for pin in self.inputs:
            rise, fall = self.capacitance(pin)
            pins.append(Pin(pin, "input", rise_capacitance=rise, fall_capacitance=fall, clock=pin == self.enable))
        pins.append(Pin(self.output, "output", function="IQ"))
        result = CellResult(self.name, area, self.kind, pins=pins, latch={"enable": self.enable, "data_in": self.data})
        for pin, sense, timing_type in ((self.data, "positive_unate", "combinational"),
                                        (self.enable, "non_unate", "rising_edge")):
            rise_delay, rise_transition, rise_energy = tables(self.table_grid(pin, "rise"))
            fall_delay, fall_transition, fall_energy = tables(self.table_grid(pin, "fall"))
            result.arcs.append(Arc(pin, self.output, sense, None, rise_delay, rise_transition, fall_delay,
                                   fall_transition, rise_energy, fall_energy, timing_type))
        result.constraints = self.constraints()
        result.passive = self.passive_power()
        result.leakage = self.leakage()
        return result

    def clean(self):
        """Drop the measured waveforms. Decks and logs stay, so any run can be repeated."""
        for path in self.folder.glob("*/*.txt"):
            path.unlink()


def limits(module, corner, build, kinds, points, loads=(CONSTRAINT_LOAD,), jobs=2):
    """{(kind, edge, load): limits in ns at the (constrained, related) slews} of some kinds
    of search, simulated and judged as the tables are."""
    cell = LatchCell(module, corner, build)
    run_tasks([(0, cell.search_task(kind, points, loads)) for kind in kinds], jobs)
    return {(kind, *key): values for kind in kinds for key, values in cell.limits(kind).items()}
