"""Checks the generator runs on its own drawings for rules that neither DRC deck catches.

Tool facts ("Magic DRC"): neither Magic nor KLayout flags a poly contact without NPC, nor nsdm/psdm
missing or overlapping away from the checks they have; Magic reads diffusion without nsdm as
p-diffusion, so a missing implant turns an nfet into a pfet without any DRC error. So:
- every licon on poly (not on diff or tap) lies inside NPC grown by 0.10 round it (licon.15);
- every diff and tap rectangle is enclosed by 0.125 (nsd.5a / psd.5a) by nsdm alone or by psdm alone;
- nsdm and psdm never overlap on diff or tap;
- every diff under psdm lies inside an n-well (a p+ diff outside n-well is no pfet of this kit);
- NPC keeps 0.09 from every gate (npc.4).
Each problem is reported as a sentence naming the shape and the rule.
"""
from __future__ import annotations

import gdstk

from orsum.layout.builder import Builder
from orsum.layout.geometry import Rect, nm
from orsum.pdk import layers as R


def _polys(rects: list[Rect]) -> list[gdstk.Polygon]:
    return [gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in rects]


def _uncovered(shape: Rect, cover: list[Rect]) -> float:
    """Area (nm^2) of `shape` that the union of `cover` leaves uncovered."""
    rest = gdstk.boolean(_polys([shape]), _polys(cover), "not")
    return sum(p.area() for p in rest)


def generator_rule_errors(b: Builder) -> list[str]:
    """Problems with NPC and implants in builder `b` (empty list when the drawing is sound)."""
    errors: list[str] = []
    by_layer: dict[str, list[Rect]] = {}
    for shape in b.shapes:
        by_layer.setdefault(shape.layer, []).append(shape)
    poly, diff, tap = by_layer.get("poly", []), by_layer.get("diff", []), by_layer.get("tap", [])
    npc, nsdm, psdm, nwell = (by_layer.get(k, []) for k in ("npc", "nsdm", "psdm", "nwell"))
    active = diff + tap
    npc_enc = nm(R.NPC_ENC_PCON)
    for cut in by_layer.get("licon", []):
        on_poly = any(cut.overlaps(p) for p in poly)
        on_active = any(cut.overlaps(a) for a in active)
        if on_poly and not on_active and _uncovered(cut.grown(npc_enc), npc) > 0:
            errors.append(f"{cut.name}: poly contact not enclosed by NPC by {R.NPC_ENC_PCON} um "
                          f"({R.NPC_ENC_PCON.name}; no DRC deck checks this)")
    enc = nm(R.SDM_ENC_DIFF)
    for shape in active:
        grown = shape.grown(enc)
        in_n = _uncovered(grown, nsdm) == 0
        in_p = _uncovered(grown, psdm) == 0
        if not (in_n or in_p):
            errors.append(f"{shape.name}: {shape.layer} not enclosed by nsdm or psdm by {R.SDM_ENC_DIFF} um "
                          f"({R.SDM_ENC_DIFF.name}; without nsdm Magic reads p-diffusion)")
        if nsdm and psdm and sum(p.area() for p in gdstk.boolean(
                gdstk.boolean(_polys([shape]), _polys(nsdm), "and"), _polys(psdm), "and")) > 0:
            errors.append(f"{shape.name}: nsdm and psdm overlap on {shape.layer}")
        if shape.layer == "diff" and in_p and not in_n and _uncovered(shape, nwell) > 0:
            errors.append(f"{shape.name}: p+ diffusion (psdm) outside n-well")
    gates = [Rect("gate", max(d.x0, p.x0), max(d.y0, p.y0), min(d.x1, p.x1), min(d.y1, p.y1), f"{p.name}*{d.name}")
             for d in diff for p in poly if d.overlaps(p)]
    npc_gate = nm(R.NPC_GATE_S)
    for cut in npc:
        for gate in gates:
            if cut.spacing(gate) < npc_gate:
                errors.append(f"{cut.name}: NPC {cut.spacing(gate):.0f} nm from gate {gate.name} "
                              f"< {R.NPC_GATE_S} um ({R.NPC_GATE_S.name})")
    return errors
