"""Unit tests of the layout primitives: grid checks, rectangles, via stacks, pins, boundary, taps, and the
generator's own checks for the rules no DRC deck catches. No EDA tool runs here."""
from __future__ import annotations

import gdstk
import pytest

from orsum.layout.builder import Builder
from orsum.layout.checks import generator_rule_errors
from orsum.layout.geometry import (LayoutRuleError, OffGridError, Rect, check_nm, cut_positions, um_to_nm)
from orsum.layout.taps import TAP_H_NM, TAP_MIN_L_NM, guard_ring, tap_strip
from orsum.layout.vias import cut_array, licon_array, min_stack_size_nm, via_stack
from orsum.pdk import layers as R


# --- grid ------------------------------------------------------------------------------------------
def test_off_grid_rect_raises_naming_the_shape():
    b = Builder("t")
    with pytest.raises(OffGridError, match=r"gate_stub.*poly.*x1.*0\.1234"):
        b.rect("poly", 0.0, 0.0, 0.1234, 0.5, "gate_stub")
    assert b.shapes == []


@pytest.mark.parametrize("value", [0.0025, 0.0049, 0.0051, 0.4225, 1e-4])
def test_off_grid_values_raise(value):
    with pytest.raises(OffGridError):
        um_to_nm(value, "probe")


@pytest.mark.parametrize("value,expected", [(0.005, 5), (0.0, 0), (-0.285, -285), (12.345, 12345), (0.1 + 0.2, 300)])
def test_on_grid_values_convert_exactly(value, expected):
    assert um_to_nm(value, "probe") == expected


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "0.1", None, True])
def test_non_numbers_raise(bad):
    with pytest.raises(OffGridError):
        um_to_nm(bad, "probe")


def test_nm_rect_checks_grid_and_orientation():
    with pytest.raises(OffGridError, match="strap"):
        Rect("met1", 0, 0, 102, 50, "strap")
    with pytest.raises(LayoutRuleError, match="inverted"):
        Rect("met1", 100, 0, 0, 50, "strap")
    with pytest.raises(OffGridError):
        check_nm(2.5, "x")  # type: ignore[arg-type]


def test_offset_must_be_on_grid_and_is_applied():
    b = Builder("t")
    with pytest.raises(OffGridError):
        with b.at(3, 0):
            pass
    with b.at(1000, -500):
        r = b.box("met1", 0, 0, 200, 200, "pad")
    assert (r.x0, r.y0, r.x1, r.y1) == (1000, -500, 1200, -300)
    assert b.offset == (0, 0)


def test_unknown_layer_raises():
    with pytest.raises(KeyError, match="metal9"):
        Builder("t").box("metal9", 0, 0, 100, 100, "x")


def test_cut_positions_fill_and_centre():
    # 0.17 cuts at 0.34 pitch in 0.85 um: (850 + 170) // 340 = 3 cuts, centred.
    xs = cut_positions(0, 850, 170, 170)
    assert xs == [0, 340, 680]
    assert cut_positions(0, 169, 170, 170) == []
    assert cut_positions(0, 170, 170, 170) == [0]
    assert all(x % 5 == 0 for x in cut_positions(0, 425, 170, 170))


# --- wires, pins, boundary ------------------------------------------------------------------------
def test_wire_width_limits():
    b = Builder("t")
    b.wire("met1", [(0, 0), (1000, 0), (1000, 1000)], 140, "w")   # met1.1 exactly
    with pytest.raises(LayoutRuleError, match="met1.1"):
        b.wire("met1", [(0, 0), (1000, 0)], 130, "w2")
    with pytest.raises(LayoutRuleError, match="met3.1"):
        b.wire("met3", [(0, 0), (1000, 0)], 290, "w3")
    b.wire("met3", [(0, 0), (1000, 0)], 300, "w4")
    with pytest.raises(LayoutRuleError, match="Manhattan"):
        b.wire("li1", [(0, 0), (100, 100)], 170, "w5")
    with pytest.raises(KeyError):
        b.wire("poly", [(0, 0), (100, 0)], 170, "w6")


def test_pin_draws_pin_purpose_drawing_and_label():
    b = Builder("t")
    b.pin("met1", Rect("met1", 0, 0, 500, 300), "VOUT")
    b.pin("met4", Rect("met4", 0, 0, 1000, 1000), "TOP")
    cell = b.cell()
    specs = {(p.layer, p.datatype) for p in cell.polygons}
    assert {(68, 20), (68, 16), (71, 20), (71, 16)} <= specs
    labels = {(lb.text, lb.layer, lb.texttype) for lb in cell.labels}
    assert labels == {("VOUT", 68, 5), ("TOP", 71, 5)}
    with pytest.raises(KeyError):
        b.pin("poly", Rect("poly", 0, 0, 100, 100), "G")
    with pytest.raises(ValueError):
        b.pin("met1", Rect("met1", 0, 0, 100, 100), "two words")


def test_boundary_on_235_4(tmp_path):
    b = Builder("t")
    b.box("met1", 0, 0, 300, 300, "m")
    b.set_boundary(Rect("prBoundary", -100, -100, 400, 400))
    path = b.write_gds(tmp_path / "t.gds")
    lib = gdstk.read_gds(str(path))
    (cell,) = lib.top_level()
    bnd = [p for p in cell.polygons if (p.layer, p.datatype) == (235, 4)]
    assert len(bnd) == 1
    (x0, y0), (x1, y1) = bnd[0].bounding_box()
    assert (x0, y0, x1, y1) == pytest.approx((-0.1, -0.1, 0.4, 0.4))


# --- cuts and via stacks ---------------------------------------------------------------------------
def _enclosure(outer: Rect, inner: Rect) -> tuple[int, int, int, int]:
    return (inner.x0 - outer.x0, inner.y0 - outer.y0, outer.x1 - inner.x1, outer.y1 - inner.y1)


@pytest.mark.parametrize("bottom,top", [("li1", "met1"), ("met1", "met2"), ("met2", "met3"), ("met3", "met4"),
                                        ("li1", "met4"), ("met1", "met4")])
def test_via_stack_enclosures(bottom, top):
    b = Builder("t")
    side = min_stack_size_nm(bottom, top)
    region = Rect(bottom, 0, 0, side, side, "r")
    out = via_stack(b, region, bottom, top, "vs")
    levels = ("li1", "met1", "met2", "met3", "met4")
    metals = levels[levels.index(bottom):levels.index(top) + 1]
    for lower, upper in zip(metals, metals[1:]):
        rule = R.CUTS[(lower, upper)]
        cuts = out[rule.cut]
        assert cuts, f"no {rule.cut}"
        for cut in cuts:
            assert cut.w == cut.h == round(rule.size * 1000)
            for metal, enc, enc_dir in ((lower, rule.enc_lower, rule.enc_lower_dir),
                                        (upper, rule.enc_upper, rule.enc_upper_dir)):
                e = _enclosure(out[metal][0], cut)
                assert min(e) >= round(enc * 1000)
                # the larger enclosure on both ends of one axis
                assert min(e[0], e[2]) >= round(enc_dir * 1000) or min(e[1], e[3]) >= round(enc_dir * 1000)
        xs = sorted({c.x0 for c in cuts})
        assert all(b2 - a >= round((rule.size + rule.space) * 1000) for a, b2 in zip(xs, xs[1:]))


def test_via_stack_one_step_smaller_fails():
    side = min_stack_size_nm("met2", "met3")
    with pytest.raises(LayoutRuleError):
        via_stack(Builder("t"), Rect("met2", 0, 0, side - 5, side - 5), "met2", "met3", "vs")


def test_via_stack_rejects_bad_order_and_area():
    with pytest.raises(LayoutRuleError, match="below"):
        via_stack(Builder("t"), Rect("met1", 0, 0, 1000, 1000), "met3", "met1", "vs")
    with pytest.raises(KeyError):
        via_stack(Builder("t"), Rect("met1", 0, 0, 1000, 1000), "poly", "met1", "vs")
    with pytest.raises(LayoutRuleError, match="met3.6"):   # 0.3 x 0.6 = 0.18 um^2 < 0.24
        via_stack(Builder("t"), Rect("met2", 0, 0, 300, 600), "met2", "met3", "vs")


def test_large_stack_fills_an_array():
    out = via_stack(Builder("t"), Rect("met1", 0, 0, 2000, 1000), "met1", "met2", "vs")
    assert len(out["via"]) >= 5 * 2


def test_cut_array_none_fits():
    with pytest.raises(LayoutRuleError, match="no via2"):
        cut_array(Rect("met2", 0, 0, 250, 250), 0.2, 0.2, 0.04, 0.085, "via2", "x")


def test_licon_array_covers_and_extends_li():
    b = Builder("t")
    out = licon_array(b, Rect("diff", 0, 0, 1000, 170), "diff", "c")
    li, cuts = out[0], out[1:]
    assert li.layer == "li1" and len(cuts) == 3
    assert li.x0 <= cuts[0].x0 - 80 and li.x1 >= cuts[-1].x1 + 80
    assert li.area_um2 >= R.LI_AREA
    with pytest.raises(KeyError):
        licon_array(b, Rect("met1", 0, 0, 500, 170), "met1", "c")


# --- taps ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("kind,implant", [("p", "psdm"), ("n", "nsdm")])
def test_tap_strip_layers(kind, implant):
    b = Builder("t")
    strip = tap_strip(b, kind, 0, 0, 2000, "tap", own_well=(kind == "n"))
    assert strip.implant.layer == implant
    assert strip.implant.x0 == -125 and strip.implant.y1 == TAP_H_NM + 125
    assert b.on_layer("licon") and b.on_layer("mcon")
    assert strip.met1.layer == "met1"
    if kind == "n":
        assert strip.well is not None and strip.well.x0 == -180
    assert generator_rule_errors(b) == []


def test_tap_strip_limits():
    tap_strip(Builder("t"), "p", 0, 0, TAP_MIN_L_NM, "ok")
    with pytest.raises(LayoutRuleError, match="licon.7"):
        tap_strip(Builder("t"), "p", 0, 0, TAP_MIN_L_NM - 5, "short")
    with pytest.raises(ValueError):
        tap_strip(Builder("t"), "x", 0, 0, 1000, "bad")
    with pytest.raises(ValueError):
        tap_strip(Builder("t"), "p", 0, 0, 1000, "bad", own_well=True)


def test_guard_ring_is_closed():
    b = Builder("t")
    strips = guard_ring(b, "p", Rect("bbox", 0, 0, 3000, 2000), "gr")
    assert len(strips) == 4
    taps = b.on_layer("tap")
    ring = gdstk.boolean([gdstk.rectangle((t.x0, t.y0), (t.x1, t.y1)) for t in taps], [], "or")
    assert len(ring) == 1 and ring[0].area() > 0
    # one met1 shape
    m1 = gdstk.boolean([gdstk.rectangle((t.x0, t.y0), (t.x1, t.y1)) for t in b.on_layer("met1")], [], "or")
    assert len(m1) == 1
    assert generator_rule_errors(b) == []


# --- the generator's own checks (rules no deck catches) ----------------------------------------------
def _poly_contact(b: Builder, with_npc: bool) -> None:
    b.box("poly", 0, 0, 500, 270, "bar")
    b.box("licon", 165, 50, 335, 220, "pc")
    if with_npc:
        b.box("npc", 65, -50, 435, 320, "npc")


def test_missing_npc_is_reported():
    good, bad = Builder("g"), Builder("b")
    _poly_contact(good, True)
    _poly_contact(bad, False)
    assert generator_rule_errors(good) == []
    errors = generator_rule_errors(bad)
    assert len(errors) == 1 and "pc" in errors[0] and "licon.15" in errors[0]


def test_npc_one_step_short_is_reported():
    b = Builder("b")
    b.box("poly", 0, 0, 500, 270, "bar")
    b.box("licon", 165, 50, 335, 220, "pc")
    b.box("npc", 70, -50, 435, 320, "npc")   # 0.095 on the left
    assert any("licon.15" in e for e in generator_rule_errors(b))


def test_missing_or_mixed_implant_is_reported():
    b = Builder("b")
    b.box("diff", 0, 0, 1000, 500, "d")
    assert any("nsdm or psdm" in e for e in generator_rule_errors(b))
    b.box("nsdm", -125, -125, 1125, 625, "n")
    assert generator_rule_errors(b) == []
    b.box("psdm", 500, -125, 1125, 625, "p")
    assert any("overlap" in e for e in generator_rule_errors(b))


def test_implant_one_step_short_is_reported():
    b = Builder("b")
    b.box("diff", 0, 0, 1000, 500, "d")
    b.box("nsdm", -120, -125, 1125, 625, "n")
    assert any("nsdm or psdm" in e for e in generator_rule_errors(b))


def test_pdiff_outside_nwell_is_reported():
    b = Builder("b")
    b.box("diff", 0, 0, 1000, 500, "d")
    b.box("psdm", -125, -125, 1125, 625, "p")
    assert any("n-well" in e for e in generator_rule_errors(b))
    b.box("nwell", -180, -180, 1180, 680, "w")
    assert generator_rule_errors(b) == []


def test_npc_near_gate_is_reported():
    b = Builder("b")
    b.box("diff", 0, 0, 1000, 500, "d")
    b.box("nsdm", -125, -125, 1125, 625, "n")
    b.box("poly", 400, -400, 550, 630, "g")
    b.box("npc", 300, -365, 670, -85, "npc_far")     # 0.085 below the gate: too close
    assert any("npc.4" in e for e in generator_rule_errors(b))


def test_rules_carry_names_and_sources():
    assert R.ALL_RULES, "no rules"
    for key, rule in R.ALL_RULES.items():
        assert rule.name and rule.where, key
        assert abs(float(rule) * 1000 / 5 - round(float(rule) * 1000 / 5)) < 1e-6 or "area" in rule.where, key
    assert R.LAYERS["capm"].spec == (89, 44)
    assert R.pin_layer("met3").spec == (70, 16)
    assert R.label_layer("li1").spec == (67, 5)
