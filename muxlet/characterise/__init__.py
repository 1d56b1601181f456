import os
import time
import tomllib
from pathlib import Path

from muxlet.cells import all_modules
from muxlet.characterise import deck as decks
from muxlet.characterise import logic
from muxlet.characterise.cell import Cell, CharacterisationError
from muxlet.characterise.latch import LatchCell
from muxlet.characterise.model import Corner, Library
from muxlet.characterise.pool import run_tasks
from muxlet.characterise.waveform import MeasurementError

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "muxlet.limits.toml"


def corners(path=LIMITS):
    """The corners of the specification's limits file, by name."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacterisationError(f"{path}: {error}") from None
    found = {}
    for entry in table.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                          float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CharacterisationError(f"{path}: corner {entry.get('name', '?')}: {error}") from None
    if not found:
        raise CharacterisationError(f"{path}: no corner")
    return found


def workers():
    return len(os.sched_getaffinity(0))


def make_cell(module, corner, build):
    return LatchCell(module, corner, build) if hasattr(module, "LATCH") else Cell(module, corner, build)


def characterise(corner_name, build, jobs=None, modules=None):
    """Characterise every cell at one corner and return the Library."""
    known = corners()
    if corner_name not in known:
        raise CharacterisationError(f"unknown corner {corner_name}; the limits file has {', '.join(known)}")
    corner = known[corner_name]
    jobs = jobs or workers()
    cells = [make_cell(module, corner, build) for module in (modules or all_modules())]
    begun = time.monotonic()
    run_tasks([item for cell in cells for item in cell.tasks()], jobs)
    library = Library(corner, [cell.result() for cell in cells])
    for cell in cells:
        cell.clean()
    print(f"characterised {len(cells)} cells at {corner.name} on {jobs} workers "
          f"in {time.monotonic() - begun:.1f} s")
    return library


def errors():
    """Every failure of a deck, a measurement or a cell description."""
    return (CharacterisationError, decks.DeckError, MeasurementError, logic.FunctionError)
