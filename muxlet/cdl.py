import re
from dataclasses import dataclass, field
from pathlib import Path

from muxlet.cells import Device

DIRECTIONS = {"INPUT": "I", "OUTPUT": "O", "INOUT": "B"}
UNITS = {"u": 1.0, "n": 1e-3}  # to um
SIZE = re.compile(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)", re.IGNORECASE)
PARAMETERS = ("w", "l", "m", "ng")
TOLERANCE = 1e-9


class CdlError(Exception):
    pass


@dataclass(frozen=True)
class Transistor(Device):
    m: int = 1
    ng: int = 1


@dataclass
class Subckt:
    name: str
    ports: list
    directions: dict = field(default_factory=dict)  # port -> I, O or B
    devices: list = field(default_factory=list)


# READER
def cards(text, path):
    """(line number, card) for every card, with + continuations joined."""
    found = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not found:
                raise CdlError(f"{path}:{number}: continuation with no card before it")
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:])
        elif line and (not line.startswith("*") or line.upper().startswith("*.PININFO")):
            found.append((number, line))
    return found


def size(text, where):
    match = SIZE.fullmatch(text)
    if not match:
        raise CdlError(f"{where}: size {text!r} has no number")
    unit = match.group(2).lower()
    if unit not in UNITS:
        raise CdlError(f"{where}: size {text!r} is not in u or n")
    return float(match.group(1)) * UNITS[unit]


def count(text, where):
    if not text.isdigit() or int(text) < 1:
        raise CdlError(f"{where}: {text!r} is not a positive whole number")
    return int(text)


def transistor(fields, where):
    if len(fields) < 6 or any("=" in item for item in fields[:6]):
        raise CdlError(f"{where}: a MOSFET needs a name, drain, gate, source, bulk and model")
    values = {}
    for item in fields[6:]:
        key, equals, value = item.partition("=")
        key = key.lower()
        if not equals or key not in PARAMETERS:
            raise CdlError(f"{where}: unknown parameter {item!r}")
        if key in values:
            raise CdlError(f"{where}: {key} given twice")
        values[key] = value
    for key in ("w", "l"):
        if key not in values:
            raise CdlError(f"{where}: no {key}")
    name, drain, gate, source, bulk, model = fields[:6]
    return Transistor(name, model, drain, gate, source, bulk,
                      w=size(values["w"], where), l=size(values["l"], where),
                      m=count(values.get("m", "1"), where), ng=count(values.get("ng", "1"), where))


def pininfo(subckt, items, where):
    for item in items:
        port, colon, letter = item.partition(":")
        if not colon or letter.upper() not in ("I", "O", "B"):
            raise CdlError(f"{where}: PININFO entry {item!r} is not port:I, port:O or port:B")
        if port not in subckt.ports:
            raise CdlError(f"{where}: PININFO names {port}, which is not a port")
        subckt.directions[port] = letter.upper()


def read_subckt(path):
    """The one subcircuit of a hand-written CDL file."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CdlError(f"{path}: cannot be read ({error})")
    subckt = None
    ended = False
    for number, card in cards(text, path):
        where = f"{path}:{number}"
        fields = card.split()
        keyword = fields[0].upper()
        if ended:
            raise CdlError(f"{where}: {fields[0]} after .ENDS")
        if keyword == ".SUBCKT":
            if subckt is not None:
                raise CdlError(f"{where}: .SUBCKT inside {subckt.name}")
            if len(fields) < 2 or len(set(fields[2:])) != len(fields[2:]):
                raise CdlError(f"{where}: .SUBCKT needs a name and distinct ports")
            subckt = Subckt(fields[1], fields[2:])
        elif subckt is None:
            raise CdlError(f"{where}: {fields[0]} before .SUBCKT")
        elif keyword == "*.PININFO":
            pininfo(subckt, fields[1:], where)
        elif keyword == ".ENDS":
            if fields[1:] not in ([], [subckt.name]):
                raise CdlError(f"{where}: .ENDS does not close {subckt.name}")
            ended = True
        elif keyword.startswith("M"):
            device = transistor(fields, where)
            if any(other.name == device.name for other in subckt.devices):
                raise CdlError(f"{where}: device {device.name} given twice")
            subckt.devices.append(device)
        else:
            raise CdlError(f"{where}: unknown card {fields[0]}")
    if subckt is None:
        raise CdlError(f"{path}: no .SUBCKT")
    if not ended:
        raise CdlError(f"{path}: no .ENDS for {subckt.name}")
    return subckt


# COMPARISON
def compare_device(schematic, declared):
    problems = []
    for name in ("model", "drain", "gate", "source", "bulk"):
        if getattr(schematic, name) != getattr(declared, name):
            problems.append(f"{declared.name}: {name} {getattr(schematic, name)} in the CDL, "
                            f"{getattr(declared, name)} declared")
    for name in ("w", "l"):
        if abs(getattr(schematic, name) - getattr(declared, name)) > TOLERANCE:
            problems.append(f"{declared.name}: {name} {getattr(schematic, name):.3f} um in the CDL, "
                            f"{getattr(declared, name):.3f} um declared")
    # the declaration has no m or ng, so W and L must describe one finger
    if schematic.m != 1 or schematic.ng != 1:
        problems.append(f"{declared.name}: m={schematic.m} ng={schematic.ng} in the CDL, 1 declared")
    return problems


def compare(subckt, cell):
    """Problems with a subcircuit against a cell module's declaration; empty when they agree."""
    problems = []
    if subckt.name != cell.NAME:
        problems.append(f"subcircuit {subckt.name}, cell {cell.NAME}")
    if subckt.ports != list(cell.PINS):
        problems.append(f"ports {' '.join(subckt.ports)}, declared {' '.join(cell.PINS)}")
    for pin, direction in cell.PINS.items():
        found = subckt.directions.get(pin)
        if found != DIRECTIONS[direction]:
            problems.append(f"{pin}: PININFO {found}, declared {direction}")

    schematic = {device.name: device for device in subckt.devices}
    declared = {device.name: device for device in cell.DEVICES}
    if len(declared) != len(cell.DEVICES):
        problems.append("device names repeat in the declaration")
    for name in declared:
        if name in schematic:
            problems += compare_device(schematic[name], declared[name])
        else:
            problems.append(f"{name}: declared, not in the CDL")
    for name in schematic:
        if name not in declared:
            problems.append(f"{name}: in the CDL, not declared")
    return problems
