from pathlib import Path

import pytest

from muxlet import compare
from muxlet.characterise.cell import Point
from muxlet.characterise.model import Arc, CellResult, Leakage, Pin, Table

CASES = Path(__file__).parent / "cases" / "compare"
LIBERTY = CASES / "kit.lib"
LEF = CASES / "kit.lef"
INVERTER = "sg13g2_inv_1"


def garbled(tmp_path, path, old, new):
    text = path.read_text()
    assert old in text
    changed = tmp_path / path.name
    changed.write_text(text.replace(old, new, 1))
    return changed


@pytest.fixture(scope="module")
def kit():
    return compare.kit_cell(LIBERTY, INVERTER)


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
    found = {figure.name: figure.kit(cell, library) * figure.scale for figure in compare.figures(module, POINTS)}
    assert found == pytest.approx({
        "area (um2)": 5.4432,
        "input capacitance of A (fF)": 3.1,
        "rise delay, 96.6 ps slew, 1 fF (ps)": 110.0,
        "fall delay, 96.6 ps slew, 1 fF (ps)": 210.0,
        "rise delay, 96.6 ps slew, 23.4 fF (ps)": 111.0,
        "fall delay, 96.6 ps slew, 23.4 fF (ps)": 211.0,
        "rise delay, 96.6 ps slew, 30 fF (ps)": 111.0 + SHARE,
        "fall delay, 96.6 ps slew, 30 fF (ps)": 211.0 + SHARE,
        "internal energy, output rise, 96.6 ps slew, 1 fF (fJ)": 5.0,
        "internal energy, output fall, 96.6 ps slew, 1 fF (fJ)": 1.0,
        "internal energy, rise plus fall, 96.6 ps slew, 1 fF (fJ)": 6.0,
        "internal energy, output rise, 96.6 ps slew, 23.4 fF (fJ)": 5.2,
        "internal energy, output fall, 96.6 ps slew, 23.4 fF (fJ)": 1.2,
        "internal energy, rise plus fall, 96.6 ps slew, 23.4 fF (fJ)": 6.4,
        "internal energy, output rise, 96.6 ps slew, 30 fF (fJ)": 5.2 + 0.4 * SHARE,
        "internal energy, output fall, 96.6 ps slew, 30 fF (fJ)": 1.2 + 0.8 * SHARE,
        "internal energy, rise plus fall, 96.6 ps slew, 30 fF (fJ)": 6.4 + 1.2 * SHARE,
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
    points = {("A", "Y", "rise", 0.0966, 0.1): Point(rise, 0.2, 0.0052),
              ("A", "Y", "fall", 0.0966, 0.1): Point(fall, 0.2, 0.0012)}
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
    found.points[("A", "Y", "rise", 0.0966, 0.4)] = Point(0.12, 0.2, 0.005)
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
