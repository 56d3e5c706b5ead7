"""Placed-device netlists shared by every cell: one Instance per device, one .subckt writer.

A cell's schematic view and its layout are both drawn from the same list of Instances, so the two views
cannot disagree about which device sits between which nets.
"""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from typing import ClassVar, Union

from orsum.devices.mim import MimCap
from orsum.devices.mosfet import Mosfet
from orsum.devices.resistor import PolyResistor

Device = Union[Mosfet, MimCap, PolyResistor]

TERMINALS = {
    Mosfet: ("d", "g", "s", "b"),
    MimCap: ("top", "bottom"),
    PolyResistor: ("a", "b", "body"),
}


@dataclass(frozen=True)
class Instance:
    device: Device
    nets: tuple[str, ...]   # in the device's terminal order (TERMINALS)

    def __post_init__(self) -> None:
        expected = TERMINALS[type(self.device)]
        if len(self.nets) != len(expected):
            raise ValueError(f"{self.device.name}: {len(self.nets)} nets for terminals {expected}")

    @property
    def name(self) -> str:
        return self.device.name

    def net(self, terminal: str) -> str:
        return self.nets[TERMINALS[type(self.device)].index(terminal)]

    def spice(self) -> str:
        return self.device.spice(*self.nets)


def renamed(device: Device, suffix: str) -> Device:
    """The same device named name + suffix: one half's twin of a differential cell (MI -> MIP, MIN)."""
    return dataclasses.replace(device, name=device.name + suffix)


class PortedCell:
    """What every cell dataclass shows the views, benches and sign-off: its ports in .subckt order, each
    port's LEF direction and use, and the input common mode it is designed for (set outside the cell). A
    cell class sets the three class attributes from its module's constants."""

    PORTS: ClassVar[tuple[str, ...]]
    PORT_KINDS: ClassVar[dict[str, tuple[str, str]]]
    INPUT_COMMON_MODE_V: ClassVar[float]
    # A differential cell has P and N halves whose nets it pairs (mirror_nets); a logic cell has none.
    HAS_HALVES: ClassVar[bool] = True

    @property
    def ports(self) -> tuple[str, ...]:
        return self.PORTS

    @property
    def port_kinds(self) -> dict[str, tuple[str, str]]:
        return self.PORT_KINDS

    @property
    def input_common_mode_V(self) -> float:
        """The input common mode the cell is designed for; the benches drive it, the datasheet states it."""
        return self.INPUT_COMMON_MODE_V


class LogicCell(PortedCell):
    """A static-CMOS logic cell (the flip-flop, the LFSR, the frame timing): no analogue input, so no input
    common mode, and no P and N halves, so no extracted capacitance pairs to compare."""

    INPUT_COMMON_MODE_V: ClassVar[float] = 0.0
    HAS_HALVES: ClassVar[bool] = False

    @property
    def mirror_nets(self) -> dict[str, str]:
        return {}


def subckt(name: str, ports: tuple[str, ...], instances: list[Instance], header: str = "") -> str:
    names = [inst.name for inst in instances]
    duplicates = sorted({n for n in names if names.count(n) > 1})
    if duplicates:
        raise ValueError(f"{name}: duplicate instance names {duplicates}")
    used = {net for inst in instances for net in inst.nets}
    unused = [p for p in ports if p not in used]
    if unused:
        raise ValueError(f"{name}: ports connected to nothing: {unused}")
    lines = [f"* {line}" for line in header.splitlines()] if header else []
    lines.append(f".subckt {name} {' '.join(ports)}")
    lines += [inst.spice() for inst in instances]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
