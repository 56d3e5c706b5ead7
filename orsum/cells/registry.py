"""Every generated cell by name: `make views CELL=<name>` looks its dataclass up here."""
from __future__ import annotations

from orsum.cells.spine import SpineCell

CELLS = {
    "spine": SpineCell,
}


def cell_by_name(name: str):
    try:
        return CELLS[name]()
    except KeyError:
        raise SystemExit(f"unknown cell {name!r}; known: {', '.join(sorted(CELLS))}") from None
