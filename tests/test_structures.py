from pathlib import Path
from types import SimpleNamespace

import gdstk

from muxlet import cdl, structures
from muxlet import template as tp

ROOT = Path(__file__).resolve().parent.parent


def test_limits_cdl_matches_declaration():
    declared = SimpleNamespace(NAME=structures.LIMITS, PINS=structures.LIMITS_PINS,
                               DEVICES=structures.LIMITS_DEVICES)
    assert cdl.compare(cdl.read_subckt(ROOT / "cells" / "mu_limits.cdl"), declared) == []


def test_limits_devices_fill_the_rows():
    nmos = [device for device in structures.LIMITS_DEVICES if device.model == "sg13_lv_nmos"]
    pmos = [device for device in structures.LIMITS_DEVICES if device.model == "sg13_lv_pmos"]
    assert all(abs(device.w - (tp.NMOS_ACTIVE_TOP - tp.NMOS_ACTIVE_BOTTOM)) < 1e-9 for device in nmos)
    assert all(abs(device.w - (tp.PMOS_ACTIVE_TOP - tp.PMOS_ACTIVE_BOTTOM)) < 1e-9 for device in pmos)


def test_rows_start_and_end_with_taps():
    for plan in structures.ROW_PLAN:
        assert plan[0] == plan[-1] == "mu_tap"


def test_rows_are_flipped_and_abutted(tmp_path):
    structures.write(tmp_path)
    library = gdstk.read_gds(str(tmp_path / "structures" / f"{structures.ROWS}.gds"))
    top = [cell for cell in library.top_level() if cell.name == structures.ROWS][0]
    rows = {}
    for reference in top.references:
        (x0, y0), (x1, y1) = reference.bounding_box()
        rows.setdefault(round(y0, 3), []).append((round(x0, 3), round(x1, 3)))
    assert len(rows) == len(structures.ROW_PLAN)
    for spans in rows.values():
        spans.sort()
        assert all(left[1] == right[0] for left, right in zip(spans, spans[1:]))
    flipped = [reference.x_reflection != (abs(reference.rotation) > 1) for reference in top.references]
    assert any(flipped) and not all(flipped)
