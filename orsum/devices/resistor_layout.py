"""Drawing of the p+ poly resistor sky130_fd_pr__res_high_po: a straight body between two contact heads,
terminals on met1.

What the kit's Magic technology file makes of the GDS layers (cifinput): the resistor body (Magic type
xhrpoly) is poly under RPM 86/20, POLYRES 66/13, PSDM and NPC; a head (xpc, the resistor contact) is poly
under RPM outside POLYRES, grown back 0.08 under POLYRES. So the drawing is, along the resistor (u) and
across it (v), with W the width and L the dataclass length:
- poly, W wide, L + 2 * (2.16 - 0.08) long: the body and a 2.16 head at each end (Magic: xpc must extend
  the resistor by 2.16, licon.1c + li.5);
- POLYRES over the body and 0.08 into each head (to the contact's inner edge), L long: Magic extracts
  l = xhrpoly length + 0.16, which is the POLYRES length, so the extracted l equals the dataclass L;
- in each head a licon slot 0.19 x 2.0 (licon.1b, licon.1c) 0.08 inside the head on every side, one slot
  per 0.71 of width (what Magic's own GDS output puts there: slots 80 190 520);
- li1 over each head (li.5: 0.08 round the slot), an mcon array and met1 over the head: the terminal;
- NPC 0.095 and PSDM 0.11 round the poly, RPM 0.20 round it and at least 1.27 wide (rpm.1a), as the kit's
  Magic output draws them.
Keep-outs (returned, for a placer): unrelated poly 0.48 from the resistor's poly (poly.9) and 0.20 from
RPM (rpm.7); diffusion and taps 0.48 from its poly (poly.9), N+ 0.325 from RPM (rpm.6). The keep-out
rectangle covers all of them. Another res_high_po may stand 0.21 away (poly.2) if the implants of the two
are drawn as one shape (implant_cover): separate NPC, PSDM and RPM would then be closer than npc.2,
psdm.1 and rpm.2 allow.

The body terminal: Magic extracts the resistor's third terminal from the layer under it (nwell, pwell
or plain substrate, "nwell,pwell,space/w"); on p-substrate that is the substrate net, which is the net
of the p+ taps round it. The drawing therefore sits on p-substrate and the cell's p+ taps set its body.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

import gdstk

from orsum.devices.resistor import PolyResistor
from orsum.layout.builder import Builder
from orsum.layout.geometry import LayoutRuleError, Rect, bbox_of, cut_positions, floor_grid, nm
from orsum.layout.taps import TAP_H_NM, tap_strip
from orsum.pdk import layers as R
from orsum.pdk.sky130 import KitError, kit_file

HEAD_NM = nm(R.RES_HEAD_L)                                  # 2160
INTO_HEAD_NM = nm(R.RES_POLYRES_INTO_HEAD)                  # 80
L_EXTRACT_ADD_NM = nm(R.RES_L_EXTRACT_ADD)                  # 160 = 2 * 80


@dataclass(frozen=True)
class ResistorLayout:
    """Where a drawn res_high_po's parts are (absolute nm in the builder's cell).

    terminals: "A" (the head at the start: lower y if vertical, lower x if horizontal) and "B" (the far
    head), each the met1 rectangle over the head; the order of PolyResistor.spice(a, b, body).
    """

    device: PolyResistor
    vertical: bool
    terminals: dict[str, Rect]
    poly: Rect
    polyres: Rect
    body: Rect                   # xhrpoly as Magic reads it: POLYRES less 0.08 at each end
    heads: tuple[Rect, Rect]     # the xpc heads (poly outside the body)
    implants: dict[str, Rect]    # "npc", "psdm", "rpm" (empty when drawn by implant_cover)
    keepout: Rect                # no unrelated poly, diffusion or tap inside

    @property
    def bbox(self) -> Rect:
        shapes = [self.poly] + list(self.implants.values())
        return bbox_of(shapes, name=f"{self.device.name} bbox")


def res_length_nm(res: PolyResistor) -> int:
    """Length of the whole poly (body + two heads) along the resistor."""
    return nm(res.l_um) - L_EXTRACT_ADD_NM + 2 * HEAD_NM


def implant_rects(poly: Rect, vertical: bool, name: str) -> dict[str, Rect]:
    """NPC, PSDM and RPM round a poly rectangle (one resistor, or the bounding box of a row of them)."""
    out = {
        "npc": poly.grown(nm(R.RES_NPC_ENC), "npc", f"{name}.npc"),
        "psdm": poly.grown(nm(R.RES_PSDM_ENC), "psdm", f"{name}.psdm"),
    }
    rpm = poly.grown(nm(R.RES_RPM_ENC), "rpm", f"{name}.rpm")
    short = nm(R.RPM_W) - (rpm.w if vertical else rpm.h)
    if short > 0:   # rpm.1a: widen across the resistor, centred (Magic's grow-min does the same)
        lo = floor_grid(short / 2)
        hi = short - lo
        if vertical:
            rpm = Rect("rpm", rpm.x0 - lo, rpm.y0, rpm.x1 + hi, rpm.y1, rpm.name)
        else:
            rpm = Rect("rpm", rpm.x0, rpm.y0 - lo, rpm.x1, rpm.y1 + hi, rpm.name)
    out["rpm"] = rpm
    return out


def keepout_rect(poly: Rect, rpm: Rect, name: str) -> Rect:
    """The rectangle no unrelated poly, diffusion or tap may enter (poly.9, rpm.6, rpm.7)."""
    a = poly.grown(max(nm(R.RES_POLY_S), nm(R.RES_DIFF_S)))
    c = rpm.grown(max(nm(R.RPM_NDIFF_S), nm(R.RPM_POLY_S)))
    return bbox_of([a, c], "keepout", f"{name}.keepout")


def draw_res_high_po(b: Builder, res: PolyResistor, x: int = 0, y: int = 0, vertical: bool = True,
                     implants: bool = True) -> ResistorLayout:
    """Draw `res` into `b` with the lower-left corner of its poly at (x, y) nm, along y if vertical.

    With implants=False the NPC, PSDM and RPM are left to implant_cover (resistors in a row)."""
    with b.at(x, y):
        return _draw(b, res, vertical, implants)


def _draw(b: Builder, res: PolyResistor, vertical: bool, implants: bool) -> ResistorLayout:
    name = res.name
    w = nm(res.w_um)
    length = res_length_nm(res)
    body_len = length - 2 * HEAD_NM
    if body_len < nm(R.RES_BODY_MIN):
        # Magic measures the body (xhrpoly) between the heads: L - 0.16 must be at least 0.35, so the
        # shortest drawable res_high_po is L = 0.51 (the dataclass allows 0.50).
        raise LayoutRuleError(f"{name}: L {res.l_um} um leaves a body of {body_len} nm between the heads, "
                              f"below {R.RES_BODY_MIN.name} {R.RES_BODY_MIN} um")

    def box(layer: str, u0: int, v0: int, u1: int, v1: int, what: str) -> Rect:
        if vertical:
            return b.box(layer, v0, u0, v1, u1, f"{name}.{what}")
        return b.box(layer, u0, v0, u1, v1, f"{name}.{what}")

    def rect(layer: str, u0: int, v0: int, u1: int, v1: int, what: str) -> Rect:
        ox, oy = b.offset
        r = Rect(layer, v0, u0, v1, u1, f"{name}.{what}") if vertical else Rect(layer, u0, v0, u1, v1, f"{name}.{what}")
        return r.moved(ox, oy)

    poly = box("poly", 0, 0, length, w, "poly")
    into = INTO_HEAD_NM
    polyres = box("polyres", HEAD_NM - into, 0, length - HEAD_NM + into, w, "polyres")
    body = rect("bbox", HEAD_NM, 0, length - HEAD_NM, w, "body")
    heads = (rect("bbox", 0, 0, HEAD_NM, w, "headA"), rect("bbox", length - HEAD_NM, 0, length, w, "headB"))

    # licon slots: 0.19 across, 2.0 along, 0.08 inside the head on every side, at 0.52 separation.
    enc, cw, cl = nm(R.RES_CONT_ENC), nm(R.RES_CONT_W), nm(R.RES_CONT_L)
    if HEAD_NM - 2 * enc != cl:
        raise LayoutRuleError(f"{name}: head {HEAD_NM} nm does not hold a {cl} nm slot with {enc} nm border")
    vs = cut_positions(enc, w - enc, cw, nm(R.RES_CONT_S))
    if not vs:
        raise LayoutRuleError(f"{name}: width {w} nm holds no {cw} nm resistor contact (licon.1b)")
    mc, mc_s = nm(R.MCON_W), nm(R.MCON_S)
    m_enc, m_dir = nm(R.M1_ENC_MCON), nm(R.M1_ENC_MCON_DIR)
    terminals: dict[str, Rect] = {}
    for key, u0 in (("A", 0), ("B", length - HEAD_NM)):
        u1 = u0 + HEAD_NM
        for i, v in enumerate(vs):
            box("licon", u0 + enc, v, u1 - enc, v + cw, f"{key}.licon[{i}]")
        box("li1", u0, 0, u1, w, f"{key}.li")
        # mcon array on the head's li1; met1 (the terminal) over the whole head, 0.06 past the end
        # mcons along the head and at least 0.03 across (met1.4/.5).
        us = cut_positions(u0 + m_dir, u1 - m_dir, mc, mc_s)
        ws = cut_positions(m_enc, w - m_enc, mc, mc_s)
        if not us or not ws:
            raise LayoutRuleError(f"{name}: no mcon fits on head {key}")
        for i, mu in enumerate(us):
            for j, mv in enumerate(ws):
                box("mcon", mu, mv, mu + mc, mv + mc, f"{key}.mcon[{i},{j}]")
        terminals[key] = box("met1", u0, 0, u1, w, f"{key}")

    imp: dict[str, Rect] = {}
    rects = implant_rects(poly, vertical, name)
    if implants:
        for layer in ("npc", "psdm", "rpm"):
            imp[layer] = b.add(rects[layer].moved(-b.offset[0], -b.offset[1]))
    keep = keepout_rect(poly, rects["rpm"], name)
    return ResistorLayout(res, vertical, terminals, poly, polyres, body, heads, imp, keep)


def implant_cover(b: Builder, layouts: list[ResistorLayout], name: str) -> dict[str, Rect]:
    """One NPC, PSDM and RPM over a row of parallel resistors drawn with implants=False.

    They must share the orientation and stand at least 0.21 apart (poly.2); the shapes cover the
    bounding box of their poly with the single-resistor enclosures."""
    if not layouts:
        raise LayoutRuleError(f"{name}: no resistors to cover")
    vertical = layouts[0].vertical
    if any(lay.vertical != vertical for lay in layouts):
        raise LayoutRuleError(f"{name}: resistors of one implant cover must share their orientation")
    polys = sorted((lay.poly for lay in layouts), key=lambda r: (r.x0, r.y0))
    for a, c in zip(polys, polys[1:]):
        if a.spacing(c) < nm(R.RES_RES_S):
            raise LayoutRuleError(f"{name}: {a.name} and {c.name} {a.spacing(c):.0f} nm apart < poly.2 {R.RES_RES_S} um")
    box = bbox_of(polys, "poly", name)
    rects = implant_rects(box, vertical, name)
    ox, oy = b.offset
    return {k: b.add(v.moved(-ox, -oy)) for k, v in rects.items()}


# --- a resistor alone in a test cell ----------------------------------------------------------------
RES_PORTS = ("A", "B", "BODY")        # the order of PolyResistor.spice(a, b, body)
BOUNDARY_MARGIN_NM = 300


def res_test_cell(res: PolyResistor, cell_name: str | None = None, vertical: bool = True) -> tuple[Builder, ResistorLayout]:
    """The resistor with a p+ substrate tap strip beside it (its met1 is the BODY pin), met1 pins A and
    B on the heads, and a prBoundary 0.3 round everything."""
    b = Builder(cell_name or res.name)
    lay = draw_res_high_po(b, res, 0, 0, vertical=vertical)
    # The tap outside the keep-out, and its PSDM at least psdm.1 (0.38) from the resistor's PSDM.
    gap = max(lay.keepout.x1 - lay.poly.x1 if vertical else lay.keepout.y1 - lay.poly.y1,
              nm(R.RES_PSDM_ENC) + nm(R.SDM_S) + nm(R.SDM_ENC_DIFF))
    gap += (-gap) % 5
    if vertical:
        tap = tap_strip(b, "p", lay.poly.x1 + gap, lay.poly.y0, lay.poly.h, f"{b.name}.tap", vertical=True)
    else:
        tap = tap_strip(b, "p", lay.poly.x0, lay.poly.y1 + gap, lay.poly.w, f"{b.name}.tap")
    b.pin("met1", lay.terminals["A"], "A")
    b.pin("met1", lay.terminals["B"], "B")
    b.pin("met1", tap.met1, "BODY")
    m = BOUNDARY_MARGIN_NM
    bb = b.bbox()
    b.set_boundary(Rect("prBoundary", bb.x0 - m, bb.y0 - m, bb.x1 + m, bb.y1 + m, "prBoundary"))
    return b, lay


def res_schematic(res: PolyResistor, cell_name: str) -> str:
    """The resistor's own SPICE line inside a .subckt whose ports are the test cell's pins, in order."""
    return f".subckt {cell_name} {' '.join(RES_PORTS)}\n{res.spice(*RES_PORTS)}\n.ends\n"


def res_cell(res: PolyResistor, cell_name: str | None = None) -> tuple[gdstk.Cell, ResistorLayout]:
    b, lay = res_test_cell(res, cell_name)
    return b.cell(), lay


# --- extracted names --------------------------------------------------------------------------------
# Magic's extract section lists, for xhrpoly, the generic sky130_fd_pr__res_high_po (w=w) and one
# fixed-width device per characterised width (w>0.34 w<0.36 -> sky130_fd_pr__res_high_po_0p35, ...,
# each with l only). Measured with Magic 8.3.629: a resistor of a characterised width extracts as the
# fixed-width name with l and no w, e.g. "X0 A B BODY sky130_fd_pr__res_high_po_0p35 l=30". Netgen
# compares device classes by name, so that line does not match PolyResistor.spice's generic line, and
# appending the kit's wrapper subcircuits does not help either (Netgen keeps the wrapper's default l=1).
# The kit defines each fixed-width name as the generic device with that width (combined library,
# rescap/sky130_fd_pr__model__res.model.spice); generic_resistor_netlist applies exactly that definition.
FIXED_WIDTH_FILE = "libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice"
_FIXED_RE = re.compile(
    r"^\.subckt\s+(sky130_fd_pr__res_high_po_\w+)\s[^\n]*\n\s*x\S*\s+\S+\s+\S+\s+\S+\s+"
    r"sky130_fd_pr__res_high_po\s+l\s*=\s*l\s+w\s*=\s*([0-9.]+)", re.I | re.M)


def kit_fixed_width_resistors() -> dict[str, float]:
    """Fixed-width res_high_po names -> their width (um), as the kit's combined library defines them."""
    text = kit_file(FIXED_WIDTH_FILE).read_text()
    found = {m.group(1).lower(): float(m.group(2)) for m in _FIXED_RE.finditer(text)}
    if not found:
        raise KitError(f"no fixed-width res_high_po subcircuits in {FIXED_WIDTH_FILE}")
    return found


__all__ = ["ResistorLayout", "draw_res_high_po", "implant_cover", "implant_rects", "keepout_rect",
           "res_length_nm", "res_test_cell", "res_schematic", "RES_PORTS", "TAP_H_NM",
           "kit_fixed_width_resistors"]
