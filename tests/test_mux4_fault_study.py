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
FIXTURES = ROOT / "tests" / "fixtures" / "mux4_fault_study"  # signoff sim's output on a stand-in read bench
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
ROWS = {"d0_shift_pct": "mux4_d0_shift", "d1_shift_pct": "mux4_d1_shift", "d2_shift_pct": "mux4_d2_shift",
        "d3_shift_pct": "mux4_d3_shift"}


def load_study():
    spec = importlib.util.spec_from_file_location("mux4_fault_study", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load_study()
LIMIT = study.LIMIT_POINTS


def shifts(d0=1.0, d1=1.0, d2=1.0, d3=1.0):
    return {"d0_shift_pct": d0, "d1_shift_pct": d1, "d2_shift_pct": d2, "d3_shift_pct": d3}


def clean():
    return {TYPICAL: shifts(), SLOW: shifts()}


def faulted(**moves):
    """Faulted figures: D2 up by 3 points and the others up by 0.2, each corner changed by moves
    given as {corner: {figure: move}}."""
    figures = {corner: shifts(d0=1.2, d1=1.2, d2=4.0, d3=1.2) for corner in (TYPICAL, SLOW)}
    for corner, changes in moves.items():
        for name, move in changes.items():
            figures[corner][name] = 1.0 + move
    return figures


# SETTINGS
def test_settings():
    assert study.BENCH == "mux4_reads"
    assert study.PATCH == "tests/faults/mux4_narrow_d2_pmos.patch"
    assert study.CORNERS == (TYPICAL, SLOW)
    assert study.FAULTED == "D2"
    assert LIMIT == 1.0


# COMPARISON
def test_clean_and_faulted_pass():
    result = study.compare(clean(), faulted())
    assert result.passed
    assert len(result.lines) == 8
    table = result.table()
    assert "| typ_1p20V_25C | D2 | 1.000 | 4.000 | +3.000 | more than 1 | pass |" in table
    assert "| slow_1p08V_125C | D0 | 1.000 | 1.200 | +0.200 | at most 1 | pass |" in table
    assert table.endswith("mux4 fault study: PASS")


@pytest.mark.parametrize("move, passes", [
    (1.01 * LIMIT, True), (0.99 * LIMIT, False), (-1.01 * LIMIT, True), (-0.99 * LIMIT, False), (0.0, False)])
@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_faulted_input_must_move(corner, move, passes):
    result = study.compare(clean(), faulted(**{corner: {"d2_shift_pct": move}}))
    assert result.passed is passes
    if not passes:
        [line] = [line for line in result.lines if line.problem]
        assert (line.corner, line.pin) == (corner, "D2")
        assert "not more than 1" in line.problem
        assert result.table().endswith("mux4 fault study: FAIL")


@pytest.mark.parametrize("move, passes", [
    (0.99 * LIMIT, True), (1.01 * LIMIT, False), (-0.99 * LIMIT, True), (-1.01 * LIMIT, False)])
@pytest.mark.parametrize("name", ["d0_shift_pct", "d1_shift_pct", "d3_shift_pct"])
@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_other_inputs_must_stay(corner, name, move, passes):
    result = study.compare(clean(), faulted(**{corner: {name: move}}))
    assert result.passed is passes
    if not passes:
        [line] = [line for line in result.lines if line.problem]
        assert (line.corner, line.pin) == (corner, name[:2].upper())
        assert "more than 1" in line.problem


def test_exactly_the_limit():
    # 0.5 and 1.5 are exact in binary, so the move is exactly one point
    before = {TYPICAL: shifts(0.5, 0.5, 0.5, 0.5), SLOW: shifts(0.5, 0.5, 0.5, 0.5)}
    after = {TYPICAL: shifts(1.5, 0.5, 4.0, 0.5), SLOW: shifts(0.5, 0.5, 1.5, 0.5)}
    result = study.compare(before, after)
    problems = {(line.corner, line.pin) for line in result.lines if line.problem}
    assert problems == {(SLOW, "D2")}


@pytest.mark.parametrize("typical, slow, least", [(3.0, 2.0, SLOW), (2.0, 3.0, TYPICAL)])
def test_least_move_of_the_faulted_input(typical, slow, least):
    result = study.compare(clean(), faulted(**{TYPICAL: {"d2_shift_pct": typical}, SLOW: {"d2_shift_pct": slow}}))
    assert result.least_faulted().corner == least
    assert f"least move of D2: 2.000 points at {least}" in result.table()


@pytest.mark.parametrize("typical, slow, largest", [
    (0.7, 0.3, (TYPICAL, "D0")), (0.3, 0.7, (SLOW, "D3")), (-0.7, 0.3, (TYPICAL, "D0")), (0.3, -0.7, (SLOW, "D3"))])
def test_largest_move_of_another_input(typical, slow, largest):
    result = study.compare(clean(), faulted(**{TYPICAL: {"d0_shift_pct": typical}, SLOW: {"d3_shift_pct": slow}}))
    line = result.largest_other()
    assert (line.corner, line.pin) == largest
    assert f"largest move of another input: 0.700 points, {largest[1]} at {largest[0]}" in result.table()
    assert result.passed


@pytest.mark.parametrize("typical, slow", [(1.5, 0.3), (0.3, 1.5)])
def test_one_corner_failing_fails(typical, slow):
    result = study.compare(clean(), faulted(**{TYPICAL: {"d1_shift_pct": typical}, SLOW: {"d1_shift_pct": slow}}))
    assert not result.passed
    assert [line.corner for line in result.lines if line.problem] == [TYPICAL if typical > slow else SLOW]


@pytest.mark.parametrize("figures", ["clean", "faulted"])
@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_missing_figure_fails(figures, corner):
    before, after = clean(), faulted()
    del (before if figures == "clean" else after)[corner]["d3_shift_pct"]
    result = study.compare(before, after)
    assert not result.passed
    [line] = [line for line in result.lines if line.problem]
    assert (line.corner, line.pin, line.move) == (corner, "D3", None)
    assert line.problem == f"{figures} d3_shift_pct missing"
    assert "| missing |" in result.table()


def test_missing_corner_fails():
    after = faulted()
    del after[SLOW]
    result = study.compare(clean(), after)
    assert not result.passed
    assert [line.pin for line in result.lines if line.problem] == ["D0", "D1", "D2", "D3"]


def test_nothing_to_compare_fails():
    assert not study.compare({}, {}, corners=()).passed


@pytest.mark.parametrize("value, problem", [
    ("1.2.3", "garbled '1.2.3'"), ("none", "garbled 'none'"), ("", "garbled ''"), (None, "garbled None"),
    (True, "garbled True"), ("nan", "not finite (nan)"), ("inf", "not finite (inf)"),
    (float("-inf"), "not finite (-inf)")])
@pytest.mark.parametrize("figures", ["clean", "faulted"])
def test_garbled_or_not_finite_figure_fails(figures, value, problem):
    before, after = clean(), faulted()
    (before if figures == "clean" else after)[SLOW]["d2_shift_pct"] = value
    result = study.compare(before, after)
    assert not result.passed
    [line] = [line for line in result.lines if line.problem]
    assert (line.corner, line.pin) == (SLOW, "D2")
    assert line.problem == f"{figures} d2_shift_pct {problem}"


def test_figures_as_text():
    before = {TYPICAL: shifts(*"1.0 1.0 1.0 1.0".split()), SLOW: shifts(*"1 1 1 1".split())}
    after = {TYPICAL: shifts(*"1.2 1.2 4.0e+00 1.2".split()), SLOW: shifts(*"1.2 1.2 4 1.2".split())}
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


def test_values_of_the_stand_in_pass():
    result = study.compare(values("values_clean.csv"), values("values_faulted.csv"))
    assert result.passed
    assert result.least_faulted().corner == TYPICAL
    assert (result.largest_other().corner, result.largest_other().pin) == (SLOW, "D0")


def test_values_of_one_corner():
    figures = study.read_values((FIXTURES / "values_clean.csv").read_text(), ROWS, (SLOW,))
    assert list(figures) == [SLOW]


def test_values_of_a_row_not_measured_are_missing():
    text = (FIXTURES / "values_faulted.csv").read_text()
    text = text.replace("mux4_d2_shift,slow_1p08V_125C,65.606881319,%,layout\n", "")
    result = study.compare(values("values_clean.csv"), study.read_values(text, ROWS, study.CORNERS))
    assert [(line.corner, line.problem) for line in result.lines if line.problem] == [
        (SLOW, "faulted d2_shift_pct missing")]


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
