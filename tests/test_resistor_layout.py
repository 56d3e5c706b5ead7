"""The res_high_po drawing: geometry without tools, then (marked flow) the real tools on test cells.

Flow part, with the shared batch runners of tests/flowtools.py: Magic drc(full) over all cells in one
process, Magic extraction of all cells in a separate process (after `drc style drc(full)` in the same
session Magic 8.3.629 extracts no res_high_po at all: pinned below by
test_extraction_after_drc_full_drops_the_resistor), KLayout's sky130A_mr deck over a wrapper cell placing
every test cell, and the project's Netgen wrapper per cell against PolyResistor.spice inside a .subckt
with the test cell's ports.

Tool facts measured here (Magic 8.3.629, Netgen 1.5.321):
- a res_high_po of a characterised width extracts as the kit's fixed-width name with l only, e.g.
  `sky130_fd_pr__res_high_po_0p35 l=30`; l = POLYRES length = the dataclass L;
- Netgen does not match that against the generic `sky130_fd_pr__res_high_po W=.. L=..`, so
  PolyResistor.spice writes the fixed-width name with L, which matches the extraction as it is;
- the third terminal is the substrate under the resistor: the net of the p+ taps round it (BODY here).
A missing tool, file, report or result line is a failure, never a skip.
"""
from __future__ import annotations

import pytest

from flowtools import (TOLERANCE_CASES, Batch, assert_tolerance_case, items_by_cell, klayout_items, lvs,
                       lvs_report, magic_drc, magic_extract, parse_extracted, run_batch, run_magic, write_library)
from orsum.devices.params import ParameterError
from orsum.devices.resistor import RES_HIGH_PO_WIDTHS_UM, PolyResistor
from orsum.devices.resistor_layout import (HEAD_NM, RES_PORTS, draw_res_high_po,
                                           implant_cover, kit_fixed_width_resistors, res_schematic, res_test_cell)
from orsum.layout.builder import Builder
from orsum.layout.checks import generator_rule_errors
from orsum.layout.geometry import LayoutRuleError, Rect
from orsum.pdk import layers as R
from orsum.signoff.verdict import SignoffError

# (device, drawn vertically)
CASES: dict[str, tuple[PolyResistor, bool]] = {
    "r035_l30": (PolyResistor("r035_l30", 0.35, 30.0), True),      # the spine's RB
    "r069_l17": (PolyResistor("r069_l17", 0.69, 17.0), False),     # the spine's loads, drawn horizontally
    "r035_l1": (PolyResistor("r035_l1", 0.35, 1.0), True),         # a short one
    "r069_l0p51": (PolyResistor("r069_l0p51", 0.69, 0.51), False),  # the shortest drawable (body 0.35)
}
BAD_POLY_CELL = "bad_res_poly"   # unrelated poly 0.40 from the resistor's poly (poly.9 asks 0.48)
NO_TAP_CELL = "res_no_tap"       # no tap: the third terminal is the bare substrate, no port


# ==================================================================================================
# Geometry (no tools)
# ==================================================================================================
def _nm(um: float) -> int:
    return round(um * 1000)


@pytest.mark.parametrize("name", sorted(CASES))
def test_drawing_dimensions(name):
    res, vertical = CASES[name]
    b = Builder("t")
    lay = draw_res_high_po(b, res, 1000, -2000, vertical=vertical)
    along = (lambda r: r.h) if vertical else (lambda r: r.w)
    across = (lambda r: r.w) if vertical else (lambda r: r.h)
    # POLYRES is L long (Magic extracts l = body + 0.16 = POLYRES length) and W wide.
    assert along(lay.polyres) == _nm(res.l_um) and across(lay.polyres) == _nm(res.w_um)
    assert along(lay.body) == _nm(res.l_um) - 160
    assert along(lay.poly) == _nm(res.l_um) - 160 + 2 * 2160 and across(lay.poly) == _nm(res.w_um)
    assert all(along(h) == HEAD_NM == 2160 for h in lay.heads)
    # licon slots 0.19 x 2.0, 0.08 inside each head on every side (licon.1b/1c, Magic's own output)
    slots = [s for s in b.shapes if s.layer == "licon"]
    assert slots and all(sorted((s.w, s.h)) == [190, 2000] for s in slots)
    for s in slots:
        assert any(h.grown(-80).contains(s) for h in lay.heads), s
    # terminals: met1 over each head
    for key, head in zip(("A", "B"), lay.heads):
        t = lay.terminals[key]
        assert t.layer == "met1" and (t.x0, t.y0, t.x1, t.y1) == (head.x0, head.y0, head.x1, head.y1)
    a, c = lay.terminals["A"], lay.terminals["B"]
    assert (a.y0 < c.y0) if vertical else (a.x0 < c.x0)
    # implants as the kit's Magic output draws them
    imp = lay.implants
    assert imp["npc"].contains(lay.poly.grown(95).on("npc")) and imp["psdm"].contains(lay.poly.grown(110).on("psdm"))
    assert imp["rpm"].contains(lay.poly.grown(200).on("rpm")) and min(imp["rpm"].w, imp["rpm"].h) >= 1270
    assert lay.keepout.contains(lay.poly.grown(480).on("keepout"))
    assert lay.keepout.contains(imp["rpm"].grown(325).on("keepout"))
    assert generator_rule_errors(b) == []


@pytest.mark.parametrize("w,slots", [(0.35, 1), (0.69, 1), (1.41, 2), (2.85, 4), (5.73, 8)])
def test_every_kit_width_draws_with_its_slot_count(w, slots):
    b = Builder("t")
    draw_res_high_po(b, PolyResistor("r", w, 2.0))
    assert len([s for s in b.shapes if s.layer == "licon"]) == 2 * slots
    assert generator_rule_errors(b) == []


@pytest.mark.parametrize("l_um,ok", [(0.50, False), (0.505, False), (0.51, True), (0.515, True)])
def test_shortest_body_is_0p35(l_um, ok):
    # Magic's xhrpoly width rule (0.35, poly.1a) applies to the body's length L - 0.16 as well, so the
    # dataclass refuses L < 0.51 and the drawing refuses a body under 0.35 on its own.
    if ok:
        draw_res_high_po(Builder("t"), PolyResistor("r", 0.35, l_um))
    else:
        with pytest.raises(ParameterError, match="l_um"):
            PolyResistor("r", 0.35, l_um)
        short = object.__new__(PolyResistor)
        for field, value in (("name", "r"), ("w_um", 0.35), ("l_um", l_um)):
            object.__setattr__(short, field, value)
        with pytest.raises(LayoutRuleError, match="poly.1a"):
            draw_res_high_po(Builder("t"), short)


@pytest.mark.parametrize("gap,ok", [(205, False), (210, True), (215, True)])
def test_implant_cover_needs_poly2_between_resistors(gap, ok):
    b = Builder("t")
    r1 = draw_res_high_po(b, PolyResistor("a", 0.69, 2.0), 0, 0, vertical=False, implants=False)
    r2 = draw_res_high_po(b, PolyResistor("c", 0.35, 2.0), 0, 690 + gap, vertical=False, implants=False)
    if ok:
        cover = implant_cover(b, [r1, r2], "cover")
        assert cover["rpm"].contains(Rect("rpm", 0, 0, r1.poly.x1, r2.poly.y1).grown(200))
        assert generator_rule_errors(b) == []
    else:
        with pytest.raises(LayoutRuleError, match="poly.2"):
            implant_cover(b, [r1, r2], "cover")


def test_implant_cover_refuses_mixed_orientation():
    b = Builder("t")
    r1 = draw_res_high_po(b, PolyResistor("a", 0.69, 2.0), 0, 0, vertical=False, implants=False)
    r2 = draw_res_high_po(b, PolyResistor("c", 0.69, 2.0), 0, 5000, vertical=True, implants=False)
    with pytest.raises(LayoutRuleError, match="orientation"):
        implant_cover(b, [r1, r2], "cover")


def test_every_coordinate_on_grid_and_gds_layers():
    b, _ = res_test_cell(CASES["r069_l17"][0], "g", vertical=False)
    cell = b.cell()
    for poly in cell.polygons:
        for x, y in poly.points:
            assert abs(x * 1000 / 5 - round(x * 1000 / 5)) < 1e-6 and abs(y * 1000 / 5 - round(y * 1000 / 5)) < 1e-6
    layers = {(p.layer, p.datatype) for p in cell.polygons}
    # poly, POLYRES, RPM, PSDM, NPC, licon, li1, mcon, met1 (the layers Magic's cifinput reads), and a tap
    for spec in ((66, 20), (66, 13), (86, 20), (94, 20), (95, 20), (66, 44), (67, 20), (67, 44), (68, 20), (65, 44)):
        assert spec in layers, spec
    assert R.LAYERS["polyres"].spec == (66, 13) and R.LAYERS["rpm"].spec == (86, 20)


def test_kit_fixed_width_names_cover_the_dataclass_widths():
    widths = kit_fixed_width_resistors()
    assert sorted(widths.values()) == sorted(RES_HIGH_PO_WIDTHS_UM)
    assert widths["sky130_fd_pr__res_high_po_0p35"] == 0.35
    for w in RES_HIGH_PO_WIDTHS_UM:        # the name PolyResistor.spice writes is the kit's for that width
        assert widths[PolyResistor("r", w, 2.0).model] == w


# ==================================================================================================
# Flow
# ==================================================================================================
def _bad_poly_cell() -> Builder:
    b, lay = res_test_cell(PolyResistor("rb", 0.69, 2.0), BAD_POLY_CELL, vertical=True)
    p = lay.poly
    b.box("poly", p.x0 - 400 - 150, p.y0, p.x0 - 400, p.y1, "planted_poly")
    return b


def _no_tap_cell() -> Builder:
    b = Builder(NO_TAP_CELL)
    lay = draw_res_high_po(b, PolyResistor("rn", 0.35, 2.0))
    b.pin("met1", lay.terminals["A"], "A")
    b.pin("met1", lay.terminals["B"], "B")
    b.set_boundary(b.bbox().grown(300).on("prBoundary"))
    return b


@pytest.fixture(scope="module")
def flow(tmp_path_factory) -> Batch:
    builders = [res_test_cell(res, name, vertical)[0] for name, (res, vertical) in CASES.items()]
    builders += [_bad_poly_cell(), _no_tap_cell()]
    return run_batch(builders, tmp_path_factory.mktemp("resistor_flow"), "ORSUM_RES")


@pytest.mark.flow
@pytest.mark.parametrize("name", sorted(CASES))
def test_magic_drc_full_clean(flow, name):
    flow.assert_magic_clean(name)


@pytest.mark.flow
@pytest.mark.parametrize("name", sorted(CASES))
def test_klayout_drc_clean(flow, name):
    flow.assert_klayout_clean(name)


@pytest.mark.flow
def test_planted_poly_too_close_is_caught(flow):
    assert flow.drc[BAD_POLY_CELL] >= 1
    assert any("poly.9" in w or "rpm.7" in w for w in flow.why[BAD_POLY_CELL]), flow.why[BAD_POLY_CELL]
    # KLayout's deck has no poly.9 / rpm.7 check (only rpm.1a and rpm.2): Magic alone guards it.
    assert flow.items.get(BAD_POLY_CELL, []) == []


@pytest.mark.flow
@pytest.mark.parametrize("name", sorted(CASES))
def test_extraction_gives_the_kit_resistor_with_dataclass_l(flow, name):
    res, _ = CASES[name]
    ports, devices = parse_extracted(flow.extracted[name], name)
    assert ports == list(RES_PORTS)
    assert len(devices) == 1, devices
    (d,) = devices
    expected = {round(w, 2): n for n, w in kit_fixed_width_resistors().items()}[round(res.w_um, 2)]
    assert d["model"] == expected and "w" not in d
    assert float(d["l"]) == pytest.approx(res.l_um, abs=1e-6)
    assert sorted(d["nodes"][:2]) == ["A", "B"]
    assert d["nodes"][2] == "BODY", "the body terminal is the net of the p+ tap beside the resistor"


@pytest.mark.flow
def test_without_a_tap_the_body_is_the_bare_substrate(flow):
    ports, devices = parse_extracted(flow.extracted[NO_TAP_CELL], NO_TAP_CELL)
    assert ports == ["A", "B"] and len(devices) == 1
    assert devices[0]["nodes"][2] not in ports


def _lvs(flow: Batch, name: str, schem_text: str, tag: str):
    return lvs(flow.extracted[name], schem_text, name, flow.root / "lvs" / f"{name}_{tag}")


@pytest.mark.flow
@pytest.mark.parametrize("name", sorted(CASES))
def test_lvs_matches_polyresistor_spice(flow, name):
    result = _lvs(flow, name, res_schematic(CASES[name][0], name), "own")
    assert result.passed, lvs_report(result)


@pytest.mark.flow
def test_extraction_does_not_match_the_generic_name(flow):
    # Why PolyResistor.spice writes the fixed-width name: the generic name with W= does not match.
    name = "r035_l30"
    schem = f".subckt {name} A B BODY\nXr A B BODY sky130_fd_pr__res_high_po W=0.35 L=30\n.ends\n"
    result = _lvs(flow, name, schem, "generic")
    assert not result.passed and "final_match" in result.failed_terms(), lvs_report(result)


@pytest.mark.flow
@pytest.mark.parametrize("factor,ok", TOLERANCE_CASES)
def test_lvs_length_tolerance_both_sides(flow, factor, ok):
    name = "r069_l17"
    res = CASES[name][0]
    other = PolyResistor(res.name, res.w_um, round(res.l_um * factor, 3))
    assert_tolerance_case(_lvs(flow, name, res_schematic(other, name), f"l{factor}"), ok)


@pytest.mark.flow
def test_lvs_catches_width_and_body(flow):
    name = "r069_l17"
    wide = PolyResistor(name, 1.41, 17.0)
    assert not _lvs(flow, name, res_schematic(wide, name), "w141").passed
    body_a = f".subckt {name} A B BODY\n{CASES[name][0].spice('A', 'B', 'A')}\n.ends\n"
    assert not _lvs(flow, name, body_a, "bodyA").passed


@pytest.mark.flow
def test_extraction_after_drc_full_drops_the_resistor(tmp_path):
    # Why extraction runs in its own Magic process: after `drc style drc(full)` in the same session the
    # extracted netlist has no res_high_po (Magic 8.3.629).
    name = "r035_l1"
    gds = write_library([res_test_cell(CASES[name][0], name, True)[0]], tmp_path / "one.gds")
    paths = magic_extract(gds, [name], tmp_path / "both", steps=("drc", "extract"))
    _, devices = parse_extracted(paths[name], name)
    assert devices == []
    # the control: the same cell in a process of its own extracts the resistor
    paths = magic_extract(gds, [name], tmp_path / "alone")
    assert len(parse_extracted(paths[name], name)[1]) == 1


@pytest.mark.flow
def test_missing_inputs_fail(tmp_path):
    # The batch runners of tests/flowtools.py fail on a missing GDS (the sign-off wrappers' gates have tests
    # of their own in test_signoff_*, which do not cover these runners).
    absent = tmp_path / "absent.gds"
    run = run_magic(("drc",), absent, ["x"], tmp_path / "absent")
    assert run.status == 2 and run.returncode == 2 and not run.ok, run.output[-2000:]
    with pytest.raises(AssertionError, match="no GDS file"):
        magic_drc(absent, ["x"], tmp_path / "drc")
    with pytest.raises(AssertionError, match="no GDS file"):
        magic_extract(absent, ["x"], tmp_path / "ext")
    # a cell missing from a real GDS: Magic's own check, and the pre-check before it
    gds = write_library([res_test_cell(CASES["r035_l1"][0], "r035_l1", True)[0]], tmp_path / "one.gds")
    run = run_magic(("drc", "extract"), gds, ["r035_l1", "nocell"], tmp_path / "nocell")
    assert run.status == 4 and not run.ok and "ORSUM_DRC" not in run.output, run.output[-2000:]
    with pytest.raises(AssertionError, match="nocell"):
        magic_drc(gds, ["r035_l1", "nocell"], tmp_path / "drc2")
    # a garbled GDS: the pre-check refuses it
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(gds.read_bytes()[: gds.stat().st_size // 2])
    with pytest.raises(AssertionError):
        magic_extract(garbled, ["r035_l1"], tmp_path / "ext2")
    with pytest.raises(AssertionError, match="no GDS file"):
        klayout_items(absent, "ORSUM_RES", tmp_path / "klayout")
    with pytest.raises(SignoffError, match="no KLayout report"):
        items_by_cell(tmp_path / "absent.lyrdb")
    with pytest.raises(AssertionError, match="no extracted netlist"):
        parse_extracted(tmp_path / "absent.spice", "r035_l1")
    schem = res_schematic(CASES["r035_l1"][0], "r035_l1")
    assert not lvs(tmp_path / "absent.spice", schem, "r035_l1", tmp_path / "lvs").passed
