"""The StrongARM comparator cell (orsum.cells.comparator): its ports, its netlist and the sizes its dataclass
guards. No simulation: the measured figures are in the module's docstring and come from benches outside
these tests.
"""
from __future__ import annotations

import re

import pytest

from orsum.cells.comparator import BUFFER_MIN_SKEW, PORT_KINDS, PORTS, ROLES, ComparatorCell
from orsum.cells.netlist import Instance
from orsum.cells.registry import cell_class
from orsum.devices.mosfet import Mosfet
from orsum.devices.params import ParameterError
from orsum.netlist_text import logical_lines, outside_subckts, parse_subckts, split_tokens
from orsum.pdk.sky130 import NFET, PFET

CELL = ComparatorCell()

EXPECTED_INSTANCES = [
    "MT",
    "MIP", "MLNP", "MLPP", "MRXP", "MRDP", "MBNP", "MBPP", "MGNAP", "MGNBP", "MGPAP", "MGPBP",
    "MIN", "MLNN", "MLPN", "MRXN", "MRDN", "MBNN", "MBPN", "MGNAN", "MGNBN", "MGPAN", "MGPBN",
]
# The P half and the N half are each other's image under this swap of nets (the rest are shared).
MIRROR = {"INP": "INN", "DP": "DN", "XP": "XN", "YP": "YN", "GP": "GN", "OUTP": "OUTN"}
MIRROR.update({v: k for k, v in MIRROR.items()})


def by_name(cell: ComparatorCell = CELL) -> dict:
    return {inst.name: inst for inst in cell.instances()}


def element_lines(cell: ComparatorCell = CELL) -> list[list[str]]:
    (sub,) = parse_subckts(cell.spice()).values()
    return [split_tokens(line) for line in sub.body]


# ------------------------------------------------------------------------------------------ ports
def test_ports_and_their_order():
    assert PORTS == ("VDD", "VSS", "INP", "INN", "CLK", "OUTP", "OUTN")
    assert CELL.ports == PORTS and CELL.name == "comparator"
    subs = parse_subckts(CELL.spice())
    assert list(subs) == ["comparator"]
    assert subs["comparator"].ports == PORTS


def test_port_kinds():
    assert set(PORT_KINDS) == set(PORTS) and CELL.port_kinds == PORT_KINDS
    assert PORT_KINDS["CLK"] == ("INPUT", "CLOCK")
    assert PORT_KINDS["OUTP"] == PORT_KINDS["OUTN"] == ("OUTPUT", "SIGNAL")
    assert PORT_KINDS["INP"] == PORT_KINDS["INN"] == ("INPUT", "ANALOG")
    assert PORT_KINDS["VDD"] == ("INOUT", "POWER") and PORT_KINDS["VSS"] == ("INOUT", "GROUND")


def test_registry_finds_the_cell_and_its_common_mode():
    assert cell_class("comparator") is ComparatorCell
    # The amplifier's output common mode lies in about 0.8-1.3 V over the corners; the nominal sits inside.
    assert 0.8 <= CELL.input_common_mode_V <= 1.3


# ------------------------------------------------------------------------------------------ netlist
def test_only_kit_mosfets_in_the_netlist():
    lines = element_lines()
    assert len(lines) == len(EXPECTED_INSTANCES)
    for tokens in lines:
        assert tokens[0].startswith("X"), tokens            # subcircuit calls only: no R, C, V, E, ... element
        assert tokens[5] in (NFET, PFET), tokens
        params = {t.split("=")[0] for t in tokens[6:]}
        assert params == {"W", "L", "nf"}, tokens           # a misspelt parameter would be ignored by ngspice
    assert outside_subckts(CELL.spice()) == []


def test_netlist_lines_are_the_instances():
    lines = {tokens[0]: tokens for tokens in element_lines()}
    for inst in CELL.instances():
        d = inst.device
        assert lines["X" + inst.name][1:5] == list(inst.nets)
        assert lines["X" + inst.name][5] == (NFET if d.polarity == "nfet" else PFET)


def test_instance_names():
    assert [inst.name for inst in CELL.instances()] == EXPECTED_INSTANCES


def mirror_misses(instances) -> list[str]:
    """Names of the P-half instances whose N twin differs in device size, polarity or (mirrored) wiring."""
    insts = {inst.name: inst for inst in instances}
    misses = []
    for name in (n for n in insts if n.endswith("P")):
        p, n = insts[name], insts.get(name[:-1] + "N")
        if n is None or (p.device.polarity, p.device.w_um, p.device.l_um, p.device.nf) != \
                (n.device.polarity, n.device.w_um, n.device.l_um, n.device.nf) or \
                tuple(MIRROR.get(net, net) for net in p.nets) != n.nets:
            misses.append(name)
    return misses


def test_halves_mirror():
    assert len([n for n in EXPECTED_INSTANCES if n.endswith("P")]) == 11
    assert mirror_misses(CELL.instances()) == []


@pytest.mark.parametrize("plant", ["wider", "longer", "fingers", "rewired", "missing"])
def test_mirror_check_sees_one_changed_device(plant):
    """One device of one half changed, the rest left: the mirror check names exactly that device."""
    out = []
    for inst in CELL.instances():
        d = inst.device
        if inst.name == "MLNN":
            if plant == "missing":
                continue
            if plant == "wider":
                inst = Instance(Mosfet(d.name, d.polarity, d.w_um + 0.005, d.l_um, d.nf), inst.nets)
            elif plant == "longer":
                inst = Instance(Mosfet(d.name, d.polarity, d.w_um, d.l_um + 0.005, d.nf), inst.nets)
            elif plant == "fingers":
                inst = Instance(Mosfet(d.name, d.polarity, d.w_um, d.l_um, 2), inst.nets)
            else:
                inst = Instance(d, ("XN", "XN", "DN", "VSS"))
        out.append(inst)
    assert mirror_misses(out) == ["MLNP"]


def test_mirror_nets_are_the_halves_swap():
    """The cell's own P/N net pairs (read by the parasitics report) are exactly the swap the halves obey."""
    pairs = CELL.mirror_nets
    assert {**pairs, **{v: k for k, v in pairs.items()}} == MIRROR
    nets = {net for inst in CELL.instances() for net in inst.nets}
    assert set(pairs) | set(pairs.values()) <= nets


def test_input_pair_equal_with_even_fingers():
    insts = by_name()
    mip, min_ = insts["MIP"].device, insts["MIN"].device
    assert (mip.w_um, mip.l_um, mip.nf) == (min_.w_um, min_.l_um, min_.nf)
    assert mip.nf % 2 == 0 and mip.nf >= 2


def test_topology():
    insts = by_name()
    assert insts["MT"].nets == ("TAIL", "CLK", "VSS", "VSS")
    assert insts["MIP"].nets == ("DP", "INP", "TAIL", "VSS")
    # cross-coupled latch: each side's gates on the other side's latch node
    assert insts["MLNP"].nets == ("XP", "XN", "DP", "VSS") and insts["MLPP"].nets == ("XP", "XN", "VDD", "VDD")
    # resets on the latch nodes and on the input pair's drains, gates on CLK (on while CLK is low)
    assert insts["MRXP"].nets == ("XP", "CLK", "VDD", "VDD") and insts["MRDP"].nets == ("DP", "CLK", "VDD", "VDD")
    # INP > INN pulls XP low, YP high, and the NOR fed by YP pulls OUTN low: OUTP = 1
    assert insts["MBNP"].nets == ("YP", "XP", "VSS", "VSS")
    assert insts["MGNAP"].nets == ("OUTN", "YP", "VSS", "VSS") and insts["MGNBP"].nets[:2] == ("OUTN", "OUTP")
    assert insts["MGPAP"].nets == ("GP", "YP", "VDD", "VDD") and insts["MGPBP"].nets == ("OUTN", "OUTP", "GP", "VDD")
    for inst in CELL.instances():
        assert inst.net("b") == ("VSS" if inst.device.polarity == "nfet" else "VDD"), inst.name


# ------------------------------------------------------------------------------------------ guards
def test_default_sizes_pass_the_guards():
    assert ComparatorCell() == CELL
    for role, (name, polarity) in ROLES.items():
        assert getattr(CELL, role).name == name and getattr(CELL, role).polarity == polarity


@pytest.mark.parametrize("nf, ok", [(1, False), (2, True), (3, False), (4, True), (5, False), (8, True)])
def test_input_pair_odd_fingers_rejected(nf, ok):
    pair = Mosfet("MI", "nfet", w_um=round(2.0 * nf, 3), l_um=0.3, nf=nf)
    if ok:
        assert ComparatorCell(input_pair=pair).input_pair.nf == nf
    else:
        with pytest.raises(ParameterError, match=r"input_pair: nf = \d+ is odd"):
            ComparatorCell(input_pair=pair)


@pytest.mark.parametrize("role", sorted(ROLES))
def test_wrong_polarity_rejected(role):
    name, polarity = ROLES[role]
    other = "pfet" if polarity == "nfet" else "nfet"
    d = getattr(CELL, role)
    with pytest.raises(ParameterError, match=rf"^ComparatorCell\.{role}: .* needs a {polarity}"):
        ComparatorCell(**{role: Mosfet(name, other, d.w_um, d.l_um, d.nf)})


@pytest.mark.parametrize("role", sorted(ROLES))
def test_renamed_device_rejected(role):
    d = getattr(CELL, role)
    with pytest.raises(ParameterError, match=rf"^ComparatorCell\.{role}: device named 'MX'"):
        ComparatorCell(**{role: Mosfet("MX", d.polarity, d.w_um, d.l_um, d.nf)})


def test_buffer_skew_limit_both_sides():
    n = Mosfet("MBN", "nfet", 1.05, 0.15)              # W/L = 7: a pfet 0.42/0.24 (W/L = 1.75) sits at 4.0
    assert 7.0 / (0.42 / 0.24) == pytest.approx(BUFFER_MIN_SKEW)
    ComparatorCell(buffer_n=n, buffer_p=Mosfet("MBP", "pfet", 0.42, 0.24))     # exactly at the limit: accepted
    ComparatorCell(buffer_n=n, buffer_p=Mosfet("MBP", "pfet", 0.42, 0.245))    # just inside: accepted
    with pytest.raises(ParameterError, match=r"^ComparatorCell\.buffer_p: buffer W/L ratio nfet/pfet = 3\.92"):
        ComparatorCell(buffer_n=n, buffer_p=Mosfet("MBP", "pfet", 0.42, 0.235))  # just past: rejected
    with pytest.raises(ParameterError, match=r"buffer W/L ratio"):
        ComparatorCell(buffer_n=Mosfet("MBN", "nfet", 0.42, 0.15))            # a weaker nfet: rejected too
    with pytest.raises(ParameterError, match=r"buffer W/L ratio"):
        ComparatorCell(buffer_p=Mosfet("MBP", "pfet", 0.42, 0.15))            # the first cut's pfet: rejected


def test_off_grid_size_rejected_by_the_device():
    with pytest.raises(ParameterError, match=r"w_um"):
        ComparatorCell(input_pair=Mosfet("MI", "nfet", w_um=8.001, l_um=0.3, nf=4))


def test_spice_header_states_the_sense():
    text = CELL.spice()
    assert re.search(r"^\* .*OUTP high when v\(INP\) > v\(INN\)", text, re.M)
    assert all(line.startswith("*") or line.startswith(".") or line.startswith("X")
               for line in text.splitlines() if line)
    assert len(logical_lines(text)) == len(EXPECTED_INSTANCES) + 2
