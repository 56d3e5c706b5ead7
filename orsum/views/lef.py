"""LEF abstract of a laid-out cell: SIZE from its prBoundary, one PORT per pin shape, OBS for the rest.

Layer names are those of the kit's technology LEF (li1, met1 ... met5), which is what a reader needs to
resolve them (OpenROAD's read_lef, KLayout with the kit's tech LEF).
"""
from __future__ import annotations

from dataclasses import dataclass

Rect = tuple[float, float, float, float]

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "POWER", "GROUND", "CLOCK", "ANALOG")


@dataclass(frozen=True)
class LefPin:
    name: str
    direction: str
    use: str
    shapes: tuple[tuple[str, Rect], ...]   # (LEF layer name, rectangle in um)

    def __post_init__(self) -> None:
        if self.direction not in DIRECTIONS:
            raise ValueError(f"pin {self.name}: direction {self.direction!r} not in {DIRECTIONS}")
        if self.use not in USES:
            raise ValueError(f"pin {self.name}: use {self.use!r} not in {USES}")
        if not self.shapes:
            raise ValueError(f"pin {self.name}: no shapes")


def _num(v: float) -> str:
    text = f"{v:.3f}"
    return "0.000" if text == "-0.000" else text


def _rect(r: Rect) -> str:
    return " ".join(_num(v) for v in r)


def write_lef(macro: str, boundary: Rect, pins: list[LefPin],
              obstructions: list[tuple[str, Rect]], site_class: str = "BLOCK") -> str:
    x0, y0, x1, y1 = boundary
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"{macro}: empty boundary {boundary}")
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {macro}",
             # Shapes keep the cell's own coordinates; ORIGIN moves the boundary's lower-left corner to 0,0
             # for a placer, and the GDS structure's origin coincides with the macro origin (FOREIGN 0 0).
             f"  CLASS {site_class} ;", f"  ORIGIN {_num(-x0)} {_num(-y0)} ;", f"  FOREIGN {macro} 0.000 0.000 ;",
             f"  SIZE {_num(x1 - x0)} BY {_num(y1 - y0)} ;", "  SYMMETRY X Y ;"]
    for pin in pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;", "    PORT"]
        for layer, rect in pin.shapes:
            lines += [f"      LAYER {layer} ;", f"        RECT {_rect(rect)} ;"]
        lines += ["    END", f"  END {pin.name}"]
    if obstructions:
        lines.append("  OBS")
        for layer, rect in obstructions:
            lines += [f"    LAYER {layer} ;", f"      RECT {_rect(rect)} ;"]
        lines.append("  END")
    lines += [f"END {macro}", "END LIBRARY"]
    return "\n".join(lines) + "\n"
