from muxlet import template as tp
from muxlet.cells import Device
from muxlet.draw import ACTIV, CONT, GATPOLY, METAL2, VIA1, Drawing, Rect, nm
from rules.sg13g2 import rule

NAME = "mu_mux4_1"
SITES = 23
CLASS = "CORE"
PINS = {"D0": "INPUT", "D1": "INPUT", "D2": "INPUT", "D3": "INPUT", "S0": "INPUT", "S1": "INPUT",
        "Z": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
FUNCTION = {"Z": "(D0&!S0&!S1)|(D1&S0&!S1)|(D2&!S0&S1)|(D3&S0&S1)"}
VERILOG = "assign Z = S1 ? (S0 ? D3 : D2) : (S0 ? D1 : D0);"
WHEN_PINS = ("S0", "S1")  # a select arc for each data pair that makes Z switch


def device(name, drain, gate, source, w):
    nmos = name.startswith("MN")
    return Device(name, "sg13_lv_nmos" if nmos else "sg13_lv_pmos", drain=drain, gate=gate, source=source,
                  bulk="VSS" if nmos else "VDD", w=w, l=0.13)


# SELECT PAIRS
# The input inverter makes S_N. The true select is S_N inverted again, and the complement is
# S_N passed by a pair gated by the select pin, which has switched by the time S_N moves. The
# sizes hold the select spread of the extracted cell at both corners with 60 ps select edges.
# S1 drives the second stage, which needs its complement later than S0's, so its pass pair is a stack of two.
SIZES = {  # (input inverter N and P, true inverter N and P, pass pair N and P)
    "S0": (0.45, 0.80, 0.30, 0.60, 0.30, 1.00),
    "S1": (0.45, 0.80, 0.30, 0.45, 0.30, 0.60),
}
SELECTS = []
for index, select in enumerate(("S0", "S1")):
    input_n, input_p, true_n, true_p, pass_n, pass_p = SIZES[select]
    SELECTS += [
        device(f"MN{3 * index}", f"{select}N", select, "VSS", input_n),
        device(f"MP{3 * index}", f"{select}N", select, "VDD", input_p),
        device(f"MN{3 * index + 1}", f"{select}T", f"{select}N", "VSS", true_n),
        device(f"MP{3 * index + 1}", f"{select}T", f"{select}N", "VDD", true_p),
    ]
    if select == "S0":
        SELECTS += [device("MN2", "S0C", "S0", "S0N", pass_n), device("MP2", "S0C", "S0", "S0N", pass_p)]
    else:
        SELECTS += [device("MN5", "S1C", "S1", "S1C_N", pass_n), device("MN14", "S1C_N", "S1", "S1N", pass_n),
                    device("MP5", "S1C", "S1", "S1C_P", pass_p), device("MP14", "S1C_P", "S1", "S1N", pass_p)]

# TREE
PASS_N, PASS_P = 0.30, 0.45
BRANCHES = [  # (number, data, node, NMOS gate, PMOS gate)
    (6, "D0", "N01", "S0C", "S0T"),
    (7, "D1", "N01", "S0T", "S0C"),
    (8, "D2", "N23", "S0C", "S0T"),
    (9, "D3", "N23", "S0T", "S0C"),
    (10, "N01", "M", "S1C", "S1T"),
    (11, "N23", "M", "S1T", "S1C"),
]
TREE = []
for number, data, node, n_gate, p_gate in BRANCHES:
    TREE += [device(f"MN{number}", node, n_gate, data, PASS_N), device(f"MP{number}", node, p_gate, data, PASS_P)]

# OUTPUT
OUTPUT = [
    device("MN12", "ZN", "M", "VSS", 0.30),
    device("MP12", "ZN", "M", "VDD", 0.45),
    device("MN13", "Z", "ZN", "VSS", 0.74),
    device("MP13", "Z", "ZN", "VDD", 1.12),
]

DEVICES = SELECTS + TREE + OUTPUT

# Every device sits against its outer edge, NMOS on the VSS side and PMOS on the VDD side, with
# one contact in each column there. The space between the rows holds six Metal1 levels that run
# the length of the cell, and each gate has its pad on the level of its net. A column joins its
# two contacts by a Metal1 column, where no level has to pass it, or else by a Metal2 strip. The
# strip reaches its level from one contact across free levels on that side only, or drops onto
# it. Where Metal1 from both contacts can cross every level but a few, a short Metal2 jumper over
# those stands in for the strip. The pins are Metal2 strips, reached from Metal3 anywhere along
# them.
#
# Groups, left to right: the S0 pair, the first-stage gates of D0, of D1 to D3 with the second
# stage between them, of D2, then the S1 pair and the output stage. Every D pin lies at the end of
# a diffusion between a column of its own first-stage node and the pin of its neighbour across the
# break, so the four pins see alike wiring and no select strip. The tree is a mirror image about
# the column of M, the second-stage node. Each transmission gate takes opposite selects on its NMOS
# and PMOS from one poly column split between the levels. Where the NMOS part must reach a higher
# level than the PMOS part, one part runs round the other through the field beside it, or for the
# second stage over the column of M.
LEVEL_OF = {"N01": 1, "N23": 1, "S0T": 2, "S1C": 3, "S0C": 4, "S1T": 5, "M": 6,
            "S0N": 1, "S1N": 1, "ZN": 3, "S0": 4, "S1": 3}

# Extra space in nm, in a group or before an item, keeps apart two Metal1 islands where strips meet
# contacts, each as long as M1.d needs, or makes room for a part run round.
GROUPS = [  # (name, extra space between each contact and gate, row items, how each contact column is joined)
    ("S0 pair", 0,
     [("contact", "S0T"), ("gate", "MN1"), ("contact", "SUP"), ("gate", "MN0"), ("contact", "S0N"),
      ("gate", "MN2"), ("contact", "S0C")],
     {"S0T": "strip P", "S0N": "strip N", "S0C": "jumper N1 P4", "SUP": "pin S0"}),
    ("N01 and D0", 15,
     [("contact", "N01"), ("gate", "MN6"), ("contact", "D0", 5)],
     {"N01": "strip N", "D0": "pin D0"}),
    ("D1 to D3", 0,
     [("contact", "D1"), ("gate", "MN7", 15), ("contact", "N01", 20), ("gate", "MN10"), ("contact", "M", 55),
      ("gate", "MN11", 55), ("contact", "N23"), ("gate", "MN9", 20), ("contact", "D3", 15)],
     {"D1": "pin D1", "N01": "strip N", "M": "strip P N1", "N23": "strip N", "D3": "pin D3"}),
    ("D2 and N23", 15,
     [("contact", "D2"), ("gate", "MN8", 5), ("contact", "N23")],
     {"D2": "pin D2", "N23": "strip N"}),
    ("S1 pair", 0,
     [("contact", "S1C", 30), ("gate", "MN5"), ("shared", None), ("gate", "MN14"), ("contact", "S1N"),
      ("gate", "MN3"), ("contact", "SUP"),
      ("gate", "MN4"), ("contact", "S1T")],
     {"S1C": "jumper N3", "S1N": "strip N", "SUP": "pin S1", "S1T": "strip V"}),
    ("output", 0,
     [("contact", "ZN", 30), ("gate", "MN12"), ("contact", "SUP"), ("gate", "MN13"), ("contact", "Z")],
     {"ZN": "strip N", "Z": "pin Z"}),
]
# Islands moved along x, away from the islands of the pins across each break between the tree's
# diffusions, where two islands of full length would stand closer than M1.b allows.
ISLAND_SHIFT = {  # (group, net, side): nm
    ("N01 and D0", "N01", "P"): -15, ("N01 and D0", "D0", "N"): -35, ("N01 and D0", "D0", "P"): -15,
    ("D1 to D3", "D1", "N"): 35, ("D1 to D3", "D1", "P"): 15, ("D1 to D3", "N01", "P"): 15,
    ("D1 to D3", "N23", "P"): -15, ("D1 to D3", "D3", "N"): -35, ("D1 to D3", "D3", "P"): -15,
    ("D2 and N23", "D2", "N"): 35, ("D2 and N23", "D2", "P"): 15, ("D2 and N23", "N23", "P"): 15,
    ("S1 pair", "S1C", "P"): 15,
}
# split columns whose parts cross: the side to run round on, the part that runs round, and its
# distance in nm from the column
ROUND = {"MN6": (-1, "P", 400), "MN8": (1, "P", 400), "MN11": (-1, "N", 310)}
# S1C's pads on the second stage moved off their columns to make room for MN11's part between them,
# and the pads of the first-stage gates beside them moved away in turn
PART_SHIFT = {"MN7": {"N": -40, "P": -40}, "MN10": {"N": -85}, "MN11": {"P": 85}, "MN9": {"N": 40, "P": 40}}
# a part run round that ends on a neighbour's pad of the same net and level, because Gat.b leaves
# no room for a pad of its own
PAD_JOINS = {"MN11": "MN10"}
BRIDGES = {"MN2": "MN0", "MN5": "MN3", "MN14": "MN3"}  # pass pair gates, joined in poly to the input inverter's
PAD_LEVEL = {"MN12": 5}  # M's pad, one level under M because the PMOS leaves no room on level 6
PAD_SHIFT = {"MN1": -5, "MN4": 5, "MN12": -10}  # nm, keeping Cnt.e to a wider neighbour


def draw():
    cell = Drawing(NAME, SITES)
    cell.boundary()
    cell.wells()
    cell.rails()
    devices = {item.name: item for item in DEVICES}
    contact = nm(rule("contact_size"))
    enclose = nm(rule("active_enclose_contact"))
    endcap = nm(rule("metal1_endcap_contact"))
    wire = nm(rule("metal1_width"))
    space = nm(rule("metal1_space"))
    poly = nm(rule("poly_width"))
    poly_space = nm(rule("poly_space"))
    poly_active = nm(rule("poly_space_active"))
    poly_endcap = nm(rule("poly_endcap"))
    poly_enclose = nm(rule("poly_enclose_contact"))
    to_active = nm(rule("poly_contact_space_active"))
    to_gate = nm(rule("active_contact_space_poly"))
    extension = nm(rule("active_extension"))
    via = nm(rule("via1_size"))
    via_side = nm(rule("metal1_enclose_via1"))
    via_end = nm(rule("metal1_enclose_via1_end"))
    metal2_end = nm(rule("metal2_enclose_via1_end"))
    metal2_width = max(nm(rule("metal2_width")), via + 2 * nm(rule("metal2_enclose_via1")))
    metal2_pitch = metal2_width + nm(rule("metal2_space"))

    # HEIGHTS
    n_bottom, p_top = nm(tp.NMOS_ACTIVE_BOTTOM), nm(tp.PMOS_ACTIVE_TOP)
    n_contact = (n_bottom + enclose, n_bottom + enclose + contact)
    p_contact = (p_top - enclose - contact, p_top - enclose)
    n_via = (n_contact[0] + n_contact[1]) // 2
    p_via = (p_contact[0] + p_contact[1]) // 2
    landing = via // 2 + via_side  # half height of a Via1 landing with its end caps along x
    # the first level clears a landing on an NMOS contact, and a pad on it clears a pass NMOS
    first = max(n_via + landing + space, n_bottom + nm(PASS_N) + to_active)
    level_y = {k: first + (k - 1) * (wire + space) for k in range(1, 7)}
    if level_y[6] + wire + space > p_via - landing:
        raise ValueError(f"{NAME}: six levels do not fit between the Via1 landings")

    def level(k):
        return level_y[k], level_y[k] + wire

    def centre(k):
        return level_y[k] + wire // 2

    # COLUMNS
    x = nm(tp.PACTIVE_MARGIN)
    groups = {}
    for name, extra, items, joins in GROUPS:
        start = x
        gates, columns = {}, {}
        x += enclose + (items[0][2] if len(items[0]) > 2 else 0)
        start += items[0][2] if len(items[0]) > 2 else 0
        previous = None
        for item in items:
            kind, key = item[:2]
            if kind == "shared":
                x += poly_space - to_gate - extra  # two gates on one diffusion with no contact between
                previous = kind
                continue
            if previous is not None:
                x += to_gate + extra + (item[2] if len(item) > 2 else 0)
            if kind == "contact":
                columns[key] = (x, x + contact)
                x += contact
            else:
                gates[key] = (x, x + poly)
                x += poly
            previous = kind
        groups[name] = {"gates": gates, "columns": columns, "start": start, "end": x + enclose,
                        "joins": joins, "items": items}
        x += enclose + nm(rule("active_space"))
    if groups["output"]["end"] + nm(tp.PACTIVE_MARGIN) > cell.width:
        raise ValueError(f"{NAME}: the rows are {groups['output']['end']} nm long, the cell is {cell.width} nm")
    gate_at = {key: span for group in groups.values() for key, span in group["gates"].items()}

    def mid(span):
        return (span[0] + span[1]) // 2

    def pmos(key):
        return devices["MP" + key[2:]]

    def n_top(key):
        return n_bottom + nm(devices[key].w)

    def p_bottom(key):
        return p_top - nm(pmos(key).w)

    # ACTIVES
    # Each gate's diffusion runs Act.c past it, and at least halfway to the next gate, so a wider
    # device steps down to a narrower neighbour inside the contact column between them.
    for group in groups.values():
        order = [item[1] for item in group["items"] if item[0] == "gate"]
        for index, key in enumerate(order):
            g0, g1 = gate_at[key]
            x0 = group["start"] if index == 0 else min(g0 - extension, (gate_at[order[index - 1]][1] + g0) // 2)
            x1 = group["end"] if index == len(order) - 1 else max(g1 + extension, (g1 + gate_at[order[index + 1]][0]) // 2)
            cell.rect(ACTIV, Rect(x0, n_bottom, x1, n_top(key)))
            cell.rect(ACTIV, Rect(x0, p_bottom(key), x1, p_top))

    # LEVELS
    spans = {}  # net -> [x0, x1] of its Metal1 along its level

    def reach(net, x0, x1):
        found = spans.setdefault(net, [x0, x1])
        found[0], found[1] = min(found[0], x0), max(found[1], x1)

    # CONTACT COLUMNS
    def contact_metal(net, span, y):
        cell.contact_column(span[0], y[0], y[1])
        return cell.wire(net, Rect(span[0] - endcap, y[0], span[1] + endcap, y[1]))

    def via1(net, x_centre, y_centre):
        half = via // 2
        cell.rect(VIA1, Rect(x_centre - half, y_centre - half, x_centre + half, y_centre + half))
        return cell.wire(net, Rect(x_centre - half - via_end, y_centre - landing,
                                   x_centre + half + via_end, y_centre + landing))

    def strip(net, x_centre):
        shape = Rect(x_centre - metal2_width // 2, n_via - via // 2 - metal2_end,
                     x_centre + metal2_width // 2, p_via + via // 2 + metal2_end)
        cell.rect(METAL2, shape)
        cell.metal2.append((net, shape))
        strips.append(x_centre)
        return shape

    strips = []
    pin_strips = {}
    area = nm(rule("metal1_area")) * 1000  # nm2
    island_n = (nm(tp.RAIL_WIDTH) // 2 + space, first - space)
    island_p = (level_y[6] + wire + space, cell.height - nm(tp.RAIL_WIDTH) // 2 - space)

    def island(net, x_centre, y, side, shift=0):
        """A Via1 on a contact's Metal1, widened along x to M1.d within the free height, and moved
        along x by shift."""
        low, high = island_n if side == "N" else island_p
        height = high - low
        length = max(via + 2 * via_end, -(-area // height))
        length = -(-length // 10) * 10  # whole 5 nm steps on each side
        half = via // 2
        cell.rect(VIA1, Rect(x_centre - half, y - half, x_centre + half, y + half))
        if abs(shift) > length // 2 - half - via_end:
            raise ValueError(f"{NAME}: an island of {net} moved by {shift} nm leaves its Via1")
        return cell.wire(net, Rect(x_centre + shift - length // 2, low, x_centre + shift + length // 2, high))

    tall = via // 2 + via_end  # half height of a Via1 landing with its end caps along y

    def via1_upright(net, x_centre, y):
        """A Via1 whose Metal1 landing has its end caps along y."""
        half = via // 2
        cell.rect(VIA1, Rect(x_centre - half, y - half, x_centre + half, y + half))
        cell.wire(net, Rect(x_centre - half - via_side, y - tall, x_centre + half + via_side, y + tall))

    def via1_on_stub(net, x_centre, side):
        """A Via1 on a stub as near the contact as M1.b to the rail allows."""
        via1_upright(net, x_centre, island_n[0] + tall if side == "N" else island_p[1] - tall)

    for group_name, group in groups.items():
        for net, span in group["columns"].items():
            join = group["joins"].get(net, "metal1").split()
            x_centre = mid(span)
            if net == "SUP":
                metal = contact_metal("VSS", span, n_contact)
                cell.wire("VSS", Rect(span[0], 0, span[1], metal.y1))
                metal = contact_metal("VDD", span, p_contact)
                cell.wire("VDD", Rect(span[0], metal.y0, span[1], cell.height))
                if join[0] == "pin":
                    pin = join[1]
                    pin_strips[pin] = (strip(pin, x_centre), via1(pin, x_centre, centre(LEVEL_OF[pin])))
                    reach(pin, x_centre - via // 2 - via_end, x_centre + via // 2 + via_end)
                continue
            contact_metal(net, span, n_contact)
            contact_metal(net, span, p_contact)
            k = LEVEL_OF.get(net)
            if join[0] == "metal1":
                cell.wire(net, Rect(span[0], n_contact[0], span[1], p_contact[1]))
                if k:
                    reach(net, span[0] - endcap, span[1] + endcap)
                continue
            if join[0] == "jumper":
                # Metal1 from the contacts across every level that is free here, and Metal2 only over
                # the levels between, which keeps the column short beside its neighbours' strips
                reaches = {entry[0]: int(entry[1:]) for entry in join[1:]}
                ends = []
                for side, y_via, contact_y in (("N", n_via, n_contact), ("P", p_via, p_contact)):
                    if side not in reaches:
                        island(net, x_centre, y_via, side, ISLAND_SHIFT.get((group_name, net, side), 0))
                        ends.append(y_via)
                        continue
                    k_stub = reaches[side]
                    if side == "N":
                        y0, y1, y = contact_y[0], level(k_stub)[1], level(k_stub)[1] - tall
                    else:
                        y0, y1, y = level(k_stub)[0], contact_y[1], level(k_stub)[0] + tall
                    half = via // 2 + via_side if k_stub in (1, 6) else wire // 2
                    cell.wire(net, Rect(x_centre - half, y0, x_centre + half, y1))
                    via1_upright(net, x_centre, y)
                    ends.append(y)
                low = reaches.get("N", 0)
                high = reaches.get("P", len(level_y) + 1)
                if not (k <= low or k >= high):
                    raise ValueError(f"{NAME}: the jumper of {net} leaves its level {k} in Metal2")
                shape = Rect(x_centre - metal2_width // 2, ends[0] - via // 2 - metal2_end,
                             x_centre + metal2_width // 2, ends[1] + via // 2 + metal2_end)
                cell.rect(METAL2, shape)
                cell.metal2.append((net, shape))
                strips.append(x_centre)
                reach(net, span[0] - endcap, span[1] + endcap)
                continue
            # stubs: the column's own level, and any extra one that only keeps a side from being an island
            stubs = {}
            if join[0] == "strip" and len(join) > 1 and join[1] in ("N", "P"):
                stubs[join[1]] = k
            for extra in join[2:]:
                stubs[extra[0]] = int(extra[1:])
            shape = strip(net, x_centre)
            for side, y_via, contact_y in (("N", n_via, n_contact), ("P", p_via, p_contact)):
                if side in stubs:
                    k_stub = stubs[side]
                    # as wide as the Via1 landing on it where the level is near, which leaves no notch
                    y0, y1 = (contact_y[0], level(k_stub)[1]) if side == "N" else (level(k_stub)[0], contact_y[1])
                    half = via // 2 + via_side if k_stub in (1, 6) else wire // 2
                    cell.wire(net, Rect(x_centre - half, y0, x_centre + half, y1))
                    via1_on_stub(net, x_centre, side)
                    if k_stub == k:
                        reach(net, span[0] - endcap, span[1] + endcap)
                else:
                    found = island(net, x_centre, y_via, side, ISLAND_SHIFT.get((group_name, net, side), 0))
                    if join[0] == "pin" and side == "N":
                        pin_strips[net] = (shape, found)
            if join[1:] == ["V"]:
                # the strip drops onto its own level, the Via1's landing hanging below it into the
                # level under, which is free here
                via1_upright(net, x_centre, level(k)[1] - tall)
                reach(net, span[0] - endcap, span[1] + endcap)
    ordered = sorted(strips)
    if any(b - a < metal2_pitch for a, b in zip(ordered, ordered[1:])):
        raise ValueError(f"{NAME}: two Metal2 strips closer than Mn.a and Mn.b allow")

    # GATES
    def line(x0, y0, y1):
        return cell.rect(GATPOLY, Rect(x0, y0, x0 + poly, y1))

    def pad_span(k):
        """Bottom and top of the poly of a pad on level k."""
        y_cut = centre(k) - contact // 2
        return y_cut - poly_enclose, y_cut + contact + poly_enclose

    def pad(net, x_centre, k):
        """A poly pad with one contact on level k; returns its poly's bottom and top."""
        half = contact // 2
        y_cut = centre(k) - half
        cell.rect(GATPOLY, Rect(x_centre - half - poly_enclose, y_cut - poly_enclose,
                                x_centre + half + poly_enclose, y_cut + contact + poly_enclose))
        cell.rect(CONT, Rect(x_centre - half, y_cut, x_centre + half, y_cut + contact))
        reach(net, x_centre - half - endcap, x_centre + half + endcap)
        return y_cut - poly_enclose, y_cut + contact + poly_enclose

    bottom, top = n_bottom - poly_endcap, p_top + poly_endcap
    for key, (g0, g1) in gate_at.items():
        g_mid = (g0 + g1) // 2
        n_net, p_net = devices[key].gate, pmos(key).gate
        if n_net == p_net:
            line(g0, bottom, top)
            if key in BRIDGES:
                a, b = gate_at[BRIDGES[key]], (g0, g1)
                y = centre(LEVEL_OF[n_net]) - poly // 2
                cell.rect(GATPOLY, Rect(min(a[0], b[0]), y, max(a[1], b[1]), y + poly))
                continue
            k = PAD_LEVEL.get(key, LEVEL_OF[n_net])
            x_pad = g_mid + PAD_SHIFT.get(key, 0)
            pad(n_net, x_pad, k)
            if k != LEVEL_OF[n_net]:
                cell.wire(n_net, Rect(x_pad - contact // 2, level(k)[0] - endcap, x_pad + contact // 2,
                                      level(LEVEL_OF[n_net])[1]))
            continue
        n_level, p_level = LEVEL_OF[n_net], LEVEL_OF[p_net]
        shift = PART_SHIFT.get(key, {})
        if key not in ROUND:
            if p_level < n_level + 2:
                raise ValueError(f"{NAME}: the pads of {key} on levels {n_level} and {p_level} clash")
            low = pad(n_net, g_mid + shift.get("N", 0), n_level)
            high = pad(p_net, g_mid + shift.get("P", 0), p_level)
            line(g0, bottom, low[1])
            line(g0, high[0], top)
            continue
        side_sign, part, distance = ROUND[key]
        x_round = g_mid + side_sign * distance
        if part == "P":
            # the PMOS part comes down over the NMOS pad and round it to its own level
            low = pad(n_net, g_mid, n_level)
            jog = (low[1] + poly_space, low[1] + poly_space + poly)
            if jog[1] > p_bottom(key) - poly_active:
                raise ValueError(f"{NAME}: no room for the jog of {key} under its PMOS")
            side = pad(p_net, x_round, p_level)
            line(g0, bottom, low[1])
            line(g0, jog[0], top)
            line(x_round - poly // 2, side[0], jog[1])
        else:
            # the NMOS part leaves its column under the PMOS pad and rises beside it
            high = pad(p_net, g_mid + shift.get("P", 0), p_level)
            jog = (n_top(key) + poly_active, n_top(key) + poly_active + poly)
            if jog[1] + poly_space > high[0]:
                raise ValueError(f"{NAME}: no room for the jog of {key} over its NMOS")
            if key in PAD_JOINS:
                side = pad_span(n_level)
                other = mid(gate_at[PAD_JOINS[key]])
                cell.rect(GATPOLY, Rect(min(other, x_round - poly // 2), side[0],
                                        max(other, x_round + poly // 2), side[1]))
            else:
                side = pad(n_net, x_round, n_level)
            line(g0, bottom, jog[1])
            line(g0, high[0], top)
            line(x_round - poly // 2, jog[0], side[1])
        cell.rect(GATPOLY, Rect(min(g0, x_round - poly // 2), jog[0], max(g1, x_round + poly // 2), jog[1]))

    # METAL1 ALONG THE LEVELS
    # M's level runs on over the D0 and D1 half of the tree as it runs over the other half on its
    # way to the output stage, so that both halves' pins and nodes cross it alike
    outer = mid(groups["N01 and D0"]["columns"]["N01"])
    reach("M", outer - metal2_width, outer)
    for net, (x0, x1) in spans.items():
        y0, y1 = level(LEVEL_OF[net])
        cell.wire(net, Rect(x0, y0, x1, y1))

    # PINS
    for net, (shape, metal) in pin_strips.items():
        cell.pin(net, metal, PINS[net])
    return cell
