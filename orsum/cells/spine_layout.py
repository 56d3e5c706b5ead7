"""Layout of the spine (orsum.cells.spine.SpineCell): one flat cell, every device drawn and routed.

Floorplan (x to the right; drawn about the mirror axis x = 0, then moved so that the boundary's lower-left
corner is the origin; the P half is on the left, the N half on the right):

    VDD rail (met1, top edge)                     OUTN pin (met2, top)          OUTP pin (met2, top)
    resistor rows, horizontal res_high_po under one implant cover:  RLN / RLP (= RLN mirrored) / RB
    p+ guard ring, top side (also the resistors' body tap)
    SWP + SP stack | input pair MIP/MIN: one row of 2 x nf fingers, drain strips A B B A ... | SWN + SN stack
    (INP, left)    |   gate contact rows above the row, drain and source buses (met2) over it  | (INN, right)
                   |   TAIL bar (met1) below it; tail MT as two mirrored halves round MB        |
    CLK track, BIAS track (met2); BIAS climbs the right margin on met3 to RB's bias head
    p+ guard ring, bottom side, under the VSS rail (met1, bottom edge); CLK pin (met2, bottom centre)

The MIM caps CP (left) and CN (right) lie over all of it on met3/met4: their bottom plates are one met3
sheet on VSS (a shield over the devices), their top plates (met4) reach SP/SN through met1-met4 stacks in
the side margins, outside Magic's 1.34 um capm.11 keep-out; no other met3 enters it (checked).

Layout practice, and what it measured (C extraction, Magic, cthresh 0):
- mirror symmetry: switches, caps, stacks, gate and drain exits, output risers and load resistors of the
  N half are the P half mirrored about x = 0;
- common centroid: the pair's drain strips go A B B A ... (A = MIP, B = MIN), mirror-symmetric about the
  row's centre, so both devices have the row's centroid and the same neighbours; every drain strip serves
  two fingers of one device, every source strip both devices;
- the two gate contact rows swap owners at the row's centre (left half A upper / B lower, right half the
  reverse; one device joins its halves with a met1 jog, the other crosses it on met2), and the two drain
  buses lie between two source buses: each output then sees the same neighbours. Measured P/N
  counterparts agree within 0.2 fF (SP-VSS 26.14 / SN-VSS 26.20, OUTN-SN 0.41 / OUTP-SP 0.44,
  OUTN-TAIL 10.99 / OUTP-TAIL 11.08 fF; the single BIAS route gives BIAS-SN 0.24 / BIAS-SP 0.06);
- SP/SN away from CLK: CLK reaches each switch's gate column from below on the outer side; SP/SN leave
  the source strap at the switch's top; their one contact with CLK wiring is SP's met2 hop over the gate
  column to its stack (CLK-SP 0.80 / CLK-SN 0.79 fF in total, wiring and gate contacts included);
- the tail is two halves of nf/2 fingers mirrored about the bias diode MB;
- a p+ guard ring (VSS) surrounds every MOSFET.

Routing is one statement per net segment (orsum.layout.placement.Router.rect / .via, each naming its net), so
one segment, contact or via can be found and changed alone. Router.check_nets then checks that shapes of
different nets (routes and device terminals) keep each metal's spacing, so a size change that would make
the floorplan short two nets raises LayoutRuleError instead of drawing the short.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from orsum.cells.layout_result import CellLayout, from_builder
from orsum.cells.spine import SpineCell
from orsum.devices.mim_layout import draw_mim
from orsum.devices.mosfet import Mosfet
from orsum.devices.mosfet_layout import draw_mosfet
from orsum.devices.resistor_layout import draw_res_high_po, implant_rects
from orsum.layout.builder import Builder
from orsum.layout.geometry import LayoutRuleError, Rect, bbox_of, cut_positions, nm
from orsum.layout.placement import Router, place, probe, shift_all, transformed
from orsum.layout.taps import TAP_H_NM, guard_ring
from orsum.layout.vias import min_stack_size_nm, via_stack
from orsum.pdk import layers as R

EXPECTED_INSTANCES = ("SWP", "CP", "MIP", "RLP", "SWN", "CN", "MIN", "RLN", "MT", "MB", "RB")

# --- fixed floorplan dimensions (nm) -----------------------------------------------------------------
RAIL_H = 900                 # VSS and VDD rails (met1): wide supply pins
TRACK_H = 320                # CLK track (met2)
BIAS_TRACK_H = 350           # BIAS track (met2): holds a met2-met3 stack of met3.6 area
CLEAR = 300                  # device bbox (implants, NPC) to guard-ring tap
RES_TAP_GAP = 650            # ring tap to resistor poly: poly.9 (0.48) and psdm.1 between the implants
MARGIN = 300                 # boundary beyond the outermost implant
STACK = min_stack_size_nm("met1", "met4")   # 490: a met1..met4 stack


# ==================================================================================================
# The common-centroid input pair row
# ==================================================================================================
@dataclass(frozen=True)
class PairRow:
    pattern: str                 # owner of each drain strip, left to right ("A" or "B")
    diff: Rect
    tail_bar: Rect               # met1 below the diffusion joining every source strip
    gate_bus: dict[str, Rect]    # "A" (upper) / "B" (lower): met1 over the gate contacts
    drain_bus: dict[str, Rect]   # "A" (upper) / "B" (lower): met2 over the diffusion
    terminals: dict[str, Rect]
    roles: dict[str, str]        # metal shape name -> "S" (sources), "A"/"B" (drains), "GA"/"GB" (gates)


def pair_pattern(nf: int) -> str:
    """Drain-strip owners of two devices of nf fingers each (every drain strip serves two fingers of one
    device): whole A B B A blocks, mirror-symmetric about the row's centre, so both devices have the
    row's centroid and the two halves of the row mirror each other."""
    if nf < 4 or nf % 4:
        raise LayoutRuleError(f"input pair: nf {nf} must be a multiple of 4 (whole ABBA blocks of drain strips)")
    return "ABBA" * (nf // 4)


def draw_pair_row(b: Builder, a: Mosfet, c: Mosfet, name: str) -> PairRow:
    """Two equal nfets A and C sharing their source, fingers interleaved, origin at the diffusion's
    lower-left corner. Gate contacts sit above the diffusion in two rows (B lower, A upper), each row
    joined by an li1 bus and a met1 bus; drains go up to two met2 buses; sources go down to a met1 bar.

    Dimensions follow draw_mosfet (licon.11, licon.5c, poly.7, poly.8, licon.14, licon.8/8a, li.3, li.5,
    met1.4/.5, via.4a/.5a) with the source/drain met1 strips widened to 0.26 for a via (via.1a + 2 *
    via.4a)."""
    if (a.polarity, a.l_um, a.finger_w_um, a.nf) != (c.polarity, c.l_um, c.finger_w_um, c.nf):
        raise LayoutRuleError(f"{name}: the pair's devices differ ({a} vs {c}); a matched row needs equal devices")
    pattern = pair_pattern(a.nf)
    L, wf = nm(a.l_um), nm(a.finger_w_um)
    ng = 2 * len(pattern)
    lic, lic_s = nm(R.LICON_W), nm(R.LICON_S)
    gate_gap = nm(R.LICON_GATE_S)
    sd_in = 2 * gate_gap + lic
    sd_out = nm(R.DIFF_ENC_LICON_DIR) + lic + gate_gap
    diff_x1 = 2 * sd_out + ng * L + (ng - 1) * sd_in
    diff = b.box("diff", 0, 0, diff_x1, wf, f"{name}.diff")
    gate_x0 = [sd_out + i * (L + sd_in) for i in range(ng)]
    strip_x0 = [nm(R.DIFF_ENC_LICON_DIR)] + [g + L + gate_gap for g in gate_x0]
    nets = ["S" if k % 2 == 0 else pattern[k // 2] for k in range(ng + 1)]

    enc_y = nm(R.DIFF_ENC_LICON_DIR)
    cys = cut_positions(enc_y, wf - enc_y, lic, lic_s)
    li_ext = nm(R.LI_ENC_LICON_DIR)
    li_y0, li_y1 = cys[0] - li_ext, cys[-1] + lic + li_ext
    mc, mc_s = nm(R.MCON_W), nm(R.MCON_S)
    mys = cut_positions(li_y0, li_y1, mc, mc_s)
    m_dir = nm(R.M1_ENC_MCON_DIR)
    m_lo, m_hi = mys[0] - m_dir, mys[-1] + mc + m_dir
    strip_w = nm(R.VIA_W) + 2 * nm(R.M1_ENC_VIA)                    # 260: a via lands on every strip
    side = (strip_w - lic) // 2
    m1_s = nm(R.M1_S)
    bar = (m_lo - m1_s - strip_w, m_lo - m1_s)

    for k, (sx, net) in enumerate(zip(strip_x0, nets)):
        for j, cy in enumerate(cys):
            b.box("licon", sx, cy, sx + lic, cy + lic, f"{name}.sd{k}.licon[{j}]")
        b.box("li1", sx, li_y0, sx + lic, li_y1, f"{name}.sd{k}.li")
        for j, my in enumerate(mys):
            b.box("mcon", sx, my, sx + mc, my + mc, f"{name}.sd{k}.mcon[{j}]")
        y0 = bar[0] if net == "S" else m_lo
        b.box("met1", sx - side, y0, sx + lic + side, m_hi, f"{name}.sd{k}.met1")
    tail_bar = b.box("met1", strip_x0[0] - side, bar[0], strip_x0[-1] + lic + side, bar[1], f"{name}.TAIL")

    # Gate contact rows above the diffusion: licon.14 (0.19 from diffusion) for the lower row; the upper
    # row one li1 space, or one met1 space between 0.26 buses (a via lands on them), higher. The rows swap
    # owners at the row's centre (A upper / B lower on the left half, A lower / B upper on the right), so
    # each device's gate bus passes equally close to the other device's drains; A joins its two halves
    # with a met1 jog at the centre, B crosses it on met2.
    pc_gap = nm(R.PCON_DIFF_S)
    bus_h = nm(R.VIA_W) + 2 * nm(R.M1_ENC_VIA)                        # 260
    m1_enc = (bus_h - lic) // 2                                       # 45 round every mcon (met1.4)
    row_step = max(lic + nm(R.LI_S), bus_h + m1_s)
    row_y = {"lo": wf + pc_gap, "hi": wf + pc_gap + row_step}
    if li_y1 > row_y["lo"] - nm(R.LI_S):
        raise LayoutRuleError(f"{name}: S/D li1 {li_y1} nm too close to the gate li1 row (li.3)")
    half = len(pattern) // 2

    def row_of(k: int) -> str:
        left = k < half
        return "hi" if (pattern[k] == "A") == left else "lo"

    p_enc, p_dir = nm(R.POLY_ENC_LICON), nm(R.POLY_ENC_LICON_DIR)
    poly_ext = nm(R.POLY_EXT_GATE)
    pad_cuts: dict[int, tuple[list[Rect], list[Rect]]] = {}
    for k, owner in enumerate(pattern):
        ly = row_y[row_of(k)]
        px0, px1 = gate_x0[2 * k], gate_x0[2 * k + 1] + L
        top = ly + lic + p_enc
        b.box("poly", px0, ly - p_enc, px1, top, f"{name}.pad{k}")
        for g in (2 * k, 2 * k + 1):
            b.box("poly", gate_x0[g], -poly_ext, gate_x0[g] + L, top, f"{name}.gate{g}")
        lcs = [b.box("licon", lx, ly, lx + lic, ly + lic, f"{name}.pad{k}.licon[{j}]")
               for j, lx in enumerate(cut_positions(px0 + p_dir, px1 - p_dir, lic, lic_s))]
        mcs = [b.box("mcon", mx, ly, mx + mc, ly + mc, f"{name}.pad{k}.mcon[{j}]")
               for j, mx in enumerate(cut_positions(px0, px1, mc, mc_s))]
        pad_cuts[k] = (lcs, mcs)
    # li1 over each run of neighbouring pads on one row only (not along the whole row, where it would
    # pass just above the other device's drain strips); met1 buses join the runs.
    runs: list[list[int]] = []
    for k in range(len(pattern)):
        if runs and pattern[runs[-1][-1]] == pattern[k] and row_of(runs[-1][-1]) == row_of(k) and runs[-1][-1] == k - 1:
            runs[-1].append(k)
        else:
            runs.append([k])
    for i, run in enumerate(runs):
        ly = row_y[row_of(run[0])]
        cuts = [c for k in run for c in pad_cuts[k][0] + pad_cuts[k][1]]
        b.box("li1", min(c.x0 for c in cuts) - li_ext, ly, max(c.x1 for c in cuts) + li_ext, ly + lic,
              f"{name}.gate{pattern[run[0]]}.li{i}")
    # met1 bus segments: each device, each half of the row. The device owning the two pads at the centre
    # joins its halves with a met1 jog there; the other crosses it on met2.
    centre = strip_x0[len(pattern)] + lic // 2 - (strip_x0[len(pattern)] + lic // 2) % 5   # the centre S strip
    jog = pattern[half]
    other = "B" if jog == "A" else "A"
    seg: dict[tuple[str, str], Rect] = {}
    for owner in ("A", "B"):
        for hs, ks in (("L", range(half)), ("R", range(half, len(pattern)))):
            mine = [k for k in ks if pattern[k] == owner]
            ly = row_y[row_of(mine[0])]
            x0 = min(c.x0 for k in mine for c in pad_cuts[k][1]) - m_dir
            x1 = max(c.x1 for k in mine for c in pad_cuts[k][1]) + m_dir
            if owner == jog:                               # the halves meet in the jog at the centre
                x0, x1 = (x0, max(x1, centre + bus_h // 2)) if hs == "L" else (min(x0, centre - bus_h // 2), x1)
            seg[(owner, hs)] = b.box("met1", x0, ly - m1_enc, x1, ly + lic + m1_enc, f"{name}.G{owner}.{hs}")
    j_l, j_r = seg[(jog, "L")], seg[(jog, "R")]
    b.box("met1", centre - bus_h // 2, min(j_l.y0, j_r.y0), centre + bus_h // 2, max(j_l.y1, j_r.y1), f"{name}.G{jog}.jog")
    o_l, o_r = seg[(other, "L")], seg[(other, "R")]
    via = bus_h + 2 * (nm(R.M1_ENC_VIA_DIR) - nm(R.M1_ENC_VIA))       # 320 along the bus
    via_stack(b, Rect("met1", o_l.x1 - via, o_l.y0, o_l.x1, o_l.y1, ""), "met1", "met2", f"{name}.G{other}.viaL")
    via_stack(b, Rect("met1", o_r.x0, o_r.y0, o_r.x0 + via, o_r.y1, ""), "met1", "met2", f"{name}.G{other}.viaR")
    b.box("met2", o_l.x1 - via, min(o_l.y0, o_r.y0), o_l.x1, max(o_l.y1, o_r.y1), f"{name}.G{other}.cross0")
    b.box("met2", o_l.x1 - via, o_r.y0, o_r.x0 + via, o_r.y1, f"{name}.G{other}.cross1")
    gate_bus = {"A": seg[("A", "L")], "B": seg[("B", "R")]}           # where SP and SN come in
    all_pc = [c for k in pad_cuts for c in pad_cuts[k][0]]
    npc_e = nm(R.NPC_ENC_PCON)
    b.box("npc", min(r.x0 for r in all_pc) - npc_e, row_y["lo"] - npc_e,
          max(r.x1 for r in all_pc) + npc_e, row_y["hi"] + lic + npc_e, f"{name}.npc")

    # Drain buses (met2) over the diffusion, one per device, each joined to its drain strips by vias, between
    # two source (TAIL) buses on the inner source strips: the drain buses lie at different heights, and the
    # source buses give each the same neighbours (a source bus on one side, the other drain on the other),
    # so neither couples more to the gate rows or to TAIL than the other (measured in a C extraction).
    v_dir = nm(R.M1_ENC_VIA_DIR)
    lo, hi = m_lo + v_dir, m_hi - v_dir
    m2_s = nm(R.M2_S)
    shield_h = nm(R.VIA_W) + 2 * v_dir + 80                          # 400
    d_h = (hi - lo - 2 * shield_h - 3 * m2_s) // 2
    d_h -= d_h % 10
    y_b = lo + shield_h + m2_s
    bus_y = {"S0": (lo, lo + shield_h), "B": (y_b, y_b + d_h), "A": (y_b + d_h + m2_s, y_b + 2 * d_h + m2_s),
             "S1": (hi - shield_h, hi)}
    drain_bus: dict[str, Rect] = {}
    for owner in ("S0", "B", "A", "S1"):
        ys = bus_y[owner]
        xs = [sx for sx, net in zip(strip_x0, nets) if net == owner[0]]
        if owner[0] == "S":
            xs = xs[1:-1]            # the end strips stay free for the output risers beside the row
        drain_bus[owner] = b.box("met2", xs[0] - side, ys[0], xs[-1] + lic + side, ys[1], f"{name}.D{owner}")
        for k, sx in enumerate(xs):
            via_stack(b, Rect("met1", sx - side, ys[0], sx + lic + side, ys[1], ""), "met1", "met2",
                      f"{name}.D{owner}.via{k}")

    sdm = nm(R.SDM_ENC_DIFF)
    b.box("nsdm" if a.polarity == "nfet" else "psdm", -sdm, -sdm, diff_x1 + sdm, wf + sdm, f"{name}.sdm")
    roles: dict[str, str] = {}
    for s in b.shapes:
        if s.layer not in R.METAL_RULES or not s.name.startswith(f"{name}."):
            continue
        part = s.name[len(name) + 1:]
        m = re.match(r"sd(\d+)\.", part)
        if m:
            roles[s.name] = nets[int(m.group(1))]
        elif part.startswith(("GA", "gateA")) or part.startswith(("GB", "gateB")):
            roles[s.name] = "GA" if part.startswith(("GA", "gateA")) else "GB"
        elif part.startswith(("DA", "DB", "DS", "TAIL")):
            roles[s.name] = {"DA": "A", "DB": "B", "DS": "S", "TA": "S"}[part[:2]]
    terms = {"TAIL": tail_bar, "GA": gate_bus["A"], "GB": gate_bus["B"], "DA": drain_bus["A"], "DB": drain_bus["B"]}
    return PairRow(pattern, diff, tail_bar, gate_bus, drain_bus, terms, roles)


# ==================================================================================================
# The spine
# ==================================================================================================
def _require(cond: bool, what: str) -> None:
    if not cond:
        raise LayoutRuleError(f"spine layout: {what}")


def _half(dev: Mosfet, suffix: str) -> Mosfet:
    _require(dev.nf % 2 == 0, f"{dev.name} has odd nf {dev.nf}; it is drawn as two mirrored halves")
    return Mosfet(dev.name + suffix, dev.polarity, round(dev.w_um / 2, 6), dev.l_um, dev.nf // 2)


def draw_spine(cell: SpineCell) -> CellLayout:
    """Place every instance of cell.instances() by name, route every net, add the guard ring, pins in
    the order of cell.ports and the prBoundary; return the flat cell with pins and obstructions."""
    insts = {i.name: i for i in cell.instances()}
    _require(sorted(insts) == sorted(EXPECTED_INSTANCES),
             f"instances {sorted(insts)} differ from the floorplan's {sorted(EXPECTED_INSTANCES)}")
    net = {name: dict(zip(("d", "g", "s", "b") if isinstance(i.device, Mosfet) else
                          (("top", "bottom") if len(i.nets) == 2 else ("a", "b", "body")), i.nets))
           for name, i in insts.items()}
    # Topology the floorplan relies on (a changed netlist must fail here, not mis-wire silently).
    for side in ("P", "N"):
        sw, cp, mi, rl = (net[f"SW{side}"], net[f"C{side}"], net[f"MI{side}"], net[f"RL{side}"])
        _require(sw["s"] == cp["top"] == mi["g"], f"SW{side}.s, C{side}.top and MI{side}.g must be one net")
        _require(mi["d"] == rl["b"], f"MI{side}.d must be RL{side}.b")
        _require(sw["g"] == net["SWP"]["g"] and mi["s"] == net["MT"]["d"], "switch gates / pair sources shared")
        _require(cp["bottom"] == sw["b"] == mi["b"] == rl["body"] == net["MT"]["s"], "one ground net")
        _require(rl["a"] == net["RB"]["a"], "loads and RB share the supply")
    _require(net["MB"]["d"] == net["MB"]["g"] == net["MT"]["g"] == net["RB"]["b"], "MB diode feeds MT's gate and RB")
    # The N half is drawn as the P half mirrored: its devices must be the same sizes.
    for p_, n_ in (("SWP", "SWN"), ("CP", "CN"), ("MIP", "MIN"), ("RLP", "RLN")):
        a_, c_ = insts[p_].device, insts[n_].device
        _require({**a_.__dict__, "name": ""} == {**c_.__dict__, "name": ""}, f"{p_} and {n_} differ in size")
    VDD, VSS = net["RB"]["a"], net["MT"]["s"]
    INP, INN, CLK = net["SWP"]["d"], net["SWN"]["d"], net["SWP"]["g"]
    SP, SN = net["SWP"]["s"], net["SWN"]["s"]
    OUTN, OUTP = net["MIP"]["d"], net["MIN"]["d"]
    TAIL, BIAS = net["MT"]["d"], net["MB"]["d"]
    _require(set(cell.ports) == {VDD, VSS, INP, INN, CLK, OUTP, OUTN}, f"ports {cell.ports} are not the routed nets")

    dev = {name: i.device for name, i in insts.items()}
    b = Builder(cell.name)
    r = Router(b)

    # --- vertical plan ---------------------------------------------------------------------------
    y_vss = (0, RAIL_H)
    y_ring_bot = (RAIL_H - TAP_H_NM - 310, RAIL_H - 310)                   # tap under the VSS rail
    y_clk = (RAIL_H + 200, RAIL_H + 200 + TRACK_H)
    y_bias = (y_clk[1] + 200, y_clk[1] + 200 + BIAS_TRACK_H)
    mt_half = _half(dev["MT"], "a")
    mt_shapes, mt_lay = probe("MTa", lambda t: draw_mosfet(t, mt_half))
    mt_box = bbox_of(mt_shapes)
    g_lo = mt_lay.terminals["G"].y0
    # tail row: its G columns reach below the CLK track (kept 0.2 above the VSS rail), NPC clear of ring
    y_t = max(y_vss[1] + 200 - g_lo, y_ring_bot[1] + CLEAR - mt_box.y0)
    y_t += (-y_t) % 10
    mi_p = dev["MIP"]
    pair_shapes, pair_lay = probe("MI", lambda t: draw_pair_row(t, mi_p, dev["MIN"], "MI"))
    pair_box = bbox_of(pair_shapes)
    # pair row: its TAIL bar 0.17 above the tail row's D straps (MT's or MB's, whichever is taller), its
    # gates 0.21+ from the tail's gates
    mb_shapes, mb_lay = probe("MB", lambda t: draw_mosfet(t, dev["MB"]))
    tail_row_top = max(mt_lay.terminals["D"].y1, mb_lay.terminals["D"].y1)
    y_p = y_t + tail_row_top + 170 - pair_lay.tail_bar.y0
    y_p += (-y_p) % 10
    y_ring_top = y_p + pair_box.y1 + CLEAR                                  # ring top strip (tap) bottom
    y_ring_top += (-y_ring_top) % 10

    # --- horizontal plan -------------------------------------------------------------------------
    cap = dev["CP"]
    cw = nm(cap.w_um)                                            # capm along x (its height sets no plan here)
    cap_gap = nm(R.CAPM_S)
    capm_x1 = -cap_gap // 2                                      # CP's capm right edge
    capm_x1 -= capm_x1 % 5
    capm_x0 = capm_x1 - cw
    keep = nm(R.CAPM_M3_KEEPOUT)
    sw = dev["SWP"]
    sw_shapes, sw_lay = probe("SW", lambda t: draw_mosfet(t, sw))
    sw_g = sw_lay.terminals["G"]
    m1_s, m3_s = nm(R.M1_S), nm(R.M3_S)
    # SWP left of the pair row: its implant psdm.1/nsdm.1 clear of the row's, its SP riser (0.14 + 0.26
    # right of its source strap) 0.14 clear of the row's first source strip. The SP stack (met1..met4)
    # left of the switch's gate column, its met3 outside CP's capm.11 keep-out.
    pair_x0 = -(pair_lay.diff.w // 2)
    sw_nsdm_x1 = max(s.x1 for s in sw_shapes if s.layer in ("nsdm", "psdm"))
    sw_m1_x1 = max(s.x1 for s in sw_shapes if s.layer == "met1")
    x_sw = min(pair_x0 - nm(R.SDM_ENC_DIFF) - nm(R.SDM_S) - sw_nsdm_x1,
               pair_x0 - 2 * m1_s - 260 - sw_m1_x1,
               capm_x0 - keep + m1_s - sw_g.x0)
    x_sw -= x_sw % 5
    stack_x1 = x_sw + sw_g.x0 - m1_s                             # SP stack, 0.14 left of the gate column
    stack_x0 = stack_x1 - STACK
    res_l = {n: dev[n] for n in ("RB", "RLP", "RLN")}
    rb_len = nm(res_l["RB"].l_um) - 160 + 2 * 2160
    # BIAS climbs the right margin on met3: outside CN's keep-out and a met3 space from the SN stack.
    bias_x0 = max(-stack_x0 + m3_s + 50, capm_x1 + cap_gap + cw + keep)
    bias_x1 = bias_x0 + 700                                      # a met3 pad of met3.6 area on a 0.35 head
    ring_x = max(-stack_x0 + 600, rb_len // 2 + 200 - TAP_H_NM)        # ring inner half-width
    ring_x += (-ring_x) % 10
    half_w = max(ring_x + TAP_H_NM + nm(R.SDM_ENC_DIFF), rb_len // 2 + nm(R.RES_RPM_ENC), bias_x1 + 100) + MARGIN
    half_w += (-half_w) % 10

    # ============================== devices =====================================================
    # Caps: capm lower-left corners; CN is CP mirrored. One met3 sheet joins the bottom plates.
    y_cap = y_clk[0] + 60
    cp = place(b, "CP", lambda t: draw_mim(t, dev["CP"]), capm_x0, y_cap)
    cn = place(b, "CN", lambda t: draw_mim(t, dev["CN"]), -capm_x0, y_cap, fx=True)
    plate_p, plate_n = cp.layout.plate.moved(capm_x0, y_cap), transformed(cn.layout.plate, -capm_x0, y_cap, True, False)
    capm_p = cp.layout.capm.moved(capm_x0, y_cap)
    capm_n = transformed(cn.layout.capm, -capm_x0, y_cap, True, False)

    # Tail: MT as two halves mirrored about MB (centred on x = 0).
    x_mb = -mb_lay.diff.w // 2
    x_mb -= x_mb % 5
    mb_g0 = x_mb + mb_lay.terminals["G"].x0
    mt_m1_x1 = max(s.x1 for s in mt_shapes if s.layer == "met1")
    x_mta = mb_g0 - 200 - mt_m1_x1
    x_mta -= x_mta % 5
    mta = place(b, "MTa", lambda t: draw_mosfet(t, mt_half), x_mta, y_t)
    mtb = place(b, "MTb", lambda t: draw_mosfet(t, _half(dev["MT"], "b")), -x_mta, y_t, fx=True)
    mb = place(b, "MB", lambda t: draw_mosfet(t, dev["MB"]), x_mb, y_t)
    tail_nsdm = bbox_of([s for s in mta.shapes + mtb.shapes + mb.shapes if s.layer == "nsdm"])
    b.box("nsdm", tail_nsdm.x0, tail_nsdm.y0, tail_nsdm.x1, tail_nsdm.y1, "tail.nsdm")      # nsdm.1: one shape
    tail_npc = bbox_of([s for s in mta.shapes + mtb.shapes + mb.shapes if s.layer == "npc"])
    b.box("npc", tail_npc.x0, tail_npc.y0, tail_npc.x1, tail_npc.y1, "tail.npc")           # npc.2: one shape

    # Input pair row, centred.
    x_pair = -pair_lay.diff.w // 2
    x_pair -= x_pair % 5
    pair = place(b, "MI", lambda t: draw_pair_row(t, mi_p, dev["MIN"], "MI"), x_pair, y_p)
    prow: PairRow = pair.layout
    pair_nsdm = bbox_of([s for s in pair.shapes if s.layer == "nsdm"])
    _require(pair_nsdm.y0 - tail_nsdm.y1 < nm(R.SDM_S), "tail and pair nsdm are far enough apart to stay separate")
    if pair_nsdm.y0 > tail_nsdm.y1 - 10:                  # a shorter tail can leave the implants overlapping
        b.box("nsdm", tail_nsdm.x0, tail_nsdm.y1 - 10, tail_nsdm.x1, pair_nsdm.y0 + 10, "tail.nsdm.join")  # nsdm.1
    P = {k: v.moved(x_pair, y_p) for k, v in prow.terminals.items()}

    # Switches: drawn upside down (source strap on top, next to the gate buses), SWN = SWP mirrored.
    y_sw = y_ring_top - CLEAR - max(-s.y0 for s in sw_shapes)     # top of the flipped switch: CLEAR below the ring
    y_sw -= y_sw % 10
    swp = place(b, "SWP", lambda t: draw_mosfet(t, dev["SWP"]), x_sw, y_sw, fy=True)
    swn = place(b, "SWN", lambda t: draw_mosfet(t, dev["SWN"]), -x_sw, y_sw, fx=True, fy=True)

    # Guard ring (p+, VSS) round every MOSFET.
    inner = Rect("bbox", -ring_x, y_ring_bot[1], ring_x, y_ring_top, "ring")
    guard_ring(b, "p", inner, "ring")
    for p in (mta, mtb, mb, pair, swp, swn):
        _require(inner.grown(-CLEAR).contains(p.bbox().on("bbox")), f"{p.name} is not {CLEAR} nm inside the guard ring")

    # Load and bias resistors: horizontal rows above the ring, one implant cover. RLP = RLN mirrored.
    y_rb = y_ring_top + TAP_H_NM + RES_TAP_GAP
    rb_w, rl_w = nm(res_l["RB"].w_um), nm(res_l["RLP"].w_um)
    res_s = nm(R.RES_RES_S)
    y_rlp = y_rb + rb_w + res_s
    y_rln = y_rlp + rl_w + res_s
    rl_len = nm(res_l["RLN"].l_um) - 160 + 2 * 2160
    # The output risers (met2) run up just outside the pair row's ends; RLN's far (OUTP) head ends
    # 0.2 past its riser, RLP's (OUTN) mirrored.
    row_m1_x1 = max(s.x1 for s in pair.shapes if s.layer == "met1")
    xo_p = (row_m1_x1, row_m1_x1 + 300)
    x_rln = xo_p[1] + 200 - rl_len
    rb = place(b, "RB", lambda t: draw_res_high_po(t, res_l["RB"], vertical=False, implants=False), -rb_len // 2, y_rb)
    rln = place(b, "RLN", lambda t: draw_res_high_po(t, res_l["RLN"], vertical=False, implants=False), x_rln, y_rln)
    rlp = place(b, "RLP", lambda t: draw_res_high_po(t, res_l["RLP"], vertical=False, implants=False),
                -x_rln, y_rlp, fx=True)
    _require(rb.terminals["A"].x1 + nm(R.M1_S) <= min(rlp.terminals["B"].x0, rln.terminals["A"].x0),
             f"RB (L = {res_l['RB'].l_um} um) is shorter than the load rows: its supply head would sit under them")
    cover_polys = [s for p in (rb, rln, rlp) for s in p.shapes if s.layer == "poly"]
    cover = bbox_of(cover_polys, "poly", "res")
    implants = implant_rects(cover, vertical=False, name="res")      # one NPC, PSDM, RPM over the rows
    for layer in ("npc", "psdm", "rpm"):
        b.add(implants[layer])
    plate_top = max(plate_p.y1, plate_n.y1)
    y_vdd0 = max(implants["rpm"].y1, plate_top - RAIL_H)           # the rail's top edge is the cell's
    y_vdd = (y_vdd0, y_vdd0 + RAIL_H)
    top = y_vdd[1]

    # ============================== routes ======================================================
    m1w = 260
    # ---- VSS: rail over the ring's bottom side; tail sources down to it; cap bottom plates to it.
    vss_rail = r.rect(VSS, "met1", -half_w, y_vss[0], half_w, y_vss[1])
    for p in (mta, mtb, mb):
        s = p.terminals["S"]
        cx = (s.x0 + s.x1) // 2
        cx -= cx % 5
        r.rect(VSS, "met1", cx - 300, y_vss[1] - 100, cx + 300, s.y1)          # source strap down to the rail
    r.rect(VSS, "met3", capm_p.x0 + 500, 150, capm_n.x1 - 500, y_cap - 100)    # plate sheet down to the rail
    for x in range(2000, capm_n.x1 - 500 - 700 + 1, 4000):             # clear of the CLK pin at x = 0
        r.via(VSS, "met1", "met3", -x - 700, 200, -x, 700)                  # rail -> plate, P side
        r.via(VSS, "met1", "met3", x, 200, x + 700, 700)                    # rail -> plate, N side
    r.rect(VSS, "met3", plate_p.x1 - 200, plate_p.y0, plate_n.x0 + 200, plate_p.y1)   # join the plates

    # ---- TAIL: tail drain straps up to the pair's source bar.
    for p in (mta, mtb):
        d = p.terminals["D"]
        r.rect(TAIL, "met1", d.x0, d.y1 - 10, d.x1, P["TAIL"].y0 + 10)
    r.label(TAIL, "met1", P["TAIL"])

    # ---- BIAS: MB diode, gates of MB and both MT halves on the BIAS track, up the right margin
    #      on met3 (outside the caps' keep-out) to RB's bias head.
    mbg, mbd = mb.terminals["G"], mb.terminals["D"]
    r.rect(BIAS, "met1", mbg.x0, mbd.y0, mbd.x0 + 10, mbd.y1)                 # diode: gate column to drain
    for p in (mta, mb, mtb):
        g_ = p.terminals["G"]
        r.via(BIAS, "met1", "met2", g_.x0, y_bias[0], g_.x1, y_bias[1])
    r.rect(BIAS, "met2", mta.terminals["G"].x0, y_bias[0], bias_x1, y_bias[1])
    r.via(BIAS, "met2", "met3", bias_x0, y_bias[0], bias_x1, y_bias[1])
    rb_b = rb.terminals["B"]
    r.rect(BIAS, "met1", rb_b.x0, rb_b.y0, max(bias_x1, rb_b.x1), rb_b.y1)     # head out to the stack
    r.via(BIAS, "met1", "met3", bias_x0, rb_b.y0, bias_x1, rb_b.y1)
    r.rect(BIAS, "met3", bias_x0 + 200, y_bias[0], bias_x1 - 200, rb_b.y1)
    r.label(BIAS, "met1", mbd)

    # ---- CLK: pin at the bottom centre, track under the tail, up each switch's gate column.
    r.rect(CLK, "met2", -150, 0, 150, y_clk[1])                               # from the pin up to the track
    gp, gn = swp.terminals["G"], swn.terminals["G"]
    r.rect(CLK, "met2", gp.x0, y_clk[0], gn.x1, y_clk[1])
    r.rect(CLK, "met1", gp.x0, y_clk[0], gp.x1, gp.y0 + 10)                   # SWP gate column down
    r.via(CLK, "met1", "met2", gp.x0, y_clk[0], gp.x1, y_clk[1])
    r.rect(CLK, "met1", gn.x0, y_clk[0], gn.x1, gn.y0 + 10)                   # SWN gate column down
    r.via(CLK, "met1", "met2", gn.x0, y_clk[0], gn.x1, y_clk[1])

    # ---- INP / INN: left / right edge to the switch drain strap (the switch's lower strap).
    dp, dn = swp.terminals["D"], swn.terminals["D"]
    inp = r.rect(INP, "met2", -half_w, dp.y0 - 20, dp.x0 + 500, dp.y1 + 20)
    r.via(INP, "met1", "met2", dp.x0, dp.y0, dp.x0 + 500, dp.y1)
    inn = r.rect(INN, "met2", dn.x1 - 500, dn.y0 - 20, half_w, dn.y1 + 20)
    r.via(INN, "met1", "met2", dn.x1 - 500, dn.y0, dn.x1, dn.y1)

    # ---- SP / SN: switch source strap -> riser -> gate bus; source strap -> stack -> cap top plate.
    sp_s, sn_s = swp.terminals["S"], swn.terminals["S"]
    ga, gb = P["GA"], P["GB"]
    rise_p = (sp_s.x1 + nm(R.M1_S), sp_s.x1 + nm(R.M1_S) + m1w)
    r.rect(SP, "met1", sp_s.x1 - 10, sp_s.y0, rise_p[1], sp_s.y1)            # strap out to the riser
    r.rect(SP, "met1", rise_p[0], min(sp_s.y0, ga.y0), rise_p[1], max(sp_s.y1, ga.y1))   # riser
    r.rect(SP, "met1", rise_p[0], ga.y0, ga.x0 + 10, ga.y1)                   # to gate bus A
    rise_n = (sn_s.x0 - nm(R.M1_S) - m1w, sn_s.x0 - nm(R.M1_S))
    r.rect(SN, "met1", rise_n[0], sn_s.y0, sn_s.x0 + 10, sn_s.y1)
    r.rect(SN, "met1", rise_n[0], min(sn_s.y0, gb.y0), rise_n[1], max(sn_s.y1, gb.y1))
    r.rect(SN, "met1", gb.x1 - 10, gb.y0, rise_n[1], gb.y1)                   # to gate bus B
    cy = (sp_s.y0 + sp_s.y1) // 2
    cy -= cy % 5
    st = (cy - STACK // 2, cy - STACK // 2 + STACK)
    r.via(SP, "met1", "met4", stack_x0, st[0], stack_x1, st[1])              # SP stack, outside capm.11
    r.rect(SP, "met2", stack_x0, sp_s.y0, sp_s.x0 + 500, sp_s.y1)            # over the gate column
    r.via(SP, "met1", "met2", sp_s.x0, sp_s.y0, sp_s.x0 + 500, sp_s.y1)
    r.rect(SP, "met4", stack_x0, st[0], capm_p.x0 + 10, st[1])               # to CP's top plate
    r.via(SN, "met1", "met4", -stack_x1, st[0], -stack_x0, st[1])
    r.rect(SN, "met2", sn_s.x1 - 500, sn_s.y0, -stack_x0, sn_s.y1)
    r.via(SN, "met1", "met2", sn_s.x1 - 500, sn_s.y0, sn_s.x1, sn_s.y1)
    r.rect(SN, "met4", capm_n.x1 - 10, st[0], -stack_x0, st[1])              # to CN's top plate
    r.label(SP, "met1", sp_s)
    r.label(SN, "met1", sn_s)

    # ---- OUTN / OUTP: drain buses out of the row ends, risers up to the loads and the top edge.
    da, db = P["DA"], P["DB"]
    rlp_o, rln_o = rlp.terminals["B"], rln.terminals["B"]
    xo_n = (-xo_p[1], -xo_p[0])
    r.rect(OUTN, "met2", xo_n[0], da.y0, da.x0 + 10, da.y1)                  # bus A out to the left
    outn = r.rect(OUTN, "met2", xo_n[0], da.y0, xo_n[1], top)                # riser to the top edge
    r.via(OUTN, "met1", "met2", xo_n[0] - 100, rlp_o.y0, xo_n[1] + 100, rlp_o.y1)
    r.rect(OUTP, "met2", db.x1 - 10, db.y0, xo_p[1], db.y1)                  # bus B out to the right
    outp = r.rect(OUTP, "met2", xo_p[0], db.y0, xo_p[1], top)
    r.via(OUTP, "met1", "met2", xo_p[0] - 100, rln_o.y0, xo_p[1] + 100, rln_o.y1)

    # ---- VDD: rail on top; RLN's and RB's supply heads straight up on met1, RLP's through met2.
    vdd_rail = r.rect(VDD, "met1", -half_w, y_vdd[0], half_w, y_vdd[1])
    rln_a, rlp_a, rb_a = rln.terminals["A"], rlp.terminals["A"], rb.terminals["A"]
    r.rect(VDD, "met1", rln_a.x0, rln_a.y1 - 10, rln_a.x1, y_vdd[0] + 10)
    r.rect(VDD, "met1", rb_a.x0, rb_a.y1 - 10, rb_a.x1, y_vdd[0] + 10)
    xv = (rlp_a.x0 + 600, rlp_a.x1 - 600)
    r.via(VDD, "met1", "met2", xv[0], rlp_a.y0, xv[1], rlp_a.y1)
    r.rect(VDD, "met2", xv[0] + 200, rlp_a.y0, xv[1] - 200, y_vdd[1] - 200)
    r.via(VDD, "met1", "met2", xv[0], y_vdd[0] + 100, xv[1], y_vdd[1] - 100)

    # ---- device terminals join the net check (every metal a device brings, by its net)
    for p, d_, g_, s_ in ((swp, INP, CLK, SP), (swn, INN, CLK, SN), (mta, TAIL, BIAS, VSS), (mtb, TAIL, BIAS, VSS),
                          (mb, BIAS, BIAS, VSS)):
        r.tag(d_, [p.terminals["D"]] + [p.to_cell(rr) for n_, rr in p.layout.sd_strips if n_ == "D"])
        r.tag(g_, [p.terminals["G"]])
        r.tag(s_, [p.terminals["S"]] + [p.to_cell(rr) for n_, rr in p.layout.sd_strips if n_ == "S"])
    role_net = {"S": TAIL, "A": OUTN, "B": OUTP, "GA": SP, "GB": SN}
    for s_ in pair.shapes:
        if s_.name in prow.roles:
            r.tag(role_net[prow.roles[s_.name]], [s_])
    for p, a_net, b_net in ((rb, VDD, BIAS), (rlp, VDD, OUTN), (rln, VDD, OUTP)):
        r.tag(a_net, [p.terminals["A"]])
        r.tag(b_net, [p.terminals["B"]])
    r.tag(VSS, [s_ for s_ in b.shapes if s_.name.startswith("ring.") and s_.layer == "met1"])
    r.tag(VSS, [s_ for s_ in cp.shapes + cn.shapes if s_.layer == "met3"])
    r.tag(SP, [s_ for s_ in cp.shapes if s_.layer == "met4"])
    r.tag(SN, [s_ for s_ in cn.shapes if s_.layer == "met4"])
    r.check_nets()

    # ============================== pins and boundary ============================================
    pin_rects = {
        VDD: ("met1", vdd_rail),
        VSS: ("met1", vss_rail),
        INP: ("met2", Rect("met2", -half_w, inp.y0, -half_w + 600, inp.y1)),
        INN: ("met2", Rect("met2", half_w - 600, inn.y0, half_w, inn.y1)),
        CLK: ("met2", Rect("met2", -150, 0, 150, 600)),
        OUTP: ("met2", Rect("met2", outp.x0, top - 600, outp.x1, top)),
        OUTN: ("met2", Rect("met2", outn.x0, top - 600, outn.x1, top)),
    }
    for port in cell.ports:                      # the order pins are written is the extracted port order
        metal, rect_ = pin_rects[port]
        b.pin(metal, rect_, port)
    b.set_boundary(Rect("prBoundary", -half_w, 0, half_w, top, "prBoundary"))
    _check_keepout(b, [capm_p, capm_n], keep)
    # Drawn about the mirror axis x = 0; delivered with the boundary's lower-left corner at (0, 0).
    shift_all(b, half_w, 0)
    return from_builder(b, tuple(cell.ports))


def _check_keepout(b: Builder, capms: list[Rect], keep: int) -> None:
    """capm.11 (Magic 1.34 um): met3 near a capm must be that cap's own plate (the VSS sheet here)."""
    sheet = [s for s in b.on_layer("met3") if any(s.overlaps(c.grown(keep)) for c in capms)]
    others = [s for s in sheet if not (s.name.startswith(("CP.", "CN.", "VSS.")))]
    if others:
        raise LayoutRuleError(f"met3 inside the capm.11 keep-out: {[s.name for s in others]}")
