"""The spine layout (orsum.cells.spine_layout.draw_spine): the drawing's own checks, then (marked flow) the
real tools on what the project's sign-off flow does not check itself.

The flow (`make signoff`, orsum.signoff.flow) signs the spine off: Magic and KLayout DRC, extraction,
Netgen LVS with the port order; tests/test_faults.py plants the fixed faults (met1 bridge, missing via,
spacing cut, W past the LVS tolerance, swapped ports) on copies and runs that flow on them. Here: the
spine extracted by the flow's own extraction wrapper (LVS, C and R+C views), for the facts the flow
does not check (the order pins are written is the extracted port order, the extracted devices are the
dataclass's, P/N halves see the same parasitics, the R+C view holds resistances), and the other sizes
the floorplan draws, checked by both DRC decks and LVS with the shared batch runners of
tests/flowtools.py. Magic names the load and bias resistors by the kit's fixed-width names, which
PolyResistor.spice writes too (see test_resistor_layout). A missing tool is a failure, never a skip.
"""
from __future__ import annotations

from layout_checks import assert_on_grid, assert_pins_at_the_edges

import re
from pathlib import Path

import pytest

from flowtools import Batch, lvs, lvs_report, parse_extracted, run_batch
from orsum.cells.layout_result import CellLayout
from orsum.cells.netlist import Instance
from orsum.cells.spine import PORTS, SpineCell
from orsum.cells.spine_layout import EXPECTED_INSTANCES, draw_spine, pair_pattern
from orsum.devices.mim import MimCap
from orsum.devices.mosfet import Mosfet
from orsum.devices.resistor import PolyResistor
from orsum.devices.resistor_layout import kit_fixed_width_resistors
from orsum.layout.builder import Builder
from orsum.layout.checks import generator_rule_errors
from orsum.layout.geometry import LayoutRuleError, Rect
from orsum.pdk import layers as R
from orsum.signoff.extract import Extraction, extract
from orsum.spec.specification import load_specification

CELL = SpineCell()
# The lead's floorplan budget for the spine inside the slice (not a specification limit; the
# specification's own limit, the whole slice's area, is read from the specification below).
SPINE_BUDGET_MM2 = 0.008


@pytest.fixture(scope="module")
def spine() -> CellLayout:
    return draw_spine(CELL)


def _mirror(r: Rect, axis2: int) -> tuple[int, int, int, int]:
    """r mirrored about the vertical line x = axis2 / 2 (nm)."""
    return (axis2 - r.x1, r.y0, axis2 - r.x0, r.y1)


def _named(b: Builder, name: str) -> Rect:
    found = [s for s in b.shapes if s.name == name]
    assert len(found) == 1, f"{len(found)} shapes named {name}"
    return found[0]


# ==================================================================================================
# Drawing checks (no tools)
# ==================================================================================================
def test_boundary_and_area(spine):
    b = spine.builder
    x0, y0, x1, y1 = spine.boundary
    assert (x1 - x0) * (y1 - y0) == pytest.approx(spine.area_um2)
    assert spine.boundary == b.boundary.bbox_um
    # every shape inside the boundary
    assert b.boundary.contains(b.bbox().on("prBoundary"))
    area_mm2 = spine.area_um2 * 1e-6
    assert load_specification().row("area").limit.passes(area_mm2)
    assert area_mm2 < SPINE_BUDGET_MM2


def test_cell_is_flat_and_has_the_boundary_layer(spine):
    assert spine.cell.references == []
    assert any((p.layer, p.datatype) == (235, 4) for p in spine.cell.polygons)


def test_pins_on_pin_purpose_with_labels_at_the_edges(spine):
    assert list(spine.pins) == list(PORTS), "pins are written in the schematic's port order"
    assert [net for net, _ in spine.builder.pins] == list(PORTS)
    assert_pins_at_the_edges(spine)


def test_every_coordinate_on_grid(spine):
    assert_on_grid(spine)


def test_generator_rule_checks(spine):
    # NPC round poly contacts, implants round every diffusion/tap, npc.4: what no DRC deck catches.
    assert generator_rule_errors(spine.builder) == []


def test_obstructions_cover_every_metal_shape(spine):
    b = spine.builder
    for metal in ("li1", "met1", "met2", "met3", "met4"):
        x0, y0, x1, y1 = spine.obstructions[metal]
        box = Rect(metal, round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
        assert all(box.contains(s) for s in b.on_layer(metal)), metal
    assert "met5" not in spine.obstructions


def test_routes_of_different_nets_never_touch(spine):
    # Every routed shape is named by its net (Router): two nets on one layer keep the layer's spacing.
    shapes = [(s.name.split(".")[0], s) for s in spine.builder.shapes
              if s.layer in R.METAL_RULES and s.name.split(".")[0] in
              {"VDD", "VSS", "INP", "INN", "CLK", "OUTP", "OUTN", "SP", "SN", "TAIL", "BIAS"}]
    for i, (na, a) in enumerate(shapes):
        for nb, c in shapes[i + 1:]:
            if na != nb and a.layer == c.layer:
                assert a.spacing(c) >= round(R.METAL_RULES[a.layer][1] * 1000), (na, a, nb, c)


def test_no_foreign_met3_in_the_capm_keepout(spine):
    b = spine.builder
    keep = round(R.CAPM_M3_KEEPOUT * 1000)
    caps = [_named(b, "CP.capm"), _named(b, "CN.capm")]
    for s in b.on_layer("met3"):
        if any(s.overlaps(c.grown(keep)) for c in caps):
            assert s.name.startswith(("CP.", "CN.", "VSS.")), s


def test_mirror_symmetric_halves(spine):
    b = spine.builder
    axis2 = b.boundary.x0 + b.boundary.x1                 # twice the centre line's x
    assert b.boundary.x0 == 0 and b.boundary.y0 == 0, "the boundary's lower-left corner is the origin"
    for p, n in (("SWP.diff", "SWN.diff"), ("CP.capm", "CN.capm"), ("MTa.diff", "MTb.diff"),
                 ("SWP.D", "SWN.D"), ("SWP.S", "SWN.S"), ("SWP.G", "SWN.G")):
        assert _mirror(_named(b, p), axis2) == tuple(getattr(_named(b, n), k) for k in ("x0", "y0", "x1", "y1")), (p, n)
    rlp, rln = _named(b, "RLP.poly"), _named(b, "RLN.poly")
    assert (axis2 - rlp.x1, axis2 - rlp.x0) == (rln.x0, rln.x1) and abs(rlp.y0 - rln.y0) == rln.h + 210
    for p, n in (("INP", "INN"), ("OUTN", "OUTP")):
        (_, a), (_, c) = spine.pins[p][0], spine.pins[n][0]
        w = axis2 / 1000
        assert (w - a[2], a[1], w - a[0], a[3]) == pytest.approx(c), (p, n)


def test_input_pair_is_common_centroid(spine):
    b = spine.builder
    pattern = pair_pattern(CELL.input_pair.nf)
    assert pattern == "ABBA" * (CELL.input_pair.nf // 4)
    gates = {g: _named(b, f"MI.gate{g}") for g in range(2 * len(pattern))}
    cx = {o: [gates[g].cx for g in gates if pattern[g // 2] == o] for o in "AB"}
    assert len(cx["A"]) == len(cx["B"]) == CELL.input_pair.nf
    centroid = {o: sum(v) / len(v) for o, v in cx.items()}
    centre = (b.boundary.x0 + b.boundary.x1) / 2
    assert centroid["A"] == pytest.approx(centroid["B"]) == pytest.approx(centre, abs=5)


@pytest.mark.parametrize("nf,ok", [(14, False), (15, False), (16, True), (18, False), (4, True), (2, False), (0, False)])
def test_pair_pattern_limits(nf, ok):
    if ok:
        p = pair_pattern(nf)
        assert len(p) == nf and p.count("A") == p.count("B") and p == p[::-1]
    else:
        with pytest.raises(LayoutRuleError):
            pair_pattern(nf)


class _Rewired(SpineCell):
    """A spine whose MIP drain is moved to OUTP: the floorplan must refuse, not mis-wire."""

    def instances(self) -> list[Instance]:
        out = []
        for inst in super().instances():
            if inst.name == "MIP":
                inst = Instance(inst.device, ("OUTP",) + inst.nets[1:])
            out.append(inst)
        return out


def test_changed_netlist_is_refused():
    with pytest.raises(LayoutRuleError):
        draw_spine(_Rewired())
    assert sorted(i.name for i in CELL.instances()) == sorted(EXPECTED_INSTANCES)


# Other sizes the same floorplan draws (each checked by both DRC decks and LVS below), and sizes it refuses
# loudly rather than drawing a short (Router.check_nets, the RB length check).
VARIANTS = {
    "spine_cap16": SpineCell(name="spine_cap16", cap=MimCap("C", 16.0, 16.0)),
    "spine_cap10": SpineCell(name="spine_cap10", cap=MimCap("C", 10.0, 10.0)),
    "spine_pair_l1": SpineCell(name="spine_pair_l1", input_pair=Mosfet("MI", "nfet", 32.0, 1.0, 8)),
    "spine_load12": SpineCell(name="spine_load12", load=PolyResistor("RL", 0.69, 12.0)),
}
REFUSED = {
    "short_rb": dict(bias_resistor=PolyResistor("RB", 0.35, 20.0)),      # RB's supply head under the loads
    "pair_nf12": dict(input_pair=Mosfet("MI", "nfet", 48.0, 0.5, 12)),   # output riser under RLP's supply riser
    "pair_nf6": dict(input_pair=Mosfet("MI", "nfet", 24.0, 0.5, 6)),     # not whole ABBA blocks
}


@pytest.mark.parametrize("name", sorted(VARIANTS))
def test_variants_draw_cleanly(name):
    res = draw_spine(VARIANTS[name])
    assert generator_rule_errors(res.builder) == []
    assert list(res.pins) == list(PORTS)


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_undrawable_sizes_are_refused(name):
    with pytest.raises(LayoutRuleError):
        draw_spine(SpineCell(**REFUSED[name]))


def test_drawn_sizes_follow_the_dataclass(spine):
    b = spine.builder
    assert _named(b, "CP.capm").w == round(CELL.cap.w_um * 1000) and _named(b, "CP.capm").h == round(CELL.cap.l_um * 1000)
    assert _named(b, "RB.polyres").w == round(CELL.bias_resistor.l_um * 1000)
    assert _named(b, "RB.polyres").h == round(CELL.bias_resistor.w_um * 1000)
    assert _named(b, "RLN.polyres").w == round(CELL.load.l_um * 1000)
    assert _named(b, "MI.diff").h == round(CELL.input_pair.finger_w_um * 1000)


# ==================================================================================================
# Flow
# ==================================================================================================
PINORDER_CELL = "spine_pinorder" # the spine's pins written in reverse order


def _pinorder_cell(spine: CellLayout) -> Builder:
    src = spine.builder
    b = Builder(PINORDER_CELL)
    b.shapes = list(src.shapes)
    b.pins = list(reversed(src.pins))
    b.labels = list(src.labels)
    b.boundary = src.boundary
    return b


@pytest.fixture(scope="module")
def extracted(tmp_path_factory, spine) -> Extraction:
    """The spine through the flow's own extraction wrapper: LVS, C and R+C views, each loaded in ngspice."""
    root = tmp_path_factory.mktemp("spine_extract")
    ext = extract(spine.write_gds(root / "spine.gds"), CELL.name, root / "extract")
    assert ext.verdict.passed, f"{ext.verdict.summary()}: {ext.verdict.messages[:10]}"
    return ext


@pytest.fixture(scope="module")
def variants_flow(tmp_path_factory, spine) -> Batch:
    """Both DRC decks and extraction of the size variants; the pin-order copy is only extracted."""
    builders = [draw_spine(cell).builder for cell in VARIANTS.values()]
    return run_batch(builders, tmp_path_factory.mktemp("spine_variants"), "ORSUM_VARIANTS",
                     extract_also=[_pinorder_cell(spine)])


@pytest.mark.flow
def test_extracted_port_order_is_the_schematics(extracted):
    ports, _ = parse_extracted(extracted.netlist("lvs"), CELL.name)
    assert ports == list(CELL.ports) == list(extracted.ports)


@pytest.mark.flow
def test_extracted_port_order_follows_the_order_pins_are_written(variants_flow):
    # With the test above: the same shapes and pins, written in reverse, extract in reverse. The flow's
    # LVS compares port orders, so the pins must be written in the schematic's order.
    ports, _ = parse_extracted(variants_flow.extracted[PINORDER_CELL], PINORDER_CELL)
    assert ports == list(reversed(CELL.ports))


@pytest.mark.flow
def test_extracted_devices(extracted):
    _, devices = parse_extracted(extracted.netlist("lvs"), CELL.name)
    by_model: dict[str, list[dict]] = {}
    for d in devices:
        by_model.setdefault(d["model"], []).append(d)
    fets = by_model.pop("sky130_fd_pr__nfet_01v8")
    mosfets = [CELL.switch] * 2 + [CELL.input_pair] * 2 + [CELL.tail, CELL.bias_diode]
    assert len(fets) == sum(m.nf for m in mosfets)
    assert sum(float(d["w"]) for d in fets) == pytest.approx(sum(m.w_um for m in mosfets))
    mims = by_model.pop("sky130_fd_pr__cap_mim_m3_1")
    assert [(float(d["w"]), float(d["l"])) for d in mims] == [(CELL.cap.w_um, CELL.cap.l_um)] * 2
    names = {round(w, 2): n for n, w in kit_fixed_width_resistors().items()}
    loads = by_model.pop(names[CELL.load.w_um])
    bias = by_model.pop(names[CELL.bias_resistor.w_um])
    assert [float(d["l"]) for d in loads] == [CELL.load.l_um] * 2
    assert [float(d["l"]) for d in bias] == [CELL.bias_resistor.l_um]
    assert by_model == {}
    assert all(d["nodes"][2] == "VSS" for d in loads + bias), "resistor body = substrate = VSS"


@pytest.mark.flow
def test_rc_extraction_holds_resistance_and_every_device(extracted):
    # The wrapper's verdict already holds: no crash (R extraction segfaults on shorted ports), the same
    # ports in every view, kit devices with known parameters, no negative parasitics, ngspice loads it.
    net = extracted.netlist("rc")
    ports, devices = parse_extracted(net, CELL.name)
    assert ports == list(CELL.ports)
    lines = net.read_text().splitlines()
    assert sum(1 for ln in lines if ln[:1] in ("R", "r")) > 0, "no extracted resistance"
    assert sum(1 for ln in lines if ln[:1] in ("C", "c")) > 0, "no extracted capacitance"
    assert len(devices) == len(parse_extracted(extracted.netlist("lvs"), CELL.name)[1])


@pytest.mark.flow
@pytest.mark.parametrize("name", sorted(VARIANTS))
def test_variant_drc_and_lvs(variants_flow, name):
    f = variants_flow
    f.assert_magic_clean(name)
    f.assert_klayout_clean(name)
    result = lvs(f.extracted[name], VARIANTS[name].spice(), name, f.root / "lvs" / name)
    assert result.passed, lvs_report(result)


_UNITS = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3}


def coupling_fF(path: Path) -> dict[tuple[str, str], float]:
    """Capacitance between each pair of named nets (summed over the netlist's C lines), fF."""
    out: dict[tuple[str, str], float] = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][:1] in ("C", "c"):
            num = re.match(r"([-+0-9.eE]+)([a-zA-Z]*)", words[3])
            assert num, f"unparsed capacitor line {line!r}"
            value = float(num.group(1)) * _UNITS[num.group(2)[:1].lower()]
            key = tuple(sorted((words[1], words[2])))
            out[key] = out.get(key, 0.0) + value
    assert out, f"no capacitors in {path}"
    return out


SWAP = {"SP": "SN", "SN": "SP", "INP": "INN", "INN": "INP", "OUTP": "OUTN", "OUTN": "OUTP"}


def asymmetries(cc: dict[tuple[str, str], float], tol_fF: float) -> tuple[int, list[str]]:
    """Couplings of the signal nets whose P/N counterpart differs by tol_fF or more (a missing
    counterpart counts as 0 fF); returns how many pairs were compared and the offending ones."""
    checked, bad = 0, []
    for (a, c), v in cc.items():
        mirror = tuple(sorted((SWAP.get(a, a), SWAP.get(c, c))))
        if mirror != (a, c) and (SWAP.keys() & {a, c}):
            checked += 1
            if abs(v - cc.get(mirror, 0.0)) >= tol_fF:
                bad.append(f"{a}-{c} {v:.3f} vs {mirror[0]}-{mirror[1]} {cc.get(mirror, 0.0):.3f} fF")
    return checked, bad


@pytest.mark.parametrize("sp_vss,sn_vss,ok", [(26.0, 26.2, True), (26.2, 26.0, True), (26.0, 26.4, False),
                                              (26.4, 26.0, False)])
def test_asymmetry_check_on_unequal_inputs(tmp_path, sp_vss, sn_vss, ok):
    net = tmp_path / "c.spice"
    net.write_text(f"C0 SP VSS {sp_vss}f\nC1 VSS SN {sn_vss}f\nC2 OUTN SP 2.8f\nC3 OUTP SN 2.7f\nC4 CLK SP 0.8\n")
    cc = coupling_fF(net)
    assert cc[("CLK", "SP")] == pytest.approx(0.8e15)           # no suffix: farads
    checked, bad = asymmetries({k: v for k, v in cc.items() if k != ("CLK", "SP")}, 0.3)
    assert checked == 4 and (bad == []) == ok


def test_asymmetry_check_counts_a_missing_counterpart():
    checked, bad = asymmetries({("INP", "SP"): 1.36}, 0.3)
    assert checked == 1 and len(bad) == 1


@pytest.mark.flow
def test_halves_see_the_same_parasitics(extracted):
    # P/N counterparts of every coupling of the signal nets agree within 0.3 fF; the sampled nodes'
    # capacitance to ground within 1 %. (Measured: within 0.2 fF, SP-VSS 26.14 / SN-VSS 26.20 fF.)
    cc = coupling_fF(extracted.netlist("c"))
    checked, bad = asymmetries(cc, 0.3)
    assert checked >= 20 and bad == [], bad
    sp, sn = cc[("SP", "VSS")], cc[("SN", "VSS")]
    assert abs(sp - sn) < 0.01 * max(sp, sn)
