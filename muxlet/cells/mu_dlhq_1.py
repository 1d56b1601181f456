from muxlet import template as tp
from muxlet.cells import Device
from muxlet.draw import ACTIV, CONT, GATPOLY, Drawing, Rect, nm, on_grid
from rules.sg13g2 import rule

NAME = "mu_dlhq_1"
SITES = 14
CLASS = "CORE"
PINS = {"D": "INPUT", "G": "INPUT", "Q": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
LATCH = {"enable": "G", "data_in": "D"}  # transparent while G is high
FUNCTION = {"Q": "IQ"}
VERILOG = """
reg IQ;
always @(G or D)
  if (G) IQ <= D;
assign Q = IQ;
"""
DEVICES = [
    Device("MN0", "sg13_lv_nmos", drain="D_N", gate="D", source="VSS", bulk="VSS", w=0.99, l=0.13),
    Device("MP0", "sg13_lv_pmos", drain="D_N", gate="D", source="VDD", bulk="VDD", w=1.14, l=0.13),
    Device("MN1", "sg13_lv_nmos", drain="X", gate="G_BB", source="D_N", bulk="VSS", w=0.60, l=0.13),
    Device("MP1", "sg13_lv_pmos", drain="X", gate="G_B", source="D_N", bulk="VDD", w=0.70, l=0.13),
    Device("MN2", "sg13_lv_nmos", drain="Y", gate="X", source="VSS", bulk="VSS", w=0.99, l=0.13),
    Device("MP2", "sg13_lv_pmos", drain="Y", gate="X", source="VDD", bulk="VDD", w=1.14, l=0.13),
    Device("MN3", "sg13_lv_nmos", drain="FB", gate="Y", source="VSS", bulk="VSS", w=0.99, l=0.13),
    Device("MP3", "sg13_lv_pmos", drain="FB", gate="Y", source="VDD", bulk="VDD", w=1.14, l=0.13),
    Device("MN4", "sg13_lv_nmos", drain="X", gate="G_B", source="FB", bulk="VSS", w=0.42, l=0.13),
    Device("MP4", "sg13_lv_pmos", drain="X", gate="G_BB", source="FB", bulk="VDD", w=0.42, l=0.13),
    Device("MN5", "sg13_lv_nmos", drain="Q", gate="X", source="VSS", bulk="VSS", w=0.99, l=0.13),
    Device("MP5", "sg13_lv_pmos", drain="Q", gate="X", source="VDD", bulk="VDD", w=1.14, l=0.13),
    Device("MN6", "sg13_lv_nmos", drain="G_B", gate="G", source="VSS", bulk="VSS", w=0.44, l=0.13),
    Device("MP6", "sg13_lv_pmos", drain="G_B", gate="G", source="VDD", bulk="VDD", w=1.14, l=0.13),
    Device("MN7", "sg13_lv_nmos", drain="G_BB", gate="G_B", source="VSS", bulk="VSS", w=0.99, l=0.13),
    Device("MP7", "sg13_lv_pmos", drain="G_BB", gate="G_B", source="VDD", bulk="VDD", w=1.14, l=0.13),
]

# Three actives. The clock buffer (G_B, G, VSS/VDD, G_B's inverter, G_BB) comes first, then the
# D inverter, both transmission gates and the feedback inverter on one diffusion, then the
# forward and Q inverters. Supply contacts sit at the outer edges and signal contacts at the inner
# ones, so a Metal1 channel runs the length of the cell in each row (mid-N below the NMOS signal
# contacts, mid-P above the PMOS ones), and a vertical may cross the contact rows at a supply
# column only.
#
# The transmission gates are narrow devices against the gate band, so each of their four gates
# has a pad in the field beyond its device: G_BB reaches the input gate's NMOS and G_B its PMOS
# from the clock buffer along mid-N and mid-P. G_B and G_BB cross between the two gates, which no
# single Metal1 layer can hold, so G_B drops to the feedback NMOS pad and G_BB rises to the
# feedback PMOS pad through two short Metal2 jumpers, which the LEF lists as obstructions.
#
# X leaves the gates' shared column along mid-N and rises at the supply column between the
# forward and Q inverters to one pad on a poly bridge joining their gates. Y runs along the band
# from its column to the feedback inverter's pad, and G_B along the band to its own inverter.
# The G inverter's NMOS is short enough to put the G pin's pad above it.

# extra space in nm, each found by the kit's DRC deck
G_BG_GAP = 90  # Act.c for G_B's inverter, whose diffusion starts clear of the G pad
D_PIN_GAP = 155  # the D pin's via on a Metal2 track, clear of G_BB's column
X_GAP = 245  # the G_BB jumper's upper landing, clear of the input gate's PMOS pad
TGFB_GAP = 345  # the G_B jumper's lower landing, clear of the G_BB one
BAND_OFFSET = 80  # the band's pads sit this far below the middle Metal1 track


def draw():
    cell = Drawing(NAME, SITES)
    cell.boundary()
    cell.wells()
    cell.rails()
    devices = {device.name: device for device in DEVICES}
    contact = nm(rule("contact_size"))
    enclose = nm(rule("active_enclose_contact"))
    endcap = nm(rule("metal1_endcap_contact"))
    poly_enclose = nm(rule("poly_enclose_contact"))
    poly_endcap = nm(rule("poly_endcap"))
    poly_active = nm(rule("poly_space_active"))
    to_active = nm(rule("poly_contact_space_active"))
    to_gate = nm(rule("active_contact_space_poly"))
    gate_length = nm(rule("poly_width"))
    space = nm(rule("metal1_space"))
    via = nm(rule("via1_size"))
    via_side = nm(rule("metal1_enclose_via1"))
    via_end = nm(rule("metal1_enclose_via1_end"))

    # HEIGHTS
    n_bottom, n_top = nm(tp.NMOS_ACTIVE_BOTTOM), nm(tp.NMOS_ACTIVE_TOP)
    p_bottom, p_top = nm(tp.PMOS_ACTIVE_BOTTOM), nm(tp.PMOS_ACTIVE_TOP)
    low = (n_bottom + enclose, n_bottom + enclose + contact)  # VSS contacts and the NMOS gate pads
    high = (p_top - enclose - contact, p_top - enclose)  # VDD contacts and the PMOS gate pads
    n_contact = (n_top - enclose - contact, n_top - enclose)
    p_contact = (p_bottom + enclose, p_bottom + enclose + contact)
    mid_n = (low[1] + space + 10, low[1] + space + 10 + nm(rule("metal1_width")))  # room for a via landing below
    mid_p = (p_contact[1] + space, p_contact[1] + space + nm(rule("metal1_width")))
    middle = nm(tp.metal1_tracks()[3]) - BAND_OFFSET
    band = (middle - contact // 2, middle + contact // 2)
    pin_band = (band[0] - (via + 2 * via_end - contact) // 2, band[1] + (via + 2 * via_end - contact) // 2)
    if n_contact[0] - mid_n[1] < space or mid_p[0] - p_contact[1] < space:
        raise ValueError(f"{NAME}: no room for the channels")

    # COLUMNS
    def columns(start, items):
        """x of each contact column and gate of an active from its left edge, with extra space
        before an item given as a third field."""
        found = []
        x = start + enclose
        previous = None
        for item in items:
            kind, net = item[:2]
            extra = item[2] if len(item) > 2 else 0
            if previous is not None:
                x += to_gate + extra
            found.append((kind, net, x))
            x += contact if kind == "contact" else gate_length
            previous = kind
        return found, x + enclose

    def net_columns(found):
        return {net: x for _, net, x in found}

    buffer, buffer_end = columns(nm(tp.PACTIVE_MARGIN), [
        ("contact", "G_B"), ("gate", "G"), ("contact", "VSS1"), ("gate", "G_Bg", G_BG_GAP), ("contact", "G_BB")])
    core_start = buffer_end + nm(rule("active_space")) + D_PIN_GAP
    core, core_end = columns(core_start, [
        ("contact", "VSS2"), ("gate", "D"), ("contact", "D_N"), ("gate", "TGin"),
        ("contact", "X", X_GAP), ("gate", "TGfb", TGFB_GAP), ("contact", "FB"), ("gate", "Yg"),
        ("contact", "VSS3")])
    outer_start = core_end + nm(rule("active_space"))
    tail, tail_end = columns(outer_start, [
        ("contact", "Y"), ("gate", "Xf"), ("contact", "VSS4"), ("gate", "XQ"), ("contact", "Q")])
    if tail_end + nm(tp.PACTIVE_MARGIN) > cell.width:
        raise ValueError(f"{NAME}: the rows are {tail_end} nm long, the cell is {cell.width} nm wide")
    b, c, t = net_columns(buffer), net_columns(core), net_columns(tail)

    # ACTIVES
    # The G inverter's NMOS stops below the G pin's pad, the transmission gates keep to the
    # inner edges, and every other device fills its row.
    g_n_top = n_bottom + nm(devices["MN6"].w)
    tgin_n = n_top - nm(devices["MN1"].w)
    tgfb_n = n_top - nm(devices["MN4"].w)
    tgin_p = p_bottom + nm(devices["MP1"].w)
    tgfb_p = p_bottom + nm(devices["MP4"].w)
    for name in ("MN0", "MN2", "MN3", "MN5", "MN7", "MP0", "MP2", "MP3", "MP5", "MP6", "MP7"):
        width = n_top - n_bottom if name.startswith("MN") else p_top - p_bottom
        if nm(devices[name].w) != width:
            raise ValueError(f"{NAME}: {name} must fill its row")

    g_pad_cut = (b["G_B"] + contact + space, g_n_top + to_active)  # clear of G_B's column
    g_pad_cut = Rect(g_pad_cut[0], g_pad_cut[1], g_pad_cut[0] + contact, g_pad_cut[1] + contact)
    buffer_step = g_pad_cut.x1 + to_active  # G_B's inverter fills the row from here
    if b["G_Bg"] - buffer_step < nm(rule("active_extension")):
        raise ValueError(f"{NAME}: G_B's inverter has too short a source")
    cell.rect(ACTIV, Rect(buffer[0][2] - enclose, n_bottom, buffer_step, g_n_top))
    cell.rect(ACTIV, Rect(buffer_step, n_bottom, buffer_end, n_top))
    cell.rect(ACTIV, Rect(buffer[0][2] - enclose, p_bottom, buffer_end, p_top))

    tgin, tgfb = c["TGin"], c["TGfb"]
    d_step = tgin - poly_active  # the D inverter fills its rows up to here
    fb_step = tgfb + gate_length + poly_active  # and the feedback inverter from here
    x_step = c["X"] + contact + enclose  # the input gate's taller diffusion ends here
    cell.rect(ACTIV, Rect(core_start, n_bottom, d_step, n_top))
    cell.rect(ACTIV, Rect(d_step, tgin_n, x_step, n_top))
    cell.rect(ACTIV, Rect(x_step, tgfb_n, fb_step, n_top))
    cell.rect(ACTIV, Rect(fb_step, n_bottom, core_end, n_top))
    cell.rect(ACTIV, Rect(core_start, p_bottom, d_step, p_top))
    cell.rect(ACTIV, Rect(d_step, p_bottom, x_step, tgin_p))
    cell.rect(ACTIV, Rect(x_step, p_bottom, fb_step, tgfb_p))
    cell.rect(ACTIV, Rect(fb_step, p_bottom, core_end, p_top))

    cell.rect(ACTIV, Rect(outer_start, n_bottom, tail_end, n_top))
    cell.rect(ACTIV, Rect(outer_start, p_bottom, tail_end, p_top))

    # CONTACTS
    def cut(x, y):
        return cell.rect(CONT, Rect(x, y[0], x + contact, y[1]))

    def across(net, x, y):
        """A contact whose Metal1 caps lie along x."""
        cut(x, y)
        return cell.wire(net, Rect(x - endcap, y[0], x + contact + endcap, y[1]))

    # SUPPLIES
    for x in (b["VSS1"], c["VSS2"], c["VSS3"], t["VSS4"]):
        across("VSS", x, low)
        cell.wire("VSS", Rect(x, 0, x + contact, low[1]))
        across("VDD", x, high)
        cell.wire("VDD", Rect(x, high[0], x + contact, cell.height))

    # GATES
    def gate(x, y0, y1):
        return cell.rect(GATPOLY, Rect(x, y0, x + gate_length, y1))

    full = (n_bottom - poly_endcap, p_top + poly_endcap)
    for name in ("G", "G_Bg", "D", "Yg", "Xf", "XQ"):
        gate({**b, **c, **t}[name], *full)

    def pad(net, x_cut, y_cut, metal):
        """A poly pad under one contact, with its Metal1."""
        cell.rect(CONT, Rect(x_cut, y_cut[0], x_cut + contact, y_cut[1]))
        cell.rect(GATPOLY, Rect(x_cut - poly_enclose, y_cut[0] - poly_enclose, x_cut + contact + poly_enclose,
                                y_cut[1] + poly_enclose))
        return cell.wire(net, metal)

    # transmission gate pads in the field beyond each narrow device
    tg_pads = {}
    for name, x, left, nmos, pmos in (("TGin", tgin, True, "MN1", "MP1"), ("TGfb", tgfb, False, "MN4", "MP4")):
        x_cut = x + poly_enclose if left else x + gate_length - poly_enclose - contact
        if low[1] + to_active > n_top - nm(devices[nmos].w) or high[0] - to_active < p_bottom + nm(devices[pmos].w):
            raise ValueError(f"{NAME}: {name} leaves no room for its pads")
        for side, device, y in (("N", nmos, low), ("P", pmos, high)):
            metal = Rect(x_cut - endcap, y[0], x_cut + contact + endcap, y[1])
            tg_pads[(name, side)] = pad(devices[device].gate, x_cut, y, metal)
        gate(x, low[0] - poly_enclose, n_top + poly_endcap)
        gate(x, p_bottom - poly_endcap, high[1] + poly_enclose)

    # G_B: its column from the NMOS contact up to mid-P, the band to its inverter's pad, mid-P on
    x = b["G_B"]
    across("G_B", x, low)
    cut(x, p_contact)
    cell.wire("G_B", Rect(x, low[0], x + contact, mid_p[1]))
    g_bg = b["G_Bg"]
    g_bg_cut = b["G_BB"] - space - contact
    pad("G_B", g_bg_cut, band, Rect(g_bg_cut, band[0] - endcap, g_bg_cut + contact, band[1] + endcap))
    cell.rect(GATPOLY, Rect(g_bg_cut - poly_enclose, band[0] - poly_enclose, g_bg + gate_length,
                            band[1] + poly_enclose))
    cell.wire("G_B", Rect(x, band[0], g_bg_cut + contact, band[1]))

    # G pin above the G inverter's NMOS, on the second Metal2 track
    pin_track = nm(tp.metal2_tracks(cell.width / 1000)[1])
    cell.rect(CONT, g_pad_cut)
    cell.rect(GATPOLY, g_pad_cut.grown(poly_enclose).union(Rect(b["G"], g_pad_cut.y0 - poly_enclose,
                                                                   b["G"] + gate_length, g_pad_cut.y1)))
    half_pin = (via + 2 * via_side) // 2
    pin_x0 = g_pad_cut.x0
    pin_x1 = pin_track + half_pin
    pin_y0 = g_pad_cut.y0 - (via + 2 * via_end - contact) // 2
    pin_y1 = pin_y0 + on_grid(-(-nm(rule("metal1_area")) * 1000 // (pin_x1 - pin_x0)))  # M1.d
    if pin_y1 > band[0] - space or pin_x1 < g_pad_cut.x1:
        raise ValueError(f"{NAME}: no room for the G pin")
    cell.pin("G", Rect(pin_x0, pin_y0, pin_x1, pin_y1), "INPUT")

    # G_BB: its column from mid-N to the PMOS contact, mid-N to the D inverter's drain column, down
    # to the input gate's NMOS pad, and the jumper up to the feedback gate's PMOS pad
    x = b["G_BB"]
    across("G_BB", x, n_contact)
    across("G_BB", x, p_contact)
    cell.wire("G_BB", Rect(x, mid_n[0], x + contact, p_contact[1]))
    drop = c["D_N"]
    cell.wire("G_BB", Rect(x, mid_n[0], drop + contact, mid_n[1]))
    cell.wire("G_BB", Rect(drop, low[0], drop + contact, mid_n[1]))
    # landings as far from mid-N and as high as M1.b allows
    via_low = mid_n[0] - space - via // 2 - via_side
    via_high = nm(tp.SIGNAL_METAL1_TOP) - via // 2 - via_end
    low_landing, high_landing = cell.jumper("G_BB", c["X"] + contact // 2, via_low, via_high,
                                            upright=(False, True))
    cell.wire("G_BB", Rect(drop, low[0], low_landing.x1, low[1]))
    cell.wire("G_BB", Rect(high_landing.x0, high[0], tg_pads[("TGfb", "P")].x1, high[1]))

    # G_B along mid-P to the input gate's PMOS pad and the jumper down to the feedback NMOS pad
    rise = tg_pads[("TGin", "P")]
    cell.wire("G_B", Rect(rise.x0 + endcap, mid_p[0], rise.x1 - endcap, high[1]))
    jumper_bx = low_landing.x1 + space + (via + 2 * via_end) // 2
    low_b, high_b = cell.jumper("G_B", jumper_bx, via_low, (mid_p[0] + mid_p[1]) // 2)
    cell.wire("G_B", Rect(b["G_B"], mid_p[0], high_b.x1, mid_p[1]))
    cell.wire("G_B", Rect(low_b.x0, low[0], c["FB"] + contact, low[1]))  # long enough for M1.d

    # D_N, X and FB join their two contacts across the band
    for net in ("D_N", "X", "FB"):
        x = c[net]
        across(net, x, n_contact)
        across(net, x, p_contact)
        cell.wire(net, Rect(x, n_contact[0], x + contact, p_contact[1]))

    # D pin: a pad in the band with its via on a Metal2 track
    d_track = max(track for track in (nm(value) for value in tp.metal2_tracks(cell.width / 1000))
                  if track + half_pin + space <= c["D_N"])
    d_cut = d_track - contact // 2
    cell.rect(CONT, Rect(d_cut, band[0], d_cut + contact, band[1]))
    cell.rect(GATPOLY, Rect(d_cut - poly_enclose, band[0] - poly_enclose, c["D"] + gate_length,
                            band[1] + poly_enclose))
    d_pin_x0 = b["G_BB"] + contact + space  # long enough for M1.d
    cell.pin("D", Rect(d_pin_x0, pin_band[0], d_track + half_pin, pin_band[1]), "INPUT")

    # X: mid-N from its column to the supply column of the tail, up to the bridge pad
    x = c["X"]
    cell.wire("X", Rect(x, mid_n[0], x + contact, n_contact[1]))
    riser = t["VSS4"]
    cell.wire("X", Rect(x, mid_n[0], riser + contact, mid_n[1]))
    cell.wire("X", Rect(riser, mid_n[0], riser + contact, band[1] + endcap))
    cell.rect(CONT, Rect(riser, band[0], riser + contact, band[1]))
    cell.rect(GATPOLY, Rect(t["Xf"], band[0] - poly_enclose, t["XQ"] + gate_length, band[1] + poly_enclose))

    # Y: both contacts, the band to the feedback inverter's pad
    x = t["Y"]
    across("Y", x, n_contact)
    across("Y", x, p_contact)
    cell.wire("Y", Rect(x, n_contact[0], x + contact, p_contact[1]))
    yg_cut = c["FB"] + contact + space
    pad("Y", yg_cut, band, Rect(yg_cut, band[0] - endcap, yg_cut + contact, band[1] + endcap))
    cell.rect(GATPOLY, Rect(c["Yg"], band[0] - poly_enclose, yg_cut + contact + poly_enclose, band[1] + poly_enclose))
    cell.wire("Y", Rect(yg_cut, band[0], x + contact, band[1]))

    # Q: both contacts and the pin, widened to the last Metal2 track
    x = t["Q"]
    across("Q", x, n_contact)
    across("Q", x, p_contact)
    track = nm(tp.metal2_tracks(cell.width / 1000)[-1])
    cell.pin("Q", Rect(x, n_contact[0], x + contact, p_contact[1]), "OUTPUT")
    cell.pin("Q", Rect(x, pin_band[0], track + half_pin, pin_band[1]), "OUTPUT")
    return cell
