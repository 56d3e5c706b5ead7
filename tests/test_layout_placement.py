"""Unit tests of orsum.layout.placement (transforms, rows, mirrored twins, straight routes with via stacks,
the net-spacing check, pins, guard rings, boundary), and the spine's drawn geometry against the record
taken before its placement helpers moved into that module. No EDA tool runs here."""
from __future__ import annotations

import hashlib
import json
from pathlib import Path

import pytest

from orsum.cells.spine import SpineCell
from orsum.cells.spine_layout import draw_spine
from orsum.devices.mosfet import Mosfet
from orsum.devices.mosfet_layout import draw_mosfet
from orsum.layout.builder import Builder
from orsum.layout.checks import generator_rule_errors
from orsum.layout.geometry import LayoutRuleError, Rect
from orsum.layout.placement import (LAND_NM, Router, RowPart, beside, centre_on, cover, footprint, mirror_row,
                                    mirrored_x, place, place_mirror, place_row, probe, ring_around, set_boundary,
                                    shift_all, transformed, write_pins)
from orsum.layout.taps import TAP_H_NM
from orsum.pdk import layers as R

CASES = Path(__file__).parent / "cases" / "layout_placement"
NFET = Mosfet("MA", "nfet", 2.0, 0.15, 2)


def _xy(r: Rect) -> tuple[int, int, int, int]:
    return (r.x0, r.y0, r.x1, r.y1)


def _geometry_record(b: Builder) -> dict:
    def digest(rows) -> str:
        return hashlib.sha256("\n".join(" ".join(map(str, t)) for t in rows).encode()).hexdigest()
    shapes = sorted((s.layer, s.x0, s.y0, s.x1, s.y1) for s in b.shapes)
    pins = sorted((n, s.layer, s.x0, s.y0, s.x1, s.y1) for n, s in b.pins)
    labels = sorted(b.labels)
    return {"shapes": len(shapes), "sha256": digest(shapes), "pins": len(pins), "pins_sha256": digest(pins),
            "labels": len(labels), "labels_sha256": digest(labels), "boundary": list(_xy(b.boundary))}


# ==================================================================================================
# The spine after the move: geometrically identical to the record taken before it
# ==================================================================================================
@pytest.fixture(scope="module")
def spine_builder() -> Builder:
    return draw_spine(SpineCell()).builder


def test_spine_geometry_is_the_recorded_one(spine_builder):
    want = json.loads((CASES / "spine_geometry.json").read_text())
    got = _geometry_record(spine_builder)
    assert got == {k: v for k, v in want.items() if k != "what"}


@pytest.mark.parametrize("which", ["first", "last"])
def test_the_geometry_record_sees_one_shape_moved_by_one_grid_step(spine_builder, which):
    b = Builder("spine")
    b.shapes = list(spine_builder.shapes)
    b.pins, b.labels, b.boundary = list(spine_builder.pins), list(spine_builder.labels), spine_builder.boundary
    i = 0 if which == "first" else -1
    b.shapes[i] = b.shapes[i].moved(5, 0)
    want = json.loads((CASES / "spine_geometry.json").read_text())
    got = _geometry_record(b)
    assert got["shapes"] == want["shapes"] and got["sha256"] != want["sha256"]


# ==================================================================================================
# Transforms
# ==================================================================================================
@pytest.mark.parametrize("fx,fy,expected", [(False, False, (110, 220, 130, 260)), (True, False, (70, 220, 90, 260)),
                                            (False, True, (110, 140, 130, 180)), (True, True, (70, 140, 90, 180))])
def test_transform_mirrors_about_the_origin_then_moves(fx, fy, expected):
    r = Rect("met1", 10, 20, 30, 60, "r")
    assert _xy(transformed(r, 100, 200, fx, fy)) == expected
    assert transformed(r, 100, 200, fx, fy).name == "r" and transformed(r, 0, 0, fx, fy).layer == "met1"


def test_mirror_about_a_vertical_axis_is_an_involution():
    r = Rect("met2", 10, 20, 30, 60)
    assert _xy(mirrored_x(r, 100)) == (170, 20, 190, 60)
    assert mirrored_x(mirrored_x(r, -35), -35) == r


def test_place_draws_the_probe_transformed_with_its_terminals():
    shapes, lay = probe("MA", lambda t: draw_mosfet(t, NFET))
    b = Builder("t")
    p = place(b, "MA", lambda t: draw_mosfet(t, NFET), 1000, 500, fx=True)
    assert sorted(map(_xy, p.shapes)) == sorted(_xy(transformed(s, 1000, 500, True, False)) for s in shapes)
    assert b.shapes == p.shapes
    for k, v in lay.terminals.items():
        assert p.terminals[k] == transformed(v, 1000, 500, True, False) == p.to_cell(v)
    assert p.strips("D") and all(s.layer == "met1" for s in p.strips("D") + p.strips("S"))


# ==================================================================================================
# Mirrored twins, rows, alignment
# ==================================================================================================
def test_mirrored_twin_is_the_exact_mirror_image():
    b = Builder("t")
    a = place(b, "MA", lambda t: draw_mosfet(t, NFET), -3000, 0)
    twin = Mosfet("MB", "nfet", 2.0, 0.15, 2)
    c = place_mirror(b, "MB", lambda t: draw_mosfet(t, twin), a, axis=500)
    assert sorted(_xy(mirrored_x(s, 500)) for s in a.shapes) == sorted(map(_xy, c.shapes))
    assert c.transform == (4000, 0, True, False)
    assert _xy(c.terminals["G"]) == _xy(mirrored_x(a.terminals["G"], 500))


@pytest.mark.parametrize("twin", [Mosfet("MB", "nfet", 2.01, 0.15, 2), Mosfet("MB", "nfet", 2.0, 0.15, 1),
                                  Mosfet("MB", "pfet", 2.0, 0.15, 2)])
def test_a_twin_that_is_no_mirror_image_is_refused_and_draws_nothing(twin):
    b = Builder("t")
    a = place(b, "MA", lambda t: draw_mosfet(t, NFET), 0, 0)
    before = len(b.shapes)
    with pytest.raises(LayoutRuleError, match="not the mirror image"):
        place_mirror(b, "MB", lambda t: draw_mosfet(t, twin), a, axis=5000)
    assert len(b.shapes) == before


@pytest.mark.parametrize("gap", [270, 275, 1000])
def test_row_places_left_to_right_at_the_gap_on_one_baseline(gap):
    devs = [Mosfet("M1", "nfet", 1.0, 0.15, 1), Mosfet("M2", "nfet", 4.0, 0.5, 4), Mosfet("M3", "nfet", 2.0, 0.15, 2)]
    parts = [RowPart(d.name, (lambda t, d=d: draw_mosfet(t, d)), fx=(i == 1)) for i, d in enumerate(devs)]
    b = Builder("t")
    row = place_row(b, parts, x0=-2000, y=700, gap=gap, layers=("diff",))
    boxes = [p.bbox(("diff",)) for p in row]
    assert boxes[0].x0 == -2000
    for left, right in zip(boxes, boxes[1:]):
        assert right.x0 - left.x1 == gap                  # on grid already: no rounding
    assert all(p.transform[1] == 700 for p in row) and {bx.y0 for bx in boxes} == {700}
    assert [p.transform[2] for p in row] == [False, True, False]


def test_row_gap_off_grid_rounds_away_from_the_neighbour():
    parts = [RowPart(f"M{i}", lambda t: draw_mosfet(t, NFET)) for i in range(2)]
    row = place_row(Builder("t"), parts, 0, 0, gap=272, layers=("diff",))
    assert row[1].bbox(("diff",)).x0 - row[0].bbox(("diff",)).x1 == 275


def test_mirror_row_about_the_axis():
    parts = [RowPart("M1", lambda t: draw_mosfet(t, NFET)), RowPart("M2", lambda t: draw_mosfet(t, NFET), fy=True)]
    twins = [RowPart("N1", lambda t: draw_mosfet(t, NFET)), RowPart("N2", lambda t: draw_mosfet(t, NFET))]
    b = Builder("t")
    row = place_row(b, parts, -9000, 0, 400)
    other = mirror_row(b, row, twins, axis=0)
    for p, n in zip(row, other):
        assert sorted(_xy(mirrored_x(s, 0)) for s in p.shapes) == sorted(map(_xy, n.shapes))
    with pytest.raises(ValueError):
        mirror_row(b, row, twins[:1], axis=0)


@pytest.mark.parametrize("side,expected", [("right", 1300 + 200 - 50), ("left", 1000 - 200 - 350),
                                           ("above", 400 + 200 + 20), ("below", 0 - 200 - 80)])
def test_beside_puts_a_footprint_at_the_gap(side, expected):
    anchor = Rect("bbox", 1000, 0, 1300, 400)
    local = Rect("bbox", 50, -20, 350, 80)
    assert beside(anchor, local, 200, side) == expected
    with pytest.raises(ValueError):
        beside(anchor, local, 200, "over")


def test_beside_rounds_onto_the_grid_away_from_the_anchor():
    anchor, local = Rect("bbox", 0, 0, 100, 100), Rect("bbox", 0, 0, 100, 100)
    assert beside(anchor, local, 142, "right") == 245 and beside(anchor, local, 142, "left") == -245


def test_centre_on_an_axis():
    assert centre_on(Rect("bbox", 0, 0, 400, 10), 1000) == 800
    assert centre_on(Rect("bbox", 0, 100, 10, 300), 0, along="y") == -200
    assert centre_on(Rect("bbox", 0, 0, 410, 10), 0) == -205
    assert centre_on(Rect("bbox", 0, 0, 420, 10), 0) == -210


def test_footprint_follows_the_mirror():
    shapes = [Rect("diff", 0, 0, 100, 50), Rect("met1", -30, 60, 20, 90)]
    assert _xy(footprint(shapes)) == (-30, 0, 100, 90)
    assert _xy(footprint(shapes, ("diff",), fx=True)) == (-100, 0, 0, 50)
    assert _xy(footprint(shapes, fy=True)) == (-30, -90, 100, 0)


# ==================================================================================================
# Routes
# ==================================================================================================
def _stack_layers(bottom: str, top: str) -> tuple[list[str], list[str]]:
    order = ["li1", "met1", "met2", "met3", "met4"]
    metals = order[order.index(bottom):order.index(top) + 1]
    cuts = [R.CUTS[(a, c)].cut for a, c in zip(metals, metals[1:])]
    return metals, cuts


@pytest.mark.parametrize("term_layer,track_layer", [("met1", "met3"), ("met1", "met2"), ("met3", "met1"),
                                                    ("li1", "met2"), ("met2", "met4")])
def test_connect_puts_a_via_stack_on_every_layer_of_the_crossing(term_layer, track_layer):
    b = Builder("t")
    r = Router(b)
    term = b.box(term_layer, 0, 0, 600, 300, "term")
    track = r.track("N", track_layer, -2000, 3000, 1500, 600)
    out = r.connect("N", term, track)
    strap = out[0]
    assert strap.layer == term_layer and _xy(strap) == (0, 0, 600, 2100)
    cross = Rect("bbox", 0, 1500, 600, 2100)
    bottom, top = sorted((term_layer, track_layer), key=["li1", "met1", "met2", "met3", "met4"].index)
    metals, cuts = _stack_layers(bottom, top)
    for layer in metals:
        assert [s for s in b.on_layer(layer) if s.on("bbox").contains(cross)], f"no {layer} covers the crossing"
    for layer in cuts:
        assert [s for s in b.on_layer(layer) if cross.contains(s.on("bbox"))], f"no {layer} cut in the crossing"
    assert all(layer in metals + cuts + [term_layer, track_layer]
               for layer in {s.layer for s in b.shapes})
    assert {net for net, _ in r.shapes} == {"N"}


def test_connect_to_a_vertical_track_and_on_one_layer():
    b = Builder("t")
    r = Router(b)
    term = b.box("met1", 0, 0, 300, 600, "term")
    track = r.vtrack("N", "met2", -1000, 2000, 1000, 400)
    strap = r.connect("N", term, track, width=320)[0]
    assert _xy(strap) == (0, 140, 1400, 460)
    assert b.on_layer("via")
    b2 = Builder("t2")
    r2 = Router(b2)
    term2 = b2.box("met2", 0, 0, 300, 300, "term")
    out = r2.connect("N", term2, r2.track("N", "met2", -500, 500, 800, 300))
    assert len(out) == 1 and not b2.on_layer("via")


def test_connect_outside_the_track_span_is_refused():
    b = Builder("t")
    r = Router(b)
    term = b.box("met1", 900, 0, 1300, 300, "term")
    track = r.track("N", "met2", 0, 1200, 1000, 400)
    with pytest.raises(LayoutRuleError, match="strap 900..1300 nm from term leaves the track"):
        r.connect("N", term, track)
    r.connect("N", term, track, width=300, at=1050)          # 900..1200: just inside


# A met2 strap crossing a met3 track: via2 0.20 with 0.065 all round (met3.4) and 0.085 on one axis (via2.5).
@pytest.mark.parametrize("w,h,ok", [(330, 370, True), (370, 330, True), (325, 370, False), (330, 365, False)])
def test_cross_at_the_via2_limit(w, h, ok):
    r = Router(Builder("t"))
    strap = r.rect("N", "met2", 0, 0, w, 2000)
    track = r.rect("N", "met3", -1000, 800, 2000, 800 + h)
    if ok:
        out = r.cross("N", strap, track)
        cuts = out["via2"]
        assert len(cuts) == 1 and Rect("bbox", 0, 800, w, 800 + h).contains(cuts[0].on("bbox"))
        assert set(out) == {"via2"}                            # nothing between met2 and met3
    else:
        with pytest.raises(LayoutRuleError, match="no via2 cut"):
            r.cross("N", strap, track)


def test_cross_over_two_levels_draws_the_metal_between():
    b = Builder("t")
    r = Router(b)
    pad = r.rect("N", "met1", 0, 0, 400, 400)
    line = r.rect("N", "met3", -2000, 0, 400, 400)
    out = r.cross("N", line, pad)                              # either order
    assert [_xy(p) for p in out["met2"]] == [(0, 0, 400, 400)] and out["via"] and out["via2"]
    assert ("N", out["met2"][0]) in r.shapes and all(("N", c) in r.shapes for c in out["via"])


@pytest.mark.parametrize("size,ok", [(260, True), (255, False)])
def test_cross_checks_the_area_of_the_metal_between(size, ok):
    # met2.6 (0.0676 um^2) is 260 x 260; a 255 nm square patch is below it.
    r = Router(Builder("t"))
    a = r.rect("N", "met1", 0, 0, size, size)
    c = r.rect("N", "met3", 0, 0, size, size)
    if ok:
        with pytest.raises(LayoutRuleError, match="no via cut"):    # the patch passes; a via needs 0.26 x 0.32
            r.cross("N", a, c)
    else:
        with pytest.raises(LayoutRuleError, match="met2 patch"):
            r.cross("N", a, c)


def test_cross_refuses_one_layer_or_no_overlap():
    r = Router(Builder("t"))
    a = r.rect("N", "met2", 0, 0, 500, 500)
    with pytest.raises(LayoutRuleError, match="nothing to cross"):
        r.cross("N", a, r.rect("N", "met2", 0, 0, 500, 500))
    with pytest.raises(LayoutRuleError, match="do not overlap"):
        r.cross("N", a, r.rect("N", "met3", 500, 0, 1000, 500))


def test_strap_reaches_only_land_into_a_long_terminal():
    b = Builder("t")
    r = Router(b)
    column = b.box("met1", 0, 0, 260, 3000, "G")
    track = r.track("N", "met3", -1000, 2000, 4000, 370)
    strap = r.connect("N", column, track, 330, 130, "met2")[0]
    assert _xy(strap) == (-35, 3000 - LAND_NM, 295, 4370)
    below = r.track("N", "met3", -1000, 2000, -1000, 370)
    strap = r.connect("N", column, below, 330, 130, "met2")[0]
    assert _xy(strap) == (-35, -1000, 295, LAND_NM)
    assert b.on_layer("via") and b.on_layer("via2")


def test_strap_between_two_terminals_of_narrower_width_lands_on_both():
    b = Builder("t")
    r = Router(b)
    lower = b.box("met1", 0, 0, 260, 2000, "GN")
    upper = b.box("met1", 0, 6000, 260, 8000, "GP")
    out = r.strap("N", lower, upper, "met2", 330, 130)
    assert _xy(out[0]) == (-35, 2000 - LAND_NM, 295, 6000 + LAND_NM)
    vias = b.on_layer("via")
    assert any(lower.contains(v.on("met1")) for v in vias) and any(upper.contains(v.on("met1")) for v in vias)
    with pytest.raises(LayoutRuleError, match="misses"):
        r.strap("N", lower, b.box("met1", 1000, 6000, 1260, 8000, "far"), "met2", 330, 130)


@pytest.mark.parametrize("gap,merged", [(375, True), (380, False)])
def test_cover_merges_implants_closer_than_their_spacing(gap, merged):
    b = Builder("t")
    rects = [Rect("nsdm", 0, 0, 1000, 1000), Rect("nsdm", 1000 + gap, 0, 2000 + gap, 1000),
             Rect("nsdm", 5000, 0, 6000, 1000)]
    out = cover(b, "nsdm", rects, 380, "row")
    if merged:
        assert [_xy(r) for r in out] == [(0, 0, 2000 + gap, 1000)]
    else:
        assert out == []


def test_cover_merges_a_chain_transitively():
    b = Builder("t")
    rects = [Rect("npc", 0, 0, 100, 100), Rect("npc", 3000, 0, 3100, 100), Rect("npc", 300, 0, 2900, 100)]
    assert [_xy(r) for r in cover(b, "npc", rects, 270, "row")] == [(0, 0, 3100, 100)]


def test_tag_device_tags_terminals_and_strips():
    b = Builder("t")
    r = Router(b)
    p = place(b, "MA", lambda t: draw_mosfet(t, NFET), 0, 0)
    r.tag_device(p, {"D": "OUT", "G": "IN", "S": "VSS"})
    nets = {}
    for net, s in r.shapes:
        nets.setdefault(net, []).append(s)
    assert len(nets["OUT"]) == 1 + len(p.strips("D")) and len(nets["VSS"]) == 1 + len(p.strips("S"))
    assert nets["IN"] == [p.terminals["G"]]
    r.check_nets()                                          # a drawn MOSFET keeps its own nets apart


# ==================================================================================================
# check_nets
# ==================================================================================================
@pytest.mark.parametrize("layer", ["li1", "met1", "met2", "met3", "met4"])
def test_check_nets_at_spacing_passes_and_one_step_closer_raises(layer):
    space = round(R.METAL_RULES[layer][1] * 1000)
    for gap, ok in ((space, True), (space - 5, False)):
        r = Router(Builder("t"))
        r.rect("A", layer, 0, 0, 1000, 1000)
        r.rect("B", layer, 1000 + gap, 0, 2000 + gap, 1000)
        if ok:
            r.check_nets()
        else:
            with pytest.raises(LayoutRuleError, match=f"A .* / B .* on {layer}: {gap} nm"):
                r.check_nets()


@pytest.mark.parametrize("order", ["AB", "BA"])
def test_check_nets_one_layer_too_close_among_several_at_spacing(order):
    r = Router(Builder("t"))
    for layer in ("met1", "met2", "met3", "met4"):
        space = round(R.METAL_RULES[layer][1] * 1000) - (5 if layer == "met3" else 0)
        first, second = ("A", "B") if order == "AB" else ("B", "A")
        r.rect(first, layer, 0, 0, 1000, 1000)
        r.rect(second, layer, 1000, 1000 + space, 2000, 2000 + space)
    with pytest.raises(LayoutRuleError) as err:
        r.check_nets()
    assert "on met3" in str(err.value) and all(f"on {m}" not in str(err.value) for m in ("met1", "met2", "met4"))


def test_check_nets_diagonal_corner_is_euclidean():
    # met1.2 0.14 um: corners 100 nm apart in x and y are 141 nm apart (passes); 95/95 are 134 nm (fails).
    for d, ok in ((100, True), (95, False)):
        r = Router(Builder("t"))
        r.rect("A", "met1", 0, 0, 500, 500)
        r.rect("B", "met1", 500 + d, 500 + d, 1000, 1000)
        if ok:
            r.check_nets()
        else:
            with pytest.raises(LayoutRuleError):
                r.check_nets()


def test_check_nets_same_net_may_touch_and_cuts_are_not_checked():
    r = Router(Builder("t"))
    r.rect("A", "met1", 0, 0, 500, 500)
    r.rect("A", "met1", 500, 0, 1000, 500)
    r.via("A", "met1", "met2", 0, 0, 500, 500)
    r.via("B", "met1", "met2", 0, 800, 500, 1300)           # 300 apart: both metals at spacing
    r.check_nets()


def test_a_moved_device_raises_instead_of_drawing_a_short():
    # A route 0.14 um (met1.2) left of the device's gate column passes; the device moved one grid step
    # towards it raises.
    g = probe("MA", lambda t: draw_mosfet(t, NFET))[1].terminals["G"]
    for dx, ok in ((0, True), (-5, False)):
        b = Builder("t")
        r = Router(b)
        p = place(b, "MA", lambda t: draw_mosfet(t, NFET), dx, 0)
        r.tag_device(p, {"D": "OUT", "G": "IN", "S": "VSS"})
        r.rect("OTHER", "met1", g.x0 - 140 - 300, g.y0, g.x0 - 140, g.y1)
        if ok:
            r.check_nets()
        else:
            with pytest.raises(LayoutRuleError, match="(OTHER .* / IN|IN .* / OTHER) .* on met1: 135 nm"):
                r.check_nets()


# ==================================================================================================
# Pins, rings, boundary
# ==================================================================================================
def test_pins_are_written_in_port_order_and_recorded_by_net():
    b = Builder("t")
    r = Router(b)
    rail = r.track("VSS", "met1", 0, 3000, 0, 900)
    bus = r.track("OUT", "met2", 0, 3000, 1500, 300)
    shapes = {"OUT": Rect("met2", 2400, 1500, 3000, 1800), "VSS": rail}
    write_pins(b, ("VSS", "OUT"), shapes, r)
    assert [n for n, _ in b.pins] == ["VSS", "OUT"]
    assert [(s.layer, _xy(s)) for _, s in b.pins] == [("met1", _xy(rail)), ("met2", (2400, 1500, 3000, 1800))]
    assert ("OUT", b.pins[1][1]) in r.shapes and bus.contains(b.pins[1][1])
    b.set_boundary(Rect("prBoundary", 0, 0, 3000, 2000))
    from orsum.cells.layout_result import from_builder
    assert list(from_builder(b, ("VSS", "OUT")).pins) == ["VSS", "OUT"]


@pytest.mark.parametrize("ports", [("VSS",), ("VSS", "OUT", "IN")])
def test_pins_missing_or_extra_are_refused(ports):
    b = Builder("t")
    with pytest.raises(LayoutRuleError):
        write_pins(b, ports, {"VSS": Rect("met1", 0, 0, 500, 500), "OUT": Rect("met2", 0, 0, 500, 500)})
    assert b.pins == []


def test_pin_on_a_too_close_foreign_net_is_caught():
    b = Builder("t")
    r = Router(b)
    r.track("A", "met2", 0, 2000, 0, 300)
    r.pin("B", Rect("met2", 0, 400, 600, 700))                # 100 nm above A's track
    with pytest.raises(LayoutRuleError):
        r.check_nets()


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_around_a_group(kind):
    b = Builder("t")
    dev = Mosfet("M1", "pfet" if kind == "n" else "nfet", 2.0, 0.15, 2)
    p = place(b, "M1", lambda t: draw_mosfet(t, dev), 0, 0)
    ring = ring_around(b, kind, [p.bbox()], 300, "ring")
    assert ring.inner == p.bbox().grown(300).on("bbox", ring.inner.name)
    assert ring.outer == ring.inner.grown(TAP_H_NM).on("bbox", ring.outer.name)
    taps = b.on_layer("tap")
    assert taps and all(ring.outer.contains(t.on("bbox")) and not t.overlaps(ring.inner.on("tap")) for t in taps)
    if kind == "n":
        assert ring.well is not None and ring.well.contains(ring.outer.grown(180).on("nwell"))
    else:
        assert ring.well is None and not [s for s in b.on_layer("nwell")]
    assert len(ring.met1) == 4
    assert generator_rule_errors(b) == []


def test_boundary_margin_grid_and_axis():
    b = Builder("t")
    b.box("met1", -1005, 0, 2000, 300, "a")
    bd = set_boundary(b, 300)
    assert _xy(bd) == (-1310, -300, 2300, 600)
    bd = set_boundary(b, 300, axis=0)
    assert _xy(bd) == (-2300, -300, 2300, 600) and b.boundary == bd
    shift_all(b, 2300, 300)
    assert _xy(b.boundary) == (0, 0, 4600, 900) and _xy(b.shapes[0]) == (1295, 300, 4300, 600)
