from dataclasses import dataclass, field

import gdstk

from muxlet import template as tp
from rules.sg13g2 import rule

# LAYERS
# (layer, datatype) as in the kit's layer map (sg13g2.map)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
PSD = (14, 0)
NWELL = (31, 0)
PR_BOUNDARY = (189, 4)

SUPPLIES = ("VDD", "VSS")


def nm(value):
    return int(round(value * 1000))


def on_grid(value):
    """value in nm, rounded up to the 5 nm drawing grid"""
    return -(-value // 5) * 5


def to_um(value):
    return value / 1000


def row_positions(x0, items):
    """Gates, contact columns and the active's right edge of a device row starting at x0 (nm)."""
    contact = nm(rule("contact_size"))
    enclose = nm(rule("active_enclose_contact"))
    to_gate = nm(rule("active_contact_space_poly"))
    length = nm(rule("poly_width"))
    gates, columns = [], []
    x = x0
    previous = None
    for item in items:
        kind = item[0]
        if kind == "contact":
            x += enclose if previous is None else to_gate
            columns.append((x, x + contact, item[1]))
            x += contact
        elif kind == "gate":
            if previous == "gate":
                raise ValueError("two gates need a contact or a shared diffusion between them")
            if previous is None:
                x += nm(rule("active_extension"))
            elif previous == "contact":
                x += to_gate
            gates.append((x, x + length, item[1]))
            x += length
        elif kind == "shared":
            x += nm(rule("poly_space"))
        else:
            raise ValueError(f"unknown row item {item!r}")
        previous = kind
    x += enclose if previous == "contact" else nm(rule("active_extension"))
    return gates, columns, x


def row_length(items):
    return row_positions(0, items)[2]


@dataclass
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))


@dataclass
class Pin:
    name: str
    direction: str  # INPUT, OUTPUT, INOUT
    use: str = "SIGNAL"  # SIGNAL, POWER, GROUND


@dataclass
class Row:
    """Positions of one device row, in nm: gates and contact columns by index."""
    active: Rect
    gates: list = field(default_factory=list)  # (x0, x1, net)
    columns: list = field(default_factory=list)  # (x0, x1, net)
    contacts: list = field(default_factory=list)  # (net, Metal1 over the column)


class Drawing:
    """One cell on the muxlet template; all coordinates in nm."""

    def __init__(self, name, sites):
        self.name = name
        self.sites = sites
        self.width = nm(sites * tp.SITE_WIDTH)
        self.height = nm(tp.ROW_HEIGHT)
        self.shapes = []  # (layer, Rect)
        self.metal = []  # (net, Rect) on Metal1
        self.metal2 = []  # (net, Rect) on Metal2, inside the cell only
        self.labels = []  # (net, x, y)
        self.pins = {}

    # PRIMITIVES
    def rect(self, layer, rect):
        self.shapes.append((layer, rect))
        return rect

    def wire(self, net, rect):
        self.rect(METAL1, rect)
        self.metal.append((net, rect))
        return rect

    def jumper(self, net, x_centre, y_low, y_high, upright=(False, False)):
        """A Metal2 strip between two Via1 centred at (x_centre, y_low) and (x_centre, y_high),
        each on a Metal1 landing of its own, long along x unless upright; returns the landings."""
        via = nm(rule("via1_size"))
        side = nm(rule("metal1_enclose_via1"))
        end = nm(rule("metal1_enclose_via1_end"))
        metal2_end = nm(rule("metal2_enclose_via1_end"))
        half = via // 2
        landings = []
        for y, tall in zip((y_low, y_high), upright):
            self.rect(VIA1, Rect(x_centre - half, y - half, x_centre + half, y + half))
            dx, dy = (side, end) if tall else (end, side)
            landings.append(self.wire(net, Rect(x_centre - half - dx, y - half - dy, x_centre + half + dx,
                                                y + half + dy)))
        width = max(nm(rule("metal2_width")), via + 2 * nm(rule("metal2_enclose_via1")))
        strip = Rect(x_centre - width // 2, y_low - half - metal2_end, x_centre + width // 2,
                     y_high + half + metal2_end)
        self.rect(METAL2, strip)
        self.metal2.append((net, strip))
        return landings

    def pin(self, net, rect, direction, use="SIGNAL"):
        self.wire(net, rect)
        self.rect(METAL1_PIN, rect)
        if net not in self.pins:
            self.pins[net] = Pin(net, direction, use)
            self.labels.append((net, (rect.x0 + rect.x1) // 2, (rect.y0 + rect.y1) // 2))
        return rect

    # TEMPLATE
    def rails(self):
        half = nm(tp.RAIL_WIDTH) // 2
        self.pin("VSS", Rect(0, -half, self.width, half), "INOUT", "GROUND")
        self.pin("VDD", Rect(0, self.height - half, self.width, self.height + half), "INOUT", "POWER")

    def wells(self, psd=True):
        band = Rect(0, nm(tp.NWELL_BOTTOM), self.width, self.height)
        self.rect(NWELL, band)
        if psd:
            self.rect(PSD, band)

    def boundary(self):
        self.rect(PR_BOUNDARY, Rect(0, 0, self.width, self.height))

    # CONTACTS
    def contact_column(self, x0, y0, y1):
        """Contacts of Cnt.a in a column centred on [y0, y1]; returns their extent."""
        size = nm(rule("contact_size"))
        space = nm(rule("contact_space"))
        count = (y1 - y0 + space) // (size + space)
        if count < 1:
            raise ValueError(f"{self.name}: no room for a contact in {y0}..{y1}")
        if y0 % 5 or y1 % 5:
            raise ValueError(f"{self.name}: contact range {y0}..{y1} is off the 5 nm grid")
        span = count * size + (count - 1) * space
        start = y0 + (y1 - y0 - span) // 2 // 5 * 5
        for index in range(count):
            y = start + index * (size + space)
            self.rect(CONT, Rect(x0, y, x0 + size, y + size))
        return Rect(x0, start, x0 + size, start + span)

    def diffusion_contacts(self, net, x0, active):
        """A contact column on an active strip, covered by Metal1 of net.

        Signal Metal1 stays between the template's signal limits, so a column on a
        full-height active is shortened rather than brought within M1.b of a rail.
        """
        inset = nm(rule("active_enclose_contact"))
        endcap = nm(rule("metal1_endcap_contact"))
        y0, y1 = active.y0 + inset, active.y1 - inset
        if net not in SUPPLIES:
            y0 = max(y0, nm(tp.SIGNAL_METAL1_BOTTOM) + endcap)
            y1 = min(y1, nm(tp.SIGNAL_METAL1_TOP) - endcap)
        extent = self.contact_column(x0, y0, y1)
        return self.wire(net, extent.grown(0, endcap))

    def gate_contact(self, net, x_centre, y_centre):
        """A poly pad with one contact; returns the pad."""
        size = nm(rule("contact_size"))
        half = size // 2
        cut = Rect(x_centre - half, y_centre - half, x_centre + half, y_centre + half)
        self.rect(CONT, cut)
        pad = self.rect(GATPOLY, cut.grown(nm(rule("poly_enclose_contact"))))
        return pad

    # DEVICES
    def device_row(self, x0, y0, y1, items):
        """Draw an active strip with gates and contact columns from left to right.

        items: ("contact", net), ("gate", net) or ("shared",) for an uncontacted
        diffusion between two gates. Gates are returned for the caller to draw poly.
        """
        gates, columns, x1 = row_positions(x0, items)
        row = Row(active=Rect(x0, y0, x1, y1), gates=gates, columns=columns)
        self.rect(ACTIV, row.active)
        for cx0, cx1, net in row.columns:
            row.contacts.append((net, self.diffusion_contacts(net, cx0, row.active)))
        return row

    def metal_of(self, net, row):
        """The Metal1 over the one contact column of net in a row."""
        found = [rect for name, rect in row.contacts if name == net]
        if len(found) != 1:
            raise ValueError(f"{self.name}: {len(found)} contact columns of {net} in the row")
        return found[0]

    def gate(self, x0, y0, y1):
        """A vertical gate line of Gat.a from y0 to y1 (end caps included by the caller)."""
        return self.rect(GATPOLY, Rect(x0, y0, x0 + nm(rule("poly_width")), y1))

    # OUTPUT
    def gds_cell(self):
        cell = gdstk.Cell(self.name)
        for (layer, datatype), r in self.shapes:
            cell.add(gdstk.rectangle((to_um(r.x0), to_um(r.y0)), (to_um(r.x1), to_um(r.y1)),
                                     layer=layer, datatype=datatype))
        for net, x, y in self.labels:
            cell.add(gdstk.Label(net, (to_um(x), to_um(y)), layer=METAL1_TEXT[0], texttype=METAL1_TEXT[1]))
        return cell

    def write_gds(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.gds_cell())
        library.write_gds(str(path))
