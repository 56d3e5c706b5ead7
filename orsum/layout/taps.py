"""Substrate (p+) and n-well (n+) tap strips, and guard rings built from them, with li1/met1 connection.

Shaped by: difftap.1 (tap width), nsd.10b/psd.10b (tap area), licon.7 (tap 0.12 past the contact on
one axis), nsd.5a/psd.5a (implant 0.125 round the tap), difftap.10 (n-well 0.18 round an n-tap),
licon.16 (every tap contacted), nwell.4 (every n-well holds a metal-connected n-tap), li.5, met1.4/.5.
A p-tap gets psdm, an n-tap nsdm: a tap without implant would be read by Magic as the wrong type.
"""
from __future__ import annotations

from dataclasses import dataclass

from orsum.layout.builder import Builder
from orsum.layout.geometry import LayoutRuleError, Rect, cut_positions, nm
from orsum.pdk import layers as R

# A horizontal strip: tap height that holds one licon row with 0.06 above and below, 0.12 at the ends.
TAP_H_NM = nm(R.LICON_W) + 2 * nm(R.DIFF_ENC_LICON_DIR)         # 290
TAP_MIN_L_NM = nm(R.LICON_W) + 2 * nm(R.TAP_ENC_LICON_DIR)      # 410
# met1 over the strip: mcon + 0.06 on both long ends, as high as the tap so a via can land on it.
TAP_M1_H_NM = TAP_H_NM


@dataclass(frozen=True)
class TapStrip:
    kind: str            # "p" (substrate tap, psdm) or "n" (n-well tap, nsdm)
    tap: Rect            # the tap diffusion
    implant: Rect
    li: Rect
    met1: Rect           # the terminal: connect the body net here
    well: Rect | None    # the n-well drawn for an n-tap with own_well=True

    @property
    def extent(self) -> Rect:
        shapes = [self.tap, self.implant, self.li, self.met1] + ([self.well] if self.well else [])
        return Rect("bbox", min(s.x0 for s in shapes), min(s.y0 for s in shapes),
                    max(s.x1 for s in shapes), max(s.y1 for s in shapes), f"{self.tap.name} extent")


def tap_strip(b: Builder, kind: str, x0: int, y0: int, length: int, name: str, vertical: bool = False,
              own_well: bool = False) -> TapStrip:
    """A tap strip whose tap diffusion starts at (x0, y0) (nm) and runs `length` nm along x (or y if
    vertical), TAP_H_NM across. With own_well an n-tap also gets its n-well (0.18 round the tap)."""
    if kind not in ("p", "n"):
        raise ValueError(f"{name}: tap kind must be 'p' or 'n', got {kind!r}")
    if length < TAP_MIN_L_NM:
        raise LayoutRuleError(f"{name}: tap length {length} nm < {TAP_MIN_L_NM} nm (licon.7 + licon.1)")
    if own_well and kind != "n":
        raise ValueError(f"{name}: only an n-tap sits in its own n-well")
    w, h = (TAP_H_NM, length) if vertical else (length, TAP_H_NM)
    tap = b.box("tap", x0, y0, x0 + w, y0 + h, f"{name}.tap")
    implant_layer = "psdm" if kind == "p" else "nsdm"
    enc = nm(R.SDM_ENC_DIFF)
    implant = b.box(implant_layer, x0 - enc, y0 - enc, x0 + w + enc, y0 + h + enc, f"{name}.{implant_layer}")
    # licon row along the long axis: 0.12 from the ends (licon.7), 0.06 across.
    s, sp = nm(R.LICON_W), nm(R.LICON_S)
    end, side = nm(R.TAP_ENC_LICON_DIR), nm(R.DIFF_ENC_LICON_DIR)
    if vertical:
        ys = cut_positions(y0 + end, y0 + h - end, s, sp)
        cuts = [(x0 + side, y) for y in ys]
    else:
        xs = cut_positions(x0 + end, x0 + w - end, s, sp)
        cuts = [(x, y0 + side) for x in xs]
    for i, (cx, cy) in enumerate(cuts):
        b.box("licon", cx, cy, cx + s, cy + s, f"{name}.licon[{i}]")
    # li1 covers the row and runs 0.08 past the end cuts (li.5). Coordinates stay relative to the
    # builder's offset until boxed (b.box returns absolute rectangles).
    li_ext = nm(R.LI_ENC_LICON_DIR)
    (fx, fy), (lx, ly) = cuts[0], cuts[-1]
    if vertical:
        li_rel = (fx, fy - li_ext, fx + s, ly + s + li_ext)
    else:
        li_rel = (fx - li_ext, fy, lx + s + li_ext, fy + s)
    li = b.box("li1", *li_rel, f"{name}.li")
    # mcon row on the li1, met1 0.06 past the end mcons and 0.03 + across (met1.4/.5).
    ms, msp = nm(R.MCON_W), nm(R.MCON_S)
    m_end = nm(R.M1_ENC_MCON_DIR)
    if vertical:
        mcuts = [(fx, y) for y in cut_positions(li_rel[1], li_rel[3], ms, msp)]
    else:
        mcuts = [(x, fy) for x in cut_positions(li_rel[0], li_rel[2], ms, msp)]
    if not mcuts:
        raise LayoutRuleError(f"{name}: no mcon fits on the tap's li1")
    for i, (mx, my) in enumerate(mcuts):
        b.box("mcon", mx, my, mx + ms, my + ms, f"{name}.mcon[{i}]")
    half = TAP_M1_H_NM // 2
    if vertical:
        cx = x0 + w // 2
        m1 = b.box("met1", cx - half, min(mcuts[0][1] - m_end, y0), cx + half,
                   max(mcuts[-1][1] + ms + m_end, y0 + h), f"{name}.met1")
    else:
        cy = y0 + h // 2
        m1 = b.box("met1", min(mcuts[0][0] - m_end, x0), cy - half,
                   max(mcuts[-1][0] + ms + m_end, x0 + w), cy + half, f"{name}.met1")
    well = None
    if own_well:
        # 0.18 round the tap (difftap.10), and never narrower than nwell.1 across the strip.
        we = nm(R.NWELL_ENC_NTAP)
        grow = max(0, nm(R.NWELL_W) - (TAP_H_NM + 2 * we))
        lo, hi = grow // 2 - (grow // 2) % 5, 0
        hi = grow - lo
        if vertical:
            well = b.box("nwell", x0 - we - lo, y0 - we, x0 + w + we + hi, y0 + h + we, f"{name}.nwell")
        else:
            well = b.box("nwell", x0 - we, y0 - we - lo, x0 + w + we, y0 + h + we + hi, f"{name}.nwell")
    return TapStrip(kind, tap, implant, li, m1, well)


def guard_ring(b: Builder, kind: str, inner: Rect, name: str, own_well: bool = False) -> list[TapStrip]:
    """A closed ring of tap strips around `inner` (nm, the area the ring must leave free).

    The bottom and top strips span the full width; the left and right strips sit between them with
    their contacts kept 0.17 (licon.2) and 0.19 (ct.2) clear of the horizontal strips' contacts."""
    h = TAP_H_NM
    outer_w = inner.w + 2 * h
    bottom = tap_strip(b, kind, inner.x0 - h, inner.y0 - h, outer_w, f"{name}.bottom", own_well=own_well)
    top = tap_strip(b, kind, inner.x0 - h, inner.y1, outer_w, f"{name}.top", own_well=own_well)
    # Vertical strips overlap the horizontal ones' tap by nothing: they butt (same layer, merged).
    gap = nm(R.MCON_S)  # clear of the horizontal rows' mcon and met1 ends by construction below
    side_len = inner.h
    if side_len < TAP_MIN_L_NM + 2 * gap:
        raise LayoutRuleError(f"{name}: inner height {inner.h} nm too small for side taps")
    left = _side(b, kind, inner.x0 - h, inner.y0, side_len, f"{name}.left", own_well)
    right = _side(b, kind, inner.x1, inner.y0, side_len, f"{name}.right", own_well)
    # Close the met1 ring over the side columns so the ring is one met1 shape, not four.
    ox, oy = b.offset
    for side in (left, right):
        b.box("met1", side.met1.x0 - ox, bottom.met1.y0 - oy, side.met1.x1 - ox, top.met1.y1 - oy,
              f"{side.tap.name}.met1.join")
    return [bottom, top, left, right]


def _side(b: Builder, kind: str, x0: int, y0: int, length: int, name: str, own_well: bool) -> TapStrip:
    # The side strip's tap fills the whole gap (merging with the top and bottom taps), but its contacts
    # start a licon space + half the row height away, so cuts of two rows never come closer than allowed.
    b.box("tap", x0, y0, x0 + TAP_H_NM, y0 + length, f"{name}.tap.fill")
    inset = nm(R.MCON_S)
    strip = tap_strip(b, kind, x0, y0 + inset, length - 2 * inset, name, vertical=True, own_well=own_well)
    return strip
