"""What a cell's layout generator hands to the views and sign-off: the flat gdstk cell and what a LEF needs.

Units are micrometres at this interface (the generator computes in integer nanometres). Pins are keyed by
port name and carry the metal as LEF names it (li1, met1 .. met4) with the pin rectangle; obstructions are
one bounding rectangle per metal layer that the cell uses (enough for a LEF OBS section).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from orsum.layout.builder import Builder
from orsum.views.atomic import write_atomic

RectUm = tuple[float, float, float, float]


@dataclass(frozen=True)
class CellLayout:
    name: str
    cell: gdstk.Cell                         # flat: one cell, no references
    boundary: RectUm                         # the prBoundary (235/4), um
    pins: dict[str, list[tuple[str, RectUm]]]
    obstructions: dict[str, RectUm]          # metal -> bounding rectangle of everything on it
    ports: tuple[str, ...]                   # port order, as the schematic's .subckt line has it
    builder: Builder = field(repr=False, compare=False, default=None)  # type: ignore[assignment]

    @property
    def width_um(self) -> float:
        return self.boundary[2] - self.boundary[0]

    @property
    def height_um(self) -> float:
        return self.boundary[3] - self.boundary[1]

    @property
    def area_um2(self) -> float:
        return self.width_um * self.height_um

    def library(self) -> gdstk.Library:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(self.cell)
        return lib

    def write_gds(self, path: Path | str) -> Path:
        """Write the flat cell alone into a GDS file (atomically)."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_name(f".{path.name}.tmp")
        self.library().write_gds(str(tmp))
        data = tmp.read_bytes()
        tmp.unlink()
        return write_atomic(path, data)


def from_builder(b: Builder, ports: tuple[str, ...]) -> CellLayout:
    """The result of a finished Builder: its boundary must be set and every port pinned."""
    if b.boundary is None:
        raise ValueError(f"{b.name}: no prBoundary set")
    pins: dict[str, list[tuple[str, RectUm]]] = {}
    for net, shape in b.pins:
        pins.setdefault(net, []).append((shape.layer, shape.bbox_um))
    missing = [p for p in ports if p not in pins]
    extra = [p for p in pins if p not in ports]
    if missing or extra:
        raise ValueError(f"{b.name}: pins {sorted(pins)} do not match ports {ports} "
                         f"(missing {missing}, extra {extra})")
    obstructions: dict[str, RectUm] = {}
    for metal in ("li1", "met1", "met2", "met3", "met4", "met5"):
        shapes = b.on_layer(metal)
        if shapes:
            obstructions[metal] = (min(s.x0 for s in shapes) / 1000, min(s.y0 for s in shapes) / 1000,
                                   max(s.x1 for s in shapes) / 1000, max(s.y1 for s in shapes) / 1000)
    return CellLayout(b.name, b.cell(), b.boundary.bbox_um, pins, obstructions, tuple(ports), b)
