import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from muxlet import __main__ as command
from muxlet import routed
from muxlet.characterise.model import Corner
from muxlet.characterise.waveform import MeasurementError
from muxlet.routed import EDGE_TOLERANCE, TOLERANCE, Chain, ChainDeck, Comparison, Row, RoutedError

CASES = Path(__file__).parent / "cases" / "routed"
NETLIST = Path(__file__).parent / "cases" / "characterise" / "mu_inv_1.spice"
BUILD = Path(__file__).resolve().parents[1] / "build"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)
VDD = 1.2
NS = 1e-9
PS = 1e-12


# SPEF
def test_totals_against_hand_sums():
    nets = routed.read_spef(CASES / "two_nets.spef")
    assert sorted(nets) == ["a", "y"]
    assert nets["a"].total == pytest.approx((0.6 + 0.4 + 0.5 + 0.25) * 1e-15, rel=1e-12)
    assert nets["y"].total == pytest.approx((1.2 + 0.3 + 0.75 + 0.25) * 1e-15, rel=1e-12)


def test_connections_through_the_name_map():
    nets = routed.read_spef(CASES / "two_nets.spef")
    assert nets["a"].connections == [routed.Connection(None, "a", "I"),
                                     routed.Connection("u1", "A", "I", "mu_inv_1")]
    assert nets["y"].connections == [routed.Connection(None, "y", "O"),
                                     routed.Connection("u1", "Y", "O", "mu_inv_1")]


@pytest.mark.parametrize("name, message", [("garbled.spef", "not a number"),
                                           ("truncated.spef", "ends inside"),
                                           ("missing.spef", "no SPEF")])
def test_bad_spef_fails(name, message):
    with pytest.raises(RoutedError, match=message):
        routed.read_spef(CASES / name)


def spef_variant(folder, old, new):
    text = (CASES / "two_nets.spef").read_text()
    assert old in text
    (folder / "variant.spef").write_text(text.replace(old, new, 1))
    return folder / "variant.spef"


# The *CAP lines of y sum to 2.5 fF. SUM_TOLERANCE is 1e-4 of the larger figure.
def test_spef_total_just_inside_tolerance(tmp_path):
    assert routed.SUM_TOLERANCE == 1e-4
    variant = spef_variant(tmp_path, "*D_NET *2 2.5", "*D_NET *2 2.5002")
    assert routed.read_spef(variant)["y"].total == pytest.approx(2.5002e-15, rel=1e-12)


@pytest.mark.parametrize("old, new, message", [
    ("*D_NET *2 2.5", "*D_NET *2 2.5003", "totals 2.5003"),
    ("*D_NET *2 2.5", "*D_NET *2 2.6", "totals 2.6"),
    ("*C_UNIT 1 FF\n", "", "before \\*C_UNIT"),
    ("*C_UNIT 1 FF", "*C_UNIT 1 NF", "garbled \\*C_UNIT"),
    ("*3 u1\n", "", "\\*3 is not in the name map"),
    ("*RES\n1 *3:Y", "*POWER_NETS\n1 *3:Y", "unsupported"),
])
def test_spef_variant_fails(tmp_path, old, new, message):
    with pytest.raises(RoutedError, match=message):
        routed.read_spef(spef_variant(tmp_path, old, new))


# CHAIN
def test_chain_of_two_nets():
    found = routed.chain(routed.read_spef(CASES / "two_nets.spef"), "a", "y")
    assert (found.nets, found.cells) == (["a", "y"], ["u1"])
    assert found.capacitances == pytest.approx([1.75e-15, 2.5e-15], rel=1e-12)


def test_chain_to_the_wrong_port_fails():
    with pytest.raises(RoutedError, match="ends at y, not z"):
        routed.chain(routed.read_spef(CASES / "two_nets.spef"), "a", "z")


# ARRIVALS
def test_arrivals():
    assert routed.read_arrivals(CASES / "arrivals.txt") == {("y", "rise"): ("a", 3.72e-11),
                                                           ("y", "fall"): ("a", 3.65e-11)}


@pytest.mark.parametrize("name, message", [("arrivals_garbled.txt", "garbled arrival"),
                                           ("arrivals_missing_edge.txt", "no fall arrival at y"),
                                           ("missing.txt", "no arrivals")])
def test_bad_arrivals_fail(name, message):
    with pytest.raises(RoutedError, match=message):
        routed.read_arrivals(CASES / name)


# PATH REPORT
def test_path_points():
    [path] = routed.read_paths(CASES / "path.rpt")
    assert (path.startpoint, path.endpoint, path.edge) == ("a", "y", "rise")
    assert [(point.pin, point.edge, point.time) for point in path.points] == [
        ("a", "fall", 0.01), ("u1/Y", "rise", 0.037), ("y", "rise", 0.0372)]


def test_data_arrival_a_report_step_past_the_last_point_fails(tmp_path):
    text = (CASES / "path.rpt").read_text()
    assert text.count(" 0.0372   data arrival time") == 1
    (tmp_path / "path.rpt").write_text(text.replace(" 0.0372   data arrival time", " 0.0373   data arrival time"))
    with pytest.raises(RoutedError, match="data arrival 0.0373 after a last point at 0.0372"):
        routed.read_paths(tmp_path / "path.rpt")


def test_garbled_path_fails():
    with pytest.raises(RoutedError, match="garbled point"):
        routed.read_paths(CASES / "path_garbled.rpt")


def reported_chain(report):
    """The one path of a report and the chain of two_nets.spef that it must follow."""
    [path] = routed.read_paths(report)
    return path, routed.chain(routed.read_spef(CASES / "two_nets.spef"), "a", "y")


def test_path_against_chain_and_arrivals():
    path, found = reported_chain(CASES / "path.rpt")
    routed.check_path(path, found, routed.read_arrivals(CASES / "arrivals.txt"))


@pytest.mark.parametrize("old, new, message", [
    ("^ u1/Y", "v u1/Y", "an inverter"),
    ("0.0372 ^ y (out)", "0.0372 v y (out)", "across the output net"),
])
def test_path_of_wrong_sense_fails(tmp_path, old, new, message):
    (tmp_path / "path.rpt").write_text((CASES / "path.rpt").read_text().replace(old, new))
    path, found = reported_chain(tmp_path / "path.rpt")
    with pytest.raises(RoutedError, match=message):
        routed.check_path(path, found, routed.read_arrivals(CASES / "arrivals.txt"))


# The report's last point is at 0.0372 ns, and the arrivals file may differ by one report step
# (0.1 ps).
@pytest.mark.parametrize("rise", [3.728e-11, 3.712e-11])
def test_path_within_a_report_step_of_the_arrivals_file(rise):
    path, found = reported_chain(CASES / "path.rpt")
    routed.check_path(path, found, {("y", "rise"): ("a", rise), ("y", "fall"): ("a", 3.65e-11)})


@pytest.mark.parametrize("rise", [3.732e-11, 3.708e-11, 3.74e-11])
def test_path_past_the_arrivals_file_fails(rise):
    path, found = reported_chain(CASES / "path.rpt")
    arrivals = {("y", "rise"): ("a", rise), ("y", "fall"): ("a", 3.65e-11)}
    with pytest.raises(RoutedError, match="the arrivals file at"):
        routed.check_path(path, found, arrivals)


# DECK
def test_deck_loads_every_net_with_its_total(tmp_path):
    found = routed.chain(routed.read_spef(CASES / "two_nets.spef"), "a", "y")
    text = ChainDeck(found, TYPICAL, NETLIST, tmp_path).text()
    lines = text.splitlines()
    assert "cn0 n0 0 1.750000e-15" in lines
    assert "cn1 n1 0 2.500000e-15" in lines
    assert "cload n1 0 5.000000e-15" in lines
    assert "xdrive ramp n0 vdd vss mu_inv_1" in lines
    assert "xstage0 n0 n1 vdd vss mu_inv_1" in lines
    assert ".lib cornerMOSlv.lib mos_tt" in lines
    assert not any(line.lower().startswith("r") for line in lines)


# MEASUREMENT
# One cell: the ramp rises at 0.1 ns and falls at 2.1 ns. Each node moves linearly between two
# corners, so its 50 % point is their middle: after the rise the unloaded copy falls at
# 0.105 ns, n0 falls at 0.110 ns and n1 rises at 0.120 ns; after the fall they cross at 2.104,
# 2.111 and 2.120 ns.
CORNERS_OF = {
    "v(ramp)": [(0, 0), (0.1, 0), (0.101, VDD), (2.1, VDD), (2.101, 0), (4.1, 0)],
    "v(idle)": [(0, VDD), (0.101, VDD), (0.109, 0), (2.101, 0), (2.107, VDD), (4.1, VDD)],
    "v(n0)": [(0, VDD), (0.104, VDD), (0.116, 0), (2.104, 0), (2.118, VDD), (4.1, VDD)],
    "v(n1)": [(0, 0), (0.110, 0), (0.130, VDD), (2.112, VDD), (2.128, 0), (4.1, 0)],
}


def synthetic_deck(folder, corners_of):
    deck = ChainDeck(Chain(["a", "y"], ["u1"], [1e-15, 1e-15]), TYPICAL, NETLIST, folder)
    times = sorted({time for points in corners_of.values() for time, _ in points})
    columns = {name: np.interp(times, *zip(*points)) for name, points in corners_of.items()}
    rows = [" ".join(f"{value:.9e}" for value in (time * NS, *(columns[name][index] for name in deck.columns)))
            for index, time in enumerate(times)]
    folder.mkdir(parents=True, exist_ok=True)
    deck.waveform.write_text("\n".join([" ".join(["time", *deck.columns]), *rows]) + "\n")
    return deck


def test_arrivals_from_the_unloaded_copy(tmp_path):
    figures = routed.measure(synthetic_deck(tmp_path, CORNERS_OF), VDD)
    assert figures.arrival(1, "rise") == pytest.approx(15 * PS, rel=1e-9)
    assert figures.arrival(1, "fall") == pytest.approx(16 * PS, rel=1e-9)
    assert figures.arrival(0, "fall") == pytest.approx(5 * PS, rel=1e-9)
    assert figures.arrival(0, "rise") == pytest.approx(7 * PS, rel=1e-9)


def resting_short(short):
    """n0 resting low and n1 resting high, each a share of VDD short of its rail between the ramps."""
    low, high = short * VDD, (1 - short) * VDD
    return dict(CORNERS_OF, **{
        "v(n0)": [(0, VDD), (0.104, VDD), (0.116, low), (2.104, low), (2.118, VDD), (4.1, VDD)],
        "v(n1)": [(0, 0), (0.110, 0), (0.130, high), (2.112, high), (2.128, 0), (4.1, 0)],
    })


def test_chain_resting_just_inside_its_rails(tmp_path):
    assert routed.SETTLED == 0.02
    routed.measure(synthetic_deck(tmp_path, resting_short(0.017)), VDD)


@pytest.mark.parametrize("column", ["v(n0)", "v(n1)"])
def test_chain_resting_just_past_its_rail_fails(tmp_path, column):
    corners_of = dict(CORNERS_OF, **{column: resting_short(0.025)[column]})
    with pytest.raises(MeasurementError, match=rf"{re.escape(column)} at .* not settled"):
        routed.measure(synthetic_deck(tmp_path, corners_of), VDD)


def test_unsettled_chain_fails(tmp_path):
    late = dict(CORNERS_OF, **{"v(n1)": [(0, 0), (0.110, 0), (2.2, VDD), (2.3, 0), (4.1, 0)]})
    with pytest.raises(MeasurementError, match="not settled"):
        routed.measure(synthetic_deck(tmp_path, late), VDD)


# COMPARISON
def row(edge, difference):
    return Row("arrival", edge, 100 * PS * (1 + difference), 100 * PS)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
def test_tolerance_limit(edge, sign):
    assert row(edge, sign * (TOLERANCE - 1e-4)).passed
    assert not row(edge, sign * (TOLERANCE + 1e-4)).passed


@pytest.mark.parametrize("rise, fall", [(0.02, -0.04), (-0.04, 0.02)])
def test_worst_of_two(rise, fall):
    rows = [row("rise", rise), row("fall", fall)]
    expected = rows[0] if abs(rise) > abs(fall) else rows[1]
    assert routed.worst(rows) is expected
    assert routed.worst(rows[::-1]) is expected


@pytest.mark.parametrize("rise, fall", [(0.01, TOLERANCE + 1e-4), (TOLERANCE + 1e-4, 0.01)])
def test_one_miss_of_two(rise, fall):
    rows = [row("rise", rise), row("fall", fall)]
    assert routed.misses(rows) == [rows[0] if rise > fall else rows[1]]


def edge_row(error):
    """A rise less fall row whose STA figure is error s off a 4 ps difference."""
    return Row("rise less fall", "both", 4 * PS + error, 4 * PS, absolute=True)


@pytest.mark.parametrize("sign", [1, -1])
def test_edge_tolerance_limit(sign):
    assert edge_row(sign * (EDGE_TOLERANCE - 0.01 * PS)).passed
    assert not edge_row(sign * (EDGE_TOLERANCE + 0.01 * PS)).passed


def test_swapped_edges_miss():
    # STA with rise and fall exchanged gives -4 ps against ngspice's 4 ps
    assert not Row("rise less fall", "both", -4 * PS, 4 * PS, absolute=True).passed


@pytest.mark.parametrize("arrival, edge", [(0.04, 0.5 * PS), (0.02, 1.5 * PS)])
def test_worst_across_kinds(arrival, edge):
    rows = [row("rise", arrival), edge_row(edge)]
    expected = rows[0] if arrival / TOLERANCE > edge / EDGE_TOLERANCE else rows[1]
    assert routed.worst(rows) is expected
    assert routed.worst(rows[::-1]) is expected


@pytest.mark.parametrize("rise, fall", [(100, 100 + 1.01), (100 + 1.01, 100)])
def test_edges_apart(rise, fall):
    routed.distinct_edges("point", rise * PS, fall * PS)


@pytest.mark.parametrize("rise, fall", [(100, 100 + 0.99), (100 + 0.99, 100)])
def test_edges_too_close_fail(rise, fall):
    with pytest.raises(RoutedError, match="swapped edge would pass"):
        routed.distinct_edges("point", rise * PS, fall * PS)


def run_command(monkeypatch, rows):
    monkeypatch.setattr(routed, "compare", lambda build, corner, chain: Comparison("test", rows, []))
    monkeypatch.setattr(sys, "argv", ["muxlet", "routed-timing", "--corner", "typ_1p20V_25C"])
    command.main()


def test_command_exits_on_a_miss(monkeypatch):
    with pytest.raises(SystemExit) as exit_status:
        run_command(monkeypatch, [row("rise", 0.01), row("fall", TOLERANCE + 1e-4)])
    assert "1 of 2 figures beyond the tolerance" in str(exit_status.value.code)


def test_command_passes_inside_the_tolerance(monkeypatch, capsys):
    run_command(monkeypatch, [row("rise", 0.01), row("fall", -0.02)])
    assert "worst: arrival fall, -2.00%" in capsys.readouterr().out


# ROUTED BLOCK
@pytest.mark.parametrize("corner", CORNERS)
def test_routed_block_chain_0(tmp_path, corner):
    inputs = ["block/6_final.spef", f"block/reports/arrivals_{corner}.txt", f"block/reports/paths_{corner}.rpt",
              "extracted/mu_inv_1.spice"]
    library = BUILD / "lib" / f"muxlet_{corner}.lib"
    missing = [name for name in inputs if not (BUILD / name).is_file()]
    if missing or not library.is_file():
        pytest.fail(f"no {', '.join(missing) or library.name} in build/, which make builds")

    # OpenSTA's figures must come from the Liberty of the netlist that is simulated here
    arrivals = BUILD / inputs[1]
    netlist = BUILD / inputs[3]
    if not netlist.stat().st_mtime <= library.stat().st_mtime <= arrivals.stat().st_mtime:
        pytest.fail(f"{arrivals.name} is older than {library.name} or {library.name} than {netlist.name}: "
                    f"run make")

    for name in inputs:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(BUILD / name, tmp_path / name)
    comparison = routed.compare(tmp_path, corner, 0)
    print(routed.table(comparison))
    assert not routed.misses(comparison.rows), routed.table(comparison)


# CONSTRAINTS
def test_deck_follows_the_block_constraints():
    words = (Path(__file__).resolve().parents[1] / "block" / "chains.sdc").read_text().split()
    for option in ("-input_transition_rise", "-input_transition_fall"):
        assert float(words[words.index(option) + 1]) * 1e-9 == pytest.approx(routed.DRIVER_SLEW)
    assert words[words.index("-lib_cell") + 1] == routed.CELL
    assert float(words[words.index("set_load") + 1]) * 1e-12 == pytest.approx(routed.OUTPUT_LOAD)
