"""A small gdstk cell builder: rectangles on named sky130A layers, pins, labels and the prBoundary.

Every coordinate is checked against the 5 nm grid (x.1b) before it reaches gdstk; an off-grid one
raises OffGridError naming the shape. Pins are a rectangle on the metal's pin purpose (xx/16) plus a
text label on the label purpose (xx/5) over it, which Magic and KLayout both read as a port (tool facts,
"Ports"); the pin rectangle is always also drawn on the drawing purpose, because KLayout's deck checks
only xx/20 metal. The boundary is drawn on prBoundary 235/4, which the density rules and LEF SIZE read.
"""
from __future__ import annotations

from contextlib import contextmanager
from pathlib import Path
from typing import Iterator

import gdstk

from orsum.layout.geometry import LayoutRuleError, Rect, bbox_of, check_nm, um_to_nm
from orsum.pdk.layers import LAYERS, METAL_RULES, ROUTING_LAYERS, label_layer, pin_layer
from orsum.views.atomic import write_atomic


class Builder:
    """Collects rectangles (integer nm) for one cell and renders them to a gdstk.Cell.

    `rect` takes um (user-facing, grid-checked); `add`/`box` take integer nm (generator-facing).
    An offset (integer nm) set with `at()` is added to every shape drawn inside that block.
    """

    def __init__(self, name: str):
        if not name or not name.replace("_", "").isalnum():
            raise ValueError(f"cell name must be alphanumeric (underscores allowed), got {name!r}")
        self.name = name
        self.shapes: list[Rect] = []
        self.pins: list[tuple[str, Rect]] = []
        self.labels: list[tuple[str, str, int, int]] = []
        self.boundary: Rect | None = None
        self._ox = 0
        self._oy = 0

    # --- placement -----------------------------------------------------------------------------
    @contextmanager
    def at(self, dx_nm: int, dy_nm: int) -> Iterator["Builder"]:
        check_nm(dx_nm, f"{self.name}: placement offset x")
        check_nm(dy_nm, f"{self.name}: placement offset y")
        self._ox += dx_nm
        self._oy += dy_nm
        try:
            yield self
        finally:
            self._ox -= dx_nm
            self._oy -= dy_nm

    @property
    def offset(self) -> tuple[int, int]:
        return (self._ox, self._oy)

    # --- shapes ----------------------------------------------------------------------------------
    def add(self, shape: Rect) -> Rect:
        """Add a Rect (nm, relative to the current offset); returns it in absolute cell coordinates."""
        if shape.layer not in LAYERS:
            raise KeyError(f"shape {shape.name or '?'}: unknown layer {shape.layer!r}")
        placed = shape.moved(self._ox, self._oy)
        self.shapes.append(placed)
        return placed

    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int, name: str) -> Rect:
        return self.add(Rect(layer, x0, y0, x1, y1, name))

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float, name: str) -> Rect:
        """Add a rectangle given in um; raises OffGridError naming `name` if any corner is off grid."""
        label = f"shape {name or '?'} on {layer}"
        return self.box(layer, um_to_nm(x0, f"{label}: x0"), um_to_nm(y0, f"{label}: y0"),
                        um_to_nm(x1, f"{label}: x1"), um_to_nm(y1, f"{label}: y1"), name)

    def wire(self, metal: str, points_nm: list[tuple[int, int]], width_nm: int, name: str) -> list[Rect]:
        """A Manhattan wire through points (nm) on a routing layer, drawn as one rectangle per segment
        with square ends extended by half the width so corners are filled."""
        if metal not in ROUTING_LAYERS:
            raise KeyError(f"wire {name}: {metal!r} is not a routing layer {ROUTING_LAYERS}")
        min_w = round(METAL_RULES[metal][0] * 1000)
        if width_nm < min_w:
            raise LayoutRuleError(f"wire {name}: width {width_nm} nm < {METAL_RULES[metal][0].name} {min_w} nm")
        if width_nm % 10:
            raise LayoutRuleError(f"wire {name}: width {width_nm} nm must be a multiple of 10 nm so its edges stay on grid")
        if len(points_nm) < 2:
            raise LayoutRuleError(f"wire {name}: needs at least two points")
        half = width_nm // 2
        out = []
        for i, ((xa, ya), (xb, yb)) in enumerate(zip(points_nm, points_nm[1:])):
            if xa != xb and ya != yb:
                raise LayoutRuleError(f"wire {name}: segment {i} is not Manhattan")
            out.append(self.box(metal, min(xa, xb) - half, min(ya, yb) - half,
                                max(xa, xb) + half, max(ya, yb) + half, f"{name}.{i}"))
        return out

    def pin(self, metal: str, shape: Rect, net: str) -> Rect:
        """A port named `net`: the drawing rectangle, the same rectangle on xx/16, text on xx/5.

        `shape` is in nm relative to the current offset (like `add`)."""
        if metal not in ROUTING_LAYERS:
            raise KeyError(f"pin {net}: {metal!r} is not a routing layer {ROUTING_LAYERS}")
        if not net or any(c.isspace() for c in net):
            raise ValueError(f"pin name must be a non-empty word, got {net!r}")
        placed = self.add(shape.on(metal, f"pin {net}"))
        self.pins.append((net, placed))
        return placed

    def label(self, metal: str, text: str, x_nm: int, y_nm: int) -> None:
        """A text-only label on the label purpose (no port: a label alone is not a port in Magic)."""
        check_nm(x_nm, f"label {text}: x")
        check_nm(y_nm, f"label {text}: y")
        self.labels.append((metal, text, x_nm + self._ox, y_nm + self._oy))

    def set_boundary(self, shape: Rect) -> Rect:
        placed = shape.moved(self._ox, self._oy).on("prBoundary", "prBoundary")
        self.boundary = placed
        return placed

    def bbox(self, layers: tuple[str, ...] | None = None) -> Rect:
        chosen = [s for s in self.shapes if layers is None or s.layer in layers]
        return bbox_of(chosen, name=f"{self.name} bbox")

    def on_layer(self, layer: str) -> list[Rect]:
        return [s for s in self.shapes if s.layer == layer]

    # --- output ------------------------------------------------------------------------------------
    def cell(self) -> gdstk.Cell:
        cell = gdstk.Cell(self.name)
        for shape in self.shapes:
            spec = LAYERS[shape.layer]
            x0, y0, x1, y1 = shape.bbox_um
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=spec.layer, datatype=spec.datatype))
        for net, shape in self.pins:
            spec = pin_layer(shape.layer)
            x0, y0, x1, y1 = shape.bbox_um
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=spec.layer, datatype=spec.datatype))
            text = label_layer(shape.layer)
            cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=text.layer, texttype=text.datatype))
        for metal, text, x, y in self.labels:
            spec = label_layer(metal)
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=spec.layer, texttype=spec.datatype))
        if self.boundary is not None:
            spec = LAYERS["prBoundary"]
            x0, y0, x1, y1 = self.boundary.bbox_um
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=spec.layer, datatype=spec.datatype))
        return cell

    def library(self) -> gdstk.Library:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(self.cell())
        return lib

    def write_gds(self, path: Path | str) -> Path:
        path = Path(path)
        tmp = path.with_name(f".{path.name}.tmp")
        self.library().write_gds(str(tmp))
        data = tmp.read_bytes()
        tmp.unlink()
        return write_atomic(path, data)
