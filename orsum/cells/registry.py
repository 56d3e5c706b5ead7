"""Every generated cell by name: `make views CELL=<name>` looks its dataclass and layout generator up here.

Each entry names the module and symbol of the cell's dataclass and of its layout generator; both are
imported only when asked for, so the schematic view needs no layout code and one cell's module is never
imported for another.
"""
from __future__ import annotations

import importlib
from typing import Callable

from orsum.cells.layout_result import CellLayout

# name -> (dataclass "module:Class", layout generator "module:function")
CELLS: dict[str, tuple[str, str]] = {
    "amplifier": ("orsum.cells.amplifier:AmplifierCell", "orsum.cells.amplifier_layout:draw_amplifier"),
    "comparator": ("orsum.cells.comparator:ComparatorCell", "orsum.cells.comparator_layout:draw_comparator"),
    "dff": ("orsum.cells.dff:DffCell", "orsum.cells.logic_layout:draw_logic_cell"),
    "frame_timing": ("orsum.cells.frame_timing:FrameTimingCell", "orsum.cells.logic_layout:draw_logic_cell"),
    "spine": ("orsum.cells.spine:SpineCell", "orsum.cells.spine_layout:draw_spine"),
    # one cell per channel phase: the same LFSR, RESET loading that phase's state
    **{f"lfsr_p{k}": (f"orsum.cells.lfsr:LfsrP{k}", "orsum.cells.logic_layout:draw_logic_cell") for k in range(7)},
}


def _load(ref: str):
    module, symbol = ref.split(":")
    return getattr(importlib.import_module(module), symbol)


def _entry(name: str) -> tuple[str, str]:
    try:
        return CELLS[name]
    except KeyError:
        raise KeyError(f"unknown cell {name!r}; known: {', '.join(sorted(CELLS))}") from None


def cell_class(name: str) -> type:
    return _load(_entry(name)[0])


def cell_by_name(name: str):
    try:
        return cell_class(name)()
    except KeyError as exc:
        raise SystemExit(str(exc.args[0])) from None


def design_of(name: str) -> str:
    """The design a cell is drawn from: cells that one generator draws with a parameter (the LFSR's seven
    phases) are one design (the class attribute DESIGN); any other cell is its own."""
    return getattr(cell_class(name), "DESIGN", name)


def input_common_mode_V(name: str) -> float:
    """The one definition of a cell's input common mode: the cell's own (set outside the cell, by the
    driving source or the stage before it)."""
    return cell_class(name)().input_common_mode_V


def layout_by_name(name: str) -> Callable[..., CellLayout]:
    try:
        return _load(_entry(name)[1])
    except KeyError as exc:
        raise SystemExit(str(exc.args[0])) from None
