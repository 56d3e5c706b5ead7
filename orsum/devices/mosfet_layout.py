"""Drawing of sky130_fd_pr__nfet_01v8 / pfet_01v8 with nf fingers in one row, terminals on met1.

What it draws (x to the right, y up; the diffusion's lower-left corner is the device origin):
- one diffusion strip, nf vertical poly gates across it, nf + 1 S/D strips alternating S, D, S, ...
  (strip 0 is always S); every S/D strip gets a licon column, an li1 strip, an mcon column and a met1
  strip;
- the gates are joined below the diffusion by a poly bar contacted along its length (licon + li1 bar),
  with NPC 0.10 round every poly contact (the kit's Magic GDS output does the same; neither DRC deck
  checks it, so it is guaranteed here);
- met1 straps: D above the diffusion, S below (over the poly bar), both the full device width, and a
  G column at the left end that spans the full height, so D is reachable from above, S from below and
  G from either;
- nsdm (nfet) or psdm (pfet) 0.125 round the diffusion, and for a pfet an n-well 0.18 round it;
- optionally the device's own body tap strip under the S strap (p+ in psdm for an nfet; n+ in nsdm,
  inside the same n-well, for a pfet).

Rules that set the dimensions: licon.11 (contact 0.055 from the gate), licon.5a/5c (diffusion 0.04 /
0.06 round a contact), poly.7 (diffusion 0.25 past the gate), poly.8 (poly 0.13 past the diffusion),
licon.14 / licon.9 (poly contact 0.19 from diffusion, 0.235 from p-diffusion), licon.8/8a, li.3 (li1
0.17 space between the S/D strips and the gate bar), met1.2, difftap.8/.3, nsd.5a. Magic reads
diffusion without nsdm as p-diffusion, so the implant is always drawn, and nsdm/psdm never overlap.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from orsum.devices.mosfet import Mosfet
from orsum.layout.builder import Builder
from orsum.layout.geometry import LayoutRuleError, Rect, bbox_of, cut_positions, floor_grid, nm
from orsum.layout.taps import TAP_H_NM, TapStrip, tap_strip
from orsum.pdk import layers as R

# met1 straps and the G column: wide enough for a via (via.1a + 2 * via.4a = 0.26) to land on them.
STRAP_W_NM = nm(R.VIA_W) + 2 * nm(R.M1_ENC_VIA)
G_COL_W_NM = STRAP_W_NM


@dataclass(frozen=True)
class MosfetLayout:
    """Where a drawn MOSFET's parts are (absolute nm in the builder's cell).

    terminals: "D", "G", "S" (and "B" with a body tap) -> the met1 rectangle to connect to.
    """

    device: Mosfet
    terminals: dict[str, Rect]
    bbox: Rect                      # every shape of the device (implants and well included)
    diff: Rect
    gates: list[Rect]
    sd_strips: list[tuple[str, Rect]] = field(default_factory=list)  # ("S"|"D", met1 strip)
    well: Rect | None = None
    body: TapStrip | None = None


def _sd_nets(nf: int) -> list[str]:
    return ["S" if i % 2 == 0 else "D" for i in range(nf + 1)]


def draw_mosfet(b: Builder, dev: Mosfet, x: int = 0, y: int = 0, body_tap: bool = False,
                strap_w: int = STRAP_W_NM) -> MosfetLayout:
    """Draw `dev` into builder `b` with the diffusion's lower-left corner at (x, y) nm."""
    if strap_w < STRAP_W_NM or strap_w % 10:
        raise LayoutRuleError(f"{dev.name}: strap width {strap_w} nm must be >= {STRAP_W_NM} nm and a multiple of 10")
    with b.at(x, y):
        return _draw(b, dev, body_tap, strap_w)


def _draw(b: Builder, dev: Mosfet, body_tap: bool, strap_w: int) -> MosfetLayout:
    p = dev.polarity == "pfet"
    name = dev.name
    L = nm(dev.l_um)
    wf = nm(dev.finger_w_um)
    nf = dev.nf
    lic, lic_s = nm(R.LICON_W), nm(R.LICON_S)
    gate_gap = nm(R.LICON_GATE_S)                                   # 55
    sd_in = 2 * gate_gap + lic                                      # 280 between two gates
    sd_out = nm(R.DIFF_ENC_LICON_DIR) + lic + gate_gap               # 285 at the two ends
    if sd_out < nm(R.DIFF_EXT_GATE):
        raise LayoutRuleError(f"{name}: end S/D {sd_out} nm < poly.7 {R.DIFF_EXT_GATE} um")
    ox, oy = b.offset
    shapes_before = len(b.shapes)

    # --- diffusion, gates --------------------------------------------------------------------------
    diff_x1 = 2 * sd_out + nf * L + (nf - 1) * sd_in
    diff = b.box("diff", 0, 0, diff_x1, wf, f"{name}.diff")
    gate_x0 = [sd_out + i * (L + sd_in) for i in range(nf)]

    # --- S/D contact columns ------------------------------------------------------------------------
    enc_y = nm(R.DIFF_ENC_LICON_DIR)
    cys = cut_positions(enc_y, wf - enc_y, lic, lic_s)
    if not cys:
        raise LayoutRuleError(f"{name}: finger width {wf} nm holds no licon")
    strip_x0 = [nm(R.DIFF_ENC_LICON_DIR)] + [g + L + gate_gap for g in gate_x0]
    li_ext = nm(R.LI_ENC_LICON_DIR)
    li_y0, li_y1 = cys[0] - li_ext, cys[-1] + lic + li_ext
    while (li_y1 - li_y0) * lic < R.LI_AREA * 1e6:
        li_y0, li_y1 = li_y0 - 5, li_y1 + 5
    mc, mc_s = nm(R.MCON_W), nm(R.MCON_S)
    mys = cut_positions(li_y0, li_y1, mc, mc_s)
    m_enc, m_dir = nm(R.M1_ENC_MCON), nm(R.M1_ENC_MCON_DIR)
    m_lo, m_hi = mys[0] - m_dir, mys[-1] + mc + m_dir              # met1 of every S/D strip
    m1_s = nm(R.M1_S)
    d_strap = (m_hi + m1_s, m_hi + m1_s + strap_w)
    s_strap = (m_lo - m1_s - strap_w, m_lo - m1_s)

    nets = _sd_nets(nf)
    sd_strips: list[tuple[str, Rect]] = []
    for i, (sx, net) in enumerate(zip(strip_x0, nets)):
        for j, cy in enumerate(cys):
            b.box("licon", sx, cy, sx + lic, cy + lic, f"{name}.sd{i}.licon[{j}]")
        b.box("li1", sx, li_y0, sx + lic, li_y1, f"{name}.sd{i}.li")
        for j, my in enumerate(mys):
            b.box("mcon", sx, my, sx + mc, my + mc, f"{name}.sd{i}.mcon[{j}]")
        y0, y1 = (m_lo, d_strap[1]) if net == "D" else (s_strap[0], m_hi)
        sd_strips.append((net, b.box("met1", sx - m_enc, y0, sx + lic + m_enc, y1, f"{name}.sd{i}.met1")))
    m1_x0 = strip_x0[0] - m_enc
    m1_x1 = strip_x0[-1] + lic + m_enc
    d_rect = b.box("met1", m1_x0, d_strap[0], m1_x1, d_strap[1], f"{name}.D")
    s_rect = b.box("met1", m1_x0, s_strap[0], m1_x1, s_strap[1], f"{name}.S")

    # --- gates and the contacted poly bar below the diffusion -----------------------------------
    pc_gap = nm(R.PCON_PDIFF_S if p else R.PCON_DIFF_S)
    pc_y1 = -pc_gap
    pc_y0 = pc_y1 - lic
    p_enc, p_dir = nm(R.POLY_ENC_LICON), nm(R.POLY_ENC_LICON_DIR)
    bar_y0, bar_y1 = pc_y0 - p_enc, pc_y1 + p_enc
    if -bar_y1 < nm(R.POLY_DIFF_S):
        raise LayoutRuleError(f"{name}: poly bar {-bar_y1} nm from diffusion < poly.4")
    gate_top = wf + nm(R.POLY_EXT_GATE)
    gates = [b.box("poly", gx, bar_y1 - 5, gx + L, gate_top, f"{name}.gate{i}") for i, gx in enumerate(gate_x0)]
    bar_x0, bar_x1 = gate_x0[0], gate_x0[-1] + L
    extra = lic + 2 * p_dir - (bar_x1 - bar_x0)
    if extra > 0:                                   # a single short gate: widen the bar for its contact
        bar_x0 -= floor_grid(extra / 2)
        bar_x1 += extra - floor_grid(extra / 2)
    b.box("poly", bar_x0, bar_y0, bar_x1, bar_y1, f"{name}.gatebar")
    pxs = cut_positions(bar_x0 + p_dir, bar_x1 - p_dir, lic, lic_s)
    for j, px in enumerate(pxs):
        b.box("licon", px, pc_y0, px + lic, pc_y1, f"{name}.gatebar.licon[{j}]")
    npc_e = nm(R.NPC_ENC_PCON)
    npc = b.box("npc", pxs[0] - npc_e, pc_y0 - npc_e, pxs[-1] + lic + npc_e, pc_y1 + npc_e, f"{name}.npc")
    # licon.4: diffusion contacts at least 0.09 from NPC.
    if cys[0] - npc.y1 + oy < nm(R.LICON_NPC_S):
        raise LayoutRuleError(f"{name}: NPC {cys[0] - (npc.y1 - oy)} nm from S/D contacts < licon.4")

    # G column at the left: met1 spacing from strip 0's met1, full height; mcon on the li1 gate bar.
    g_x1 = m1_x0 - m1_s
    g_x0 = g_x1 - G_COL_W_NM
    g_mx = g_x0 + (G_COL_W_NM - mc) // 2
    g_mx -= g_mx % 5
    b.box("mcon", g_mx, pc_y0, g_mx + mc, pc_y1, f"{name}.G.mcon")
    b.box("li1", g_mx, pc_y0, pxs[-1] + lic + li_ext, pc_y1, f"{name}.gatebar.li")
    if li_y0 - pc_y1 < nm(R.LI_S):
        raise LayoutRuleError(f"{name}: gate li1 bar {li_y0 - pc_y1} nm from S/D li1 < li.3")
    g_y0 = min(s_strap[0], pc_y0 - m_dir)
    g_rect = b.box("met1", g_x0, g_y0, g_x1, d_strap[1], f"{name}.G")

    # --- implant and well -------------------------------------------------------------------------
    sdm = nm(R.SDM_ENC_DIFF)
    implant_layer = "psdm" if p else "nsdm"
    b.box(implant_layer, -sdm, -sdm, diff_x1 + sdm, wf + sdm, f"{name}.{implant_layer}")

    body = None
    if body_tap:
        body = _body_tap(b, dev, p, g_x0, max(m1_x1, diff_x1), s_strap[0], g_y0, bar_y0, npc.y0 - oy, pc_y0)

    well = None
    if p:
        we = nm(R.NWELL_ENC_PDIFF)
        wx0, wy0, wx1, wy1 = -we, -we, diff_x1 + we, wf + we
        if body is not None:
            te = nm(R.NWELL_ENC_NTAP)
            wx0 = min(wx0, body.tap.x0 - ox - te)
            wy0 = min(wy0, body.tap.y0 - oy - te)
            wx1 = max(wx1, body.tap.x1 - ox + te)
        # nwell.1: a narrow finger (0.42 + 2 * 0.18 = 0.78) needs the well widened to 0.84.
        short = nm(R.NWELL_W) - (wy1 - wy0)
        if short > 0:
            wy0 -= floor_grid(short / 2)
            wy1 += short - floor_grid(short / 2)
        well = b.box("nwell", wx0, wy0, wx1, wy1, f"{name}.nwell")

    terminals = {"D": d_rect, "G": g_rect, "S": s_rect}
    if body is not None:
        terminals["B"] = body.met1
    bbox = bbox_of(b.shapes[shapes_before:], name=f"{name} bbox")
    return MosfetLayout(dev, terminals, bbox, diff, gates, sd_strips, well, body)


def _body_tap(b: Builder, dev: Mosfet, p: bool, x0: int, x1: int, s_strap_y0: int, g_y0: int,
              bar_y0: int, npc_y0: int, pc_y0: int) -> TapStrip:
    """The device's own body tap below everything else, spanning the device width (relative nm)."""
    # The tap strip's met1 and tap share one y range (TAP_H tall); its li1 row is 0.06 inside it.
    side = nm(R.DIFF_ENC_LICON_DIR)
    tap_y1 = min(
        min(s_strap_y0, g_y0) - nm(R.M1_S),                 # met1.2 to the S strap and G column
        bar_y0 - nm(R.POLY_TAP_S),                          # poly.5 to the gate bar
        pc_y0 - nm(R.LI_S) + side,                          # li.3 to the gate li1 bar
        npc_y0 - nm(R.LICON_NPC_S) + side,                  # licon.4 to the NPC
        -2 * nm(R.SDM_ENC_DIFF),                            # implants of opposite type never overlap
        -nm(R.DIFF_S),                                      # difftap.3
        # licon.14 / licon.9: a p-tap is p-diffusion to the poly-contact rule, an n-tap diffusion
        pc_y0 - nm(R.PCON_DIFF_S if p else R.PCON_PDIFF_S),
    )
    tap_y1 -= tap_y1 % 5
    return tap_strip(b, "n" if p else "p", x0, tap_y1 - TAP_H_NM, x1 - x0, f"{dev.name}.body")


def mosfet_cell(dev: Mosfet, body_tap: bool = True, cell_name: str | None = None) -> tuple[gdstk.Cell, MosfetLayout]:
    """The device alone in its own cell (origin at the diffusion's lower-left corner)."""
    b = Builder(cell_name or dev.name)
    lay = draw_mosfet(b, dev, body_tap=body_tap)
    return b.cell(), lay
