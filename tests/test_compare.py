import os
import re
import shutil
import threading
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from muxlet import compare
from muxlet.cells import module
from muxlet.characterise import logic
from muxlet.characterise.cell import CharacterisationError, Point
from muxlet.characterise.latch import LatchCell
from muxlet.characterise.model import Arc, CellResult, Constraint, ConstraintTable, Corner, Leakage, Pin, Table
from muxlet.verilog import one, text

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "compare"
LIBERTY = CASES / "kit.lib"
LEF = CASES / "kit.lef"
BENCH_ROOT = CASES / "bench"  # a project with the specification rows of the read bench
# spec/values.csv of signoff sim signoff/muxlet.toml mux4_reads --corner typ_1p20V_25C,slow_1p08V_125C
# on the extracted cells at df2f65c
VALUES = Path(__file__).parent / "fixtures" / "compare" / "mux4_reads_values.csv"
INVERTER = "sg13g2_inv_1"
XNOR = "sg13g2_xnor2_1"
LATCH = "sg13g2_dlhq_1"
MUX = "sg13g2_mux2_1"
MUX4 = "(D0&!S0&!S1)|(D1&S0&!S1)|(D2&!S0&S1)|(D3&S0&S1)"
MUX4_KIT = "sg13g2_mux4_1"
MUX4_PINS = {"D0": "A0", "D1": "A1", "D2": "A2", "D3": "A3", "S0": "S0", "S1": "S1", "Z": "X"}
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")


def garbled(tmp_path, path, old, new):
    text = path.read_text()
    assert old in text
    changed = tmp_path / path.name
    changed.write_text(text.replace(old, new, 1))
    return changed


@pytest.fixture(scope="module")
def kit():
    return compare.kit_cell(LIBERTY, INVERTER)


@pytest.fixture(scope="module")
def xnor():
    return compare.kit_cell(LIBERTY, XNOR)


def xnor_module(cell):
    return compare.kit_module(cell, compare.lef_size(LEF, XNOR))


# KIT LIBERTY
# entry (i, j) of the case tables is base + 0.01 i + 0.001 j: cell_rise base 0.1, cell_fall 0.2
@pytest.mark.parametrize("slew, load, rise, fall", [(0.0966, 0.0234, 0.111, 0.211), (0.0966, 0.039, 0.112, 0.212),
                                                    (0.174, 0.0234, 0.121, 0.221), (0.0186, 0.001, 0.100, 0.200)])
def test_table_entry(kit, slew, load, rise, fall):
    library, cell = kit
    timing = compare.timing(cell, "A", "Y")
    assert compare.entry(library, timing, "cell_rise", slew, load) == rise
    assert compare.entry(library, timing, "cell_fall", slew, load) == fall


# 30 fF lies 0.0066 / 0.0156 = 0.4231 of the way from 23.4 to 39 fF
POINTS = ((0.0966, 0.001), (0.0966, 0.0234), (0.0966, 0.03))
SHARE = 0.0066 / 0.0156


def test_kit_figures(kit):
    library, cell = kit
    module = compare.kit_module(cell, compare.lef_size(LEF, INVERTER))
    assert module.PINS == {"Y": "OUTPUT", "A": "INPUT", "VDD": "INOUT", "VSS": "INOUT"}
    assert module.FUNCTION == {"Y": "!(A)"} and module.AREA == pytest.approx(5.4432)
    assert module.WHEN_PINS == ()  # one input has no side state, so no when arc
    found = {figure.name: figure.kit(cell, library) * figure.scale for figure in compare.figures(module, POINTS)}
    assert found == pytest.approx({
        "area (um2)": 5.4432,
        "input capacitance of A (fF)": 3.1,
        "A -> Y, rise delay, 96.6 ps slew, 1 fF (ps)": 110.0,
        "A -> Y, fall delay, 96.6 ps slew, 1 fF (ps)": 210.0,
        "A -> Y, rise delay, 96.6 ps slew, 23.4 fF (ps)": 111.0,
        "A -> Y, fall delay, 96.6 ps slew, 23.4 fF (ps)": 211.0,
        "A -> Y, rise delay, 96.6 ps slew, 30 fF (ps)": 111.0 + SHARE,
        "A -> Y, fall delay, 96.6 ps slew, 30 fF (ps)": 211.0 + SHARE,
        "A -> Y, internal energy, output rise, 96.6 ps slew, 1 fF (fJ)": 5.0,
        "A -> Y, internal energy, output fall, 96.6 ps slew, 1 fF (fJ)": 1.0,
        "A -> Y, internal energy, rise plus fall, 96.6 ps slew, 1 fF (fJ)": 6.0,
        "A -> Y, internal energy, output rise, 96.6 ps slew, 23.4 fF (fJ)": 5.2,
        "A -> Y, internal energy, output fall, 96.6 ps slew, 23.4 fF (fJ)": 1.2,
        "A -> Y, internal energy, rise plus fall, 96.6 ps slew, 23.4 fF (fJ)": 6.4,
        "A -> Y, internal energy, output rise, 96.6 ps slew, 30 fF (fJ)": 5.2 + 0.4 * SHARE,
        "A -> Y, internal energy, output fall, 96.6 ps slew, 30 fF (fJ)": 1.2 + 0.8 * SHARE,
        "A -> Y, internal energy, rise plus fall, 96.6 ps slew, 30 fF (fJ)": 6.4 + 1.2 * SHARE,
        "leakage, mean of the states (pW)": 60.0,
        "leakage, A = 0 (pW)": 40.0,
        "leakage, A = 1 (pW)": 80.0,
    })
    assert 111.0 + SHARE == pytest.approx(111.4231, abs=1e-4)  # by hand


@pytest.mark.parametrize("load", [0.0009, 0.0391, 0.1])
def test_kit_load_outside_the_index_fails(kit, load):
    library, cell = kit
    with pytest.raises(compare.ComparisonError, match="outside the index"):
        compare.entry(library, compare.timing(cell, "A", "Y"), "cell_rise", 0.0966, load)


def test_missing_cell():
    with pytest.raises(compare.FAILURES, match="0 cells sg13g2_nor2_1"):
        compare.kit_cell(LIBERTY, "sg13g2_nor2_1")


@pytest.mark.parametrize("old, new, message", [
    ("pin (A) {", "pin (A) {{", "cannot read Liberty"),
    ('"0.110, 0.111, 0.112"', '"0.110, 0.111"', "values are not 3 x 3"),
    ('          index_1 ("0.0186, 0.0966, 0.174");', '          index_1 ("0.0186, 0.0967, 0.174");',
     "not an index value"),
    ("variable_1 : input_net_transition", "variable_1 : total_output_net_capacitance", "axes"),
    ('leakage_power_unit : "1pW"', 'leakage_power_unit : "1nW"', "leakage_power_unit"),
    ('when : "!A&Y"', 'when : "A&Y"', "0 leakage states match A = 0"),
    ("power_lut_template (POWER_3x3)", "power_lut_template (POWER_3x4)", "0 table templates POWER_3x3"),
    ("internal_power () {", "internal_power () {\n        when : \"A\";", "0 default internal_power groups"),
    ('"0.0050, 0.0052, 0.0056"', '"0.0050, 0.0052, 0.00x56"', "values"),
])
def test_garbled_liberty(tmp_path, old, new, message):
    path = garbled(tmp_path, LIBERTY, old, new)
    with pytest.raises(compare.FAILURES, match=message):
        library, cell = compare.kit_cell(path, INVERTER)
        for figure in compare.figures(compare.kit_module(cell, (1.44, 3.78)), POINTS):
            figure.kit(cell, library)


def test_missing_liberty(tmp_path):
    with pytest.raises(compare.FAILURES, match="cannot read Liberty"):
        compare.kit_cell(tmp_path / "nokit.lib", INVERTER)


# LEF AREA
def test_lef_size():
    assert compare.lef_size(LEF, INVERTER) == (1.44, 3.78)
    assert compare.lef_size(LEF, "sg13g2_inv_2") == (1.92, 3.78)


@pytest.mark.parametrize("old, new, message", [
    ("MACRO sg13g2_inv_1\n", "MACRO sg13g2_inv_1x\n", "no macro sg13g2_inv_1$"),
    ("SIZE 1.44 BY 3.78 ;", "", "has no SIZE"),
    ("SIZE 1.44 BY 3.78 ;", "SIZE 1.44 3.78 ;", "garbled SIZE"),
])
def test_garbled_lef(tmp_path, old, new, message):
    with pytest.raises(compare.ComparisonError, match=message):
        compare.lef_size(garbled(tmp_path, LEF, old, new), INVERTER)


# OUR FIGURES
def our_inverter():
    def table(base):
        return Table([[base + 0.01 * i + 0.001 * j for j in range(7)] for i in range(7)])

    tables = [table(base) for base in (0.1, 0.3, 0.2, 0.4, 0.5, 0.6)]
    return CellResult("mu_inv_1", 4.8384, "logic",
                      pins=[Pin("A", "input", rise_capacitance=0.0028, fall_capacitance=0.0027),
                            Pin("Y", "output", function="!A")],
                      arcs=[Arc("A", "Y", "negative_unate", None, *tables)],
                      leakage=[Leakage("A", 70.0), Leakage("!A", 30.0)])


# The off-index point of our cell is at 0.1 pF, between the table's 0.0648 pF (entry 3) and
# 0.108 pF (entry 4): rise 0.113 to 0.114 ns, fall 0.213 to 0.214 ns at slew index 1.
OFF_INDEX = ((0.0966, 0.001), (0.0966, 0.0234), (0.0966, 0.1))


def simulated(rise=0.1135, fall=0.2135):
    points = {("A", "Y", (), "rise", 0.0966, 0.1): Point(rise, 0.2, 0.0052),
              ("A", "Y", (), "fall", 0.0966, 0.1): Point(fall, 0.2, 0.0012)}
    return compare.Simulated(our_inverter(), points)


def test_our_figures(kit):
    module = compare.kit_module(kit[1], (1.44, 3.78))
    found = {figure.name: figure.simulated(simulated()) * figure.scale
             for figure in compare.figures(module, OFF_INDEX)}
    assert list(found.values()) == pytest.approx([4.8384, 2.8, 110.0, 210.0, 111.0, 211.0, 113.5, 213.5,
                                                  510.0, 610.0, 1120.0, 511.0, 611.0, 1122.0, 5.2, 1.2, 6.4,
                                                  50.0, 30.0, 70.0])


@pytest.mark.parametrize("rise, fall", [(0.1129, 0.2135), (0.1141, 0.2135), (0.1135, 0.2129), (0.1135, 0.2141)])
def test_off_index_delay_outside_its_neighbours_fails(kit, rise, fall):
    module = compare.kit_module(kit[1], (1.44, 3.78))
    with pytest.raises(compare.ComparisonError, match="is not between the table's"):
        for figure in compare.figures(module, OFF_INDEX):
            figure.simulated(simulated(rise, fall))


def test_off_index_point_not_simulated_fails(kit):
    module = compare.kit_module(kit[1], (1.44, 3.78))
    figure = compare.figures(module, points=((0.0966, 0.05),))[2]
    with pytest.raises(compare.ComparisonError, match="not a grid point and was not simulated"):
        figure.simulated(simulated())


def test_off_index_point_past_the_table_fails(kit):
    module = compare.kit_module(kit[1], (1.44, 3.78))
    figure = compare.figures(module, points=((0.0966, 0.4),))[2]
    found = simulated()
    found.points[("A", "Y", (), "rise", 0.0966, 0.4)] = Point(0.12, 0.2, 0.005)
    with pytest.raises(compare.ComparisonError, match="outside the table's loads"):
        figure.simulated(found)


@pytest.mark.parametrize("order", [(0.93, 1.04), (1.04, 0.93)])
def test_delay_ratios_in_both_orders(order):
    def delay(load):
        return compare.Figure(f"rise delay, 96.6 ps slew, {load} fF (ps)", None, None, 1000, 1)

    tables = {"typ": [(delay(1), 0, 0, 0, order[0]), (delay(23.4), 0, 0, 0, 1.0)],
              "slow": [(delay(1), 0, 0, 0, order[1]), (delay(23.4), 0, 0, 0, 0.99)]}
    found = compare.delay_ratios(tables, points=((0.0966, 0.001), (0.0966, 0.0234)))
    assert found == {0.001: pytest.approx((0.93, 1.04)), 0.0234: pytest.approx((0.99, 1.0))}
    with pytest.raises(compare.ComparisonError, match="no delay at 100 fF"):
        compare.delay_ratios(tables, points=((0.0966, 0.1),))


@pytest.mark.parametrize("order", [(0.07, 0.13), (0.13, 0.07)])
def test_liberty_spread_in_both_orders(order):
    delay = compare.Figure("rise delay (ps)", None, None, 1000, 1)
    area = compare.Figure("area (um2)", None, None, 1, 4)
    tables = {"typ": [(delay, 0, 100.0, 100.0 * (1 + order[0]), 0), (area, 0, 5.0, 9.0, 0)],
              "slow": [(delay, 0, 100.0, 100.0 * (1 + order[1]), 0)]}
    assert compare.liberty_spread(tables) == pytest.approx((7.0, 13.0))


def test_liberty_spread_without_a_delay_fails():
    with pytest.raises(compare.ComparisonError, match="no delay"):
        compare.liberty_spread({"typ": []})


# WHEN ARCS
# The case's sg13g2_xnor2_1 writes its conditions otherwise than our characteriser does: A -> Y
# when "B" (cell_rise base 0.3) and "!(B)" (0.5), B -> Y when "A&1" (0.6) and "!A" (0.8), and
# internal power of B when "(A)"; its default arcs have bases 0.4 and 0.7. cell_fall is base + 0.05.
def test_kit_module_of_two_inputs(xnor):
    module = xnor_module(xnor[1])
    assert module.WHEN_PINS == ("A", "B") and module.AREA == pytest.approx(14.5152)
    assert compare.arcs(module) == [("A", "Y", None), ("A", "Y", {"B": 0}), ("A", "Y", {"B": 1}),
                                    ("B", "Y", None), ("B", "Y", {"A": 0}), ("B", "Y", {"A": 1})]


def test_arcs_of_a_pin_without_when_arcs(xnor):
    module = xnor_module(xnor[1])
    module.WHEN_PINS = ("B",)
    assert compare.arcs(module) == [("A", "Y", None), ("B", "Y", None), ("B", "Y", {"A": 0}), ("B", "Y", {"A": 1})]


def test_kit_figures_of_two_inputs(xnor):
    library, cell = xnor
    figures = compare.figures(xnor_module(cell), POINTS)
    found = {figure.name: figure.kit(cell, library) * figure.scale for figure in figures}
    assert len(found) == len(figures) == 1 + 2 + 6 * 3 * 2 + 4 * 3 + 1 + 4
    assert {name: found[name] for name in (
        "input capacitance of B (fF)",
        "A -> Y, rise delay, 96.6 ps slew, 23.4 fF (ps)",
        "A -> Y when B, rise delay, 96.6 ps slew, 23.4 fF (ps)",
        "A -> Y when !B, fall delay, 96.6 ps slew, 30 fF (ps)",
        "B -> Y when A, rise delay, 96.6 ps slew, 1 fF (ps)",
        "B -> Y when !A, fall delay, 96.6 ps slew, 23.4 fF (ps)",
        "B -> Y, fall delay, 96.6 ps slew, 1 fF (ps)",
        "A -> Y when B, internal energy, rise plus fall, 96.6 ps slew, 23.4 fF (fJ)",
        "B -> Y when A, internal energy, rise plus fall, 96.6 ps slew, 1 fF (fJ)",
        "leakage, mean of the states (pW)",
        "leakage, A = 1, B = 0 (pW)",
    )} == pytest.approx({
        "input capacitance of B (fF)": 5.1,
        "A -> Y, rise delay, 96.6 ps slew, 23.4 fF (ps)": 411.0,
        "A -> Y when B, rise delay, 96.6 ps slew, 23.4 fF (ps)": 311.0,
        "A -> Y when !B, fall delay, 96.6 ps slew, 30 fF (ps)": 561.0 + SHARE,
        "B -> Y when A, rise delay, 96.6 ps slew, 1 fF (ps)": 610.0,
        "B -> Y when !A, fall delay, 96.6 ps slew, 23.4 fF (ps)": 861.0,
        "B -> Y, fall delay, 96.6 ps slew, 1 fF (ps)": 760.0,
        "A -> Y when B, internal energy, rise plus fall, 96.6 ps slew, 23.4 fF (fJ)": 6.11 + 5.61,
        "B -> Y when A, internal energy, rise plus fall, 96.6 ps slew, 1 fF (fJ)": 7.1 + 6.6,
        "leakage, mean of the states (pW)": 200.0,
        "leakage, A = 1, B = 0 (pW)": 220.0,
    })
    # the default arcs of pins with when arcs stay out of the spread, and have no energy row
    assert [figure.name for figure in figures if not figure.one_state] == [
        f"{pin} -> Y, {edge} delay, 96.6 ps slew, {load} fF (ps)"
        for pin in "AB" for load in ("1", "23.4", "30") for edge in ("rise", "fall")]


# The case's sg13g2_mux2_1 writes its function and conditions with * and +, as the kit does: S -> X
# when "(!A0 * A1)" (cell_rise base 0.3) and "(A0 * !A1)" (0.5), the default arc at 0.4, and A0 and A1
# without a when (0.1 and 0.2). cell_fall is base + 0.05.
def test_kit_mux_arcs_by_group():
    library, cell = compare.kit_cell(LIBERTY, MUX)
    module = compare.kit_module(cell, compare.lef_size(LEF, MUX))
    assert module.WHEN_PINS == ("A0", "A1", "S") and module.FUNCTION == {"X": "(!S*A0)+(S*A1)"}
    # a data input has one group of side states, which repeats its default arc
    assert compare.arcs(module) == [("A0", "X", None), ("A1", "X", None), ("S", "X", None),
                                    ("S", "X", {"A0": 0, "A1": 1}), ("S", "X", {"A0": 1, "A1": 0})]
    found = {figure.name: figure.kit(cell, library) * figure.scale for figure in compare.figures(module, POINTS)}
    assert {name: found[name] for name in (
        "A0 -> X, rise delay, 96.6 ps slew, 1 fF (ps)",
        "A1 -> X, internal energy, output fall, 96.6 ps slew, 1 fF (fJ)",
        "S -> X when !A0&A1, rise delay, 96.6 ps slew, 1 fF (ps)",
        "S -> X when A0&!A1, fall delay, 96.6 ps slew, 23.4 fF (ps)",
        "S -> X, fall delay, 96.6 ps slew, 1 fF (ps)",
        "S -> X when A0&!A1, internal energy, rise plus fall, 96.6 ps slew, 1 fF (fJ)",
        "leakage, A0 = 1, A1 = 0, S = 1 (pW)",
    )} == pytest.approx({
        "A0 -> X, rise delay, 96.6 ps slew, 1 fF (ps)": 110.0,
        "A1 -> X, internal energy, output fall, 96.6 ps slew, 1 fF (fJ)": 20.0,
        "S -> X when !A0&A1, rise delay, 96.6 ps slew, 1 fF (ps)": 310.0,
        "S -> X when A0&!A1, fall delay, 96.6 ps slew, 23.4 fF (ps)": 561.0,
        "S -> X, fall delay, 96.6 ps slew, 1 fF (ps)": 460.0,
        "S -> X when A0&!A1, internal energy, rise plus fall, 96.6 ps slew, 1 fF (fJ)": 60.0 + 35.0,
        "leakage, A0 = 1, A1 = 0, S = 1 (pW)": 450.0,
    })
    assert [figure.name for figure in compare.figures(module, POINTS) if not figure.one_state] == [
        f"S -> X, {edge} delay, 96.6 ps slew, {load} fF (ps)"
        for load in ("1", "23.4", "30") for edge in ("rise", "fall")]


def test_kit_mux_condition_of_another_group_fails(tmp_path):
    path = garbled(tmp_path, LIBERTY, 'when : "(A0 * !A1)";', 'when : "(A0 * !A1 * S)";')
    library, cell = compare.kit_cell(path, MUX)
    with pytest.raises(compare.ComparisonError, match=r"'\(A0 \* !A1 \* S\)' names S, which is not in A0 = ., A1 = .$"):
        compare.timing(cell, "S", "X", {"A0": 1, "A1": 0})


# The case's sg13g2_mux4_1 has the S0 arcs of the kit's, whose conditions name the data pair of
# their own side of S1: cell_rise base 0.1 for "(!A2 * A3 * S1)", 0.2 "(!A0 * A1 * !S1)", 0.4
# "(A2 * !A3 * S1)" and 0.5 "(A0 * !A1 * !S1)", and 0.3 for the default arc.
def test_kit_mux4_select_arcs_by_meaning():
    library, cell = compare.kit_cell(LIBERTY, "sg13g2_mux4_1")
    function = text(one(cell, "pin", "X").get("function"))
    inputs = ["A0", "A1", "A2", "A3", "S0", "S1"]
    found = {logic.condition(condition): compare.entry(library, compare.timing(cell, "S0", "X", condition),
                                                       "cell_rise", 0.0966, 0.001)
             for condition, _ in logic.when_groups(function, inputs, "S0")}
    assert found == pytest.approx({"!A0&A1&!S1": 0.21, "A0&!A1&!S1": 0.51, "!A2&A3&S1": 0.11, "A2&!A3&S1": 0.41})
    assert compare.entry(library, compare.timing(cell, "S0", "X"), "cell_rise", 0.0966, 0.001) == pytest.approx(0.31)
    with pytest.raises(compare.ComparisonError, match="0 timing groups S0 -> X match A0 = 1, A1 = 0, expected 1"):
        compare.timing(cell, "S0", "X", {"A0": 1, "A1": 0})


# In the group D0&!D1&!S1 of a 4:1 mux's S0, the states differ in D2 and D3; a state of another
# group is slower than both. The when arc's rise entries at 0.0648 and 0.108 pF are 0.113 and 0.114 ns.
@pytest.mark.parametrize("order", [(0.1131, 0.1137), (0.1137, 0.1131)])
def test_when_arc_off_index_is_the_slowest_state_of_its_group_in_both_orders(order):
    condition = {"D0": 1, "D1": 0, "S1": 0}
    points = {("S0", "Y", compare.side({**condition, "D2": value, "D3": value}), "rise", 0.0966, 0.1):
              Point(delay, 0.2, 0.001 * (value + 1)) for value, delay in enumerate(order)}
    points[("S0", "Y", compare.side({"D0": 0, "D1": 1, "D2": 0, "D3": 0, "S1": 0}), "rise", 0.0966, 0.1)] = \
        Point(0.1139, 0.2, 0.009)
    pins = [Pin(pin, "input", rise_capacitance=0.006, fall_capacitance=0.006)
            for pin in ("D0", "D1", "D2", "D3", "S0", "S1")]
    result = CellResult("mu_mux4_1", 35.4816, "logic", pins=[*pins, Pin("Y", "output", function=MUX4)],
                        arcs=[arc("S0", None, 0.1), arc("S0", "D0&!D1&!S1", 0.1), arc("S0", "!D0&D1&!S1", 0.1),
                              arc("S0", "D2&!D3&S1", 0.1)])
    simulated = compare.Simulated(result, points)
    assert compare.our_value(simulated, "S0", "Y", condition, "rise", 0.0966, 0.1, "delay") == 0.1137
    assert compare.our_value(simulated, "S0", "Y", condition, "rise", 0.0966, 0.1, "energy") == \
        0.001 * (order.index(0.1137) + 1)
    assert compare.our_value(simulated, "S0", "Y", None, "rise", 0.0966, 0.1, "delay") == 0.1139


@pytest.mark.parametrize("when", ["A&!C", "!C&A", "!(!A|C)", "A&!C&1", "(A^0)&!(C)", "A * !C", "(A*!C)+(A*!C)"])
def test_condition_matches_by_meaning(when):
    conditions = [("A&C", "other"), (when, "found"), ("!A&!C", "other")]
    assert compare.matching(conditions, {"A": 1, "C": 0}, "case", "arcs") == "found"


# each holds in one state more or less than A = 1, C = 0, or in another state
@pytest.mark.parametrize("when", ["A", "!C", "A|!C", "A+!C", "A^C", "A&!C&0", "!A&!C", "A&C"])
def test_condition_of_another_meaning_does_not_match(when):
    with pytest.raises(compare.ComparisonError, match="case: 0 arcs match A = 1, C = 0, expected 1"):
        compare.matching([(when, "x")], {"A": 1, "C": 0}, "case", "arcs")


@pytest.mark.parametrize("conditions", [[("B", 1), ("!!B", 2)], [("!!B", 2), ("B", 1)]])
def test_two_conditions_of_one_meaning_fail(conditions):
    with pytest.raises(compare.ComparisonError, match="2 arcs match B = 1"):
        compare.matching(conditions, {"B": 1}, "case", "arcs")


@pytest.mark.parametrize("when, message", [("A&B", "names A, which is not in B = 0"), ("B$", "unknown operator"),
                                           ("B&", "operand expected"), ("", "empty function")])
def test_garbled_condition_fails(when, message):
    with pytest.raises(compare.ComparisonError, match=message):
        compare.matching([(when, "x")], {"B": 1}, "case", "arcs")


@pytest.mark.parametrize("pin, state, rise, power", [
    ("A", None, 0.41, 0.0081), ("A", {"B": 1}, 0.31, 0.0061), ("A", {"B": 0}, 0.51, 0.0041),
    ("B", None, 0.71, 0.0091), ("B", {"A": 1}, 0.61, 0.0071), ("B", {"A": 0}, 0.81, 0.0031)])
def test_kit_arc_by_meaning(xnor, pin, state, rise, power):
    library, cell = xnor
    group = compare.timing(cell, pin, "Y", state)
    assert compare.entry(library, group, "cell_rise", 0.0966, 0.001) == pytest.approx(rise)
    group = compare.arc_group(cell, pin, "Y", "internal_power", state)
    assert compare.entry(library, group, "rise_power", 0.0966, 0.001) == pytest.approx(power)


@pytest.mark.parametrize("old, new, message", [
    ('when : "!(B)";', 'when : "B";', "0 timing groups A -> Y match B = 0"),  # a missing when arc
    ('when : "!A";', 'when : "!A&C";', "names C"),
    ('when : "(A)";', 'when : "(A";', "unbalanced parenthesis"),
    ('when : "A&!B&!Y";', 'when : "A&!B&Y";', "0 leakage states match A = 1, B = 0"),
])
def test_garbled_when_arcs(tmp_path, old, new, message):
    library, cell = compare.kit_cell(garbled(tmp_path, LIBERTY, old, new), XNOR)
    with pytest.raises(compare.ComparisonError, match=message):
        for figure in compare.figures(xnor_module(cell), POINTS):
            figure.kit(cell, library)


def test_two_kit_arcs_of_one_state_fail(tmp_path):
    library, cell = compare.kit_cell(garbled(tmp_path, LIBERTY, 'when : "!A";', 'when : "A";'), XNOR)
    with pytest.raises(compare.ComparisonError, match="2 timing groups B -> Y match A = 1, expected 1"):
        compare.timing(cell, "B", "Y", {"A": 1})


def table(base):
    return Table([[base + 0.01 * i + 0.001 * j for j in range(7)] for i in range(7)])


def arc(pin, when, base, output="Y"):
    # delay tables from base and base + 0.05 ns, energy tables from base / 100 and base / 200 pJ
    return Arc(pin, output, "non_unate" if when is None else "positive_unate", when, table(base), table(0.9),
               table(base + 0.05), table(0.9), table(base / 100), table(base / 200))


def our_xnor(name="mu_xnor2_1", arcs=None):
    """Our cell's results as the characteriser writes them: each default arc is the slowest state."""
    if arcs is None:
        arcs = [arc("A", None, 0.2), arc("A", "!B", 0.1), arc("A", "B", 0.2),
                arc("B", None, 0.4), arc("B", "!A", 0.3), arc("B", "A", 0.4)]
    return CellResult(name, 10.7520, "logic",
                      pins=[Pin("A", "input", rise_capacitance=0.0048, fall_capacitance=0.0049),
                            Pin("B", "input", rise_capacitance=0.0052, fall_capacitance=0.0051),
                            Pin("Y", "output", function="!(A^B)")],
                      arcs=arcs,
                      leakage=[Leakage("!A&!B", 90.0), Leakage("!A&B", 190.0), Leakage("A&!B", 200.0),
                               Leakage("A&B", 240.0)])


def xnor_points(load=0.1, between=0.0135):
    """Off-index points of our_xnor, by default at 0.1 pF, each between its own table's entries at
    0.0648 and 0.108 pF; the energy tells the states apart."""
    found = {}
    for pin, other, base in (("A", "B", 0.1), ("B", "A", 0.3)):
        for value in (0, 1):
            for edge, offset in (("rise", 0.0), ("fall", 0.05)):
                delay = base + 0.1 * value + offset + between
                found[(pin, "Y", ((other, value),), edge, 0.0966, load)] = Point(delay, 0.2, delay / 100)
    return found


def test_our_figures_of_two_inputs(xnor):
    figures = compare.figures(xnor_module(xnor[1]), OFF_INDEX)
    found = {figure.name: figure.simulated(compare.Simulated(our_xnor(), xnor_points())) * figure.scale
             for figure in figures}
    assert {name: found[name] for name in (
        "input capacitance of A (fF)",
        "A -> Y, rise delay, 96.6 ps slew, 23.4 fF (ps)",
        "A -> Y when !B, rise delay, 96.6 ps slew, 23.4 fF (ps)",
        "A -> Y when !B, fall delay, 96.6 ps slew, 100 fF (ps)",
        "A -> Y when B, rise delay, 96.6 ps slew, 100 fF (ps)",
        "A -> Y, rise delay, 96.6 ps slew, 100 fF (ps)",
        "B -> Y when !A, fall delay, 96.6 ps slew, 100 fF (ps)",
        "B -> Y when A, internal energy, rise plus fall, 96.6 ps slew, 1 fF (fJ)",
        "B -> Y when !A, internal energy, rise plus fall, 96.6 ps slew, 100 fF (fJ)",
        "leakage, mean of the states (pW)",
        "leakage, A = 0, B = 1 (pW)",
    )} == pytest.approx({
        "input capacitance of A (fF)": 4.9,
        "A -> Y, rise delay, 96.6 ps slew, 23.4 fF (ps)": 211.0,
        "A -> Y when !B, rise delay, 96.6 ps slew, 23.4 fF (ps)": 111.0,
        "A -> Y when !B, fall delay, 96.6 ps slew, 100 fF (ps)": 163.5,
        "A -> Y when B, rise delay, 96.6 ps slew, 100 fF (ps)": 213.5,
        "A -> Y, rise delay, 96.6 ps slew, 100 fF (ps)": 213.5,  # the slower state, B = 1
        "B -> Y when !A, fall delay, 96.6 ps slew, 100 fF (ps)": 363.5,
        "B -> Y when A, internal energy, rise plus fall, 96.6 ps slew, 1 fF (fJ)": 14.0 + 12.0,
        "B -> Y when !A, internal energy, rise plus fall, 96.6 ps slew, 100 fF (fJ)": 3.135 + 3.635,
        "leakage, mean of the states (pW)": 180.0,
        "leakage, A = 0, B = 1 (pW)": 190.0,
    })


@pytest.mark.parametrize("order", [(0.1132, 0.1137), (0.1137, 0.1132)])
def test_default_arc_off_index_is_the_slowest_state_in_both_orders(order):
    result = our_xnor(arcs=[arc("A", None, 0.1), arc("A", "!B", 0.1), arc("A", "B", 0.1)])
    points = {("A", "Y", (("B", value),), "rise", 0.0966, 0.1): Point(delay, 0.2, 0.001 * (value + 1))
              for value, delay in enumerate(order)}
    simulated = compare.Simulated(result, points)
    assert compare.our_value(simulated, "A", "Y", None, "rise", 0.0966, 0.1, "delay") == 0.1137
    slower = order.index(0.1137)
    assert compare.our_value(simulated, "A", "Y", None, "rise", 0.0966, 0.1, "energy") == 0.001 * (slower + 1)
    assert compare.our_value(simulated, "A", "Y", {"B": 1}, "rise", 0.0966, 0.1, "delay") == order[1]


# A -> Y when B has its rise entries at 0.0648 and 0.108 pF at 0.213 and 0.214 ns
@pytest.mark.parametrize("delay", [0.2129, 0.2141])
def test_when_arc_off_index_outside_its_neighbours_fails(delay):
    points = xnor_points()
    points[("A", "Y", (("B", 1),), "rise", 0.0966, 0.1)] = Point(delay, 0.2, 0.002)
    with pytest.raises(compare.ComparisonError, match="A -> Y when B rise delay .* is not between the table's"):
        compare.our_value(compare.Simulated(our_xnor(), points), "A", "Y", {"B": 1}, "rise", 0.0966, 0.1, "delay")


def test_when_arc_off_index_point_not_simulated_fails():
    points = xnor_points()
    del points[("A", "Y", (("B", 1),), "fall", 0.0966, 0.1)]
    simulated = compare.Simulated(our_xnor(), points)
    assert compare.our_value(simulated, "A", "Y", {"B": 0}, "fall", 0.0966, 0.1, "delay") == pytest.approx(0.1635)
    with pytest.raises(compare.ComparisonError, match="not simulated for A -> Y when B$"):
        compare.our_value(simulated, "A", "Y", {"B": 1}, "fall", 0.0966, 0.1, "delay")


@pytest.mark.parametrize("arcs, message", [
    ([arc("A", None, 0.2), arc("A", "B", 0.2)], "0 arcs A -> Y match B = 0"),  # a missing when arc
    ([arc("A", None, 0.2), arc("A", "!B", 0.1), arc("A", "!(B)", 0.1)], "2 arcs A -> Y match B = 0"),
    ([arc("A", "!B", 0.1), arc("A", "B", 0.2)], "0 default arcs A -> Y"),
])
def test_our_arcs_by_meaning_fail(arcs, message):
    simulated = compare.Simulated(our_xnor(arcs=arcs), xnor_points())
    with pytest.raises(compare.ComparisonError, match=message):
        for state in (None, {"B": 0}, {"B": 1}):
            compare.our_value(simulated, "A", "Y", state, "rise", 0.0966, 0.0234, "delay")


def test_our_when_arc_written_otherwise_matches():
    arcs = [arc("A", None, 0.2), arc("A", "!(B)", 0.1), arc("A", "B&1", 0.2)]
    simulated = compare.Simulated(our_xnor(arcs=arcs), xnor_points())
    assert compare.our_value(simulated, "A", "Y", {"B": 0}, "rise", 0.0966, 0.0234, "delay") == pytest.approx(0.111)


# PIN NAMES
@pytest.fixture(scope="module")
def mux4():
    return compare.kit_cell(LIBERTY, MUX4_KIT)


def mux4_module(cell):
    return compare.kit_module(cell, compare.lef_size(LEF, MUX4_KIT))


def test_kit_names_of_the_mux4(mux4):
    differing = {pin: kit for pin, kit in MUX4_PINS.items() if pin != kit}
    assert compare.kit_names(module("mu_mux4_1"), mux4_module(mux4[1]), differing) == MUX4_PINS


# S0 for S1 with D1 for D2 reads the same cell, so the functions hold it too
def test_kit_names_by_function_not_by_order(mux4):
    differing = {"D1": "A2", "D2": "A1", "S0": "S1", "S1": "S0", "D0": "A0", "D3": "A3", "Z": "X"}
    assert compare.kit_names(module("mu_mux4_1"), mux4_module(mux4[1]), differing) == differing


@pytest.mark.parametrize("differing, message", [
    ({"D0": "A0", "D1": "A2", "D2": "A1", "D3": "A3", "Z": "X"},
     "mu_mux4_1 Z and sg13g2_mux4_1 X differ at D0 = 0, D1 = 0, D2 = 1, D3 = 0, S0 = 0, S1 = 1"),
    ({"D0": "A0", "D1": "A1", "D2": "A2", "D3": "A3"},
     "pins A0, A1, A2, A3, S0, S1, Z, expected A0, A1, A2, A3, S0, S1, X"),
    ({"D0": "A0", "D1": "A1", "D2": "A2", "D3": "A3", "Z": "X", "Q": "X"}, "mu_mux4_1: no pin Q"),
    ({"D0": "A0", "D1": "A1", "D2": "A2", "D3": "X", "Z": "A3"}, "D3 is an input, sg13g2_mux4_1 X an output"),
])
def test_kit_names_that_do_not_fit_fail(mux4, differing, message):
    with pytest.raises(compare.ComparisonError, match=message):
        compare.kit_names(module("mu_mux4_1"), mux4_module(mux4[1]), differing)


def test_kit_names_with_a_garbled_function_fail(mux4):
    kit = mux4_module(mux4[1])
    kit.FUNCTION = {"X": "(A0*(!S0*!S1))+(A1*(S0*!S1)"}
    with pytest.raises(compare.ComparisonError, match="unbalanced parenthesis"):
        compare.kit_names(module("mu_mux4_1"), kit, {"D0": "A0", "D1": "A1", "D2": "A2", "D3": "A3", "Z": "X"})


def test_renamed_whole_names_only():
    assert compare.renamed("A0&A01|!(A0*S0)", {"A0": "D0", "S0": "S1"}) == "D0&A01|!(D0*S1)"


def test_kit_cell_as_ours(mux4):
    described = compare.as_ours(mux4_module(mux4[1]), MUX4_PINS)
    assert described.PINS == {"Z": "OUTPUT", "D0": "INPUT", "D1": "INPUT", "D2": "INPUT", "D3": "INPUT",
                              "S0": "INPUT", "S1": "INPUT", "VDD": "INOUT", "VSS": "INOUT"}
    assert described.FUNCTION == {"Z": "(D0*(!S0*!S1))+(D1*(S0*!S1))+(D2*(!S0*S1))+(D3*(S0*S1))"}
    assert described.WHEN_PINS == ("D0", "D1", "D2", "D3", "S0", "S1")


# The case's sg13g2_mux4_1 has cell_rise bases 1.1 to 1.4 for A0 to A3, 0.1 "(!A2 * A3 * S1)", 0.2
# "(!A0 * A1 * !S1)", 0.3 default, 0.4 "(A2 * !A3 * S1)" and 0.5 "(A0 * !A1 * !S1)" for S0, and 0.6 to 1.0
# in the same way for S1; cell_fall is base + 0.05, and the pins' capacitances 3.1 to 3.6 fF.
def test_read_cell_figures_by_our_names(mux4):
    library, cell = mux4
    figures = compare.pair_figures(module("mu_mux4_1"), mux4_module(cell), POINTS)
    found = {figure.name: figure.kit(cell, library) * figure.scale for figure in figures}
    assert len(found) == len(figures) == 1 + 6 + (4 + 2 * 5) * 3 * 2 + 1  # no energy, mean leakage only
    assert {name: found[name] for name in (
        "area (um2)",
        "input capacitance of D1 (kit A1) (fF)",
        "input capacitance of S1 (fF)",
        "D2 -> Z (kit A2 -> X), rise delay, 96.6 ps slew, 23.4 fF (ps)",
        "D3 -> Z (kit A3 -> X), fall delay, 96.6 ps slew, 30 fF (ps)",
        "S0 -> Z (kit S0 -> X), rise delay, 96.6 ps slew, 1 fF (ps)",
        "S0 -> Z when D2&!D3&S1 (kit S0 -> X when A2&!A3&S1), fall delay, 96.6 ps slew, 1 fF (ps)",
        "S1 -> Z when !D0&D2&!S0 (kit S1 -> X when !A0&A2&!S0), rise delay, 96.6 ps slew, 23.4 fF (ps)",
        "leakage, mean of the states (pW)",
    )} == pytest.approx({
        "area (um2)": 38.1024,
        "input capacitance of D1 (kit A1) (fF)": 3.2,
        "input capacitance of S1 (fF)": 3.6,
        "D2 -> Z (kit A2 -> X), rise delay, 96.6 ps slew, 23.4 fF (ps)": 1311.0,
        "D3 -> Z (kit A3 -> X), fall delay, 96.6 ps slew, 30 fF (ps)": 1461.0 + SHARE,
        "S0 -> Z (kit S0 -> X), rise delay, 96.6 ps slew, 1 fF (ps)": 310.0,
        "S0 -> Z when D2&!D3&S1 (kit S0 -> X when A2&!A3&S1), fall delay, 96.6 ps slew, 1 fF (ps)": 460.0,
        "S1 -> Z when !D0&D2&!S0 (kit S1 -> X when !A0&A2&!S0), rise delay, 96.6 ps slew, 23.4 fF (ps)": 711.0,
        "leakage, mean of the states (pW)": 465.0,
    })
    assert [figure.name for figure in figures if not figure.one_state] == [
        f"{pin} -> Z (kit {pin} -> X), {edge} delay, 96.6 ps slew, {load} fF (ps)"
        for pin in ("S0", "S1") for load in ("1", "23.4", "30") for edge in ("rise", "fall")]


def test_read_cell_without_an_arc_of_the_kit_fails(tmp_path):
    path = garbled(tmp_path, LIBERTY, 'when : "(A0 * !A2 * !S0)";', 'when : "(A0 * !A2 * S0)";')
    library, cell = compare.kit_cell(path, MUX4_KIT)
    figures = compare.pair_figures(module("mu_mux4_1"), mux4_module(cell), POINTS)
    with pytest.raises(compare.ComparisonError, match="0 timing groups S1 -> X match A0 = 1, A2 = 0, S0 = 0"):
        for figure in figures:
            figure.kit(cell, library)


def test_leakage_by_state_under_the_kit_names(xnor):
    library, cell = xnor
    figure = compare.leakage_figure({"Z": "!(P^Q)"}, {"P": 1, "Q": 0}, {"P": "A", "Q": "B", "Z": "Y"})
    assert figure.name == "leakage, P = 1, Q = 0 (kit A = 1, B = 0) (pW)"
    assert figure.kit(cell, library) == pytest.approx(220.0)
    ours = CellResult("mu_xnor2_1", 1.0, "logic", leakage=[Leakage("P&!Q&!Z", 210.0), Leakage("!P&!Q&Z", 90.0)])
    kit = CellResult(XNOR, 1.0, "logic", leakage=[Leakage("A&!B&!Y", 230.0), Leakage("!A&!B&Y", 95.0)])
    assert figure.simulated(compare.Simulated(ours, {})) == 210.0
    assert figure.simulated_kit(compare.Simulated(kit, {})) == 230.0


# OFF-INDEX POINTS
def recorded(monkeypatch):
    calls = []

    def point(module, corner, build, pin, state, edge, slew, load):
        calls.append((pin, state, edge, slew, load))
        return Point(len(calls), 0.2, 0.001)

    monkeypatch.setattr(compare, "point", point)
    return calls


def test_off_index_points_per_state(monkeypatch, xnor):
    calls = recorded(monkeypatch)
    found = compare.simulate_points(xnor_module(xnor[1]), "corner", "build", OFF_INDEX)
    expected = [(pin, state, edge, 0.0966, 0.1) for pin, other in (("A", "B"), ("B", "A"))
                for state in ({other: 0}, {other: 1}) for edge in ("rise", "fall")]
    assert calls == expected
    assert list(found) == [(pin, "Y", tuple(state.items()), edge, slew, load)
                           for pin, state, edge, slew, load in expected]


def test_off_index_points_of_one_input(monkeypatch, kit):
    calls = recorded(monkeypatch)
    found = compare.simulate_points(compare.kit_module(kit[1], (1.44, 3.78)), "corner", "build", OFF_INDEX)
    assert calls == [("A", {}, "rise", 0.0966, 0.1), ("A", {}, "fall", 0.0966, 0.1)]
    assert list(found) == [("A", "Y", (), "rise", 0.0966, 0.1), ("A", "Y", (), "fall", 0.0966, 0.1)]


# a load within a part in 1e9 of an index value is that value; one a part in 1e8 away is off the index
@pytest.mark.parametrize("load, count", [(0.0234 * (1 + 5e-10), 0), (0.0234 * (1 + 1e-8), 8)])
def test_off_index_points_just_off_the_index(monkeypatch, xnor, load, count):
    calls = recorded(monkeypatch)
    compare.simulate_points(xnor_module(xnor[1]), "corner", "build", ((0.0966, load),))
    assert len(calls) == count


# Two loads off the index: every point of one arc, state and edge shares a deck folder, so the
# pool runs them in the order of the loads.
def test_off_index_points_on_a_pool(monkeypatch, xnor):
    calls, lock = [], threading.Lock()

    def point(module, corner, build, pin, state, edge, slew, load):
        with lock:
            calls.append((pin, tuple(state.items()), edge, load))
        time.sleep(0.002)
        return Point(load, 0.2, 0.001)

    monkeypatch.setattr(compare, "point", point)
    found = compare.simulate_points(xnor_module(xnor[1]), "corner", "build", ((0.0966, 0.2), (0.0966, 0.1)), jobs=3)
    assert list(found) == [(pin, "Y", ((other, value),), edge, 0.0966, load) for load in (0.2, 0.1)
                           for pin, other in (("A", "B"), ("B", "A")) for value in (0, 1) for edge in ("rise", "fall")]
    assert all(found_point.delay == key[5] for key, found_point in found.items())
    for folder in {call[:3] for call in calls}:
        assert [call[3] for call in calls if call[:3] == folder] == [0.2, 0.1]


def test_off_index_point_failing_on_a_pool_fails(monkeypatch, xnor):
    def point(module, corner, build, pin, state, edge, slew, load):
        if (pin, edge) == ("B", "fall"):
            raise CharacterisationError(f"deck of {pin} {edge}: no crossing")
        return Point(0.1, 0.2, 0.001)

    monkeypatch.setattr(compare, "point", point)
    with pytest.raises(CharacterisationError, match="deck of B fall: no crossing"):
        compare.simulate_points(xnor_module(xnor[1]), "corner", "build", OFF_INDEX, jobs=4)


def test_off_index_points_fail(monkeypatch, xnor):
    recorded(monkeypatch)
    module = xnor_module(xnor[1])
    with pytest.raises(compare.ComparisonError, match="input slew 0.0967 ns is not an index value"):
        compare.simulate_points(module, "corner", "build", ((0.0967, 0.1),))
    module.PINS = {**module.PINS, "Z": "OUTPUT"}
    with pytest.raises(compare.ComparisonError, match="for one output"):
        compare.simulate_points(module, "corner", "build", OFF_INDEX)


# RUN
def test_compare_corner_by_pair(monkeypatch, kit, xnor):
    """Both pairs at one corner, our cells and the kit's characterised in one run, each pair's
    figures from the kit cell's description."""
    results = [our_inverter(), our_xnor(), our_xnor(XNOR), CellResult(INVERTER, 5.4432, "logic",
                                                                      pins=our_inverter().pins,
                                                                      arcs=our_inverter().arcs,
                                                                      leakage=our_inverter().leakage)]
    characterised = []

    def characterise(corner_name, build, jobs, modules):
        characterised.append(([module.NAME for module in modules], jobs))
        return SimpleNamespace(cells=results)

    monkeypatch.setattr(compare, "characterise", characterise)
    monkeypatch.setattr(compare, "corners", lambda: {"typ": None})
    monkeypatch.setattr(compare, "kit_liberty", lambda corner_name: LIBERTY)
    monkeypatch.setattr(compare, "kit_lef", lambda: LEF)
    # the points at 30 fF lie between our tables' entries at 23.4 and 39 fF
    inverter = {("A", "Y", (), edge, 0.0966, 0.03): Point(delay, 0.2, 0.001)
                for edge, delay in (("rise", 0.1115), ("fall", 0.2115))}
    points = {"mu_inv_1": inverter, INVERTER: inverter, "mu_xnor2_1": xnor_points(0.03, 0.0115),
              XNOR: xnor_points(0.03, 0.0115)}
    monkeypatch.setattr(compare, "simulate_points", lambda module, corner, build, at, jobs: points[module.NAME])
    pairs = [(SimpleNamespace(NAME="mu_inv_1"), INVERTER), (SimpleNamespace(NAME="mu_xnor2_1"), XNOR)]
    found = compare.compare_corner("typ", pairs, jobs=2, points=POINTS)
    assert characterised == [(["mu_inv_1", "mu_xnor2_1", INVERTER, XNOR], 2)]
    assert list(found) == [("mu_inv_1", INVERTER), ("mu_xnor2_1", XNOR)]
    assert [row[0].name for row in found[("mu_inv_1", INVERTER)]] == [
        figure.name for figure in compare.figures(compare.kit_module(kit[1], (1.44, 3.78)), POINTS)]
    assert [row[0].name for row in found[("mu_xnor2_1", XNOR)]] == [
        figure.name for figure in compare.figures(xnor_module(xnor[1]), POINTS)]
    rows = {row[0].name: row[1:] for row in found[("mu_xnor2_1", XNOR)]}
    assert rows["area (um2)"] == pytest.approx((10.752, 10.752, 14.5152, 1))
    assert rows["A -> Y when B, rise delay, 96.6 ps slew, 23.4 fF (ps)"] == pytest.approx((211.0, 211.0, 311.0, 1))
    assert rows["A -> Y when B, rise delay, 96.6 ps slew, 30 fF (ps)"] == pytest.approx(
        (211.5, 211.5, 311.0 + SHARE, 1))
    results.pop()
    with pytest.raises(compare.ComparisonError, match="characterised .*, expected mu_inv_1, mu_xnor2_1"):
        compare.compare_corner("typ", pairs, points=POINTS)

# bases of the case's sg13g2_mux4_1 by the kit's names, and our cell's from 0.1 ns less
MUX4_BASES = {"A0": 1.1, "A1": 1.2, "A2": 1.3, "A3": 1.4, "S0": 0.3, "S1": 0.8,
              "!A2&A3&S1": 0.1, "!A0&A1&!S1": 0.2, "A2&!A3&S1": 0.4, "A0&!A1&!S1": 0.5,
              "!A1&A3&S0": 0.6, "!A0&A2&!S0": 0.7, "A1&!A3&S0": 0.9, "A0&!A2&!S0": 1.0}


def mux4_result(name, names, less=0.0, capacitance=0.0031):
    """A characterised 4:1 mux whose pins are named by names {our pin: its own}."""
    inputs = ["D0", "D1", "D2", "D3", "S0", "S1"]
    output = names["Z"]
    arcs = []
    for pin in inputs:
        arcs.append(arc(names[pin], None, MUX4_BASES[MUX4_PINS[pin]] - less, output))
        for condition, _ in logic.when_groups(MUX4, inputs, pin):
            kit = compare.renamed(logic.condition(condition), MUX4_PINS)
            arcs.append(arc(names[pin], compare.renamed(logic.condition(condition), names),
                            MUX4_BASES[kit] - less, output))
    pins = [Pin(names[pin], "input", rise_capacitance=capacitance + 0.0001 * index, fall_capacitance=capacitance)
            for index, pin in enumerate(inputs)]
    pins.append(Pin(output, "output", function=compare.renamed(MUX4, names)))
    leakage = [Leakage(compare.renamed("!D0&!D1&!D2&!D3&!S0&!S1", names), 400.0)]
    return CellResult(name, 37.0944, "logic", pins=pins, arcs=arcs, leakage=leakage)


def test_compare_corner_of_a_read_cell(monkeypatch):
    """Our cell read by our pin names and the kit cell by its own, both simulated and in its Liberty."""
    ours = mux4_result("mu_mux4_1", {pin: pin for pin in MUX4_PINS}, less=0.1, capacitance=0.0025)
    kit = mux4_result(MUX4_KIT, MUX4_PINS)
    monkeypatch.setattr(compare, "characterise", lambda corner_name, build, jobs, modules: SimpleNamespace(
        cells=[ours, kit]))
    monkeypatch.setattr(compare, "simulate_points", lambda module, corner, build, at, jobs: {})
    monkeypatch.setattr(compare, "corners", lambda: {"typ": None})
    monkeypatch.setattr(compare, "kit_liberty", lambda corner_name: LIBERTY)
    monkeypatch.setattr(compare, "kit_lef", lambda: LEF)
    points = ((0.0966, 0.001), (0.0966, 0.0234))
    found = compare.compare_corner("typ", [(module("mu_mux4_1"), MUX4_KIT)], points=points)
    rows = {row[0].name: row[1:] for row in found[("mu_mux4_1", MUX4_KIT)]}
    assert len(rows) == 1 + 6 + 14 * 2 * 2 + 1
    assert rows["area (um2)"] == pytest.approx((37.0944, 37.0944, 38.1024, 1.0))
    assert rows["input capacitance of D1 (kit A1) (fF)"] == pytest.approx((2.6, 3.2, 3.2, 2.6 / 3.2))
    assert rows["D2 -> Z (kit A2 -> X), fall delay, 96.6 ps slew, 23.4 fF (ps)"] == pytest.approx(
        (1261.0, 1361.0, 1361.0, 1261.0 / 1361.0))
    assert rows["S1 -> Z when D1&!D3&S0 (kit S1 -> X when A1&!A3&S0), rise delay, 96.6 ps slew, 1 fF (ps)"] == \
        pytest.approx((810.0, 910.0, 910.0, 810.0 / 910.0))
    assert rows["leakage, mean of the states (pW)"] == pytest.approx((400.0, 400.0, 465.0, 1.0))
    monkeypatch.setitem(compare.KIT_PINS, ("mu_mux4_1", MUX4_KIT), {"D0": "A0", "D1": "A1", "D2": "A2", "D3": "A3"})
    with pytest.raises(compare.ComparisonError, match="expected A0, A1, A2, A3, S0, S1, X"):
        compare.compare_corner("typ", [(module("mu_mux4_1"), MUX4_KIT)], points=points)


def extracted(tmp_path, monkeypatch, names, stale=()):
    monkeypatch.setattr(compare, "ROOT", tmp_path)
    folder = tmp_path / "build" / "extracted"
    folder.mkdir(parents=True)
    for name in names:
        (folder / f"{name}.spice").write_text(f".subckt {name}\n.ends\n")
    (tmp_path / "build" / "draw.stamp").touch()
    os.utime(tmp_path / "build" / "draw.stamp", (1.5e9, 1.5e9))
    for name in names:
        moment = 1e9 if name in stale else 2e9
        os.utime(folder / f"{name}.spice", (moment, moment))


@pytest.mark.parametrize("names, stale, message", [
    (["mu_inv_1"], (), "build/extracted/mu_xnor2_1.spice: no extracted netlist"),
    (["mu_xnor2_1"], (), "build/extracted/mu_inv_1.spice: no extracted netlist"),
    (["mu_inv_1", "mu_xnor2_1"], ("mu_xnor2_1",), "mu_xnor2_1.spice is older than the drawing"),
])
def test_extract_needs_each_of_our_netlists(tmp_path, monkeypatch, names, stale, message):
    extracted(tmp_path, monkeypatch, names, stale)
    monkeypatch.setattr(compare.shutil, "which", lambda name: "/bin/" + name)
    with pytest.raises(compare.ComparisonError, match=message):
        compare.extract(tmp_path / "compare")


# READ BENCHES
FIGURE_ROWS = {"spread_pct": "mux4_read_spread", "select_spread_pct": "mux4_select_spread",
               "kit_spread_pct": "kit_mux4_read_spread", "driven_spread_pct": "mux4_driven_read_spread"}


def bench_project(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(BENCH_ROOT, root)
    return root


def test_bench_rows_of_the_project():
    assert compare.bench_rows(ROOT, "mux4_reads") == FIGURE_ROWS


def test_bench_rows_through_the_included_file():
    assert compare.bench_rows(BENCH_ROOT, "mux4_reads") == FIGURE_ROWS


@pytest.mark.parametrize("path, old, new, message", [
    ("muxlet.limits.toml", 'figure = "mux4_reads.d2_shift_pct"', 'figure = "mux4_reads.spread_pct"',
     "2 rows of the specification judge mux4_reads.spread_pct, expected 1"),
    ("muxlet.toml", 'figure = "mux4_reads.select_spread_pct"', 'figure = "mux4_reads.select_pct"',
     "0 rows of the specification judge mux4_reads.select_spread_pct, expected 1"),
    ("muxlet.toml", 'include = "signoff/muxlet.limits.toml"', 'include = ["signoff/limits.toml"]',
     "can't read limits.toml"),
    ("muxlet.limits.toml", "[[spec]]", "[[spec]", "can't read muxlet.limits.toml"),
])
def test_bench_rows_fail(tmp_path, path, old, new, message):
    root = bench_project(tmp_path)
    file = root / "signoff" / path
    text = file.read_text()
    assert old in text
    file.write_text(text.replace(old, new, 1))
    with pytest.raises(compare.ComparisonError, match=message):
        compare.bench_rows(root, "mux4_reads")


def test_bench_values():
    found = compare.bench_values(VALUES.read_text(), FIGURE_ROWS, CORNERS)
    assert found == {
        "typ_1p20V_25C": {"spread_pct": 1.0902379025837547, "kit_spread_pct": 5.595468085222384,
                          "select_spread_pct": 2.5774943938665205, "driven_spread_pct": 1.0132263131008958},
        "slow_1p08V_125C": {"spread_pct": 1.1287638951159906, "kit_spread_pct": 6.489638147613196,
                            "select_spread_pct": 2.939253547588575, "driven_spread_pct": 1.0230389214903317},
    }


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row,where,value,unit", "values.csv begins with"),
    ("mux4_read_spread,typ_1p20V_25C,1.0902379025837547,%,layout", "", "garbled line of values.csv: \\[\\]"),
    ("mux4_select_spread,slow_1p08V_125C,2.939253547588575,%,layout",
     "mux4_select_spread,slow_1p08V_125C,2.939253547588575,%", "garbled line"),
    ("kit_mux4_read_spread,slow_1p08V_125C,6.489638147613196,%,layout",
     "kit_mux4_read_spread,slow_1p08V_125C,6.489638147613196,%,schematic", "simulated on the schematic"),
    ("mux4_read_spread,slow_1p08V_125C,1.1287638951159906,%,layout", "mux4_read_spread,slow_1p08V_125C,0.0113,,layout",
     "is in , not %"),
    ("mux4_select_spread,typ_1p20V_25C,2.5774943938665205", "mux4_select_spread,typ_1p20V_25C,2.57x", "is '2.57x'"),
    ("mux4_select_spread,typ_1p20V_25C,2.5774943938665205", "mux4_select_spread,typ_1p20V_25C,nan", "is nan"),
    ("mux4_read_spread,slow_1p08V_125C,1.1287638951159906,%,layout",
     "mux4_read_spread,typ_1p20V_25C,1.1287638951159906,%,layout", "mux4_read_spread has two values at typ"),
    ("kit_mux4_read_spread,typ_1p20V_25C,5.595468085222384,%,layout",
     "kit_mux4_read_spread,fast_1p32V_m40C,5.595468085222384,%,layout",
     "values.csv has no kit_mux4_read_spread at typ_1p20V_25C$"),
    ("mux4_driven_read_spread,slow_1p08V_125C,1.0230389214903317,%,layout\n", "",
     "values.csv has no mux4_driven_read_spread at slow_1p08V_125C$"),
])
def test_garbled_bench_values_fail(old, new, message):
    text = VALUES.read_text()
    assert old in text
    with pytest.raises(compare.ComparisonError, match=message):
        compare.bench_values(text.replace(old, new, 1), FIGURE_ROWS, CORNERS)


def test_bench_values_of_nothing_fail():
    with pytest.raises(compare.ComparisonError, match="values.csv begins with nothing"):
        compare.bench_values("", FIGURE_ROWS, CORNERS)


def fake_sim(monkeypatch, tmp_path, returncode, stdout, write=True):
    """signoff sim in a copy of the bench project, leaving the fixture's values.csv."""
    root = bench_project(tmp_path)
    commands = []

    def run(command, cwd, capture_output, text):
        commands.append(command)
        if write:
            out = Path(cwd) / command[command.index("--out") + 1] / "spec"
            out.mkdir(parents=True)
            (out / "values.csv").write_text(VALUES.read_text())
        return SimpleNamespace(returncode=returncode, stdout=stdout, stderr="")

    monkeypatch.setattr(compare, "ROOT", root)
    monkeypatch.setattr(compare.shutil, "which", lambda name: "/bin/" + name)
    monkeypatch.setattr(compare.subprocess, "run", run)
    monkeypatch.setattr(compare, "run_name", lambda: ("abc1234", "2026-12-21 at 10:00 UTC"))
    return root, commands


MISSED = "row mux4_read_spread, missed: 5.1 % (at most 5) at slow_1p08V_125C; 2 values from 5 to 5.1\n"


@pytest.mark.parametrize("returncode, stdout", [(0, ""), (1, MISSED)])
def test_run_bench(monkeypatch, tmp_path, returncode, stdout):
    root, commands = fake_sim(monkeypatch, tmp_path, returncode, stdout)
    out = Path("build") / "compare" / "mux4_reads"
    (root / out / "old").mkdir(parents=True)
    found = compare.run_bench("mux4_reads", list(CORNERS), out)
    command = "signoff sim signoff/muxlet.toml mux4_reads --corner typ_1p20V_25C,slow_1p08V_125C --out " + str(out)
    assert commands == [command.split()] and found.command == command
    assert (found.commit, found.date, found.rows) == ("abc1234", "2026-12-21 at 10:00 UTC", FIGURE_ROWS)
    assert found.figures["slow_1p08V_125C"]["kit_spread_pct"] == 6.489638147613196
    assert not (root / out / "old").exists()


@pytest.mark.parametrize("returncode, stdout, write, message", [
    (2, "", True, "exited 2"),
    (1, "row mux4_read_spread, met: 4.4 % (at most 5)\n", True, "exited 1"),
    (0, "", False, "left no build/compare/mux4_reads/spec/values.csv"),
])
def test_run_bench_fails(monkeypatch, tmp_path, returncode, stdout, write, message):
    root, _ = fake_sim(monkeypatch, tmp_path, returncode, stdout, write)
    out = Path("build") / "compare" / "mux4_reads"
    (root / out / "spec").mkdir(parents=True)
    (root / out / "spec" / "values.csv").write_text(VALUES.read_text())  # of an earlier run
    with pytest.raises(compare.ComparisonError, match=message):
        compare.run_bench("mux4_reads", list(CORNERS), out)


def test_run_bench_needs_signoff(monkeypatch):
    monkeypatch.setattr(compare.shutil, "which", lambda name: None)
    with pytest.raises(compare.ComparisonError, match="signoff is not on PATH"):
        compare.run_bench("mux4_reads", list(CORNERS), Path("build") / "compare" / "mux4_reads")


# DOCUMENT
def delay_row(name, kit, liberty, ratio, one_state=True):
    return (compare.Figure(name, None, None, 1000, 1, one_state), kit * ratio, kit, liberty, ratio)


def pair_rows(load_ratio, default=None):
    rows = [delay_row(f"A -> Y when B, rise delay, 96.6 ps slew, {load} fF (ps)", 100.0, 105.0, load_ratio)
            for load in ("1", "23.4", "100")]
    if default is not None:
        rows.append(delay_row("A -> Y, rise delay, 96.6 ps slew, 1 fF (ps)", 100.0, default, 1.0, False))
    return rows


@pytest.mark.parametrize("order", [(-30.0, -10.0), (-10.0, -30.0)])
def test_liberty_spread_apart_for_default_arcs_in_both_orders(order):
    tables = {"typ": pair_rows(1.0, 100 + order[0]), "slow": pair_rows(1.0, 100 + order[1])}
    assert compare.liberty_spread(tables) == pytest.approx((5.0, 5.0))
    assert compare.liberty_spread(tables, one_state=False) == pytest.approx((-30.0, -10.0))
    with pytest.raises(compare.ComparisonError, match="no delay"):
        compare.liberty_spread({"typ": pair_rows(1.0)}, one_state=False)


def test_document_has_a_section_per_pair_in_order():
    pairs = (("mu_inv_1", INVERTER), ("mu_xnor2_1", XNOR))
    tables = {corner: {pairs[0]: pair_rows(0.9), pairs[1]: pair_rows(1.1, 80.0)} for corner in ("typ", "slow")}
    lines = compare.document(tables, "abc1234", "2026-12-21 at 10:00 UTC", pairs).splitlines()
    headings = [line for line in lines if line.startswith("#")]
    assert headings == ["# Our cells against the kit's",
                        "## mu_inv_1 against sg13g2_inv_1", "### typ", "### slow",
                        "## mu_xnor2_1 against sg13g2_xnor2_1", "### typ", "### slow"]
    assert "The figures were made at commit abc1234 on 2026-12-21 at 10:00 UTC" in "\n".join(lines)
    inverter, xnor = (lines[lines.index(f"## {ours} against {kit}") + 2] for ours, kit in pairs)
    assert "by +5.0 to +5.0 %. " in inverter and "at 1 fF 0.90 to 0.90" in inverter
    assert "by +5.0 to +5.0 % on the arcs of one state, and by -20.0 to -20.0 % on the default arcs" in xnor
    assert "at 1 fF 1.00 to 1.10; at 23.4 fF 1.10 to 1.10" in xnor
    with pytest.raises(KeyError):
        compare.document({"typ": {pairs[0]: pair_rows(0.9)}}, "abc1234", "today", pairs)


# LATCHES
# The case's sg13g2_dlhq_1 has the kit's 4x4 constraint index. 96.6 ps lies t = 0.078 / 0.49776
# = 0.1567 of the way from 18.6 to 516.36 ps, so on both axes the value is (1 - t)^2 v00
# + t (1 - t) (v01 + v10) + t^2 v11: setup rise 0.7112 * 0.1 + 0.1321 * 0.5 + 0.02456 * 0.6
# = 0.15192 ns, hold rise 0.7112 * -0.09 + 0.1321 * -0.26 + 0.02456 * -0.17 = -0.10254 ns.
SLEW = 0.0966
LATCH_POINT = (SLEW, 0.0234)


@pytest.fixture(scope="module")
def latch():
    return compare.kit_cell(LIBERTY, LATCH)


def setup_group(cell):
    return compare.constraint_group(cell, "D", "GATE", "setup_falling")


def test_interpolated_by_hand(latch):
    library, cell = latch
    assert compare.interpolated(library, setup_group(cell), "rise_constraint", SLEW, SLEW) == \
        pytest.approx(0.15192, abs=1e-5)


@pytest.mark.parametrize("constrained, related, value", [(0.51636, 1.263, 0.7), (0.0186, 0.0186, 0.1),
                                                          (2.5074, 2.5074, 1.2), (1.263, 0.0186, 0.5)])
def test_interpolated_at_an_index_point(latch, constrained, related, value):
    library, cell = latch
    assert compare.interpolated(library, setup_group(cell), "rise_constraint", constrained, related) == \
        pytest.approx(value, abs=1e-12)


@pytest.mark.parametrize("constrained, related, message", [
    (0.0185, SLEW, "constrained pin slew 0.0185 ns is outside the index"),
    (2.5075, SLEW, "constrained pin slew 2.5075 ns is outside the index"),
    (SLEW, 0.0185, "related pin slew 0.0185 ns is outside the index"),
    (SLEW, 2.5075, "related pin slew 2.5075 ns is outside the index"),
])
def test_interpolated_outside_the_table_fails(latch, constrained, related, message):
    library, cell = latch
    with pytest.raises(compare.ComparisonError, match=message):
        compare.interpolated(library, setup_group(cell), "rise_constraint", constrained, related)


def test_kit_latch_figures(latch):
    library, cell = latch
    kit = compare.kit_module(cell, compare.lef_size(LEF, LATCH))
    assert kit.LATCH == {"data_in": "D", "enable": "GATE"} and kit.WHEN_PINS == ()
    assert kit.AREA == pytest.approx(30.8448)
    found = {figure.name: figure.kit(cell, library) * figure.scale
             for figure in compare.latch_figures(module("mu_dlhq_1"))}
    assert found == pytest.approx({
        "area (um2)": 30.8448,
        "input capacitance of D (fF)": 2.3,
        "input capacitance of G (fF)": 2.5,  # the kit's GATE
        "D -> Q, rise delay, 96.6 ps slew, 23.4 fF (ps)": 161.0,
        "D -> Q, fall delay, 96.6 ps slew, 23.4 fF (ps)": 191.0,
        "G -> Q, rise delay, 96.6 ps slew, 23.4 fF (ps)": 261.0,
        "G -> Q, fall delay, 96.6 ps slew, 23.4 fF (ps)": 291.0,
        "setup, D rise against G fall, 96.6 ps D slew, 96.6 ps G slew (ps)": 151.92,
        "setup, D fall against G fall, 96.6 ps D slew, 96.6 ps G slew (ps)": 39.75,
        "hold, D rise against G fall, 96.6 ps D slew, 96.6 ps G slew (ps)": -102.54,
        "hold, D fall against G fall, 96.6 ps D slew, 96.6 ps G slew (ps)": -29.75,
        "leakage, mean of the states (pW)": 370.0,
    }, abs=0.01)


def test_missing_latch_cell():
    with pytest.raises(compare.FAILURES, match="0 cells sg13g2_dlhq_2"):
        compare.kit_cell(LIBERTY, "sg13g2_dlhq_2")


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : setup_falling;", "timing_type : setup_rising;", "0 setup_falling groups D against GATE"),
    ("timing_type : hold_falling;", "timing_type : setup_falling;", "2 setup_falling groups D against GATE"),
    ("fall_constraint (CONSTRAINT_4x4) {", "fall_constrain (CONSTRAINT_4x4) {", "0 groups fall_constraint"),
    ("latch (IQ,IQN) {", "latches (IQ,IQN) {", "0 groups latch"),
    ('enable : "GATE";', "", "the latch group names no data_in and enable"),
    ('"0.100, 0.200, 0.300, 0.400"', '"0.100, 0.200, 0.300"', "values are not 4 x 4"),
    ('"0.300, 0.600, 0.700, 0.800"', '"0.300, 0.6x0, 0.700, 0.800"', "rise_constraint values"),
    ("variable_2 : related_pin_transition;", "variable_2 : constrained_pin_transition;", "axes"),
    ("lu_table_template (CONSTRAINT_4x4)", "lu_table_template (CONSTRAINT_4x5)", "0 table templates CONSTRAINT_4x4"),
])
def test_garbled_latch_liberty(tmp_path, old, new, message):
    library, cell = compare.kit_cell(garbled(tmp_path, LIBERTY, old, new), LATCH)
    with pytest.raises(compare.FAILURES, match=message):
        for figure in compare.latch_figures(module("mu_dlhq_1")):
            figure.kit(cell, library)


def our_latch(name="mu_dlhq_1", enable="G", capacitance=(0.0027, 0.0029), setup=(0.015, 0.085),
              hold=(0.0, -0.046)):
    """Our characterisation of a latch at one point; delays from base 0.17 ns for D and 0.25 ns for
    the enable, fall 0.02 ns later."""
    constraints = [Constraint("D", enable, f"{kind}_falling", ConstraintTable([[rise]], (SLEW,), (SLEW,)),
                              ConstraintTable([[fall]], (SLEW,), (SLEW,)))
                   for kind, (rise, fall) in (("setup", setup), ("hold", hold))]
    result = CellResult(name, 22.5792, "logic",
                        pins=[Pin("D", "input", rise_capacitance=0.0036, fall_capacitance=0.0035),
                              Pin(enable, "input", rise_capacitance=capacitance[0],
                                  fall_capacitance=capacitance[1], clock=True),
                              Pin("Q", "output", function="IQ")],
                        leakage=[Leakage("!D&!G&!Q", 400.0), Leakage("D&G&Q", 440.0)],
                        constraints=constraints, latch={"enable": enable, "data_in": "D"})
    points = {(pin, "Q", (), edge, *LATCH_POINT): Point(base + offset, 0.1, 0.002)
              for pin, base in (("D", 0.17), (enable, 0.25)) for edge, offset in (("rise", 0.0), ("fall", 0.02))}
    return compare.Simulated(result, points)


def latch_values(simulated):
    return {figure.name: figure.simulated(simulated) * figure.scale
            for figure in compare.latch_figures(module("mu_dlhq_1"))}


@pytest.mark.parametrize("enable", ["G", "GATE"])
def test_our_latch_figures_by_part(enable):
    assert latch_values(our_latch(LATCH if enable == "GATE" else "mu_dlhq_1", enable)) == pytest.approx({
        "area (um2)": 22.5792,
        "input capacitance of D (fF)": 3.6,
        "input capacitance of G (fF)": 2.9,
        "D -> Q, rise delay, 96.6 ps slew, 23.4 fF (ps)": 170.0,
        "D -> Q, fall delay, 96.6 ps slew, 23.4 fF (ps)": 190.0,
        "G -> Q, rise delay, 96.6 ps slew, 23.4 fF (ps)": 250.0,
        "G -> Q, fall delay, 96.6 ps slew, 23.4 fF (ps)": 270.0,
        "setup, D rise against G fall, 96.6 ps D slew, 96.6 ps G slew (ps)": 15.0,
        "setup, D fall against G fall, 96.6 ps D slew, 96.6 ps G slew (ps)": 85.0,
        "hold, D rise against G fall, 96.6 ps D slew, 96.6 ps G slew (ps)": 0.0,
        "hold, D fall against G fall, 96.6 ps D slew, 96.6 ps G slew (ps)": -46.0,
        "leakage, mean of the states (pW)": 420.0,
    })


@pytest.mark.parametrize("capacitance", [(0.0027, 0.0029), (0.0029, 0.0027)])
def test_our_latch_capacitance_is_the_larger_edge_in_both_orders(capacitance):
    assert latch_values(our_latch(capacitance=capacitance))["input capacitance of G (fF)"] == pytest.approx(2.9)


def test_our_latch_figures_fail():
    missing = our_latch()
    del missing.points[("G", "Q", (), "fall", *LATCH_POINT)]
    with pytest.raises(compare.ComparisonError, match="G -> Q fall was not simulated at"):
        latch_values(missing)
    elsewhere = our_latch()
    elsewhere.result.constraints[1].rise.related = (0.174,)
    with pytest.raises(compare.ComparisonError, match="hold_falling rise was not searched at slews 0.0966"):
        latch_values(elsewhere)
    twice = our_latch()
    twice.result.constraints.append(twice.result.constraints[0])
    with pytest.raises(compare.ComparisonError, match="2 setup_falling constraints"):
        latch_values(twice)
    combinational = our_latch()
    combinational.result.latch = None
    with pytest.raises(compare.ComparisonError, match="not characterised as a latch"):
        latch_values(combinational)


# The first batch of a latch's table task on an empty netlist, cut down before any deck runs.
# Away from the capacitance point (96.6 ps, 23.4 fF) a table deck keeps that run too.
@pytest.mark.parametrize("point, table", [(LATCH_POINT, [LATCH_POINT]),
                                          ((0.174, 0.039), [LATCH_POINT, (0.174, 0.039)])])
def test_point_task_keeps_the_runs_it_reads(tmp_path, point, table):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "mu_dlhq_1.spice").write_text(".subckt mu_dlhq_1 D G Q VDD VSS\n.ends\n")
    cell = LatchCell(module("mu_dlhq_1"), Corner("typ_1p20V_25C", "tt", 1.2, 25), tmp_path)
    decks = {deck.folder.name: deck for deck in next(compare.point_task(cell, *point))}
    for pin in ("D", "G"):
        for edge in ("rise", "fall"):
            assert [(run.edges[pin][-1].slew, run.load) for run in decks[f"{pin}_{edge}"].runs] == table
    assert [run.edges["D"][-1].slew for run in decks["D_passive"].runs] == [SLEW] * 2
    assert [run.edges["G"][-1].slew for run in decks["G_passive"].runs] == [SLEW] * 4
    assert len(decks["leakage_states"].runs) == 6
    with pytest.raises(compare.ComparisonError, match=r"0 runs at \(0.0186 ns, 0.001 pF\), expected 1"):
        compare.latch_point(cell, "D", "rise", 0.0186, 0.001)


def test_compare_corner_with_a_latch(monkeypatch, kit):
    """The latch pair is simulated at its point and never by the characteriser's whole run;
    setup and hold are compared by their difference."""
    characterised, simulated = [], []

    def characterise(corner_name, build, jobs, modules):
        characterised.append([module.NAME for module in modules])
        return SimpleNamespace(cells=[our_inverter(), CellResult(INVERTER, 5.4432, "logic", pins=our_inverter().pins,
                                                                 arcs=our_inverter().arcs,
                                                                 leakage=our_inverter().leakage)])

    def simulate_latches(modules, corner, build, jobs):
        simulated.append([module.NAME for module in modules])
        return {"mu_dlhq_1": our_latch(), LATCH: our_latch(LATCH, "GATE", setup=(0.1, 0.04), hold=(-0.1, -0.03))}

    monkeypatch.setattr(compare, "characterise", characterise)
    monkeypatch.setattr(compare, "simulate_latches", simulate_latches)
    monkeypatch.setattr(compare, "simulate_points", lambda module, corner, build, at, jobs: {})
    monkeypatch.setattr(compare, "corners", lambda: {"typ": None})
    monkeypatch.setattr(compare, "kit_liberty", lambda corner_name: LIBERTY)
    monkeypatch.setattr(compare, "kit_lef", lambda: LEF)
    points = ((SLEW, 0.001), (SLEW, 0.0234))
    pairs = [(SimpleNamespace(NAME="mu_inv_1"), INVERTER), (module("mu_dlhq_1"), LATCH)]
    found = compare.compare_corner("typ", pairs, points=points)
    assert characterised == [["mu_inv_1", INVERTER]] and simulated == [["mu_dlhq_1", LATCH]]
    rows = {row[0].name: row[1:] for row in found[("mu_dlhq_1", LATCH)]}
    assert rows["setup, D rise against G fall, 96.6 ps D slew, 96.6 ps G slew (ps)"] == pytest.approx(
        (15.0, 100.0, 151.92, -85.0), abs=0.01)
    assert rows["hold, D rise against G fall, 96.6 ps D slew, 96.6 ps G slew (ps)"] == pytest.approx(
        (0.0, -100.0, -102.54, 100.0), abs=0.01)
    assert rows["G -> Q, rise delay, 96.6 ps slew, 23.4 fF (ps)"] == pytest.approx((250.0, 250.0, 261.0, 1.0))
    with pytest.raises(compare.ComparisonError, match="a latch is compared only with a latch"):
        compare.compare_corner("typ", [(module("mu_dlhq_1"), INVERTER)], points=points)


def latch_rows(limit, ratio):
    """Two delay rows and a setup row whose kit Liberty lies `limit` ps from the simulated kit cell."""
    def row(name, difference=False):
        return compare.Figure(name, None, None, 1000, 1, difference=difference)

    return [(row("D -> Q, rise delay, 96.6 ps slew, 23.4 fF (ps)"), 100.0 * ratio, 100.0, 104.0, ratio),
            (row("G -> Q, fall delay, 96.6 ps slew, 23.4 fF (ps)"), 200.0, 200.0, 210.0, 1.0),
            (row("setup, D rise against G fall, 96.6 ps D slew, 96.6 ps G slew (ps)", True), 15.0, 100.0,
             100.0 + limit, -85.0)]


@pytest.mark.parametrize("order", [(-3.0, 7.5), (7.5, -3.0)])
def test_limit_spread_in_both_orders(order):
    tables = {"typ": latch_rows(order[0], 1.0), "slow": latch_rows(order[1], 1.0)}
    assert compare.limit_spread(tables) == pytest.approx((-3.0, 7.5))
    with pytest.raises(compare.ComparisonError, match="no setup or hold"):
        compare.limit_spread({"typ": latch_rows(1.0, 1.0)[:2]})


def test_document_with_a_latch():
    inverter, latch_pair = ("mu_inv_1", INVERTER), ("mu_dlhq_1", LATCH)
    tables = {corner: {inverter: pair_rows(0.9), latch_pair: latch_rows(-3.0 if corner == "typ" else 7.5, ratio)}
              for corner, ratio in (("typ", 0.8), ("slow", 0.7))}
    text = compare.document(tables, "abc1234", "today", (inverter, latch_pair))
    alone = compare.document({corner: {inverter: found[inverter]} for corner, found in tables.items()},
                             "abc1234", "today", (inverter,))
    lines = text.splitlines()
    assert [line for line in lines if line.startswith("#")] == [
        "# Our cells against the kit's", "## mu_inv_1 against sg13g2_inv_1", "### typ", "### slow",
        "## mu_dlhq_1 against sg13g2_dlhq_1", "### typ", "### slow"]
    start, end = lines.index("## mu_inv_1 against sg13g2_inv_1"), lines.index("## mu_dlhq_1 against sg13g2_dlhq_1")
    assert "\n".join(lines[start:end - 1]) in alone  # the inverter's section as without the latch
    assert ("by +4.0 to +5.0 %, and its interpolated setup and hold by -3.0 to +7.5 ps. Our delays over the "
            "kit cell's, both simulated here, over both edges, both arcs and both corners: at 23.4 fF 0.70 to 1.00."
            ) in text
    assert "end within 0.9 ps of the limit" in text
    assert ("| setup, D rise against G fall, 96.6 ps D slew, 96.6 ps G slew (ps) | 15.0 | 100.0 | 97.0 "
            "| -85.0 ps |") in text
    assert "| D -> Q, rise delay, 96.6 ps slew, 23.4 fF (ps) | 80.0 | 100.0 | 104.0 | 0.80 |" in text


@pytest.mark.parametrize("items, text", [
    (["a"], "a"), (["a", "b"], "a and b"), (["a", "b", "c"], "a, b and c")])
def test_listed(items, text):
    assert compare.listed(items) == text
    assert compare.listed(items, "or") == text.replace(" and ", " or ")


def test_bench_conditions_are_the_decks():
    """The ramp and loads that the document names are those of benches/mux4_reads.sp."""
    deck = (ROOT / "benches" / "mux4_reads.sp").read_text()
    ramp = re.search(r"^vramp ramp 0 pwl\(0 0 ([\d.]+)n 0 ([\d.]+)n \{vdd\}", deck, re.M)
    rail_to_rail_ps = 1000 * (float(ramp[2]) - float(ramp[1]))
    assert 0.6 * rail_to_rail_ps == pytest.approx(compare.BENCH_RAMP_PS)
    loads = {float(load) for load in re.findall(r"^c\S+ \S+ 0 ([\d.]+)f$", deck, re.M)}
    assert loads == set(compare.BENCH_LOADS_FF)


def bench_run():
    figures = {"typ": {"spread_pct": 4.176, "select_spread_pct": 2.935, "kit_spread_pct": 5.595,
                       "driven_spread_pct": 1.013},
               "slow": {"spread_pct": 4.368, "select_spread_pct": 2.967, "kit_spread_pct": 6.49,
                        "driven_spread_pct": 1.023}}
    command = "signoff sim signoff/muxlet.toml mux4_reads --corner typ,slow --out build/compare/mux4_reads"
    return compare.BenchRun(command, "def5678", "2026-12-21 at 11:00 UTC", FIGURE_ROWS, figures)


def test_document_with_a_read_cell():
    pair = ("mu_mux4_1", MUX4_KIT)
    tables = {corner: {pair: pair_rows(0.9, 95.0)} for corner in ("typ", "slow")}
    text = compare.document(tables, "abc1234", "today", (pair,), {pair: bench_run()})
    lines = text.splitlines()
    assert [line for line in lines if line.startswith("#")] == [
        "# Our cells against the kit's", "## mu_mux4_1 against sg13g2_mux4_1", "### typ", "### slow",
        "### Read bench"]
    assert "The kit's pins A0, A1, A2, A3 and X are our D0, D1, D2, D3 and Z." in text
    assert "the leakage of each of its 64 input states are left to the two Liberty files" in text
    assert ("Z is loaded with 2, 10 and 30 fF, and in the read and select spreads each D pin and select is "
            "driven by an ideal ramp of 60 ps (20 to 80 %)") in text
    assert ("The bench times the selects and the driven reads of mu_mux4_1 only, so it gives no select spread or "
            "driven read spread for sg13g2_mux4_1.") in text
    assert ("The figures were made at commit def5678 on 2026-12-21 at 11:00 UTC by `signoff sim signoff/muxlet.toml "
            "mux4_reads --corner typ,slow --out build/compare/mux4_reads`") in text
    assert lines[lines.index("### Read bench") + 6:] == [
        "| figure | corner | mu_mux4_1 (ours, bench) | sg13g2_mux4_1 (bench) |",
        "|---|---|---|---|",
        "| read spread (%) | typ | 4.18 (`mux4_read_spread`) | 5.59 (`kit_mux4_read_spread`) |",
        "| read spread (%) | slow | 4.37 (`mux4_read_spread`) | 6.49 (`kit_mux4_read_spread`) |",
        "| select spread (%) | typ | 2.94 (`mux4_select_spread`) | not timed by the bench |",
        "| select spread (%) | slow | 2.97 (`mux4_select_spread`) | not timed by the bench |",
        "| driven read spread (%) | typ | 1.01 (`mux4_driven_read_spread`) | not timed by the bench |",
        "| driven read spread (%) | slow | 1.02 (`mux4_driven_read_spread`) | not timed by the bench |",
    ]
    with pytest.raises(compare.ComparisonError, match="no run of the bench mux4_reads"):
        compare.document(tables, "abc1234", "today", (pair,))


def test_document_without_kit_names_or_bench_has_neither():
    pair = ("mu_inv_1", INVERTER)
    text = compare.document({"typ": {pair: pair_rows(0.9)}}, "abc1234", "today", (pair,), {pair: bench_run()})
    assert "### Read bench" not in text and "The kit's pins" not in text and "read cell" not in text
