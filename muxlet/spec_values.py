"""The specification rows of a bench and the values that signoff sim wrote for them.

signoff sim judges a bench's figures by the [[spec]] rows of the configuration (and the files it
includes) and writes each row's value to spec/values.csv. The kit comparison and the fault study of
mu_mux4_1 both read those values back through this module.
"""
import csv
import io
import tomllib
from pathlib import Path

CONFIG = Path("signoff") / "muxlet.toml"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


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
