"""The comparator layout (orsum.cells.comparator_layout.draw_comparator): the drawing's own checks. No EDA
tool runs here; the project's sign-off flow (orsum.signoff.flow) signs the cell off with Magic and KLayout
DRC, extraction and Netgen LVS."""
from __future__ import annotations

from layout_checks import assert_on_grid, assert_pins_at_the_edges

import dataclasses

import pytest

from orsum.cells.comparator import ComparatorCell
from orsum.cells.comparator_layout import (EXPECTED_INSTANCES, P_HALF, draw_comparator, draw_pair_row, pair_fingers,
                                           twin)
from orsum.cells.layout_result import CellLayout
from orsum.cells.netlist import Instance
from orsum.devices.mosfet import Mosfet
from orsum.layout.builder import Builder
from orsum.layout.checks import generator_rule_errors
from orsum.layout.geometry import LayoutRuleError, Rect
from orsum.pdk import layers as R

CELL = ComparatorCell()


@pytest.fixture(scope="module")
def comp() -> CellLayout:
    return draw_comparator(CELL)


def _geometry(b: Builder, prefix: str, axis2: int | None = None) -> list[tuple]:
    """Sorted (layer, x0, y0, x1, y1) of the shapes named prefix.*, mirrored about x = axis2 / 2 if given."""
    out = []
    for s in b.shapes:
        if s.name.startswith(prefix + "."):
            x0, x1 = (axis2 - s.x1, axis2 - s.x0) if axis2 is not None else (s.x0, s.x1)
            out.append((s.layer, x0, s.y0, x1, s.y1))
    return sorted(out)


def _mirror_misses(b: Builder) -> list[str]:
    """P-half devices whose shapes are not their N-half twin's mirrored about the boundary's centre."""
    axis2 = b.boundary.x0 + b.boundary.x1
    return [p for p in P_HALF if p != "MIP" and _geometry(b, p, axis2) != _geometry(b, twin(p))]


# ==================================================================================================
# Pins, boundary, grid
# ==================================================================================================
def test_pins_are_the_ports_in_order(comp):
    assert list(comp.pins) == list(CELL.ports)
    assert [net for net, _ in comp.builder.pins] == list(CELL.ports), "the order pins are written is the port order"
    assert_pins_at_the_edges(comp)


def test_input_and_output_pins_are_mirror_images(comp):
    w = comp.boundary[0] + comp.boundary[2]
    for p, n in (("INP", "INN"), ("OUTN", "OUTP")):
        (_, a), (_, c) = comp.pins[p][0], comp.pins[n][0]
        assert (w - a[2], w - a[0]) == pytest.approx((c[0], c[2])), (p, n)
    (_, a), (_, c) = comp.pins["INP"][0], comp.pins["INN"][0]
    assert (a[1], a[3]) == (c[1], c[3])


def test_boundary_is_set_and_holds_every_shape(comp):
    b = comp.builder
    assert (b.boundary.x0, b.boundary.y0) == (0, 0), "the boundary's lower-left corner is the origin"
    assert comp.boundary == b.boundary.bbox_um
    assert b.boundary.contains(b.bbox().on("prBoundary"))
    assert any((p.layer, p.datatype) == (235, 4) for p in comp.cell.polygons)
    assert comp.cell.references == []
    assert comp.area_um2 == pytest.approx(comp.width_um * comp.height_um)


def test_every_coordinate_on_grid(comp):
    assert_on_grid(comp)


def test_generator_rule_checks(comp):
    # NPC round poly contacts, implants round every diffusion/tap, npc.4: what no DRC deck catches.
    assert generator_rule_errors(comp.builder) == []


def test_every_instance_is_drawn_once(comp):
    names = {s.name.split(".")[0] for s in comp.builder.shapes}
    for inst in EXPECTED_INSTANCES:
        if not inst.startswith("MI"):
            assert inst in names, inst
    assert "MI" in names and sorted(i.name for i in CELL.instances()) == sorted(EXPECTED_INSTANCES)


# ==================================================================================================
# Symmetry and matching
# ==================================================================================================
def test_halves_mirror(comp):
    # Every P-half device's shapes are its N-half twin's mirrored about the cell's vertical centre line.
    assert _mirror_misses(comp.builder) == []
    assert all(_geometry(comp.builder, p) for p in P_HALF if p != "MIP")


@pytest.mark.parametrize("victim", ["MLNN", "MRDP"])
def test_the_mirror_check_sees_one_shape_moved_by_one_grid_step(comp, victim):
    b = Builder("moved")
    b.shapes, b.boundary = list(comp.builder.shapes), comp.builder.boundary
    i = next(k for k, s in enumerate(b.shapes) if s.name.startswith(victim + "."))
    b.shapes[i] = b.shapes[i].moved(5, 0)
    p = victim if victim in P_HALF else twin(victim)
    assert _mirror_misses(b) == [p]


def test_clk_and_inputs_are_routed_as_mirror_images(comp):
    # CLK's met2 and met3 (pin, track under the NMOS, risers, channel tracks, straps to the resets) and
    # the input entries; only the tail's own gate column (met1) lies off the axis.
    b = comp.builder
    axis2 = b.boundary.x0 + b.boundary.x1
    for net, layers in (("CLK", ("met2", "met3")), ):
        shapes = sorted((s.layer, s.x0, s.y0, s.x1, s.y1) for s in b.shapes
                        if s.name.startswith(net + ".") and s.layer in layers)
        mirrored = sorted((l_, axis2 - x1, y0, axis2 - x0, y1) for l_, x0, y0, x1, y1 in shapes)
        assert shapes and shapes == mirrored
    inp = _geometry(b, "INP", axis2)
    inn = _geometry(b, "INN")
    assert [g for g in inp if g[0] == "met3"] == [g for g in inn if g[0] == "met3"]


def test_pair_is_common_centroid(comp):
    b = comp.builder
    fingers = pair_fingers(CELL.input_pair.nf)
    gates = {g: next(s for s in b.shapes if s.name == f"MI.gate{g}") for g in range(len(fingers))}
    cx = {o: [gates[g].cx for g in gates if fingers[g] == o] for o in "AB"}
    assert len(cx["A"]) == len(cx["B"]) == CELL.input_pair.nf
    centre = (b.boundary.x0 + b.boundary.x1) / 2
    assert sum(cx["A"]) / len(cx["A"]) == pytest.approx(centre, abs=5)
    assert sum(cx["B"]) / len(cx["B"]) == pytest.approx(centre, abs=5)


def test_pair_drain_strips_serve_one_finger_each():
    # Every drain strip is an island's end strip beside one gate, so both devices have equal drain
    # junctions; every source strip lies between an A gate and a B gate.
    b = Builder("pair")
    a, c = Mosfet("MIP", "nfet", 12.0, 0.35, 4), Mosfet("MIN", "nfet", 12.0, 0.35, 4)
    row = draw_pair_row(b, a, c, "MI")
    diffs = [s for s in b.shapes if s.layer == "diff"]
    gates = [s for s in b.shapes if s.name.startswith("MI.gate") and s.layer == "poly"]
    strips = {s.name: s for s in b.shapes if s.layer == "met1" and ".sd" in s.name}
    assert len(diffs) == a.nf and len(gates) == 2 * a.nf and len(strips) == 3 * a.nf
    owners = {"A": 0, "B": 0}
    for name, s in strips.items():
        role = row.roles[name]
        beside = [g for g in gates if abs(g.cx - s.cx) < 700]
        if role in ("A", "B"):
            owners[role] += 1
            assert len(beside) == 1, name
        else:
            assert role == "S" and len(beside) == 2, name
    assert owners == {"A": a.nf, "B": a.nf}
    assert generator_rule_errors(b) == []


def test_pair_gate_contacts_are_alike(comp):
    # Each device's gate pads: as many, of the same sizes, on the upper and on the lower row alike.
    b = comp.builder
    fingers = pair_fingers(CELL.input_pair.nf)
    pads = {s.name: s for s in b.shapes if s.layer == "poly" and s.name.startswith("MI.pad")}
    gates = {g: next(s for s in b.shapes if s.name == f"MI.gate{g}") for g in range(len(fingers))}
    sizes: dict[str, list[tuple[int, int, int]]] = {"A": [], "B": []}
    for pad in pads.values():
        g = next(i for i, gate in gates.items() if gate.x0 < pad.cx < gate.x1)
        sizes[fingers[g]].append((pad.w, pad.h, pad.y0))
    assert len(sizes["A"]) == len(sizes["B"]) == CELL.input_pair.nf
    assert sorted(sizes["A"]) == sorted(sizes["B"])


@pytest.mark.parametrize("nf,expected", [(2, "ABBA"), (4, "ABBAABBA"), (6, "ABBAABBAABBA")])
def test_pair_fingers(nf, expected):
    assert pair_fingers(nf) == expected
    assert expected == expected[::-1] and expected.count("A") == expected.count("B")


@pytest.mark.parametrize("nf", [0, 1, 3, 5])
def test_pair_fingers_refuse_odd_counts(nf):
    with pytest.raises(LayoutRuleError):
        pair_fingers(nf)


def test_routes_of_different_nets_keep_their_spacing(comp):
    nets = {"VDD", "VSS", "INP", "INN", "CLK", "OUTP", "OUTN", "TAIL", "DP", "DN", "XP", "XN", "YP", "YN", "GP", "GN"}
    shapes = [(s.name.split(".")[0], s) for s in comp.builder.shapes
              if s.layer in R.METAL_RULES and s.name.split(".")[0] in nets]
    for i, (na, a) in enumerate(shapes):
        for nb, c in shapes[i + 1:]:
            if na != nb and a.layer == c.layer:
                assert a.spacing(c) >= round(R.METAL_RULES[a.layer][1] * 1000), (na, a, nb, c)


def test_obstructions_cover_every_metal_shape(comp):
    b = comp.builder
    for metal in ("li1", "met1", "met2", "met3"):
        x0, y0, x1, y1 = comp.obstructions[metal]
        box = Rect(metal, round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
        assert all(box.contains(s) for s in b.on_layer(metal)), metal
    assert "met4" not in comp.obstructions and "met5" not in comp.obstructions


# ==================================================================================================
# Other sizes, and netlists the floorplan refuses
# ==================================================================================================
# Other sizes the floorplan draws; each also passed Magic and KLayout DRC and Netgen LVS (the project's
# sign-off wrappers) when it was added.
VARIANTS = {
    "pair_nf2": dict(input_pair=Mosfet("MI", "nfet", 6.0, 0.35, 2)),
    "pair_nf6": dict(input_pair=Mosfet("MI", "nfet", 18.0, 0.35, 6)),
    "pair_l05": dict(input_pair=Mosfet("MI", "nfet", 8.0, 0.5, 4)),
    "latch_nf2": dict(latch_n=Mosfet("MLN", "nfet", 4.0, 0.3, 2), latch_p=Mosfet("MLP", "pfet", 4.0, 0.3, 2)),
    "tail_w4": dict(tail=Mosfet("MT", "nfet", 4.0, 0.15, 1)),
    "reset_w2": dict(reset_out=Mosfet("MRX", "pfet", 2.0, 0.15, 1), reset_int=Mosfet("MRD", "pfet", 2.0, 0.15, 1)),
}
REFUSED = {
    "pair_w1": dict(input_pair=Mosfet("MI", "nfet", 2.0, 0.3, 2)),       # 1 um fingers: no room for the drain buses
    # 0.15 gates: strips only 0.26 at this pitch, so the buses need 0.32 and four do not fit 2 um fingers
    "pair_l015": dict(input_pair=Mosfet("MI", "nfet", 8.0, 0.15, 4)),
}


@pytest.mark.parametrize("name", sorted(VARIANTS))
def test_variants_draw_cleanly(name):
    res = draw_comparator(ComparatorCell(name=f"c_{name}", **VARIANTS[name]))
    assert generator_rule_errors(res.builder) == []
    assert list(res.pins) == list(CELL.ports)
    assert _mirror_misses(res.builder) == []


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_undrawable_sizes_are_refused(name):
    with pytest.raises(LayoutRuleError):
        draw_comparator(ComparatorCell(**REFUSED[name]))


class _Rewired(ComparatorCell):
    """A comparator whose MLNP drain is moved to XN: the floorplan must refuse, not mis-wire."""

    def instances(self) -> list[Instance]:
        return [Instance(i.device, ("XN",) + i.nets[1:]) if i.name == "MLNP" else i for i in super().instances()]


class _Unmatched(ComparatorCell):
    """A comparator whose N-half latch NMOS is wider than its P-half twin."""

    def instances(self) -> list[Instance]:
        return [Instance(dataclasses.replace(i.device, w_um=2.5), i.nets) if i.name == "MLNN" else i
                for i in super().instances()]


class _Extra(ComparatorCell):
    """A comparator with one device the floorplan does not know."""

    def instances(self) -> list[Instance]:
        return super().instances() + [Instance(Mosfet("MX", "nfet", 1.0, 0.15), ("XP", "CLK", "VSS", "VSS"))]


@pytest.mark.parametrize("cls,match", [(_Rewired, "latch node"), (_Unmatched, "differ in size"), (_Extra, "instances")])
def test_changed_netlist_is_refused(cls, match):
    with pytest.raises(LayoutRuleError, match=match):
        draw_comparator(cls())
