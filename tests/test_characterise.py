import shutil
import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from muxlet.cells import module
from muxlet.characterise import cell as cell_module
from muxlet.characterise import corners, deck, logic, waveform
from muxlet.characterise.cell import (EDGES, SETTLED, SLOWER_MARGIN, Cell, CharacterisationError, Point,
                                      group_sweeps, largest, measure, slowest, to_sweep)
from muxlet.characterise.deck import Deck, DeckError, Run
from muxlet.characterise.model import LOADS, SLEWS, Corner
from muxlet.characterise.pool import run_tasks
from muxlet.characterise.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "characterise"
FIXTURES = Path(__file__).parent / "fixtures" / "characterise"
COLUMNS = ["v(a)", "v(y)", "i(vdd)", "i(va)"]
VDD = 1.2
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)


def wave(name):
    return waveform.read(CASES / name, COLUMNS)


def inverter_deck(folder):
    return Deck("mu_inv_1 test", folder, "mu_inv_1", CASES / "mu_inv_1.spice", ["A", "Y", "VDD", "VSS"],
                ["A"], "Y", TYPICAL)


def rising_input(label):
    return Run(label, {"A": (0.0, VDD)}, slew=0.06, load=0.0)


# MEASUREMENTS ON A KNOWN WAVEFORM
# inverter_fall.txt: A rises 0 to 1.2 V from 100 to 200 ps, Y falls from 160 to 260 ps, the
# supply gives 1 fC above a 100 pA static current and the input takes 3.6 fC
# bump_then_fall.txt: the same edge with a Miller bump of Y above the rail before it falls
@pytest.mark.parametrize("name", ["inverter_fall.txt", "bump_then_fall.txt"])
def test_delay_at_half_vdd(name):
    data = wave(name)
    delay = waveform.delay(data["time"], data["v(a)"], data["v(y)"], "rise", "fall", VDD)
    assert delay == pytest.approx(60e-12, rel=1e-9)


def test_transition_20_to_80():
    data = wave("inverter_fall.txt")
    assert waveform.transition(data["time"], data["v(y)"], "fall", VDD) == pytest.approx(60e-12, rel=1e-9)


def test_charge_over_swing():
    data = wave("inverter_fall.txt")
    assert waveform.capacitance(data["time"], data["i(va)"], "rise", VDD) == pytest.approx(3e-15, rel=1e-9)


def test_charge_of_wrong_sign_fails():
    data = wave("inverter_fall.txt")
    with pytest.raises(MeasurementError, match="wrong sign"):
        waveform.capacitance(data["time"], data["i(va)"], "fall", VDD)


def test_supply_energy_less_static():
    data = wave("inverter_fall.txt")
    assert waveform.supply_energy(data["time"], data["i(vdd)"], VDD, 100e-12) == pytest.approx(1.2e-15, rel=1e-9)


def test_supply_energy_with_a_later_quiet_window():
    data = wave("inverter_fall.txt")
    assert waveform.supply_energy(data["time"], data["i(vdd)"], VDD, 100e-12, quiet=50e-12) == \
        pytest.approx(1.2e-15, rel=1e-9)
    with pytest.raises(MeasurementError, match="quiet window"):
        waveform.supply_energy(data["time"], data["i(vdd)"], VDD, 100e-12, quiet=100e-12)


def test_charge_from_a_later_start():
    data = wave("inverter_fall.txt")
    assert waveform.capacitance(data["time"], data["i(va)"], "rise", VDD, start=100e-12) == pytest.approx(3e-15, rel=1e-9)
    with pytest.raises(MeasurementError, match="wrong sign"):
        waveform.capacitance(data["time"], data["i(va)"], "rise", VDD, start=250e-12)


# inverter_fall_distinct.txt: A rises from 100 to 200 ps (60 ps slew), Y falls from 160 to 307.5 ps
# (85 ps delay, 90 ps slew) and rests at 0.02 V, and the supply gives 1 fC above a 100 pA static
# current. Subtracting the load's charge on a fall would take 0.24 fJ off the 1.2 fJ.
def test_measure_subtracts_load_only_when_it_charges(tmp_path):
    test_deck = inverter_deck(tmp_path)
    run = Run("point", {"A": (0.0, VDD)}, slew=0.06, load=0.01)
    (tmp_path / "point.txt").write_text((CASES / "inverter_fall_distinct.txt").read_text())
    point = measure(test_deck, run, "A", "fall", VDD)
    assert point.delay == pytest.approx(0.085, rel=1e-6)
    assert point.transition == pytest.approx(0.090, rel=1e-6)
    assert point.energy == pytest.approx(1.2e-3, rel=1e-6)


# inverter_rise_sag.txt: the mirror edge, with 12 fC from the supply and Y ending at 1.19 V
def test_measure_takes_off_the_charge_the_load_took(tmp_path):
    test_deck = inverter_deck(tmp_path)
    run = Run("point", {"A": (VDD, 0.0)}, slew=0.06, load=0.01)
    (tmp_path / "point.txt").write_text((CASES / "inverter_rise_sag.txt").read_text())
    point = measure(test_deck, run, "A", "rise", VDD)
    internal = VDD * 12e-15 - 0.01e-12 * VDD * 1.19
    assert point == Point(pytest.approx(0.06), pytest.approx(0.06), pytest.approx(internal * 1e12, rel=1e-6))


# LIMITS
def test_crossing_just_below_half():
    data = wave("stall_below_half.txt")
    assert waveform.crossing(data["time"], data["v(y)"], VDD / 2, "fall") > 0


def test_crossing_just_above_half_fails():
    data = wave("stall_above_half.txt")
    with pytest.raises(MeasurementError, match="never falls"):
        waveform.delay(data["time"], data["v(a)"], data["v(y)"], "rise", "fall", VDD)


def test_settled_just_inside():
    data = wave("end_inside.txt")
    waveform.settled(data["v(y)"], VDD, 0.0, VDD, SETTLED, "end_inside")


def test_settled_just_past_fails():
    data = wave("end_past.txt")
    with pytest.raises(MeasurementError, match="ends at"):
        waveform.settled(data["v(y)"], VDD, 0.0, VDD, SETTLED, "end_past")


def test_failed_measurement_names_the_deck(tmp_path):
    test_deck = inverter_deck(tmp_path / "A_none_fall")
    test_deck.folder.mkdir()
    (test_deck.folder / "point_2_3.txt").write_text((CASES / "stall_above_half.txt").read_text())
    with pytest.raises(MeasurementError, match="A_none_fall/point_2_3.txt"):
        measure(test_deck, rising_input("point_2_3"), "A", "fall", VDD)


def test_missing_point_names_the_deck(tmp_path):
    test_deck = inverter_deck(tmp_path / "A_none_fall")
    with pytest.raises(MeasurementError, match="A_none_fall/point_0_0.txt: no waveform"):
        measure(test_deck, rising_input("point_0_0"), "A", "fall", VDD)


# GARBLED AND TRUNCATED OUTPUT
@pytest.mark.parametrize("name, message", [
    ("truncated.txt", "3 values, expected 5"),
    ("garbled.txt", "not a number"),
    ("wrong_columns.txt", "columns"),
    ("short.txt", "only 2 time points"),
    ("time_backwards.txt", "does not increase"),
    ("empty.txt", "empty waveform"),
    ("absent.txt", "no waveform"),
])
def test_bad_waveform_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        wave(name)


def test_clean_log_passes():
    deck.check_log((FIXTURES / "ngspice_clean.log").read_text(), 0, "clean.sp")


@pytest.mark.parametrize("folder, name, returncode", [
    (FIXTURES, "ngspice_fatal.log", 1),
    (FIXTURES, "ngspice_no_vector.log", 0),
    (CASES, "ngspice_unfinished.log", 0),
])
def test_bad_log_fails(folder, name, returncode):
    with pytest.raises(DeckError, match="deck.sp"):
        deck.check_log((folder / name).read_text(), returncode, "deck.sp")


def test_static_power_of_every_source():
    power = deck.static_power(CASES / "currents.txt", [1.2, 1.2])
    assert power == pytest.approx(1.2 * 2.67085e-11 - 1.2 * 1.39356e-11)


@pytest.mark.parametrize("name", ["currents_short.txt", "currents_garbled.txt", "absent.txt"])
def test_bad_operating_point_fails(name):
    with pytest.raises(DeckError):
        deck.static_power(CASES / name, [1.2, 1.2])


# SIDE STATES
SIDE_STATES = tomllib.loads((CASES / "side_states.toml").read_text())


@pytest.mark.parametrize("name", sorted(SIDE_STATES))
def test_states_to_sweep(name):
    case = SIDE_STATES[name]
    assert to_sweep(case["probe"], case["checks"]) == case["sweep"]


def test_check_margin_is_the_one_used():
    assert SIDE_STATES["check_just_past_margin"]["checks"][0]["S1"] == pytest.approx(
        SIDE_STATES["check_just_past_margin"]["checks"][0]["S0"] * (1 + SLOWER_MARGIN) + 1e-4)


def test_check_point_without_a_state_fails():
    with pytest.raises(CharacterisationError, match="lacks"):
        to_sweep({"S0": 1.0, "S1": 2.0}, [{"S0": 1.0}])


def grid(delay):
    return [[Point(delay + i + 0.1 * j, 0.5, 0.01) for j in range(len(LOADS))] for i in range(len(SLEWS))]


@pytest.mark.parametrize("order", [("S0", "S1"), ("S1", "S0")])
def test_slowest_point_by_point(order):
    fast, slow = grid(1.0), grid(1.0)
    fast[2][3] = Point(9.0, 0.7, 0.02)
    slow[4][1] = Point(8.0, 0.9, 0.03)
    grids = dict(zip(order, (fast, slow)))
    chosen = slowest(grids)
    assert chosen[2][3] == Point(9.0, 0.7, 0.02)
    assert chosen[4][1] == Point(8.0, 0.9, 0.03)
    assert chosen[0][0].delay == 1.0


@pytest.mark.parametrize("measured", [
    [("rise", 2.0), ("rise", 3.0), ("fall", 2.5), ("fall", 1.5)],
    [("rise", 3.0), ("rise", 2.0), ("fall", 1.5), ("fall", 2.5)],
])
def test_largest_capacitance_in_both_orders(measured):
    assert largest(measured, "test") == (3.0, 2.5)


def test_capacitance_without_a_fall_run_fails():
    with pytest.raises(CharacterisationError, match="no fall run"):
        largest([("rise", 2.0)], "test")


# FUNCTIONS
MUX = "(S&D1)|(!S&D0)"


@pytest.mark.parametrize("text, state, value", [
    ("!A", {"A": 0}, 1),
    ("!A^B", {"A": 0, "B": 1}, 0),
    ("!(A^B)", {"A": 0, "B": 1}, 0),
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, 0),
    (MUX, {"S": 1, "D0": 0, "D1": 1}, 1),
    (MUX, {"S": 0, "D0": 0, "D1": 1}, 0),
])
def test_function(text, state, value):
    assert logic.parse(text)(state) == value


# the kit's Liberty writes * for & and + for |
@pytest.mark.parametrize("text, state, value", [
    ("(A0*(!S*1))+(A1*S)", {"A0": 1, "A1": 0, "S": 0}, 1),
    ("(A0*(!S*1))+(A1*S)", {"A0": 1, "A1": 0, "S": 1}, 0),
    ("A+B*C", {"A": 0, "B": 1, "C": 0}, 0),
])
def test_function_with_liberty_synonyms(text, state, value):
    assert logic.parse(text)(state) == value


@pytest.mark.parametrize("text", ["", "(A", "A)", "A&", "A+", "*A", "A B", "A'"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.FunctionError):
        logic.parse(text)


def test_sensitising_states_of_a_mux():
    assert logic.sensitising(MUX, ["D0", "D1", "S"], "D1") == [
        ({"D0": 0, "S": 1}, "positive_unate"), ({"D0": 1, "S": 1}, "positive_unate")]
    assert logic.sensitising(MUX, ["D0", "D1", "S"], "S") == [
        ({"D0": 0, "D1": 1}, "positive_unate"), ({"D0": 1, "D1": 0}, "negative_unate")]


# GROUPS OF SIDE STATES
MUX4 = module("mu_mux4_1")
MUX4_INPUTS = ["D0", "D1", "D2", "D3", "S0", "S1"]


def conditions(function, inputs, pin, when=True):
    found = (logic.when_groups if when else logic.side_groups)(function, inputs, pin)
    return [(logic.condition(condition), len(members), {sense for _, sense in members})
            for condition, members in found]


# the kit's sg13g2_mux4_1 writes these, in its pins A0 to A3 for D0 to D3
@pytest.mark.parametrize("pin, expected", [
    ("S0", [("!D0&D1&!S1", 4, {"positive_unate"}), ("D0&!D1&!S1", 4, {"negative_unate"}),
            ("!D2&D3&S1", 4, {"positive_unate"}), ("D2&!D3&S1", 4, {"negative_unate"})]),
    ("S1", [("!D0&D2&!S0", 4, {"positive_unate"}), ("D0&!D2&!S0", 4, {"negative_unate"}),
            ("!D1&D3&S0", 4, {"positive_unate"}), ("D1&!D3&S0", 4, {"negative_unate"})]),
])
def test_mux4_select_groups(pin, expected):
    assert conditions(MUX4.FUNCTION["Z"], MUX4_INPUTS, pin) == expected


# a data input has one group, which repeats the default arc, so it gets no when arc
@pytest.mark.parametrize("pin, condition", [("D0", "!S0&!S1"), ("D1", "S0&!S1"), ("D2", "!S0&S1"), ("D3", "S0&S1")])
def test_mux4_data_input_has_one_group(pin, condition):
    assert conditions(MUX4.FUNCTION["Z"], MUX4_INPUTS, pin, when=False) == [(condition, 8, {"positive_unate"})]
    assert logic.when_groups(MUX4.FUNCTION["Z"], MUX4_INPUTS, pin) == []


def test_mux4_groups_hold_every_sensitising_state_once():
    for pin in ("S0", "S1"):
        grouped = [state for _, members in logic.when_groups(MUX4.FUNCTION["Z"], MUX4_INPUTS, pin)
                   for state in members]
        assert sorted(grouped, key=str) == sorted(logic.sensitising(MUX4.FUNCTION["Z"], MUX4_INPUTS, pin), key=str)


def test_xnor2_groups_are_its_states():
    xnor = module("mu_xnor2_1")
    for pin, other in (("A", "B"), ("B", "A")):
        assert logic.when_groups(xnor.FUNCTION["Y"], ["A", "B"], pin) == [
            ({other: 0}, [({other: 0}, "negative_unate")]), ({other: 1}, [({other: 1}, "positive_unate")])]


def test_side_pin_that_never_matters():
    assert conditions("!(A^B)", ["A", "B", "C"], "A") == [("!B", 2, {"negative_unate"}), ("B", 2, {"positive_unate"})]


# Each state's own condition would hold in a state of another group (!A2 in !A1&!A2), so every
# state is a group of its own, as the kit writes B1 of sg13g2_a21oi_1.
def test_overlapping_conditions_give_a_group_per_state():
    assert conditions("!(A1&A2|B1)", ["A1", "A2", "B1"], "B1") == [
        ("!A1&!A2", 1, {"negative_unate"}), ("!A1&A2", 1, {"negative_unate"}), ("A1&!A2", 1, {"negative_unate"})]


@pytest.mark.parametrize("function, pin, message", [
    ("(D0&!S0", "S0", "unbalanced parenthesis"),
    ("D0&!S0|D1&S0&", "S0", "operand expected"),
    ("D0&!S0|D4&S0", "S0", "D4 is not an input"),
    ("D0&!S0|D1&S0", "S2", "S2 is not an input"),
])
def test_garbled_function_has_no_groups(function, pin, message):
    with pytest.raises(logic.FunctionError, match=message):
        logic.side_groups(function, ["D0", "D1", "S0"], pin)


# Probe delays of four states in two groups: a and b in one, c and d, slower than both, in the other.
@pytest.mark.parametrize("order", [(0.12, 0.10), (0.10, 0.12)])
def test_slowest_state_of_each_group_in_both_orders(order):
    probe = {"a": order[0], "b": order[1], "c": 0.30, "d": 0.20}
    checks = [{"a": order[0] / 2, "b": order[1] / 2, "c": 0.15, "d": 0.10}, {"a": 1.0, "b": 1.0, "c": 3.0, "d": 2.0}]
    found = group_sweeps(probe, checks, {"!X": ["a", "b"], "X": ["c", "d"]})
    assert found == {"!X": ["a" if order[0] > order[1] else "b"], "X": ["c"]}


@pytest.mark.parametrize("order", [(1.0, 1.0051), (1.0051, 1.0)])
def test_group_check_just_past_margin_in_both_orders(order):
    probe = {"a": 0.12, "b": 0.10, "c": 0.30}
    checks = [{"a": order[0], "b": order[1], "c": 9.0}, {"a": 0.9, "b": 0.8, "c": 9.0}]
    found = group_sweeps(probe, checks, {"!X": ["a", "b"], "X": ["c"]})
    assert found["!X"] == (["a", "b"] if order[1] > order[0] else ["a"])
    assert found["X"] == ["c"]


@pytest.mark.parametrize("probe, checks", [
    ({"a": 0.12}, [{"a": 1.0, "b": 1.0}, {"a": 1.0, "b": 1.0}]),
    ({"a": 0.12, "b": 0.10}, [{"a": 1.0}, {"a": 1.0, "b": 1.0}]),
])
def test_group_without_a_point_fails(probe, checks):
    with pytest.raises(CharacterisationError, match="when !X: no probe of b"):
        group_sweeps(probe, checks, {"!X": ["a", "b"]})


def test_when_pin_that_is_no_input_fails():
    strange = SimpleNamespace(**vars(TG_MUX2), WHEN_PINS=("S", "C"))
    with pytest.raises(CharacterisationError, match="tg_mux2: WHEN_PINS names C, which is no input"):
        Cell(strange, TYPICAL, "build")


# ARCS OF A 4:1 MUX
def mux4_cell(tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "mu_mux4_1.spice").write_text(".subckt mu_mux4_1 D0 D1 D2 D3 S0 S1 Z VDD VSS\n.ends\n")
    return Cell(MUX4, TYPICAL, tmp_path)


def fake_grid(base):
    return [[Point(base + 0.01 * i + 0.001 * j, 0.05, base / 100) for j in range(len(LOADS))]
            for i in range(len(SLEWS))]


def mux4_result(tmp_path, monkeypatch, delays):
    """The mux's result from probe delays and tables made up by state label: every state at
    0.1 ns unless delays names it, and each table from its state's probe delay."""
    cell = mux4_cell(tmp_path)
    cell.first_decks()
    monkeypatch.setattr(cell, "probe_point", lambda pin, state, edge, index: Point(
        delays.get(f"{pin}_{edge}_{cell_label(state)}", 0.1), 0.05, 0.001))
    monkeypatch.setattr(cell, "grid", lambda pin, label, edge: fake_grid(delays.get(f"{pin}_{edge}_{label}", 0.1)))
    monkeypatch.setattr(cell, "capacitance", lambda pin: (0.005, 0.005))
    cell.second_decks()
    cell.leakage_deck.runs = []
    return cell, cell.result()


def cell_label(state):
    return "_".join(f"{pin}{value}" for pin, value in state.items())


def arc_delays(result, pin, when):
    (arc,) = [arc for arc in result.arcs if (arc.pin, arc.when) == (pin, when)]
    return arc.cell_rise.values[0][0], arc.cell_fall.values[0][0]


# In the group D0&!D1&!S1 of S0, the state with D2 and D3 high or the one with both low is the
# slowest, and a state of another group is slower still.
@pytest.mark.parametrize("slow, fast", [("D21_D31", "D20_D30"), ("D20_D30", "D21_D31")])
def test_mux4_select_arc_takes_the_slowest_state_of_its_group(tmp_path, monkeypatch, slow, fast):
    delays = {f"S0_fall_D01_D10_{slow}_S10": 0.3, f"S0_fall_D01_D10_{fast}_S10": 0.2,
              "S0_fall_D00_D11_D20_D30_S10": 0.5, "S0_rise_D01_D10_D20_D31_S10": 0.4}
    cell, result = mux4_result(tmp_path, monkeypatch, delays)
    assert cell.chosen[("S0", "D0&!D1&!S1", "fall")] == [f"D01_D10_{slow}_S10"]
    assert arc_delays(result, "S0", "D0&!D1&!S1") == (pytest.approx(0.4), pytest.approx(0.3))
    assert arc_delays(result, "S0", "!D0&D1&!S1") == (pytest.approx(0.1), pytest.approx(0.5))
    assert arc_delays(result, "S0", None) == (pytest.approx(0.4), pytest.approx(0.5))
    assert arc_delays(result, "S0", "D2&!D3&S1") == (pytest.approx(0.1), pytest.approx(0.1))


def test_mux4_arcs(tmp_path, monkeypatch):
    cell, result = mux4_result(tmp_path, monkeypatch, {})
    assert [(arc.pin, arc.sense, arc.when) for arc in result.arcs] == [
        *((pin, "positive_unate", None) for pin in ("D0", "D1", "D2", "D3")),
        ("S0", "non_unate", None), ("S0", "positive_unate", "!D0&D1&!S1"), ("S0", "negative_unate", "D0&!D1&!S1"),
        ("S0", "positive_unate", "!D2&D3&S1"), ("S0", "negative_unate", "D2&!D3&S1"),
        ("S1", "non_unate", None), ("S1", "positive_unate", "!D0&D2&!S0"), ("S1", "negative_unate", "D0&!D2&!S0"),
        ("S1", "positive_unate", "!D1&D3&S0"), ("S1", "negative_unate", "D1&!D3&S0")]
    # one table for each output edge of each data input, and of each select group
    assert len(cell.table_decks) == 2 * (4 + 2 * 4)


# 8 side states of each data input and 16 of each select, each with both output edges
def test_mux4_first_decks(tmp_path):
    found = {deck.folder.name: len(deck.runs) for deck in mux4_cell(tmp_path).first_decks()}
    assert found == {"probe_D0": 48, "probe_D1": 48, "probe_D2": 48, "probe_D3": 48, "probe_S0": 96,
                     "probe_S1": 96, "capacitance": 128, "leakage": 64}


def test_tables_of_an_input_follow_its_own_probes(tmp_path, monkeypatch):
    cell = mux4_cell(tmp_path)
    tasks = [task for _, task in cell.tasks()]
    assert [[deck.folder.name for deck in next(task)] for task in tasks] == [
        ["probe_D0"], ["probe_D1"], ["probe_D2"], ["probe_D3"], ["probe_S0"], ["probe_S1"], ["capacitance", "leakage"]]
    monkeypatch.setattr(cell_module, "measure", lambda deck, run, pin, edge, vdd: Point(0.1, 0.05, 0.001))
    assert [deck.folder.name for deck in next(tasks[4])] == [
        f"S0_{label}_{edge}" for edge in EDGES
        for label in ("D00_D11_D21_D31_S10", "D01_D10_D21_D31_S10", "D01_D11_D20_D31_S11", "D01_D11_D21_D30_S11")]
    assert all(len(deck.runs) == 49 for deck in cell.table_decks.values())
    assert next(tasks[6], None) is None


def test_mux4_missing_probe_of_a_group_fails(tmp_path, monkeypatch):
    cell = mux4_cell(tmp_path)
    decks = cell.first_decks()
    missing = "S0_D01_D10_D21_D31_S10_fall_6_6"
    for deck in decks:
        deck.runs = [run for run in deck.runs if run.label != missing]
    monkeypatch.setattr(cell_module, "measure", lambda deck, run, pin, edge, vdd: Point(0.1, 0.05, 0.001))
    with pytest.raises(CharacterisationError, match=f"no probe {missing}"):
        cell.second_decks()


def test_mux4_missing_table_point_fails(tmp_path, monkeypatch):
    cell, _ = mux4_result(tmp_path, monkeypatch, {})
    monkeypatch.undo()
    deck = cell.table_decks[("S0", "D01_D10_D21_D31_S10", "fall")]
    deck.runs.pop(17)
    monkeypatch.setattr(cell_module, "measure", lambda deck, run, pin, edge, vdd: Point(0.1, 0.05, 0.001))
    with pytest.raises(CharacterisationError, match="a table point is missing"):
        cell.grid("S0", "D01_D10_D21_D31_S10", "fall")


def test_senses_and_edges():
    assert logic.arc_sense(["negative_unate", "negative_unate"]) == "negative_unate"
    assert logic.arc_sense(["negative_unate", "positive_unate"]) == "non_unate"
    assert logic.input_edge("negative_unate", "rise") == "fall"
    assert logic.input_edge("positive_unate", "rise") == "rise"
    assert logic.condition({"D0": 1, "S": 0}) == "D0&!S"


# DECKS AND CORNERS
def test_deck_uses_the_corner_models(tmp_path):
    slow = Corner("slow_1p08V_125C", "ss", 1.08, 125)
    test_deck = inverter_deck(tmp_path)
    test_deck.corner = slow
    test_deck.runs.append(rising_input("point"))
    text = test_deck.text()
    assert ".lib cornerMOSlv.lib mos_ss" in text
    assert ".temp 125" in text and "vdd=1.08" in text


def test_deck_of_unknown_process_fails(tmp_path):
    test_deck = inverter_deck(tmp_path)
    test_deck.corner = Corner("nokit", "xx", 1.2, 25)
    with pytest.raises(DeckError, match="process xx"):
        test_deck.text()


def test_run_moving_two_inputs_fails(tmp_path):
    test_deck = Deck("two", tmp_path, "mu_nand2_1", CASES / "mu_inv_1.spice", ["A", "B", "Y", "VDD", "VSS"],
                     ["A", "B"], "Y", TYPICAL)
    test_deck.runs.append(Run("both", {"A": (0.0, VDD), "B": (0.0, VDD)}, slew=0.1))
    with pytest.raises(DeckError, match="moves 2 inputs"):
        test_deck.text()


def test_corners_from_the_limits_file():
    found = corners()
    assert found["typ_1p20V_25C"] == Corner("typ_1p20V_25C", "tt", 1.2, 25)
    assert found["slow_1p08V_125C"] == Corner("slow_1p08V_125C", "ss", 1.08, 125)


@pytest.mark.parametrize("text", ["[[corner]]\nname = \"x\"\n", "kind = \"cells\"\n", "[[corner\n"])
def test_bad_limits_file_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CharacterisationError):
        corners(path)


def test_netlist_with_other_ports_fails(tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "mu_inv_1.spice").write_text(".subckt mu_inv_1 A Z VDD VSS\n.ends\n")
    with pytest.raises(CharacterisationError, match="ports"):
        Cell(module("mu_inv_1"), TYPICAL, tmp_path).first_decks()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="no extracted netlist"):
        Cell(module("mu_inv_1"), TYPICAL, tmp_path).first_decks()


# PASS INPUTS IN NGSPICE
TG_MUX2 = SimpleNamespace(NAME="tg_mux2", SITES=6, CLASS="CORE", FUNCTION={"Z": "(S&D1)|(!S&D0)"},
                          PINS={"D0": "INPUT", "D1": "INPUT", "S": "INPUT", "Z": "OUTPUT", "VDD": "INOUT",
                                "VSS": "INOUT"})


def test_pass_input_taken_conducting(tmp_path):
    (tmp_path / "extracted").mkdir()
    shutil.copy(CASES / "tg_mux2.spice", tmp_path / "extracted")
    cell = Cell(TG_MUX2, TYPICAL, tmp_path)
    cell.first_decks()
    capacitance = cell.capacitance_deck
    capacitance.runs = [run for moving, _, run in cell.capacitance_runs if moving == "D0"]
    assert {run.levels["S"] for run in capacitance.runs} == {(0.0, 0.0)}
    blocking = Run("D0_blocking_rise", {"D0": (0.0, VDD), "D1": (0.0, 0.0), "S": (VDD, VDD)}, slew=0.0966,
                   load=0.0234)
    capacitance.runs.append(blocking)
    deck.run(capacitance)

    rise, fall = cell.capacitance("D0")
    data = waveform.read(capacitance.waveform(blocking), capacitance.columns("D0"))
    off = waveform.capacitance(data["time"], data["i(vd0)"], "rise", VDD) * 1e12
    assert rise > 2 * off
    assert fall > 2 * off


def test_failed_deck_stops_the_pool(tmp_path, monkeypatch):
    started = []

    def fake_run(test_deck):
        started.append(test_deck.title)
        if test_deck.title == "first":
            raise DeckError("first/deck.sp: ngspice exited with 1")

    monkeypatch.setattr(deck, "run", fake_run)
    decks = [Deck(title, tmp_path / title, "mu_inv_1", CASES / "mu_inv_1.spice", [], [], None, TYPICAL)
             for title in ("first", "second", "third")]
    with pytest.raises(DeckError, match="first/deck.sp"):
        run_tasks([(1, iter([decks]))], 1)
    assert started == ["first"]


@pytest.mark.parametrize("value", [None, "/nokit"])
def test_missing_kit_fails(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(DeckError):
        deck.spiceinit()


# CELLS BY NAME
def characterise_cells(build, *cells):
    return subprocess.run([sys.executable, "-m", "muxlet", "characterise", "--corner", "typ_1p20V_25C",
                           "--build", str(build), "--cells", *cells], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)


def test_named_cells_alone_go_into_the_liberty(tmp_path):
    run = characterise_cells(tmp_path, "mu_fill_1", "mu_tap")
    assert run.returncode == 0, run.stderr
    text = (tmp_path / "lib" / "muxlet_typ_1p20V_25C.lib").read_text()
    assert [line.strip() for line in text.splitlines() if line.strip().startswith("cell (")] == [
        "cell (mu_fill_1) {", "cell (mu_tap) {"]


@pytest.mark.parametrize("cells, message", [
    (["mu_nokit_1"], "--cells: no cell mu_nokit_1 in muxlet/cells"),
    (["__init__"], "--cells: no cell __init__ in muxlet/cells"),
    (["mu_tap", "mu_tap"], "--cells: a cell is named twice"),
])
def test_unknown_cells_fail(tmp_path, cells, message):
    run = characterise_cells(tmp_path, *cells)
    assert run.returncode == 2 and message in run.stderr
    assert not (tmp_path / "lib").exists()
