import os
from pathlib import Path
from types import SimpleNamespace

import pytest

from muxlet import compare
from muxlet.characterise.cell import Point
from muxlet.characterise.model import Arc, CellResult, Leakage, Pin, Table

CASES = Path(__file__).parent / "cases" / "compare"
LIBERTY = CASES / "kit.lib"
LEF = CASES / "kit.lef"
INVERTER = "sg13g2_inv_1"
XNOR = "sg13g2_xnor2_1"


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


@pytest.mark.parametrize("when", ["A&!C", "!C&A", "!(!A|C)", "A&!C&1", "(A^0)&!(C)"])
def test_condition_matches_by_meaning(when):
    conditions = [("A&C", "other"), (when, "found"), ("!A&!C", "other")]
    assert compare.matching(conditions, {"A": 1, "C": 0}, "case", "arcs") == "found"


# each holds in one state more or less than A = 1, C = 0, or in another state
@pytest.mark.parametrize("when", ["A", "!C", "A|!C", "A^C", "A&!C&0", "!A&!C", "A&C"])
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


def arc(pin, when, base):
    # delay tables from base and base + 0.05 ns, energy tables from base / 100 and base / 200 pJ
    return Arc(pin, "Y", "non_unate" if when is None else "positive_unate", when, table(base), table(0.9),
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
    monkeypatch.setattr(compare, "simulate_points", lambda module, corner, build, at: points[module.NAME])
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
