"""Layout of the baseband amplifier (orsum.cells.amplifier.AmplifierCell): one flat cell, every device drawn
and routed.

Floorplan (x to the right; drawn about the mirror axis x = 0, then moved so that the boundary's lower-left
corner is the origin; the P half on the left, the N half on the right):

    VDD rail (met1, top edge)                   OUTN pin | OUTP pin (met2, top, either side of the axis)
    RLP (VDD head outside, OUTN head inside) | RLN = RLP mirrored        one implant cover over both rows
    RB1 (VDD head outside, VCAS head inside) | RB2 (VCAS head inside, BIAS head outside: RB1's shape mirrored)
    p+ guard ring, top side (also the resistors' body tap)
    cascodes: MCP | MCN = MCP mirrored, gate columns facing the axis and joined there (VCAS)
    INP (left edge) -> input pair MIP/MIN: one common-centroid row, A B B A ... <- INN (right edge)
                       gate rows above it, drain buses (met2) over it, TAIL bar below it
    tail: MTa | MB | MTb, MT's two halves mirrored about the bias diode MB
    BIAS track (met2); BIAS comes down the right margin on met3 from RB2's far head
    p+ guard ring, bottom side, under the VSS rail (met1, bottom edge)

Routes, each net on its own run:
- XP / XN: short met3 straps from the pair's drain bus straight up to the cascode's source strap above it
  (mirror-image x positions), so the pair drain / cascode source node stays a few micrometres long;
- OUTN / OUTP: a met2 riser from the cascode's drain strap past RB's inner head and the load's inner head
  (via) through the VDD rail to the top edge; the two risers mirror each other about the axis;
- VCAS: RB1's and RB2's inner heads meet on the axis; one met2 line down the axis to the met1 bar that
  joins the cascodes' gate columns, between the two output risers;
- INP / INN: met2 from the side edges across the guard ring to the outer ends of the two devices' upper
  gate buses (the pair row's gate rows swap owners at its centre, so both inputs enter the upper row),
  far from the outputs at the top;
- TAIL: the tail halves' drain straps straight up to the pair's TAIL bar; VSS: tail sources down to the
  rail; VDD: the loads' and RB1's outer heads straight up to the rail.

Layout practice:
- common centroid: the input pair is the spine's pair row (orsum.cells.spine_layout.draw_pair_row; its
  drain buses cut below wide-metal size here, see _pair_row);
- mirror symmetry: MCN, RLN and MTb are drawn as the mirror images of MCP, RLP and MTa
  (placement.place_mirror refuses a twin that is not), RB2's shape is RB1's mirrored, and the routes of
  the N half are the P half's mirrored, except BIAS (one run, right margin), VCAS (on the axis) and where
  the pair row is common-centroid rather than mirror-symmetric: A's drain bus lies above B's (so XN's
  straps start lower and cross XP's bus) and A's gate pads are the row's outermost (so INP's wire ends
  one pad pitch further out than INN's);
- the loads lie between the VDD rail and the bias row, whose two resistors mirror each other, so both
  loads have the same surroundings (no dummies: a dummy res_high_po would be extracted as a device);
- a p+ guard ring (VSS) round every MOSFET.

Measured (C extraction, Magic, cthresh 0): P/N counterparts of every coupling agree within 0.26 fF
(TAIL-XP 75.72 / TAIL-XN 75.47 fF, INP-VSS 5.24 / INN-VSS 5.15 fF, OUTN and OUTP equal to 1 aF). Most of
the inputs' wiring capacitance is the pair row's own (INP-TAIL 6.4, INP-XP 6.3, INP-INN 5.5 fF), from
gate poly beside the source and drain strips and the two gate rows side by side.

Routing is one statement per net segment (placement.Router); Router.check_nets then checks that shapes of
different nets (routes and device terminals) keep each metal's spacing, so a size change that would make
the floorplan short two nets raises LayoutRuleError instead of drawing the short.
"""
from __future__ import annotations

from dataclasses import replace

from orsum.cells.amplifier import AmplifierCell
from orsum.cells.layout_result import CellLayout, from_builder
from orsum.cells.spine_layout import PairRow, draw_pair_row
from orsum.devices.mosfet import Mosfet
from orsum.devices.mosfet_layout import draw_mosfet
from orsum.devices.resistor_layout import draw_res_high_po, implant_rects, res_length_nm
from orsum.layout.builder import Builder
from orsum.layout.geometry import LayoutRuleError, Rect, bbox_of, nm
from orsum.layout.placement import (Placed, Router, beside, centre_on, cover, footprint, place, place_mirror, probe,
                                    shift_all, snap_down, snap_up, write_pins)
from orsum.layout.taps import TAP_H_NM, guard_ring
from orsum.layout.vias import via_stack
from orsum.pdk import layers as R

EXPECTED_INSTANCES = ("MIP", "MCP", "RLP", "MIN", "MCN", "RLN", "MT", "MB", "RB1", "RB2")

# --- fixed floorplan dimensions (nm) -----------------------------------------------------------------
RAIL_H = 900                 # VSS and VDD rails (met1): wide supply pins
BIAS_TRACK_H = 350           # BIAS track (met2): holds a met2-met3 stack of met3.6 area
CLEAR = 300                  # device bbox (implants, NPC) to guard-ring tap
ROW_GAP = 300                # pair's gate rows to the cascodes' source straps (met1, poly, NPC)
RES_TAP_GAP = 650            # ring tap to resistor poly: poly.9 (0.48) and psdm.1 between the implants
MARGIN = 300                 # boundary beyond the outermost shape
CASCODE_STRAP = 400          # cascode S/D straps: a met1-met3 stack (via2 0.2 + 2 * 0.085) lands on them
GATE_COL_GAP = 260           # cascodes' gate columns apart on the axis: their li1 gate bars 0.35 apart (li.3)
RB_GAP = 400                 # RB1 to RB2 (poly.2): room for the VCAS via on the axis between their heads
RL_GAP = 600                 # RLP to RLN: the VCAS line passes between the inner heads
VCAS_W = 300                 # VCAS met2 down the axis (a via lands on it)
RISER_W = 500                # OUTN / OUTP risers (met2)
RISER_IN = 70                # risers start this far out from the cascode's drain strap's inner end
XSTRAP_W = 600               # XP / XN met3 straps
BIAS_PAD = 700               # BIAS met1-met3 stack on RB2's 0.35 head: met3.6 area
PIN_L = 600                  # length of the side and top pins along their wire
IN_H = 600                   # INP / INN wires (met2) from the side edges: up from the gate bus's lower edge
IN_VIA_L = 1000              # INP / INN vias onto the gate buses: three cuts along the 0.26 um bus
# met2.3b (Magic: wider than 3.005 um) asks 0.28 um round wide met2; the pair row's drain buses stay
# narrower than that, so the row keeps its 0.14 um met2 spaces.
WIDE_M2_NM = 3000


def _require(cond: bool, what: str) -> None:
    if not cond:
        raise LayoutRuleError(f"amplifier layout: {what}")


def _half(dev: Mosfet, suffix: str) -> Mosfet:
    """Half "a" or "b" of a device drawn as two halves: nf/2 fingers each, mirror images of each other.
    An odd finger count (e.g. fault F1's quarter tail) gives half a the extra finger; the halves are then
    no mirror images, so such a size is drawable but not matched."""
    nf = (dev.nf + 1) // 2 if suffix == "a" else dev.nf // 2
    return Mosfet(dev.name + suffix, dev.polarity, round(dev.finger_w_um * nf, 6), dev.l_um, nf)


def _pair_row(b: Builder, a: Mosfet, c: Mosfet, name: str) -> PairRow:
    """The spine's common-centroid pair row (draw_pair_row) with its two drain buses and their vias cut
    to WIDE_M2_NM high, each centred on its own slot. draw_pair_row gives each bus half of what the
    finger width leaves between the two TAIL shields, so 8 um fingers make 3.23 um buses, wide metal
    (met2.3b) at 0.14 um from their neighbours; drawn into the scratch builder of placement.probe."""
    row = draw_pair_row(b, a, c, name)
    buses = {o: row.drain_bus[o] for o in ("A", "B")}
    if all(bus.h <= WIDE_M2_NM for bus in buses.values()):
        return row
    prefix = {o: f"{name}.D{o}" for o in buses}
    old = [s for s in b.shapes if s.name.startswith(tuple(prefix.values()))]
    gone = set(old)
    b.shapes = [s for s in b.shapes if s not in gone]
    roles = {k: v for k, v in row.roles.items() if not k.startswith(tuple(prefix.values()))}
    new_bus: dict[str, Rect] = {}
    for o, bus in buses.items():
        cut = snap_up((bus.h - WIDE_M2_NM + 1) // 2)
        y0, y1 = bus.y0 + cut, bus.y1 - cut
        new_bus[o] = b.box("met2", bus.x0, y0, bus.x1, y1, bus.name)
        roles[bus.name] = o
        vias = [s for s in old if s.layer == "met1" and s.name.startswith(prefix[o] + ".via")]
        _require(bool(vias), f"{name}: no vias found on drain bus {o}")
        for k, v in enumerate(sorted(vias, key=lambda s: s.x0)):
            for layer, rects in via_stack(b, Rect("met1", v.x0, y0, v.x1, y1, ""), "met1", "met2",
                                          f"{prefix[o]}.via{k}").items():
                for rect in rects:
                    if layer in R.METAL_RULES:
                        roles[rect.name] = o
    drain_bus = {**row.drain_bus, **new_bus}
    terms = {**row.terminals, "DA": new_bus["A"], "DB": new_bus["B"]}
    return replace(row, drain_bus=drain_bus, terminals=terms, roles=roles)


def _nets(cell: AmplifierCell) -> tuple[dict, dict[str, dict[str, str]], dict[str, str]]:
    """Devices and terminal nets by instance name, and the floorplan's net roles, checked against the
    topology the floorplan draws (a changed netlist must fail here, not mis-wire silently)."""
    insts = {i.name: i for i in cell.instances()}
    _require(sorted(insts) == sorted(EXPECTED_INSTANCES),
             f"instances {sorted(insts)} differ from the floorplan's {sorted(EXPECTED_INSTANCES)}")
    dev = {k: i.device for k, i in insts.items()}
    net = {k: dict(zip(("d", "g", "s", "b") if isinstance(i.device, Mosfet) else ("a", "b", "body"), i.nets))
           for k, i in insts.items()}
    VDD, VSS, TAIL, BIAS = net["RB1"]["a"], net["MT"]["s"], net["MT"]["d"], net["MB"]["d"]
    VCAS = net["RB1"]["b"]
    role = {"VDD": VDD, "VSS": VSS, "TAIL": TAIL, "BIAS": BIAS, "VCAS": VCAS}
    for s in ("P", "N"):
        mi, mc, rl = net[f"MI{s}"], net[f"MC{s}"], net[f"RL{s}"]
        _require(mi["s"] == TAIL, f"MI{s} source is not the tail's drain")
        _require(mi["d"] == mc["s"], f"MI{s}.d and MC{s}.s must be one net")
        _require(mc["g"] == VCAS, f"MC{s} gate is not the bias string's tap {VCAS}")
        _require(mc["d"] == rl["b"], f"MC{s}.d must be RL{s}.b")
        _require(rl["a"] == VDD, f"RL{s} is not fed from {VDD}")
        _require(mi["b"] == mc["b"] == rl["body"] == VSS, f"bodies of side {s} are not {VSS}")
        role.update({f"IN{s}": mi["g"], f"X{s}": mi["d"], f"CD{s}": mc["d"]})
    _require(net["MB"]["g"] == BIAS == net["MT"]["g"] == net["RB2"]["b"], "MB diode feeds MT's gate and RB2")
    _require(net["RB2"]["a"] == VCAS, "RB1 and RB2 meet at the cascode bias")
    _require(net["MB"]["s"] == net["MB"]["b"] == net["MT"]["b"] == net["RB1"]["body"] == net["RB2"]["body"] == VSS,
             "the tail, bias diode and bias resistors sit on the ground net")
    for p_, n_ in (("MIP", "MIN"), ("MCP", "MCN"), ("RLP", "RLN")):
        _require({**dev[p_].__dict__, "name": ""} == {**dev[n_].__dict__, "name": ""}, f"{p_} and {n_} differ in size")
    _require({**dev["RB1"].__dict__, "name": ""} == {**dev["RB2"].__dict__, "name": ""},
             "RB1 and RB2 differ in size: the bias row would not be mirror-symmetric")
    sides = [role[k] for k in ("INP", "INN", "XP", "XN", "CDP", "CDN")]
    _require(len(set(sides) | {VDD, VSS, TAIL, BIAS, VCAS}) == len(sides) + 5,
             "the nets of the two halves are not distinct")
    _require(set(cell.ports) == {VDD, VSS, role["INP"], role["INN"], role["CDP"], role["CDN"]},
             f"ports {cell.ports} are not the routed nets")
    return dev, net, role


def draw_amplifier(cell: AmplifierCell) -> CellLayout:
    """Place every instance of cell.instances() by name, route every net, add the guard ring, pins in the
    order of cell.ports and the prBoundary; return the flat cell with pins and obstructions."""
    dev, net, role = _nets(cell)
    VDD, VSS, TAIL, BIAS, VCAS = (role[k] for k in ("VDD", "VSS", "TAIL", "BIAS", "VCAS"))
    INP, INN, XP, XN = role["INP"], role["INN"], role["XP"], role["XN"]
    OUTN, OUTP = role["CDP"], role["CDN"]        # the P half's cascode drains OUTN, the N half's OUTP
    b = Builder(cell.name)
    r = Router(b)
    keep = ("diff", "poly", "li1", "met1", "npc", "licon", "mcon")

    # ============================== probes ======================================================
    mt_half = _half(dev["MT"], "a")
    mt_shapes, mt_lay = probe("MTa", lambda t: draw_mosfet(t, mt_half))
    mb_shapes, mb_lay = probe("MB", lambda t: draw_mosfet(t, dev["MB"]))
    pair_draw = lambda t: _pair_row(t, dev["MIP"], dev["MIN"], "MI")          # noqa: E731
    pair_shapes, pair_lay = probe("MI", pair_draw)
    mc_draw = {k: (lambda t, k=k: draw_mosfet(t, dev[k], strap_w=CASCODE_STRAP)) for k in ("MCP", "MCN")}
    mc_shapes, mc_lay = probe("MCP", mc_draw["MCP"])

    # ============================== vertical plan ===============================================
    y_vss = (0, RAIL_H)
    y_ring_bot = (RAIL_H - TAP_H_NM - 310, RAIL_H - 310)                   # ring tap under the VSS rail
    y_bias = (RAIL_H + 200, RAIL_H + 200 + BIAS_TRACK_H)
    mt_box = bbox_of(mt_shapes + mb_shapes)
    g_lo = min(mt_lay.terminals["G"].y0, mb_lay.terminals["G"].y0)
    # tail row: its gate columns reach down across the BIAS track, its NPC CLEAR above the ring
    y_t = snap_up(max(y_bias[0] - g_lo, y_ring_bot[1] + CLEAR - mt_box.y0), 10)
    # pair row: its TAIL bar 0.17 above the tail row's drain straps (MT's or MB's, whichever is taller)
    tail_row_top = max(mt_lay.terminals["D"].y1, mb_lay.terminals["D"].y1)
    y_p = snap_up(y_t + tail_row_top + 170 - pair_lay.tail_bar.y0, 10)
    # cascode row: ROW_GAP above the pair's gate rows (and its met2)
    pair_top = footprint(pair_shapes, keep + ("met2",)).moved(0, y_p)
    y_c = snap_up(beside(pair_top, footprint(mc_shapes, keep, fx=True), ROW_GAP, "above"), 10)
    mc_top = y_c + footprint(mc_shapes).y1
    y_ring_top = snap_up(mc_top + CLEAR, 10)                               # ring top strip (tap) bottom
    rb_w, rl_w = nm(dev["RB1"].w_um), nm(dev["RLP"].w_um)
    y_rb = y_ring_top + TAP_H_NM + RES_TAP_GAP
    y_rl = y_rb + rb_w + nm(R.RES_RES_S)

    # ============================== horizontal plan =============================================
    x_pair = centre_on(pair_lay.diff, 0)
    # Cascodes: MCP mirrored (gate column on its right), its gate column's inner edge GATE_COL_GAP / 2
    # left of the axis; MCN its mirror image.
    g_c = mc_lay.terminals["G"]
    x_mcp = snap_down(-GATE_COL_GAP // 2 + g_c.x0)           # fx: x -> -x + dx, so G's x0 lands on -gap/2
    rb_len, rl_len = res_length_nm(dev["RB1"]), res_length_nm(dev["RLP"])

    # ============================== devices =====================================================
    # Tail: MT as two halves mirrored about MB (centred on x = 0).
    x_mb = snap_down(-mb_lay.diff.w // 2)
    mb_g0 = x_mb + mb_lay.terminals["G"].x0
    mt_m1_x1 = max(s.x1 for s in mt_shapes if s.layer == "met1")
    x_mta = snap_down(mb_g0 - 200 - mt_m1_x1)
    mta = place(b, "MTa", lambda t: draw_mosfet(t, mt_half), x_mta, y_t)
    if dev["MT"].nf % 2 == 0:
        mtb = place_mirror(b, "MTb", lambda t: draw_mosfet(t, _half(dev["MT"], "b")), mta, 0)
    else:       # the smaller half b mirrored, its inner edge as far right of the axis as a's is left of it
        mtb_shapes, _ = probe("MTb", lambda t: draw_mosfet(t, _half(dev["MT"], "b")))
        mtb_m1_x1 = max(s_.x1 for s_ in mtb_shapes if s_.layer == "met1")
        mtb = place(b, "MTb", lambda t: draw_mosfet(t, _half(dev["MT"], "b")), mtb_m1_x1 - x_mta - mt_m1_x1, y_t,
                    fx=True)
    mb = place(b, "MB", lambda t: draw_mosfet(t, dev["MB"]), x_mb, y_t)
    # Input pair row, centred; cascodes above it.
    pair = place(b, "MI", pair_draw, x_pair, y_p)
    prow: PairRow = pair.layout
    P = {k: v.moved(x_pair, y_p) for k, v in prow.terminals.items()}
    mcp = place(b, "MCP", mc_draw["MCP"], x_mcp, y_c, fx=True)
    mcn = place_mirror(b, "MCN", mc_draw["MCN"], mcp, 0)
    nmos: list[Placed] = [mta, mtb, mb, pair, mcp, mcn]
    # One nsdm / NPC shape over neighbours closer than nsdm.1 / npc.2 allow apart.
    cover(b, "nsdm", [s for p in nmos for s in p.shapes if s.layer == "nsdm"], nm(R.SDM_S), "nmos")
    cover(b, "npc", [s for p in nmos for s in p.shapes if s.layer == "npc"], nm(R.NPC_S), "nmos")

    # Guard ring (p+, VSS) round every MOSFET, symmetric about the axis.
    nbox = bbox_of([s for p in nmos for s in p.shapes])
    ring_x = snap_up(max(-nbox.x0, nbox.x1) + CLEAR, 10)
    inner = Rect("bbox", -ring_x, y_ring_bot[1], ring_x, y_ring_top, "ring")
    guard_ring(b, "p", inner, "ring")
    for p in nmos:
        _require(inner.grown(-CLEAR).contains(p.bbox().on("bbox")), f"{p.name} is not {CLEAR} nm inside the guard ring")

    # Resistor rows above the ring under one implant cover: RB1 | RB2 (inner heads on the axis), then
    # RLP | RLN (RLN drawn flipped so that its supply head is outside; RLP its mirror image).
    def res(k: str):
        return lambda t: draw_res_high_po(t, dev[k], vertical=False, implants=False)

    rb1 = place(b, "RB1", res("RB1"), -RB_GAP // 2 - rb_len, y_rb)
    rb2 = place(b, "RB2", res("RB2"), RB_GAP // 2, y_rb)
    rln = place(b, "RLN", res("RLN"), RL_GAP // 2 + rl_len, y_rl, fx=True)
    rlp = place_mirror(b, "RLP", res("RLP"), rln, 0)
    polys = [s for p in (rb1, rb2, rlp, rln) for s in p.shapes if s.layer == "poly"]
    implants = implant_rects(bbox_of(polys, "poly", "res"), vertical=False, name="res")
    for layer in ("npc", "psdm", "rpm"):
        b.add(implants[layer])
    y_vdd = (implants["rpm"].y1, implants["rpm"].y1 + RAIL_H)
    top = y_vdd[1]

    # ============================== routes ======================================================
    # ---- VSS: rail over the ring's bottom side; every tail source strap down to it.
    for p in (mta, mtb, mb):
        s = p.terminals["S"]
        cx = snap_down((s.x0 + s.x1) // 2)
        r.rect(VSS, "met1", cx - 300, y_vss[1] - 100, cx + 300, s.y1)
    r.tag(VSS, [s for s in b.shapes if s.name.startswith("ring.") and s.layer == "met1"])

    # ---- TAIL: the tail halves' drain straps up to the pair's source bar.
    for p in (mta, mtb):
        d = p.terminals["D"]
        r.rect(TAIL, "met1", d.x0, d.y1 - 10, d.x1, P["TAIL"].y0 + 10)
    r.label(TAIL, "met1", P["TAIL"])

    # ---- BIAS: MB's diode, the gates of MB and both MT halves on the BIAS track, up the right margin on
    #      met3 to RB2's far head.
    mbg, mbd = mb.terminals["G"], mb.terminals["D"]
    r.rect(BIAS, "met1", mbg.x0, mbd.y0, mbd.x0 + 10, mbd.y1)
    for p in (mta, mb, mtb):
        g_ = p.terminals["G"]
        r.via(BIAS, "met1", "met2", g_.x0, y_bias[0], g_.x1, y_bias[1])
    rb2_b = rb2.terminals["B"]
    head_x0 = snap_down((rb2_b.x0 + rb2_b.x1) // 2 - BIAS_PAD // 2)
    # The run climbs outside the guard ring: under RB2's far head when that lies beyond the ring, else
    # just outside the ring with a met3 jog over to the head (a wide tail row, e.g. fault F1's x4 tail).
    bias_x0 = max(head_x0, snap_up(ring_x + TAP_H_NM, 10))
    bias_x = (bias_x0, bias_x0 + BIAS_PAD)
    r.rect(BIAS, "met2", mta.terminals["G"].x0, y_bias[0], bias_x[1], y_bias[1])
    r.via(BIAS, "met2", "met3", bias_x[0], y_bias[0], bias_x[1], y_bias[1])
    r.via(BIAS, "met1", "met3", head_x0, rb2_b.y0, head_x0 + BIAS_PAD, rb2_b.y1)
    if bias_x0 != head_x0:
        r.rect(BIAS, "met3", head_x0, rb2_b.y0, bias_x[1], rb2_b.y1)
    r.rect(BIAS, "met3", bias_x[0] + 200, y_bias[0], bias_x[1] - 200, rb2_b.y1)
    r.label(BIAS, "met1", mbd)

    # ---- XP / XN: met3 straps from the pair's drain buses up to the cascodes' source straps.
    sp_ = mcp.terminals["S"]
    x_straps = [snap_down(sp_.x0 + (sp_.x1 - sp_.x0) * frac // 4) for frac in (1, 3)]   # P half; N mirrored
    for x_net, bus, mc, sign in ((XP, P["DA"], mcp, 1), (XN, P["DB"], mcn, -1)):
        for cx in x_straps:
            strap = r.strap(x_net, bus, mc.terminals["S"], "met3", XSTRAP_W, sign * cx)[0]
        r.label(x_net, "met3", strap)

    # ---- VCAS: the cascodes' gate columns joined across the axis; RB1's and RB2's inner heads joined on
    #      the axis; one met2 line down the axis between them.
    gp, gn = mcp.terminals["G"], mcn.terminals["G"]
    dp_ = mcp.terminals["D"]
    join_c = r.rect(VCAS, "met1", gp.x0, dp_.y0, gn.x1, dp_.y1)
    rb1_b, rb2_a = rb1.terminals["B"], rb2.terminals["A"]
    join_r = r.rect(VCAS, "met1", rb1_b.x1 - 10, rb1_b.y0, rb2_a.x0 + 10, rb1_b.y1)
    vcas = r.rect(VCAS, "met2", -VCAS_W // 2, join_c.y0, VCAS_W // 2, join_r.y1)
    r.cross(VCAS, join_c, vcas)
    r.cross(VCAS, join_r, vcas)
    r.label(VCAS, "met2", vcas)

    # ---- OUTN / OUTP: risers from the cascodes' drain straps past the loads' inner heads to the top edge.
    risers = {}
    for o_net, mc, rl in ((OUTN, mcp, rlp), (OUTP, mcn, rln)):
        d, head = mc.terminals["D"], rl.terminals["B"]
        if mc is mcp:
            x1 = d.x1 - RISER_IN
            xs = (x1 - RISER_W, x1)
        else:
            x0 = d.x0 + RISER_IN
            xs = (x0, x0 + RISER_W)
        _require(head.x0 <= xs[0] and xs[1] <= head.x1, f"the {o_net} riser misses its load's inner head")
        riser = r.rect(o_net, "met2", xs[0], d.y0, xs[1], top)
        r.cross(o_net, d, riser)
        r.cross(o_net, head, riser)
        risers[o_net] = riser

    # ---- VDD: the loads' and RB1's outer heads straight up to the rail.
    for head in (rlp.terminals["A"], rln.terminals["A"], rb1.terminals["A"]):
        r.rect(VDD, "met1", head.x0, head.y1 - 10, head.x1, y_vdd[0] + 10)

    # ============================== extent, rails, inputs =======================================
    ext = max(max(-s.x0, s.x1) for s in b.shapes)
    half_w = snap_up(ext + MARGIN, 10)
    vss_rail = r.rect(VSS, "met1", -half_w, y_vss[0], half_w, y_vss[1])
    vdd_rail = r.rect(VDD, "met1", -half_w, y_vdd[0], half_w, y_vdd[1])
    # ---- INP / INN: met2 from the side edges across the ring to the upper gate row's outer ends, a row of
    #      vias there. (A met2 strap over every gate bus halved the buses' resistance but added 18 fF to
    #      each input at ff for 0.02 nV/rtHz less noise at ss: left out.)
    ga, gb = P["GA"], P["GB"]
    inp = r.rect(INP, "met2", -half_w, ga.y0, ga.x0 + 10, ga.y0 + IN_H)
    inn = r.rect(INN, "met2", gb.x1 - 10, gb.y0, half_w, gb.y0 + IN_H)
    r.via(INP, "met1", "met2", ga.x0, ga.y0, ga.x0 + IN_VIA_L, ga.y1)
    r.via(INN, "met1", "met2", gb.x1 - IN_VIA_L, gb.y0, gb.x1, gb.y1)

    # ============================== device terminals join the net check =========================
    for p, k in ((mta, "MT"), (mtb, "MT"), (mb, "MB"), (mcp, "MCP"), (mcn, "MCN")):
        r.tag_device(p, {"D": net[k]["d"], "G": net[k]["g"], "S": net[k]["s"]})
    role_net = {"S": TAIL, "A": XP, "B": XN, "GA": INP, "GB": INN}
    for s in pair.shapes:
        if s.name in prow.roles:
            r.tag(role_net[prow.roles[s.name]], [s])
    for p, k in ((rb1, "RB1"), (rb2, "RB2"), (rlp, "RLP"), (rln, "RLN")):
        r.tag(net[k]["a"], [p.terminals["A"]])
        r.tag(net[k]["b"], [p.terminals["B"]])
    r.check_nets()

    # ============================== pins and boundary ============================================
    pins = {
        VDD: vdd_rail,
        VSS: vss_rail,
        INP: Rect("met2", -half_w, inp.y0, -half_w + PIN_L, inp.y1),
        INN: Rect("met2", half_w - PIN_L, inn.y0, half_w, inn.y1),
        OUTN: Rect("met2", risers[OUTN].x0, top - PIN_L, risers[OUTN].x1, top),
        OUTP: Rect("met2", risers[OUTP].x0, top - PIN_L, risers[OUTP].x1, top),
    }
    write_pins(b, cell.ports, pins)                  # the order pins are written is the extracted port order
    b.set_boundary(Rect("prBoundary", -half_w, 0, half_w, top, "prBoundary"))
    # Drawn about the mirror axis x = 0; delivered with the boundary's lower-left corner at (0, 0).
    shift_all(b, half_w, 0)
    return from_builder(b, tuple(cell.ports))
