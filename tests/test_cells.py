import re
from pathlib import Path

import pytest

from muxlet import cdl
from muxlet.cells import NAMES, module
from muxlet.kitrules import deck_value

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "cdl"
INVERTER = module("mu_inv_1")


# CELL SCHEMATICS
@pytest.mark.parametrize("name", NAMES)
def test_cdl_matches_declaration(name):
    assert cdl.compare(cdl.read_subckt(ROOT / "cells" / f"{name}.cdl"), module(name)) == []


@pytest.mark.parametrize("name", NAMES)
def test_device_sizes(deck, name):
    for device in module(name).DEVICES:
        assert abs(device.w * 100 - round(device.w * 100)) < 1e-6, device.name
        assert device.w >= deck_value(deck, "Act.a") - 1e-9, device.name
        assert device.l == pytest.approx(0.13, abs=1e-9), device.name


# READER
def test_read_good_file():
    subckt = cdl.read_subckt(CASES / "good.cdl")
    assert subckt.name == "mu_inv_1"
    assert subckt.ports == ["A", "Y", "VDD", "VSS"]
    assert subckt.directions == {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    nmos, pmos = subckt.devices
    assert (nmos.name, nmos.model, nmos.drain, nmos.gate, nmos.source, nmos.bulk) == \
        ("MN0", "sg13_lv_nmos", "Y", "A", "VSS", "VSS")
    assert (nmos.w, nmos.l, nmos.m, nmos.ng) == pytest.approx((0.74, 0.13, 1, 1))
    assert (pmos.w, pmos.l, pmos.m, pmos.ng) == pytest.approx((1.12, 0.13, 1, 1))


@pytest.mark.parametrize("text, value", [("0.64u", 0.64), ("640n", 0.64), ("1.00u", 1.0), ("6.4e-1U", 0.64)])
def test_size(text, value):
    assert cdl.size(text, "test") == pytest.approx(value, abs=1e-12)


@pytest.mark.parametrize("text", ["0.64", "0.64um", "0.64q", "u", "", "0.6.4u"])
def test_size_garbled(text):
    with pytest.raises(cdl.CdlError):
        cdl.size(text, "test")


@pytest.mark.parametrize("name, reason", [
    ("short_mos", "needs a name, drain"),
    ("no_number", "no number"),
    ("bad_unit", "not in u or n"),
    ("no_ends", "no .ENDS"),
    ("no_subckt", "before .SUBCKT"),
    ("empty", "no .SUBCKT"),
    ("unknown_card", "unknown card R0"),
    ("orphan_continuation", "continuation"),
    ("missing", "cannot be read"),
])
def test_garbled_file(name, reason):
    with pytest.raises(cdl.CdlError, match=re.escape(reason)):
        cdl.read_subckt(CASES / f"{name}.cdl")


# COMPARISON
def test_compare_good():
    assert cdl.compare(cdl.read_subckt(CASES / "good.cdl"), INVERTER) == []


@pytest.mark.parametrize("name, word", [("wide", "MP0: w"), ("narrow", "MN0: w"),
                                        ("swapped_ports", "ports"), ("swapped_directions", "PININFO"),
                                        ("source_on_vdd", "MN0: source VDD in the CDL, VSS declared"),
                                        ("two_fingers_by_m", "MN0: m=2 ng=1 in the CDL, 1 declared"),
                                        ("two_fingers_by_ng", "MN0: m=1 ng=2 in the CDL, 1 declared")])
def test_compare_finds(name, word):
    problems = cdl.compare(cdl.read_subckt(CASES / f"{name}.cdl"), INVERTER)
    assert problems and all(word in problem for problem in problems)


def test_compare_other_cell():
    problems = cdl.compare(cdl.read_subckt(CASES / "good.cdl"), module("mu_fill_1"))
    assert any("subcircuit mu_inv_1" in problem for problem in problems)
    assert any("MN0: in the CDL" in problem for problem in problems)
