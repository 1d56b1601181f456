from muxlet.cells import Device

NAME = "mu_mux4_1"
SITES = 22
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
# S_N passed by a pair gated by the select pin, which has switched by the time S_N moves.
SELECTS = []
for index, select in enumerate(("S0", "S1")):
    n, p = f"MN{3 * index}", f"MP{3 * index}"
    SELECTS += [
        device(n, f"{select}N", select, "VSS", 0.60),
        device(p, f"{select}N", select, "VDD", 0.80),
        device(f"MN{3 * index + 1}", f"{select}T", f"{select}N", "VSS", 0.30),
        device(f"MP{3 * index + 1}", f"{select}T", f"{select}N", "VDD", 0.30),
        device(f"MN{3 * index + 2}", f"{select}C", select, f"{select}N", 0.30),
        device(f"MP{3 * index + 2}", f"{select}C", select, f"{select}N", 0.80),
    ]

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
