import argparse
import math
import re
import sys
from collections import Counter
from pathlib import Path

# The script runs from its path, so the muxlet package one folder up and the generator beside it are put on the path.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_chains import (COMPARE, COMPARE_INPUTS, COMPARE_OUTPUT, LATCH, LATCH_OUTPUT, LATCH_PORTS,  # noqa: E402
                        MUX4, MUX4_OUTPUT, MUX4_PORTS)
from muxlet.routed import RoutedError, read_arrivals  # noqa: E402

GENERATOR = "block/report.py"
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
CORNERS = (TYPICAL, SLOW)
EDGES = ("rise", "fall")
STAGES = {COMPARE_OUTPUT: "compare", LATCH_OUTPUT: "latch", MUX4_OUTPUT: "mux4"}  # outputs that are not chains
SUPPLIES = ("VDD", "VSS")  # the only drivers OpenSTA may leave without parasitics
TECH_LEF = Path("kit") / "sg13g2_tech.lef"  # in the run folder, copied there by block/Makefile
ROLES = {"CORE": "logic", "CORE WELLTAP": "tap", "CORE SPACER": "filler"}  # by LEF class
WIRING = {"ROUTED", "FIXED", "COVER", "NOSHIELD"}
ORIENTS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}
NAME = re.compile(r"[\w.+-]+")

# DEF sections, each ending with END and its keyword
DEF_SECTIONS = {"PROPERTYDEFINITIONS", "VIAS", "STYLES", "NONDEFAULTRULES", "REGIONS", "COMPONENTMASKSHIFT",
                "COMPONENTS", "PINS", "PINPROPERTIES", "BLOCKAGES", "SLOTS", "FILLS", "SPECIALNETS", "NETS",
                "SCANCHAINS", "GROUPS"}
DESIGN = re.compile(r"\s*DESIGN\s+(\S+)\s*;\s*")
UNITS = re.compile(r"\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;\s*")
DIEAREA = re.compile(r"\s*DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;\s*")
ROW = re.compile(r"\s*ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(?:N|S|FN|FS)\s+"
                 r"DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)\s+0\s*;\s*")

# LEF blocks, named ones ending with END and their name, the others with END and their keyword
LEF_NAMED = {"LAYER", "VIA", "VIARULE", "SITE", "MACRO", "NONDEFAULTRULE", "ARRAY"}
LEF_PLAIN = {"UNITS", "PROPERTYDEFINITIONS", "SPACING", "IRDROP", "NOISETABLE", "CORRECTIONTABLE"}
LEF_TOKEN = re.compile(r'"[^"]*"|#[^\n]*|\S+')

# router figures in the OpenROAD log, the last of each counts
ROUTER = {"wire length": "Total wire length = {} um.",
          "vias": "Total number of vias = {}.",
          "violations": "Number of violations = {}.",
          "antenna nets": "Found {} net violations.",
          "antenna pins": "Found {} pin violations."}
UNANNOTATED = re.compile(r"Found (\d+) unannotated drivers\.")
PARTIAL = re.compile(r"Found (\d+) partially unannotated drivers\.")


class ReportError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # Usage errors exit with status 1 and the same prefix as every other failure.
    def error(self, message):
        sys.exit(f"report: {message}")


def read(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise ReportError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot read ({error})") from None


def whole(text, where):
    if not re.fullmatch(r"[0-9]+", text):
        raise ReportError(f"{where}: {text!r} is not a whole number")
    return int(text)


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


# LEF
def lef_blocks(path):
    """Top-level statements of a LEF as (KEYWORD, name or None, tokens)."""
    tokens = [token for token in LEF_TOKEN.findall(read(path)) if not token.startswith("#")]
    found = []
    k = 0
    while k < len(tokens):
        keyword = tokens[k].upper()
        if keyword == "END" and k + 1 < len(tokens) and tokens[k + 1].upper() == "LIBRARY":
            break
        if keyword in LEF_NAMED or keyword in LEF_PLAIN:
            name = tokens[k + 1] if keyword in LEF_NAMED and k + 1 < len(tokens) else None
            close = name if name is not None else keyword
            start = k + 2 if name is not None else k + 1
            end = next((j for j in range(start, len(tokens) - 1)
                        if tokens[j].upper() == "END" and tokens[j + 1] == close), None)
            if end is None:
                raise ReportError(f"{path}: {keyword} {close if name else ''}has no END {close}")
            found.append((keyword, name, tokens[start:end]))
            k = end + 2
        else:
            end = next((j for j in range(k, len(tokens)) if tokens[j] == ";"), None)
            if end is None:
                raise ReportError(f"{path}: statement {' '.join(tokens[k:k + 4])!r} has no ';'")
            found.append((keyword, None, tokens[k:end]))
            k = end + 1
    return found


def statement(tokens, keyword):
    """Tokens of the first statement KEYWORD ... ; in a block body, or None."""
    for k, token in enumerate(tokens):
        if token.upper() == keyword:
            end = tokens.index(";", k) if ";" in tokens[k:] else len(tokens)
            return tokens[k + 1:end]
    return None


def read_tech(path):
    """Layer types by name in stack order, and each via's cut layer and two other layers."""
    blocks = lef_blocks(path)
    layers = {}
    for keyword, name, body in blocks:
        if keyword == "LAYER":
            kind = statement(body, "TYPE")
            if not kind:
                raise ReportError(f"{path}: layer {name} has no TYPE")
            layers[name] = kind[0].upper()
    if not layers:
        raise ReportError(f"{path}: no layers")

    vias = {}
    for keyword, name, body in blocks:
        if keyword == "VIA":
            if "LAYERS" in (token.upper() for token in body):
                used = statement(body, "LAYERS")
            else:
                used = [body[k + 1] for k, token in enumerate(body[:-1]) if token.upper() == "LAYER"]
            via = via_layers(dict.fromkeys(used), layers)
            if via is not None:
                vias[name] = via
    return layers, vias


def via_layers(used, layers):
    cuts = [layer for layer in used if layers.get(layer) == "CUT"]
    routing = {layer for layer in used if layers.get(layer) == "ROUTING"}
    if len(cuts) != 1 or len(routing) != 2 or len(used) != 3:
        return None
    return cuts[0], routing


def read_size(path, keyword, name):
    """CLASS and SIZE (um) of one MACRO or SITE from its own LEF."""
    body = next((body for found, block, body in lef_blocks(path) if found == keyword and block == name), None)
    if body is None:
        raise ReportError(f"{path}: no {keyword} {name}")

    # Every LEF we write gives CLASS and SIZE ahead of the pins, which may carry a CLASS of their own.
    head = body[:next((k for k, token in enumerate(body) if token.upper() in ("PIN", "OBS")), len(body))]
    size = statement(head, "SIZE")
    kind = statement(head, "CLASS")
    if size is None or len(size) != 3 or size[1].upper() != "BY":
        raise ReportError(f"{path}: {keyword} {name} has no SIZE w BY h")
    try:
        width, height = float(size[0]), float(size[2])
    except ValueError:
        raise ReportError(f"{path}: {keyword} {name} has a garbled SIZE {' '.join(size)}") from None
    if not (width > 0 and height > 0 and math.isfinite(width * height)):
        raise ReportError(f"{path}: {keyword} {name} has SIZE {' '.join(size)}")
    return " ".join(kind or []).upper(), width, height


# DEF
def def_tokens(lines, first, last):
    """Tokens with their line numbers, from line index first up to last."""
    tokens = []
    for index in range(first, last):
        for token in lines[index].split():
            if token.startswith("#"):
                break
            tokens.append((token, index + 1))
    return tokens


def split_statements(tokens):
    found, current = [], []
    for token in tokens:
        if token[0] == ";":
            found.append(current or [token])  # an empty statement keeps its ';' for the error message
            current = []
        else:
            current.append(token)
    if current:
        found.append(current)
    return found


def read_def(path):
    lines = read(path).splitlines()
    sections = {}
    top = []
    k = 0
    while k < len(lines):
        match = re.fullmatch(r"\s*([A-Z]+)(?:\s+(\d+)\s*;)?\s*", lines[k])
        if match and match[1] in DEF_SECTIONS:
            keyword = match[1]
            end = next((j for j in range(k + 1, len(lines)) if re.fullmatch(rf"\s*END\s+{keyword}\s*", lines[j])),
                       None)
            if end is None:
                raise ReportError(f"{path}:{k + 1}: {keyword} has no END {keyword}")
            if keyword in sections:
                raise ReportError(f"{path}:{k + 1}: a second {keyword} section")
            found = split_statements(def_tokens(lines, k + 1, end))
            if match[2] is not None and int(match[2]) != len(found):
                raise ReportError(f"{path}:{k + 1}: {keyword} gives {match[2]} entries and holds {len(found)}")
            sections[keyword] = found
            k = end + 1
        else:
            top.append((k + 1, lines[k]))
            k += 1

    # header lines
    single = {"DESIGN": DESIGN, "UNITS": UNITS, "DIEAREA": DIEAREA}
    header = {}
    rows = []
    for number, line in top:
        words = line.split()
        keyword = words[0] if words else ""
        if keyword in single:
            match = single[keyword].fullmatch(line)
            if match is None:
                raise ReportError(f"{path}:{number}: cannot read {line.strip()!r}")
            if keyword in header:
                raise ReportError(f"{path}:{number}: a second {keyword}")
            header[keyword] = match.groups()
        elif keyword == "ROW":
            match = ROW.fullmatch(line)
            if match is None:
                raise ReportError(f"{path}:{number}: cannot read {line.strip()!r} "
                                  "(a row must be horizontal, N, S, FN or FS, with DO n BY 1 STEP x 0)")
            name, site, x, y, count, step = match.groups()
            rows.append((name, site, int(x), int(y), int(count), int(step)))
    for keyword in single:
        if keyword not in header:
            raise ReportError(f"{path}: no {keyword}")
    if not rows:
        raise ReportError(f"{path}: no ROW")
    for keyword in ("COMPONENTS", "NETS"):
        if keyword not in sections:
            raise ReportError(f"{path}: no {keyword} section")

    units = int(header["UNITS"][0])
    if units <= 0:
        raise ReportError(f"{path}: UNITS DISTANCE MICRONS {units}")
    x0, y0, x1, y1 = (int(value) for value in header["DIEAREA"])

    masters = Counter()
    for entry in sections["COMPONENTS"]:
        words = [token for token, _ in entry]
        if len(words) < 3 or words[0] != "-":
            raise ReportError(f"{path}:{entry[0][1]}: cannot read component {' '.join(words[:4])!r}")
        masters[words[2]] += 1

    return {"path": path, "design": header["DESIGN"][0], "units": units, "die": (x1 - x0, y1 - y0), "rows": rows,
            "masters": masters, "vias": sections.get("VIAS", []), "nets": sections["NETS"]}


def def_vias(design, layers, vias):
    """The tech LEF's vias with those of the DEF's VIAS section added."""
    vias = dict(vias)
    for entry in design["vias"]:
        words = [token for token, _ in entry]
        where = f"{design['path']}:{entry[0][1]}"
        if len(words) < 2 or words[0] != "-":
            raise ReportError(f"{where}: cannot read via {' '.join(words[:4])!r}")
        if "LAYERS" in words:
            k = words.index("LAYERS")
            used = words[k + 1:k + 4]
        else:
            used = [words[k + 1] for k, word in enumerate(words[:-1]) if word in ("RECT", "POLYGON")]
        via = via_layers(dict.fromkeys(used), layers)
        if via is None:
            raise ReportError(f"{where}: via {words[1]} is not one cut between two routing layers")
        vias[words[1]] = via
    return vias


def point(tokens, k, previous, where):
    """( x y [extension] ) at tokens[k], with * for the previous coordinate, and the index after it."""
    end = next((j for j in range(k, min(k + 5, len(tokens))) if tokens[j][0] == ")"), None)
    inside = [token for token, _ in tokens[k + 1:end]] if end is not None else []
    if end is None or len(inside) not in (2, 3):
        raise ReportError(f"{where}:{tokens[k][1]}: cannot read a point at "
                          f"{' '.join(token for token, _ in tokens[k:k + 5])!r}")
    coordinates = []
    for axis, text in enumerate(inside[:2]):
        if text == "*" and previous is not None:
            coordinates.append(previous[axis])
        elif re.fullmatch(r"-?\d+", text):
            coordinates.append(int(text))
        else:
            raise ReportError(f"{where}:{tokens[k][1]}: cannot read coordinate {text!r}")
    if len(inside) == 3 and not re.fullmatch(r"-?\d+", inside[2]):
        raise ReportError(f"{where}:{tokens[k][1]}: cannot read extension {inside[2]!r}")
    return tuple(coordinates), end + 1


def wiring(net, layers, vias, where, lengths, cuts):
    """Adds the wire length (database units) per layer and the vias per cut layer of one net's regular wiring."""
    if len(net) < 2 or net[0][0] != "-":
        raise ReportError(f"{where}:{net[0][1]}: cannot read net {' '.join(token for token, _ in net[:4])!r}")
    k = 2
    while k < len(net):
        if net[k][0] != "+" or k + 1 >= len(net) or net[k + 1][0] not in WIRING:
            k += 1
            continue
        k += 2
        first = True
        while k < len(net) and (first or net[k][0] == "NEW"):
            k = path(net, k if first else k + 1, layers, vias, where, lengths, cuts)
            first = False


def path(net, k, layers, vias, where, lengths, cuts):
    """One routed path from its layer name onwards, and the index after it."""
    line = net[k][1] if k < len(net) else net[-1][1]
    layer = net[k][0] if k < len(net) else None
    if layers.get(layer) != "ROUTING":
        raise ReportError(f"{where}:{line}: {layer!r} is not a routing layer")
    k += 1

    # taper and style
    while k < len(net) and net[k][0] in ("TAPER", "TAPERRULE", "STYLE"):
        k += 1 if net[k][0] == "TAPER" else 2
    if k >= len(net) or net[k][0] != "(":
        raise ReportError(f"{where}:{line}: path on {layer} does not start with a point")
    current, k = point(net, k, None, where)

    # points, vias and patches
    while k < len(net):
        token, line = net[k]
        if token == "MASK":
            k += 2
        elif token == "(":
            following, k = point(net, k, current, where)
            lengths[layer] = lengths.get(layer, 0) + abs(following[0] - current[0]) + abs(following[1] - current[1])
            current = following
        elif token == "VIRTUAL":
            if k + 1 >= len(net) or net[k + 1][0] != "(":
                raise ReportError(f"{where}:{line}: VIRTUAL without a point")
            current, k = point(net, k + 1, current, where)
        elif token == "RECT":
            if [text for text, _ in net[k + 1:k + 2]] != ["("] or [text for text, _ in net[k + 6:k + 7]] != [")"] \
                    or not all(re.fullmatch(r"-?\d+", text) for text, _ in net[k + 2:k + 6]):
                raise ReportError(f"{where}:{line}: cannot read {' '.join(text for text, _ in net[k:k + 7])!r}")
            k += 7
        elif token in ("NEW", "+"):
            break
        elif token in vias:
            cut, routing = vias[token]
            if layer not in routing:
                raise ReportError(f"{where}:{line}: via {token} does not reach {layer}")
            cuts[cut] = cuts.get(cut, 0) + 1
            layer = next(other for other in routing if other != layer)
            k += 2 if k + 1 < len(net) and net[k + 1][0] in ORIENTS else 1
        else:
            raise ReportError(f"{where}:{line}: cannot read {token!r}, neither a point nor a known via")
    return k


# ROUTER LOG AND REPORTS
def router_figures(path):
    text = read(path)
    figures = {}
    for label, phrase in ROUTER.items():
        pattern = re.escape(phrase).replace(re.escape("{}"), r"(\S+)") + r"\s*$"
        found = re.findall(pattern, text, re.M)
        if not found:
            raise ReportError(f"{path}: no router figure {phrase.format('N')!r}")
        figures[label] = whole(found[-1], f"{path}: {label}")
    return figures


def drc_count(path):
    """Violations in the detailed router's DRC report, one record of type, sources, comment and box each."""
    lines = read(path).splitlines()
    count = 0
    k = 0
    while k < len(lines):
        if not lines[k].strip():
            k += 1
            continue
        if not re.fullmatch(r"\s*violation type: .+", lines[k]):
            raise ReportError(f"{path}:{k + 1}: expected 'violation type:', found {lines[k].strip()!r}")
        if k + 1 >= len(lines) or not re.fullmatch(r"\s*srcs:.*", lines[k + 1]):
            raise ReportError(f"{path}:{k + 2}: violation without 'srcs:'")
        k += 2
        if k < len(lines) and re.fullmatch(r"\s*(comment|congestion information): .*", lines[k]):
            k += 1
        if k >= len(lines) or not re.fullmatch(r"\s*bbox = .* on Layer \S+\s*", lines[k]):
            raise ReportError(f"{path}:{k + 1}: violation without 'bbox = ... on Layer'")
        k += 1
        count += 1
    return count


def unannotated(path):
    """Drivers that OpenSTA reports without parasitics, wholly or in part."""
    lines = read(path).splitlines()
    heads = [k for k, line in enumerate(lines) if UNANNOTATED.fullmatch(line)]
    if len(heads) != 1:
        raise ReportError(f"{path}: {'no' if not heads else 'more than one'} 'Found N unannotated drivers.' section")
    k = heads[0]
    count = int(UNANNOTATED.fullmatch(lines[k])[1])
    names = []
    for line in lines[k + 1:k + 1 + count]:
        if not re.fullmatch(r" \S+", line):
            raise ReportError(f"{path}: {count} unannotated drivers announced, found {line!r} among them")
        names.append(line.strip())
    k += 1 + len(names)
    partial = PARTIAL.fullmatch(lines[k]) if k < len(lines) and len(names) == count else None
    if partial is None:
        raise ReportError(f"{path}: no 'Found N partially unannotated drivers.' after {count} unannotated drivers")

    # each partly annotated driver is followed by its unannotated loads, indented further
    drivers = []
    for line in lines[k + 1:]:
        if re.fullmatch(r" \S+", line):
            drivers.append(line.strip())
        elif not re.fullmatch(r"  +\S+", line):
            break
    if len(drivers) != int(partial[1]):
        raise ReportError(f"{path}: {partial[1]} partially unannotated drivers announced, {len(drivers)} listed")

    signals = [name for name in names + drivers if name not in SUPPLIES]
    if signals:
        raise ReportError(f"{path}: signal drivers without parasitics: {', '.join(signals)}")
    return names + [name for name in drivers if name not in names]


def arrivals(path):
    """Arrival (s) and startpoint of each edge at each output."""
    try:
        pairs = read_arrivals(path)
    except RoutedError as error:
        raise ReportError(str(error)) from None
    found = {}
    for (port, edge), start in pairs.items():
        found.setdefault(port, {})[edge] = start
    return found


def timing(found, path):
    """Worst arrival of each output, the worst output, and the spread of the chain outputs' worst arrivals
    in percent. The outputs of the compare, latch and mux4 stages count for the worst output and not for the spread."""
    for port, stage in STAGES.items():
        if port not in found:
            raise ReportError(f"{path}: no arrival at {port}, the output of the {stage} stage")
    worst = {port: max(edges[edge][1] for edge in EDGES) for port, edges in found.items()}
    latest = max(sorted(worst, key=natural), key=lambda port: worst[port])
    chains = [arrival for port, arrival in worst.items() if port not in STAGES]
    if not chains:
        raise ReportError(f"{path}: no arrival at a chain output")
    mean = sum(chains) / len(chains)
    if mean <= 0:
        raise ReportError(f"{path}: a mean worst arrival of {mean:g} s gives no spread")
    spread = 100 * (max(chains) - min(chains)) / mean
    return worst, latest, spread


# NOTE
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def gather(run, lef):
    design = read_def(run / "6_final.def")
    layers, vias = read_tech(run / TECH_LEF)
    vias = def_vias(design, layers, vias)
    units = design["units"]
    rows = design["rows"]

    # floorplan
    sites = {}
    for _, site, *_ in rows:
        if site not in sites:
            sites[site] = read_size(lef / f"{site}.lef", "SITE", site)
    left = min(x for _, _, x, _, _, _ in rows)
    bottom = min(y for _, _, _, y, _, _ in rows)
    right = max(x + (count - 1) * step + round(sites[site][1] * units) for _, site, x, _, count, step in rows)
    top = max(y + round(sites[site][2] * units) for _, site, _, y, _, _ in rows)
    core_area = sum(count * sites[site][1] * sites[site][2] for _, site, _, _, count, _ in rows)

    # cells and utilisation
    cells = {}
    for master, count in design["masters"].items():
        path = lef / f"{master}.lef"
        kind, width, height = read_size(path, "MACRO", master)
        if kind not in ROLES:
            raise ReportError(f"{path}: CLASS {kind or '(none)'} of {master} is neither logic, tap nor filler")
        cells[master] = (ROLES[kind], count, width * height)
    area = {role: sum(count * each for kind, count, each in cells.values() if kind == role)
            for role in ROLES.values()}
    utilisation = (100 * area["logic"] / core_area, 100 * (area["logic"] + area["tap"]) / core_area)

    # routing
    lengths, cuts = {}, {}
    for net in design["nets"]:
        wiring(net, layers, vias, design["path"], lengths, cuts)
    router = router_figures(run / "flow.log")
    if sum(cuts.values()) != router["vias"]:
        raise ReportError(f"{design['path']}: {sum(cuts.values())} vias in NETS, the router reports {router['vias']}")

    # The router prints its wire length with the fraction of a um cut off (an integer division of
    # database units), so the DEF's exact total must lie between that figure and 1 um above it.
    total = sum(lengths.values())
    if not router["wire length"] * units <= total < (router["wire length"] + 1) * units:
        raise ReportError(f"{design['path']}: {total / units:.3f} um of wire in NETS, "
                          f"the router reports {router['wire length']} um")

    # timing
    corners = {}
    for corner in CORNERS:
        path = run / "reports" / f"arrivals_{corner}.txt"
        found = arrivals(path)
        corners[corner] = (found, timing(found, path), unannotated(run / "reports" / f"sta_{corner}.rpt"))
    for corner in CORNERS:
        for port in sorted(set(corners[corner][0]) - set(corners[TYPICAL][0]), key=natural):
            raise ReportError(f"{run / 'reports'}: output {port} has arrivals at {corner} and none at {TYPICAL}")
        for port in sorted(set(corners[TYPICAL][0]) - set(corners[corner][0]), key=natural):
            raise ReportError(f"{run / 'reports'}: output {port} has arrivals at {TYPICAL} and none at {corner}")

    return {"design": design, "layers": layers, "core": (right - left, top - bottom), "core_area": core_area,
            "cells": cells, "utilisation": utilisation, "lengths": lengths, "cuts": cuts, "router": router,
            "drc": drc_count(run / "reports" / "route_drc.rpt"), "corners": corners}


def note(figures, name, command):
    design = figures["design"]
    units = design["units"]
    order = list(figures["layers"])
    router = figures["router"]

    def um(value):
        return f"{value / units:.3f}"

    lines = [f"<!-- Generated by {GENERATOR} ({command}); do not edit. -->",
             f"# Routed block {design['design']}", "",
             f"Every figure in this note comes from run {name}. They are read from the run's final DEF, the "
             "OpenROAD log, the detailed router's DRC report and the OpenSTA reports of each corner, with the "
             "cell and site sizes from the LEF of each cell.", ""]

    # floorplan
    per_row = sorted({count for *_, count, _ in design["rows"]})
    lines += ["## Floorplan", "",
              table(["quantity", "value"], [
                  ["die (um)", f"{um(design['die'][0])} x {um(design['die'][1])}"],
                  ["core (um)", f"{um(figures['core'][0])} x {um(figures['core'][1])}"],
                  ["core area (um^2)", f"{figures['core_area']:.3f}"],
                  ["rows", len(design["rows"])],
                  ["sites per row", ", ".join(str(count) for count in per_row)]]), ""]

    # cells
    rank = {"logic": 0, "tap": 1, "filler": 2}
    cells = sorted(figures["cells"].items(), key=lambda item: (rank[item[1][0]], natural(item[0])))
    lines += ["## Cells", "",
              table(["cell", "role", "instances", "area each (um^2)", "area (um^2)"],
                    [[master, role, count, f"{each:.3f}", f"{count * each:.3f}"]
                     for master, (role, count, each) in cells]), "",
              "Utilisation is the cell area over the core area. Fillers are not counted.", "",
              table(["cells", "utilisation (%)"], [["logic", f"{figures['utilisation'][0]:.2f}"],
                                                   ["logic and taps", f"{figures['utilisation'][1]:.2f}"]]), ""]

    # routing
    lengths = [[layer, um(figures["lengths"][layer])] for layer in order if layer in figures["lengths"]]
    cuts = [[layer, figures["cuts"][layer]] for layer in order if layer in figures["cuts"]]
    lines += ["## Routing", "",
              "Wire length and vias are summed over the regular wiring of the DEF's NETS section, so the power "
              "grid is not counted. The router's own totals come from its last report in the OpenROAD log. "
              "It prints the wire length in whole um with the fraction cut off.", "",
              table(["layer", "wire length (um)"],
                    lengths + [["total", um(sum(figures["lengths"].values()))],
                               ["router total", router["wire length"]]]), "",
              table(["cut layer", "vias"],
                    cuts + [["total", sum(figures["cuts"].values())], ["router total", router["vias"]]]), "",
              table(["violations", "count"], [
                  ["detailed router, last iteration", router["violations"]],
                  ["route_drc.rpt", figures["drc"]],
                  ["antenna, nets", router["antenna nets"]],
                  ["antenna, pins", router["antenna pins"]]]), ""]

    # timing
    summary = [[corner, latest, f"{worst[latest] * 1e12:.1f}", f"{spread:.2f}", ", ".join(missing) or "none"]
               for corner, (_, (worst, latest, spread), missing) in figures["corners"].items()]
    lines += ["## Timing", "",
              "OpenSTA times every output at each corner with the parasitics that OpenRCX extracted from the "
              f"final layout. The run uses the kit's default OpenRCX rule file, which is nominal, so {SLOW} "
              "uses nominal parasitics and not max RC. The corners differ in their cell library only. VDD and "
              "VSS are ports of the final netlist and carry no parasitics. The spread of the chains is "
              "(max - min) / mean of the worst arrivals of the chain outputs. Every chain has the same cells, "
              "so the spread comes from the wires of a free placement. The worst output is taken over every "
              "output.", "",
              f"Output {COMPARE_OUTPUT} is not a chain. It is the output of the compare stage, one {COMPARE} "
              f"between inputs {' and '.join(COMPARE_INPUTS)}, and it is listed with the chain outputs but left "
              "out of the spread.", "",
              f"Output {LATCH_OUTPUT} is the output of the latch stage, one {LATCH} with data input "
              f"{LATCH_PORTS['D']} and enable {LATCH_PORTS['G']}, and it is listed and left out of the spread "
              f"in the same way. Port {LATCH_PORTS['G']} is a clock of its own, so OpenSTA starts every path to "
              f"{LATCH_OUTPUT} at the latch, from the rising edge of G (G to Q) or from D while G is high "
              "(D to Q), and the latest of them is listed.", "",
              f"Output {MUX4_OUTPUT} is the output of the mux4 stage, one {MUX4} with data inputs "
              f"{MUX4_PORTS['D0']} to {MUX4_PORTS['D3']} and selects {MUX4_PORTS['S0']} and {MUX4_PORTS['S1']}, "
              "and it is listed and left out of the spread in the same way. Its startpoint is the input whose "
              "path is the latest.", "",
              table(["corner", "worst output", "worst arrival (ps)", "spread (%)", "unannotated nets"], summary), ""]
    for corner, (found, (worst, _, _), _) in figures["corners"].items():
        outputs = []
        for port in sorted(found, key=natural):
            starts = ", ".join(dict.fromkeys(found[port][edge][0] for edge in EDGES))
            outputs.append([port, starts] + [f"{found[port][edge][1] * 1e12:.1f}" for edge in EDGES]
                           + [f"{worst[port] * 1e12:.1f}"])
        lines += [f"### {corner}", "",
                  table(["output", "startpoint", "rise (ps)", "fall (ps)", "worst (ps)"], outputs), ""]
    return "\n".join(lines)


def digest(figures):
    """The note's main figures in a few lines for the make log."""
    units = figures["design"]["units"]
    router = figures["router"]
    lines = [f"utilisation {figures['utilisation'][0]:.2f} % logic, {figures['utilisation'][1]:.2f} % with taps",
             f"wire {sum(figures['lengths'].values()) / units:.3f} um (router {router['wire length']}), "
             f"vias {sum(figures['cuts'].values())} (router {router['vias']})",
             f"violations {router['violations']} (route_drc.rpt {figures['drc']}), "
             f"antenna {router['antenna nets']} nets {router['antenna pins']} pins"]
    for corner, (_, (worst, latest, spread), missing) in figures["corners"].items():
        lines.append(f"{corner}: worst {latest} {worst[latest] * 1e12:.1f} ps, spread {spread:.2f} %, "
                     f"unannotated {', '.join(missing) or 'none'}")
    return lines


def main():
    parser = Parser(prog="report")
    parser.add_argument("--run", required=True, type=Path)
    parser.add_argument("--lef", required=True, type=Path, help="the folder of the cell and site LEFs")
    parser.add_argument("--name", required=True)
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args()
    if not NAME.fullmatch(args.name):
        sys.exit(f"report: --name {args.name!r} is not a run name (letters, digits and . _ + -)")
    command = f"python3 {GENERATOR} --run {args.run} --lef {args.lef} --name {args.name}"
    try:
        figures = gather(args.run, args.lef)
    except ReportError as error:
        sys.exit(f"report: {error}")
    try:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(note(figures, args.name, command))
    except OSError as error:
        sys.exit(f"report: cannot write {args.out}: {error}")
    print(f"wrote {args.out}: run {args.name}")
    print("\n".join(digest(figures)))


if __name__ == "__main__":
    main()
