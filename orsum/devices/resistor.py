"""The p+ poly resistor sky130_fd_pr__res_high_po (about 320 ohm/sq) as a frozen dataclass.

Only the widths the kit characterises are allowed (0.35, 0.69, 1.41, 2.85, 5.73 um: the model names
sky130_fd_pr__res_high_po_0p35 ... _5p73 and Magic's xhrpoly device both key on them). res_high_po is used
rather than res_xhigh_po because the latter is nearly noiseless in ngspice's .noise (tool facts, ngspice),
which would flatter the amplifier's noise figure.
"""
from __future__ import annotations

from dataclasses import dataclass

from orsum.devices.params import ParameterError, require_grid, require_min

RES_HIGH_PO = "sky130_fd_pr__res_high_po"
RES_HIGH_PO_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)
# Magic applies its 0.35 um xhrpoly width rule to the body length L - 0.16 as well, so 0.51 um is the
# shortest resistor that draws clean (measured with the kit's drc(full) deck).
RES_HIGH_PO_MIN_L_UM = 0.51


@dataclass(frozen=True)
class PolyResistor:
    name: str
    w_um: float
    l_um: float

    def __post_init__(self) -> None:
        owner = f"PolyResistor[{self.name}]"
        if not self.name or not self.name.replace("_", "").isalnum():
            raise ParameterError(owner, "name", f"must be alphanumeric (underscores allowed), got {self.name!r}")
        require_grid(owner, "w_um", self.w_um)
        if not any(abs(self.w_um - w) < 1e-9 for w in RES_HIGH_PO_WIDTHS_UM):
            raise ParameterError(owner, "w_um", f"{self.w_um} um is not a characterised res_high_po width "
                                               f"{RES_HIGH_PO_WIDTHS_UM}")
        require_grid(owner, "l_um", self.l_um)
        require_min(owner, "l_um", self.l_um, RES_HIGH_PO_MIN_L_UM, "resistor length")

    @property
    def model(self) -> str:
        """The kit's fixed-width model name (e.g. sky130_fd_pr__res_high_po_0p35), which is what Magic
        extracts a drawn res_high_po as; Netgen does not match it against the generic name with W=."""
        return f"{RES_HIGH_PO}_{self.w_um:.2f}".replace(".", "p")

    def spice(self, a: str, b: str, body: str) -> str:
        return f"X{self.name} {a} {b} {body} {self.model} L={self.l_um:g}"
