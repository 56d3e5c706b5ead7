"""Every generated cell by name: `make views CELL=<name>` looks its dataclass and layout generator up here."""
from __future__ import annotations

from typing import Callable

from orsum.cells.layout_result import CellLayout
from orsum.cells.spine import SpineCell

CELLS = {
    "spine": SpineCell,
}


def cell_by_name(name: str):
    try:
        return CELLS[name]()
    except KeyError:
        raise SystemExit(f"unknown cell {name!r}; known: {', '.join(sorted(CELLS))}") from None


def input_common_mode_V(name: str) -> float:
    """The one definition of a cell's input common mode: the cell's own (set outside the cell, by the
    driving source, for the spine)."""
    if name not in CELLS:
        raise KeyError(f"unknown cell {name!r}; known: {', '.join(sorted(CELLS))}")
    return CELLS[name]().input_common_mode_V


def layout_by_name(name: str) -> Callable[..., CellLayout]:
    # Imported here so that the schematic view needs no layout code.
    if name == "spine":
        from orsum.cells.spine_layout import draw_spine
        return draw_spine
    raise SystemExit(f"no layout generator for cell {name!r}")
