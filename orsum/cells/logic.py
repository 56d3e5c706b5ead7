"""Static CMOS gates as lists of Instances: the building blocks of the digital timing cells.

Each function returns the transistors of one gate, named <prefix><role> (MxxN... for the pull-down
nfets, MxxP... for the pull-up pfets), every nfet body on VSS and every pfet body on VDD. A gate's
devices are sized by a `Drive`: the nfet width of its pull-down path and the pfet width of its pull-up
path for one input; series devices are widened by the stack height so that a NAND2 pulls down like an
inverter (the usual logical-effort sizing).

Transmission gates and clocked feedback are written out in the cells that use them (orsum.cells.dff).
"""
from __future__ import annotations

from dataclasses import dataclass

from orsum.cells.netlist import Instance
from orsum.devices.mosfet import Mosfet

L_LOGIC_UM = 0.15          # every logic device at the kit's minimum length


@dataclass(frozen=True)
class Drive:
    """nfet and pfet widths (um) of one unstacked path; stacked devices get stack x these."""

    wn_um: float = 0.42
    wp_um: float = 0.84
    l_um: float = L_LOGIC_UM

    def nfet(self, name: str, stack: int = 1, nf: int = 1) -> Mosfet:
        return Mosfet(name, "nfet", round(self.wn_um * stack, 3), self.l_um, nf)

    def pfet(self, name: str, stack: int = 1, nf: int = 1) -> Mosfet:
        return Mosfet(name, "pfet", round(self.wp_um * stack, 3), self.l_um, nf)


MIN = Drive()


def inverter(prefix: str, a: str, y: str, drive: Drive = MIN, nf: int = 1) -> list[Instance]:
    return [Instance(drive.nfet(f"{prefix}N", nf=nf), (y, a, "VSS", "VSS")),
            Instance(drive.pfet(f"{prefix}P", nf=nf), (y, a, "VDD", "VDD"))]


def nand(prefix: str, inputs: tuple[str, ...], y: str, drive: Drive = MIN) -> list[Instance]:
    """Series nfets from y down to VSS (the first input at the output), parallel pfets."""
    k = len(inputs)
    out: list[Instance] = []
    upper = y
    for i, a in enumerate(inputs):
        lower = "VSS" if i == k - 1 else f"{prefix}S{i + 1}"
        out.append(Instance(drive.nfet(f"{prefix}N{i + 1}", stack=k), (upper, a, lower, "VSS")))
        upper = lower
    out += [Instance(drive.pfet(f"{prefix}P{i + 1}"), (y, a, "VDD", "VDD")) for i, a in enumerate(inputs)]
    return out


def nor(prefix: str, inputs: tuple[str, ...], y: str, drive: Drive = MIN) -> list[Instance]:
    """Parallel nfets, series pfets from VDD down to y (the first input at VDD)."""
    k = len(inputs)
    out = [Instance(drive.nfet(f"{prefix}N{i + 1}"), (y, a, "VSS", "VSS")) for i, a in enumerate(inputs)]
    upper = "VDD"
    for i, a in enumerate(inputs):
        lower = y if i == k - 1 else f"{prefix}S{i + 1}"
        out.append(Instance(drive.pfet(f"{prefix}P{i + 1}", stack=k), (lower, a, upper, "VDD")))
        upper = lower
    return out


def aoi22(prefix: str, a1: str, a2: str, b1: str, b2: str, y: str, drive: Drive = MIN) -> list[Instance]:
    """y = NOT(a1 a2 + b1 b2): two series nfet pairs in parallel; two parallel pfet pairs in series."""
    sa, sb, sp = f"{prefix}SA", f"{prefix}SB", f"{prefix}SP"
    return [
        Instance(drive.nfet(f"{prefix}NA1", stack=2), (y, a1, sa, "VSS")),
        Instance(drive.nfet(f"{prefix}NA2", stack=2), (sa, a2, "VSS", "VSS")),
        Instance(drive.nfet(f"{prefix}NB1", stack=2), (y, b1, sb, "VSS")),
        Instance(drive.nfet(f"{prefix}NB2", stack=2), (sb, b2, "VSS", "VSS")),
        Instance(drive.pfet(f"{prefix}PA1", stack=2), (sp, a1, "VDD", "VDD")),
        Instance(drive.pfet(f"{prefix}PA2", stack=2), (sp, a2, "VDD", "VDD")),
        Instance(drive.pfet(f"{prefix}PB1", stack=2), (y, b1, sp, "VDD")),
        Instance(drive.pfet(f"{prefix}PB2", stack=2), (y, b2, sp, "VDD")),
    ]


def oai22(prefix: str, a1: str, a2: str, b1: str, b2: str, y: str, drive: Drive = MIN) -> list[Instance]:
    """y = NOT((a1 + a2)(b1 + b2)): two parallel nfet pairs in series; two series pfet pairs in parallel."""
    sn, sa, sb = f"{prefix}SN", f"{prefix}SA", f"{prefix}SB"
    return [
        Instance(drive.nfet(f"{prefix}NA1", stack=2), (y, a1, sn, "VSS")),
        Instance(drive.nfet(f"{prefix}NA2", stack=2), (y, a2, sn, "VSS")),
        Instance(drive.nfet(f"{prefix}NB1", stack=2), (sn, b1, "VSS", "VSS")),
        Instance(drive.nfet(f"{prefix}NB2", stack=2), (sn, b2, "VSS", "VSS")),
        Instance(drive.pfet(f"{prefix}PA1", stack=2), (sa, a1, "VDD", "VDD")),
        Instance(drive.pfet(f"{prefix}PA2", stack=2), (y, a2, sa, "VDD")),
        Instance(drive.pfet(f"{prefix}PB1", stack=2), (sb, b1, "VDD", "VDD")),
        Instance(drive.pfet(f"{prefix}PB2", stack=2), (y, b2, sb, "VDD")),
    ]


def buffer(prefix: str, a: str, y: str, first: Drive, last: Drive, nf: int = 1) -> list[Instance]:
    """Two inverters: a small first stage and a `last` stage (nf fingers) for the load."""
    return inverter(f"{prefix}A", a, f"{prefix}M", first) + inverter(f"{prefix}B", f"{prefix}M", y, last, nf)


def xor(prefix: str, a: str, an: str, b: str, bn: str, y: str, drive: Drive = MIN) -> list[Instance]:
    """y = a XOR b = NOT(a b + an bn), from both polarities of each input (a flip-flop gives Q and QN)."""
    return aoi22(prefix, a, b, an, bn, y, drive)


def transmission_gate(prefix: str, a: str, y: str, on: str, on_n: str, drive: Drive = MIN) -> list[Instance]:
    """Passes a <-> y while `on` is high (nfet gate on, pfet gate on_n)."""
    return [Instance(drive.nfet(f"{prefix}N"), (y, on, a, "VSS")),
            Instance(drive.pfet(f"{prefix}P"), (y, on_n, a, "VDD"))]


def count_by_polarity(instances: list[Instance]) -> dict[str, int]:
    out = {"nfet": 0, "pfet": 0}
    for inst in instances:
        out[inst.device.polarity] += 1
    return out
