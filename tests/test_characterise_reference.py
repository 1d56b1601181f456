import os
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

import numpy as np
import pytest

from muxlet.cells import module
from muxlet.characterise import corners, deck
from muxlet.characterise.cell import point
from muxlet.characterise.deck import DeckError
from muxlet.characterise.model import LOADS, SLEWS

CASES = Path(__file__).parent / "cases" / "characterise"
NETLIST = Path(__file__).resolve().parents[1] / "build" / "extracted" / "mu_inv_1.spice"
CORNER = "typ_1p20V_25C"
SECTION = "mos_tt"  # model section of the typical corner
DELAY_TOLERANCE = 0.03  # share of the hand value
ENERGY_TOLERANCE = 1e-4  # pJ
TRANSITION_TOLERANCE = 0.02  # share of the reference


@pytest.fixture
def build(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"no build/extracted/{NETLIST.name}, which make builds")
    (tmp_path / "extracted").mkdir()
    shutil.copy(NETLIST, tmp_path / "extracted" / NETLIST.name)
    return tmp_path


# NETLIST
def instance_parameters(netlist, model):
    """Parameters of the one instance of a model, as the extracted line gives them."""
    found = [line.split()[6:] for line in netlist.splitlines()
             if line[:1].upper() == "X" and len(line.split()) > 6 and line.split()[5] == model]
    assert len(found) == 1, f"{len(found)} instances of {model} in the extracted netlist"
    names = {field.split("=")[0] for field in found[0]}
    assert {"w", "l", "ad", "as", "pd", "ps"} <= names, f"{model} lacks a size or junction parameter"
    return " ".join(found[0])


def wiring(netlist, node):
    """Sum of the extracted wiring capacitors on one node, in F."""
    total = 0.0
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].lower().startswith("cw") and node in fields[1:3]:
            total += float(fields[3])
    assert total > 0, f"no wiring capacitance on {node}"
    return total


# SIMULATION
def simulate(folder, name, values):
    """Fill in a reference deck, run ngspice on it in its own folder and return the log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    try:
        setup = deck.spiceinit()
    except (KeyError, DeckError) as error:
        pytest.fail(f"no ngspice set-up from the kit: {error}")
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(setup)
    path = folder / name
    path.write_text(Template((CASES / name).read_text()).substitute(values))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    deck.check_log(log, result.returncode, path)
    return log


def sweep(path):
    """Swept voltage, NMOS current and PMOS current of a wrdata file."""
    data = np.loadtxt(path, skiprows=1)
    return data[:, 1], -data[:, 2], -data[:, 3]


def measured(log, name):
    found = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    assert found, f"ngspice printed no {name}"
    return float(found.group(1))


# DELAY AGAINST DEVICE CURRENTS
# With a fast input and the heaviest load, one device with its gate at the rail moves Y alone:
#   t50 = C * integral from VDD/2 to VDD of dV / I(V)
# with the NMOS current at Vgs = VDD, Vds = V for the fall and the PMOS current at Vsg = VDD,
# Vsd = V for the rise. During the input ramp the device conducts I(Vgs, VDD), so Y lags a step at
# the ramp's end by ramp * m, m being the mean of I(Vgs, VDD) / I(VDD, VDD) over the ramp, and
#   delay = t50 + ramp * (1/2 - m)
# C is the load plus the wiring on Y. Drain junctions and gate overlap of both devices (1 to 2 fF,
# under 1 % of the load) are left out, so the hand value comes out about 1 % fast. The 3 %
# tolerance is well inside the 20 % between the two edges (fall 0.67 ns, rise 0.84 ns with
# mu_inv_1's 0.74 and 1.12 um devices), so a swapped edge fails too.
def test_delay_against_device_currents(build):
    corner = corners()[CORNER]
    assert corner.process == "tt"
    vdd, slew, load = corner.vdd, SLEWS[0], LOADS[-1]
    netlist = (build / "extracted" / NETLIST.name).read_text()
    folder = build / "reference_currents"
    simulate(folder, "reference_device_currents.sp", {
        "section": SECTION, "temp": f"{corner.temp:g}", "vdd": f"{vdd:g}",
        "nmos": instance_parameters(netlist, "sg13_lv_nmos"),
        "pmos": instance_parameters(netlist, "sg13_lv_pmos"),
    })

    # hand delays
    drain, nmos_drain, pmos_drain = sweep(folder / "drain.txt")
    gate, nmos_gate, pmos_gate = sweep(folder / "gate.txt")
    assert drain[-1] == pytest.approx(vdd) and gate[-1] == pytest.approx(vdd)
    capacitance = load * 1e-12 + wiring(netlist, "Y")
    ramp = slew * 1e-9 / 0.6
    upper = drain >= vdd / 2 - 1e-6
    hand = {}
    for edge, on_drain, on_gate in (("fall", nmos_drain, nmos_gate), ("rise", pmos_drain, pmos_gate)):
        half = capacitance * np.trapezoid(1 / on_drain[upper], drain[upper])
        share = np.trapezoid(on_gate, gate) / (vdd * on_gate[-1])
        hand[edge] = (half + ramp * (0.5 - share)) * 1e9

    # characteriser delays
    ours = {edge: point(module("mu_inv_1"), corner, build, "A", {}, edge, slew, load).delay for edge in hand}
    print(f"delay ns, ours against hand: fall {ours['fall']:.4f} {hand['fall']:.4f}, "
          f"rise {ours['rise']:.4f} {hand['rise']:.4f}")
    for edge, other in (("fall", "rise"), ("rise", "fall")):
        assert ours[edge] == pytest.approx(hand[edge], rel=DELAY_TOLERANCE), edge
        assert abs(ours[other] - hand[edge]) > DELAY_TOLERANCE * hand[edge], f"{edge} is not told from {other}"


# ENERGY AND SLEW AGAINST A DECK WITH AN EXPLICIT LOAD
# The deck integrates the supply current with .meas from the start of the input ramp to 3 ns after
# its end, takes off the static current measured before the ramp and, for a rising output,
# C * VDD^2. At slew 0.0966 ns and 1 fF the internal energy is near 3.8 fJ (rise) and -0.7 fJ
# (fall) against 1.44 fJ for C * VDD^2, so 0.1 fJ catches a factor of 2 and a missing or misplaced
# C * VDD^2 on either edge. Both windows open at the start of the ramp. The figures themselves
# must stand further apart than the tolerance, or a doubled figure could still pass.
# The same deck times Y from 20 to 80 % with .meas. The output slews (about 29 ps rise, 25 ps fall)
# lie 14 % apart and far below the 96.6 ps input slew, so 2 % tells them from each other and from
# the input.
def test_energy_and_slew_against_explicit_load(build):
    corner = corners()[CORNER]
    assert corner.process == "tt"
    slew, load = SLEWS[1], LOADS[0]
    ours, reference, transitions = {}, {}, {}
    for edge in ("rise", "fall"):
        log = simulate(build / f"reference_energy_{edge}", "reference_inverter_energy.sp", {
            "section": SECTION, "netlist": str(build / "extracted" / NETLIST.name), "temp": f"{corner.temp:g}",
            "vdd": f"{corner.vdd:g}", "slew": f"{slew:g}", "load": f"{load:g}", "rise": int(edge == "rise"),
        })
        end = corner.vdd if edge == "rise" else 0.0
        assert measured(log, "settled") == pytest.approx(end, abs=0.01 * corner.vdd), f"{edge}: Y has not settled"
        reference[edge] = measured(log, "energy") * 1e12
        transitions[edge] = measured(log, "transition") * 1e9
        ours[edge] = point(module("mu_inv_1"), corner, build, "A", {}, edge, slew, load)
    print(f"energy pJ, ours against reference: rise {ours['rise'].energy:.6f} {reference['rise']:.6f}, "
          f"fall {ours['fall'].energy:.6f} {reference['fall']:.6f}")
    print(f"transition ns, ours against reference: rise {ours['rise'].transition:.5f} {transitions['rise']:.5f}, "
          f"fall {ours['fall'].transition:.5f} {transitions['fall']:.5f}")
    assert abs(reference["rise"] - reference["fall"]) > ENERGY_TOLERANCE
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        assert abs(reference[edge]) > ENERGY_TOLERANCE, f"{edge} energy lies within the tolerance of zero"
        assert ours[edge].energy == pytest.approx(reference[edge], abs=ENERGY_TOLERANCE), edge
        assert ours[edge].transition == pytest.approx(transitions[edge], rel=TRANSITION_TOLERANCE), edge
        assert abs(transitions[other] - transitions[edge]) > TRANSITION_TOLERANCE * transitions[edge], \
            f"{edge} slew is not told from {other}"
        assert abs(slew - transitions[edge]) > TRANSITION_TOLERANCE * transitions[edge], \
            f"{edge} slew is not told from the input's"
