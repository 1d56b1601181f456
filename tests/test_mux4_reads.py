import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from muxlet.cells import module
from muxlet.characterise import corners, deck, logic
from muxlet.characterise.cell import point

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "mux4_reads.sp"
SCRIPT = ROOT / "benches" / "mux4_reads.py"
CASES = Path(__file__).parent / "cases" / "mux4_reads"
EXTRACTED = ROOT / "build" / "extracted"
CORNER = "slow_1p08V_125C"
TOLERANCE = 0.01  # share of the separate deck's delay

specification = importlib.util.spec_from_file_location("mux4_reads", SCRIPT)
reads = importlib.util.module_from_spec(specification)
specification.loader.exec_module(reads)


def values(supply=1.2, **delays):
    """A whole set of reads with every delay at 100 ps and Z settled, and the given delays in ps."""
    found = {"supply": supply}
    for label, start in reads.labels().items():
        for load in reads.LOADS:
            found |= {f"{label}_{edge}_{load}": 100e-12 for edge in reads.EDGES}
            found |= {f"{label}_{moment}_{load}": level * supply
                      for moment, level in zip(reads.MOMENTS, (start, 1 - start, start))}
    for name, delay in delays.items():
        assert name in found, name
        found[name] = delay * 1e-12
    return found


def printed(found):
    return dict(reads.line(name, value).split(" = ") for name, value in reads.figures(found))


# ARITHMETIC
@pytest.mark.parametrize("delays", [[100, 104, 98, 102], [98, 102, 104, 100]])
def test_spread(delays):
    assert reads.spread([delay * 1e-12 for delay in delays]) == pytest.approx(100 * 6 / 101)


def test_shift_is_signed():
    assert reads.shift(94, [100, 100, 100]) == pytest.approx(-6)
    assert reads.shift(106, [100, 98, 102]) == pytest.approx(6)


@pytest.mark.parametrize("first, second", [(110, 105), (105, 110)])
def test_spread_takes_the_worst_edge_and_load(first, second):
    found = values(read_d0_rise_2=first, read_d3_fall_30=second)
    assert reads.worst_spread(found, [f"read_{pin}" for pin in reads.INPUTS]) == pytest.approx(100 * 10 / 102.5)


@pytest.mark.parametrize("rise, fall", [(94, 104), (96, 106)])
def test_shift_takes_the_largest_magnitude(rise, fall):
    found = values(read_d1_rise_10=rise, read_d1_fall_2=fall)
    group = [f"read_{pin}" for pin in reads.INPUTS]
    assert reads.largest_shift(found, group, "read_d1") == pytest.approx(6)


@pytest.mark.parametrize("s0, s1, worst", [(103, 104, 4 / 101), (104, 103, 4 / 101)])
def test_select_spread_takes_the_worst_select(s0, s1, worst):
    found = values(s0_d0d1_01_rise_2=s0, s1_d1d3_10_fall_30=s1)
    assert reads.select_spread(found) == pytest.approx(100 * worst)


def test_groups_stay_apart():
    figures = dict(reads.figures(values(read_d0_rise_2=150, kit_a2_fall_10=103, driven_d3_rise_30=104,
                                        s1_d0d2_01_fall_2=110)))
    assert figures["spread_pct"] == pytest.approx(100 * 50 / 112.5)
    assert figures["kit_spread_pct"] == pytest.approx(100 * 3 / 100.75)
    assert figures["driven_spread_pct"] == pytest.approx(100 * 4 / 101)
    assert figures["select_spread_pct"] == pytest.approx(100 * 10 / 102.5)
    assert figures["read_d0_rise_2ff_ps"] == 150
    assert figures["s1_d0d2_01_fall_2ff_ps"] == 110


# PRINTED DIGITS
@pytest.mark.parametrize("value, text", [(5.01, "5.01"), (5.04, "5.04"), (4.99, "4.99")])
def test_line(value, text):
    assert reads.line("spread_pct", value) == f"spread_pct = {text}"


@pytest.mark.parametrize("value", [5.01, 5 + 1e-9, math.nextafter(5, 6)])
def test_past_five_reads_past_five(value):
    assert float(reads.line("spread_pct", value).split(" = ")[1]) > 5


def test_spread_just_past_five_prints_past_five():
    # three delays of 100 ps and one of 105.0736 ps lie 5.01 % apart
    text = printed(values(read_d3_rise_2=105.0736))["spread_pct"]
    assert text.startswith("5.01") and float(text) > 5


# POST SCRIPT
def post(folder):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_post_prints_every_figure_once(tmp_path):
    shutil.copy(CASES / "reads.txt", tmp_path)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert len(names) == len(set(names)) == 8 + 20 * 2 * 3
    assert names[:8] == ["spread_pct", "d0_shift_pct", "d1_shift_pct", "d2_shift_pct", "d3_shift_pct",
                         "select_spread_pct", "kit_spread_pct", "driven_spread_pct"]
    found = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert found["read_d0_rise_10ff_ps"] == 173.1183
    assert 0 < found["spread_pct"] < found["kit_spread_pct"]


@pytest.mark.parametrize("old, new, message", [
    ("read_d2_fall_10 = 1.6773220000e-10\n", "", "no read_d2_fall_10"),  # a failed measure
    ("s1_d1d3_10_end_30 = 1.2000000000e+00", "", "no s1_d1d3_10_end_30"),
    ("= 1.4416440000e-10", "= 1.44164x0e-10", "garbled line"),
    ("read_d0_fall_2 = 1.4416440000e-10", "read_d0_fall_2 1.4416440000e-10", "garbled line"),
    ("= 1.4416440000e-10", "= nan", "read_d0_fall_2 is nan"),
    ("read_d0_fall_2 = ", "read_d0_rise_2 = ", "read_d0_rise_2 a second time"),
    ("supply = 1.2000000000e+00\n", "supply = 1.2000000000e+00\nread_d4_rise_2 = 1.5e-10\n", "unknown read_d4_rise_2"),
    ("read_d0_fall_2 = 1.4416440000e-10", "read_d0_fall_2 = -1.4416440000e-10", "read_d0_fall_2 is -1.44"),
    ("read_d0_between_2 = 1.2000000000e+00", "read_d0_between_2 = 1.1700000000e+00", "not within 2%"),
    ("kit_a1_end_30 = ", "kit_a1_end_30 = 3e-2 + ", "garbled line"),
])
def test_bad_reads_fail(tmp_path, old, new, message):
    text = (CASES / "reads.txt").read_text()
    assert old in text
    (tmp_path / "reads.txt").write_text(text.replace(old, new, 1))
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_empty_reads_fail(tmp_path):
    (tmp_path / "reads.txt").write_text("")
    result = post(tmp_path)
    assert result.returncode != 0 and result.stdout == "" and "no supply" in result.stderr


def test_missing_reads_fail(tmp_path):
    result = post(tmp_path)
    assert result.returncode != 0 and result.stdout == "" and "not written" in result.stderr


def test_no_run_folder_fails():
    result = post(None)
    assert result.returncode != 0 and result.stdout == "" and "SIGNOFF_DIR is not set" in result.stderr


# DECK
PORTS = {"mu_mux4_1": ["D0", "D1", "D2", "D3", "S0", "S1", "Z", "VDD", "VSS"],
         "sg13g2_mux4_1": ["X", "A0", "A1", "A2", "A3", "S0", "S1", "VDD", "VSS"],
         "mu_inv_1": ["A", "Y", "VDD", "VSS"]}
KIT_PINS = {"X": "Z", "A0": "D0", "A1": "D1", "A2": "D2", "A3": "D3"}  # the kit's X = A[S1 S0]


def instances(text):
    """{instance: (cell, {pin: net})} of every cell in the deck."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] == "x":
            assert fields[-1] in PORTS, line
            assert len(fields) == len(PORTS[fields[-1]]) + 2, line
            found[fields[0]] = (fields[-1], dict(zip(PORTS[fields[-1]], fields[1:-1])))
    return found


def level(net, ramp, drivers):
    """Logic level of a net with the ramp at 0 or 1."""
    fixed = {"low": 0, "high": 1, "ramp": ramp, "ramp_n": 1 - ramp}
    if net in fixed:
        return fixed[net]
    return 1 - level(drivers[net], ramp, drivers)


def test_every_read_moves_z_from_its_start():
    text = BENCH.read_text()
    cells = instances(text)
    drivers = {pins["Y"]: pins["A"] for cell, pins in cells.values() if cell == "mu_inv_1"}
    function = logic.parse(module("mu_mux4_1").FUNCTION["Z"])
    starts = reads.labels()
    seen = set()
    for name, (cell, pins) in cells.items():
        if cell == "mu_inv_1":
            continue
        if cell == "sg13g2_mux4_1":
            pins = {KIT_PINS.get(pin, pin): net for pin, net in pins.items()}
        label, load = pins["Z"].rsplit("_", 1)
        assert name == f"x{label}_{load}" and label in starts and int(load) in reads.LOADS, name
        assert re.search(rf"^c\S+ {pins['Z']} 0 {load}f$", text, re.MULTILINE), f"no {load} fF on {pins['Z']}"
        inputs = ["D0", "D1", "D2", "D3", "S0", "S1"]
        moving = [pin for pin in inputs if level(pins[pin], 0, drivers) != level(pins[pin], 1, drivers)]
        named = label.split("_")[1] if label[0] != "s" else label[:2]
        assert moving == [named.upper().replace("A", "D")], f"{name} moves {moving}"
        if label.startswith("driven_"):
            assert pins[named.upper()] == f"pin_{named}_{load}", f"{name} times its read from another net"
        for ramp, expected in ((0, starts[label]), (1, 1 - starts[label])):
            assert function({pin: level(pins[pin], ramp, drivers) for pin in inputs}) == expected, name
        seen.add((label, int(load)))
    assert seen == {(label, load) for label in starts for load in reads.LOADS}


def test_measures_follow_the_edges():
    """Each group of measures names its Z edge after the edge that its trigger gives Z."""
    text = BENCH.read_text()
    blocks = re.findall(r"^foreach label (.+)\n((?:  .*\n)+)end$", text, re.MULTILINE)
    starts = reads.labels()
    delays = []
    for names, body in blocks:
        names = names.split()
        measures = re.findall(r"meas tran \{\$label\}_(rise|fall)_\{\$load\} trig v\((ramp|ramp_n)\) val=\$&half "
                              r"(rise|fall)=1 targ v\(\{\$label\}_\{\$load\}\) val=\$&half (rise|fall)=1", body)
        if not measures:
            assert "find v({$label}_{$load})" in body and sorted(names) == sorted(starts)
            continue
        assert sorted(edge for edge, *_ in measures) == ["fall", "rise"]
        for edge, source, sense, target in measures:
            assert target == edge
            ramp_rises = (sense == "rise") == (source == "ramp")
            for name in names:
                assert (edge == "rise") == (ramp_rises != bool(starts[name])), f"{name} {edge}"
        delays += names
    driven = re.search(r"^foreach pin (.+)\n((?:  .*\n)+)end$", text, re.MULTILINE)
    assert driven, "no driven reads"
    measures = re.findall(r"meas tran driven_\{\$pin\}_(rise|fall)_\{\$load\} trig v\(pin_\{\$pin\}_\{\$load\}\) "
                          r"val=\$&half (rise|fall)=1 targ v\(driven_\{\$pin\}_\{\$load\}\) val=\$&half (rise|fall)=1",
                          driven.group(2))
    assert sorted(edge for edge, *_ in measures) == ["fall", "rise"]
    assert all(edge == sense == target for edge, sense, target in measures)  # Z follows D
    delays += [f"driven_{pin}" for pin in driven.group(1).split()]
    assert sorted(delays) == sorted(starts)


# SECOND SIMULATION
# WAITING FOR THE LAYOUT: this test fails until mu_mux4_1 has a layout and make has extracted
# build/extracted/mu_mux4_1.spice.
@pytest.fixture
def build(tmp_path):
    folder = tmp_path / "build"
    (folder / "extracted").mkdir(parents=True)
    for name in ("mu_mux4_1", "mu_inv_1"):
        path = EXTRACTED / f"{name}.spice"
        if not path.is_file():
            pytest.fail(f"no build/extracted/{path.name}, which make writes once the cell has a layout")
        shutil.copy(path, folder / "extracted")
    return folder


# The bench and the separate deck share the extracted netlist, the ramp and the load, and agree
# within 0.1 % on a netlist written from the schematic. D0's rise and fall at 10 fF lie 3.5 %
# apart at this corner, so 1 % catches a swapped edge as well as a factor of 2. The kit's own
# netlist stands in for sg13g2_mux4_1, whose reads are not compared here.
def test_bench_delay_against_point(build, tmp_path):
    corner = corners()[CORNER]
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not kit.is_file():
        pytest.fail(f"no kit netlist at {kit}")
    header = [f".lib cornerMOSlv.lib {deck.SECTIONS[corner.process]}", f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}", f".include {build / 'extracted' / 'mu_mux4_1.spice'}",
              f".include {build / 'extracted' / 'mu_inv_1.spice'}", f".include {kit}"]
    title, body = BENCH.read_text().split("\n", 1)
    path = tmp_path / "bench" / BENCH.name
    deck.simulate(path, "\n".join([title, *header, body]))
    found = reads.read(path.parent / reads.READS)
    reads.check(found, path.parent / reads.READS)
    ours = found["read_d0_rise_10"] * 1e9

    state = {"D1": 0, "D2": 0, "D3": 0, "S0": 0, "S1": 0}
    separate = {edge: point(module("mu_mux4_1"), corner, build, "D0", state, edge, 0.06, 0.01).delay
                for edge in ("rise", "fall")}
    print(f"D0 to Z rising at 10 fF at {CORNER}: bench {ours:.5g} ns, separate deck {separate['rise']:.5g} ns "
          f"(falling {separate['fall']:.5g} ns)")
    assert abs(ours - separate["rise"]) <= TOLERANCE * separate["rise"]
    assert abs(ours - separate["fall"]) > TOLERANCE * separate["rise"]
