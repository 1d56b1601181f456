from muxlet import template as tp
from muxlet.cells import Device
from muxlet.draw import ACTIV, GATPOLY, Drawing, Rect, nm, row_positions
from rules.sg13g2 import rule

NAME = "mu_xnor2_1"
SITES = 8
CLASS = "CORE"
PINS = {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
FUNCTION = {"Y": "!(A^B)"}
VERILOG = "assign Y = ~(A ^ B);"
WHEN_PINS = ("A", "B")  # both are pass inputs, so each side state gets its own arc
DEVICES = [
    Device("MN0", "sg13_lv_nmos", drain="B_N", gate="B", source="VSS", bulk="VSS", w=0.64, l=0.13),
    Device("MP0", "sg13_lv_pmos", drain="B_N", gate="B", source="VDD", bulk="VDD", w=0.84, l=0.13),
    Device("MN1", "sg13_lv_nmos", drain="X", gate="A", source="B_N", bulk="VSS", w=0.62, l=0.13),
    Device("MP1", "sg13_lv_pmos", drain="X", gate="A", source="B", bulk="VDD", w=0.82, l=0.13),
    Device("MN2", "sg13_lv_nmos", drain="X", gate="B_N", source="A", bulk="VSS", w=0.62, l=0.13),
    Device("MP2", "sg13_lv_pmos", drain="X", gate="B", source="A", bulk="VDD", w=0.82, l=0.13),
    Device("MN3", "sg13_lv_nmos", drain="Y", gate="X", source="VSS", bulk="VSS", w=0.74, l=0.13),
    Device("MP3", "sg13_lv_pmos", drain="Y", gate="X", source="VDD", bulk="VDD", w=1.12, l=0.13),
]

# Three device groups side by side: B's inverter, the XOR core and the output inverter.
# The core's two rows share the A gate, and its transmission gate has a B_N gate under
# a B gate. Signal contacts sit at the inner edge of each row, so two Metal1 channels
# pass every column: mid-N under the NMOS contacts and mid-P over the PMOS contacts.
# X takes both of them from the core to the output inverter, A crosses the middle band,
# B reaches the transmission gate over a poly bridge along the VDD edge, and B_N reaches
# it through a pad below the core's NMOS.
GROUP_GAP = (70, 50)  # nm of field between the groups beyond Act.b, the first for B's pad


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
    n_top = nm(tp.NMOS_ACTIVE_TOP)
    p_bottom = nm(tp.PMOS_ACTIVE_BOTTOM)
    out_n_bottom = nm(tp.NMOS_ACTIVE_BOTTOM)
    n_contact = (n_top - enclose - contact, n_top - enclose)
    p_contact = (p_bottom + enclose, p_bottom + enclose + contact)
    low = (nm(tp.SIGNAL_METAL1_BOTTOM), nm(tp.SIGNAL_METAL1_BOTTOM) + wire)  # B_N's pad and wire below the core
    mid_n = (out_n_bottom + enclose + contact + space, out_n_bottom + enclose + contact + space + wire)
    mid_p = (p_contact[1] + space, p_contact[1] + space + wire)
    top = (nm(tp.SIGNAL_METAL1_TOP) - 2 * half_via, nm(tp.SIGNAL_METAL1_TOP))  # B's wire, wide enough for a via
    middle = nm(tp.metal1_tracks()[3])
    band = (middle - contact // 2, middle + contact // 2)  # gate pads
    band_wire = (middle - half_via, middle + half_via)
    bridge = (nm(tp.ROW_HEIGHT - tp.POLY_MARGIN - rule("poly_width")), nm(tp.ROW_HEIGHT - tp.POLY_MARGIN))
    if mid_n[0] - low[1] < space or n_contact[0] - mid_n[1] < space:
        raise ValueError(f"{NAME}: no room for the channel under the NMOS contacts")
    core_n = (low[1] + to_active, n_top)
    core_p = (p_bottom, top[1] - contact - to_active)
    for device in ("MN1", "MN2"):
        if core_n[1] - core_n[0] < nm(devices[device].w):
            raise ValueError(f"{NAME}: {device} does not fit over B_N's pad")
    for device in ("MP1", "MP2"):
        if core_p[1] - core_p[0] < nm(devices[device].w):
            raise ValueError(f"{NAME}: {device} does not fit under B's pad")

    # COLUMNS
    inverter_b = [("contact", "B_N"), ("gate", "B"), ("contact", "VDD")]
    core = [("contact", "B"), ("gate", "A"), ("contact", "X"), ("gate", "B"), ("contact", "A")]
    output = [("contact", "VDD"), ("gate", "X"), ("contact", "Y")]
    x0 = nm(tp.PACTIVE_MARGIN)
    b_gates, b_columns, b_end = row_positions(x0, inverter_b)
    core_start = b_end + nm(rule("active_space")) + GROUP_GAP[0]
    c_gates, c_columns, c_end = row_positions(core_start, core)
    out_start = c_end + nm(rule("active_space")) + GROUP_GAP[1]
    o_gates, o_columns, o_end = row_positions(out_start, output)
    if o_end + nm(tp.PACTIVE_MARGIN) > cell.width:
        raise ValueError(f"{NAME}: the rows are {o_end} nm long, the cell is {cell.width} nm wide")
    c0, c1 = b_columns[0][:2], b_columns[1][:2]
    c2, c3, c4 = (column[:2] for column in c_columns)
    c5, c6 = o_columns[0][:2], o_columns[1][:2]
    g1, g2, g3, g4 = b_gates[0][:2], c_gates[0][:2], c_gates[1][:2], o_gates[0][:2]

    # ACTIVES
    def active(x_start, x_end, device, bottom=None, top=None):
        width = nm(devices[device].w)
        y0 = bottom if bottom is not None else top - width
        return cell.rect(ACTIV, Rect(x_start, y0, x_end, y0 + width))

    active(x0, b_end, "MN0", top=n_top)
    active(x0, b_end, "MP0", bottom=p_bottom)
    active(core_start, c_end, "MN1", top=core_n[1])
    active(core_start, c_end, "MP1", bottom=core_p[0])
    active(out_start, o_end, "MN3", bottom=nm(tp.NMOS_ACTIVE_BOTTOM))
    active(out_start, o_end, "MP3", top=nm(tp.PMOS_ACTIVE_TOP))
    out_n_top = out_n_bottom + nm(devices["MN3"].w)
    out_p_top = nm(tp.PMOS_ACTIVE_TOP)
    out_p_bottom = out_p_top - nm(devices["MP3"].w)
    b_p_top = p_bottom + nm(devices["MP0"].w)

    # CONTACTS
    def contacts(net, column, y0, y1, ends="x"):
        """Contacts of one column between y0 and y1 with their Metal1, whose end caps
        lie along x or along y."""
        extent = cell.contact_column(column[0], y0, y1)
        grow = (endcap, 0) if ends == "x" else (0, endcap)
        return cell.wire(net, extent.grown(*grow))

    # SUPPLIES
    vss_b = contacts("VSS", c0, *n_contact, ends="y")
    cell.wire("VSS", Rect(vss_b.x0, 0, vss_b.x1, vss_b.y1))
    vdd_b = contacts("VDD", c1, p_contact[1] + space, b_p_top - enclose, ends="y")
    cell.wire("VDD", Rect(vdd_b.x0, vdd_b.y0, vdd_b.x1, cell.height))
    vss_out = contacts("VSS", c5, out_n_bottom + enclose, out_n_bottom + enclose + contact)
    cell.wire("VSS", Rect(vss_out.x0, 0, vss_out.x1, vss_out.y1))
    vdd_out = contacts("VDD", c5, out_p_top - enclose - contact, out_p_top - enclose)
    cell.wire("VDD", Rect(vdd_out.x0, vdd_out.y0, vdd_out.x1, cell.height))
    if mid_n[0] - vss_out.y1 < space or vdd_out.y0 - mid_p[1] < space:
        raise ValueError(f"{NAME}: the output inverter's supply contacts block a channel")

    # B_N: B's inverter, the core's NMOS source and the transmission gate's NMOS gate
    b_n_p = contacts("B_N", c0, *p_contact)
    cell.wire("B_N", Rect(c0[0], band[0], c0[1], b_n_p.y1))
    cell.wire("B_N", Rect(c0[0], band[0], c1[1], band[1]))
    b_n_n = contacts("B_N", c1, *n_contact)
    cell.wire("B_N", Rect(c1[0], b_n_n.y0, c1[1], band[1]))
    core_b_n = contacts("B_N", c2, *n_contact)
    cell.wire("B_N", Rect(b_n_n.x0, n_contact[0], core_b_n.x1, n_contact[1]))
    pad = cell.gate_contact("B_N", (g3[0] + g3[1]) // 2, (low[0] + low[1]) // 2).grown(-poly_enclose)
    cell.wire("B_N", Rect(c2[0], low[0], pad.x1 + endcap, low[1]))
    cell.wire("B_N", Rect(c2[0], low[0], c2[1], n_contact[1]))

    # X: core drain to the output inverter's gate, over both channels
    x_n = contacts("X", c3, *n_contact)
    x_p = contacts("X", c3, *p_contact)
    cell.wire("X", Rect(c3[0], mid_n[0], c3[1], x_n.y1))
    cell.wire("X", Rect(c3[0], x_p.y0, c3[1], mid_p[1]))
    cell.wire("X", Rect(c3[0], mid_n[0], c5[1], mid_n[1]))
    cell.wire("X", Rect(c3[0], mid_p[0], c5[1], mid_p[1]))
    cell.wire("X", Rect(c5[0], mid_n[0], c5[1], mid_p[1]))

    # output pin, widened to the last Metal2 track
    track = nm(tp.metal2_tracks(cell.width / 1000)[-1])
    y_n = contacts("Y", c6, out_n_bottom + enclose, out_n_top - enclose, ends="y")
    y_p = contacts("Y", c6, out_p_bottom + enclose, out_p_top - enclose, ends="y")
    output_pin = cell.pin("Y", Rect(c6[0], max(y_n.y0, nm(tp.SIGNAL_METAL1_BOTTOM)), track + half_via,
                                    min(y_p.y1, nm(tp.SIGNAL_METAL1_TOP))), "OUTPUT")

    # output inverter's gate pad, off its gate towards the supply column
    pad = cell.gate_contact("X", output_pin.x0 - space - endcap - contact // 2, (band[0] + band[1]) // 2)
    pad = pad.grown(-poly_enclose)
    cell.wire("X", Rect(c5[0], band_wire[0], pad.x1 + endcap, band_wire[1]))

    # A: transmission gate source in both rows, the core's gate through the middle band
    a_n = contacts("A", c4, *n_contact)
    a_p = contacts("A", c4, *p_contact)
    pad = cell.gate_contact("A", (g2[0] + g2[1]) // 2, (band[0] + band[1]) // 2).grown(-poly_enclose)
    cell.pin("A", Rect(pad.x0 - endcap, band_wire[0], a_n.x1, band_wire[1]), "INPUT")
    cell.wire("A", Rect(c4[0], a_n.y0, c4[1], a_p.y1))

    # B: the core's PMOS source and a pad on the poly bridge
    b_p = contacts("B", c2, *p_contact)
    # Gat.b to the A gate's end cap on one side, Cnt.e to B's inverter on the other
    pad_x = g2[0] - nm(rule("poly_space")) - poly_enclose - contact // 2
    if pad_x - contact // 2 - b_end < to_active:
        raise ValueError(f"{NAME}: B's pad is too close to B's inverter")
    pad = cell.gate_contact("B", pad_x, top[1] - contact // 2).grown(-poly_enclose)
    cell.rect(GATPOLY, Rect(pad.x0 - poly_enclose, pad.y0, pad.x1 + poly_enclose, bridge[1]))
    cell.wire("B", Rect(c2[0], b_p.y0, c2[1], top[1]))
    track = min(nm(x) for x in tp.metal2_tracks(cell.width / 1000) if nm(x) > c2[1])
    cell.pin("B", Rect(pad.x0 - endcap, top[0], track + half_via, top[1]), "INPUT")

    # GATES
    def line(span, y0, y1):
        cell.gate(span[0], y0, y1)

    line(g1, n_top - nm(devices["MN0"].w) - poly_endcap, bridge[1])
    line(g2, core_n[0] - poly_endcap, core_p[0] + nm(devices["MP1"].w) + poly_endcap)
    line(g3, low[0] - poly_enclose, core_n[1] + poly_endcap)  # B_N, to its pad below
    line(g3, core_p[0] - poly_endcap, bridge[1])  # B, to the bridge
    line(g4, out_n_bottom - poly_endcap, out_p_top + poly_endcap)
    cell.rect(GATPOLY, Rect(g1[0], bridge[0], g3[1], bridge[1]))
    return cell
