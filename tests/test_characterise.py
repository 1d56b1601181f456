import shutil
import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from muxlet.cells import module
from muxlet.characterise import corners, deck, logic, waveform
from muxlet.characterise.cell import (SETTLED, SLOWER_MARGIN, Cell, CharacterisationError, Point, largest,
                                      measure, slowest, to_sweep)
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


@pytest.mark.parametrize("text", ["", "(A", "A)", "A&", "A+B", "A B"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.FunctionError):
        logic.parse(text)


def test_sensitising_states_of_a_mux():
    assert logic.sensitising(MUX, ["D0", "D1", "S"], "D1") == [
        ({"D0": 0, "S": 1}, "positive_unate"), ({"D0": 1, "S": 1}, "positive_unate")]
    assert logic.sensitising(MUX, ["D0", "D1", "S"], "S") == [
        ({"D0": 0, "D1": 1}, "positive_unate"), ({"D0": 1, "D1": 0}, "negative_unate")]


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
