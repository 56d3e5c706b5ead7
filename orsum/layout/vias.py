"""Contacts and via stacks: licon onto diff/tap/poly, and mcon/via/via2/via3 arrays between routing layers.

Shaped by: licon.1/.2 (0.17 cut, 0.17 space), li.5 (li1 0.08 past licon on one axis), ct.1/.2 (mcon
0.17, 0.19 space), met1.4/.5 (0.03 all round, 0.06 on one axis), via.1a/.2/.4a/.5a and met2.4/.5
(0.15 cut, 0.17 space, 0.055 all round, 0.085 on one axis), via2.1a/.2/.4/.5 and met3.4, via3.1/.2/.4/.5
and met4.3, and the minimum width and area of every metal (li.6, met1.6, met2.6, met3.6, met4.4a).
KLayout asks the larger enclosure on two adjacent edges and Magic on one axis; giving it on both ends of
one axis satisfies both. Arrays fill the given area, centred, at minimum pitch.
"""
from __future__ import annotations

from dataclasses import dataclass

from orsum.layout.builder import Builder
from orsum.layout.geometry import LayoutRuleError, Rect, cut_positions, nm
from orsum.pdk import layers as R

STACK_ORDER = ("li1", "met1", "met2", "met3", "met4")


@dataclass(frozen=True)
class CutArray:
    cuts: list[Rect]
    axis: str  # "x" or "y": the axis on which the larger (directional) enclosure was given


def _array(region: Rect, size: int, space: int, enc_x: int, enc_y: int, layer: str, name: str) -> list[Rect]:
    xs = cut_positions(region.x0 + enc_x, region.x1 - enc_x, size, space)
    ys = cut_positions(region.y0 + enc_y, region.y1 - enc_y, size, space)
    return [Rect(layer, x, y, x + size, y + size, f"{name}[{i},{j}]")
            for i, x in enumerate(xs) for j, y in enumerate(ys)]


def cut_array(region: Rect, size: float, space: float, enc: float, enc_dir: float, layer: str,
              name: str) -> CutArray:
    """The largest centred cut array inside `region` with enclosure `enc` all round and `enc_dir` on
    both ends of one axis (the axis that keeps more cuts). Raises LayoutRuleError if none fits."""
    s, sp, e, ed = nm(size), nm(space), nm(enc), nm(enc_dir)
    along_x = _array(region, s, sp, ed, e, layer, name)
    along_y = _array(region, s, sp, e, ed, layer, name)
    best, axis = (along_x, "x") if len(along_x) >= len(along_y) else (along_y, "y")
    if not best:
        raise LayoutRuleError(
            f"{name}: no {layer} cut ({size} um) fits in {region.w / 1000:.3f} x {region.h / 1000:.3f} um "
            f"with enclosure {enc}/{enc_dir} um")
    return CutArray(best, axis)


def licon_array(b: Builder, region: Rect, base: str, name: str, li_cover: bool = True) -> list[Rect]:
    """licon cuts on `base` ('diff', 'tap' or 'poly') inside `region` (nm, the area the cuts may use
    after the base layer's own enclosure was taken off), plus an li1 pad that covers them and extends
    0.08 um past the end cuts on the array's long axis (li.5). Returns [li1 pad, cuts...]."""
    if base not in ("diff", "tap", "poly"):
        raise KeyError(f"{name}: licon lands on diff, tap or poly, not {base!r}")
    s, sp = nm(R.LICON_W), nm(R.LICON_S)
    xs = cut_positions(region.x0, region.x1, s, sp)
    ys = cut_positions(region.y0, region.y1, s, sp)
    if not xs or not ys:
        raise LayoutRuleError(f"{name}: no licon fits in {region.w} x {region.h} nm on {base}")
    cuts = [b.box("licon", x, y, x + s, y + s, f"{name}.licon[{i},{j}]")
            for i, x in enumerate(xs) for j, y in enumerate(ys)]
    out: list[Rect] = []
    if li_cover:
        ext = nm(R.LI_ENC_LICON_DIR)
        x0, x1, y0, y1 = xs[0], xs[-1] + s, ys[0], ys[-1] + s
        if (x1 - x0) >= (y1 - y0):
            x0, x1 = x0 - ext, x1 + ext
        else:
            y0, y1 = y0 - ext, y1 + ext
        pad = Rect("li1", x0, y0, x1, y1, f"{name}.li")
        pad = _meet_area(pad, R.LI_AREA, horizontal=(x1 - x0) >= (y1 - y0))
        out.append(b.box("li1", pad.x0, pad.y0, pad.x1, pad.y1, pad.name))
    return out + cuts


def _meet_area(shape: Rect, min_area_um2: float, horizontal: bool) -> Rect:
    """Lengthen a rectangle symmetrically (in 5 nm steps per side) until its area reaches the minimum."""
    x0, y0, x1, y1 = shape.x0, shape.y0, shape.x1, shape.y1
    while (x1 - x0) * (y1 - y0) < min_area_um2 * 1e6 - 1e-6:
        if horizontal:
            x0, x1 = x0 - 5, x1 + 5
        else:
            y0, y1 = y0 - 5, y1 + 5
    return Rect(shape.layer, x0, y0, x1, y1, shape.name)


def via_stack(b: Builder, region: Rect, bottom: str, top: str, name: str) -> dict[str, list[Rect]]:
    """A via stack filling `region` (nm) from routing layer `bottom` up to `top`.

    Every routing layer from bottom to top gets the region's rectangle, each cut layer between them the
    largest array that keeps the enclosures of both metals. Raises LayoutRuleError naming the rule if
    the region is below a metal's width or area minimum or holds no cut."""
    if bottom not in STACK_ORDER or top not in STACK_ORDER:
        raise KeyError(f"{name}: via stacks join routing layers {STACK_ORDER}, got {bottom!r} -> {top!r}")
    lo, hi = STACK_ORDER.index(bottom), STACK_ORDER.index(top)
    if lo >= hi:
        raise LayoutRuleError(f"{name}: {bottom} must lie below {top}")
    metals = STACK_ORDER[lo:hi + 1]
    out: dict[str, list[Rect]] = {}
    for metal in metals:
        width, _space, area = R.METAL_RULES[metal]
        if min(region.w, region.h) < nm(width):
            raise LayoutRuleError(f"{name}: {metal} {region.w}x{region.h} nm below {width.name} width {width} um")
        if region.area_um2 < area - 1e-9:
            raise LayoutRuleError(f"{name}: {metal} area {region.area_um2:.4f} um^2 below {area.name} {area} um^2")
        out[metal] = [b.box(metal, region.x0, region.y0, region.x1, region.y1, f"{name}.{metal}")]
    for lower, upper in zip(metals, metals[1:]):
        rule = R.CUTS[(lower, upper)]
        enc = max(rule.enc_lower, rule.enc_upper)
        enc_dir = max(rule.enc_lower_dir, rule.enc_upper_dir)
        arr = cut_array(region, rule.size, rule.space, enc, enc_dir, rule.cut, f"{name}.{rule.cut}")
        out[rule.cut] = [b.add(c) for c in arr.cuts]
    return out


def min_stack_size_nm(bottom: str, top: str) -> int:
    """Side of the smallest square region that via_stack accepts between two routing layers."""
    lo, hi = STACK_ORDER.index(bottom), STACK_ORDER.index(top)
    side = 0
    for metal in STACK_ORDER[lo:hi + 1]:
        width, _space, area = R.METAL_RULES[metal]
        side = max(side, nm(width))
        while side * side < area * 1e6:
            side += 5
    for lower, upper in zip(STACK_ORDER[lo:hi], STACK_ORDER[lo + 1:hi + 1]):
        rule = R.CUTS[(lower, upper)]
        side = max(side, nm(rule.size) + 2 * nm(max(rule.enc_lower_dir, rule.enc_upper_dir)))
    return side
