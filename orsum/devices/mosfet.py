"""1.8 V MOSFETs of sky130A (nfet_01v8, pfet_01v8) as frozen, validated dataclasses."""
from __future__ import annotations

from dataclasses import dataclass
from typing import Literal

from orsum.devices.params import ParameterError, require_grid, require_int, require_min
from orsum.pdk.sky130 import MOSFET_MIN_L_UM, MOSFET_MIN_W_UM, NFET, PFET

Polarity = Literal["nfet", "pfet"]


@dataclass(frozen=True)
class Mosfet:
    """One transistor. w_um is the total width (all fingers), as ngspice's sky130 subcircuits take it."""

    name: str
    polarity: Polarity
    w_um: float
    l_um: float
    nf: int = 1

    def __post_init__(self) -> None:
        owner = f"Mosfet[{self.name}]"
        if not self.name or not self.name.replace("_", "").isalnum():
            raise ParameterError(owner, "name", f"must be alphanumeric (underscores allowed), got {self.name!r}")
        if self.polarity not in ("nfet", "pfet"):
            raise ParameterError(owner, "polarity", f"must be 'nfet' or 'pfet', got {self.polarity!r}")
        require_int(owner, "nf", self.nf)
        require_grid(owner, "w_um", self.w_um)
        require_grid(owner, "l_um", self.l_um)
        require_min(owner, "l_um", self.l_um, MOSFET_MIN_L_UM, "gate length")
        # Each finger is drawn as its own gate, so the finger width must be on grid and above minimum.
        require_grid(owner, "w_um", self.finger_w_um)
        require_min(owner, "w_um", self.finger_w_um, MOSFET_MIN_W_UM, "finger width")

    @property
    def finger_w_um(self) -> float:
        return round(self.w_um / self.nf, 6)

    @property
    def model(self) -> str:
        return NFET if self.polarity == "nfet" else PFET

    def spice(self, drain: str, gate: str, source: str, body: str) -> str:
        return (f"X{self.name} {drain} {gate} {source} {body} {self.model} "
                f"W={_fmt(self.w_um)} L={_fmt(self.l_um)} nf={self.nf}")

    def scaled(self, factor: float) -> "Mosfet":
        """The same device with its width scaled (fault F1 plants x4 or x1/4 through this)."""
        return Mosfet(self.name, self.polarity, round(self.w_um * factor, 6), self.l_um, self.nf)


def _fmt(value_um: float) -> str:
    return f"{value_um:.3f}".rstrip("0").rstrip(".")
