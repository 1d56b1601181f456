from muxlet.draw import Drawing

NAME = "mu_fill_1"
SITES = 1
CLASS = "CORE SPACER"
PINS = {"VDD": "INOUT", "VSS": "INOUT"}
FUNCTION = {}
VERILOG = ""
DEVICES = []


def draw():
    cell = Drawing(NAME, SITES)
    cell.boundary()
    cell.wells()
    cell.rails()
    return cell
