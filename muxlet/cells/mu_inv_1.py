from muxlet import template as tp
from muxlet.cells import Device
from muxlet.draw import GATPOLY, Drawing, Rect, nm, row_length
from rules.sg13g2 import rule

NAME = "mu_inv_1"
SITES = 3
CLASS = "CORE"
PINS = {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
FUNCTION = {"Y": "!A"}
VERILOG = "assign Y = ~A;"
DEVICES = [
    Device("MN0", "sg13_lv_nmos", drain="Y", gate="A", source="VSS", bulk="VSS", w=0.74, l=0.13),
    Device("MP0", "sg13_lv_pmos", drain="Y", gate="A", source="VDD", bulk="VDD", w=1.12, l=0.13),
]


def draw():
    cell = Drawing(NAME, SITES)
    cell.boundary()
    cell.wells()
    cell.rails()
    nmos, pmos = DEVICES
    m2_tracks = [nm(x) for x in tp.metal2_tracks(cell.width / 1000)]
    m1_tracks = [nm(y) for y in tp.metal1_tracks()]
    space = nm(rule("metal1_space"))
    half_via = nm(rule("via1_size")) // 2 + nm(rule("metal1_enclose_via1"))

    # input pin on the middle Metal1 track, wide enough for a Via1 there
    contact_y = m1_tracks[3]
    pin_low, pin_high = contact_y - half_via, contact_y + half_via

    # device rows against the right margin and against the template's active limits next to the
    # gate contact band; the input pin runs between the supply columns, M1.b from both
    n_items = [("contact", nmos.source), ("gate", nmos.gate), ("contact", nmos.drain)]
    p_items = [("contact", pmos.source), ("gate", pmos.gate), ("contact", pmos.drain)]
    x0 = cell.width - nm(tp.PACTIVE_MARGIN) - row_length(n_items)
    n_top = nm(tp.NMOS_ACTIVE_TOP)
    p_bottom = nm(tp.PMOS_ACTIVE_BOTTOM)
    if p_bottom + nm(pmos.w) > nm(tp.PMOS_ACTIVE_TOP):
        raise ValueError(f"{NAME}: a PMOS of {pmos.w} um does not fit under the template's active top")
    n_row = cell.device_row(x0, n_top - nm(nmos.w), n_top, n_items)
    p_row = cell.device_row(x0, p_bottom, p_bottom + nm(pmos.w), p_items)

    # supply straps
    n_source = cell.metal_of("VSS", n_row)
    p_source = cell.metal_of("VDD", p_row)
    if p_source.y0 - pin_high < space or pin_low - n_source.y1 < space:
        raise ValueError(f"{NAME}: the input pin breaks M1.b to a supply column")
    cell.wire("VSS", Rect(n_source.x0, 0, n_source.x1, n_source.y1))
    cell.wire("VDD", Rect(p_source.x0, p_source.y0, p_source.x1, cell.height))

    # output pin on the last Metal2 track
    n_drain = cell.metal_of("Y", n_row)
    p_drain = cell.metal_of("Y", p_row)
    track = m2_tracks[-1]
    output = cell.pin("Y", Rect(min(n_drain.x0, track - half_via), n_drain.y0,
                                max(n_drain.x1, track + half_via), p_drain.y1), "OUTPUT")

    # gate, its contact on the first Metal2 track
    endcap = nm(rule("poly_endcap"))
    gate_x0, gate_x1, _ = n_row.gates[0]
    cell.gate(gate_x0, n_row.active.y0 - endcap, p_row.active.y1 + endcap)
    cell.gate_contact("A", m2_tracks[0], contact_y)
    arm = nm(rule("poly_width")) // 2
    cell.rect(GATPOLY, Rect(m2_tracks[0], contact_y - arm, gate_x1, contact_y + arm))

    left = m2_tracks[0] - nm(rule("contact_size")) // 2 - nm(rule("metal1_endcap_contact"))
    cell.pin("A", Rect(left, pin_low, output.x0 - space, pin_high), "INPUT")
    return cell
