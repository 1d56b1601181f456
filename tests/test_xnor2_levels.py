import math
import re
import shutil
from pathlib import Path
from string import Template

import pytest

from muxlet import cdl
from muxlet.cells import module
from muxlet.characterise import corners, deck
from muxlet.characterise.deck import DeckError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "xnor2_levels.sp"
EXTRACTED = ROOT / "build" / "extracted"
CASES = Path(__file__).parent / "cases" / "xnor2_levels"
CORNER = "slow_1p08V_125C"
PORTS = ["A", "B", "Y", "VDD", "VSS"]
TOLERANCE = 0.02  # share of the reference current


# NETLIST WITH A SENSED OUTPUT PMOS
def sensed(text):
    """The extracted mu_xnor2_1 as mu_xnor2_1_sensed, whose output PMOS takes VDD on its
    source and bulk from one more port, SENSE."""
    lines = text.replace("\n+", " ").splitlines()
    headers = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "mu_xnor2_1"]]
    if len(headers) != 1:
        raise DeckError(f"{len(headers)} subcircuits mu_xnor2_1 in the netlist, not one")
    ports = lines[headers[0]].split()[2:]
    if [port.upper() for port in ports] != PORTS:
        raise DeckError(f"mu_xnor2_1 has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    lines[headers[0]] = ".subckt mu_xnor2_1_sensed " + " ".join(PORTS + ["SENSE"])
    found = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if [field.lower() for field in fields] == [".ends", "mu_xnor2_1"]:
            lines[index] = ".ends mu_xnor2_1_sensed"
        if not fields or fields[0][0] not in "xX":
            continue
        if len(fields) < 6:
            raise DeckError(f"garbled device line {line!r}")
        nodes = [node.upper() for node in fields[1:5]]
        if fields[5] != "sg13_lv_pmos" or nodes[1] != "X":
            continue
        if sorted((nodes[0], nodes[2])) != ["VDD", "Y"]:
            raise DeckError(f"{fields[0]}: a PMOS gated by X between {nodes[0]} and {nodes[2]}, not Y and VDD")
        lines[index] = " ".join([fields[0], *("SENSE" if node == "VDD" else node for node in nodes), *fields[5:]])
        found += 1
    if not found:
        raise DeckError("no PMOS gated by X in the netlist")
    return "\n".join(lines) + "\n"


def test_sensed_netlist():
    before = (CASES / "mu_xnor2_1.spice").read_text().splitlines()
    after = sensed((CASES / "mu_xnor2_1.spice").read_text()).splitlines()
    changed = {old: new for old, new in zip(before, after) if old != new}
    assert changed == {
        ".subckt mu_xnor2_1 A B Y VDD VSS": ".subckt mu_xnor2_1_sensed A B Y VDD VSS SENSE",
        "X7 VDD X Y VDD sg13_lv_pmos w=1.14u l=0.13u": "X7 SENSE X Y SENSE sg13_lv_pmos w=1.14u l=0.13u",
        ".ends mu_xnor2_1": ".ends mu_xnor2_1_sensed",
    }


@pytest.mark.parametrize("old, new, message", [
    ("X7 VDD X Y VDD", "X7 VDD B_N Y VDD", "no PMOS gated by X"),
    ("X7 VDD X Y VDD", "X7 VSS X Y VDD", "between VSS and Y"),
    ("X7 VDD X Y VDD sg13_lv_pmos w=1.14u l=0.13u", "X7 VDD X Y", "garbled device line"),
    ("A B Y VDD VSS", "A B VDD VSS Y", "has the ports A B VDD VSS Y"),
    (".subckt mu_xnor2_1", ".subckt mu_xnor2_2", "0 subcircuits"),
])
def test_bad_netlist_fails(old, new, message):
    text = (CASES / "mu_xnor2_1.spice").read_text()
    assert old in text
    with pytest.raises(DeckError, match=message):
        sensed(text.replace(old, new, 1))


# PRINTED FIGURES
def printed(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise DeckError(f"ngspice printed {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise DeckError(f"garbled {name}: {found[0]!r}") from None
    if not math.isfinite(value):
        raise DeckError(f"{name} is {found[0]}")
    return value


def test_printed():
    assert printed((CASES / "printed.log").read_text(), "static_a0b1_na") == 0.43590142406


@pytest.mark.parametrize("old, new, message", [
    ("static_a0b1_na = 4.3590142406e-01\n", "", "0 times"),
    ("= 4.3590142406e-01", "= 4.35901e-01x", "garbled static_a0b1_na"),
    ("= 4.3590142406e-01", "= nan", "static_a0b1_na is nan"),
    ("static_a0b0_na", "static_a0b1_na", "2 times"),
])
def test_bad_printed_fails(old, new, message):
    text = (CASES / "printed.log").read_text()
    assert old in text
    with pytest.raises(DeckError, match=message):
        printed(text.replace(old, new, 1), "static_a0b1_na")


# AGREEMENT
def agree(ours, reference, other):
    """Our figure within TOLERANCE of its reference, and the other sense's reference further off."""
    assert abs(ours - reference) <= TOLERANCE * reference, f"{ours:.5g} against a reference of {reference:.5g}"
    assert abs(other - ours) > TOLERANCE * reference, f"{ours:.5g} is not told from the other sense's {other:.5g}"


@pytest.mark.parametrize("share", [1 - 0.99 * TOLERANCE, 1 + 0.99 * TOLERANCE])
def test_agree_just_inside(share):
    agree(share * 0.4, 0.4, 0.1)


@pytest.mark.parametrize("ours, other, message", [
    ((1 - 1.01 * TOLERANCE) * 0.4, 0.1, "against a reference"),
    ((1 + 1.01 * TOLERANCE) * 0.4, 0.1, "against a reference"),
    (0.4, (1 + 0.99 * TOLERANCE) * 0.4, "not told"),
    (0.4, (1 - 0.99 * TOLERANCE) * 0.4, "not told"),
])
def test_agree_fails(ours, other, message):
    with pytest.raises(AssertionError, match=message):
        agree(ours, 0.4, other)


# REPLICA
def replica(text):
    """{model: (w, l)} of the replica devices in the bench's text, in um."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("xreplica"):
            continue
        sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        try:
            size = (cdl.size(sizes["w"], fields[0]), cdl.size(sizes["l"], fields[0]))
        except (KeyError, cdl.CdlError) as error:
            raise DeckError(f"{fields[0]}: no size ({error})") from None
        if found.setdefault(fields[5], size) != size:
            raise DeckError(f"{fields[0]}: {fields[5]} of another size than the other replicas")
    if not found:
        raise DeckError("no replica device in the bench")
    return found


def test_replica_has_the_output_inverter_sizes():
    output = {device.name: device for device in module("mu_xnor2_1").DEVICES}
    found = replica(BENCH.read_text())
    assert sorted(found) == ["sg13_lv_nmos", "sg13_lv_pmos"]
    for name in ("MN3", "MP3"):
        assert found[output[name].model] == pytest.approx((output[name].w, output[name].l)), name


@pytest.mark.parametrize("old, new, message", [
    ("xreplica_p_a1b1 out_a1b1 gate_a1b1 rail_a1b1 rail_a1b1 sg13_lv_pmos w=1.14u",
     "xreplica_p_a1b1 out_a1b1 gate_a1b1 rail_a1b1 rail_a1b1 sg13_lv_pmos w=1.12u", "another size"),
    ("sg13_lv_pmos w=1.14u l=0.13u pre_layout=0\nxreplica_n_a1b0",
     "sg13_lv_pmos l=0.13u pre_layout=0\nxreplica_n_a1b0", "no size"),
    ("xreplica", "xcopy", "no replica"),
])
def test_bad_replica_fails(old, new, message):
    text = BENCH.read_text()
    assert old in text
    with pytest.raises(DeckError, match=message):
        replica(text.replace(old, new))


# SIMULATION
@pytest.fixture
def netlists(tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    path = EXTRACTED / "mu_xnor2_1.spice"
    if not path.is_file():
        pytest.fail(f"no build/extracted/{path.name}, which make builds")
    shutil.copy(path, folder)
    return folder


# The bench reads the output inverter's current from a replica of its devices held at X, and the
# reference reads the cell's own output PMOS through an ammeter on its VDD terminals, so the two
# share neither the replica nor the VCVS. At this corner the NMOS leaks 0.18 nA (X low) and the
# PMOS 0.44 nA (X high), so 2 % catches a factor of 2 and a swapped sense, while the levels of X
# lie below ngspice's 1 uV node tolerance and cannot be compared this tightly.
def test_static_current_against_output_pmos(netlists, tmp_path):
    corner = corners()[CORNER]
    header = [f".lib cornerMOSlv.lib {deck.SECTIONS[corner.process]}", f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}", f".include {netlists / 'mu_xnor2_1.spice'}"]
    title, body = BENCH.read_text().split("\n", 1)
    log = deck.simulate(tmp_path / "bench" / BENCH.name, "\n".join([title, *header, body]))
    ours = {state: printed(log, f"static_{state}_na") for state in ("a0b0", "a0b1")}

    (netlists / "mu_xnor2_1_sensed.spice").write_text(sensed((netlists / "mu_xnor2_1.spice").read_text()))
    template = Template((CASES / "reference_output_pmos.sp").read_text())
    log = deck.simulate(tmp_path / "reference" / "reference_output_pmos.sp", template.substitute(
        section=deck.SECTIONS[corner.process], temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
        netlist=netlists / "mu_xnor2_1_sensed.spice"))
    reference = {state: printed(log, f"sensed_{state}_na") for state in ours}

    print(f"static nA at {CORNER}, bench against output PMOS: a0b0 {ours['a0b0']:.5g} {reference['a0b0']:.5g}, "
          f"a0b1 {ours['a0b1']:.5g} {reference['a0b1']:.5g}")
    for state, other in (("a0b0", "a0b1"), ("a0b1", "a0b0")):
        agree(ours[state], reference[state], reference[other])
