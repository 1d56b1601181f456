from muxlet import template as tp
from muxlet.draw import ACTIV, PSD, Drawing, Rect, nm
from rules.sg13g2 import rule

NAME = "mu_tap"
SITES = tp.TAP_SITES
CLASS = "CORE WELLTAP"
PINS = {"VDD": "INOUT", "VSS": "INOUT"}
FUNCTION = {}
VERILOG = ""
DEVICES = []


def draw():
    cell = Drawing(NAME, SITES)
    cell.boundary()
    cell.wells(psd=False)  # the NWell tie is N+, so no pSD band over it
    cell.rails()
    inset = nm(rule("nwell_enclose_ntie"))
    contact = nm(rule("contact_size"))
    column_x = (cell.width - contact) // 2

    # pSD along the VDD edge keeps the pSD of abutting rows in one piece
    strip = cell.rect(PSD, Rect(0, cell.height - nm(rule("psd_width")), cell.width, cell.height))

    # NWell tie
    nwell_bottom = nm(tp.NWELL_BOTTOM)
    ntie_top = min(cell.height - inset, strip.y0 - nm(rule("psd_space_nactive_nwell")))
    ntie = cell.rect(ACTIV, Rect(inset, nwell_bottom + inset, cell.width - inset, ntie_top))
    vdd = cell.diffusion_contacts("VDD", column_x, ntie)
    cell.wire("VDD", Rect(vdd.x0, vdd.y0, vdd.x1, cell.height))

    # substrate tie in its own pSD patch, on the NMOS row
    ptie = cell.rect(ACTIV, Rect(inset, nm(tp.NMOS_ACTIVE_BOTTOM), cell.width - inset, nm(tp.NMOS_ACTIVE_TOP)))
    cell.rect(PSD, ptie.grown(nm(rule("psd_enclose_pactive_pwell"))))
    vss = cell.diffusion_contacts("VSS", column_x, ptie)
    cell.wire("VSS", Rect(vss.x0, 0, vss.x1, vss.y1))
    return cell
