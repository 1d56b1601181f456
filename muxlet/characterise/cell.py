from dataclasses import dataclass
from pathlib import Path

from muxlet import template
from muxlet.characterise import logic, waveform
from muxlet.characterise.deck import START, Deck, Run, static_power
from muxlet.characterise.deck import run as deck_run
from muxlet.characterise.model import LOADS, SLEWS, Arc, CellResult, Leakage, Pin, Table

PROBE = (3, 3)  # slew and load index where the slowest side state is found
CHECKS = ((0, 0), (6, 6))  # where the other states are held against it
CAPACITANCE_POINT = (1, 1)  # slew and load index of the pin capacitance runs
SLOWER_MARGIN = 0.005  # a state this much slower at a check point is swept too
SETTLED = 0.02  # share of VDD within which a node must start and end at its rail
EDGES = ("rise", "fall")
KINDS = {"CORE WELLTAP": "tap", "CORE SPACER": "filler"}


class CharacterisationError(Exception):
    pass


@dataclass
class Point:
    delay: float  # ns
    transition: float  # ns
    energy: float  # pJ


# NETLIST
def ports(netlist, cell):
    """Port order of the cell's subcircuit in an extracted netlist."""
    if not netlist.is_file():
        raise CharacterisationError(f"{netlist}: no extracted netlist (run signoff extract)")
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise CharacterisationError(f"{netlist}: no subcircuit {cell}")


# LABELS
def state_label(state):
    return "_".join(f"{pin}{value}" for pin, value in state.items()) or "none"


def run_label(pin, state, edge, index):
    return f"{pin}_{state_label(state)}_{edge}_{index[0]}_{index[1]}"


def levels(inputs, vdd, state, pin=None, edge=None):
    """(start, end) of every input: side inputs held at their state, the pin moving."""
    found = {name: (vdd * value, vdd * value) for name, value in state.items()}
    if pin is not None:
        found[pin] = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    missing = [name for name in inputs if name not in found]
    if missing:
        raise CharacterisationError(f"no level for {', '.join(missing)}")
    return {name: found[name] for name in inputs}


# MEASUREMENT
def measure(deck, run, pin, output_edge, vdd):
    """Delay, output transition and internal energy of one transient."""
    where = str(deck.waveform(run))
    columns = deck.columns(pin)
    data = waveform.read(deck.waveform(run), columns)
    time = data["time"]
    source, target = data[columns[0]], data[columns[1]]
    input_edge = "rise" if run.levels[pin][1] > run.levels[pin][0] else "fall"
    output_start, output_end = (0.0, vdd) if output_edge == "rise" else (vdd, 0.0)
    waveform.settled(source, *run.levels[pin], vdd, SETTLED, f"{where} input")
    waveform.settled(target, output_start, output_end, vdd, SETTLED, f"{where} output")
    start = waveform.motion_start(time, source, input_edge, vdd, where)
    energy = waveform.supply_energy(time, data["i(vdd)"], vdd, START * 1e-9, where)
    if output_edge == "rise":
        # the charge the load has taken, so that a last millivolt still to come at a heavy
        # load does not count against the internal energy
        energy -= run.load * 1e-12 * vdd * target[-1]
    return Point(
        delay=waveform.delay(time, source, target, input_edge, output_edge, vdd, where) * 1e9,
        transition=waveform.transition(time, target, output_edge, vdd, start, where) * 1e9,
        energy=energy * 1e12,
    )


# SIDE STATES
def to_sweep(probe, checks, margin=SLOWER_MARGIN):
    """States to sweep on the full grid: the slowest at the probe point, and any
    state that is slower than it by more than the margin at a check point.
    probe: {state: delay}; checks: [{state: delay}, ...]."""
    if not probe:
        raise CharacterisationError("no side state was measured")
    chosen = max(probe, key=lambda state: (probe[state], state))
    extra = []
    for point in checks:
        if set(point) != set(probe):
            raise CharacterisationError("a check point lacks a side state")
        for state, value in point.items():
            if value > point[chosen] * (1 + margin) and state not in extra and state != chosen:
                extra.append(state)
    return [chosen, *sorted(extra)]


def group_sweeps(probe, checks, groups, margin=SLOWER_MARGIN):
    """States to sweep for each `when` arc, by the rule of to_sweep over the states of its
    own group. probe and checks as to_sweep; groups: {when: [state]}."""
    found = {}
    for when, members in groups.items():
        missing = [state for state in members if state not in probe or any(state not in point for point in checks)]
        if missing:
            raise CharacterisationError(f"when {when}: no probe of {', '.join(missing)}")
        found[when] = to_sweep({state: probe[state] for state in members},
                               [{state: point[state] for state in members} for point in checks], margin)
    return found


def slowest(grids):
    """Pointwise slowest of full-grid sweeps {state: [[Point]]}, by delay."""
    if not grids:
        raise CharacterisationError("no swept side state")
    rows = len(SLEWS)
    columns = len(LOADS)
    return [[max((grid[i][j] for grid in grids.values()), key=lambda point: point.delay)
             for j in range(columns)] for i in range(rows)]


def largest(measured, where):
    """Largest rise and largest fall of (edge, value) pairs."""
    by_edge = {edge: [value for known, value in measured if known == edge] for edge in EDGES}
    if not all(by_edge.values()):
        raise CharacterisationError(f"{where}: no {' or '.join(edge for edge in EDGES if not by_edge[edge])} run")
    return max(by_edge["rise"]), max(by_edge["fall"])


def tables(grid):
    """Delay, transition and energy tables of a grid of points."""
    return (Table([[point.delay for point in row] for row in grid]),
            Table([[point.transition for point in row] for row in grid]),
            Table([[point.energy for point in row] for row in grid]))


# CELL
class Cell:
    """Decks and results of one cell at one corner."""

    def __init__(self, module, corner, build):
        self.module = module
        self.corner = corner
        self.name = module.NAME
        self.kind = KINDS.get(module.CLASS, "logic")
        self.inputs = [pin for pin, direction in module.PINS.items() if direction == "INPUT"]
        self.outputs = [pin for pin, direction in module.PINS.items() if direction == "OUTPUT"]
        self.folder = Path(build) / "char" / corner.name / self.name
        self.netlist = Path(build) / "extracted" / f"{self.name}.spice"
        self.when_pins = tuple(getattr(module, "WHEN_PINS", ()))
        if self.kind == "logic" and len(self.outputs) != 1:
            raise CharacterisationError(f"{self.name}: {len(self.outputs)} outputs; one is supported")
        self.arcs = self.sensitised() if self.kind == "logic" else {}
        self.groups = self.conditions() if self.kind == "logic" else {}
        self.probe_decks = {}  # pin -> deck
        self.capacitance_deck = self.leakage_deck = None
        self.capacitance_runs = []  # (pin, edge, run)
        self.table_decks = {}
        self.chosen = {}  # (pin, when or None, output edge) -> state labels to sweep

    @property
    def output(self):
        return self.outputs[0]

    def sensitised(self):
        """{pin: {state label: (state, sense)}} for every input."""
        function = self.module.FUNCTION[self.output]
        found = {}
        for pin in self.inputs:
            states = logic.sensitising(function, self.inputs, pin)
            if not states:
                raise CharacterisationError(f"{self.name}: the output never follows {pin}")
            found[pin] = {state_label(state): (state, sense) for state, sense in states}
        return found

    def conditions(self):
        """{pin: [(when, [state label])]} of the `when` arcs of every pin in WHEN_PINS."""
        function = self.module.FUNCTION[self.output]
        found = {}
        for pin in self.when_pins:
            if pin not in self.inputs:
                raise CharacterisationError(f"{self.name}: WHEN_PINS names {pin}, which is no input")
            groups = logic.when_groups(function, self.inputs, pin)
            if groups:
                found[pin] = [(logic.condition(condition), [state_label(state) for state, _ in members])
                              for condition, members in groups]
        return found

    def deck(self, title):
        return Deck(title=f"{self.name} {title} at {self.corner.name}", folder=self.folder / title,
                    cell=self.name, netlist=self.netlist, ports=ports(self.netlist, self.name),
                    inputs=self.inputs, output=self.output, corner=self.corner)

    def check_ports(self):
        found = ports(self.netlist, self.name)
        if sorted(found) != sorted(self.module.PINS):
            raise CharacterisationError(f"{self.netlist}: ports {found}, expected {list(self.module.PINS)}")

    # tasks
    def tasks(self):
        """(rank, task) of the cell's tasks: for each input its probe deck, then the tables of
        the side states that the probes choose, and one task of the capacitance and leakage decks."""
        if self.kind != "logic":
            return []
        self.first_decks()

        def pin_stages(pin):
            yield [self.probe_decks[pin]]
            yield self.second_decks([pin])
        others = iter([[self.capacitance_deck, self.leakage_deck]])
        return [*((1, pin_stages(pin)) for pin in self.arcs), (1, others)]

    # first stage
    def first_decks(self):
        if self.kind != "logic":
            return []
        self.check_ports()
        vdd = self.corner.vdd
        for pin, states in self.arcs.items():
            self.probe_decks[pin] = self.deck(f"probe_{pin}")
            for state, sense in states.values():
                for output_edge in EDGES:
                    edge = logic.input_edge(sense, output_edge)
                    for index in (PROBE, *CHECKS):
                        self.probe_decks[pin].runs.append(Run(
                            run_label(pin, state, output_edge, index),
                            levels(self.inputs, vdd, state, pin, edge),
                            slew=SLEWS[index[0]], load=LOADS[index[1]]))
        self.capacitance_deck = self.deck("capacitance")
        slew, load = SLEWS[CAPACITANCE_POINT[0]], LOADS[CAPACITANCE_POINT[1]]
        for pin, states in self.arcs.items():
            for state, _ in states.values():
                for edge in EDGES:
                    run = Run(f"{pin}_{state_label(state)}_{edge}", levels(self.inputs, vdd, state, pin, edge),
                              slew=slew, load=load)
                    self.capacitance_deck.runs.append(run)
                    self.capacitance_runs.append((pin, edge, run))
        self.leakage_deck = self.deck("leakage")
        for state in logic.states(self.inputs):
            self.leakage_deck.runs.append(Run(f"state_{state_label(state)}",
                                              levels(self.inputs, vdd, state), kind="op"))
        return [*self.probe_decks.values(), self.capacitance_deck, self.leakage_deck]

    # second stage
    def second_decks(self, pins=None):
        if self.kind != "logic":
            return []
        vdd = self.corner.vdd
        decks = []
        for pin in pins or self.arcs:
            states = self.arcs[pin]
            for output_edge in EDGES:
                probe = {label: self.probe_point(pin, state, output_edge, PROBE).delay
                         for label, (state, _) in states.items()}
                checks = [{label: self.probe_point(pin, state, output_edge, index).delay
                           for label, (state, _) in states.items()} for index in CHECKS]
                if pin in self.groups:
                    found = group_sweeps(probe, checks, dict(self.groups[pin]))
                    for when, labels in found.items():
                        self.chosen[(pin, when, output_edge)] = labels
                    chosen = sorted({label for labels in found.values() for label in labels})
                else:
                    chosen = to_sweep(probe, checks)
                self.chosen[(pin, None, output_edge)] = chosen
                for label in chosen:
                    key = (pin, label, output_edge)
                    if key in self.table_decks:
                        continue
                    deck = self.deck(f"{pin}_{label}_{output_edge}")
                    state, sense = states[label]
                    edge = logic.input_edge(sense, output_edge)
                    for i, slew in enumerate(SLEWS):
                        for j, load in enumerate(LOADS):
                            deck.runs.append(Run(f"point_{i}_{j}",
                                                 levels(self.inputs, vdd, state, pin, edge),
                                                 slew=slew, load=load))
                    self.table_decks[key] = deck
                    decks.append(deck)
        return decks

    def probe_point(self, pin, state, output_edge, index):
        label = run_label(pin, state, output_edge, index)
        deck = self.probe_decks[pin]
        run = next((run for run in deck.runs if run.label == label), None)
        if run is None:
            raise CharacterisationError(f"{deck.path}: no probe {label}")
        return measure(deck, run, pin, output_edge, self.corner.vdd)

    # results
    def result(self):
        area = getattr(self.module, "AREA", None)  # a kit cell's, from its own LEF
        if area is None:
            area = round(self.module.SITES * template.SITE_WIDTH * template.ROW_HEIGHT, 4)
        if self.kind != "logic":
            return CellResult(self.name, area, self.kind)
        pins = [Pin(pin, "input") for pin in self.inputs]
        pins += [Pin(self.output, "output", function=self.module.FUNCTION[self.output])]
        result = CellResult(self.name, area, self.kind, pins=pins)
        for pin in pins[:-1]:
            pin.rise_capacitance, pin.fall_capacitance = self.capacitance(pin.name)
        for pin, states in self.arcs.items():
            grids = {edge: {label: self.grid(pin, label, edge) for label in self.chosen[(pin, None, edge)]}
                     for edge in EDGES}
            senses = [sense for _, sense in states.values()]
            result.arcs.append(self.arc(pin, logic.arc_sense(senses), None,
                                        slowest(grids["rise"]), slowest(grids["fall"])))
            for when, labels in self.groups.get(pin, []):
                sense = logic.arc_sense([states[label][1] for label in labels])
                rise, fall = ({label: grids[edge][label] for label in self.chosen[(pin, when, edge)]}
                              for edge in EDGES)
                result.arcs.append(self.arc(pin, sense, when, slowest(rise), slowest(fall)))
        for run in self.leakage_deck.runs:
            power = static_power(self.leakage_deck.waveform(run),
                                 [self.corner.vdd, *(run.levels[pin][0] for pin in self.inputs)])
            when = logic.condition({pin: int(run.levels[pin][0] > 0) for pin in self.inputs})
            result.leakage.append(Leakage(when, power * 1e12))
        return result

    def clean(self):
        """Drop the measured waveforms. Decks and logs stay, so any run can be repeated."""
        for path in self.folder.glob("*/*.txt"):
            path.unlink()

    def arc(self, pin, sense, when, rise, fall):
        rise_delay, rise_transition, rise_energy = tables(rise)
        fall_delay, fall_transition, fall_energy = tables(fall)
        return Arc(pin, self.output, sense, when, rise_delay, rise_transition, fall_delay,
                   fall_transition, rise_energy, fall_energy)

    def grid(self, pin, label, output_edge):
        deck = self.table_decks[(pin, label, output_edge)]
        points = {run.label: measure(deck, run, pin, output_edge, self.corner.vdd) for run in deck.runs}
        grid = [[points.get(f"point_{i}_{j}") for j in range(len(LOADS))] for i in range(len(SLEWS))]
        if any(point is None for row in grid for point in row):
            raise CharacterisationError(f"{deck.path}: a table point is missing")
        return grid

    def capacitance(self, pin):
        """Largest rise and fall capacitance over the states in which the pin reaches
        the output, so a pass input is taken with its gate conducting."""
        found = []
        for moving, edge, run in self.capacitance_runs:
            if moving != pin:
                continue
            path = self.capacitance_deck.waveform(run)
            data = waveform.read(path, self.capacitance_deck.columns(pin))
            found.append((edge, waveform.capacitance(data["time"], data[f"i(v{pin.lower()})"], edge,
                                                     self.corner.vdd, str(path)) * 1e12))
        return largest(found, f"{self.capacitance_deck.path} pin {pin}")


def point(module, corner, build, pin, state, output_edge, slew, load):
    """One transient of one arc, simulated and measured as the tables are."""
    cell = Cell(module, corner, build)
    cell.check_ports()
    _, sense = cell.arcs[pin][state_label(state)]
    deck = cell.deck(f"point_{pin}_{state_label(state)}_{output_edge}")
    run = Run("point", levels(cell.inputs, corner.vdd, state, pin, logic.input_edge(sense, output_edge)),
              slew=slew, load=load)
    deck.runs.append(run)
    deck_run(deck)
    return measure(deck, run, pin, output_edge, corner.vdd)
