from muxlet import template as tp
from muxlet.cells import Device
from muxlet.draw import ACTIV, GATPOLY, Drawing, Rect, nm, row_positions
from rules.sg13g2 import rule

NAME = "mu_xnor2_1"
SITES = 7
CLASS = "CORE"
PINS = {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
FUNCTION = {"Y": "!(A^B)"}
VERILOG = "assign Y = ~(A ^ B);"
WHEN_PINS = ("A", "B")  # both are pass inputs, so each side state gets its own arc
DEVICES = [
    Device("MN0", "sg13_lv_nmos", drain="B_N", gate="B", source="VSS", bulk="VSS", w=0.99, l=0.13),
    Device("MP0", "sg13_lv_pmos", drain="B_N", gate="B", source="VDD", bulk="VDD", w=1.14, l=0.13),
    Device("MN1", "sg13_lv_nmos", drain="X", gate="A", source="B_N", bulk="VSS", w=0.62, l=0.13),
    Device("MP1", "sg13_lv_pmos", drain="X", gate="A", source="B", bulk="VDD", w=0.82, l=0.13),
    Device("MN2", "sg13_lv_nmos", drain="X", gate="B_N", source="A", bulk="VSS", w=0.62, l=0.13),
    Device("MP2", "sg13_lv_pmos", drain="X", gate="B", source="A", bulk="VDD", w=0.82, l=0.13),
    Device("MN3", "sg13_lv_nmos", drain="Y", gate="X", source="VSS", bulk="VSS", w=0.99, l=0.13),
    Device("MP3", "sg13_lv_pmos", drain="Y", gate="X", source="VDD", bulk="VDD", w=1.14, l=0.13),
]

# Two device groups side by side: the XOR core, and B's inverter with the output inverter
# on one supply column. The core's two rows share the A gate, and its transmission gate has
# a B_N gate under a B gate. Signal contacts sit at the inner edge of each row, so two Metal1
# channels pass every column: mid-N under the NMOS contacts and mid-P over the PMOS
# contacts. X takes both of them from the core to the output inverter, and the supply
# contacts of the second group sit at the outer edges so that X can rise between them.
# A crosses the middle band. B reaches the transmission gate along the top of the core and
# B's inverter over a poly bridge along the VDD edge. B_N runs below the core to the
# transmission gate's pad and to a second contact on the drain of B's inverter, whose
# diffusion carries it under X's channel to the contact that B's inverter's PMOS drain
# reaches through the middle band.
GROUP_GAP = 150  # nm of field between the groups beyond Act.b, so that Y's pin reaches the last Metal2 track


def draw():
    cell = Drawing(NAME, SITES)
    cell.boundary()
    cell.wells()
    cell.rails()
    devices = {device.name: device for device in DEVICES}
    contact = nm(rule("contact_size"))
    enclose = nm(rule("active_enclose_contact"))
    wire = nm(rule("metal1_width"))
    endcap = nm(rule("metal1_endcap_contact"))
    poly_enclose = nm(rule("poly_enclose_contact"))
    poly_endcap = nm(rule("poly_endcap"))
    to_active = nm(rule("poly_contact_space_active"))
    space = nm(rule("metal1_space"))
    half_via = nm(rule("via1_size")) // 2 + nm(rule("metal1_enclose_via1"))

    # HEIGHTS
    # signal contacts at the inner edge of each row, supplies at the outer edge
    n_bottom, n_top = nm(tp.NMOS_ACTIVE_BOTTOM), nm(tp.NMOS_ACTIVE_TOP)
    p_bottom, p_top = nm(tp.PMOS_ACTIVE_BOTTOM), nm(tp.PMOS_ACTIVE_TOP)
    low = (n_bottom + enclose, n_bottom + enclose + contact)  # VSS, and B_N below the core
    mid_n = (low[1] + space, low[1] + space + wire)
    n_contact = (n_top - enclose - contact, n_top - enclose)
    p_contact = (p_bottom + enclose, p_bottom + enclose + contact)
    mid_p = (p_contact[1] + space, p_contact[1] + space + wire)
    high = (p_top - enclose - contact, p_top - enclose)  # VDD
    top = (nm(tp.SIGNAL_METAL1_TOP) - 2 * half_via, nm(tp.SIGNAL_METAL1_TOP))  # B's wire, wide enough for a via
    middle = nm(tp.metal1_tracks()[3])
    band = (middle - contact // 2, middle + contact // 2)  # gate pads
    band_wire = (middle - half_via, middle + half_via)
    bridge = (nm(tp.ROW_HEIGHT - tp.POLY_MARGIN - rule("poly_width")), nm(tp.ROW_HEIGHT - tp.POLY_MARGIN))
    if n_contact[0] - mid_n[1] < space or high[0] - mid_p[1] < space:
        raise ValueError(f"{NAME}: no room for the channels between the contacts")
    core_n = (low[1] + to_active, n_top)
    core_p = (p_bottom, top[1] - contact - to_active)
    for device in ("MN1", "MN2"):
        if core_n[1] - core_n[0] < nm(devices[device].w):
            raise ValueError(f"{NAME}: {device} does not fit over B_N's pad")
    for device in ("MP1", "MP2"):
        if core_p[1] - core_p[0] < nm(devices[device].w):
            raise ValueError(f"{NAME}: {device} does not fit under B's pad")
    for device in ("MN0", "MN3"):
        if nm(devices[device].w) != n_top - n_bottom:
            raise ValueError(f"{NAME}: {device} must fill the NMOS row to hold both of its contact heights")
    for device in ("MP0", "MP3"):
        if nm(devices[device].w) != p_top - p_bottom:
            raise ValueError(f"{NAME}: {device} must fill the PMOS row to hold both of its contact heights")

    # COLUMNS
    core = [("contact", "B"), ("gate", "A"), ("contact", "X"), ("gate", "B"), ("contact", "A")]
    inverters = [("contact", "B_N"), ("gate", "B"), ("contact", "VDD"), ("gate", "X"), ("contact", "Y")]
    x0 = nm(tp.PACTIVE_MARGIN)
    c_gates, c_columns, c_end = row_positions(x0, core)
    inverters_start = c_end + nm(rule("active_space")) + GROUP_GAP
    i_gates, i_columns, i_end = row_positions(inverters_start, inverters)
    if i_end + nm(tp.PACTIVE_MARGIN) > cell.width:
        raise ValueError(f"{NAME}: the rows are {i_end} nm long, the cell is {cell.width} nm wide")
    c0, c1, c2 = (column[:2] for column in c_columns)
    c3, c4, c5 = (column[:2] for column in i_columns)
    g1, g2, g3, g4 = (gate[:2] for gate in (*c_gates, *i_gates))

    # ACTIVES
    cell.rect(ACTIV, Rect(x0, core_n[1] - nm(devices["MN1"].w), c_end, core_n[1]))
    cell.rect(ACTIV, Rect(x0, core_p[0], c_end, core_p[0] + nm(devices["MP1"].w)))
    cell.rect(ACTIV, Rect(inverters_start, n_bottom, i_end, n_top))
    cell.rect(ACTIV, Rect(inverters_start, p_bottom, i_end, p_top))

    # CONTACTS
    def contacts(net, column, y0, y1, ends="x"):
        """Contacts of one column between y0 and y1 with their Metal1, whose end caps
        lie along x or along y."""
        extent = cell.contact_column(column[0], y0, y1)
        grow = (endcap, 0) if ends == "x" else (0, endcap)
        return cell.wire(net, extent.grown(*grow))

    # SUPPLIES
    vss = contacts("VSS", c4, *low)
    cell.wire("VSS", Rect(vss.x0, 0, vss.x1, vss.y1))
    vdd = contacts("VDD", c4, *high)
    cell.wire("VDD", Rect(vdd.x0, vdd.y0, vdd.x1, cell.height))

    # X: core drain to the output inverter's gate, over both channels
    x_n = contacts("X", c1, *n_contact)
    x_p = contacts("X", c1, *p_contact)
    cell.wire("X", Rect(c1[0], mid_n[0], c1[1], x_n.y1))
    cell.wire("X", Rect(c1[0], x_p.y0, c1[1], mid_p[1]))
    cell.wire("X", Rect(c1[0], mid_n[0], c4[1], mid_n[1]))
    cell.wire("X", Rect(c1[0], mid_p[0], c4[1], mid_p[1]))
    cell.wire("X", Rect(c4[0], mid_n[0], c4[1], mid_p[1]))

    # output pin, widened to the last Metal2 track
    track = nm(tp.metal2_tracks(cell.width / 1000)[-1])
    y_n = contacts("Y", c5, mid_n[0], n_contact[1], ends="y")
    y_p = contacts("Y", c5, p_contact[0], high[1], ends="y")
    output_pin = cell.pin("Y", Rect(c5[0], y_n.y0, track + half_via, y_p.y1), "OUTPUT")

    # output inverter's gate pad, off its gate towards the supply column
    pad = cell.gate_contact("X", output_pin.x0 - space - contact // 2, middle).grown(-poly_enclose)
    cell.wire("X", Rect(c4[0], band[0] - endcap, pad.x1, band[1] + endcap))

    # A: transmission gate source in both rows, the core's gate through the middle band
    a_n = contacts("A", c2, *n_contact)
    a_p = contacts("A", c2, *p_contact)
    pad = cell.gate_contact("A", (g1[0] + g1[1]) // 2, middle).grown(-poly_enclose)
    cell.pin("A", Rect(pad.x0 - endcap, band_wire[0], a_n.x1, band_wire[1]), "INPUT")
    cell.wire("A", Rect(c2[0], a_n.y0, c2[1], a_p.y1))

    # B: the core's PMOS source and a pad on the transmission gate's PMOS gate
    b_p = contacts("B", c0, *p_contact)
    cell.wire("B", Rect(c0[0], b_p.y0, c0[1], top[1]))
    pad = cell.gate_contact("B", (g2[0] + g2[1]) // 2, top[1] - contact // 2).grown(-poly_enclose)
    cell.rect(GATPOLY, Rect(pad.x0 - poly_enclose, pad.y0, pad.x1 + poly_enclose, bridge[1]))
    cell.pin("B", Rect(c0[0], top[0], pad.x1 + endcap, top[1]), "INPUT")

    # B_N: the core's NMOS source, the transmission gate's NMOS gate and both drains of B's
    # inverter, which meet through its NMOS drain
    core_b_n = contacts("B_N", c0, *n_contact)
    cell.wire("B_N", Rect(c0[0], low[0], c0[1], core_b_n.y1))
    pad = cell.gate_contact("B_N", (g2[0] + g2[1]) // 2, (low[0] + low[1]) // 2).grown(-poly_enclose)
    under = contacts("B_N", c3, *low)
    cell.wire("B_N", Rect(c0[0], low[0], under.x1, low[1]))
    b_n_n = contacts("B_N", c3, *n_contact)
    b_n_p = contacts("B_N", c3, *p_contact)
    cell.wire("B_N", Rect(c3[0], b_n_n.y0, c3[1], b_n_p.y1))

    # GATES
    cell.gate(g1[0], core_n[0] - poly_endcap, core_p[0] + nm(devices["MP1"].w) + poly_endcap)
    cell.gate(g2[0], low[0] - poly_enclose, core_n[1] + poly_endcap)  # B_N, to its pad below
    cell.gate(g2[0], core_p[0] - poly_endcap, bridge[1])  # B, to the bridge
    cell.gate(g3[0], n_bottom - poly_endcap, bridge[1])
    cell.gate(g4[0], n_bottom - poly_endcap, p_top + poly_endcap)
    cell.rect(GATPOLY, Rect(g2[0], bridge[0], g3[1], bridge[1]))
    return cell
