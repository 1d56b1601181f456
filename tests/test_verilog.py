import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from muxlet import liberty, verilog
from muxlet.cells import NAMES, module
from muxlet.characterise.model import (Arc, CellResult, Constraint, ConstraintTable, Corner, Library, PassivePower, Pin,
                                       Table)

CASES = Path(__file__).parent / "cases" / "verilog"
TYPICAL = CASES / "typical.lib"
ICARUS_TIMING_CHECKS = "warning: Timing checks are not supported."  # Icarus reads and drops $setuphold and $width
MYSTERY = SimpleNamespace(NAME="mu_mystery_1", PINS={"A": "INPUT", "S": "INPUT", "Y": "OUTPUT", "VDD": "INOUT",
                                                     "VSS": "INOUT"}, VERILOG="assign Y = A ^ S;")


def specify(text):
    return re.search(r"specify\n(.*?)\s*endspecify", text, re.S).group(1).split("\n")


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    return {path.stem: path for path in verilog.write(build, TYPICAL)}


# DELAYS
def test_delay_is_entry_2_2(models):
    # entry (i, j) of the case tables is base + 0.01 i + 0.001 j: cell_rise base 0.1, cell_fall 0.2
    assert verilog.DELAY_POINT == (0.0966, 0.0234)
    assert specify(models["mu_inv_1"].read_text()) == ["    (A => Y) = (0.1110, 0.2110);"]


def test_conditional_arcs():
    text = verilog.model(MYSTERY, verilog.read(TYPICAL))
    assert specify(text) == ["    if (S) (A => Y) = (0.3110, 0.4110);",
                             "    if (~(S)) (A => Y) = (0.5110, 0.6110);",
                             "    ifnone (A => Y) = (0.7110, 0.8110);",
                             "    (S => Y) = (0.9110, 1.0110);"]


def test_pass_input_arcs(models):
    assert specify(models["mu_xnor2_1"].read_text()) == ["    if (B) (A => Y) = (1.1110, 1.2110);",
                                                         "    if (~B) (A => Y) = (1.3110, 1.4110);",
                                                         "    ifnone (A => Y) = (1.5110, 1.6110);",
                                                         "    (B => Y) = (1.7110, 1.8110);"]


def test_delay_from_written_liberty(tmp_path):
    tables = [Table([[base + 0.01 * i + 0.0001 * j for j in range(7)] for i in range(7)]) for base in range(6)]
    pins = [Pin("A", "input", rise_capacitance=0.002, fall_capacitance=0.002), Pin("Y", "output", function="!A")]
    cell = CellResult("mu_inv_1", 4.8384, "logic", pins, [Arc("A", "Y", "negative_unate", None, *tables)])
    path = tmp_path / "typ.lib"
    path.write_text(liberty.write(Library(Corner("typ", "tt", 1.2, 25.0), [cell])))
    rise, fall = (table.at(*verilog.DELAY_POINT) for table in (tables[0], tables[2]))
    declared = SimpleNamespace(NAME="mu_inv_1", PINS=module("mu_inv_1").PINS, VERILOG="assign Y = ~A;")
    assert specify(verilog.model(declared, verilog.read(path))) == [f"    (A => Y) = ({rise:.4f}, {fall:.4f});"]


# The select arcs of the 4:1 mux name only the pins of their data pair; each delay table is
# base + 0.01 i + 0.0001 j with a base of its own, read at entry (1, 1).
MUX4_ARCS = [("D0", None, 1), ("S0", None, 2), ("S0", "!D0&D1&!S1", 3), ("S0", "D2&!D3&S1", 4), ("S1", None, 5),
             ("S1", "D1&!D3&S0", 6)]


def test_mux4_select_paths(tmp_path):
    def table(base):
        return Table([[base + 0.01 * i + 0.0001 * j for j in range(7)] for i in range(7)])

    inputs = ("D0", "D1", "D2", "D3", "S0", "S1")
    pins = [Pin(pin, "input", rise_capacitance=0.006, fall_capacitance=0.006) for pin in inputs]
    pins.append(Pin("Z", "output", function=module("mu_mux4_1").FUNCTION["Z"]))
    arcs = [Arc(pin, "Z", "non_unate" if when is None else "positive_unate", when, table(base), table(0.1),
                table(base + 0.5), table(0.1), table(0.001), table(0.001)) for pin, when, base in MUX4_ARCS]
    cell = CellResult("mu_mux4_1", 35.4816, "logic", pins, arcs)
    path = tmp_path / "typ.lib"
    path.write_text(liberty.write(Library(Corner("typ", "tt", 1.2, 25.0), [cell])))
    assert specify(verilog.model(module("mu_mux4_1"), verilog.read(path))) == [
        "    (D0 => Z) = (1.0101, 1.5101);",
        "    ifnone (S0 => Z) = (2.0101, 2.5101);",
        "    if (~D0 & D1 & ~S1) (S0 => Z) = (3.0101, 3.5101);",
        "    if (D2 & ~D3 & S1) (S0 => Z) = (4.0101, 4.5101);",
        "    ifnone (S1 => Z) = (5.0101, 5.5101);",
        "    if (D1 & ~D3 & S0) (S1 => Z) = (6.0101, 6.5101);",
    ]


# LATCHES
@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    path = tmp_path_factory.mktemp("latch") / "mu_dlhq_1.v"
    path.write_text(verilog.model(module("mu_dlhq_1"), verilog.read(TYPICAL)))
    return path


def test_latch_paths_and_checks(latch):
    # D -> Q at entry (1, 1) of its tables; setup, hold and pulse width at entry (0, 0) of theirs,
    # the index value nearest the 96.6 ps of the paths being 18.6 ps
    assert verilog.CONSTRAINT_SLEW == verilog.DELAY_POINT[0]
    assert specify(latch.read_text()) == [
        "    (D => Q) = (2.1110, 2.2110);",
        "    (posedge G => (Q +: D)) = (2.3110, 2.4110);",
        "    $setuphold(negedge G, posedge D, 0.0312, -0.0534);",
        "    $setuphold(negedge G, negedge D, 0.0423, -0.0645);",
        "    $width(posedge G, 0.0756);",
    ]


def constraint_table(base):
    return ConstraintTable([[base + 0.1 * i + 0.01 * j for j in range(4)] for i in range(4)])


def latch_library(constraints=None):
    tables = [Table([[base + 0.01 * i + 0.0001 * j for j in range(7)] for i in range(7)]) for base in range(6)]
    pins = [Pin("D", "input", rise_capacitance=0.002, fall_capacitance=0.002),
            Pin("G", "input", rise_capacitance=0.002, fall_capacitance=0.002, clock=True),
            Pin("Q", "output", function="IQ")]
    arcs = [Arc("D", "Q", "positive_unate", None, *tables),
            Arc("G", "Q", "non_unate", None, *tables[::-1], timing_type="rising_edge")]
    if constraints is None:
        constraints = [Constraint("D", "G", "setup_falling", constraint_table(0.3), constraint_table(0.2)),
                       Constraint("D", "G", "hold_falling", constraint_table(-0.4), constraint_table(-0.5)),
                       Constraint("G", "G", "min_pulse_width", ConstraintTable([0.08, 0.9, 2.1, 4.2], related=None))]
    cell = CellResult("mu_dlhq_1", 17.7408, "logic", pins, arcs, constraints=constraints,
                      passive=[PassivePower("D", "!G", [0.001] * 7, [0.002] * 7)], latch={"enable": "G", "data_in": "D"})
    return Library(Corner("typ", "tt", 1.2, 25.0), [cell])


def latch_model(tmp_path, library):
    path = tmp_path / "typ.lib"
    path.write_text(liberty.write(library))
    return verilog.model(module("mu_dlhq_1"), verilog.read(path))


def test_latch_from_written_liberty(tmp_path):
    assert specify(latch_model(tmp_path, latch_library())) == [
        "    (D => Q) = (0.0101, 2.0101);",
        "    (posedge G => (Q +: D)) = (5.0101, 3.0101);",
        "    $setuphold(negedge G, posedge D, 0.3000, -0.4000);",
        "    $setuphold(negedge G, negedge D, 0.2000, -0.5000);",
        "    $width(posedge G, 0.0800);",
    ]


@pytest.mark.parametrize("keep, message", [
    (("setup_falling", "min_pulse_width"), "no hold against negedge G"),
    (("hold_falling", "min_pulse_width"), "no setup against negedge G"),
    (("min_pulse_width",), "rising_edge arc from G, which no setup or hold names"),
])
def test_latch_without_a_setup_or_hold_fails(tmp_path, keep, message):
    library = latch_library()
    library.cells[0].constraints = [item for item in library.cells[0].constraints if item.timing_type in keep]
    with pytest.raises(verilog.ModelError, match=message):
        latch_model(tmp_path, library)


@pytest.mark.parametrize("table, message", [
    ("fall_constraint (CONSTRAINT_4x4) {", "values are not 4 x 4"),
    ("rise_constraint (mpw_CONSTRAINT_4x4) {", "values are not one row of 4"),
])
def test_garbled_constraint_table_fails(tmp_path, table, message):
    text = liberty.write(latch_library())
    start = text.index(table)
    row = text.index('"', text.index("values", start))
    end = text.index('"', row + 1)
    text = text[:row + 1] + text[row + 1:end].rsplit(",", 1)[0] + text[end:]
    path = tmp_path / "typ.lib"
    path.write_text(text)
    with pytest.raises(verilog.ModelError, match=message):
        verilog.model(module("mu_dlhq_1"), verilog.read(path))


@pytest.mark.parametrize("when, expected", [("!A&B", "~A & B"), ("(A|!B)^C", "(A | ~B) ^ C"),
                                            ("A * !(B + C)", "A & ~(B | C)"), ("1", "1'b1")])
def test_condition(when, expected):
    assert verilog.condition(when, ["A", "B", "C"]) == expected


@pytest.mark.parametrize("when", ["A&", "(A", "A B", "A'", "D", ""])
def test_bad_condition(when):
    with pytest.raises(verilog.ModelError):
        verilog.condition(when, ["A", "B", "C"])


# MODULES
def test_module_ports(models):
    inverter, filler = models["mu_inv_1"].read_text(), models["mu_fill_1"].read_text()
    assert inverter.splitlines()[:4] == ["// Generated by muxlet/verilog.py (python -m muxlet verilog).",
                                         "`timescale 1ns/1ps", "`celldefine", "module mu_inv_1 (A, Y);"]
    assert "\nmodule mu_fill_1 ();\n" in filler and "\nmodule mu_tap ();\n" in models["mu_tap"].read_text()
    assert sorted(models) == sorted(NAMES)


@pytest.mark.parametrize("text", ["library (broken) {\n  cell (mu_inv_1) {\n    area : 4.8;\n", "not liberty at all"])
def test_garbled_liberty_fails(tmp_path, text):
    (tmp_path / "typ.lib").write_text(text)
    with pytest.raises(verilog.ModelError):
        verilog.write(tmp_path / "build", tmp_path / "typ.lib")
    assert not (tmp_path / "build").exists()


def test_missing_cell_fails(tmp_path):
    text = re.sub(r"  cell \(mu_fill_1\) \{.*?\n  \}\n", "", TYPICAL.read_text(), flags=re.S)
    assert "mu_fill_1" not in text.split("*/")[1]
    (tmp_path / "typ.lib").write_text(text)
    with pytest.raises(verilog.ModelError, match="mu_fill_1"):
        verilog.write(tmp_path / "build", tmp_path / "typ.lib")
    assert not (tmp_path / "build").exists()


# SIMULATION
BENCH = """`timescale 1ns/1ps
module bench;
  reg A;
  wire Y;
  real changed;
  mu_inv_1 dut (.A(A), .Y(Y));
  always @(Y) changed = $realtime;
  initial begin
    A = 0; #5 if (Y !== 1'b1) $display("FAIL Y=%b for A=0", Y);
    A = 1; #5 if (Y !== 1'b0 || changed != 5.211) $display("FAIL Y=%b at %f for A=1", Y, changed);
    A = 0; #5 if (Y !== 1'b1 || changed != 10.111) $display("FAIL Y=%b at %f for A=0", Y, changed);
    $display("DONE");
  end
endmodule
"""


def simulate(paths, tmp_path, bench_text):
    """Lines that the bench prints, compiled with the models; Icarus may only warn of the
    timing checks it drops."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    bench = tmp_path / "bench.v"
    bench.write_text(bench_text)
    compiled = tmp_path / "bench.vvp"
    cells = [str(path) for path in paths]
    run = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(compiled), str(bench), *cells],
                         capture_output=True, text=True, timeout=120)
    warnings = [line for line in run.stderr.splitlines() if not line.strip().endswith(ICARUS_TIMING_CHECKS)]
    assert run.returncode == 0 and not warnings, run.stdout + run.stderr
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=120)
    return run.stdout.strip().splitlines()


def test_inverter_simulates(models, tmp_path):
    assert simulate(models.values(), tmp_path, BENCH) == ["DONE"]


# D rises with G high (D => Q, rise 2.111 ns), G falls and D falls (held), G rises
# (posedge G => Q, fall 2.411 ns)
LATCH_BENCH = """`timescale 1ns/1ps
module bench;
  reg D, G;
  wire Q;
  real changed;
  mu_dlhq_1 dut (.D(D), .G(G), .Q(Q));
  always @(Q) changed = $realtime;
  initial begin
    G = 1; D = 0; #10 if (Q !== 1'b0) $display("FAIL Q=%b for D=0", Q);
    D = 1; #10 if (Q !== 1'b1 || changed != 12.111) $display("FAIL Q=%b at %f for D=1", Q, changed);
    G = 0; #10 D = 0; #10 if (Q !== 1'b1) $display("FAIL Q=%b held with G=0", Q);
    G = 1; #10 if (Q !== 1'b0 || changed != 42.411) $display("FAIL Q=%b at %f for G=1", Q, changed);
    $display("DONE");
  end
endmodule
"""


def test_latch_simulates(models, latch, tmp_path):
    paths = [path for name, path in models.items() if name != "mu_dlhq_1"] + [latch]
    assert simulate(paths, tmp_path, LATCH_BENCH) == ["DONE"]


def test_select_arcs_by_data_pair(models):
    assert specify(models["mu_mux4_1"].read_text()) == ["    (D0 => Z) = (3.1110, 3.2110);",
                                                        "    (D1 => Z) = (3.3110, 3.4110);",
                                                        "    (D2 => Z) = (3.5110, 3.6110);",
                                                        "    (D3 => Z) = (3.7110, 3.8110);",
                                                        "    if (~D0 & D1 & ~S1) (S0 => Z) = (3.9110, 4.0110);",
                                                        "    ifnone (S0 => Z) = (4.1110, 4.2110);",
                                                        "    (S1 => Z) = (4.3110, 4.4110);"]
