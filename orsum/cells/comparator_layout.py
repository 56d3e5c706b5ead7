"""Layout of the StrongARM comparator (orsum.cells.comparator.ComparatorCell): one flat cell.

Floorplan (x to the right; drawn about the mirror axis x = 0, the P half on the left, the N half its
mirror image on the right; moved at the end so that the boundary's lower-left corner is the origin):

    VDD rail (met1, top edge) over the n+ guard ring's top side
    PMOS row, every device upside down (drain strap at the bottom, source strap on top, up to VDD):
      MGPA MGPB MBP | MLP MRX MRD  ||  MRD MRX MLP | MBP MGPB MGPA
    n-well with n+ guard ring round the PMOS row / p+ guard ring round the NMOS rows
    channel, met3 tracks bottom to top: DP|DN, YP|YN, CLK, OUTN, XP, XN, OUTP, CLK; every device terminal
      reaches its track by a straight met2 strap with the via stacks where it changes metal
    latch NMOS: MLNP || MLNN (sources DP / DN at the bottom, to the pair's drain risers)
    input pair MIP/MIN: islands A B | B A ..., gate contact rows above, drains on met2 over it
    NMOS row: MGNA MGNB MBN | MT (tail, centred) | MBN MGNB MGNA (sources down to VSS)
    CLK track (met2), p+ guard ring's bottom side under the VSS rail (met1, bottom edge)
    pins: VDD, VSS rails; CLK bottom centre (met2); INP / OUTN left edge, INN / OUTP right edge (met3)

Output stage (buffer inverters MBN/MBP, NOR latch MGNA/MGNB/MGPA/MGPB): each NMOS sits under its PMOS,
gate columns on one x, so one straight met2 line joins their gates (and MBN/MBP's or MGNB/MGPB's
drains), crossing the channel, where it meets its net's track.

Layout practice:
- mirror symmetry: every device of the N half is drawn as the mirror image of its P-half twin
  (placement.place_mirror refuses a twin that is not), and so are the pair's drain risers, the CLK
  risers and the input and output entries; only the tail MT (one finger, centred) and the
  cross-couplings (XP/XN and OUTN/OUTP tracks at two heights) are not mirror images;
- common centroid: the pair's fingers go A B B A ... (A = MIP, B = MIN) in two-finger islands (drain,
  source, drain), mirror-symmetric about the row's centre, so both devices have the row's centroid and
  equal drain junctions (every drain strip serves one finger); the gate contact rows swap owners at the
  centre (A upper on the left half and lower on the right, B the reverse), one device joining its halves
  with a met1 jog, the other crossing on met2, so INP and INN both enter on the upper row at mirror-image
  points; the drain buses, both the row's length, lie between two TAIL buses;
- CLK: pin at the bottom centre, a met2 track under the NMOS row feeding MT's gate, two mirror-image
  risers outside the NMOS rows up to the channel's CLK tracks, which reach the reset PMOS;
- each latch node track has the other latch node on one side and an output on the other (XP by OUTN, XN
  by OUTP), each output a CLK track beyond it;
- guard rings: a p+ tap ring (VSS) round every NMOS, an n+ tap ring (VDD) in one n-well round every PMOS.

What the C-only extraction (Magic, cthresh 0) measured on the P/N pairs (nets summed over every
coupling): INP 3.73 / INN 3.71, XP 13.98 / XN 14.05, OUTP 12.39 / OUTN 12.31, DP 8.29 / DN 8.11 fF; to
ground INP-VSS 1.23 / INN-VSS 1.16, input to CLK 0.10 / 0.10, CLK-XP 0.45 / CLK-XN 0.45 fF; every
other coupling of XP/XN, OUTP/OUTN, YP/YN and GP/GN agrees within 0.05 fF. DP and DN split theirs
differently: DP-VSS 1.10 / DN-VSS 0.82 and DP-TAIL 2.14 / DN-TAIL 2.26 fF. A row that is common centroid
reads the same backwards (A B B A), so one device owns both ends of it: MIP's drain strips face the
field at the row's ends, MIN's face each other across the centre. A row that is its own mirror image
with A and B swapped (A B A B) is not common centroid; only a two-row cross-quad is both.

Routing is one statement per net segment (placement.Router); Router.check_nets then checks that shapes
of different nets (routes and device terminals) keep each metal's spacing, so a size change that would
make the floorplan short two nets raises LayoutRuleError instead of drawing the short.
"""
from __future__ import annotations

from dataclasses import dataclass

from orsum.cells.comparator import ComparatorCell
from orsum.cells.layout_result import CellLayout, from_builder
from orsum.devices.mosfet import Mosfet
from orsum.devices.mosfet_layout import draw_mosfet
from orsum.layout.builder import Builder
from orsum.layout.geometry import LayoutRuleError, Rect, bbox_of, cut_positions, nm
from orsum.layout.placement import (Placed, Router, beside, centre_on, cover, footprint, place, place_mirror, probe,
                                    ring_around, shift_all, snap_down, snap_up, write_pins)
from orsum.layout.taps import TAP_H_NM
from orsum.layout.vias import via_stack
from orsum.pdk import layers as R


# ==================================================================================================
# The interdigitated input pair row
# ==================================================================================================
@dataclass(frozen=True)
class PairRow:
    fingers: str                 # owner of each finger, left to right ("A" or "B")
    diff: Rect                   # bounding box of the row's diffusion islands
    terminals: dict[str, Rect]   # TAIL (met1 bar below), GA / GB (met1 gate bus segments on the upper row,
                                 # A's at the left end, B's at the right end), DA / DB (met2 drain buses)
    roles: dict[str, str]        # metal shape name -> "S" (TAIL), "A" / "B" (drains), "GA" / "GB" (gates)


def pair_fingers(nf: int) -> str:
    """Finger owners of two devices of nf fingers each: islands of two fingers (drain, source, drain),
    alternately A B and B A, so the fingers go A B B A A B B A ..., mirror-symmetric about the row's centre
    (both devices have the row's centroid) and every drain strip is an island's end strip."""
    if nf < 2 or nf % 2:
        raise LayoutRuleError(f"input pair: nf {nf} must be even (islands A B / B A mirror each other)")
    return "".join("AB" if k % 2 == 0 else "BA" for k in range(nf))


def draw_pair_row(b: Builder, a: Mosfet, c: Mosfet, name: str) -> PairRow:
    """Two equal nfets A and C sharing their source, fingers interleaved (pair_fingers), origin at the
    first island's lower-left corner. Each island is drain, gate, source, gate, drain: every drain strip
    serves one finger, so both devices have the same drain junction (a strip shared by two fingers of one
    device would give it half the other's). Source strips go down to a met1 TAIL bar below the diffusion;
    drain strips reach two met2 buses over the diffusion (between two TAIL buses) by vias; gate contacts
    sit above the diffusion in two rows joined by met1 buses.

    Dimensions follow draw_mosfet (licon.11, licon.5c, poly.7, poly.8, licon.14, licon.8/8a, li.3, li.5,
    met1.4/.5, via.4a/.5a) with every S/D met1 strip 0.26 wide for a via (via.1a + 2 * via.4a); the
    islands stand difftap.3 apart."""
    if (a.polarity, a.l_um, a.finger_w_um, a.nf) != (c.polarity, c.l_um, c.finger_w_um, c.nf):
        raise LayoutRuleError(f"{name}: the pair's devices differ ({a} vs {c}); a matched row needs equal devices")
    fingers = pair_fingers(a.nf)
    n, ng = a.nf, 2 * a.nf
    L, wf = nm(a.l_um), nm(a.finger_w_um)
    roles: dict[str, str] = {}

    def box(layer: str, x0: int, y0: int, x1: int, y1: int, label: str, role: str | None = None) -> Rect:
        r = b.box(layer, x0, y0, x1, y1, f"{name}.{label}")
        if role is not None:
            roles[r.name] = role
        return r

    lic, lic_s = nm(R.LICON_W), nm(R.LICON_S)
    gate_gap = nm(R.LICON_GATE_S)
    sd_in = 2 * gate_gap + lic
    sd_out = nm(R.DIFF_ENC_LICON_DIR) + lic + gate_gap
    island_w = 2 * sd_out + 2 * L + sd_in
    pitch = island_w + nm(R.DIFF_S)
    islands = [box("diff", k * pitch, 0, k * pitch + island_w, wf, f"diff{k}") for k in range(n)]
    diff = bbox_of(islands, "bbox", f"{name}.diff")
    gate_x0 = [k * pitch + sd_out + j * (L + sd_in) for k in range(n) for j in (0, 1)]
    strip_x0: list[int] = []
    owner: list[str] = []
    for k in range(n):
        x0 = k * pitch + nm(R.DIFF_ENC_LICON_DIR)
        strip_x0 += [x0, x0 + lic + gate_gap + L + gate_gap, x0 + 2 * (lic + 2 * gate_gap + L)]
        owner += [fingers[2 * k], "S", fingers[2 * k + 1]]

    # Gate contact rows above the diffusion: licon.14 (0.19 from diffusion) for the lower row; the upper
    # row one met1 space between 0.26 buses (a via lands on them) higher.
    pc_gap = nm(R.PCON_DIFF_S)
    bus_h = nm(R.VIA_W) + 2 * nm(R.M1_ENC_VIA)                        # 260
    m1_enc = (bus_h - lic) // 2                                       # 45 round every mcon (met1.4)
    m1_s = nm(R.M1_S)
    # A gate narrower than a contact pad with licon.8a on both ends (0.33) gets its pad's larger enclosure
    # along y instead, the pad widened to licon.8 (0.27) if need be; the rows then stand poly.2 apart.
    p_enc, p_dir = nm(R.POLY_ENC_LICON), nm(R.POLY_ENC_LICON_DIR)
    narrow = L < lic + 2 * p_dir
    pad_e = (p_enc, p_dir) if narrow else (p_dir, p_enc)              # (enclosure along x, along y)
    pad_w_min = lic + 2 * pad_e[0]
    widen = max(0, pad_w_min - L)
    widen_l = widen // 2 - (widen // 2) % 5
    if widen and sd_in - (widen - widen_l) < nm(R.POLY_S):
        raise LayoutRuleError(f"{name}: L {a.l_um} um: a gate contact pad widened to {pad_w_min} nm comes "
                              f"closer than {R.POLY_S.name} to the next gate")
    row_step = max(lic + nm(R.LI_S), bus_h + m1_s, lic + 2 * pad_e[1] + nm(R.POLY_S) if narrow else 0)
    row_y = {"lo": wf + pc_gap, "hi": wf + pc_gap + row_step}
    bus_lo_bottom = row_y["lo"] - m1_enc

    # S/D contact columns; the met1 strips stop one met1 space below the lower gate bus.
    enc_y = nm(R.DIFF_ENC_LICON_DIR)
    cys = cut_positions(enc_y, wf - enc_y, lic, lic_s)
    li_ext = nm(R.LI_ENC_LICON_DIR)
    li_y0, li_y1 = cys[0] - li_ext, cys[-1] + lic + li_ext
    if li_y1 > row_y["lo"] - nm(R.LI_S):
        raise LayoutRuleError(f"{name}: S/D li1 {li_y1} nm too close to the gate li1 row (li.3)")
    mc, mc_s = nm(R.MCON_W), nm(R.MCON_S)
    m_dir = nm(R.M1_ENC_MCON_DIR)
    mys = cut_positions(li_y0, min(li_y1, bus_lo_bottom - m1_s - m_dir), mc, mc_s)
    if not mys:
        raise LayoutRuleError(f"{name}: finger width {wf} nm holds no mcon below the gate rows")
    m_lo, m_hi = mys[0] - m_dir, mys[-1] + mc + m_dir
    # S/D met1 strips wide enough for a via along x (0.32: via.5a on both ends) where the gate pitch
    # leaves met1.2 between them; the buses over them then need only a via's 0.26. Else 0.26 strips
    # and 0.32 buses.
    via_dir = nm(R.VIA_W) + 2 * nm(R.M1_ENC_VIA_DIR)                 # 320
    strip_w = via_dir if L + sd_in - via_dir >= m1_s else bus_h
    land = bus_h if strip_w == via_dir else via_dir                    # a bus's least height over a strip
    side = (strip_w - lic) // 2
    bar = (m_lo - m1_s - strip_w, m_lo - m1_s)
    for k, (sx, own) in enumerate(zip(strip_x0, owner)):
        for j, cy in enumerate(cys):
            box("licon", sx, cy, sx + lic, cy + lic, f"sd{k}.licon[{j}]")
        box("li1", sx, li_y0, sx + lic, li_y1, f"sd{k}.li", own)
        for j, my in enumerate(mys):
            box("mcon", sx, my, sx + mc, my + mc, f"sd{k}.mcon[{j}]")
        box("met1", sx - side, bar[0] if own == "S" else m_lo, sx + lic + side, m_hi, f"sd{k}.met1", own)
    # The TAIL bar runs under every strip, the end ones too: each drain strip then has TAIL below it.
    tail_bar = box("met1", strip_x0[0] - side, bar[0], strip_x0[-1] + lic + side, bar[1], "TAIL", "S")

    # Gate rows: left half A upper / B lower, right half the reverse.
    def row_of(i: int) -> str:
        return "hi" if (fingers[i] == "A") == (i < n) else "lo"

    poly_ext = nm(R.POLY_EXT_GATE)
    # One pad per finger, also where two neighbours share a row and an owner: both devices then have the
    # same gate contacts (a pad bridging two fingers adds poly over the field to one device only).
    runs = [[i] for i in range(ng)]
    mcons: dict[int, list[Rect]] = {}
    licons: list[Rect] = []
    for ri, run in enumerate(runs):
        ly = row_y[row_of(run[0])]
        px0, px1 = gate_x0[run[0]], gate_x0[run[-1]] + L
        if px1 - px0 < pad_w_min:
            px0, px1 = px0 - widen_l, px1 + widen - widen_l
        top = ly + lic + pad_e[1]
        box("poly", px0, ly - pad_e[1], px1, top, f"pad{ri}")
        for g in run:
            box("poly", gate_x0[g], -poly_ext, gate_x0[g] + L, top, f"gate{g}")
        lcs = [box("licon", lx, ly, lx + lic, ly + lic, f"pad{ri}.licon[{j}]")
               for j, lx in enumerate(cut_positions(px0 + pad_e[0], px1 - pad_e[0], lic, lic_s))]
        licons += lcs
        mcons[ri] = [box("mcon", mx, ly, mx + mc, ly + mc, f"pad{ri}.mcon[{j}]")
                     for j, mx in enumerate(cut_positions(px0, px1, mc, mc_s))]
        cuts = lcs + mcons[ri]
        box("li1", min(c_.x0 for c_ in cuts) - li_ext, ly, max(c_.x1 for c_ in cuts) + li_ext, ly + lic,
            f"gate{fingers[run[0]]}.li{ri}", "G" + fingers[run[0]])

    # met1 bus segments, one per device and half; the owner of the centre fingers joins its halves with a
    # met1 jog at the row's centre, the other crosses it on met2.
    centre = snap_down((diff.x0 + diff.x1) // 2)
    jog = fingers[n]
    other = "B" if jog == "A" else "A"
    jog_x = (centre - bus_h // 2, centre - bus_h // 2 + bus_h)
    via_l = bus_h + 2 * (nm(R.M1_ENC_VIA_DIR) - nm(R.M1_ENC_VIA))       # 320 along the bus
    seg: dict[tuple[str, str], Rect] = {}
    for own in ("A", "B"):
        for half, lo_i, hi_i in (("L", 0, n), ("R", n, ng)):
            mine = [ri for ri, run in enumerate(runs) if fingers[run[0]] == own and lo_i <= run[0] < hi_i]
            ly = row_y[row_of(runs[mine[0]][0])]
            x0 = min(c_.x0 for ri in mine for c_ in mcons[ri]) - m_dir
            x1 = max(c_.x1 for ri in mine for c_ in mcons[ri]) + m_dir
            if own == jog:
                x0, x1 = (x0, max(x1, jog_x[1])) if half == "L" else (min(x0, jog_x[0]), x1)
            else:
                x0, x1 = (x0, max(x1, jog_x[0] - m1_s)) if half == "L" else (min(x0, jog_x[1] + m1_s), x1)
            seg[(own, half)] = box("met1", x0, ly - m1_enc, x1, ly + lic + m1_enc, f"G{own}.{half}", "G" + own)
    j_l, j_r = seg[(jog, "L")], seg[(jog, "R")]
    box("met1", jog_x[0], min(j_l.y0, j_r.y0), jog_x[1], max(j_l.y1, j_r.y1), f"G{jog}.jog", "G" + jog)
    o_l, o_r = seg[(other, "L")], seg[(other, "R")]
    for label, reg in (("viaL", Rect("met1", o_l.x1 - via_l, o_l.y0, o_l.x1, o_l.y1)),
                       ("viaR", Rect("met1", o_r.x0, o_r.y0, o_r.x0 + via_l, o_r.y1))):
        for layer, rects in via_stack(b, reg, "met1", "met2", f"{name}.G{other}.{label}").items():
            for r in rects:
                if layer in R.METAL_RULES:
                    roles[r.name] = "G" + other
    box("met2", o_l.x1 - via_l, min(o_l.y0, o_r.y0), o_r.x0 + via_l, max(o_l.y1, o_r.y1), f"G{other}.cross",
        "G" + other)
    npc_e = nm(R.NPC_ENC_PCON)
    box("npc", min(r.x0 for r in licons) - npc_e, row_y["lo"] - npc_e, max(r.x1 for r in licons) + npc_e,
        row_y["hi"] + lic + npc_e, "npc")

    # Drain buses (met2) over the diffusion, one per device, both the whole row long, between two TAIL
    # buses: each drain bus has a TAIL bus on one side and the other drain on the other.
    v_dir = nm(R.M1_ENC_VIA_DIR)
    lo, hi = m_lo + v_dir, m_hi - v_dir
    m2_s = nm(R.M2_S)
    shield_h = land
    d_h = (hi - lo - 2 * shield_h - 3 * m2_s) // 2
    d_h -= d_h % 10
    if d_h < land:
        raise LayoutRuleError(f"{name}: finger width {wf} nm leaves drain buses of {d_h} nm, below a via's {land} nm")
    y_b = lo + shield_h + m2_s
    bus_y = {"S0": (lo, lo + shield_h), "B": (y_b, y_b + d_h), "A": (y_b + d_h + m2_s, y_b + 2 * d_h + m2_s),
             "S1": (hi - shield_h, hi)}
    buses: dict[str, Rect] = {}
    for key in ("S0", "B", "A", "S1"):
        ys = bus_y[key]
        xs = [strip_x0[k] for k in range(len(owner)) if owner[k] == key[0]]
        role = "S" if key[0] == "S" else key
        ends = (strip_x0[0], strip_x0[-1]) if key in ("A", "B") else (xs[0], xs[-1])   # drain buses: the whole row
        buses[key] = box("met2", ends[0] - side, ys[0], ends[1] + lic + side, ys[1], f"D{key}", role)
        for k, sx in enumerate(xs):
            for layer, rects in via_stack(b, Rect("met1", sx - side, ys[0], sx + lic + side, ys[1], ""), "met1",
                                          "met2", f"{name}.D{key}.via{k}").items():
                for r in rects:
                    if layer in R.METAL_RULES:
                        roles[r.name] = role

    sdm = nm(R.SDM_ENC_DIFF)
    box("nsdm" if a.polarity == "nfet" else "psdm", -sdm, -sdm, diff.x1 + sdm, wf + sdm, "sdm")
    terms = {"TAIL": tail_bar, "GA": seg[("A", "L")], "GB": seg[("B", "R")], "DA": buses["A"], "DB": buses["B"]}
    return PairRow(fingers, diff, terms, roles)


# ==================================================================================================
# The comparator
# ==================================================================================================
# --- fixed floorplan dimensions (nm) -----------------------------------------------------------------
RAIL_H = 900                 # VSS and VDD rails (met1): wide supply pins
CLK_TRACK_H = 320            # CLK track (met2) under the NMOS row: a via lands on a 0.26 gate column
DROP_W = 330                 # met2 straps from terminals to tracks: a via2 (0.2 + 2 * 0.065) lands on them
TRACK_H = 370                # met3 tracks: a via2 with 0.085 on one axis (via2.5) on a 0.33 strap
TRACK_S = nm(R.M3_S)         # met3.2
CLEAR = 300                  # device bbox (implants, NPC, well) to guard-ring tap
MARGIN = 300                 # boundary beyond the outermost shape
COL_GAP = 250                # between two gate columns side by side: their 0.33 straps 0.18 apart
B2B_GAP = 340                # between the facing straps of two devices back to back: diffusions 0.28 apart (difftap.3)
AXIS_GAP = 400               # between the facing straps of the two halves' innermost PMOS
GP_GAP = 540                 # MGPA to MGPB: a met1 column joining their GP straps, met1.2 on each side
Y_LINE = 600                 # MBN/MBP drain line's centre from the gate column's outer edge: 0.14 clear
                             # of the gate line (0.26 column + 2 * 0.035 overhang)
ROW_GAP = 300                # between the rows of the NMOS stack (met1, poly, diff, NPC)
PAD = 400                    # INP / INN met1-met3 pad: via, via2 and the met2 patch of met2.6 area
TAP_NWELL = nm(R.PTAP_NWELL_S) + nm(R.NWELL_ENC_NTAP)    # p-tap to n-tap across the well edge: 0.31

P_HALF = ("MIP", "MLNP", "MLPP", "MRXP", "MRDP", "MBNP", "MBPP", "MGNAP", "MGNBP", "MGPAP", "MGPBP")
EXPECTED_INSTANCES = ("MT",) + P_HALF + tuple(n[:-1] + "N" for n in P_HALF)
# Track rows, bottom to top, named by role and half: X<side> the latch node, Q<side> the NOR output, Y the
# buffer outputs and D the pair's drains (both halves on one row, apart), CLK twice (CLKA only joins the
# risers). The two latch nodes lie side by side between the two outputs, each with one latch node and one
# output beside it (XP by QP, XN by QN: mirror images), each output between a latch node and a CLK
# track. Straps from the PMOS row come down, those from the NMOS go up; two at one x must not overlap in
# height: D lowest (the pair's drain risers stop there, whatever the pair's width), the reset PMOS's CLK
# above XP and XN (its strap comes down over the latch NMOS's straps up to XP and XN).
TRACKS = ("D", "Y", "CLKA", "QP", "XP", "XN", "QN", "CLK")


def twin(name: str) -> str:
    """The N-half device of a P-half device name (and back)."""
    return name[:-1] + ("N" if name.endswith("P") else "P")


def _require(cond: bool, what: str) -> None:
    if not cond:
        raise LayoutRuleError(f"comparator layout: {what}")


def _nets(cell: ComparatorCell) -> tuple[dict[str, Mosfet], dict[str, dict[str, str]], dict[str, str]]:
    """Devices and terminal nets by instance name, and the floorplan's net roles, checked against the
    topology the floorplan draws (a changed netlist must fail here, not mis-wire silently)."""
    insts = {i.name: i for i in cell.instances()}
    _require(sorted(insts) == sorted(EXPECTED_INSTANCES),
             f"instances {sorted(insts)} differ from the floorplan's {sorted(EXPECTED_INSTANCES)}")
    dev = {k: i.device for k, i in insts.items()}
    net = {k: dict(zip(("d", "g", "s", "b"), i.nets)) for k, i in insts.items()}
    for p in P_HALF:
        a_, c_ = dev[p], dev[twin(p)]
        _require((a_.polarity, a_.w_um, a_.l_um, a_.nf) == (c_.polarity, c_.w_um, c_.l_um, c_.nf),
                 f"{p} and {twin(p)} differ in size")
    VSS, VDD, TAIL, CLK = net["MT"]["s"], net["MLPP"]["s"], net["MT"]["d"], net["MT"]["g"]
    role: dict[str, str] = {"VSS": VSS, "VDD": VDD, "TAIL": TAIL, "CLK": CLK}
    for s, o in (("P", "N"), ("N", "P")):
        n = {k[:-1]: v for k, v in net.items() if k.endswith(s)}
        m = {k[:-1]: v for k, v in net.items() if k.endswith(o)}
        x, d, y, q, g = n["MLN"]["d"], n["MI"]["d"], n["MBN"]["d"], n["MGNA"]["d"], n["MGPA"]["d"]
        _require(n["MI"]["s"] == TAIL, f"MI{s} source is not the tail's drain")
        _require(n["MLN"]["s"] == d == n["MRD"]["d"], f"MLN{s}.s, MI{s}.d and MRD{s}.d must be one net")
        _require(x == n["MLP"]["d"] == n["MRX"]["d"] == n["MBN"]["g"] == n["MBP"]["g"] == m["MLN"]["g"]
                 == m["MLP"]["g"], f"latch node of side {s} is not what the floorplan joins")
        _require(y == n["MBP"]["d"] == n["MGNA"]["g"] == n["MGPA"]["g"], f"buffer output of side {s}")
        _require(q == n["MGNB"]["d"] == n["MGPB"]["d"] == m["MGNB"]["g"] == m["MGPB"]["g"],
                 f"NOR output of side {s}")
        _require(g == n["MGPB"]["s"], f"NOR stack node of side {s}")
        _require(n["MRX"]["g"] == n["MRD"]["g"] == CLK, f"resets of side {s} are not clocked by {CLK}")
        for k in ("MBN", "MGNA", "MGNB"):
            _require(n[k]["s"] == VSS, f"{k}{s} source is not {VSS}")
        for k in ("MLP", "MRX", "MRD", "MBP", "MGPA"):
            _require(n[k]["s"] == VDD, f"{k}{s} source is not {VDD}")
        role.update({f"IN{s}": n["MI"]["g"], f"D{s}": d, f"X{s}": x, f"Y{s}": y, f"Q{s}": q, f"G{s}": g})
    for k, i in net.items():
        _require(i["b"] == (VSS if dev[k].polarity == "nfet" else VDD), f"{k} body is not the rail")
    _require(set(cell.ports) == {VDD, VSS, role["INP"], role["INN"], CLK, role["QP"], role["QN"]},
             f"ports {cell.ports} are not the routed nets")
    return dev, net, role


def _xr(lay, term: str, fx: bool) -> tuple[int, int]:
    """x range of a probed device's terminal after the mirror place() would apply (fx)."""
    t = lay.terminals[term]
    return (-t.x1, -t.x0) if fx else (t.x0, t.x1)


def _join(r: Router, net: str, a: Rect, c: Rect, layer: str = "met1") -> Rect:
    """A bar between two facing shapes side by side (a left of c) over the height they share (their
    heights differ by the contact rows of unequal fingers), or over both if they share less than the
    metal's width; check_nets guards what lies near it."""
    y0, y1 = max(a.y0, c.y0), min(a.y1, c.y1)
    if y1 - y0 < nm(R.METAL_RULES[layer][0]):
        y0, y1 = min(a.y0, c.y0), max(a.y1, c.y1)
    return r.rect(net, layer, a.x1 - 10, y0, c.x0 + 10, y1)


def draw_comparator(cell: ComparatorCell) -> CellLayout:
    """Place every instance of cell.instances() by name, route every net, add the guard rings, pins in the
    order of cell.ports and the prBoundary; return the flat cell with pins and obstructions."""
    dev, net, role = _nets(cell)
    VSS, VDD, CLK, TAIL = role["VSS"], role["VDD"], role["CLK"], role["TAIL"]
    b = Builder(cell.name)
    r = Router(b)

    def draw(name: str):
        return lambda t: draw_mosfet(t, dev[name])

    lay = {k: probe(k, draw(k))[1] for k in dev if not k.startswith("MI")}
    placed: dict[str, Placed] = {}

    def put(name: str, dx: int, dy: int, fx: bool = False, fy: bool = False) -> Placed:
        placed[name] = place(b, name, draw(name), dx, dy, fx, fy)
        placed[twin(name)] = place_mirror(b, twin(name), draw(twin(name)), placed[name], 0)
        return placed[name]

    # ============================== horizontal plan (P half, x < 0) ===============================
    # PMOS row from the axis outward: MRD (gate left), MRX (gate right, beside MRD's: both CLK), MLP (back
    # to back with MRX: drains joined), MBP, MGPB (gate right), MGPA (gate left, GP strap to MGPB's).
    xd: dict[str, tuple[int, bool]] = {}

    def at(name: str, term: str) -> tuple[int, int]:
        dx, fx = xd[name]
        lo, hi = _xr(lay[name], term, fx)
        return lo + dx, hi + dx

    def plan(name: str, fx: bool, term: str, edge: int, right: bool) -> None:
        """Put the device's terminal's right (or left) edge on x = edge."""
        lo, hi = _xr(lay[name], term, fx)
        xd[name] = (snap_down(edge - (hi if right else lo)), fx)

    plan("MRDP", False, "D", -AXIS_GAP // 2, True)
    plan("MRXP", True, "G", at("MRDP", "G")[0] - COL_GAP, True)
    plan("MLPP", False, "D", at("MRXP", "D")[0] - B2B_GAP, True)
    # Latch NMOS: gate column inward, its strap up to XN 0.14 clear of MRD's drain strap down to D, which
    # lands at the inner end of MRD's drain strap.
    mrd_drop_x0 = at("MRDP", "D")[1] - DROP_W
    plan("MLNP", True, "G", mrd_drop_x0 - nm(R.M2_S) - (DROP_W - 260) // 2, True)
    plan("MBPP", False, "D", at("MLPP", "G")[0] - ROW_GAP, True)
    # ... and the output stage outside the NMOS core: MBN/MBP's drain line 0.14 clear of the INP pad's
    # met2 patch (the pad lies 0.14 beyond the pair's drain riser, which lies 0.14 beyond the pair's met2
    # and the latch NMOS's source strap).
    pair_shapes, pair_lay = probe("MI", lambda t: draw_pair_row(t, dev["MIP"], dev["MIN"], "MI"))
    x_b = centre_on(pair_lay.diff, 0)
    mln_s = _xr(lay["MLNP"], "S", True)[0] + xd["MLNP"][0]
    riser_x1 = snap_down(min(x_b + min(s_.x0 for s_ in pair_shapes if s_.layer == "met2"), mln_s) - nm(R.M2_S))
    pad_x1 = riser_x1 - DROP_W - nm(R.M2_S)
    g0_max = pad_x1 - PAD - nm(R.M2_S) - Y_LINE - DROP_W // 2
    if at("MBPP", "G")[0] > g0_max:
        plan("MBPP", False, "G", g0_max, False)
    plan("MGPBP", True, "G", at("MBPP", "G")[0] - COL_GAP, True)
    plan("MGPAP", False, "D", at("MGPBP", "D")[0] - GP_GAP, True)
    for nm_, pm_, fx in (("MBNP", "MBPP", False), ("MGNBP", "MGPBP", True), ("MGNAP", "MGPAP", False)):
        plan(nm_, fx, "G", at(pm_, "G")[0], False)          # output NMOS under its PMOS, gates on one x

    # ============================== NMOS stack =====================================================
    # Row A: the tail MT centred, the output NMOS outward; every diffusion's lower edge on y = 0.
    mt = placed["MT"] = place(b, "MT", draw("MT"), centre_on(lay["MT"].diff, 0), 0)
    for k in ("MBNP", "MGNBP", "MGNAP"):
        put(k, xd[k][0], 0, xd[k][1])
    row_a = list(placed.values())
    keep = ("diff", "poly", "li1", "met1", "npc", "licon", "mcon")
    # Row B: the pair, centred, ROW_GAP above row A.
    a_box = bbox_of([s_ for p_ in row_a for s_ in p_.shapes if s_.layer in keep])
    y_b = snap_up(beside(a_box, footprint(pair_shapes, keep), ROW_GAP, "above"), 10)
    pair = place(b, "MI", lambda t: draw_pair_row(t, dev["MIP"], dev["MIN"], "MI"), x_b, y_b)
    prow: PairRow = pair.layout
    P = {k: v.moved(x_b, y_b) for k, v in prow.terminals.items()}
    # Row C: the latch NMOS, ROW_GAP above the pair's gate rows.
    y_c = snap_up(beside(pair.bbox(keep + ("met2",)), footprint(probe("MLNP", draw("MLNP"))[0], keep, True),
                         ROW_GAP, "above"), 10)
    put("MLNP", xd["MLNP"][0], y_c, True)
    nmos_devs = list(placed.values()) + [pair]

    # ---- TAIL: MT's drain strap straight up to the pair's source bar, centred.
    mtd = mt.terminals["D"]
    half_t = snap_down(min(200, -mtd.x0, mtd.x1) - 5)
    r.rect(TAIL, "met1", -half_t, mtd.y1 - 10, half_t, P["TAIL"].y0 + 10)
    r.label(TAIL, "met1", P["TAIL"])

    # ---- DP / DN: the pair's A bus out of the row's left end, up past the latch NMOS's source strap
    #      (extended out to it) to the channel; B's the mirror image.
    riser = {"P": (riser_x1 - DROP_W, riser_x1), "N": (-riser_x1, -riser_x1 + DROP_W)}
    src_ext = {}
    for side, bus in (("P", P["DA"]), ("N", P["DB"])):
        d, (x0, x1) = role["D" + side], riser[side]
        if side == "P":
            r.rect(d, "met2", x0, bus.y0, bus.x0 + 10, bus.y1)
        else:
            r.rect(d, "met2", bus.x1 - 10, bus.y0, x1, bus.y1)
        src = placed["MLN" + side].terminals["S"]
        src_ext[side] = (r.rect(d, "met1", x0, src.y0, src.x0 + 10, src.y1) if side == "P" else
                         r.rect(d, "met1", src.x1 - 10, src.y0, x1, src.y1))
    # ---- INP / INN: the upper gate buses out of the row's ends to met1-met3 pads beyond the risers.
    ga, gb = P["GA"], P["GB"]
    cy = snap_down((ga.y0 + ga.y1) // 2)
    pads = {"P": r.rect(role["INP"], "met1", pad_x1 - PAD, cy - PAD // 2, pad_x1, cy + PAD // 2),
            "N": r.rect(role["INN"], "met1", -pad_x1, cy - PAD // 2, -pad_x1 + PAD, cy + PAD // 2)}
    r.rect(role["INP"], "met1", pad_x1 - 10, ga.y0, ga.x0 + 10, ga.y1)
    r.rect(role["INN"], "met1", gb.x1 - 10, gb.y0, -pad_x1 + 10, gb.y1)

    # ---- CLK: a met2 track under row A; MT's gate column down to it; risers up outside the output NMOS.
    a_low = min(s_.y0 for p_ in row_a for s_ in p_.shapes if s_.layer == "met1")
    clk_y = (snap_down(a_low - 200, 10) - CLK_TRACK_H, snap_down(a_low - 200, 10))
    out_x0 = min(at("MGNAP", "G")[0], at("MGPAP", "G")[0]) - (DROP_W - 260) // 2
    clk_riser = (snap_down(out_x0 - nm(R.M2_S) - DROP_W), snap_down(out_x0 - nm(R.M2_S)))
    clk_track = r.rect(CLK, "met2", clk_riser[0], clk_y[0], -clk_riser[0], clk_y[1])
    mtg = mt.terminals["G"]
    g_ext = r.rect(CLK, "met1", mtg.x0, clk_y[0], mtg.x1, mtg.y0 + 10)
    r.cross(CLK, g_ext, clk_track)

    # ---- p+ guard ring round every NMOS (and the pads and CLK track inside it); VSS straps to it.
    group = [s_ for p_ in nmos_devs for s_ in p_.shapes] + list(pads.values()) + list(src_ext.values())
    group.append(Rect("met2", clk_riser[0], clk_y[0], -clk_riser[0], clk_y[1]))
    cover(b, "nsdm", [s_ for p_ in nmos_devs for s_ in p_.shapes if s_.layer == "nsdm"], nm(R.SDM_S), "nmos")
    cover(b, "npc", [s_ for p_ in nmos_devs for s_ in p_.shapes if s_.layer == "npc"], nm(R.NPC_S), "nmos")
    pring = ring_around(b, "p", group, CLEAR, "pring")
    r.tag(VSS, pring.met1 + [s_ for s_ in b.shapes if s_.name.startswith("pring.") and s_.layer == "met1"])
    ring_bot = pring.strips[0].met1
    for k in ("MT", "MBNP", "MGNAP", "MGNBP", "MBNN", "MGNAN", "MGNBN"):
        s_ = placed[k].terminals["S"]
        r.rect(VSS, "met1", s_.x0, ring_bot.y0 + 10, s_.x1, s_.y0 + 10)

    # ============================== channel and PMOS row ===========================================
    c_top = max(s_.y1 for p_ in nmos_devs for s_ in p_.shapes if s_.layer in ("met1", "met2"))
    t0 = snap_up(c_top + 300, 10)
    track_y = {k: (t0 + i * (TRACK_H + TRACK_S), t0 + i * (TRACK_H + TRACK_S) + TRACK_H) for i, k in enumerate(TRACKS)}
    t_top = track_y[TRACKS[-1]][1]
    # PMOS row, upside down, diffusions' lower edges on y_d: above the channel (its metal 0.3 clear of the
    # top track) and its n-well ring's bottom side TAP_NWELL above the p+ ring's top side.
    pnames = ("MRDP", "MRXP", "MLPP", "MBPP", "MGPBP", "MGPAP")
    fps = {k: probe(k, draw(k))[0] for k in pnames}
    rel = {k: footprint(fps[k], ("diff",), xd[k][1], True).y0 for k in pnames}     # diffusion bottom at dy + rel
    metal_lo = min(footprint(fps[k], ("met1",), xd[k][1], True).y0 - rel[k] for k in pnames)
    all_lo = min(footprint(fps[k], None, xd[k][1], True).y0 - rel[k] for k in pnames)
    n_tap_y0 = pring.outer.y1 + TAP_NWELL
    y_d = snap_up(max(t_top + 300 - metal_lo, n_tap_y0 + TAP_H_NM + CLEAR - all_lo), 10)
    for k in pnames:
        put(k, xd[k][0], y_d - rel[k], xd[k][1], True)
    pmos_devs = [placed[k] for k in pnames] + [placed[twin(k)] for k in pnames]
    cover(b, "psdm", [s_ for p_ in pmos_devs for s_ in p_.shapes if s_.layer == "psdm"], nm(R.SDM_S), "pmos")
    cover(b, "npc", [s_ for p_ in pmos_devs for s_ in p_.shapes if s_.layer == "npc"], nm(R.NPC_S), "pmos")
    ngroup = [s_ for p_ in pmos_devs for s_ in p_.shapes]
    nbox = bbox_of(ngroup)
    _require(nbox.y0 - CLEAR - TAP_H_NM >= n_tap_y0, "the PMOS row sits too low for its n-well ring")
    nring = ring_around(b, "n", ngroup, CLEAR, "nring")
    r.tag(VDD, [s_ for s_ in b.shapes if s_.name.startswith("nring.") and s_.layer == "met1"])
    ring_top = nring.strips[1].met1
    for k in pnames:
        for kk in (k, twin(k)):
            if net[kk]["s"] == VDD:
                s_ = placed[kk].terminals["S"]
                r.rect(VDD, "met1", s_.x0, s_.y1 - 10, s_.x1, ring_top.y1 - 10)

    # ---- local met1 joins: MLP and MRX drains (back to back), MRX and MRD gate columns (both CLK),
    #      MGPA's drain to MGPB's source (GP: a met1 column between them), MGNA and MGNB drains.
    joins = {}
    for side in ("P", "N"):
        L = (lambda k: placed[k + side])
        left = side == "P"
        a_, c_ = (L("MLP"), L("MRX")) if left else (L("MRX"), L("MLP"))
        joins["X" + side] = _join(r, role["X" + side], a_.terminals["D"], c_.terminals["D"])
        a_, c_ = (L("MRX"), L("MRD")) if left else (L("MRD"), L("MRX"))
        joins["C" + side] = _join(r, CLK, a_.terminals["G"], c_.terminals["G"])
        a_, c_ = (L("MGNA"), L("MGNB")) if left else (L("MGNB"), L("MGNA"))
        joins["Q" + side] = _join(r, role["Q" + side], a_.terminals["D"], c_.terminals["D"])
        gpa, gpb = L("MGPA").terminals["D"], L("MGPB").terminals["S"]
        g = role["G" + side]
        if left:
            col = (gpa.x1 + nm(R.M1_S), gpa.x1 + nm(R.M1_S) + 260)
            r.rect(g, "met1", gpa.x1 - 10, gpa.y0, col[1], gpa.y1)
            r.rect(g, "met1", col[0], gpb.y0, gpb.x0 + 10, gpb.y1)
        else:
            col = (gpa.x0 - nm(R.M1_S) - 260, gpa.x0 - nm(R.M1_S))
            r.rect(g, "met1", col[0], gpa.y0, gpa.x0 + 10, gpa.y1)
            r.rect(g, "met1", gpb.x1 - 10, gpb.y0, col[1], gpb.y1)
        r.rect(g, "met1", col[0], min(gpa.y0, gpb.y0), col[1], max(gpa.y1, gpb.y1))
        r.label(g, "met1", gpa)

    # ============================== straps and tracks ===============================================
    # Each strap: (net, track row, terminal, far terminal or None, centre x). With a far terminal the strap
    # is a line from an output NMOS to the PMOS above it, crossing the channel, with a via2 on its track.
    def mid(t: Rect) -> int:
        return snap_down((t.x0 + t.x1) // 2)

    def axis_end(t: Rect, side: str) -> int:
        """Centre of a DROP_W strap at the end of a terminal nearest the axis."""
        return t.x1 - DROP_W // 2 if side == "P" else t.x0 + DROP_W // 2

    def inner(t: Rect, side: str) -> int:
        """Centre of a DROP_W strap at the inner end of a strap terminal, 0.14 + 0.035 clear of the gate
        column beyond it (the gate's own strap overhangs the 0.26 column by 0.035)."""
        return t.x1 - 35 - DROP_W // 2 if side == "P" else t.x0 + 35 + DROP_W // 2

    straps: list[tuple[str, str, Rect, Rect | None, int]] = []
    for side, other in (("P", "N"), ("N", "P")):
        def g_(k: str) -> Rect:
            return placed[k + side].terminals["G"]

        def d_(k: str) -> Rect:
            return placed[k + side].terminals["D"]

        X, Y, Q, D = (role[k + side] for k in ("X", "Y", "Q", "D"))
        Xo, Qo = role["X" + other], role["Q" + other]
        mbn_g = g_("MBN")
        ydx = mbn_g.x0 + Y_LINE if side == "P" else mbn_g.x1 - Y_LINE
        straps += [
            (Y, "Y", g_("MGNA"), g_("MGPA"), mid(g_("MGNA"))),
            (Y, "Y", d_("MBN"), d_("MBP"), snap_down(ydx)),
            (Q, "Q" + side, d_("MGNB"), d_("MGPB"), inner(d_("MGPB"), side)),
            (Qo, "Q" + other, g_("MGNB"), g_("MGPB"), mid(g_("MGNB"))),
            (X, "X" + side, g_("MBN"), g_("MBP"), mid(g_("MBN"))),
            (X, "X" + side, d_("MLN"), None, inner(d_("MLN"), side)),
            (Xo, "X" + other, g_("MLN"), None, mid(g_("MLN"))),
            (X, "X" + side, d_("MLP"), None, axis_end(d_("MLP"), side)),          # by its join to MRX's
            (Xo, "X" + other, g_("MLP"), None, mid(g_("MLP"))),
            (CLK, "CLK", g_("MRD"), None, mid(g_("MRD"))),
            (D, "D", d_("MRD"), None, axis_end(d_("MRD"), side)),
        ]
    # Track extents: from the leftmost to the rightmost strap that lands on each net's track.
    span: dict[tuple[str, str], list[int]] = {}
    for net_, key, a_, c_, x in straps:
        span.setdefault((net_, key), []).extend([x - DROP_W // 2, x + DROP_W // 2])
    for side in ("P", "N"):
        x0, x1 = riser[side]
        span.setdefault((role["D" + side], "D"), []).extend([x0, x1])
        cx = clk_riser if side == "P" else (-clk_riser[1], -clk_riser[0])
        span.setdefault((CLK, "CLK"), []).extend(list(cx))
        span.setdefault((CLK, "CLKA"), []).extend(list(cx))
    tracks: dict[tuple[str, str], Rect] = {}
    for (net_, key), xs in span.items():
        y0, y1 = track_y[key]
        tracks[(net_, key)] = r.rect(net_, "met3", min(xs), y0, max(xs), y1)
    for net_, key, a_, c_, x in straps:
        t = tracks[(net_, key)]
        if c_ is None:
            r.connect(net_, a_, t, DROP_W, x, "met2")
        else:
            line = r.strap(net_, a_, c_, "met2", DROP_W, x)[0]
            r.cross(net_, line, t)
    for side in ("P", "N"):
        d = role["D" + side]
        x0, x1 = riser[side]
        t = tracks[(d, "D")]
        line = r.rect(d, "met2", x0, min(P["DA"].y0, P["DB"].y0), x1, t.y1)     # both from the lower bus: mirror images
        r.cross(d, src_ext[side], line)
        r.cross(d, line, t)
        r.label(d, "met2", line)
        cx = clk_riser if side == "P" else (-clk_riser[1], -clk_riser[0])
        t = tracks[(CLK, "CLK")]
        line = r.rect(CLK, "met2", cx[0], clk_y[0], cx[1], t.y1)
        r.cross(CLK, line, t)
        r.cross(CLK, line, tracks[(CLK, "CLKA")])
    for side in ("P", "N"):
        r.label(role["X" + side], "met1", placed["MLN" + side].terminals["D"])
        r.label(role["Y" + side], "met1", placed["MBN" + side].terminals["D"])

    # ============================== device terminals join the net check ============================
    for k, p_ in placed.items():
        r.tag_device(p_, {"D": net[k]["d"], "G": net[k]["g"], "S": net[k]["s"]})
    role_net = {"S": TAIL, "A": role["DP"], "B": role["DN"], "GA": role["INP"], "GB": role["INN"]}
    for s_ in pair.shapes:
        if s_.name in prow.roles:
            r.tag(role_net[prow.roles[s_.name]], [s_])

    # ============================== rails, pins, boundary =========================================
    half_w = snap_up(max(max(abs(s_.x0), abs(s_.x1)) for s_ in b.shapes) + MARGIN, 10)
    vss_rail = r.rect(VSS, "met1", -half_w, ring_bot.y1 - RAIL_H, half_w, ring_bot.y1)
    vdd_rail = r.rect(VDD, "met1", -half_w, ring_top.y0, half_w, ring_top.y0 + RAIL_H)
    y_bot, y_top = vss_rail.y0, vdd_rail.y1
    pin_w = 600
    ports: dict[str, Rect] = {VDD: vdd_rail, VSS: vss_rail,
                              CLK: r.rect(CLK, "met2", -150, y_bot, 150, clk_y[1])}
    for side in ("P", "N"):
        pad, inp = pads[side], role["IN" + side]
        edge = (-half_w, pad.x1) if side == "P" else (pad.x0, half_w)
        line = r.rect(inp, "met3", edge[0], pad.y0, edge[1], pad.y1)
        r.cross(inp, pad, line)
        ports[inp] = Rect("met3", -half_w, pad.y0, -half_w + pin_w, pad.y1) if side == "P" else \
            Rect("met3", half_w - pin_w, pad.y0, half_w, pad.y1)
    for side in ("P", "N"):                      # each NOR output out of its own half's edge
        q = role["Q" + side]
        t = tracks[(q, "Q" + side)]
        if side == "P":
            r.rect(q, "met3", -half_w, t.y0, t.x0 + 10, t.y1)
            ports[q] = Rect("met3", -half_w, t.y0, -half_w + pin_w, t.y1)
        else:
            r.rect(q, "met3", t.x1 - 10, t.y0, half_w, t.y1)
            ports[q] = Rect("met3", half_w - pin_w, t.y0, half_w, t.y1)
    r.check_nets()
    write_pins(b, cell.ports, ports)
    b.set_boundary(Rect("prBoundary", -half_w, y_bot, half_w, y_top, "prBoundary"))
    # Drawn about the mirror axis x = 0; delivered with the boundary's lower-left corner at (0, 0).
    shift_all(b, half_w, -y_bot)
    return from_builder(b, tuple(cell.ports))
