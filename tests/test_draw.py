import pytest

from muxlet import template as tp
from muxlet.draw import CONT, METAL2, VIA1, Drawing, Rect, nm, on_grid, row_length


def full_nmos_row():
    return Rect(1000, nm(tp.NMOS_ACTIVE_BOTTOM), 1500, nm(tp.NMOS_ACTIVE_TOP))


def test_signal_column_keeps_off_the_rail():
    cell = Drawing("test", 4)
    metal = cell.diffusion_contacts("Y", 1100, full_nmos_row())
    assert metal.y0 >= nm(tp.SIGNAL_METAL1_BOTTOM)
    assert metal.y1 <= nm(tp.SIGNAL_METAL1_TOP)


def test_supply_column_uses_the_whole_active():
    cell = Drawing("test", 4)
    supply = cell.diffusion_contacts("VSS", 1100, full_nmos_row())
    signal = Drawing("test", 4).diffusion_contacts("Y", 1100, full_nmos_row())
    assert supply.y0 < signal.y0


def test_contacts_on_grid_and_inside():
    cell = Drawing("test", 4)
    active = full_nmos_row()
    cell.diffusion_contacts("VSS", 1100, active)
    cuts = [rect for layer, rect in cell.shapes if layer == CONT]
    assert cuts
    for cut in cuts:
        assert cut.y0 % 5 == 0 and cut.y0 >= active.y0 + 70 and cut.y1 <= active.y1 - 70


def test_no_room_for_a_contact():
    with pytest.raises(ValueError):
        Drawing("test", 4).contact_column(0, 0, 150)


def test_device_row_spacing():
    cell = Drawing("test", 4)
    row = cell.device_row(0, 300, 940, [("contact", "S"), ("gate", "G"), ("contact", "D")])
    (gate_x0, gate_x1, _), = row.gates
    assert gate_x0 == 70 + 160 + 110 and gate_x1 - gate_x0 == 130
    assert row.active.x1 == gate_x1 + 110 + 160 + 70
    assert row_length([("contact", "S"), ("gate", "G"), ("contact", "D")]) == row.active.x1


def test_two_gates_need_a_diffusion_between():
    with pytest.raises(ValueError):
        Drawing("test", 4).device_row(0, 300, 940, [("contact", "S"), ("gate", "A"), ("gate", "B")])


@pytest.mark.parametrize("value, snapped", [(570, 570), (571, 575), (574, 575), (575, 575)])
def test_on_grid(value, snapped):
    assert on_grid(value) == snapped


def test_empty_rectangle():
    with pytest.raises(ValueError):
        Rect(10, 0, 10, 5)


def test_contact_range_off_grid():
    with pytest.raises(ValueError):
        Drawing("test", 4).contact_column(0, 302, 900)


# METAL2 JUMPERS
def enclosure(inner, outer):
    """Enclosure of inner by outer along x and along y."""
    return min(inner.x0 - outer.x0, outer.x1 - inner.x1), min(inner.y0 - outer.y0, outer.y1 - inner.y1)


@pytest.mark.parametrize("upright", [(False, False), (True, False), (False, True)])
def test_jumper_encloses_its_vias(upright):
    cell = Drawing("test", 4)
    landings = cell.jumper("n1", 1000, 500, 2500, upright)
    vias = [rect for layer, rect in cell.shapes if layer == VIA1]
    (strip,) = [rect for layer, rect in cell.shapes if layer == METAL2]
    assert [(via.width, via.height) for via in vias] == [(190, 190)] * 2
    assert [((via.x0 + via.x1) // 2, (via.y0 + via.y1) // 2) for via in vias] == [(1000, 500), (1000, 2500)]
    for via, landing, tall in zip(vias, landings, upright):
        assert enclosure(via, landing) == ((10, 50) if tall else (50, 10))
        side, end = enclosure(via, strip)
        assert side >= 5 and end >= 50
    assert strip.width >= 200
    assert cell.metal2 == [("n1", strip)]
    assert [net for net, rect in cell.metal if rect in landings] == ["n1", "n1"]
