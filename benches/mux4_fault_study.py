import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# The script is run by its path, so the muxlet package one folder up and the bench's post script
# beside it are put on the path.
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import mux4_reads  # noqa: E402
from muxlet import spec_values  # noqa: E402

CONFIG = str(spec_values.CONFIG)
BENCH = "mux4_reads"
PATCH = "tests/faults/mux4_narrow_d2_pmos.patch"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
FIGURES = {"D0": "d0_shift_pct", "D1": "d1_shift_pct", "D2": "d2_shift_pct", "D3": "d3_shift_pct"}
FAULTED = "D2"  # the input whose branch the patch narrows
LIMIT_POINTS = 1.0  # least move of the faulted input's shift, percentage points
LIMIT_DELAY = 1.0  # largest change of another input's delay, %
SEED = 0

# delays of the read bench, in its run folder, as its post script reads them
READS, EDGES, LOADS = mux4_reads.READS, mux4_reads.EDGES, mux4_reads.LOADS

# copy of the project, by folder
TOP_LEFT_OUT = {".git", ".venv", "build"}  # build is copied on its own
BUILD_LEFT_OUT = {"signoff"}  # signoff's report folder, with its own copies for the faults
CACHES = {"__pycache__", ".pytest_cache"}


class StudyError(Exception):
    pass


# COMPARISON
@dataclass(frozen=True)
class Line:
    corner: str
    pin: str
    clean: str  # shift as printed in the table
    faulted: str
    move: float | None  # points, faulted less clean
    change: float | None  # largest change of the input's delays, %, faulted against clean
    where: str  # edge and load of that change
    needs: str
    problem: str | None  # None for a pass


@dataclass(frozen=True)
class Study:
    lines: list[Line]
    faulted_pin: str
    limit: float
    delay_limit: float

    @property
    def passed(self):
        return bool(self.lines) and all(line.problem is None for line in self.lines)

    def least_faulted(self):
        moved = [line for line in self.lines if line.pin == self.faulted_pin and line.move is not None]
        return min(moved, key=lambda line: abs(line.move), default=None)

    def largest_other(self):
        changed = [line for line in self.lines if line.pin != self.faulted_pin and line.change is not None]
        return max(changed, key=lambda line: abs(line.change), default=None)

    def table(self):
        rows = ["| corner | input | clean shift (%) | faulted shift (%) | shift move (points) "
                "| largest delay change (%) | at | needs | result |",
                "|---|---|---|---|---|---|---|---|---|"]
        for line in self.lines:
            move = "" if line.move is None else f"{line.move:+.3f}"
            change = "" if line.change is None else f"{line.change:+.3f}"
            result = "pass" if line.problem is None else f"FAIL: {line.problem}"
            rows.append(f"| {line.corner} | {line.pin} | {line.clean} | {line.faulted} | {move} | {change} "
                        f"| {line.where} | {line.needs} | {result} |")
        others = [pin for pin in FIGURES if pin != self.faulted_pin]
        rows.append(f"{', '.join(others[:-1])} and {others[-1]} are judged on their own delays, because their "
                    f"shifts have {self.faulted_pin} in their reference mean.")
        least, largest = self.least_faulted(), self.largest_other()
        if least is not None:
            rows.append(f"least shift move of {self.faulted_pin}: {abs(least.move):.3f} points at {least.corner}")
        if largest is not None:
            rows.append(f"largest delay change of another input: {abs(largest.change):.3f} %, {largest.pin} "
                        f"{largest.where} at {largest.corner}")
        rows.append(f"mux4 fault study: {'PASS' if self.passed else 'FAIL'}")
        return "\n".join(rows)


def figure(figures, corner, name):
    """A figure or delay as a finite number and its text for the table, or None and the reason."""
    try:
        text = figures[corner][name]
    except (KeyError, TypeError):
        return None, "missing"
    if isinstance(text, bool):
        return None, f"garbled {text!r}"
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None, f"garbled {text!r}"
    if not math.isfinite(value):
        return None, f"not finite ({text})"
    return value, f"{value:.3f}"


def delay_names(pin):
    """{name in reads.txt: edge and load} of every delay of one input."""
    return {f"read_{pin.lower()}_{edge}_{load}": f"{edge} {load} fF" for load in LOADS for edge in EDGES}


def delay_change(clean, faulted, corner, pin):
    """The largest change of the input's delays in %, signed, and where it is, or None and the reasons."""
    changes, problems = [], []
    for name, where in delay_names(pin).items():
        before, before_text = figure(clean, corner, name)
        after, after_text = figure(faulted, corner, name)
        for kind, value, text in (("clean", before, before_text), ("faulted", after, after_text)):
            if value is None:
                problems.append(f"{kind} {name} {text}")
            elif value <= 0:
                problems.append(f"{kind} {name} is {value:g} s, not above 0")
        if not problems:
            changes.append((100 * (after - before) / before, where))
    if problems:
        return None, "", problems
    change, where = max(changes, key=lambda found: abs(found[0]))
    return change, where, []


def compare(clean, faulted, corners=CORNERS, faulted_pin=FAULTED, limit=LIMIT_POINTS, delay_limit=LIMIT_DELAY):
    """Each input's shift and delays at each corner, clean and faulted, each given as {corner: {name: value}}
    with the figures of values.csv and the delays of reads.txt."""
    lines = []
    for corner in corners:
        for pin, name in FIGURES.items():
            before, before_text = figure(clean, corner, name)
            after, after_text = figure(faulted, corner, name)
            problems = [f"{kind} {name} {text}" for kind, value, text in
                        (("clean", before, before_text), ("faulted", after, after_text)) if value is None]
            move = None if problems else after - before
            change, where, delay_problems = delay_change(clean, faulted, corner, pin)
            problems += delay_problems
            if pin == faulted_pin:
                needs = f"shift moves more than {limit:g} point{'s' * (limit != 1)}"
                if move is not None and abs(move) <= limit:
                    problems.append(f"shift moved {abs(move):.3f} points, not more than {limit:g}")
            else:
                needs = f"delays within {delay_limit:g} %"
                if change is not None and abs(change) > delay_limit:
                    problems.append(f"{where} delay changed {abs(change):.3f} %, more than {delay_limit:g}")
            lines.append(Line(corner, pin, before_text, after_text, move, change, where, needs,
                              "; ".join(problems) or None))
    return Study(lines, faulted_pin, limit, delay_limit)


# SIGNOFF SIM OUTPUT
def rows_of(root, bench):
    """The specification rows that judge each figure of the bench, {figure: row}, from the configuration
    and the files it includes."""
    try:
        return spec_values.bench_rows(root, bench, FIGURES.values())
    except spec_values.SpecValuesError as error:
        raise StudyError(str(error)) from None


def read_values(text, rows, corners):
    """The figures of spec/values.csv as {corner: {figure: text}}, for the rows that judge them."""
    try:
        return spec_values.bench_values(text, rows, corners)
    except spec_values.SpecValuesError as error:
        raise StudyError(str(error)) from None


def read_delays(text, where):
    """The delays of D0 to D3 in reads.txt as {name: value in s}, read as the bench's post script reads
    the file: a garbled or repeated line fails."""
    try:
        found = mux4_reads.parse(text, where)
    except mux4_reads.ReadsError as error:
        raise StudyError(str(error)) from None
    wanted = {name for pin in FIGURES for name in delay_names(pin)}
    return {name: value for name, value in found.items() if name in wanted}


def read_run(root, out, bench, corners):
    """The figures of values.csv and the delays of each run's reads.txt that signoff sim left in out,
    as {corner: {name: text}}."""
    values = out / "spec" / "values.csv"
    if not values.is_file():
        raise StudyError(f"signoff sim left no {values.relative_to(root)}")
    found = read_values(values.read_text(), rows_of(root, bench), corners)
    for corner in corners:
        reads = out / "spec" / bench / corner / READS
        if not reads.is_file():
            raise StudyError(f"signoff sim left no {reads.relative_to(root)}")
        found[corner] |= read_delays(reads.read_text(), reads.relative_to(root))
    return found


# STEPS IN THE COPY
def run(command, cwd):
    print("+ " + " ".join(command), flush=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        return subprocess.run(command, cwd=cwd, env=environment, capture_output=True, text=True)
    except OSError as error:
        raise StudyError(f"{command[0]} could not start: {error}") from None


def step(command, cwd):
    result = run(command, cwd)
    if result.returncode != 0:
        raise StudyError(f"{' '.join(command)} exited {result.returncode}:\n{spec_values.tail(result)}")
    return result


def check_sim(command, result, bench):
    """The row states of a finished signoff sim, or the reason its run can't be taken."""
    try:
        return spec_values.sim_rows(command, result, bench)
    except spec_values.SpecValuesError as error:
        raise StudyError(str(error)) from None


def simulate(copy, out, bench, corners, jobs):
    # The lines of figures that signoff sim prints are shortened past a length, so the figures are
    # read from spec/values.csv, which it leaves in its output folder, and the delays from reads.txt
    # in each run's folder.
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--out", str(out),
               "-j", str(jobs), "--seed", str(SEED)]
    result = run(command, copy)
    print(result.stdout, end="", flush=True)
    check_sim(command, result, bench)
    return read_run(copy, out, bench, corners)


def left_out(root):
    def names(path, entries):
        here = Path(path)
        chosen = CACHES & set(entries)
        if here == root:
            chosen |= TOP_LEFT_OUT & set(entries)
        elif here == root / "build":
            chosen |= BUILD_LEFT_OUT & set(entries)
        return chosen
    return names


def copy_project(folder):
    # build is copied by content even where it is a link, so that nothing in the copy writes to ours
    copy = folder / ROOT.name
    shutil.copytree(ROOT, copy, symlinks=True, ignore=left_out(ROOT))
    shutil.copytree(ROOT / "build", copy / "build", ignore=left_out(ROOT))
    return copy


def needs(patch):
    for tool in ("signoff", "patch"):
        if shutil.which(tool) is None:
            raise StudyError(f"{tool} is not on PATH")
    if not (ROOT / patch).is_file():
        raise StudyError(f"there is no patch {patch}, so the faulted layout can't be made")
    if not (ROOT / "build" / "gds").is_dir():
        raise StudyError("there is no build/gds: run make first")


def study(bench, patch, jobs, folder):
    draw = [sys.executable, "-m", "muxlet", "draw", "--build", "build"]
    copy = copy_project(folder)
    step(draw, copy)
    clean = simulate(copy, copy / "build" / "study" / "clean", bench, CORNERS, jobs)

    applied = step(["patch", "-p1", "--forward", "--batch", "--no-backup-if-mismatch", "-i", patch], copy)
    if re.search(r"\b(offset|fuzz)\b", applied.stdout):
        raise StudyError(f"{patch} does not apply exactly:\n{applied.stdout.strip()}")
    step(draw, copy)
    faulted = simulate(copy, copy / "build" / "study" / "faulted", bench, CORNERS, jobs)
    return compare(clean, faulted)


def main():
    parser = argparse.ArgumentParser(description="shifts and delays of mu_mux4_1's inputs, clean and with the "
                                                 "narrowed D2 branch, in a copy of the project")
    parser.add_argument("--bench", default=BENCH, help=f"[[bench]] of {CONFIG} (default: {BENCH})")
    parser.add_argument("--patch", default=PATCH, help=f"fault patch, for patch -p1 (default: {PATCH})")
    parser.add_argument("--jobs", type=int, default=min(len(CORNERS), len(os.sched_getaffinity(0))),
                        help="cores for signoff sim (default: one for each corner, at most the usable cores)")
    parser.add_argument("--keep", action="store_true", help="keep the copy of the project after a pass")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    try:
        needs(args.patch)
    except StudyError as error:
        sys.exit(f"mux4 fault study: FAIL: {error}")
    folder = Path(tempfile.mkdtemp(prefix="mux4_fault_study-"))
    try:
        result = study(args.bench, args.patch, args.jobs, folder)
    except (StudyError, OSError) as error:
        print(f"copy of the project kept in {folder}", file=sys.stderr)
        sys.exit(f"mux4 fault study: FAIL: {error}")
    print(result.table())
    if result.passed and not args.keep:
        shutil.rmtree(folder)
    else:
        print(f"copy of the project kept in {folder}")
    sys.exit(0 if result.passed else 1)


if __name__ == "__main__":
    main()
