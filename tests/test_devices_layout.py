"""Device drawings: parameter checks, generator self-checks, and (marked flow) the real sign-off tools.

Flow part: every variant is drawn alone in its own test cell (device, its taps, pins, prBoundary), all
cells go into one GDS, and the shared batch runners of tests/flowtools.py check them: Magic drc(full)
over all cells in one process, Magic extraction (extract all + ext2spice lvs) of all cells in another,
KLayout's sky130A_mr deck (feol, beol, offgrid, floating_met on) over a wrapper cell that places every
test cell 20 um apart (items attributed to cells by the lyrdb's <cell>), and the project's Netgen wrapper
per cell against the device's own .spice() line inside a .subckt with the same ports.
A cell with a planted met1 spacing cut must be flagged by both decks, so a run that checks nothing
cannot pass. A missing tool, file, report or result line is a failure, never a skip.

Netgen and fingers (measured here, pinned by test_netgen_fingers_merge_to_total_width): the kit's
setup deletes nf and merges parallel MOSFETs adding W (sky130A_setup.tcl: `property parallel {w add}`,
`delete ... nf`). A layout of nf fingers of W/nf extracts as nf devices and merges to one of width W,
so the schematic convention is W = total width with nf = fingers (what Mosfet.spice writes, and what
ngspice's sky130 subcircuits take). A per-finger W (W=2 nf=4 for 4 x 2 um) fails on property W.
"""
from __future__ import annotations

import pytest

from flowtools import TOLERANCE_CASES, Batch, assert_tolerance_case, lvs, lvs_report, parse_extracted, run_batch
from orsum.devices.mim import MimCap
from orsum.devices.mim_layout import draw_mim
from orsum.devices.mosfet import Mosfet
from orsum.devices.mosfet_layout import draw_mosfet
from orsum.devices.params import ParameterError, from_mapping
from orsum.devices.testcell import (MIM_PORTS, MOSFET_PORTS, mim_test_cell, mosfet_ring_cell,
                                    mosfet_test_cell, schematic)
from orsum.layout.builder import Builder
from orsum.layout.checks import generator_rule_errors
from orsum.layout.geometry import Rect
from orsum.layout.taps import tap_strip
from orsum.layout.vias import min_stack_size_nm, via_stack
from orsum.pdk import layers as R

MOSFET_SIZES = [(0.42, 0.15, 1), (8, 0.5, 4), (2, 1, 1), (4, 0.15, 2)]
VARIANTS: dict[str, Mosfet | MimCap] = {}
for _pol in ("nfet", "pfet"):
    for _w, _l, _nf in MOSFET_SIZES:
        _name = f"{_pol}_w{_w:g}_l{_l:g}_nf{_nf}".replace(".", "p")
        VARIANTS[_name] = Mosfet(_name, _pol, _w, _l, _nf)
VARIANTS["mim_10x10"] = MimCap("mim_10x10", 10, 10)
VARIANTS["mim_7x14"] = MimCap("mim_7x14", 7, 14)
# The same devices inside a guard ring instead of their own tap strip (exercises the ring primitive).
RING_VARIANTS = {"ring_nfet": Mosfet("ring_nfet", "nfet", 2, 1, 1), "ring_pfet": Mosfet("ring_pfet", "pfet", 2, 1, 1)}
BAD_CELL = "bad_met1_space"      # planted: met1 0.10 from the D strap (met1.2 asks 0.14)
PRIMS_CELL = "primitives"        # via stacks, wires, taps, a MIM with a via stack on its tab
BAD_CAPM_CELL = "bad_capm11"     # unrelated met3 1.30 um from capm: inside Magic's 1.34 keep-out
NO_NSDM_CELL = "bad_no_nsdm"     # an nfet drawn without its nsdm: clean to DRC, extracts as a pfet


def _all_devices() -> dict[str, Mosfet | MimCap]:
    return {**VARIANTS, **RING_VARIANTS}


def _build(name: str, dev: Mosfet | MimCap) -> Builder:
    if name in RING_VARIANTS:
        return mosfet_ring_cell(dev, name)[0]
    if isinstance(dev, Mosfet):
        return mosfet_test_cell(dev, name)[0]
    return mim_test_cell(dev, name)[0]


# --- parameters ------------------------------------------------------------------------------------
@pytest.mark.parametrize("kwargs,field", [
    (dict(w_um=0.4225), "w_um"),                 # off grid
    (dict(w_um=0.415), "w_um"),                  # one grid step under difftap.2
    (dict(l_um=0.145), "l_um"),                  # one grid step under poly.1a
    (dict(l_um=0.1525), "l_um"),                 # off grid
    (dict(w_um=1.0, nf=3), "w_um"),              # finger width 0.3333 off grid
    (dict(w_um=0.8, nf=2), "w_um"),              # finger width 0.4 under minimum
    (dict(nf=0), "nf"),
    (dict(polarity="nmos"), "polarity"),
])
def test_mosfet_bad_parameters_name_the_field(kwargs, field):
    args = dict(name="m1", polarity="nfet", w_um=1.0, l_um=0.15, nf=1) | kwargs
    with pytest.raises(ParameterError) as err:
        Mosfet(**args)
    assert err.value.field == field
    assert f".{field}:" in str(err.value)


@pytest.mark.parametrize("w,l,nf", [(0.42, 0.15, 1), (0.84, 0.15, 2), (0.425, 0.155, 1)])
def test_mosfet_at_the_limits_is_accepted_and_drawn(w, l, nf):
    dev = Mosfet("m1", "nfet", w, l, nf)
    b = Builder("t")
    lay = draw_mosfet(b, dev, body_tap=True)
    assert generator_rule_errors(b) == []
    assert lay.diff.h == round(dev.finger_w_um * 1000)
    assert all(g.w == round(l * 1000) for g in lay.gates) and len(lay.gates) == nf


@pytest.mark.parametrize("kwargs,field", [
    (dict(w_um=0.995), "w_um"), (dict(l_um=0.995), "l_um"), (dict(w_um=10.0025), "w_um"),
    (dict(l_um=float("nan")), "l_um"), (dict(name="c 1"), "name"),
])
def test_mim_bad_parameters_name_the_field(kwargs, field):
    args = dict(name="c1", w_um=10.0, l_um=10.0) | kwargs
    with pytest.raises(ParameterError) as err:
        MimCap(**args)
    assert err.value.field == field


def test_mim_at_the_limit_is_accepted_and_drawn():
    b = Builder("t")
    lay = draw_mim(b, MimCap("c1", 1.0, 1.0))
    assert lay.via3, "capm 1x1 holds at least one via3"


@pytest.mark.parametrize("cls,values,field", [
    (Mosfet, dict(name="m1", polarity="nfet", w_um=1, l_um=0.15, nf=1, wdith=2), "wdith"),
    (MimCap, dict(name="c1", w_um=10, l_um=10, mf=2), "mf"),
])
def test_unknown_field_is_rejected_by_name(cls, values, field):
    with pytest.raises(ParameterError) as err:
        from_mapping(cls, values)
    assert err.value.field == field


# --- drawings without tools ------------------------------------------------------------------------
@pytest.mark.parametrize("name", sorted(_all_devices()))
def test_generator_checks_pass_on_every_variant(name):
    b = _build(name, _all_devices()[name])
    assert generator_rule_errors(b) == []


@pytest.mark.parametrize("name", [n for n, d in VARIANTS.items() if isinstance(d, Mosfet)])
def test_mosfet_terminals_and_regularity(name):
    dev = VARIANTS[name]
    b = Builder("t")
    lay = draw_mosfet(b, dev, body_tap=True)
    t = lay.terminals
    assert set(t) == {"D", "G", "S", "B"} and all(r.layer == "met1" for r in t.values())
    # D on top, S and B below, G a full-height column at the left: reachable from above and below.
    assert t["D"].y0 > lay.diff.y1 and t["S"].y1 < lay.diff.y0 and t["B"].y1 < t["S"].y0
    assert t["G"].y1 >= t["D"].y1 and t["G"].y0 <= t["S"].y0 and t["G"].x1 < t["S"].x0
    # metal terminals keep met1.2 from each other
    names = sorted(t)
    for i, a in enumerate(names):
        for c in names[i + 1:]:
            assert t[a].spacing(t[c]) >= 140, (a, c)
    # fingers in one row at one pitch; S/D strips alternate, S at both ends for even nf
    xs = [g.x0 for g in lay.gates]
    assert len({b2 - a for a, b2 in zip(xs, xs[1:])}) <= 1
    nets = [n for n, _ in lay.sd_strips]
    assert nets == ["S" if i % 2 == 0 else "D" for i in range(dev.nf + 1)]
    # the implant matches the polarity; a pfet sits in an n-well
    layers = {s.layer for s in b.shapes}
    assert ("psdm" in layers) and ("nsdm" in layers)          # device implant + the opposite tap
    assert (lay.well is not None) == (dev.polarity == "pfet")


@pytest.mark.parametrize("w", [0.42, 0.48, 0.485])
def test_pfet_well_never_narrower_than_nwell1(w):
    lay = draw_mosfet(Builder("t"), Mosfet("p", "pfet", w, 0.15, 1), body_tap=False)
    assert lay.well is not None and min(lay.well.w, lay.well.h) >= round(R.NWELL_W * 1000)
    assert lay.well.contains(lay.diff.grown(round(R.NWELL_ENC_PDIFF * 1000)))


def test_mim_terminals_and_keepout():
    cap = VARIANTS["mim_7x14"]
    b = Builder("t")
    lay = draw_mim(b, cap)
    assert lay.capm.w == 7000 and lay.capm.h == 14000
    assert lay.terminals["TOP"].layer == "met4" and lay.terminals["BOT"].layer == "met3"
    enc = round(R.M3_ENC_CAPM * 1000)
    assert lay.plate.contains(lay.capm.grown(enc))
    for v in lay.via3:
        assert lay.capm.grown(-round(R.CAPM_ENC_VIA3 * 1000)).contains(v)
    assert lay.terminals["BOT"].x1 <= lay.capm.x0 - round(R.CAPM_VIA2_S * 1000)
    assert lay.met3_keepout.x0 == lay.capm.x0 - 1340


def test_drawing_at_an_offset_moves_everything():
    dev = VARIANTS["nfet_w2_l1_nf1"]
    a, b = Builder("a"), Builder("b")
    la = draw_mosfet(a, dev, body_tap=True)
    lb = draw_mosfet(b, dev, x=1000, y=-2000, body_tap=True)
    assert [s.moved(1000, -2000) for s in a.shapes] == b.shapes
    assert lb.terminals["G"] == la.terminals["G"].moved(1000, -2000)
    with pytest.raises(Exception, match="grid"):
        draw_mosfet(Builder("c"), dev, x=1002)


@pytest.mark.parametrize("name", [n for n, d in VARIANTS.items() if isinstance(d, Mosfet)])
def test_fingers_at_minimum_contacted_pitch(name):
    # Compactness by construction: gate pitch L + licon.11 + licon.1 + licon.11, end strips 0.285.
    dev = VARIANTS[name]
    lay = draw_mosfet(Builder("t"), dev)
    pitch = round(dev.l_um * 1000) + 2 * 55 + 170
    assert lay.diff.w == 2 * 285 + dev.nf * round(dev.l_um * 1000) + (dev.nf - 1) * 280
    assert all(b2.x0 - a.x0 == pitch for a, b2 in zip(lay.gates, lay.gates[1:]))


# ==================================================================================================
# Flow: the real tools.
# ==================================================================================================
def _bad_cell() -> Builder:
    b, lay = mosfet_test_cell(VARIANTS["nfet_w0p42_l0p15_nf1"], BAD_CELL)
    d = lay.terminals["D"]
    b.box("met1", d.x0, d.y1 + 100, d.x1, d.y1 + 400, "planted_met1_space")
    return b


def _mim_with_neighbour(name: str, gap_nm: int) -> Builder:
    """A 2 x 2 MIM with a met1-met3 stack on its bottom tab, and an unrelated met1-met3 stack whose met3
    is `gap_nm` from capm (capm.11)."""
    b = Builder(name)
    lay = draw_mim(b, MimCap("c", 2, 2))
    side = min_stack_size_nm("met1", "met3")
    bot = lay.terminals["BOT"]
    via_stack(b, Rect("met1", bot.x1 - side, bot.y0, bot.x1, bot.y0 + side), "met1", "met3", "bot")
    x0 = lay.capm.x1 + gap_nm
    via_stack(b, Rect("met1", x0, 0, x0 + side, side), "met1", "met3", "other")
    return b


def _primitives_cell() -> Builder:
    b = _mim_with_neighbour(PRIMS_CELL, round(R.CAPM_M3_KEEPOUT * 1000))
    with b.at(0, -6000):
        a = via_stack(b, Rect("li1", 0, 0, min_stack_size_nm("li1", "met4"),
                              min_stack_size_nm("li1", "met4")), "li1", "met4", "A")
        side = min_stack_size_nm("met1", "met4")
        via_stack(b, Rect("met1", 3000, 0, 3000 + side, side), "met1", "met4", "B")
        ya = (a["met2"][0].y0 + a["met2"][0].y1) // 2 + 6000
        ya -= ya % 10
        b.wire("met2", [(200, ya), (3200, ya)], 140, "w2")
        b.wire("met4", [(200, 250), (3200, 250)], 300, "w4")
        tap_strip(b, "p", 0, -2000, 3000, "ptap")
        tap_strip(b, "n", 0, -4000, 3000, "ntap", own_well=True)
    bb = b.bbox()
    b.set_boundary(bb.grown(300))
    return b


def _no_nsdm_cell() -> Builder:
    b, _ = mosfet_test_cell(VARIANTS["nfet_w2_l1_nf1"], NO_NSDM_CELL)
    b.shapes = [shape for shape in b.shapes if not (shape.layer == "nsdm" and shape.name.endswith(".nsdm")
                                                    and ".body." not in shape.name)]
    return b


def _bad_capm_cell() -> Builder:
    b = _mim_with_neighbour(BAD_CAPM_CELL, 1300)
    b.set_boundary(b.bbox().grown(300))
    return b


@pytest.fixture(scope="module")
def flow(tmp_path_factory) -> Batch:
    builders = ([_build(n, d) for n, d in _all_devices().items()]
                + [_bad_cell(), _primitives_cell(), _bad_capm_cell(), _no_nsdm_cell()])
    return run_batch(builders, tmp_path_factory.mktemp("devices_flow"), "ORSUM_ALL")


@pytest.mark.flow
@pytest.mark.parametrize("name", sorted(_all_devices()))
def test_magic_drc_full_clean(flow, name):
    flow.assert_magic_clean(name)


@pytest.mark.flow
@pytest.mark.parametrize("name", sorted(_all_devices()))
def test_klayout_drc_clean(flow, name):
    # The run must have listed the rule categories of every group switched on (feol, beol, floating_met,
    # offgrid), or a clean report would mean nothing: flowtools.klayout_ran_everything, run on the report.
    flow.assert_klayout_clean(name)


@pytest.mark.flow
def test_planted_spacing_cut_is_caught_by_both_decks(flow):
    assert flow.drc[BAD_CELL] >= 1
    assert any("Metal1 spacing" in w for w in flow.why[BAD_CELL]), flow.why[BAD_CELL]
    assert "m1.2" in flow.items.get(BAD_CELL, []), flow.items


@pytest.mark.flow
def test_primitives_are_clean_in_both_decks(flow):
    flow.assert_magic_clean(PRIMS_CELL)
    flow.assert_klayout_clean(PRIMS_CELL)


@pytest.mark.flow
def test_capm11_keepout_is_needed(flow):
    # 1.30 um from capm: Magic's capm.11 (1.34) flags it although KLayout's (0.5) does not; the drawing's
    # keep-out therefore carries Magic's figure, and the primitives cell at exactly 1.34 is clean.
    assert any("capm.11" in w for w in flow.why[BAD_CAPM_CELL]), flow.why[BAD_CAPM_CELL]
    assert "capm.11" not in flow.items.get(BAD_CAPM_CELL, [])


# --- extraction -----------------------------------------------------------------------------------
@pytest.mark.flow
@pytest.mark.parametrize("name", sorted(_all_devices()))
def test_extraction_gives_the_expected_devices(flow, name):
    dev = _all_devices()[name]
    ports, devices = parse_extracted(flow.extracted[name], name)
    if isinstance(dev, Mosfet):
        assert ports == list(MOSFET_PORTS)
        assert len(devices) == dev.nf, devices
        for d in devices:
            assert d["model"] == dev.model
            assert float(d["w"]) == pytest.approx(dev.finger_w_um, abs=1e-6)
            assert float(d["l"]) == pytest.approx(dev.l_um, abs=1e-6)
            assert set(d["nodes"][:3:2]) == {"D", "S"} and d["nodes"][1] == "G"
            assert d["nodes"][3] == "B"
        assert sum(float(d["w"]) for d in devices) == pytest.approx(dev.w_um, abs=1e-6)
    else:
        assert ports == list(MIM_PORTS)
        assert len(devices) == 1, devices
        (d,) = devices
        assert d["model"] == dev.spice("a", "b").split()[3]
        assert d["nodes"] == ["TOP", "BOT"]
        assert float(d["w"]) == pytest.approx(dev.w_um) and float(d["l"]) == pytest.approx(dev.l_um)


@pytest.mark.flow
def test_missing_nsdm_turns_the_nfet_into_a_pfet(flow):
    # Tool facts: diff without nsdm is read as p-diffusion, and no deck flags it; the generator's own
    # check does, and the extraction check above would fail on the model name.
    _, devices = parse_extracted(flow.extracted[NO_NSDM_CELL], NO_NSDM_CELL)
    assert [d["model"] for d in devices] == [VARIANTS["nfet_w2_l1_nf1"].model.replace("nfet", "pfet")]
    assert any("nsdm or psdm" in e for e in generator_rule_errors(_no_nsdm_cell()))


# --- LVS ------------------------------------------------------------------------------------------
def _lvs(flow: Batch, name: str, schem_text: str, tag: str):
    return lvs(flow.extracted[name], schem_text, name, flow.root / "lvs" / f"{name}_{tag}")


@pytest.mark.flow
@pytest.mark.parametrize("name", sorted(_all_devices()))
def test_lvs_matches_own_spice(flow, name):
    result = _lvs(flow, name, schematic(_all_devices()[name], name), "own")
    assert result.passed, lvs_report(result)


@pytest.mark.flow
def test_netgen_fingers_merge_to_total_width(flow):
    name = "nfet_w8_l0p5_nf4"
    dev = VARIANTS[name]
    total = f".subckt {name} D G S B\nX1 D G S B {dev.model} W=8 L=0.5 nf=4\n.ends\n"
    per_finger = f".subckt {name} D G S B\nX1 D G S B {dev.model} W=2 L=0.5 nf=4\n.ends\n"
    good = _lvs(flow, name, total, "total")
    assert good.passed, lvs_report(good)
    bad = _lvs(flow, name, per_finger, "perfinger")
    assert not bad.passed and "properties" in bad.failed_terms(), lvs_report(bad)


@pytest.mark.flow
@pytest.mark.parametrize("factor,ok", TOLERANCE_CASES)
def test_lvs_width_tolerance_both_sides(flow, factor, ok):
    name = "pfet_w4_l0p15_nf2"
    dev = VARIANTS[name]
    other = Mosfet(dev.name, dev.polarity, round(dev.w_um * factor, 3), dev.l_um, dev.nf)
    assert_tolerance_case(_lvs(flow, name, schematic(other, name), f"w{factor}"), ok)


@pytest.mark.flow
def test_lvs_catches_mim_size_and_swapped_ports(flow):
    name = "mim_7x14"
    result = _lvs(flow, name, schematic(MimCap(name, 7, 14.5), name), "size")
    assert not result.passed and "properties" in result.failed_terms(), lvs_report(result)
    swapped = f".subckt {name} BOT TOP\n{VARIANTS[name].spice('TOP', 'BOT')}\n.ends\n"
    result = _lvs(flow, name, swapped, "swap")
    assert not result.passed and "port_order" in result.failed_terms(), lvs_report(result)
