"""Placement and straight routing for a cell's layout, so that the generator reads as its floorplan.

Devices are drawn at the origin of a scratch builder (probe), then mirrored and moved into the cell
(place): a cell is written as rows of devices at a spacing on a common baseline (place_row), the mirror
image of a device or a row about a vertical axis (place_mirror, mirror_row: the two halves of a
differential cell), and offsets that put one footprint beside another or centre it on an axis (beside,
centre_on). Routing is one statement per net segment (Router): rectangles, tracks and via stacks, the
via stack where two drawn shapes on different metals cross (cross), straight straps from a terminal to
a track or another terminal with the stacks at their ends (strap, connect), pins (Router.pin,
write_pins). Router.check_nets then checks that shapes of different nets keep each metal's spacing, so
a size change that would make the floorplan short two nets raises LayoutRuleError instead of drawing
the short. ring_around draws a guard ring round a group (with one n-well over an n+ ring), cover one
implant or NPC shape over neighbours too close to stay apart, set_boundary the prBoundary a margin
beyond everything drawn, shift_all moves a finished cell.

Everything is in integer nm on the 5 nm grid; no shape is drawn off grid (Rect checks every corner).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable, Sequence

from orsum.layout.builder import Builder
from orsum.layout.geometry import GRID_NM, LayoutRuleError, Rect, bbox_of, nm
from orsum.layout.taps import TAP_H_NM, TapStrip, guard_ring
from orsum.layout.vias import STACK_ORDER, cut_array, via_stack
from orsum.pdk import layers as R

Draw = Callable[[Builder], object]
# How far a strap reaches into a shape it lands on: room for a via of any pair (a met2-met3 cut needs
# 0.37 um along one axis) without covering the whole of a long terminal (a gate column).
LAND_NM = 600


def snap_down(v: int, step: int = GRID_NM) -> int:
    return v - v % step


def snap_up(v: int, step: int = GRID_NM) -> int:
    return v + (-v) % step


# ==================================================================================================
# Transforms and placed devices
# ==================================================================================================
def transformed(r: Rect, dx: int, dy: int, fx: bool = False, fy: bool = False) -> Rect:
    """r mirrored (x -> -x if fx, y -> -y if fy) about the origin, then moved by (dx, dy)."""
    x0, x1 = (-r.x1, -r.x0) if fx else (r.x0, r.x1)
    y0, y1 = (-r.y1, -r.y0) if fy else (r.y0, r.y1)
    return Rect(r.layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy, r.name)


def mirrored_x(r: Rect, axis: int) -> Rect:
    """r mirrored about the vertical line x = axis."""
    return Rect(r.layer, 2 * axis - r.x1, r.y0, 2 * axis - r.x0, r.y1, r.name)


@dataclass
class Placed:
    name: str
    shapes: list[Rect]
    terminals: dict[str, Rect]
    layout: object = None
    transform: tuple[int, int, bool, bool] = (0, 0, False, False)   # (dx, dy, fx, fy) of place()

    def bbox(self, layers: tuple[str, ...] | None = None) -> Rect:
        return bbox_of([s for s in self.shapes if layers is None or s.layer in layers], name=self.name)

    def to_cell(self, r: Rect) -> Rect:
        """A rect of the device's own layout record (drawn at the origin), in cell coordinates."""
        return transformed(r, *self.transform)

    def strips(self, role: str) -> list[Rect]:
        """A MOSFET's S/D met1 strips of one role ("S" or "D"), in cell coordinates."""
        return [self.to_cell(r) for n, r in getattr(self.layout, "sd_strips", []) if n == role]


def probe(name: str, draw: Draw) -> tuple[list[Rect], object]:
    """Draw a device at the origin of a scratch builder: its shapes (nm) and its layout record."""
    tmp = Builder(name)
    lay = draw(tmp)
    return list(tmp.shapes), lay


def footprint(shapes: Sequence[Rect], layers: tuple[str, ...] | None = None, fx: bool = False,
              fy: bool = False) -> Rect:
    """Bounding box of probed shapes (on `layers`, all if None) after the mirror place() would apply."""
    return bbox_of([transformed(s, 0, 0, fx, fy) for s in shapes if layers is None or s.layer in layers])


def place(b: Builder, name: str, draw: Draw, dx: int, dy: int, fx: bool = False, fy: bool = False) -> Placed:
    """Draw a device at the origin, mirror it (x -> -x if fx, y -> -y if fy), move it by (dx, dy)."""
    shapes, lay = probe(name, draw)
    placed = [b.add(transformed(s, dx, dy, fx, fy)) for s in shapes]
    terms = {k: transformed(v, dx, dy, fx, fy) for k, v in getattr(lay, "terminals", {}).items()}
    return Placed(name, placed, terms, lay, (dx, dy, fx, fy))


def _geometry(shapes: Sequence[Rect]) -> list[tuple[str, int, int, int, int]]:
    return sorted((s.layer, s.x0, s.y0, s.x1, s.y1) for s in shapes)


def place_mirror(b: Builder, name: str, draw: Draw, of: Placed, axis: int) -> Placed:
    """Draw a device as the mirror image of `of` about the vertical line x = axis (its matched twin:
    the other half of a differential cell). Raises LayoutRuleError, drawing nothing, unless the new
    device's shapes are exactly `of`'s mirrored (a twin of another size or drawing is no mirror)."""
    dx, dy, fx, fy = of.transform
    shapes, _ = probe(name, draw)
    want = _geometry(mirrored_x(s, axis) for s in of.shapes)
    got = _geometry(transformed(s, 2 * axis - dx, dy, not fx, fy) for s in shapes)
    if want != got:
        raise LayoutRuleError(f"{name} is not the mirror image of {of.name} about x = {axis} nm "
                              "(the matched devices differ)")
    return place(b, name, draw, 2 * axis - dx, dy, not fx, fy)


# ==================================================================================================
# Rows and alignment
# ==================================================================================================
@dataclass(frozen=True)
class RowPart:
    name: str
    draw: Draw
    fx: bool = False
    fy: bool = False


def beside(anchor: Rect, local: Rect, gap: int, side: str = "right") -> int:
    """The offset (x for right/left, y for above/below) that puts a footprint `local` (as drawn at the
    origin) `gap` nm from `anchor` on that side, rounded away from the anchor onto the grid."""
    if side == "right":
        return snap_up(anchor.x1 + gap - local.x0)
    if side == "left":
        return snap_down(anchor.x0 - gap - local.x1)
    if side == "above":
        return snap_up(anchor.y1 + gap - local.y0)
    if side == "below":
        return snap_down(anchor.y0 - gap - local.y1)
    raise ValueError(f"side must be right, left, above or below, got {side!r}")


def centre_on(local: Rect, axis: int, along: str = "x") -> int:
    """The offset that centres a footprint on the line x = axis (along="x") or y = axis (along="y"),
    rounded down onto the grid (a footprint of odd width in grid steps sits 2.5 nm off the axis)."""
    lo, hi = (local.x0, local.x1) if along == "x" else (local.y0, local.y1)
    return snap_down(axis - (lo + hi) // 2)


def place_row(b: Builder, parts: Sequence[RowPart], x0: int, y: int, gap: int,
              layers: tuple[str, ...] | None = None) -> list[Placed]:
    """Devices left to right: the first footprint (on `layers`, all shapes if None) starts at x0, each
    next one `gap` nm right of the one before; every device's origin on the baseline y."""
    out: list[Placed] = []
    cursor: Rect | None = None
    for part in parts:
        shapes, _ = probe(part.name, part.draw)
        local = footprint(shapes, layers, part.fx, part.fy)
        dx = snap_up(x0 - local.x0) if cursor is None else beside(cursor, local, gap, "right")
        p = place(b, part.name, part.draw, dx, y, part.fx, part.fy)
        cursor = p.bbox(layers)
        out.append(p)
    return out


def mirror_row(b: Builder, row: Sequence[Placed], parts: Sequence[RowPart], axis: int) -> list[Placed]:
    """The mirror image of a placed row about x = axis, one matched twin (parts, in the row's order)
    per device (place_mirror: a twin that is not the exact mirror image raises)."""
    if len(row) != len(parts):
        raise ValueError(f"{len(parts)} twins for a row of {len(row)} devices")
    return [place_mirror(b, part.name, part.draw, p, axis) for p, part in zip(row, parts)]


# ==================================================================================================
# Routing: every statement names its net
# ==================================================================================================
@dataclass
class Router:
    b: Builder
    shapes: list[tuple[str, Rect]] = field(default_factory=list)

    def rect(self, net: str, layer: str, x0: int, y0: int, x1: int, y1: int) -> Rect:
        r = self.b.box(layer, x0, y0, x1, y1, f"{net}.{layer}.{len(self.shapes)}")
        self.shapes.append((net, r))
        return r

    def via(self, net: str, bottom: str, top: str, x0: int, y0: int, x1: int, y1: int) -> dict[str, list[Rect]]:
        """A via stack filling the region from `bottom` up to `top` (cuts at minimum pitch)."""
        out = via_stack(self.b, Rect(bottom, x0, y0, x1, y1, f"{net}.via"), bottom, top, f"{net}.via{len(self.shapes)}")
        for layer, rects in out.items():
            for r in rects:
                self.shapes.append((net, r))
        return out

    def tag(self, net: str, shapes) -> None:
        """Record already drawn shapes (device terminals) as belonging to `net`, for check_nets."""
        for s in shapes:
            self.shapes.append((net, s))

    def tag_device(self, p: Placed, nets: dict[str, str]) -> None:
        """Tag a placed device's terminals by net (terminal name -> net), a MOSFET's S/D strips with
        its S and D terminals."""
        for term, net in nets.items():
            self.tag(net, [p.terminals[term]] + (p.strips(term) if term in ("S", "D") else []))

    def track(self, net: str, layer: str, x0: int, x1: int, y0: int, h: int) -> Rect:
        """A horizontal track (bus, rail) from x0 to x1, h nm high from y0."""
        return self.rect(net, layer, x0, y0, x1, y0 + h)

    def vtrack(self, net: str, layer: str, y0: int, y1: int, x0: int, w: int) -> Rect:
        """A vertical track from y0 to y1, w nm wide from x0."""
        return self.rect(net, layer, x0, y0, x0 + w, y1)

    def cross(self, net: str, a: Rect, c: Rect) -> dict[str, list[Rect]]:
        """The via stack between two drawn shapes on different metals where they overlap: every cut layer
        between them as the largest centred array at minimum pitch inside the overlap (the enclosures of
        both metals kept, the larger one on both ends of one axis), and a patch of each metal between
        them over the overlap (its width and area checked). Raises LayoutRuleError if no cut fits."""
        lo, hi = sorted((a, c), key=lambda s: STACK_ORDER.index(s.layer))
        if lo.layer == hi.layer:
            raise LayoutRuleError(f"{net}: {a.name} and {c.name} are both on {a.layer}: nothing to cross")
        x0, y0, x1, y1 = max(a.x0, c.x0), max(a.y0, c.y0), min(a.x1, c.x1), min(a.y1, c.y1)
        if x1 <= x0 or y1 <= y0:
            raise LayoutRuleError(f"{net}: {a.name} and {c.name} do not overlap")
        region = Rect(lo.layer, x0, y0, x1, y1, f"{net}.cross")
        metals = STACK_ORDER[STACK_ORDER.index(lo.layer):STACK_ORDER.index(hi.layer) + 1]
        name = f"{net}.cross{len(self.shapes)}"
        out: dict[str, list[Rect]] = {}
        for metal in metals[1:-1]:
            width, _space, area = R.METAL_RULES[metal]
            if min(region.w, region.h) < nm(width) or region.area_um2 < area - 1e-9:
                raise LayoutRuleError(f"{name}: a {metal} patch of {region.w} x {region.h} nm is below "
                                      f"{width.name} {width} um or {area.name} {area} um^2")
            out[metal] = [self.rect(net, metal, x0, y0, x1, y1)]
        for lower, upper in zip(metals, metals[1:]):
            rule = R.CUTS[(lower, upper)]
            arr = cut_array(region, rule.size, rule.space, max(rule.enc_lower, rule.enc_upper),
                            max(rule.enc_lower_dir, rule.enc_upper_dir), rule.cut, f"{name}.{rule.cut}")
            out[rule.cut] = [self.b.add(cut) for cut in arr.cuts]
            for cut in out[rule.cut]:
                self.shapes.append((net, cut))
        return out

    def strap(self, net: str, a: Rect, c: Rect, layer: str | None = None, width: int | None = None,
              at: int | None = None, vertical: bool = True, land: int = LAND_NM) -> list[Rect]:
        """A straight strap on `layer` (a's by default) from shape a to shape c, along y if vertical
        (else along x), with the via stack (cross) at each end where the strap changes metal. Across, the
        strap is `width` nm wide centred on `at` (default: a's own width and centre) and must overlap both
        shapes (the vias fill the overlap; cross raises if none fits); along, it reaches at most `land` nm
        into each of them from the side facing the other (the whole shape if that is shorter). Returns
        the strap and the stacks' metal patches."""
        layer = layer or a.layer
        ax = (a.x0, a.x1) if vertical else (a.y0, a.y1)
        cx = (c.x0, c.x1) if vertical else (c.y0, c.y1)
        if width is None:
            lo, hi = ax
        else:
            mid = (ax[0] + ax[1]) // 2 if at is None else at
            lo = snap_down(mid - width // 2)
            hi = lo + width
        for shape, (s0, s1) in ((a, ax), (c, cx)):
            if hi <= s0 or lo >= s1:
                raise LayoutRuleError(f"{net}: strap {lo}..{hi} nm misses {shape.name} ({s0}..{s1} nm)")
        a_al = (a.y0, a.y1) if vertical else (a.x0, a.x1)
        c_al = (c.y0, c.y1) if vertical else (c.x0, c.x1)
        if (a_al[0] + a_al[1]) <= (c_al[0] + c_al[1]):          # c lies further along
            start, end = max(a_al[0], a_al[1] - land), min(c_al[1], c_al[0] + land)
        else:
            start, end = max(c_al[0], c_al[1] - land), min(a_al[1], a_al[0] + land)
        if end <= start:
            start, end = min(a_al[0], c_al[0]), max(a_al[1], c_al[1])
        s = self.rect(net, layer, lo, start, hi, end) if vertical else self.rect(net, layer, start, lo, end, hi)
        out = [s]
        for shape in (a, c):
            if shape.layer != layer:
                out += [r for m, rs in self.cross(net, shape, s).items() if m in R.METAL_RULES for r in rs]
        return out

    def connect(self, net: str, term: Rect, track: Rect, width: int | None = None, at: int | None = None,
                layer: str | None = None) -> list[Rect]:
        """A straight strap from a device terminal across a track (up or down to a horizontal track if
        the track is wider than high, sideways to a vertical one), on `layer` (the terminal's by
        default), with the via stacks where it changes metal (strap). The strap must lie within the
        track's span."""
        vertical = track.w >= track.h
        t0, t1 = (term.x0, term.x1) if vertical else (term.y0, term.y1)
        lo = t0 if width is None else snap_down(((t0 + t1) // 2 if at is None else at) - width // 2)
        hi = t1 if width is None else lo + width
        s0, s1 = (track.x0, track.x1) if vertical else (track.y0, track.y1)
        if lo < s0 or hi > s1:
            raise LayoutRuleError(f"{net}: strap {lo}..{hi} nm from {term.name} leaves the track {track.name} "
                                  f"({s0}..{s1} nm)")
        return self.strap(net, term, track, layer, width, at, vertical=vertical)

    def pin(self, net: str, shape: Rect) -> Rect:
        """A port on a shape's metal (Builder.pin), recorded under its net for check_nets."""
        r = self.b.pin(shape.layer, shape, net)
        self.shapes.append((net, r))
        return r

    def check_nets(self) -> None:
        """Shapes of different nets on one routing layer must keep that layer's spacing (met1.2, ...):
        a route or a device moved by a changed size raises here instead of drawing a short."""
        by_layer: dict[str, list[tuple[str, Rect]]] = {}
        for net, s in self.shapes:
            if s.layer in R.METAL_RULES:
                by_layer.setdefault(s.layer, []).append((net, s))
        bad = []
        for layer, items in by_layer.items():
            space = nm(R.METAL_RULES[layer][1])
            for i, (na, a) in enumerate(items):
                for nb, c in items[i + 1:]:
                    if na != nb and a.spacing(c) < space:
                        bad.append(f"{na} {a.name} / {nb} {c.name} on {layer}: {a.spacing(c):.0f} nm")
        if bad:
            raise LayoutRuleError(f"{self.b.name} layout: nets too close: " + "; ".join(bad[:8]))

    def label(self, net: str, metal: str, r: Rect) -> None:
        """A net name (label purpose only, no port) at the centre of a shape of that net."""
        cx, cy = (r.x0 + r.x1) // 2, (r.y0 + r.y1) // 2
        self.b.label(metal, net, cx - cx % 5, cy - cy % 5)


def write_pins(b: Builder, ports: Sequence[str], shapes: dict[str, Rect], router: Router | None = None) -> None:
    """One pin per port, written in the order of `ports` (the extracted port order is the order pins are
    written); every port needs a shape and every shape a port."""
    missing = [p for p in ports if p not in shapes]
    extra = [k for k in shapes if k not in ports]
    if missing or extra:
        raise LayoutRuleError(f"{b.name}: pin shapes for {sorted(shapes)} do not match the ports {tuple(ports)}")
    for port in ports:
        if router is not None:
            router.pin(port, shapes[port])
        else:
            b.pin(shapes[port].layer, shapes[port], port)


# ==================================================================================================
# Guard rings, boundary
# ==================================================================================================
@dataclass(frozen=True)
class Ring:
    inner: Rect                  # the free area the ring leaves (the group grown by the clearance)
    outer: Rect                  # the ring's tap outer edge
    strips: list[TapStrip]
    well: Rect | None            # the one n-well over an n+ ring and everything inside it

    @property
    def met1(self) -> list[Rect]:
        return [s.met1 for s in self.strips]


def ring_around(b: Builder, kind: str, group: Sequence[Rect], clear: int, name: str) -> Ring:
    """A guard ring (taps.guard_ring) round the bounding box of `group` grown by `clear` nm: p+ taps
    ("p") on the substrate, or n+ taps ("n") with one n-well over the ring and all it holds (0.18 past
    the taps, difftap.10), where the PMOS of the group sit."""
    inner = bbox_of(group).grown(clear).on("bbox", f"{name}.inner")
    strips = guard_ring(b, kind, inner, name)
    outer = inner.grown(TAP_H_NM).on("bbox", f"{name}.outer")
    well = b.box("nwell", *_xyxy(outer.grown(nm(R.NWELL_ENC_NTAP))), f"{name}.nwell") if kind == "n" else None
    return Ring(inner, outer, strips, well)


def cover(b: Builder, layer: str, rects: Sequence[Rect], space: int, name: str) -> list[Rect]:
    """One rectangle of `layer` over each cluster of `rects` that lie closer than `space` to one another
    (implants or NPC of neighbouring devices: nsdm.1, psdm.1, npc.2 ask separate shapes to keep their
    spacing or be one shape). Draws the bounding box of each cluster of two or more; returns them."""
    groups: list[list[Rect]] = []
    for rect in rects:
        near = [g for g in groups if any(rect.spacing(o) < space for o in g)]
        merged = [rect] + [o for g in near for o in g]
        groups = [g for g in groups if g not in near] + [merged]
    return [b.box(layer, *_xyxy(bbox_of(g)), f"{name}.{layer}{i}") for i, g in enumerate(groups) if len(g) > 1]


def _xyxy(r: Rect) -> tuple[int, int, int, int]:
    return (r.x0, r.y0, r.x1, r.y1)


def set_boundary(b: Builder, margin: int, axis: int | None = None) -> Rect:
    """The prBoundary `margin` nm beyond everything drawn so far (pins included), on the 10 nm grid so
    that its centre is on the 5 nm grid; symmetric about x = axis if given."""
    box = b.bbox().grown(margin)
    x0, y0, x1, y1 = snap_down(box.x0, 10), snap_down(box.y0, 10), snap_up(box.x1, 10), snap_up(box.y1, 10)
    if axis is not None:
        half = snap_up(max(axis - x0, x1 - axis), 10)
        x0, x1 = axis - half, axis + half
    return b.set_boundary(Rect("prBoundary", x0, y0, x1, y1, "prBoundary"))


def shift_all(b: Builder, dx: int, dy: int) -> None:
    """Move everything a builder holds (shapes, pins, labels, boundary) by (dx, dy) nm."""
    b.shapes = [s.moved(dx, dy) for s in b.shapes]
    b.pins = [(net, s.moved(dx, dy)) for net, s in b.pins]
    b.labels = [(metal, text, x + dx, y + dy) for metal, text, x, y in b.labels]
    if b.boundary is not None:
        b.boundary = b.boundary.moved(dx, dy)
