import os
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from muxlet.cells import all_modules
from muxlet.characterise import deck as decks
from muxlet.characterise import logic
from muxlet.characterise.cell import Cell, CharacterisationError
from muxlet.characterise.model import Corner, Library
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


def simulate(deck_list, jobs):
    """Run the decks on a pool of jobs workers, one single-threaded ngspice each.
    The first failure cancels the decks not yet started and is raised once the
    started ones have ended."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(decks.run, deck) for deck in deck_list]
        try:
            for future in futures:
                future.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


def characterise(corner_name, build, jobs=None, modules=None):
    """Characterise every cell at one corner and return the Library."""
    known = corners()
    if corner_name not in known:
        raise CharacterisationError(f"unknown corner {corner_name}; the limits file has {', '.join(known)}")
    corner = known[corner_name]
    jobs = jobs or workers()
    cells = [Cell(module, corner, build) for module in (modules or all_modules())]
    begun = time.monotonic()
    simulate([deck for cell in cells for deck in cell.first_decks()], jobs)
    simulate([deck for cell in cells for deck in cell.second_decks()], jobs)
    library = Library(corner, [cell.result() for cell in cells])
    for cell in cells:
        cell.clean()
    print(f"characterised {len(cells)} cells at {corner.name} on {jobs} workers "
          f"in {time.monotonic() - begun:.1f} s")
    return library


def errors():
    """Every failure of a deck, a measurement or a cell description."""
    return (CharacterisationError, decks.DeckError, MeasurementError, logic.FunctionError)
