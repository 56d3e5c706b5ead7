"""Magic extraction wrapper on a small nfet drawn here with gdstk, and on a two-level cell built from it.

The nfet (W=1, L=0.15) has source/drain contacts on li1, a poly contact with npc, a substrate tap with
psdm, and four pins (li1 pin rectangle 67/16 with text 67/5) written in the order S, D, G, B. Magic
DRC reports it clean (checked in a test below). One extraction with the ngspice load check runs per
module; the hierarchical cell is extracted without it (the netlist checks still run).
"""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from orsum.signoff.extract import VIEWS, extract
from orsum.signoff.lvs import run_lvs
from orsum.signoff.magic_drc import run_magic_drc
from orsum.signoff.spice import parse_subckts, subckt_instances, subckt_ports
from orsum.signoff.verdict import SignoffError

pytestmark = pytest.mark.flow

CASES = Path(__file__).parent / "cases" / "signoff"
PORTS = ("S", "D", "G", "B")


def _rect(cell, x0, y0, x1, y1, layer, datatype):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def draw_nfet(lib: gdstk.Library) -> gdstk.Cell:
    c = lib.new_cell("nfet")
    _rect(c, 0, 0, 1.15, 1.0, 65, 20)                 # diff: W = 1
    _rect(c, -0.125, -0.125, 1.275, 1.125, 93, 44)    # nsdm encloses diff by 0.125
    _rect(c, 0.5, -0.13, 0.65, 1.13, 66, 20)          # poly gate L = 0.15, 0.13 past diff
    _rect(c, 0.41, 1.13, 0.74, 1.46, 66, 20)          # poly pad for the gate contact
    _rect(c, 0.49, 1.21, 0.66, 1.38, 66, 44)          # licon on poly
    _rect(c, 0.31, 1.11, 0.84, 1.58, 95, 20)          # npc around the poly contact
    _rect(c, 0.41, 1.13, 0.74, 1.46, 67, 20)          # li1 on the gate contact
    for x0 in (0.165, 0.815):                         # source and drain contacts
        _rect(c, x0, 0.415, x0 + 0.17, 0.585, 66, 44)
        _rect(c, x0 - 0.08, 0.335, x0 + 0.25, 0.665, 67, 20)
    _rect(c, -1.0, 0, -0.5, 1.0, 65, 44)              # substrate tap
    _rect(c, -1.125, -0.125, -0.375, 1.125, 94, 20)   # psdm
    _rect(c, -0.835, 0.415, -0.665, 0.585, 66, 44)
    _rect(c, -0.915, 0.335, -0.585, 0.665, 67, 20)
    pins = {"S": (0.085, 0.335, 0.415, 0.665), "D": (0.735, 0.335, 1.065, 0.665),
            "G": (0.41, 1.13, 0.74, 1.46), "B": (-0.915, 0.335, -0.585, 0.665)}
    for name in PORTS:
        x0, y0, x1, y1 = pins[name]
        _rect(c, x0, y0, x1, y1, 67, 16)
        c.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=67, texttype=5))
    return c


def draw_pair(lib: gdstk.Library, nfet: gdstk.Cell) -> gdstk.Cell:
    """Two nfet instances; top-level pins on the gates and drains only, in the order A, Y1, B2, Y2."""
    top = lib.new_cell("pair")
    top.add(gdstk.Reference(nfet, (0, 0)))
    top.add(gdstk.Reference(nfet, (3, 0)))
    pins = (("A", (0.575, 1.295)), ("Y1", (0.9, 0.5)), ("B2", (3.575, 1.295)), ("Y2", (3.9, 0.5)))
    for name, (x, y) in pins:
        _rect(top, x - 0.1, y - 0.1, x + 0.1, y + 0.1, 67, 16)
        top.add(gdstk.Label(name, (x, y), layer=67, texttype=5))
    return top


def draw_mim(lib: gdstk.Library) -> gdstk.Cell:
    """A 5 x 5 um MIM capacitor with pins TOP (met4) and BOT (met3) and no substrate tap."""
    c = lib.new_cell("mim")
    _rect(c, 0, 0, 5.28, 5.28, 70, 20)                # met3 encloses capm by 0.14
    _rect(c, 0.14, 0.14, 5.14, 5.14, 89, 44)          # capm 5 x 5
    for i in range(3):
        for j in range(3):
            x, y = 1.0 + 1.5 * i, 1.0 + 1.5 * j
            _rect(c, x, y, x + 0.2, y + 0.2, 70, 44)  # via3 inside capm
    _rect(c, 0.5, 0.5, 4.78, 4.78, 71, 20)            # met4 top plate
    _rect(c, 2.0, 2.0, 2.5, 2.5, 71, 16)
    c.add(gdstk.Label("TOP", (2.25, 2.25), layer=71, texttype=5))
    _rect(c, 5.0, 0.0, 5.28, 0.3, 70, 16)
    c.add(gdstk.Label("BOT", (5.14, 0.15), layer=70, texttype=5))
    return c


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("extract")


@pytest.fixture(scope="module")
def gds(work):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    draw_pair(lib, draw_nfet(lib))
    draw_mim(lib)
    path = work / "nfet.gds"
    lib.write_gds(str(path))
    return path


@pytest.fixture(scope="module")
def nfet(gds, work):
    return extract(gds, "nfet", work / "nfet")


@pytest.fixture(scope="module")
def pair(gds, work):
    return extract(gds, "pair", work / "pair", load_check=False)


def test_drawn_nfet_is_drc_clean(gds, work):
    v = run_magic_drc(gds, "nfet", work / "drc")
    assert v.passed, (v.terms, v.messages)


def test_nfet_extracts_with_layout_port_order(nfet):
    assert nfet.verdict.passed, (nfet.verdict.terms, nfet.verdict.messages)
    assert nfet.ports == PORTS
    for view in VIEWS:
        assert subckt_ports(nfet.netlist(view), "nfet") == PORTS
        assert nfet.verdict.terms[f"{view}_ngspice"] == "ok"
        assert nfet.verdict.terms[f"{view}_devices"] == 0


def test_views_differ_as_intended(nfet):
    bodies = {}
    for view in VIEWS:
        sub = parse_subckts(nfet.netlist(view).read_text())["nfet"]
        bodies[view] = sub.body
        devices = [i for i in subckt_instances(sub)]
        assert [d.model for d in devices] == ["sky130_fd_pr__nfet_01v8"]
        # Magic writes W and L in um (the combined library scales by 1u): w=1 l=0.15.
        assert float(devices[0].params["w"]) == pytest.approx(1.0)
        assert float(devices[0].params["l"]) == pytest.approx(0.15)
    assert not any(l[0] in "CcRr" for l in bodies["lvs"])
    assert any(l[0] in "Cc" for l in bodies["c"]) and not any(l[0] in "Rr" for l in bodies["c"])
    assert any(l[0] in "Rr" for l in bodies["rc"]) and any(l[0] in "Cc" for l in bodies["rc"])


def test_extracted_netlist_passes_lvs_against_schematic(nfet, work):
    v = run_lvs(nfet.netlist("lvs"), CASES / "nfet_sch.spice", "nfet", work / "lvs")
    assert v.passed, (v.terms, v.messages)


def test_swapped_schematic_ports_fail_port_order_only(nfet, work):
    v = run_lvs(nfet.netlist("lvs"), CASES / "nfet_sch_swapped.spice", "nfet", work / "lvs_swapped")
    assert v.failed_terms() == ["port_order"], (v.terms, v.messages)


def test_hierarchical_cell_keeps_top_ports_in_every_view(pair):
    # Extracted without the ngspice load (to keep the suite fast): those terms say "not run" and
    # therefore fail; every other term passes.
    v = pair.verdict
    assert set(v.failed_terms()) == {f"{view}_ngspice" for view in VIEWS}, (v.terms, v.messages)
    assert not v.passed
    with pytest.raises(SignoffError):
        pair.netlist("lvs")
    assert pair.ports == ("A", "Y1", "B2", "Y2")
    # Parasitic views are flattened: one .subckt, both transistors inside, no negative capacitance.
    for view in ("c", "rc"):
        subs = parse_subckts(pair.netlists[view].read_text())
        assert list(subs) == ["pair"]
        assert len(subckt_instances(subs["pair"])) == 2
        assert v.terms[f"{view}_negative_parasitics"] == 0
    assert "nfet" in parse_subckts(pair.netlists["lvs"].read_text())


def test_mim_without_substrate_pin_is_not_simulatable(gds, work):
    # The device line is right (W and L = capm extents in um, parameters the library declares), but
    # the substrate node reaches the circuit only through capacitors: ngspice finds no operating point.
    e = extract(gds, "mim", work / "mim", views=("c",))
    assert e.ports == ("TOP", "BOT")
    terms = e.verdict.terms
    assert terms["c_devices"] == 0
    assert terms["c_ngspice"] != "ok"
    assert any("without a DC path" in m for m in e.verdict.messages)
    assert not e.verdict.passed
    sub = parse_subckts(e.netlists["c"].read_text())["mim"]
    (cap,) = subckt_instances(sub)
    assert cap.model == "sky130_fd_pr__cap_mim_m3_1"
    assert float(cap.params["w"]) == pytest.approx(5.0) and float(cap.params["l"]) == pytest.approx(5.0)


def test_missing_ngspice_fails_the_load_check(gds, work, monkeypatch):
    import shutil

    import orsum.signoff.extract as ex

    monkeypatch.setattr(ex, "find_tool", lambda name: None if name == "ngspice" else shutil.which(name))
    e = extract(gds, "nfet", work / "no_ngspice", views=("lvs",))
    assert e.verdict.terms["lvs_netlist"] == "ok"
    assert e.verdict.terms["lvs_ngspice"] == "ngspice not found on PATH"
    assert not e.verdict.passed


def test_missing_gds_fails(work):
    e = extract(work / "no_such.gds", "nfet", work / "missing")
    assert not e.verdict.passed
    assert e.verdict.terms["input_gds"] != "ok"
    assert e.ports == ()
    with pytest.raises(SignoffError):
        e.netlist("lvs")


def test_missing_gds_fails_inside_magic(work):
    e = extract(work / "no_such.gds", "nfet", work / "missing_run", views=("lvs",), load_check=False,
                always_run=True)
    assert not e.verdict.passed
    assert e.verdict.terms["exit_status"] == 2
    assert e.verdict.terms["lvs_netlist"] != "ok"


def test_wrong_cell_fails_inside_magic(gds, work):
    e = extract(gds, "nosuch", work / "wrong_run", views=("lvs",), load_check=False, always_run=True)
    assert not e.verdict.passed
    assert e.verdict.terms["exit_status"] == 4
    assert e.verdict.terms["cell_found"] is False


def test_bad_view_name_is_refused(gds, work):
    with pytest.raises(SignoffError):
        extract(gds, "nfet", work / "badview", views=("pex",))
