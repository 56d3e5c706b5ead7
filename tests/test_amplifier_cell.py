"""The amplifier cell's dataclass and netlist (orsum.cells.amplifier), without simulation: ports and kinds,
kit device models only, mirrored halves, the input pair's finger count, the instance names, the sense of
the gain read from the connections, and sizes the dataclass rejects by field.

Each structural check is a small function run on the cell and on a copy with one planted fault, which it
must report.
"""
from __future__ import annotations

import re

import pytest

from orsum.cells.amplifier import PORT_KINDS, PORTS, AmplifierCell
from orsum.cells.netlist import Instance, subckt
from orsum.cells.registry import cell_by_name, cell_class, input_common_mode_V
from orsum.devices.mosfet import Mosfet
from orsum.devices.params import ParameterError
from orsum.devices.resistor import PolyResistor
from orsum.netlist_text import parse_subckts, split_tokens

CELL = AmplifierCell()

# The kit's device models a cell may instantiate (the specification, section 1), written out here so that
# a wrong model name in a device dataclass shows as a failure rather than being read back from it.
KIT_MODELS = {
    "sky130_fd_pr__nfet_01v8": ("d", "g", "s", "b"),
    "sky130_fd_pr__pfet_01v8": ("d", "g", "s", "b"),
    "sky130_fd_pr__cap_mim_m3_1": ("top", "bottom"),
    **{f"sky130_fd_pr__res_high_po_{w}": ("a", "b", "body") for w in ("0p35", "0p69", "1p41", "2p85", "5p73")},
}
# Instance parameters each model takes (a misspelt one is ignored silently by ngspice: tool facts, ngspice).
KIT_PARAMS = {"sky130_fd_pr__nfet_01v8": {"w", "l", "nf"}, "sky130_fd_pr__pfet_01v8": {"w", "l", "nf"},
              "sky130_fd_pr__cap_mim_m3_1": {"w", "l"}}
RES_PARAMS = {"l"}
INSTANCE_NAMES = ["MIP", "MCP", "RLP", "MIN", "MCN", "RLN", "MT", "MB", "RB1", "RB2"]
# Nets of the two halves: P-side name -> N-side name; every other net is shared.
SIDE_NETS = {"INP": "INN", "XP": "XN", "OUTN": "OUTP"}


def body(text: str, name: str = "amplifier") -> tuple[str, ...]:
    return parse_subckts(text)[name].body


def foreign_elements(text: str, name: str = "amplifier") -> list[str]:
    """Body lines that are not a kit device instance with its own terminal count and parameter names."""
    bad = []
    for line in body(text, name):
        if line.lower().startswith(".param"):
            bad.append(line)
            continue
        tokens = split_tokens(line)
        if not tokens[0].upper().startswith("X"):
            bad.append(line)                       # R, C, V, I, E, G, B, S ...: an ideal element
            continue
        models = [i for i, t in enumerate(tokens) if t.lower() in KIT_MODELS]
        if len(models) != 1:
            bad.append(line)
            continue
        i = models[0]
        model = tokens[i].lower()
        params = {t.split("=", 1)[0].lower() for t in tokens[i + 1:]}
        allowed = RES_PARAMS if "res_high_po" in model else KIT_PARAMS[model]
        if i - 1 != len(KIT_MODELS[model]) or not params <= allowed or any("=" not in t for t in tokens[i + 1:]):
            bad.append(line)
    return bad


def mirror_errors(instances: list[Instance]) -> list[str]:
    """Every P-suffixed instance has an N twin of the same device (kind, model and sizes) on the mirrored
    nets, and nothing else ends in P or N."""
    by_name = {inst.name: inst for inst in instances}
    flip = {**SIDE_NETS, **{n: p for p, n in SIDE_NETS.items()}}
    errors = []
    for name, inst in by_name.items():
        if not name.endswith("P"):
            continue
        twin = by_name.get(name[:-1] + "N")
        if twin is None:
            errors.append(f"{name}: no N twin")
            continue
        mine = {k: v for k, v in inst.device.__dict__.items() if k != "name"}
        theirs = {k: v for k, v in twin.device.__dict__.items() if k != "name"}
        if type(inst.device) is not type(twin.device) or mine != theirs:
            errors.append(f"{name}/{twin.name}: sizes differ {mine} vs {theirs}")
        if tuple(flip.get(n, n) for n in inst.nets) != twin.nets:
            errors.append(f"{name}/{twin.name}: nets {inst.nets} do not mirror to {twin.nets}")
    for name in by_name:
        if name.endswith("N") and name[:-1] + "P" not in by_name:
            errors.append(f"{name}: no P twin")
    return errors


def output_pulled_by(instances: list[Instance], gate_net: str) -> str:
    """The output whose current the input pair device on gate_net draws (through its cascode)."""
    pair = [i for i in instances if isinstance(i.device, Mosfet) and i.net("g") == gate_net]
    assert len(pair) == 1, f"{len(pair)} devices on {gate_net}"
    mid = pair[0].net("d")
    cascode = [i for i in instances if isinstance(i.device, Mosfet) and i.net("s") == mid]
    assert len(cascode) == 1, f"{len(cascode)} cascodes on {mid}"
    return cascode[0].net("d")


def renamed(device, name):
    return type(device)(**{**device.__dict__, "name": name})


# ------------------------------------------------------------------------------------------ ports
def test_ports_and_their_order():
    assert CELL.ports == PORTS == ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN")
    assert parse_subckts(CELL.spice())["amplifier"].ports == PORTS
    assert CELL.name == "amplifier"


def test_port_kinds():
    assert CELL.port_kinds == PORT_KINDS
    assert list(PORT_KINDS) == list(PORTS)
    assert PORT_KINDS["VDD"] == ("INOUT", "POWER") and PORT_KINDS["VSS"] == ("INOUT", "GROUND")
    assert PORT_KINDS["INP"] == PORT_KINDS["INN"] == ("INPUT", "ANALOG")
    assert PORT_KINDS["OUTP"] == PORT_KINDS["OUTN"] == ("OUTPUT", "ANALOG")


def test_input_common_mode_and_registry():
    assert CELL.input_common_mode_V == 0.9
    assert input_common_mode_V("amplifier") == 0.9
    assert cell_class("amplifier") is AmplifierCell
    assert cell_by_name("amplifier").spice() == CELL.spice()


# ------------------------------------------------------------------------------------------ netlist
def test_netlist_has_only_kit_devices():
    assert foreign_elements(CELL.spice()) == []
    models = {t for line in body(CELL.spice()) for t in split_tokens(line) if t.startswith("sky130_fd_pr__")}
    assert models == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_high_po_1p41", "sky130_fd_pr__res_high_po_0p35"}


@pytest.mark.parametrize("planted", [
    "R1 OUTP OUTN 10k",                                            # ideal resistor
    "V1 VCAS VSS 1.2",                                             # ideal bias source
    "E1 OUTP VSS INP INN 10",                                      # ideal VCVS
    "XQ OUTP INP TAIL VSS nokit_nfet W=4 L=0.15 nf=1",             # a model of no kit on this machine
    "XQ OUTP INP TAIL VSS sky130_fd_pr__nfet_01v8 W=4 Lx=0.15 nf=1",  # misspelt parameter
    "XQ OUTP INP TAIL sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1",    # terminal missing
    "XR VDD OUTP VSS sky130_fd_pr__res_high_po_1p41 L=12 W=1.41",  # width given to a fixed-width model
])
def test_foreign_element_is_reported(planted):
    text = CELL.spice().replace(".ends amplifier", planted + "\n.ends amplifier")
    assert foreign_elements(text) == [planted]


def test_instance_names():
    assert [inst.name for inst in CELL.instances()] == INSTANCE_NAMES
    names = [split_tokens(line)[0] for line in body(CELL.spice())]
    assert names == ["X" + n for n in INSTANCE_NAMES]


def test_halves_mirror():
    assert mirror_errors(CELL.instances()) == []
    sided = [inst.name for inst in CELL.instances() if inst.name[-1] in "PN"]
    assert sorted(sided) == ["MCN", "MCP", "MIN", "MIP", "RLN", "RLP"]


def test_a_half_that_differs_is_reported():
    insts = CELL.instances()
    i = [x.name for x in insts].index("MIN")
    longer = Instance(Mosfet("MIN", "nfet", 352.0, 0.18, 44), insts[i].nets)
    assert mirror_errors(insts[:i] + [longer] + insts[i + 1:]) == [
        "MIP/MIN: sizes differ {'polarity': 'nfet', 'w_um': 352.0, 'l_um': 0.15, 'nf': 44} vs "
        "{'polarity': 'nfet', 'w_um': 352.0, 'l_um': 0.18, 'nf': 44}"]
    j = [x.name for x in insts].index("RLN")
    crossed = Instance(insts[j].device, ("VDD", "OUTN", "VSS"))
    errors = mirror_errors(insts[:j] + [crossed] + insts[j + 1:])
    assert errors == ["RLP/RLN: nets ('VDD', 'OUTN', 'VSS') do not mirror to ('VDD', 'OUTN', 'VSS')"]
    lone = [x for x in insts if x.name != "MCP"]
    assert mirror_errors(lone) == ["MCN: no P twin"]


def test_gain_sense_from_the_connections():
    # INP's device draws its current from OUTN, so v(OUTP) - v(OUTN) rises with v(INP) - v(INN): A_v > 0.
    insts = CELL.instances()
    assert output_pulled_by(insts, "INP") == "OUTN"
    assert output_pulled_by(insts, "INN") == "OUTP"
    # Loads: each output has its own resistor to VDD.
    loads = {inst.net("b") for inst in insts if isinstance(inst.device, PolyResistor) and inst.net("a") == "VDD"
             and inst.name.startswith("RL")}
    assert loads == {"OUTP", "OUTN"}


def test_swapped_sense_is_seen():
    swapped = [Instance(i.device, tuple({"OUTP": "OUTN", "OUTN": "OUTP"}.get(n, n) for n in i.nets))
               if i.name.startswith("MC") else i for i in CELL.instances()]
    assert output_pulled_by(swapped, "INP") == "OUTP"


def test_bias_is_made_inside_from_vdd():
    # The tail gate and the cascode gate are driven only by the cell's own devices: the diode MB and the
    # resistor string from VDD; no port reaches BIAS or VCAS.
    insts = CELL.instances()
    on = {net: sorted(i.name for i in insts if net in i.nets) for net in ("BIAS", "VCAS")}
    assert on == {"BIAS": ["MB", "MT", "RB2"], "VCAS": ["MCN", "MCP", "RB1", "RB2"]}
    mb = next(i for i in insts if i.name == "MB")
    assert mb.net("d") == mb.net("g") == "BIAS" and mb.net("s") == "VSS"
    rb1 = next(i for i in insts if i.name == "RB1")
    assert (rb1.net("a"), rb1.net("b")) == ("VDD", "VCAS")


# ------------------------------------------------------------------------------------------ sizes
def test_default_sizes_suit_the_layout_rows():
    assert CELL.input_pair.nf % 4 == 0
    fets = [CELL.input_pair, CELL.cascode, CELL.tail, CELL.bias_diode]
    assert {f.finger_w_um for f in fets} == {8.0}
    assert (CELL.tail.l_um, CELL.tail.finger_w_um) == (CELL.bias_diode.l_um, CELL.bias_diode.finger_w_um)


@pytest.mark.parametrize("nf,ok", [(40, True), (42, False), (44, True), (46, False), (48, True)])
def test_input_pair_finger_count_multiple_of_4(nf, ok):
    pair = Mosfet("MI", "nfet", round(8.0 * nf, 6), 0.15, nf)
    if ok:
        assert AmplifierCell(input_pair=pair).input_pair.nf == nf
    else:
        with pytest.raises(ParameterError, match=r"^AmplifierCell\.input_pair: nf = "):
            AmplifierCell(input_pair=pair)


@pytest.mark.parametrize("role,device", [
    ("input_pair", Mosfet("MI", "nfet", 352.0, 0.15, 44)),        # 8.0 um fingers: the edge, allowed
    ("cascode", Mosfet("MC", "nfet", 128.0, 0.15, 16)),
])
def test_finger_width_at_the_limit_is_allowed(role, device):
    assert getattr(AmplifierCell(**{role: device}), role) == device


@pytest.mark.parametrize("role,device", [
    ("input_pair", Mosfet("MI", "nfet", 352.22, 0.15, 44)),       # 8.005 um fingers: just past 8
    ("cascode", Mosfet("MC", "nfet", 128.08, 0.15, 16)),
    ("tail", Mosfet("MT", "nfet", 160.2, 0.5, 20)),
    ("bias_diode", Mosfet("MB", "nfet", 8.005, 0.5, 1)),
])
def test_finger_width_past_the_limit_is_rejected(role, device):
    with pytest.raises(ParameterError, match=rf"^AmplifierCell\.{role}: .* finger width"):
        AmplifierCell(**{role: device})


@pytest.mark.parametrize("role", ["input_pair", "cascode", "tail", "bias_diode"])
def test_a_pfet_is_rejected(role):
    d = getattr(CELL, role)
    with pytest.raises(ParameterError, match=rf"^AmplifierCell\.{role}: .* is a pfet"):
        AmplifierCell(**{role: Mosfet(d.name, "pfet", d.w_um, d.l_um, d.nf)})


def test_tail_must_match_the_bias_diode():
    with pytest.raises(ParameterError, match=r"^AmplifierCell\.tail:"):
        AmplifierCell(tail=Mosfet("MT", "nfet", 160.0, 1.0, 20))           # other length
    with pytest.raises(ParameterError, match=r"^AmplifierCell\.tail:"):
        AmplifierCell(tail=Mosfet("MT", "nfet", 160.0, 0.5, 40))           # 4 um fingers against 8
    with pytest.raises(ParameterError, match=r"^AmplifierCell\.tail:"):
        AmplifierCell(bias_diode=Mosfet("MB", "nfet", 8.0, 0.505, 1))      # the diode moved instead
    assert AmplifierCell(tail=Mosfet("MT", "nfet", 120.0, 0.5, 15)).tail.w_um == 120.0   # other ratio: fine


@pytest.mark.parametrize("make,field", [
    (lambda: Mosfet("MI", "nfet", 352.002, 0.15, 44), "w_um"),          # off the 5 nm grid
    (lambda: Mosfet("MI", "nfet", 352.0, 0.14, 44), "l_um"),            # below the kit's gate length
    (lambda: PolyResistor("RL", 1.4, 12.0), "w_um"),                    # not a characterised width
    (lambda: PolyResistor("RB1", 0.35, 0.5), "l_um"),                   # below 0.51 um
])
def test_device_dataclasses_reject_a_mis_set_size(make, field):
    with pytest.raises(ParameterError, match=rf"\.{field}:"):
        make()


def test_subckt_writer_refuses_duplicate_names():
    # A renamed device that collides with its twin (e.g. a half without its suffix) cannot be written.
    insts = CELL.instances()
    dup = [Instance(renamed(i.device, "MIP"), i.nets) if i.name == "MIN" else i for i in insts]
    with pytest.raises(ValueError, match=r"duplicate instance names \['MIP'\]"):
        subckt("amplifier", PORTS, dup)


def test_header_states_the_sense_and_the_input_common_mode():
    head = [line for line in CELL.spice().splitlines() if line.startswith("*")]
    assert any(re.search(r"v\(OUTP,OUTN\) = \+A_v v\(INP,INN\)", h) for h in head)
    assert any("input common mode 0.9 V" in h for h in head)
