"""The MIM capacitor sky130_fd_pr__cap_mim_m3_1 (met3 bottom plate, capm top plate) as a dataclass."""
from __future__ import annotations

from dataclasses import dataclass

from orsum.devices.params import ParameterError, require_grid, require_min
from orsum.pdk.sky130 import MIM, MIM_MIN_SIDE_UM, mim_capacitance_fF


@dataclass(frozen=True)
class MimCap:
    name: str
    w_um: float
    l_um: float

    def __post_init__(self) -> None:
        owner = f"MimCap[{self.name}]"
        if not self.name or not self.name.replace("_", "").isalnum():
            raise ParameterError(owner, "name", f"must be alphanumeric (underscores allowed), got {self.name!r}")
        for field in ("w_um", "l_um"):
            value = getattr(self, field)
            require_grid(owner, field, value)
            require_min(owner, field, value, MIM_MIN_SIDE_UM, "capm side")

    @property
    def capacitance_fF(self) -> float:
        return mim_capacitance_fF(self.w_um, self.l_um)

    def spice(self, top: str, bottom: str) -> str:
        # Terminal order of the kit subcircuit: c0 = top plate (capm), c1 = bottom plate (met3).
        return f"X{self.name} {top} {bottom} {MIM} W={self.w_um:g} L={self.l_um:g}"
