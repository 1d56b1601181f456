import os
import re
from pathlib import Path

import pytest

from muxlet import template as tp
from muxlet.kitrules import deck_value

TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


@pytest.fixture
def kit(deck):
    return lambda citation: deck_value(deck, citation)


def pitch(layer):
    text = (Path(os.environ["PDK_ROOT"]) / TECH_LEF).read_text()
    block = re.search(rf"^LAYER {layer}\s*$(.*?)^END {layer}\s*$", text, re.M | re.S)
    assert block, f"no LAYER {layer} in the technology LEF"
    return float(re.search(r"^\s*PITCH\s+([0-9.]+)\s*;", block.group(1), re.M).group(1))


def same(value, expected):
    return value == pytest.approx(round(expected, 3), abs=1e-9)


# TRACKS
def test_pitches_match_technology_lef():
    assert pitch("Metal1") == 0.42 == tp.METAL1_PITCH
    assert pitch("Metal2") == 0.48 == tp.METAL2_PITCH


def test_row_and_rails(kit):
    assert same(tp.ROW_HEIGHT, 8 * 0.42)
    assert same(tp.SITE_WIDTH, 0.48)
    assert same(tp.RAIL_WIDTH, min(2 * (0.42 - kit("M1.a") / 2 - kit("M1.b")), kit("M1.e_w")))


def test_signal_metal_limits(kit):
    assert same(tp.SIGNAL_METAL1_BOTTOM, tp.RAIL_WIDTH / 2 + kit("M1.b"))
    assert same(tp.SIGNAL_METAL1_TOP, tp.ROW_HEIGHT - tp.RAIL_WIDTH / 2 - kit("M1.b"))
    assert tp.SIGNAL_METAL1_BOTTOM <= tp.metal1_tracks()[0] - kit("M1.a") / 2


# DEVICE ROWS
def test_active_rows(kit):
    assert same(tp.NMOS_ACTIVE_BOTTOM, kit("pSD.j"))
    assert same(tp.NMOS_ACTIVE_TOP, tp.NWELL_BOTTOM - max(kit("NW.d"), kit("pSD.j")))
    assert same(tp.PMOS_ACTIVE_BOTTOM, tp.NWELL_BOTTOM + max(kit("NW.c"), kit("pSD.i")))
    assert same(tp.PMOS_ACTIVE_TOP, tp.ROW_HEIGHT - max(kit("NW.c"), kit("pSD.i")))
    assert same(tp.PMOS_ACTIVE_TOP, 3.05)


def test_gate_contact_band(kit):
    assert same(tp.GATE_CONTACT_BOTTOM, tp.NMOS_ACTIVE_TOP + kit("Cnt.e"))
    assert same(tp.GATE_CONTACT_TOP, tp.PMOS_ACTIVE_BOTTOM - kit("Cnt.e"))


def test_side_margins(kit):
    assert same(tp.ACTIVE_MARGIN, kit("Act.b") / 2)
    assert same(tp.PACTIVE_MARGIN, max(kit("Act.b") / 2, kit("pSD.c")))
    assert same(tp.POLY_MARGIN, kit("Gat.b") / 2)
    assert same(tp.METAL1_MARGIN, kit("M1.b") / 2)


# TAPS
def test_taps(kit):
    assert tp.TAP_SITES == 2
    assert 2 * kit("NW.e") + kit("Act.a") <= tp.TAP_WIDTH
    assert 2 * kit("NW.e") + kit("Act.a") > tp.SITE_WIDTH
    assert same(tp.TAP_WIDTH, 2 * 0.48)
    assert tp.TAP_DISTANCE + tp.TAP_WIDTH / 2 <= kit("LU.a")


# CHECK
def test_check_passes():
    assert tp.check() == []


# each limit of check() at its value and just past it
@pytest.mark.parametrize("name, inside, outside", [
    ("TAP_DISTANCE", 19.52, 19.6),
    ("GATE_CONTACT_TOP", tp.GATE_CONTACT_BOTTOM + 0.16, tp.GATE_CONTACT_BOTTOM + 0.155),
    ("NMOS_ACTIVE_TOP", tp.NMOS_ACTIVE_BOTTOM + 0.15, tp.NMOS_ACTIVE_BOTTOM + 0.145),
    ("PMOS_ACTIVE_TOP", tp.PMOS_ACTIVE_BOTTOM + 0.15, tp.PMOS_ACTIVE_BOTTOM + 0.145),
    ("NMOS_ACTIVE_BOTTOM", 0.105, 0.1),
])
def test_check_limits(monkeypatch, name, inside, outside):
    monkeypatch.setattr(tp, name, inside)
    assert tp.check() == []
    monkeypatch.setattr(tp, name, outside)
    assert len(tp.check()) == 1


# OUTPUT
def test_site_lef():
    text = tp.site_lef()
    for line in ["SITE mu_site", "CLASS CORE ;", "SYMMETRY Y ;", "SIZE 0.480 BY 3.360 ;", "END mu_site"]:
        assert line in text


def test_write(tmp_path):
    tp.write(tmp_path)
    assert (tmp_path / "lef" / "mu_site.lef").read_text() == tp.site_lef()
    table = (tmp_path / "doc" / "template.md").read_text().splitlines()
    assert "muxlet/template.py" in table[0]
    assert "| row height | 3.360 |" in "\n".join(table)
