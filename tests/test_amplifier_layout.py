"""The amplifier layout (orsum.cells.amplifier_layout.draw_amplifier): the drawing's own checks, no EDA tool.

The project's sign-off flow (orsum.signoff.flow) signs the amplifier off with the real tools (both DRC
decks, extraction, LVS with the port order, the prBoundary); here: pins in the schematic's port order,
the boundary, the area, the generator's own rule checks, the mirror-symmetric halves, the common-centroid
pair, the pair row's drain buses kept below wide-metal size, and the floorplan refusing a changed netlist
or a device moved into another net's shapes (Router.check_nets) instead of drawing a short.
"""
from __future__ import annotations

from layout_checks import assert_on_grid, assert_pins_at_the_edges

import pytest

import orsum.cells.amplifier_layout as AL
from orsum.cells.amplifier import PORTS, AmplifierCell
from orsum.cells.amplifier_layout import EXPECTED_INSTANCES, WIDE_M2_NM, _pair_row, draw_amplifier
from orsum.cells.layout_result import CellLayout
from orsum.cells.netlist import Instance
from orsum.cells.spine_layout import draw_pair_row, pair_pattern
from orsum.devices.mosfet import Mosfet
from orsum.devices.resistor import PolyResistor
from orsum.layout.builder import Builder
from orsum.layout.checks import generator_rule_errors
from orsum.layout.geometry import LayoutRuleError, Rect
from orsum.pdk import layers as R
from orsum.spec.specification import load_specification

CELL = AmplifierCell()
# The lead's floorplan budget for the amplifier inside the slice (not a specification limit: the
# specification's own limit, the whole slice's area, is read from the specification below).
AMPLIFIER_BUDGET_MM2 = 0.005
NETS = {"VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "XP", "XN", "VCAS", "TAIL", "BIAS"}


@pytest.fixture(scope="module")
def amp() -> CellLayout:
    return draw_amplifier(CELL)


def _xy(r: Rect) -> tuple[int, int, int, int]:
    return (r.x0, r.y0, r.x1, r.y1)


def _mirror(r: Rect, axis2: int) -> tuple[int, int, int, int]:
    """r mirrored about the vertical line x = axis2 / 2 (nm)."""
    return (axis2 - r.x1, r.y0, axis2 - r.x0, r.y1)


def _named(b: Builder, name: str) -> Rect:
    found = [s for s in b.shapes if s.name == name]
    assert len(found) == 1, f"{len(found)} shapes named {name}"
    return found[0]


def _geometry(b: Builder, prefix: str, axis2: int | None = None) -> list[tuple]:
    """Layer and corners of every shape of one device (names starting with prefix), mirrored if axis2."""
    return sorted((s.layer,) + (_mirror(s, axis2) if axis2 is not None else _xy(s))
                  for s in b.shapes if s.name.startswith(prefix + "."))


# ==================================================================================================
# Pins, boundary, area
# ==================================================================================================
def test_pins_match_the_ports_in_order(amp):
    assert list(amp.pins) == list(PORTS) == list(CELL.ports), "pins are written in the schematic's port order"
    assert [net for net, _ in amp.builder.pins] == list(PORTS)
    assert amp.ports == tuple(PORTS)
    assert_pins_at_the_edges(amp)


def test_inputs_enter_at_the_sides_and_outputs_leave_at_the_top(amp):
    bx0, by0, bx1, by1 = amp.boundary
    inp, inn = amp.pins["INP"][0][1], amp.pins["INN"][0][1]
    outp, outn = amp.pins["OUTP"][0][1], amp.pins["OUTN"][0][1]
    assert inp[0] == bx0 and inn[2] == bx1
    assert outp[3] == by1 and outn[3] == by1
    # the inputs' pins lie well away from the outputs' (more than a third of the cell's height below)
    assert max(inp[3], inn[3]) < by1 - (by1 - by0) / 3


def test_boundary_holds_everything(amp):
    b = amp.builder
    assert b.boundary is not None and amp.boundary == b.boundary.bbox_um
    assert (b.boundary.x0, b.boundary.y0) == (0, 0), "the boundary's lower-left corner is the origin"
    assert b.boundary.contains(b.bbox().on("prBoundary"))
    assert any((p.layer, p.datatype) == (235, 4) for p in amp.cell.polygons)
    assert amp.cell.references == []


def test_area_is_below_the_budget(amp):
    area_mm2 = amp.area_um2 * 1e-6
    assert area_mm2 < AMPLIFIER_BUDGET_MM2
    assert load_specification().row("area").limit.passes(area_mm2)


def test_every_coordinate_on_grid(amp):
    assert_on_grid(amp)


def test_internal_nets_are_labelled(amp):
    # The extraction names these nets (the datasheet's P/N capacitance pairs read XP and XN).
    labelled = {lab.text for lab in amp.cell.labels}
    assert {"XP", "XN", "VCAS", "TAIL", "BIAS"} <= labelled


# ==================================================================================================
# The drawing's own rules
# ==================================================================================================
def test_generator_rule_checks(amp):
    assert generator_rule_errors(amp.builder) == []


def test_routes_of_different_nets_never_touch(amp):
    shapes = [(s.name.split(".")[0], s) for s in amp.builder.shapes
              if s.layer in R.METAL_RULES and s.name.split(".")[0] in NETS]
    assert {n for n, _ in shapes} == NETS
    for i, (na, a) in enumerate(shapes):
        for nb, c in shapes[i + 1:]:
            if na != nb and a.layer == c.layer:
                assert a.spacing(c) >= round(R.METAL_RULES[a.layer][1] * 1000), (na, a, nb, c)


def test_no_wide_met2_in_the_drawing(amp):
    # met2.3b asks 0.28 um round met2 wider than 3 um; the drawing has none (the pair's buses are cut).
    assert max(min(s.w, s.h) for s in amp.builder.on_layer("met2")) <= WIDE_M2_NM


def _bus_heights(finger_um: float) -> tuple[tuple[int, int], tuple[int, int]]:
    dev = Mosfet("MI", "nfet", round(finger_um * 8, 6), 0.15, 8)
    spine, cut = Builder("a"), Builder("b")
    rows = draw_pair_row(spine, dev, dev, "MI"), _pair_row(cut, dev, dev, "MI")
    return tuple((r.drain_bus["A"].h, r.drain_bus["B"].h) for r in rows)      # type: ignore[return-value]


# Bus heights step with the contact count: 2.87 um at 7.425 um fingers, 3.05 um at 7.43 um.
@pytest.mark.parametrize("finger_um,cut", [(7.425, False), (7.43, True), (8.0, True), (4.0, False)])
def test_pair_row_buses_are_cut_only_past_the_wide_limit(finger_um, cut):
    spine, ours = _bus_heights(finger_um)
    if cut:
        assert max(spine) > WIDE_M2_NM and ours == (WIDE_M2_NM, WIDE_M2_NM)
    else:
        assert max(spine) <= WIDE_M2_NM and ours == spine


def test_cut_buses_keep_their_vias_inside():
    dev = CELL.input_pair
    b = Builder("row")
    mip, mn = (Mosfet(k, "nfet", dev.w_um, dev.l_um, dev.nf) for k in ("MIP", "MIN"))
    row = _pair_row(b, mip, mn, "MI")
    for o in ("A", "B"):
        bus = row.drain_bus[o]
        vias = [s for s in b.shapes if s.name.startswith(f"MI.D{o}.via") and s.layer == "via"]
        assert len(vias) >= dev.nf // 2
        assert all(bus.contains(v.on("met2")) for v in vias)
        assert all(row.roles[s.name] == o for s in b.shapes
                   if s.name.startswith(f"MI.D{o}") and s.layer in R.METAL_RULES)
    assert generator_rule_errors(b) == []


# ==================================================================================================
# Layout practice
# ==================================================================================================
@pytest.mark.parametrize("p,n", [("MCP", "MCN"), ("RLP", "RLN"), ("MTa", "MTb"), ("RB1", "RB2")])
def test_the_halves_mirror_each_other(amp, p, n):
    b = amp.builder
    axis2 = b.boundary.x0 + b.boundary.x1
    mine, twin = _geometry(b, p, axis2), _geometry(b, n)
    assert mine and mine == twin, f"{n} is not {p} mirrored about the cell's centre line"


def test_the_halves_are_not_trivially_equal(amp):
    # the comparison above would pass on two empty or unshifted sets: the P shapes lie left of the axis
    b = amp.builder
    axis = (b.boundary.x0 + b.boundary.x1) / 2
    for p in ("MCP", "RLP", "MTa", "RB1"):
        xs = [s.cx for s in b.shapes if s.name.startswith(p + ".")]
        assert xs and max(xs) < axis


def test_routes_of_the_halves_mirror(amp):
    b = amp.builder
    axis2 = b.boundary.x0 + b.boundary.x1
    for p, n in (("OUTN", "OUTP"), ("INP", "INN")):
        (_, a), (_, c) = amp.pins[p][0], amp.pins[n][0]
        w = axis2 / 1000
        assert (w - a[2], a[1], w - a[0], a[3]) == pytest.approx(c), (p, n)
    # OUTN / OUTP risers and the XP / XN straps: mirror images in x
    for p, n, layer in (("OUTN", "OUTP", "met2"), ("XP", "XN", "met3")):
        xs_p = sorted((axis2 - s.x1, axis2 - s.x0) for s in b.on_layer(layer) if s.name.startswith(p + "."))
        xs_n = sorted((s.x0, s.x1) for s in b.on_layer(layer) if s.name.startswith(n + "."))
        assert xs_p and xs_p == xs_n, (p, n)


def test_input_pair_is_common_centroid(amp):
    b = amp.builder
    pattern = pair_pattern(CELL.input_pair.nf)
    gates = {g: _named(b, f"MI.gate{g}") for g in range(2 * len(pattern))}
    cx = {o: [gates[g].cx for g in gates if pattern[g // 2] == o] for o in "AB"}
    assert len(cx["A"]) == len(cx["B"]) == CELL.input_pair.nf
    centroid = {o: sum(v) / len(v) for o, v in cx.items()}
    centre = (b.boundary.x0 + b.boundary.x1) / 2
    assert centroid["A"] == pytest.approx(centroid["B"]) == pytest.approx(centre, abs=5)


def test_guard_ring_surrounds_every_mosfet(amp):
    b = amp.builder
    taps = [s for s in b.shapes if s.name.startswith("ring.") and s.layer == "tap"]
    ring = Rect("bbox", min(s.x0 for s in taps), min(s.y0 for s in taps), max(s.x1 for s in taps),
                max(s.y1 for s in taps))
    for s in b.shapes:
        if s.layer == "diff":
            assert ring.contains(s.on("bbox")), s.name
    assert all(s.layer != "nwell" for s in b.shapes), "an all-NMOS cell draws no n-well"


def test_drawn_sizes_follow_the_dataclass(amp):
    b = amp.builder
    assert _named(b, "RB1.polyres").w == round(CELL.bias_resistor_top.l_um * 1000)
    assert _named(b, "RB2.polyres").h == round(CELL.bias_resistor_bottom.w_um * 1000)
    assert _named(b, "RLN.polyres").w == round(CELL.load.l_um * 1000)
    assert _named(b, "RLP.polyres").h == round(CELL.load.w_um * 1000)
    assert _named(b, "MI.diff").h == round(CELL.input_pair.finger_w_um * 1000)
    for k, dev in (("MCP", CELL.cascode), ("MB", CELL.bias_diode)):
        gates = [s for s in b.shapes if s.name.startswith(f"{k}.gate") and s.layer == "poly" and "bar" not in s.name]
        assert len(gates) == dev.nf and all(g.w == round(dev.l_um * 1000) for g in gates)
    mt = [s for s in b.shapes if s.name.startswith(("MTa.gate", "MTb.gate")) and "bar" not in s.name]
    assert len(mt) == CELL.tail.nf


# ==================================================================================================
# The floorplan refuses what it cannot draw
# ==================================================================================================
class _Rewired(AmplifierCell):
    """An amplifier whose MIP drain is moved to OUTN (no cascode in that half): the floorplan must refuse."""

    def instances(self) -> list[Instance]:
        out = []
        for inst in super().instances():
            if inst.name == "MIP":
                inst = Instance(inst.device, ("OUTN",) + inst.nets[1:])
            out.append(inst)
        return out


def test_changed_netlist_is_refused():
    with pytest.raises(LayoutRuleError, match="MIP.d and MCP.s"):
        draw_amplifier(_Rewired())
    assert sorted(i.name for i in CELL.instances()) == sorted(EXPECTED_INSTANCES)


def test_unequal_bias_resistors_are_refused():
    with pytest.raises(LayoutRuleError, match="RB1 and RB2"):
        draw_amplifier(AmplifierCell(bias_resistor_bottom=PolyResistor("RB2", 0.35, 20.0)))


def _moved(monkeypatch, who: str, dx: int, dy: int) -> None:
    """Place device `who` (dx, dy) nm away from where the floorplan puts it."""
    orig = AL.place

    def place(b, name, draw, x, y, fx=False, fy=False):
        return orig(b, name, draw, x + (dx if name == who else 0), y + (dy if name == who else 0), fx, fy)
    monkeypatch.setattr(AL, "place", place)


def _mb_to_tail_gap(amp: CellLayout) -> int:
    b = amp.builder
    return _named(b, "MI.TAIL").y0 - _named(b, "MB.D").y1


def test_the_bias_diode_sits_one_gap_below_the_tail_bar(amp):
    assert 140 <= _mb_to_tail_gap(amp) <= 180


@pytest.mark.parametrize("margin,ok", [(0, True), (-5, False), (-400, False)])
def test_a_device_moved_into_another_net_is_refused(amp, monkeypatch, margin, ok):
    # MB's drain strap (BIAS) moved up to `margin` nm short of met1.2 (0.14 um) from the pair's TAIL bar.
    dy = _mb_to_tail_gap(amp) - round(R.M1_S * 1000) - margin
    _moved(monkeypatch, "MB", 0, dy)
    if ok:
        assert list(draw_amplifier(CELL).pins) == list(PORTS)
    else:
        with pytest.raises(LayoutRuleError, match="nets too close: .*BIAS.*TAIL|nets too close: .*TAIL.*BIAS"):
            draw_amplifier(CELL)


def test_a_tail_half_moved_onto_the_bias_diode_is_refused(monkeypatch):
    _moved(monkeypatch, "MTa", 300, 0)
    with pytest.raises(LayoutRuleError, match="nets too close"):
        draw_amplifier(CELL)


# Other sizes the same floorplan draws.
VARIANTS = {
    "load_8": AmplifierCell(load=PolyResistor("RL", 1.41, 8.0)),
    "pair_32": AmplifierCell(input_pair=Mosfet("MI", "nfet", 256.0, 0.15, 32)),
    "cascode_24": AmplifierCell(cascode=Mosfet("MC", "nfet", 192.0, 0.15, 24)),
    "fingers_6": AmplifierCell(input_pair=Mosfet("MI", "nfet", 264.0, 0.15, 44)),
}


@pytest.mark.parametrize("name", sorted(VARIANTS))
def test_variants_draw_cleanly(name):
    res = draw_amplifier(VARIANTS[name])
    assert generator_rule_errors(res.builder) == []
    assert list(res.pins) == list(PORTS)
    assert max(min(s.w, s.h) for s in res.builder.on_layer("met2")) <= WIDE_M2_NM


def test_an_odd_tail_finger_count_draws_as_unequal_halves():
    # Fault F1's quarter tail (5 fingers) must still draw, so that the specification check (not the
    # generator) is what catches it: half a takes the extra finger.
    import dataclasses
    from orsum.cells.amplifier_layout import _half
    cell = dataclasses.replace(AmplifierCell(), tail=Mosfet("MT", "nfet", w_um=40.0, l_um=0.5, nf=5))
    assert draw_amplifier(cell).ports == PORTS          # drawn, nets checked (Router.check_nets)
    a, b = _half(cell.tail, "a"), _half(cell.tail, "b")
    assert (a.nf, b.nf) == (3, 2) and a.w_um + b.w_um == cell.tail.w_um and a.finger_w_um == b.finger_w_um == 8.0
    even_a, even_b = _half(AmplifierCell().tail, "a"), _half(AmplifierCell().tail, "b")
    assert (even_a.nf, even_a.w_um) == (even_b.nf, even_b.w_um) == (10, 80.0)
