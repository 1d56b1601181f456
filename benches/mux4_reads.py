import math
import os
import sys
from pathlib import Path

READS = "reads.txt"  # written by benches/mux4_reads.sp in the run's folder
LOADS = (2, 10, 30)  # fF
EDGES = ("rise", "fall")  # of Z
MOMENTS = ("start", "between", "end")  # before the first edge, before the second, at the end
SETTLED = 0.02  # share of VDD within which Z must lie at its rail at each moment
INPUTS = ("d0", "d1", "d2", "d3")
KIT_INPUTS = ("a0", "a1", "a2", "a3")  # sg13g2_mux4_1's names of D0 to D3
SELECTS = {"s0": ("d0d1", "d2d3"), "s1": ("d0d2", "d1d3")}  # the pairs each select moves between
ORDERS = ("01", "10")  # levels of a pair


class ReadsError(Exception):
    pass


# LABELS
def select_labels(select):
    return [f"{select}_{pair}_{order}" for pair in SELECTS[select] for order in ORDERS]


def labels():
    """{label: Z level at the start} of every read in the deck."""
    found = {f"read_{pin}": 0 for pin in INPUTS}
    found |= {f"kit_{pin}": 0 for pin in KIT_INPUTS}
    found |= {f"driven_{pin}": 0 for pin in INPUTS}
    for select in SELECTS:
        found |= {label: int(label.endswith("_10")) for label in select_labels(select)}
    return found


def expected():
    names = ["supply"]
    for label in labels():
        for load in LOADS:
            names += [f"{label}_{edge}_{load}" for edge in EDGES]
            names += [f"{label}_{moment}_{load}" for moment in MOMENTS]
    return names


# READING
def read(path):
    """{name: value} of the deck's file of 'name = value' lines; a line that starts with * is a comment."""
    path = Path(path)
    if not path.is_file():
        raise ReadsError(f"{path}: not written")
    return parse(path.read_text(), path)


def parse(text, path):
    """{name: value} of the text of the deck's file, which path names in an error."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        name, equals, value = (field.strip() for field in line.partition("="))
        try:
            if not equals or not name or " " in name:
                raise ValueError
            found_value = float(value)
        except ValueError:
            raise ReadsError(f"{path}:{number}: garbled line {line!r}") from None
        if not math.isfinite(found_value):
            raise ReadsError(f"{path}:{number}: {name} is {value}")
        if name in found:
            raise ReadsError(f"{path}:{number}: {name} a second time")
        found[name] = found_value
    return found


def check(values, where):
    """Every expected name and no other, delays above zero and Z settled at each moment."""
    names = expected()
    missing = [name for name in names if name not in values]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise ReadsError(f"{where}: no {shown}")
    unknown = sorted(set(values) - set(names))
    if unknown:
        raise ReadsError(f"{where}: unknown {', '.join(unknown)}")
    supply = values["supply"]
    if supply <= 0:
        raise ReadsError(f"{where}: supply is {supply:g} V")
    for label, start in labels().items():
        for load in LOADS:
            for edge in EDGES:
                delay = values[f"{label}_{edge}_{load}"]
                if delay <= 0:
                    raise ReadsError(f"{where}: {label}_{edge}_{load} is {delay:g} s")
            for moment, level in zip(MOMENTS, (start, 1 - start, start)):
                name = f"{label}_{moment}_{load}"
                if abs(values[name] - level * supply) > SETTLED * supply:
                    raise ReadsError(f"{where}: {name} is {values[name]:.4g} V, not within "
                                     f"{SETTLED:.0%} of {level * supply:g} V")


# ARITHMETIC
def spread(delays):
    """(max - min) / mean in %."""
    if len(delays) < 2:
        raise ReadsError(f"a spread of {len(delays)} delays")
    return 100 * (max(delays) - min(delays)) / (sum(delays) / len(delays))


def shift(delay, others):
    """A delay against the mean of the others in %, signed."""
    mean = sum(others) / len(others)
    return 100 * (delay - mean) / mean


def worst_spread(values, group):
    """Worst spread of a group of labels over both edges and every load."""
    return max(spread([values[f"{label}_{edge}_{load}"] for label in group]) for edge in EDGES for load in LOADS)


def largest_shift(values, group, label):
    """Largest magnitude over both edges and every load of one label's shift against the rest."""
    others = [other for other in group if other != label]
    return max(abs(shift(values[f"{label}_{edge}_{load}"], [values[f"{other}_{edge}_{load}"] for other in others]))
               for edge in EDGES for load in LOADS)


def select_spread(values):
    """Worst over the selects, both Z edges and every load of the spread over both select
    edges and the branch states."""
    return max(worst_spread(values, select_labels(select)) for select in SELECTS)


# FIGURES
def figures(values):
    """[(name, value)] in print order: the judged figures in %, then every delay in ps to the
    0.1 fs that ngspice's measure gives."""
    reads = [f"read_{pin}" for pin in INPUTS]
    found = [("spread_pct", worst_spread(values, reads))]
    found += [(f"{pin}_shift_pct", largest_shift(values, reads, f"read_{pin}")) for pin in INPUTS]
    found += [("select_spread_pct", select_spread(values)),
              ("kit_spread_pct", worst_spread(values, [f"kit_{pin}" for pin in KIT_INPUTS])),
              ("driven_spread_pct", worst_spread(values, [f"driven_{pin}" for pin in INPUTS]))]
    for label in labels():
        for edge in EDGES:
            found += [(f"{label}_{edge}_{load}ff_ps", round(values[f"{label}_{edge}_{load}"] * 1e12, 4))
                      for load in LOADS]
    return found


def line(name, value):
    """A figure as signoff reads it. repr gives the shortest digits that read back as the same
    float, so a value past a limit never prints at it."""
    return f"{name} = {value!r}"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise ReadsError("SIGNOFF_DIR is not set")
        path = Path(folder) / READS
        values = read(path)
        check(values, path)
        found = figures(values)
    except ReadsError as error:
        print(f"mux4_reads: {error}", file=sys.stderr)
        return 1
    print("\n".join(line(name, value) for name, value in found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
