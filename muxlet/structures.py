import math

import gdstk

from muxlet import lef
from muxlet import template as tp
from muxlet.cells import Device, module
from muxlet.draw import ACTIV, GATPOLY, METAL1_TEXT, Drawing, Rect, nm, on_grid, row_length
from rules.sg13g2 import rule

# A test structure, not a library cell: two inverters of full-height devices
# with actives, gate contacts, poly and Metal1 drawn to the edge of every template
# value, placed in flipped rows with taps and fill.
LIMITS = "mu_limits"
ROWS = "mu_template_rows"
LIMITS_SITES = 6
LIMITS_PINS = {"A": "INPUT", "B": "INPUT", "YA": "OUTPUT", "YB": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
LIMITS_DEVICES = [
    Device("MN1", "sg13_lv_nmos", drain="YA", gate="A", source="VSS", bulk="VSS", w=0.99, l=0.13),
    Device("MN2", "sg13_lv_nmos", drain="YB", gate="B", source="VSS", bulk="VSS", w=0.99, l=0.13),
    Device("MP1", "sg13_lv_pmos", drain="YA", gate="A", source="VDD", bulk="VDD", w=1.14, l=0.13),
    Device("MP2", "sg13_lv_pmos", drain="YB", gate="B", source="VDD", bulk="VDD", w=1.14, l=0.13),
]

# cells of each row from left to right; a name ending in "/y" is mirrored about y
ROW_PLAN = [
    ["mu_tap", LIMITS, LIMITS + "/y", "mu_fill_1", LIMITS, "mu_tap"],
    ["mu_tap", "mu_fill_1", LIMITS, "mu_tap", LIMITS + "/y"] + ["mu_fill_1"] * 4 + ["mu_tap"],
    ["mu_tap", LIMITS + "/y", "mu_tap", LIMITS] + ["mu_fill_1"] * 5 + ["mu_tap"],
]


def limits():
    cell = Drawing(LIMITS, LIMITS_SITES)
    cell.boundary()
    cell.wells()
    cell.rails()
    n_bottom, n_top = nm(tp.NMOS_ACTIVE_BOTTOM), nm(tp.NMOS_ACTIVE_TOP)
    p_bottom, p_top = nm(tp.PMOS_ACTIVE_BOTTOM), nm(tp.PMOS_ACTIVE_TOP)
    n_margin, p_margin = nm(tp.ACTIVE_MARGIN), nm(tp.PACTIVE_MARGIN)
    poly_margin, metal_margin = nm(tp.POLY_MARGIN), nm(tp.METAL1_MARGIN)

    # device rows centred, actives stretched to the side margins
    n_items = [("contact", "YA"), ("gate", "A"), ("contact", "VSS"), ("gate", "B"), ("contact", "YB")]
    p_items = [("contact", "YA"), ("gate", "A"), ("contact", "VDD"), ("gate", "B"), ("contact", "YB")]
    x0 = (cell.width - row_length(n_items)) // 2
    n_row = cell.device_row(x0, n_bottom, n_top, n_items)
    p_row = cell.device_row(x0, p_bottom, p_top, p_items)
    cell.rect(ACTIV, Rect(n_margin, n_bottom, cell.width - n_margin, n_top))
    cell.rect(ACTIV, Rect(p_margin, p_bottom, cell.width - p_margin, p_top))

    # supply straps
    vss = cell.metal_of("VSS", n_row)
    vdd = cell.metal_of("VDD", p_row)
    cell.wire("VSS", Rect(vss.x0, 0, vss.x1, vss.y1))
    cell.wire("VDD", Rect(vdd.x0, vdd.y0, vdd.x1, cell.height))

    # gates with end caps, pads at the poly margins and the gate contact band's edges
    endcap = nm(rule("poly_endcap"))
    cut = nm(rule("contact_size"))
    enclose = nm(rule("poly_enclose_contact"))
    arm = nm(rule("poly_width"))
    (a0, a1, _), (b0, b1, _) = n_row.gates
    for x in (a0, b0):
        cell.gate(x, n_bottom - endcap, p_top + endcap)
    band_bottom, band_top = nm(tp.GATE_CONTACT_BOTTOM), nm(tp.GATE_CONTACT_TOP)
    pad_a = cell.gate_contact("A", poly_margin + enclose + cut // 2, band_bottom + cut // 2)
    pad_b = cell.gate_contact("B", cell.width - poly_margin - enclose - cut // 2, band_top - cut // 2)
    cell.rect(GATPOLY, Rect(pad_a.x1 - arm, pad_a.y0 + enclose // 2, a1, pad_a.y0 + enclose // 2 + arm))
    cell.rect(GATPOLY, Rect(b0, pad_b.y1 - enclose // 2 - arm, pad_b.x0 + arm, pad_b.y1 - enclose // 2))

    # gate pins from the side margins, long enough for M1.d
    reach = on_grid(nm(rule("metal1_area")) * 1000 // cut + 1)
    cell.pin("A", Rect(metal_margin, band_bottom, metal_margin + reach, band_bottom + cut), "INPUT")
    cell.pin("B", Rect(cell.width - metal_margin - reach, band_top - cut, cell.width - metal_margin, band_top), "INPUT")

    # outputs join the drain columns across the band
    outputs = {}
    for net in ("YA", "YB"):
        low, high = cell.metal_of(net, n_row), cell.metal_of(net, p_row)
        outputs[net] = cell.pin(net, Rect(low.x0, low.y0, low.x1, high.y1), "OUTPUT")

    # Metal1 on the first and last inner tracks, from the side margin to YA
    half = nm(rule("metal1_width")) // 2
    tracks = tp.metal1_tracks()
    first, last = nm(tracks[0]), nm(tracks[-1])
    cell.wire("YA", Rect(metal_margin, first - half, outputs["YA"].x1, first + half))
    cell.wire("YA", Rect(metal_margin, last - half, outputs["YA"].x1, last + half))
    return cell


def rows_library():
    """The row structure with its own copies of the cells it places."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cells = {LIMITS: limits().gds_cell()}
    for name in ("mu_tap", "mu_fill_1"):
        cells[name] = module(name).draw().gds_cell()
    for cell in cells.values():
        library.add(cell)
    top = gdstk.Cell(ROWS)
    height = tp.ROW_HEIGHT
    for index, plan in enumerate(ROW_PLAN):
        flipped = index % 2 == 1
        x = 0.0
        for entry in plan:
            name, _, mirror = entry.partition("/")
            width = module_width(name)
            # x_reflection mirrors about x; a rotation of 180 degrees after it mirrors about y
            if flipped and mirror:
                reference = gdstk.Reference(cells[name], (x + width, (index + 1) * height), rotation=math.pi)
            elif flipped:
                reference = gdstk.Reference(cells[name], (x, (index + 1) * height), x_reflection=True)
            elif mirror:
                reference = gdstk.Reference(cells[name], (x + width, index * height), rotation=math.pi,
                                            x_reflection=True)
            else:
                reference = gdstk.Reference(cells[name], (x, index * height))
            top.add(reference)
            x += width
    for index in range(len(ROW_PLAN) + 1):
        name = "VSS" if index % 2 == 0 else "VDD"
        top.add(gdstk.Label(name, (tp.SITE_WIDTH, index * height), layer=METAL1_TEXT[0], texttype=METAL1_TEXT[1]))
    library.add(top)
    return library


def module_width(name):
    sites = LIMITS_SITES if name == LIMITS else module(name).SITES
    return round(sites * tp.SITE_WIDTH, 3)


def write(build):
    folder = build / "structures"
    folder.mkdir(parents=True, exist_ok=True)
    drawing = limits()
    drawing.write_gds(folder / f"{LIMITS}.gds")
    (folder / f"{LIMITS}.lef").write_text(lef.library(drawing, "CORE", list(LIMITS_PINS)))
    rows_library().write_gds(str(folder / f"{ROWS}.gds"))
