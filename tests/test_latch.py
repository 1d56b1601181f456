import functools
import os
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from muxlet.cells import NAMES, module
from muxlet.characterise import corners, deck, latch, make_cell, pool, waveform
from muxlet.characterise.cell import Cell, CharacterisationError
from muxlet.characterise.deck import DeckError, Edge, LeakageDeck, Sequence, SequenceDeck, State
from muxlet.characterise.latch import (HELD, PUSH_OUT, RESOLUTION, LatchCell, Search, grid, hold_passes, judge,
                                       limits, setup_passes, steps, window, worst)
from muxlet.characterise.model import CONSTRAINT_SLEWS, Corner
from muxlet.characterise.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "latch"
COLUMNS = ["v(d)", "v(gate)", "v(q)", "i(vdd)", "i(vd)", "i(vgate)"]
VDD = 1.2
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)
KIT = SimpleNamespace(NAME="sg13g2_dlhq_1", SITES=0, CLASS="CORE", AREA=30.8448, FUNCTION={"Q": "IQ"},
                      PINS={"D": "INPUT", "GATE": "INPUT", "Q": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"},
                      LATCH={"enable": "GATE", "data_in": "D"})


def reference_delay():
    data = waveform.read(CASES / "reference_rise.txt", COLUMNS)
    return waveform.delay(data["time"], data["v(d)"], data["v(q)"], "rise", "rise", VDD)


def outcome(name, kind, edge="rise", reference=None):
    return judge(CASES / name, COLUMNS, "D", "Q", kind, edge, VDD, reference)


# PROBES ON STORED NGSPICE OUTPUT
# ngspice's output for the kit's sg13g2_dlhq_1 at typ_1p20V_25C, D and GATE at 18.6 ps, 1 fF on Q,
# written by probes.sp. The pairs are the two ends of the last bracket of each search, so they lie
# either side of the limit: setup 97.38 and 98.19 ps (D-to-Q 11.7 % and 9.6 % over the 176.3 ps
# of reference_rise.txt), hold -92.51 and -91.70 ps (Q flips, and Q moves by 9.6 % of VDD), a
# pulse of 77.9 and 81.8 ps. setup_rise_never.txt has GATE fall 415 ps before D rises.
@pytest.mark.parametrize("kind", ["setup", "hold", "pulse"])
def test_probe_just_inside_the_limit_passes(kind):
    reference = reference_delay() if kind == "setup" else None
    assert outcome(f"{kind}_rise_inside.txt", kind, reference=reference) is True


@pytest.mark.parametrize("kind", ["setup", "hold", "pulse"])
def test_probe_just_past_the_limit_fails(kind):
    reference = reference_delay() if kind == "setup" else None
    assert outcome(f"{kind}_rise_past.txt", kind, reference=reference) is False


def test_output_that_never_crosses_is_an_outcome():
    data = waveform.read(CASES / "setup_rise_never.txt", COLUMNS)
    with pytest.raises(MeasurementError, match="never rises"):
        waveform.crossing(data["time"], data["v(q)"], VDD / 2, "rise")
    assert outcome("setup_rise_never.txt", "setup", reference=reference_delay()) is False


def setup_delay(name):
    data = waveform.read(CASES / name, COLUMNS)
    begin = waveform.motion_start(data["time"], data["v(d)"], "rise", VDD)
    return (waveform.crossing(data["time"], data["v(q)"], VDD / 2, "rise", begin)
            - waveform.crossing(data["time"], data["v(d)"], VDD / 2, "rise", begin))


def test_push_out_limit_is_the_one_used():
    delay = setup_delay("setup_rise_inside.txt")
    assert outcome("setup_rise_inside.txt", "setup", reference=delay / (1 + PUSH_OUT) * 1.0001) is True
    assert outcome("setup_rise_inside.txt", "setup", reference=delay / (1 + PUSH_OUT) * 0.9999) is False


@pytest.mark.parametrize("peak, held", [(HELD - 0.001, True), (HELD + 0.001, False)])
def test_hold_share_is_the_one_used(peak, held):
    time = np.linspace(0, 1e-9, 101)
    output = VDD * peak * np.exp(-((time - 0.5e-9) / 0.1e-9) ** 2)
    assert hold_passes(output, 0.0, VDD, "bump") is held


def test_output_at_the_wrong_rail_fails():
    with pytest.raises(MeasurementError, match="starts at"):
        outcome("hold_rise_inside.txt", "hold", edge="fall")


def test_setup_probe_that_loses_its_value_fails():
    data = waveform.read(CASES / "setup_rise_inside.txt", COLUMNS)
    lost = data["v(q)"].copy()
    lost[-20:] = np.linspace(lost[-21], 0.0, 20)
    assert not setup_passes(data["time"], data["v(d)"], lost, "rise", VDD, reference_delay(), "lost")
    assert setup_passes(data["time"], data["v(d)"], data["v(q)"], "rise", VDD, reference_delay(), "kept")


@pytest.mark.parametrize("damage, message", [("truncate", "values, expected"), ("garble", "not a number"),
                                             ("empty", "empty waveform"), ("absent", "no waveform")])
def test_damaged_probe_output_fails(tmp_path, damage, message):
    lines = (CASES / "setup_rise_inside.txt").read_text().splitlines(keepends=True)
    path = tmp_path / "point_0.txt"
    if damage == "truncate":
        path.write_text("".join(lines[:40]) + lines[40][:30])
    elif damage == "garble":
        lines[55] = lines[55].replace("e-", "x-", 1)
        path.write_text("".join(lines))
    elif damage == "empty":
        path.write_text("")
    with pytest.raises(MeasurementError, match=message):
        judge(path, COLUMNS, "D", "Q", "setup", "rise", VDD, reference_delay())


def test_unknown_kind_fails():
    with pytest.raises(CharacterisationError, match="no search"):
        outcome("hold_rise_inside.txt", "recovery")


# BISECTION
def run_search(kind, limit_of, points):
    search = Search(kind, "rise", points, 0.001)
    for _ in range(steps(kind)):
        search.judge([probe >= limit_of(point) for probe, point in zip(search.probes(), search.points)])
    return search


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_search_ends_within_the_resolution(kind):
    points = [(a, b) for a in CONSTRAINT_SLEWS for b in CONSTRAINT_SLEWS]
    limit_of = {point: 0.3 * (index / len(points) - 0.5) for index, point in enumerate(points)}.get
    found = run_search(kind, limit_of, points).results("test")
    for point, value in zip(points, found):
        assert limit_of(point) <= value <= limit_of(point) + RESOLUTION


def test_steps_are_the_fewest_that_reach_the_resolution():
    for kind in ("setup", "hold", "pulse"):
        widest = max(high - low for low, high in (window(kind, a, b) for a in CONSTRAINT_SLEWS for b in CONSTRAINT_SLEWS))
        assert widest / 2 ** steps(kind) <= RESOLUTION < widest / 2 ** (steps(kind) - 1)


def test_pulse_window_starts_at_its_own_edges():
    assert window("pulse", 0.0186, 0.51636)[0] == pytest.approx(0.51636 / 0.6)


@pytest.mark.parametrize("kind, limit, message", [("setup", -10.0, "never failed"), ("hold", 10.0, "never passed"),
                                                  ("pulse", 10.0, "never passed")])
def test_limit_outside_the_window_fails(kind, limit, message):
    search = run_search(kind, lambda point: limit, [(0.0186, 0.0186)])
    with pytest.raises(CharacterisationError, match=message):
        search.results("deck.sp")


def test_pulse_that_always_captures_is_as_short_as_its_window():
    search = run_search("pulse", lambda point: -10.0, [(0.0186, 0.51636)])
    low, high = window("pulse", 0.0186, 0.51636)
    assert search.results("deck.sp") == [pytest.approx(low + (high - low) / 2 ** steps("pulse"))]


def test_outcomes_of_another_count_fail():
    with pytest.raises(CharacterisationError, match="2 outcomes for 1 points"):
        Search("setup", "rise", [(0.0186, 0.0186)], 0.001).judge([True, False])


@pytest.mark.parametrize("first, second", [([0.08, 0.9], [0.07, 0.95]), ([0.07, 0.95], [0.08, 0.9])])
def test_pulse_width_is_the_worst_of_both_levels(first, second):
    assert worst(first, second) == [0.08, 0.95]


def test_unequal_limits_fail():
    with pytest.raises(CharacterisationError):
        worst([0.1], [0.1, 0.2])


def test_grid_rows_and_a_short_table():
    assert grid(list(range(16))) == [[0, 1, 2, 3], [4, 5, 6, 7], [8, 9, 10, 11], [12, 13, 14, 15]]
    with pytest.raises(CharacterisationError, match="15 entries"):
        grid(list(range(15)))


# DECKS
def sequence_deck(tmp_path):
    return SequenceDeck("test", tmp_path, "sg13g2_dlhq_1", CASES / "none.spice", ["Q", "D", "GATE", "VDD", "VSS"],
                        ["D", "GATE"], "Q", TYPICAL)


def test_sequence_sets_every_edge(tmp_path):
    test_deck = sequence_deck(tmp_path)
    test_deck.runs.append(Sequence("run", {"D": 0, "GATE": 1}, {"GATE": [Edge(0.2, 0, 0.06)], "D": [Edge(0.5, 1, 0.06)]},
                                   0.001, 2.0, 0.02))
    text = test_deck.text()
    assert "alterparam gate_a1=0.15\nalterparam gate_b1=0.25\n" in text
    assert "alterparam d_v0=0\nalterparam d_v1=1.2\n" in text
    assert "alterparam d_a2=5\nalterparam d_b2=6\n" in text  # an unused edge lies past the stop time
    assert "tran 0.02n 2n\nwrdata run.txt v(d) v(gate) v(q) i(vdd) i(vd) i(vgate)" in text


@pytest.mark.parametrize("edges, message", [
    ({"GATE": [Edge(0.2, 0, 0.06), Edge(0.25, 1, 0.06)]}, "overlap"),
    ({"GATE": [Edge(0.02, 0, 0.06)]}, "at or before 0"),
    ({"GATE": [Edge(0.2 * k, k % 2, 0.06) for k in range(1, 5)]}, "at most 3"),
    ({"CLK": [Edge(0.2, 0, 0.06)]}, "edges of"),
])
def test_bad_sequence_fails(tmp_path, edges, message):
    test_deck = sequence_deck(tmp_path)
    test_deck.runs.append(Sequence("run", {"D": 0, "GATE": 1}, edges, 0.001, 2.0, 0.02))
    with pytest.raises(DeckError, match=message):
        test_deck.text()


def test_node_voltages_of_the_last_point(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(" time d xdut.qint xdut.x0.n#GP xdut.net4\n 0 0 1.2 0.3 0.5\n 1e-9 0 1.1 0.2 0.4\n")
    assert deck.read_nodes(path) == {"qint": 1.1, "net4": 0.4}


@pytest.mark.parametrize("text", ["", " time d xdut.qint\n", " time xdut.qint\n 0 1.2\n 1e-9 1.x\n",
                                  " time xdut.qint\n 0 1.2\n 1e-9\n", " time d\n 0 0\n"])
def test_garbled_node_voltages_fail(tmp_path, text):
    path = tmp_path / "nodes.txt"
    path.write_text(text)
    with pytest.raises(DeckError):
        deck.read_nodes(path)


def test_leakage_deck_starts_each_copy_where_its_state_was(tmp_path):
    test_deck = LeakageDeck("leakage", tmp_path, "sg13g2_dlhq_1", CASES / "none.spice", ["Q", "D", "GATE", "VDD", "VSS"],
                            ["D", "GATE"], "Q", TYPICAL, [State("state_001", {"D": 0.0, "GATE": 0.0}, {"qint": 1.19}, 1.2)])
    text = test_deck.text()
    assert "xdut_0 q_0 d_0 gate_0 vdd_0 0 sg13g2_dlhq_1\n" in text
    assert ".nodeset v(xdut_0.qint)=1.19\n" in text and ".nodeset v(q_0)=1.2\n" in text
    assert 'echo "currents $&vvdd_0#branch $&vd_0#branch $&vgate_0#branch" > state_001.txt' in text


@pytest.mark.parametrize("text", ["output\n", "output 1.x\n", "level 1.2\n", "output 1.2 0.3\n"])
def test_garbled_output_level_fails(tmp_path, text):
    path = tmp_path / "state_output.txt"
    path.write_text(text)
    with pytest.raises(DeckError, match="garbled"):
        deck.read_level(path)


# TASKS
def fake_decks(monkeypatch, fails=()):
    started = []

    def fake_run(test_deck):
        started.append(test_deck)
        if test_deck in fails:
            raise DeckError(f"{test_deck}/deck.sp: ngspice exited with 1")

    monkeypatch.setattr(deck, "run", fake_run)
    return started


def test_tasks_of_the_lower_rank_start_first_and_resume_after_their_batch(monkeypatch):
    started = fake_decks(monkeypatch)
    seen = []

    def task(name, steps):
        for step in range(steps):
            yield [f"{name}{step}a", f"{name}{step}b"]
            seen.append((name, step, list(started)))

    pool.run_tasks([(1, task("table", 1)), (0, task("search", 2))], 1)
    assert started == ["search0a", "search0b", "search1a", "search1b", "table0a", "table0b"]
    assert seen[0] == ("search", 0, ["search0a", "search0b"])


def test_failed_deck_stops_the_tasks(monkeypatch):
    started = fake_decks(monkeypatch, fails=("first",))

    def task():
        yield ["first", "second"]
        yield ["third"]

    with pytest.raises(DeckError, match="first/deck.sp"):
        pool.run_tasks([(0, task())], 1)
    assert started == ["first"]


def test_failure_inside_a_task_stops_the_tasks(monkeypatch):
    started = fake_decks(monkeypatch)

    def broken():
        yield ["first"]
        raise CharacterisationError("first/deck.sp: a table point is missing")

    def other():
        yield ["second"]
        yield ["third"]

    with pytest.raises(CharacterisationError, match="a table point is missing"):
        pool.run_tasks([(0, broken()), (1, other())], 1)
    assert "third" not in started


def test_a_latch_module_makes_a_latch_cell(tmp_path):
    assert isinstance(make_cell(KIT, TYPICAL, tmp_path), LatchCell)
    assert isinstance(make_cell(module("mu_inv_1"), TYPICAL, tmp_path), Cell)


@pytest.mark.parametrize("change, message", [
    ({"LATCH": {"enable": "CLK", "data_in": "D"}}, "inputs CLK and D"),
    ({"FUNCTION": {"Q": "!IQ"}}, "must be IQ"),
])
def test_latch_of_another_form_fails(tmp_path, change, message):
    with pytest.raises(CharacterisationError, match=message):
        LatchCell(SimpleNamespace(**{**vars(KIT), **change}), TYPICAL, tmp_path)


def test_latch_netlist_with_other_ports_fails(tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "sg13g2_dlhq_1.spice").write_text(".subckt sg13g2_dlhq_1 Q D G VDD VSS\n.ends\n")
    with pytest.raises(CharacterisationError, match="ports"):
        next(LatchCell(KIT, TYPICAL, tmp_path).table_task())


# THE KIT'S LATCH IN NGSPICE
# Setup and hold of the kit's sg13g2_dlhq_1, extracted by signoff, against the kit's Liberty at
# the fastest GATE edge and three D slews, where every figure lies at least 36 ps clear of zero and
# 56 ps from the other D edge's. The tolerance is 20 % of the kit's figure and 5 ps, which the
# test holds below half the figure and below the distance to the other edge, so a factor of 2 or
# a swapped edge fails. The kit's Liberty comes from its own characterisation, with its own
# definitions of setup and hold, so it is a known latch, not an exact reference.
KIT_POINTS = [(0.0186, 0.0186), (0.51636, 0.0186), (1.263, 0.0186)]  # (D slew, GATE slew) in ns
KIT_SHARE = 0.20
KIT_MARGIN = 0.005  # ns


@pytest.fixture(scope="module")
def kit_build(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    build = tmp_path_factory.mktemp("kit_latch")
    run = subprocess.run(["signoff", "extract", "signoff/muxlet.toml", "sg13g2_dlhq_1", "--to", str(build / "extracted")],
                         cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0 or not (build / "extracted" / "sg13g2_dlhq_1.spice").is_file():
        pytest.fail(f"signoff extract sg13g2_dlhq_1 exited with {run.returncode}: {run.stdout + run.stderr}")
    return build


@functools.cache
def kit_constraints(corner_name):
    """{(timing_type, edge): 4 x 4 rows} of sg13g2_dlhq_1 in the kit's Liberty."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / \
        f"sg13g2_stdcell_{corner_name}.lib"
    cell = parse_liberty(path.read_text()).get_group("cell", "sg13g2_dlhq_1")
    found = {}
    for timing in cell.get_group("pin", "D").get_groups("timing"):
        for edge in ("rise", "fall"):
            rows = timing.get_group(f"{edge}_constraint")["values"]
            found[(str(timing["timing_type"]), edge)] = [[float(value) for value in row.value.split(",")] for row in rows]
    return found


KIT_FOUND = {}  # corner -> {(kind, edge): limits in ns at KIT_POINTS}


def kit_limits(build, corner_name):
    if corner_name not in KIT_FOUND:
        corner = corners()[corner_name]
        found = limits(KIT, corner, build, ("setup", "hold"), KIT_POINTS, jobs=3)
        KIT_FOUND[corner_name] = {(kind, edge): values for (kind, edge, _), values in found.items()}
    return KIT_FOUND[corner_name]


@pytest.mark.parametrize("point", range(len(KIT_POINTS)))
@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")])
@pytest.mark.parametrize("corner_name", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_kit_latch_against_its_liberty(kit_build, corner_name, kind, edge, point):
    kit = kit_constraints(corner_name)
    constrained, related = KIT_POINTS[point]
    i, j = CONSTRAINT_SLEWS.index(constrained), CONSTRAINT_SLEWS.index(related)
    stated = kit[(f"{kind}_falling", edge)][i][j]
    other = kit[(f"{kind}_falling", "fall" if edge == "rise" else "rise")][i][j]
    tolerance = KIT_SHARE * abs(stated) + KIT_MARGIN
    assert tolerance < abs(stated) / 2 and tolerance < abs(stated - other), \
        "the tolerance would pass a factor of 2 or the other edge"
    value = kit_limits(kit_build, corner_name)[(kind, edge)][point]
    print(f"{kind} {edge} at D {constrained} ns, GATE {related} ns: {value * 1000:.1f} ps, kit {stated * 1000:.1f} ps")
    assert value == pytest.approx(stated, abs=tolerance)


# SETUP AGAINST THE LOAD ON Q
# Q's inverter sits outside the storage loop, and setup at 1 fF and at 0.3 pF must lie within 5 %
# of each other, for both D edges at both corners, with the fastest edges. It is judged on the
# layout's extraction. The rise cases miss and stand in signoff/pending: the load still reaches X
# through the gate-drain capacitance of Q's inverter.
R1_NETLIST = ROOT / "build" / "extracted" / "mu_dlhq_1.spice"
R1_LOADS = (0.001, 0.3)  # pF
R1_POINT = (0.0186, 0.0186)
R1_SHARE = 0.05
R1_FOUND = {}  # corner -> {edge: [setup in ns at each load]}


def dlhq_limits(netlist, corner_name, build, kinds, points, loads=(latch.CONSTRAINT_LOAD,)):
    """limits() of mu_dlhq_1 from a copy of an extracted netlist in a build folder of its own."""
    (build / "extracted").mkdir(parents=True, exist_ok=True)
    shutil.copy(netlist, build / "extracted" / "mu_dlhq_1.spice")
    return limits(module("mu_dlhq_1"), corners()[corner_name], build, kinds, points, loads, jobs=3)


def setup_against_load(netlist, corner_name, build):
    found = dlhq_limits(netlist, corner_name, build, ("setup",), [R1_POINT], R1_LOADS)
    return {edge: [found[("setup", edge, load)][0] for load in R1_LOADS] for edge in ("rise", "fall")}


R1_MISSES = {
    ("typ_1p20V_25C", "rise"): "setup 14.6 ps at 1 fF and 12.2 ps at 0.3 pF (17 % apart)",
    ("slow_1p08V_125C", "rise"): "setup 25.2 ps at 1 fF and 23.5 ps at 0.3 pF (7 % apart)",
}


@pytest.mark.parametrize("corner_name, edge", [
    pytest.param(corner_name, edge, marks=pytest.mark.xfail(reason=R1_MISSES[(corner_name, edge)], strict=True))
    if (corner_name, edge) in R1_MISSES else (corner_name, edge)
    for corner_name in ("typ_1p20V_25C", "slow_1p08V_125C") for edge in ("rise", "fall")])
def test_setup_does_not_follow_the_load(tmp_path, corner_name, edge):
    if "mu_dlhq_1" not in NAMES:
        pytest.xfail("mu_dlhq_1 is not drawn yet, so make extracts no netlist of it")
    if not R1_NETLIST.is_file():
        pytest.fail(f"no {R1_NETLIST.relative_to(ROOT)}, which make extracts")
    if corner_name not in R1_FOUND:
        R1_FOUND[corner_name] = setup_against_load(R1_NETLIST, corner_name, tmp_path)
    light, heavy = R1_FOUND[corner_name][edge]
    print(f"setup {edge}: {light * 1000:.1f} ps at 1 fF, {heavy * 1000:.1f} ps at 300 fF")
    assert abs(heavy - light) <= R1_SHARE * abs(light)


# THE SEARCH'S TIME STEP
# The step matters most in the slowest G column (Characterisation, section Accuracy). Setup and hold
# of the extracted mu_dlhq_1 at one point of that column, for both D edges at both corners, are
# searched with the characteriser's own time step and again with a largest step of 2 ps, and must
# agree within 5 % of the fine-step figure or 2 ps, the bar of signoff's arcs check. Both
# searches bisect the same windows, so they differ only by the time step. At this point a 1 ps step
# gives the same eight figures as the 2 ps step.
STEP_NETLIST = ROOT / "build" / "extracted" / "mu_dlhq_1.spice"
STEP_POINT = (0.0186, 2.5074)  # (D slew, G slew) in ns
FINE_STEP = 0.002  # ns
STEP_SHARE = 0.05
STEP_MARGIN = 0.002  # ns
STEP_FOUND = {}  # (corner, step) -> {(kind, edge): limit in ns}


def step_limits(corner_name, step, build):
    """{(kind, edge): setup or hold in ns} of the extracted mu_dlhq_1 at STEP_POINT, searched
    with `step` as the largest time step."""
    if (corner_name, step) not in STEP_FOUND:
        with pytest.MonkeyPatch.context() as patch:
            patch.setattr(latch, "SEARCH_STEP", step)
            found = dlhq_limits(STEP_NETLIST, corner_name, build, ("setup", "hold"), [STEP_POINT])
        STEP_FOUND[(corner_name, step)] = {(kind, edge): values[0] for (kind, edge, _), values in found.items()}
    return STEP_FOUND[(corner_name, step)]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("corner_name", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_search_step_at_the_slowest_gate_edge(tmp_path, corner_name, kind, edge):
    if "mu_dlhq_1" not in NAMES:
        pytest.xfail("mu_dlhq_1 is not drawn yet, so make extracts no netlist of it")
    if not STEP_NETLIST.is_file():
        pytest.fail(f"no {STEP_NETLIST.relative_to(ROOT)}, which make extracts")
    value = step_limits(corner_name, latch.SEARCH_STEP, tmp_path / "own")[(kind, edge)]
    reference = step_limits(corner_name, FINE_STEP, tmp_path / "fine")[(kind, edge)]
    print(f"{kind} {edge}: {value * 1000:.2f} ps with a {latch.SEARCH_STEP * 1000:g} ps step, "
          f"{reference * 1000:.2f} ps with a {FINE_STEP * 1000:g} ps step")
    assert abs(value - reference) <= max(STEP_SHARE * abs(reference), STEP_MARGIN)
