import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

START = 0.1  # ns, input edges start here after the operating point
SETTLE = 1.0  # ns after the input ramp, plus the load's share below
SETTLE_PER_PF = 30.0  # ns per pF of load; the kit's sg13g2_xnor2_1 needs more than 20 at the slow corner
POINTS = 1000  # largest time step is the window over this
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
ERRORS = re.compile(r"error|fatal|abort|singular|too small|not found|could not|unknown", re.IGNORECASE)


class DeckError(Exception):
    pass


@dataclass
class Run:
    """One analysis of a deck: a transient of one input edge, or an operating point."""
    label: str
    levels: dict  # pin -> (start, end) in V; equal values hold the pin still
    slew: float = 0.0  # ns, 20 to 80 %
    load: float = 0.0  # pF on the measured output
    kind: str = "tran"

    @property
    def ramp(self):
        return self.slew / 0.6

    @property
    def stop(self):
        return START + self.ramp + SETTLE + SETTLE_PER_PF * self.load


@dataclass
class Bench:
    """The cell under test and where its deck runs."""
    title: str
    folder: Path
    cell: str
    netlist: Path  # the extracted subcircuit
    ports: list  # in the subcircuit's order
    inputs: list
    output: str | None  # the loaded output
    corner: object

    @property
    def path(self):
        return self.folder / "deck.sp"

    def head(self):
        """Title, models, netlist and temperature of the corner."""
        corner = self.corner
        if corner.process not in SECTIONS:
            raise DeckError(f"{self.title}: no model section for process {corner.process}")
        return [self.title, f".lib cornerMOSlv.lib {SECTIONS[corner.process]}", f".include {self.netlist.resolve()}",
                f".temp {corner.temp:g}"]


@dataclass
class Runs(Bench):
    """A deck of analyses that one ngspice run makes in turn, each set up with alterparam and reset."""
    runs: list = field(default_factory=list)

    def control(self):
        lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
        for run in self.runs:
            lines += self.run_lines(run)
        return lines + ["quit", ".endc", ".end", ""]


@dataclass
class Deck(Runs):
    def waveform(self, run):
        return self.folder / f"{run.label}.txt"

    def columns(self, pin):
        """Vectors written for a transient that moves this pin."""
        return [f"v({pin.lower()})", f"v({self.output.lower()})", "i(vdd)", f"i(v{pin.lower()})"]

    def text(self):
        lines = self.head() + [f".param vdd={self.corner.vdd:g} slew=0.1 load=0.001"]
        lines.append(".param " + " ".join(f"{pin.lower()}_start=0 {pin.lower()}_end=0" for pin in self.inputs))
        lines.append(f"xdut {' '.join(port.lower() for port in self.ports)} {self.cell}")
        lines.append("vdd vdd 0 {vdd}")
        lines.append("vss vss 0 0")
        for pin in self.inputs:
            name = pin.lower()
            lines.append(f"v{name} {name} 0 pwl(0 {{{name}_start}} {START}n {{{name}_start}} "
                         f"{{{START}n+slew*1n/0.6}} {{{name}_end}})")
        if self.output:
            lines.append(f"cload {self.output.lower()} 0 {{load*1p}}")
        return "\n".join(lines + self.control())

    def run_lines(self, run):
        lines = []
        if run.kind == "tran":
            lines += [f"alterparam slew={run.slew:g}", f"alterparam load={run.load:g}"]
        for pin in self.inputs:
            start, end = run.levels[pin]
            lines.append(f"alterparam {pin.lower()}_start={start:g}")
            lines.append(f"alterparam {pin.lower()}_end={end:g}")
        lines.append("reset")
        if run.kind == "op":
            lines.append("op")
            currents = " ".join(f"$&{name}#branch" for name in self.sources())
            lines.append(f"echo \"currents {currents}\" > {run.label}.txt")
            return lines
        moving = self.moving(run)
        lines.append(f"tran {run.stop / POINTS:.6g}n {run.stop:.6g}n")
        lines.append(f"wrdata {run.label}.txt {' '.join(self.columns(moving))}")
        return lines

    def sources(self):
        """Sources that feed the cell: the supply, then each input."""
        return ["vdd", *(f"v{pin.lower()}" for pin in self.inputs)]

    def moving(self, run):
        moving = [pin for pin in self.inputs if run.levels[pin][0] != run.levels[pin][1]]
        if len(moving) != 1:
            raise DeckError(f"{self.title}: run {run.label} moves {len(moving)} inputs, not one")
        return moving[0]


# SEQUENCES OF EDGES
EDGES_PER_PIN = 3  # the PWL of each input; edges a run leaves unused lie past its stop time


@dataclass
class Edge:
    time: float  # ns, where the input crosses VDD / 2
    level: int  # 0 or 1 after the edge
    slew: float  # ns, 20 to 80 %

    @property
    def ramp(self):
        return self.slew / 0.6

    @property
    def begin(self):
        return self.time - self.ramp / 2

    @property
    def end(self):
        return self.time + self.ramp / 2


@dataclass
class Sequence:
    """One transient from the operating point of `start`, through timed edges of the inputs."""
    label: str
    start: dict  # pin -> 0 or 1
    edges: dict  # pin -> [Edge] in time order; a pin left out stays at its start
    load: float  # pF on the output
    stop: float  # ns
    step: float  # ns, the largest time step
    nodes: bool = False  # also write every node's voltage, for the operating point of a state

    def level(self, pin, time=math.inf):
        """Logic level of an input at a time, by the edges that have crossed VDD / 2."""
        level = self.start[pin]
        for edge in self.edges.get(pin, []):
            if edge.time <= time:
                level = edge.level
        return level


@dataclass
class SequenceDeck(Runs):
    """A deck of sequences: each input is a PWL source of EDGES_PER_PIN edges whose times
    and levels are parameters, set for each run with alterparam and reset."""

    def waveform(self, run):
        return self.folder / f"{run.label}.txt"

    def columns(self):
        """Vectors that every run writes, after time."""
        return ([f"v({pin.lower()})" for pin in self.inputs] + [f"v({self.output.lower()})", "i(vdd)"]
                + [f"i(v{pin.lower()})" for pin in self.inputs])

    def text(self):
        names = [name for pin in self.inputs for name in self.parameters(pin)]
        lines = self.head() + [
            f".param vdd={self.corner.vdd:g} load=0.001",
            # placeholders that every run sets; they rise so that each PWL reads as increasing times
            ".param " + " ".join(f"{name}={index + 1}" for index, name in enumerate(names)),
            f"xdut {' '.join(port.lower() for port in self.ports)} {self.cell}",
            "vdd vdd 0 {vdd}",
            "vss vss 0 0",
        ]
        for pin in self.inputs:
            name = pin.lower()
            points = [f"0 {{{name}_v0}}"]
            for index in range(1, EDGES_PER_PIN + 1):
                points += [f"{{{name}_a{index}*1n}} {{{name}_v{index - 1}}}", f"{{{name}_b{index}*1n}} {{{name}_v{index}}}"]
            lines.append(f"v{name} {name} 0 pwl({' '.join(points)})")
        lines.append(f"cload {self.output.lower()} 0 {{load*1p}}")
        return "\n".join(lines + self.control())

    @staticmethod
    def parameters(pin):
        name = pin.lower()
        return ([f"{name}_v{index}" for index in range(EDGES_PER_PIN + 1)]
                + [f"{name}_{end}{index}" for index in range(1, EDGES_PER_PIN + 1) for end in "ab"])

    def values(self, run, pin):
        """Parameter values of one input in one run: levels in V, ramp ends in ns."""
        edges = run.edges.get(pin, [])
        if len(edges) > EDGES_PER_PIN:
            raise DeckError(f"{self.title}: run {run.label} gives {pin} {len(edges)} edges, "
                            f"at most {EDGES_PER_PIN}")
        levels = [run.start[pin]] + [edge.level for edge in edges]
        ends = [(edge.begin, edge.end) for edge in edges]
        while len(ends) < EDGES_PER_PIN:
            levels.append(levels[-1])
            after = run.stop + 2 * len(ends) + 1
            ends.append((after, after + 1))
        times = [time for pair in ends for time in pair]
        if times[0] <= 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise DeckError(f"{self.title}: run {run.label} has edges of {pin} that start at or before 0 "
                            f"or overlap: {', '.join(f'{time:.6g}' for time in times)} ns")
        found = {f"{pin.lower()}_v{index}": self.corner.vdd * level for index, level in enumerate(levels)}
        for index, (begin, end) in enumerate(ends, 1):
            found[f"{pin.lower()}_a{index}"] = begin
            found[f"{pin.lower()}_b{index}"] = end
        return found

    def run_lines(self, run):
        missing = [pin for pin in self.inputs if pin not in run.start]
        strange = [pin for pin in run.edges if pin not in self.inputs]
        if missing or strange:
            raise DeckError(f"{self.title}: run {run.label} has no start for {missing} or edges of {strange}")
        lines = [f"alterparam load={run.load:g}"]
        for pin in self.inputs:
            lines += [f"alterparam {name}={value:.10g}" for name, value in self.values(run, pin).items()]
        lines.append("reset")
        lines.append(f"tran {run.step:.6g}n {run.stop:.6g}n")
        lines.append(f"wrdata {run.label}.txt {' '.join(self.columns())}")
        if run.nodes:
            lines.append(f"wrdata {run.label}_nodes.txt all")
        return lines

    def nodes(self, run):
        return self.folder / f"{run.label}_nodes.txt"


def read_nodes(path, instance="xdut"):
    """Voltages of the nodes inside an instance at the last time point of an ngspice
    `wrdata all` file, by their names inside the subcircuit; nodes inside devices are left out."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: no node voltages written")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise DeckError(f"{path}: no time point")
    header, last = lines[0].split(), lines[-1].split()
    if len(header) != len(last) or not header or header[0] != "time":
        raise DeckError(f"{path}: {len(last)} values under {len(header)} names")
    found = {}
    for name, value in zip(header, last):
        if name.startswith(f"{instance}.") and "#" not in name:
            try:
                found[name[len(instance) + 1:]] = float(value)
            except ValueError:
                raise DeckError(f"{path}: {name} is {value!r}") from None
    if not found:
        raise DeckError(f"{path}: no node inside {instance}")
    return found


@dataclass
class State:
    label: str
    levels: dict  # input pin -> V
    nodes: dict  # node inside the cell -> V, the operating point's starting guess
    output: float  # V, the output's starting guess


@dataclass
class LeakageDeck(Bench):
    """One operating point of a copy of the cell for each state, each copy started from
    node voltages that a transient left it in, so that a latch keeps what it stores."""
    states: list = field(default_factory=list)

    def currents(self, state):
        return self.folder / f"{state.label}.txt"

    def level(self, state):
        return self.folder / f"{state.label}_output.txt"

    def text(self):
        lines = self.head()
        control = []
        for index, state in enumerate(self.states):
            nets = {port: f"{port.lower()}_{index}" for port in self.ports}
            nets["VSS"] = "0"
            lines.append(f"xdut_{index} {' '.join(nets[port] for port in self.ports)} {self.cell}")
            lines.append(f"vvdd_{index} {nets['VDD']} 0 {self.corner.vdd:g}")
            lines += [f"v{nets[pin]} {nets[pin]} 0 {state.levels[pin]:g}" for pin in self.inputs]
            lines.append(f".nodeset v({nets[self.output]})={state.output:.6g}")
            lines += [f".nodeset v(xdut_{index}.{node})={volts:.6g}" for node, volts in state.nodes.items()]
            sources = [f"vvdd_{index}", *(f"v{nets[pin]}" for pin in self.inputs)]
            control.append(f"echo \"currents {' '.join(f'$&{source}#branch' for source in sources)}\" "
                           f"> {state.label}.txt")
            control.append(f"echo \"output $&{nets[self.output]}\" > {state.label}_output.txt")
        lines += [".control", "op", *control, "quit", ".endc", ".end", ""]
        return "\n".join(lines)


def read_level(path):
    if not path.is_file():
        raise DeckError(f"{path}: no output level written")
    fields = path.read_text().split()
    try:
        if len(fields) != 2 or fields[0] != "output":
            raise ValueError
        return float(fields[1])
    except ValueError:
        raise DeckError(f"{path}: garbled output level {path.read_text()!r}") from None


# RUNNING
def spiceinit():
    if not os.environ.get("PDK_ROOT"):
        raise DeckError("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise DeckError(f"no ngspice set-up at {kit}")
    return kit.read_text() + "\nset num_threads=1\n"


def run(deck):
    """Write the deck into its own folder and simulate it with one ngspice thread.
    Any sign of an error stops here, naming the deck."""
    simulate(deck.path, deck.text())


def simulate(path, text):
    """Write a deck's text to path in a folder of its own, emptied first, run it with one
    ngspice thread and return the log, which is kept beside it as ngspice.out."""
    if shutil.which("ngspice") is None:
        raise DeckError("ngspice is not on PATH")
    folder = path.parent
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(log)
    check_log(log, result.returncode, path)
    return log


def check_log(log, returncode, path):
    if returncode != 0:
        raise DeckError(f"{path}: ngspice exited with {returncode}")
    for line in log.splitlines():
        if ERRORS.search(line) and not line.lstrip().startswith("*"):
            raise DeckError(f"{path}: ngspice said {line.strip()!r}")
    if not re.search(r"ngspice-\d+ done", log):
        raise DeckError(f"{path}: ngspice did not finish")


def read_currents(path, count):
    """Source currents of an operating point, as the deck's echo wrote them."""
    if not path.is_file():
        raise DeckError(f"{path}: no operating point written")
    fields = path.read_text().split()
    if len(fields) != count + 1 or fields[0] != "currents":
        raise DeckError(f"{path}: garbled operating point {path.read_text()!r}")
    try:
        return [float(field) for field in fields[1:]]
    except ValueError:
        raise DeckError(f"{path}: garbled operating point {path.read_text()!r}") from None


def static_power(path, levels):
    """Power that every source delivers into the cell at an operating point: the
    supply at levels[0], then each input. ngspice's source current is negative
    while the source delivers."""
    currents = read_currents(path, len(levels))
    return -sum(level * current for level, current in zip(levels, currents))
