import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "mux4_fault_study.py"
CASES = ROOT / "tests" / "cases" / "mux4_fault_study"
FIXTURES = ROOT / "tests" / "fixtures" / "mux4_fault_study"  # signoff sim's output, stand-in and real
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
ROWS = {"d0_shift_pct": "mux4_d0_shift", "d1_shift_pct": "mux4_d1_shift", "d2_shift_pct": "mux4_d2_shift",
        "d3_shift_pct": "mux4_d3_shift"}
PINS = ("D0", "D1", "D2", "D3")


def load_study():
    spec = importlib.util.spec_from_file_location("mux4_fault_study", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load_study()
LIMIT = study.LIMIT_POINTS
DELAY_LIMIT = study.LIMIT_DELAY


def shifts(d0=1.0, d1=1.0, d2=1.0, d3=1.0):
    return {"d0_shift_pct": d0, "d1_shift_pct": d1, "d2_shift_pct": d2, "d3_shift_pct": d3}


def delays(scales=None):
    """Every read delay in s, each name its own value, each input's scaled by scales {pin: factor}."""
    found = {}
    for number, pin in enumerate(PINS):
        for index, name in enumerate(study.delay_names(pin)):
            found[name] = (1 + number / 10) * (1 + index) * 1e-10 * (scales or {}).get(pin, 1.0)
    return found


def clean():
    return {corner: shifts() | delays() for corner in (TYPICAL, SLOW)}


def faulted(moves=None, changes=None):
    """Faulted values: D2's shift up by 3 points, its fall delay at 30 fF up by 3 % and its other delays by
    2 %, the other shifts up by 0.2 points, their fall delays at 30 fF up by 0.2 % and their other delays by
    0.1 %. moves gives a shift's move in points and changes a delay's change in %, each as
    {corner: {name: value}}."""
    base = delays()
    values = {}
    for corner in (TYPICAL, SLOW):
        values[corner] = shifts(d0=1.2, d1=1.2, d2=4.0, d3=1.2)
        for pin in PINS:
            for name in study.delay_names(pin):
                change = (3.0 if pin == "D2" else 0.2) if name.endswith("fall_30") else (2.0 if pin == "D2" else 0.1)
                values[corner][name] = base[name] * (1 + change / 100)
    for corner, found in (moves or {}).items():
        for name, move in found.items():
            values[corner][name] = 1.0 + move
    for corner, found in (changes or {}).items():
        for name, change in found.items():
            values[corner][name] = base[name] * (1 + change / 100)
    return values


def line_of(result, corner, pin):
    [line] = [line for line in result.lines if (line.corner, line.pin) == (corner, pin)]
    return line


# SETTINGS
def test_settings():
    assert study.BENCH == "mux4_reads"
    assert study.PATCH == "tests/faults/mux4_narrow_d2_pmos.patch"
    assert study.CORNERS == (TYPICAL, SLOW)
    assert study.FAULTED == "D2"
    assert LIMIT == 1.0
    assert DELAY_LIMIT == 1.0
    assert study.READS == "reads.txt"


def test_delay_names():
    assert list(study.delay_names("D3")) == ["read_d3_rise_2", "read_d3_fall_2", "read_d3_rise_10",
                                             "read_d3_fall_10", "read_d3_rise_30", "read_d3_fall_30"]
    assert study.delay_names("D0")["read_d0_fall_30"] == "fall 30 fF"


# COMPARISON
def test_clean_and_faulted_pass():
    result = study.compare(clean(), faulted())
    assert result.passed
    assert len(result.lines) == 8
    table = result.table()
    assert "| typ_1p20V_25C | D2 | 1.000 | 4.000 | +3.000 | +3.000 | fall 30 fF | shift moves more than 1 point " \
           "| pass |" in table
    assert "| slow_1p08V_125C | D0 | 1.000 | 1.200 | +0.200 | +0.200 | fall 30 fF | delays within 1 % | pass |" \
           in table
    assert "D0, D1 and D3 are judged on their own delays, because their shifts have D2 in their reference mean." \
           in table
    assert table.endswith("mux4 fault study: PASS")


@pytest.mark.parametrize("move, passes", [
    (1.01 * LIMIT, True), (0.99 * LIMIT, False), (-1.01 * LIMIT, True), (-0.99 * LIMIT, False), (0.0, False)])
@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_faulted_input_must_move(corner, move, passes):
    result = study.compare(clean(), faulted({corner: {"d2_shift_pct": move}}))
    assert result.passed is passes
    if not passes:
        [line] = [line for line in result.lines if line.problem]
        assert (line.corner, line.pin) == (corner, "D2")
        assert "shift moved" in line.problem and "not more than 1" in line.problem
        assert result.table().endswith("mux4 fault study: FAIL")


@pytest.mark.parametrize("move", [1.6, -1.6, 5.0])
@pytest.mark.parametrize("name", ["d0_shift_pct", "d1_shift_pct", "d3_shift_pct"])
def test_other_shifts_are_shown_not_judged(name, move):
    result = study.compare(clean(), faulted({SLOW: {name: move}}))
    assert result.passed
    assert line_of(result, SLOW, name[:2].upper()).move == pytest.approx(move)


@pytest.mark.parametrize("change, passes", [
    (0.99 * DELAY_LIMIT, True), (1.01 * DELAY_LIMIT, False), (-0.99 * DELAY_LIMIT, True),
    (-1.01 * DELAY_LIMIT, False)])
@pytest.mark.parametrize("name", ["read_d0_rise_2", "read_d1_fall_10", "read_d3_fall_30", "read_d3_rise_30"])
@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_other_delays_must_stay(corner, name, change, passes):
    result = study.compare(clean(), faulted(changes={corner: {name: change}}))
    assert result.passed is passes
    line = line_of(result, corner, name[5:7].upper())
    assert line.change == pytest.approx(change)
    assert line.where == study.delay_names(line.pin)[name]
    if not passes:
        assert [line.problem for line in result.lines if line.problem] == [
            f"{line.where} delay changed 1.010 %, more than 1"]


def test_faulted_input_delays_not_judged():
    result = study.compare(clean(), faulted(changes={TYPICAL: {"read_d2_fall_30": 40.0}}))
    assert result.passed
    assert line_of(result, TYPICAL, "D2").change == pytest.approx(40.0)


def test_exactly_the_limits():
    # 0.5 and 1.5 are exact in binary, so the move is exactly one point, and 100 to 101 is exactly 1 %
    before = {corner: shifts(0.5, 0.5, 0.5, 0.5) | delays() for corner in (TYPICAL, SLOW)}
    after = {corner: shifts(0.5, 0.5, 4.0, 0.5) | delays() for corner in (TYPICAL, SLOW)}
    after[SLOW]["d2_shift_pct"] = 1.5
    before[TYPICAL]["read_d1_rise_10"], after[TYPICAL]["read_d1_rise_10"] = 100.0, 101.0
    result = study.compare(before, after)
    assert line_of(result, TYPICAL, "D1").change == 1.0
    assert {(line.corner, line.pin) for line in result.lines if line.problem} == {(SLOW, "D2")}


@pytest.mark.parametrize("first, second, largest", [
    (0.3, 0.7, ("fall 30 fF", 0.7)), (0.7, 0.3, ("rise 2 fF", 0.7)), (-0.7, 0.3, ("rise 2 fF", -0.7)),
    (0.3, -0.7, ("fall 30 fF", -0.7))])
def test_largest_delay_change_of_an_input(first, second, largest):
    changes = {TYPICAL: {"read_d1_rise_2": first, "read_d1_fall_30": second}}
    result = study.compare(clean(), faulted(changes=changes))
    line = line_of(result, TYPICAL, "D1")
    assert (line.where, line.change) == (largest[0], pytest.approx(largest[1]))
    assert result.passed


@pytest.mark.parametrize("typical, slow, least", [(3.0, 2.0, SLOW), (2.0, 3.0, TYPICAL)])
def test_least_move_of_the_faulted_input(typical, slow, least):
    result = study.compare(clean(), faulted({TYPICAL: {"d2_shift_pct": typical}, SLOW: {"d2_shift_pct": slow}}))
    assert result.least_faulted().corner == least
    assert f"least shift move of D2: 2.000 points at {least}" in result.table()


@pytest.mark.parametrize("typical, slow, largest", [
    (0.7, 0.3, (TYPICAL, "D0", "fall 10 fF")), (0.3, 0.7, (SLOW, "D3", "rise 30 fF")),
    (-0.7, 0.3, (TYPICAL, "D0", "fall 10 fF")), (0.3, -0.7, (SLOW, "D3", "rise 30 fF"))])
def test_largest_delay_change_of_another_input(typical, slow, largest):
    changes = {TYPICAL: {"read_d0_fall_10": typical}, SLOW: {"read_d3_rise_30": slow}}
    result = study.compare(clean(), faulted(changes=changes))
    line = result.largest_other()
    assert (line.corner, line.pin, line.where) == largest
    assert (f"largest delay change of another input: 0.700 %, {largest[1]} {largest[2]} at {largest[0]}"
            in result.table())
    assert result.passed


def test_largest_change_leaves_out_the_faulted_input():
    result = study.compare(clean(), faulted(changes={SLOW: {"read_d1_fall_2": -0.5}}))
    assert (result.largest_other().corner, result.largest_other().pin) == (SLOW, "D1")


@pytest.mark.parametrize("typical, slow", [(1.5, 0.3), (0.3, 1.5)])
def test_one_corner_failing_fails(typical, slow):
    changes = {TYPICAL: {"read_d1_fall_2": typical}, SLOW: {"read_d1_fall_2": slow}}
    result = study.compare(clean(), faulted(changes=changes))
    assert not result.passed
    assert [line.corner for line in result.lines if line.problem] == [TYPICAL if typical > slow else SLOW]


@pytest.mark.parametrize("values", ["clean", "faulted"])
@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_missing_figure_fails(values, corner):
    before, after = clean(), faulted()
    del (before if values == "clean" else after)[corner]["d3_shift_pct"]
    result = study.compare(before, after)
    assert not result.passed
    [line] = [line for line in result.lines if line.problem]
    assert (line.corner, line.pin, line.move) == (corner, "D3", None)
    assert line.problem == f"{values} d3_shift_pct missing"
    assert "| missing |" in result.table()


@pytest.mark.parametrize("name", ["read_d0_fall_10", "read_d2_rise_30", "read_d3_fall_2"])
@pytest.mark.parametrize("values", ["clean", "faulted"])
@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_missing_delay_fails(values, corner, name):
    before, after = clean(), faulted()
    del (before if values == "clean" else after)[corner][name]
    result = study.compare(before, after)
    assert not result.passed
    [line] = [line for line in result.lines if line.problem]
    assert (line.corner, line.pin, line.change, line.where) == (corner, name[5:7].upper(), None, "")
    assert line.problem == f"{values} {name} missing"


def test_missing_corner_fails():
    after = faulted()
    del after[SLOW]
    result = study.compare(clean(), after)
    assert not result.passed
    assert [line.pin for line in result.lines if line.problem] == ["D0", "D1", "D2", "D3"]


def test_nothing_to_compare_fails():
    assert not study.compare({}, {}, corners=()).passed


GARBLED = [
    ("1.2.3", "garbled '1.2.3'"), ("none", "garbled 'none'"), ("", "garbled ''"), (None, "garbled None"),
    (True, "garbled True"), ("nan", "not finite (nan)"), ("inf", "not finite (inf)"),
    (float("-inf"), "not finite (-inf)")]


@pytest.mark.parametrize("value, problem", GARBLED)
@pytest.mark.parametrize("values", ["clean", "faulted"])
def test_garbled_or_not_finite_figure_fails(values, value, problem):
    before, after = clean(), faulted()
    (before if values == "clean" else after)[SLOW]["d2_shift_pct"] = value
    result = study.compare(before, after)
    assert not result.passed
    [line] = [line for line in result.lines if line.problem]
    assert (line.corner, line.pin) == (SLOW, "D2")
    assert line.problem == f"{values} d2_shift_pct {problem}"


@pytest.mark.parametrize("value, problem", GARBLED + [
    ("0", "is 0 s, not above 0"), ("-2e-10", "is -2e-10 s, not above 0"), (0.0, "is 0 s, not above 0")])
@pytest.mark.parametrize("values", ["clean", "faulted"])
def test_garbled_or_not_finite_delay_fails(values, value, problem):
    before, after = clean(), faulted()
    (before if values == "clean" else after)[TYPICAL]["read_d1_rise_30"] = value
    result = study.compare(before, after)
    assert not result.passed
    [line] = [line for line in result.lines if line.problem]
    assert (line.corner, line.pin, line.change) == (TYPICAL, "D1", None)
    assert line.problem == f"{values} read_d1_rise_30 {problem}"


def test_values_as_text():
    before = {TYPICAL: shifts(*"1.0 1.0 1.0 1.0".split()), SLOW: shifts(*"1 1 1 1".split())}
    after = {TYPICAL: shifts(*"1.2 1.2 4.0e+00 1.2".split()), SLOW: shifts(*"1.2 1.2 4 1.2".split())}
    for corner in (TYPICAL, SLOW):
        before[corner] |= {name: f"{value:.10e}" for name, value in delays().items()}
        after[corner] |= {name: f"{value:.10e}" for name, value in delays({"D2": 1.05}).items()}
    assert study.compare(before, after).passed


# SPECIFICATION ROWS
def test_rows_of_the_configuration():
    assert study.rows_of(ROOT, "mux4_reads") == ROWS


def test_rows_through_an_include():
    assert study.rows_of(CASES / "project", "mux4_reads") == ROWS


def test_rows_of_an_unknown_bench_fail():
    with pytest.raises(study.StudyError, match="0 rows of the specification judge nobench.d0_shift_pct"):
        study.rows_of(CASES / "project", "nobench")


def test_rows_twice_fail(tmp_path):
    shutil.copytree(CASES / "project", tmp_path / "project")
    limits = tmp_path / "project" / "signoff" / "limits.toml"
    limits.write_text(limits.read_text().replace("mux2_reads.d0_shift_pct", "mux4_reads.d0_shift_pct"))
    with pytest.raises(study.StudyError, match="2 rows of the specification judge mux4_reads.d0_shift_pct"):
        study.rows_of(tmp_path / "project", "mux4_reads")


def test_missing_include_fails(tmp_path):
    shutil.copytree(CASES / "project", tmp_path / "project")
    (tmp_path / "project" / "signoff" / "limits.toml").unlink()
    with pytest.raises(study.StudyError, match="can't read limits.toml"):
        study.rows_of(tmp_path / "project", "mux4_reads")


# VALUES OF SIGNOFF SIM
def values(name):
    return study.read_values((FIXTURES / name).read_text(), ROWS, study.CORNERS)


def test_values():
    figures = values("values_faulted.csv")
    assert figures[TYPICAL] == {"d0_shift_pct": "16.843315671", "d1_shift_pct": "16.843315671",
                                "d2_shift_pct": "60.764744795", "d3_shift_pct": "16.843315671"}
    assert figures[SLOW]["d2_shift_pct"] == "65.606881319"


def test_values_of_one_corner():
    figures = study.read_values((FIXTURES / "values_clean.csv").read_text(), ROWS, (SLOW,))
    assert list(figures) == [SLOW]


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row,where,value,unit", "values.csv begins with"),
    ("mux4_d1_shift,typ_1p20V_25C,16.843315671,%,layout", "mux4_d1_shift,typ_1p20V_25C,16.843315671,%",
     "garbled line of values.csv"),
    ("mux4_d1_shift,typ_1p20V_25C,16.843315671,%,layout", "mux4_d1_shift,typ_1p20V_25C,16.843315671,%,schematic",
     "simulated on the schematic, not the layout"),
    ("mux4_d1_shift,typ_1p20V_25C,16.843315671,%,layout", "mux4_d1_shift,typ_1p20V_25C,16.843315671,ps,layout",
     "is in ps, not %"),
    ("mux4_d3_shift,slow_1p08V_125C", "mux4_d3_shift,typ_1p20V_25C", "mux4_d3_shift has two values at typ"),
])
def test_bad_values_fail(old, new, message):
    text = (FIXTURES / "values_faulted.csv").read_text()
    assert old in text
    with pytest.raises(study.StudyError, match=message):
        study.read_values(text.replace(old, new, 1), ROWS, study.CORNERS)


def test_empty_values_fail():
    with pytest.raises(study.StudyError, match="values.csv begins with nothing"):
        study.read_values("", ROWS, study.CORNERS)


# DELAYS OF THE RUNS
def reads_text(layout, corner):
    return (FIXTURES / f"reads_{layout}_{corner}.txt").read_text()


def run_of(layout):
    """The real run's figures and delays, as the study reads them from signoff sim's folders."""
    found = study.read_values((FIXTURES / f"run_values_{layout}.csv").read_text(), ROWS, study.CORNERS)
    for corner in study.CORNERS:
        found[corner] |= study.read_delays(reads_text(layout, corner), f"reads_{layout}_{corner}.txt")
    return found


def test_read_delays():
    found = study.read_delays(reads_text("clean", TYPICAL), "reads.txt")
    assert len(found) == 24
    assert found["read_d0_rise_2"] == 2.059104e-10
    assert found["read_d3_fall_30"] == 2.602411e-10
    assert "supply" not in found and "kit_a0_rise_2" not in found


def test_read_delays_skips_comments_and_blank_lines():
    assert study.read_delays("* made by hand\n\nread_d1_fall_2 = 1e-10\n   \n", "reads.txt") == {
        "read_d1_fall_2": 1e-10}


def test_real_run_passes():
    result = study.compare(run_of("clean"), run_of("faulted"))
    assert result.passed
    assert result.least_faulted().corner == TYPICAL
    assert abs(result.least_faulted().move) == pytest.approx(4.035, abs=1e-3)
    largest = result.largest_other()
    assert (largest.corner, largest.pin, largest.where) == (SLOW, "D3", "fall 2 fF")
    assert abs(largest.change) == pytest.approx(0.156, abs=1e-3)
    # D3's shift moves past the limit through D2 alone, which is why the shifts of the others are not judged
    assert line_of(result, SLOW, "D3").move > LIMIT


def test_real_run_without_the_fault_fails():
    result = study.compare(run_of("clean"), run_of("clean"))
    assert [(line.corner, line.pin) for line in result.lines if line.problem] == [(TYPICAL, "D2"), (SLOW, "D2")]


def test_row_not_measured_is_missing():
    text = (FIXTURES / "run_values_faulted.csv").read_text()
    row = "mux4_d2_shift,slow_1p08V_125C,5.704853724744728,%,layout\n"
    assert row in text
    after = run_of("faulted")
    after[SLOW] = study.read_values(text.replace(row, ""), ROWS, study.CORNERS)[SLOW] | study.read_delays(
        reads_text("faulted", SLOW), "reads.txt")
    result = study.compare(run_of("clean"), after)
    assert [(line.corner, line.problem) for line in result.lines if line.problem] == [
        (SLOW, "faulted d2_shift_pct missing")]


@pytest.mark.parametrize("old, new, problem", [
    ("read_d3_rise_10 = 2.2662620000e-10\n", "", "faulted read_d3_rise_10 missing"),
])
def test_bad_delay_of_the_real_run_fails(old, new, problem):
    text = reads_text("faulted", TYPICAL)
    assert old in text
    after = run_of("faulted")
    after[TYPICAL] = {name: value for name, value in after[TYPICAL].items() if not name.startswith("read_")}
    after[TYPICAL] |= study.read_delays(text.replace(old, new), "reads.txt")
    result = study.compare(run_of("clean"), after)
    assert [(line.corner, line.pin, line.problem) for line in result.lines if line.problem] == [
        (TYPICAL, "D3", problem)]


@pytest.mark.parametrize("old, new, message", [
    ("read_d1_fall_10 = ", "read_d1_fall_10 ", "reads.txt:24: garbled line"),
    ("read_d1_fall_10 = ", "read d1_fall_10 = ", "reads.txt:24: garbled line"),
    ("read_d1_fall_10 = ", " = ", "reads.txt:24: garbled line"),
    ("supply = ", "Error: no such vector\nsupply = ", "reads.txt:2: garbled line"),
    ("read_d1_end_30 = ", "read_d1_fall_10 = ", "reads.txt:32: read_d1_fall_10 a second time"),
    ("read_d1_fall_10 = 3.5220220000e-10", "read_d1_fall_10 = 3.52202200.00e-10", "reads.txt:24: garbled line"),
    ("read_d1_fall_10 = ", "read_d1_fall_10 = nan\nx = ", "reads.txt:24: read_d1_fall_10 is nan"),
    ("read_d1_fall_10 = ", "read_d1_fall_10 =\nx = ", "reads.txt:24: garbled line"),
])
def test_bad_reads_fail(old, new, message):
    text = reads_text("clean", SLOW)
    assert old in text
    with pytest.raises(study.StudyError, match=message):
        study.read_delays(text.replace(old, new, 1), "reads.txt")


def output_folder(root, layout, corners=study.CORNERS, leave_out=None):
    """signoff sim's output folder for the real run, in a copy of the case project."""
    out = root / "build" / "study" / layout
    (out / "spec").mkdir(parents=True)
    shutil.copy(FIXTURES / f"run_values_{layout}.csv", out / "spec" / "values.csv")
    for corner in corners:
        if corner != leave_out:
            (out / "spec" / "mux4_reads" / corner).mkdir(parents=True)
            (out / "spec" / "mux4_reads" / corner / "reads.txt").write_text(reads_text(layout, corner))
    return out


def test_read_run(tmp_path):
    root = shutil.copytree(CASES / "project", tmp_path / "project")
    found = {layout: study.read_run(root, output_folder(root, layout), "mux4_reads", study.CORNERS)
             for layout in ("clean", "faulted")}
    assert found == {"clean": run_of("clean"), "faulted": run_of("faulted")}
    assert study.compare(found["clean"], found["faulted"]).passed


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_run_without_reads_fails(tmp_path, corner):
    root = shutil.copytree(CASES / "project", tmp_path / "project")
    out = output_folder(root, "clean", leave_out=corner)
    with pytest.raises(study.StudyError, match=f"signoff sim left no build/study/clean/spec/mux4_reads/{corner}/"
                                               "reads.txt"):
        study.read_run(root, out, "mux4_reads", study.CORNERS)


def test_run_without_values_fails(tmp_path):
    root = shutil.copytree(CASES / "project", tmp_path / "project")
    out = output_folder(root, "clean")
    (out / "spec" / "values.csv").unlink()
    with pytest.raises(study.StudyError, match="signoff sim left no build/study/clean/spec/values.csv"):
        study.read_run(root, out, "mux4_reads", study.CORNERS)


# RUNS OF SIGNOFF SIM
COMMAND = ["signoff", "sim", "signoff/muxlet.toml", "mux4_reads"]


def finished(name, returncode, stderr="", bench="mux4_reads", change=None):
    text = (FIXTURES / name).read_text()
    if change:
        assert change[0] in text
        text = text.replace(*change)
    result = subprocess.CompletedProcess(COMMAND, returncode, text, stderr)
    return study.check_sim(COMMAND, result, bench)


@pytest.mark.parametrize("name", ["sim_clean.txt", "sim_faulted.txt"])
def test_missed_rows_explain_exit_1(name):
    states = dict(finished(name, 1))
    assert states["mux4_d2_shift"] == "missed"
    assert states["kit_mux4_read_spread"] == "met"
    assert len(states) == 7


def test_ngspice_error_leaves_rows_not_measured():
    states = finished("sim_ngspice_error.txt", 1, bench="xnor2_levels")
    assert {state for _, state in states} == {"not measured"}
    assert study.read_values("row,where,value,unit,netlist\n", ROWS, study.CORNERS) == {TYPICAL: {}, SLOW: {}}


def test_exit_1_with_every_row_met_fails():
    text = (FIXTURES / "sim_faulted.txt").read_text().replace(", missed:", ", met:")
    result = subprocess.CompletedProcess(COMMAND, 1, text, "")
    with pytest.raises(study.StudyError, match="exited 1 with no row missed"):
        study.check_sim(COMMAND, result, "mux4_reads")


@pytest.mark.parametrize("returncode, stderr, message", [
    (2, "", "exited 2"), (-9, "", "exited -9"), (0, "Traceback (most recent call last):", "exited 0"),
    (1, "SIGNOFF ERROR: there is no bench mux4_reads", "exited 1")])
def test_failed_run_fails(returncode, stderr, message):
    with pytest.raises(study.StudyError, match=message):
        finished("sim_clean.txt", returncode, stderr)


@pytest.mark.parametrize("change, message", [
    (("Not a sign-off.", "Traceback (most recent call last):"), "unread line of signoff sim"),
    (("row mux4_d0_shift, missed:", "row mux4_d0_shift missed"), "unread row line"),
    (("mux4_reads slow_1p08V_125C:", "mux4_reads2 slow_1p08V_125C:"), "unread line of signoff sim"),
])
def test_unread_output_fails(change, message):
    with pytest.raises(study.StudyError, match=message):
        finished("sim_faulted.txt", 1, change=change)


# THE SCRIPT
def run(*options, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *options], cwd=ROOT, capture_output=True, text=True,
                          env=environment)


def test_missing_patch_fails():
    result = run("--patch", "tests/faults/no_such.patch")
    assert result.returncode == 1
    assert "mux4 fault study: FAIL: there is no patch tests/faults/no_such.patch" in result.stderr


def test_missing_tool_fails(tmp_path):
    result = run("--patch", "tests/faults/dlhq_swap_dg_layout.patch", environment=dict(os.environ, PATH=str(tmp_path)))
    assert result.returncode == 1
    assert "mux4 fault study: FAIL: signoff is not on PATH" in result.stderr


def test_bad_jobs_fail():
    result = run("--jobs", "0")
    assert result.returncode != 0
    assert "--jobs must be 1 or more" in result.stderr
