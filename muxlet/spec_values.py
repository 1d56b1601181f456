"""A run of signoff sim on a bench: the rows that it printed, the specification rows of the bench
and the values that it wrote for them.

signoff sim judges a bench's figures by the [[spec]] rows of the configuration (and the files it
includes) and writes each row's value to spec/values.csv. The kit comparison and the fault study of
mu_mux4_1 both take its runs through this module.
"""
import csv
import io
import re
import tomllib
from pathlib import Path

CONFIG = Path("signoff") / "muxlet.toml"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
QUIET_ROWS = {"met", "measured"}  # row states that never make signoff sim exit 1
ROW_LINE = re.compile(r"row (\w+), ([a-z ]+?)(?: \([a-z ]+\))?: .*")
OTHER_LINES = ("Not a sign-off.", "note: ")


class SpecValuesError(Exception):
    """The configuration or values.csv can't be read, or doesn't hold what is asked."""


def bench_rows(root, bench, names):
    """{figure: the specification row that judges it} for the bench's figures names, from the
    configuration and the files that it includes. Each figure must be judged by exactly one row."""
    found, queue, seen = {}, [Path(root) / CONFIG], set()
    while queue:
        path = queue.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            table = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SpecValuesError(f"can't read {path.name}: {error}") from None
        included = table.get("include", [])
        queue += [Path(root) / name for name in ([included] if isinstance(included, str) else included)]
        for row in table.get("spec", []):
            found.setdefault(row.get("figure"), []).append(row.get("name"))
    rows = {}
    for name in names:
        judged = found.get(f"{bench}.{name}", [])
        if len(judged) != 1:
            raise SpecValuesError(f"{len(judged)} rows of the specification judge {bench}.{name}, expected 1")
        rows[name] = judged[0]
    return rows


def bench_values(text, rows, corners):
    """{corner: {figure: value text}} from signoff sim's spec/values.csv, for the rows {figure: row} at
    the corners. Every value must come from the layout netlist and be in %; a figure that the file
    doesn't hold is left out, for the caller to judge."""
    lines = list(csv.reader(io.StringIO(text)))
    if not lines or lines[0] != VALUES_HEADER:
        raise SpecValuesError(f"values.csv begins with {lines[0] if lines else 'nothing'}, not {VALUES_HEADER}")
    by_row = {row: name for name, row in rows.items()}
    found = {corner: {} for corner in corners}
    for line in lines[1:]:
        if len(line) != len(VALUES_HEADER):
            raise SpecValuesError(f"garbled line of values.csv: {line}")
        row, corner, value, unit, netlist = line
        if row not in by_row or corner not in found:
            continue
        if netlist != "layout":
            raise SpecValuesError(f"{row} at {corner} was simulated on the {netlist}, not the layout")
        if unit != "%":
            raise SpecValuesError(f"{row} at {corner} is in {unit}, not %")
        if by_row[row] in found[corner]:
            raise SpecValuesError(f"{row} has two values at {corner}")
        found[corner][by_row[row]] = value
    return found


# OUTPUT OF signoff sim
def tail(result, lines=20):
    return "\n".join((result.stdout + result.stderr).strip().splitlines()[-lines:])


def row_states(text, bench):
    """(row, state) of each row that signoff sim printed, with every other line of its output known."""
    states = []
    for line in text.splitlines():
        line = line.rstrip()
        if not line or line.startswith(OTHER_LINES):
            continue
        if line.startswith("row "):
            found = ROW_LINE.fullmatch(line)
            if not found:
                raise SpecValuesError(f"unread row line of signoff sim: {line!r}")
            states.append((found[1], found[2]))
        elif not line.startswith(f"{bench} "):
            raise SpecValuesError(f"unread line of signoff sim: {line!r}")
    return states


def sim_rows(command, result, bench):
    """The row states of a finished signoff sim (a subprocess result), or the reason its run can't
    be taken. signoff sim exits 1 when a row is missed, which a faulted layout or the kit's cell may
    do, so exit 1 is taken only with a row that is not met and with every line of its output read."""
    if result.returncode not in (0, 1) or result.stderr.strip():
        raise SpecValuesError(f"{' '.join(command)} exited {result.returncode}:\n{tail(result)}")
    states = row_states(result.stdout, bench)
    if result.returncode == 1 and all(state in QUIET_ROWS for _, state in states):
        raise SpecValuesError(f"{' '.join(command)} exited 1 with no row missed:\n{tail(result)}")
    return states
