"""Grid-checked rectangles in integer nanometres, the unit every layout module computes in.

The manufacturing grid of sky130A is 5 nm (x.1b). Magic snaps off-grid input silently (tool facts,
"Magic DRC"), so every coordinate is checked here and an off-grid one raises, naming the shape.
Integer nanometres keep array counts and centring exact; um floats appear only at the gdstk boundary.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from orsum.pdk.layers import GRID

GRID_NM = round(GRID * 1000)  # 5


class OffGridError(ValueError):
    """A coordinate is off the 5 nm grid; the message names the shape and the coordinate."""


class LayoutRuleError(ValueError):
    """A drawing request cannot be met without breaking a design rule; the message names the rule."""


def um_to_nm(value_um: float, what: str) -> int:
    """um -> integer nm, raising OffGridError (naming `what`) unless the value is on the 5 nm grid."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)) or not math.isfinite(value_um):
        raise OffGridError(f"{what}: {value_um!r} is not a finite coordinate")
    steps = value_um * 1000.0 / GRID_NM
    if abs(steps - round(steps)) > 1e-6:
        raise OffGridError(f"{what}: {value_um!r} um is off the {GRID_NM} nm grid")
    return int(round(steps)) * GRID_NM


def check_nm(value_nm: int, what: str) -> int:
    if isinstance(value_nm, bool) or not isinstance(value_nm, int):
        raise OffGridError(f"{what}: {value_nm!r} is not an integer nanometre coordinate")
    if value_nm % GRID_NM:
        raise OffGridError(f"{what}: {value_nm} nm is off the {GRID_NM} nm grid")
    return value_nm


def nm(value_um: float) -> int:
    """A rule value (um) in integer nm; rule values are on grid by construction (asserted)."""
    return um_to_nm(float(value_um), f"rule value {value_um!r}")


def floor_grid(value_nm: float) -> int:
    return int(math.floor(value_nm / GRID_NM + 1e-9)) * GRID_NM


def ceil_grid(value_nm: float) -> int:
    return int(math.ceil(value_nm / GRID_NM - 1e-9)) * GRID_NM


@dataclass(frozen=True)
class Rect:
    """An axis-aligned rectangle on a named layer; coordinates in integer nm, x0 < x1 and y0 < y1."""

    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    name: str = ""

    def __post_init__(self) -> None:
        label = f"shape {self.name or '?'} on {self.layer}"
        for field in ("x0", "y0", "x1", "y1"):
            check_nm(getattr(self, field), f"{label}: {field}")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise LayoutRuleError(f"{label}: empty or inverted rectangle ({self.x0}, {self.y0}, {self.x1}, {self.y1}) nm")

    @property
    def w(self) -> int:
        return self.x1 - self.x0

    @property
    def h(self) -> int:
        return self.y1 - self.y0

    @property
    def cx(self) -> float:
        return (self.x0 + self.x1) / 2

    @property
    def cy(self) -> float:
        return (self.y0 + self.y1) / 2

    @property
    def area_um2(self) -> float:
        return self.w * self.h / 1e6

    @property
    def bbox_um(self) -> tuple[float, float, float, float]:
        return (self.x0 / 1000, self.y0 / 1000, self.x1 / 1000, self.y1 / 1000)

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy, self.name)

    def grown(self, d: int, layer: str | None = None, name: str | None = None) -> "Rect":
        return Rect(layer or self.layer, self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d,
                    self.name if name is None else name)

    def on(self, layer: str, name: str | None = None) -> "Rect":
        return Rect(layer, self.x0, self.y0, self.x1, self.y1, self.name if name is None else name)

    def overlaps(self, other: "Rect") -> bool:
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def contains(self, other: "Rect") -> bool:
        return self.x0 <= other.x0 and self.y0 <= other.y0 and other.x1 <= self.x1 and other.y1 <= self.y1

    def spacing(self, other: "Rect") -> float:
        """Euclidean edge-to-edge distance (0 when touching or overlapping)."""
        dx = max(0, other.x0 - self.x1, self.x0 - other.x1)
        dy = max(0, other.y0 - self.y1, self.y0 - other.y1)
        return math.hypot(dx, dy)


def bbox_of(rects, layer: str = "bbox", name: str = "") -> Rect:
    rects = list(rects)
    if not rects:
        raise LayoutRuleError(f"bbox of no shapes ({name or layer})")
    return Rect(layer, min(r.x0 for r in rects), min(r.y0 for r in rects),
                max(r.x1 for r in rects), max(r.y1 for r in rects), name)


def cut_positions(lo: int, hi: int, size: int, space: int) -> list[int]:
    """Lower edges of as many cuts of `size` at pitch size+space as fit in [lo, hi], centred on grid."""
    avail = hi - lo
    if avail < size:
        return []
    count = (avail + space) // (size + space)
    span = count * size + (count - 1) * space
    start = lo + floor_grid((avail - span) / 2)
    return [start + i * (size + space) for i in range(count)]
