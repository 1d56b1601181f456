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
class Deck:
    title: str
    folder: Path
    cell: str
    netlist: Path  # the extracted subcircuit
    ports: list  # in the subcircuit's order
    inputs: list
    output: str | None  # the loaded output
    corner: object
    runs: list = field(default_factory=list)

    @property
    def path(self):
        return self.folder / "deck.sp"

    def waveform(self, run):
        return self.folder / f"{run.label}.txt"

    def columns(self, pin):
        """Vectors written for a transient that moves this pin."""
        return [f"v({pin.lower()})", f"v({self.output.lower()})", "i(vdd)", f"i(v{pin.lower()})"]

    def text(self):
        corner = self.corner
        if corner.process not in SECTIONS:
            raise DeckError(f"{self.title}: no model section for process {corner.process}")
        lines = [
            self.title,
            f".lib cornerMOSlv.lib {SECTIONS[corner.process]}",
            f".include {self.netlist.resolve()}",
            f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g} slew=0.1 load=0.001",
        ]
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
        lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
        for run in self.runs:
            lines += self.run_lines(run)
        lines += ["quit", ".endc", ".end", ""]
        return "\n".join(lines)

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
