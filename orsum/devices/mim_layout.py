"""Drawing of sky130_fd_pr__cap_mim_m3_1: met3 bottom plate, capm top plate, via3 array, met4 top.

What it draws (capm's lower-left corner is the device origin; capm is w_um along x and l_um along y,
which is how Magic extracts W and L):
- capm, W x L;
- the met3 bottom plate 0.14 round capm (capm.3), widened on the left by a tab where the bottom
  terminal lands (a via2, a pin or a met3 wire; via2 stays 0.14 from capm, capm.8);
- a via3 array 0.14 inside capm (capm.4) at minimum pitch (via3.1/.2), and met4 over capm as the top
  terminal (met4.3: 0.065 round every via3);
- no other met3: the returned keep-out is capm grown by 1.34 um (capm.11 in Magic; KLayout asks 0.5),
  inside which a placer must put no met3 that is not this plate.
"""
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from orsum.devices.mim import MimCap
from orsum.layout.builder import Builder
from orsum.layout.geometry import LayoutRuleError, Rect, bbox_of, cut_positions, nm
from orsum.pdk import layers as R

# met3 tab left of the plate (beyond the 0.14 rim): 0.5 um holds a met1-met3 via stack (0.49 square,
# met3.1/met3.6) that stays capm.8 (0.14) off capm.
BOTTOM_TAB_NM = 500


@dataclass(frozen=True)
class MimLayout:
    device: MimCap
    terminals: dict[str, Rect]   # "TOP" on met4, "BOT" on met3 (the tab, clear of capm by capm.8)
    bbox: Rect
    capm: Rect
    plate: Rect
    met3_keepout: Rect           # no unrelated met3 inside (capm.11)
    via3: list[Rect]


def draw_mim(b: Builder, cap: MimCap, x: int = 0, y: int = 0, tab: int = BOTTOM_TAB_NM) -> MimLayout:
    """Draw `cap` into `b` with capm's lower-left corner at (x, y) nm."""
    min_tab = nm(R.VIA2_W) + 2 * nm(R.M3_ENC_VIA2)
    if tab < min_tab:
        raise LayoutRuleError(f"{cap.name}: bottom tab {tab} nm < via2 + met3.4 enclosure {min_tab} nm")
    with b.at(x, y):
        return _draw(b, cap, tab)


def _draw(b: Builder, cap: MimCap, tab: int) -> MimLayout:
    name = cap.name
    w, l = nm(cap.w_um), nm(cap.l_um)
    before = len(b.shapes)
    capm = b.box("capm", 0, 0, w, l, f"{name}.capm")
    e3 = nm(R.M3_ENC_CAPM)
    via2_clear = nm(R.CAPM_VIA2_S)
    plate = b.box("met3", -e3 - tab, -e3, w + e3, l + e3, f"{name}.plate")
    # via3 array: 0.14 inside capm on every side (capm.4), minimum size and pitch.
    enc = nm(R.CAPM_ENC_VIA3)
    size, space = nm(R.VIA3_W), nm(R.VIA3_S)
    xs = cut_positions(enc, w - enc, size, space)
    ys = cut_positions(enc, l - enc, size, space)
    if not xs or not ys:
        raise LayoutRuleError(f"{name}: no via3 fits 0.14 inside capm {w}x{l} nm (capm.4)")
    via3 = [b.box("via3", vx, vy, vx + size, vy + size, f"{name}.via3[{i},{j}]")
            for i, vx in enumerate(xs) for j, vy in enumerate(ys)]
    # met4: over capm, at least 0.065 round every via3 (met4.3); capm.4 already leaves 0.14.
    m4 = b.box("met4", 0, 0, w, l, f"{name}.top")
    # The bottom terminal is the part of the plate where a via2 may land: capm.8 keeps via2 0.14 off capm.
    ox, oy = b.offset
    bot = Rect("met3", plate.x0, plate.y0, ox - via2_clear, plate.y1, f"{name}.BOT")
    if bot.w < nm(R.VIA2_W) + 2 * nm(R.M3_ENC_VIA2):
        raise LayoutRuleError(f"{name}: bottom terminal {bot.w} nm too narrow for a via2")
    k = nm(R.CAPM_M3_KEEPOUT)
    keepout = Rect("met3", capm.x0 - k, capm.y0 - k, capm.x1 + k, capm.y1 + k, f"{name}.met3_keepout")
    bbox = bbox_of(b.shapes[before:], name=f"{name} bbox")
    return MimLayout(cap, {"TOP": m4, "BOT": bot}, bbox, capm, plate, keepout, via3)


def mim_cell(cap: MimCap, cell_name: str | None = None) -> tuple[gdstk.Cell, MimLayout]:
    b = Builder(cell_name or cap.name)
    lay = draw_mim(b, cap)
    return b.cell(), lay
