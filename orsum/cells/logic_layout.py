"""Layout of the static-CMOS logic cells (the flip-flop, the register, the frame timing): one flat cell
drawn by the generic row engine (orsum.layout.logic_row) from the cell's own instances and ports.

A cell may define `layout_rows()` -> list of lists of device names: the row split (bottom row first) and
the left-to-right order in each row. Without it the instances' order is cut into rows of about equal
length by the engine's default (the module docstring of orsum.layout.logic_row).
"""
from __future__ import annotations

from orsum.cells.layout_result import CellLayout
from orsum.layout.logic_row import draw_logic_rows


def draw_logic_cell(cell) -> CellLayout:
    rows = cell.layout_rows() if hasattr(cell, "layout_rows") else None
    return draw_logic_rows(cell.name, cell.instances(), cell.ports, rows=rows).layout
