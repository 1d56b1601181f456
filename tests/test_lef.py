import re

import pytest

from muxlet import lef
from muxlet.cells import NAMES, module
from muxlet.draw import Drawing, Rect

USES = {"VDD": "POWER", "VSS": "GROUND"}


def rects(text):
    return [Rect(*(round(float(value) * 1000) for value in match))
            for match in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", text)]


def pins(text):
    return re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S)


def obstructions(text, layer="Metal1"):
    found = re.search(r"^  OBS\n(.*?)^  END$", text, re.M | re.S)
    if not found:
        return []
    layers = re.findall(r"^    LAYER (\S+) ;\n((?:      RECT .*\n)*)", found.group(1), re.M)
    return [rect for name, body in layers if name == layer for rect in rects(body)]


def inside(rect, other):
    return other.x0 <= rect.x0 and other.y0 <= rect.y0 and rect.x1 <= other.x1 and rect.y1 <= other.y1


def small_drawing():
    cell = Drawing("mu_small", 2)
    cell.rails()
    cell.pin("A", Rect(100, 1000, 300, 1400), "INPUT")
    cell.wire("n1", Rect(500, 1000, 700, 1400))
    cell.wire("n1", Rect(500, 1100, 600, 1300))
    return cell


# DRAWN CELLS
@pytest.fixture(params=NAMES)
def cell(request):
    declared = module(request.param)
    drawing = declared.draw()
    return declared, drawing, lef.library(drawing, declared.CLASS, list(declared.PINS))


def test_macro_header(cell):
    declared, drawing, text = cell
    size = re.search(r"^  SIZE (\S+) BY (\S+) ;$", text, re.M)
    assert float(size.group(1)) == pytest.approx(declared.SITES * 0.48, abs=1e-9)
    assert float(size.group(2)) == pytest.approx(3.36, abs=1e-9)
    assert "\n  SITE mu_site ;\n" in text
    assert f"\n  CLASS {declared.CLASS} ;\n" in text


def test_pins_in_declared_order(cell):
    declared, drawing, text = cell
    assert [name for name, body in pins(text)] == list(declared.PINS)
    for name, body in pins(text):
        assert f"DIRECTION {declared.PINS[name]} ;" in body
        assert f"USE {USES.get(name, 'SIGNAL')} ;" in body
        assert ("SHAPE ABUTMENT ;" in body) == (name in USES)


def test_pin_or_obstruction_covers_its_metal(cell):
    declared, drawing, text = cell
    shapes = {name: rects(body) for name, body in pins(text)}
    hidden = obstructions(text)
    for net, rect in drawing.metal:
        covering = shapes[net] if net in declared.PINS else hidden
        assert any(inside(rect, other) for other in covering), (net, rect)


def test_obstruction_only_over_internal_nets(cell):
    declared, drawing, text = cell
    internal = [rect for net, rect in drawing.metal if net not in declared.PINS]
    assert len(obstructions(text)) <= len(internal)
    assert ("OBS" in text) == bool(internal)


def pin_layer(body, layer):
    return [rect for name, shapes in re.findall(r"^      LAYER (\S+) ;\n((?:        RECT .*\n)*)", body, re.M)
            if name == layer for rect in rects(shapes)]


def test_every_metal2_shape_in_its_pin_or_an_obstruction(cell):
    declared, drawing, text = cell
    hidden = obstructions(text, "Metal2")
    ports = {name: pin_layer(body, "Metal2") for name, body in pins(text)}
    for net, rect in drawing.metal2:
        covering = ports[net] if net in declared.PINS else hidden
        assert any(inside(rect, other) for other in covering), (net, rect)
    assert ("LAYER Metal2 ;" in text) == bool(drawing.metal2)


# HAND-DRAWN CELL
def test_jumper_of_a_pin_is_in_the_pin():
    drawing = small_drawing()
    drawing.jumper("A", 1000, 500, 2500)
    text = lef.library(drawing, "CORE", ["A", "VDD", "VSS"])
    body = dict(pins(text))["A"]
    assert pin_layer(body, "Metal2") == [Rect(900, 500 - 95 - 50, 1100, 2500 + 95 + 50)]
    assert len(pin_layer(body, "Metal1")) == 3  # the pin and both landings
    assert obstructions(text, "Metal2") == []
    assert obstructions(text) == [Rect(500, 1000, 700, 1400)]


def test_jumper_of_an_internal_net_is_metal2_obstruction():
    drawing = small_drawing()
    drawing.jumper("n1", 600, 500, 2500)
    text = lef.library(drawing, "CORE", ["A", "VDD", "VSS"])
    assert obstructions(text, "Metal2") == [Rect(500, 500 - 95 - 50, 700, 2500 + 95 + 50)]
    assert pin_layer(dict(pins(text))["A"], "Metal2") == []


def test_internal_net_is_obstruction():
    text = lef.library(small_drawing(), "CORE", ["A", "VDD", "VSS"])
    assert obstructions(text) == [Rect(500, 1000, 700, 1400)]
    assert [name for name, body in pins(text)] == ["A", "VDD", "VSS"]


@pytest.mark.parametrize("order", [["A", "B", "VDD", "VSS"], ["VDD", "VSS"], ["A", "A", "VDD", "VSS"]])
def test_pin_lists_disagree(order):
    with pytest.raises(ValueError):
        lef.library(small_drawing(), "CORE", order)


# OUTER
def test_outer_drops_contained():
    big, small = Rect(0, 0, 10, 10), Rect(2, 2, 5, 5)
    assert lef.outer([big, small]) == [big]
    assert lef.outer([small, big]) == [big]


def test_outer_keeps_equal_once():
    first, second, apart = Rect(0, 0, 10, 10), Rect(0, 0, 10, 10), Rect(20, 0, 30, 10)
    assert lef.outer([first, second, apart]) == [first, apart]
    assert lef.outer([apart, second, first]) == [apart, second]
    assert lef.outer([first, second, first]) == [first]
