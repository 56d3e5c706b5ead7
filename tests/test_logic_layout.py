"""The logic-cell layout engine (orsum.layout.logic_row) and the flip-flop's layout: the drawing's own
checks. No EDA tool runs here; the sign-off flow (orsum.signoff.flow) signs the cells off with Magic and
KLayout DRC, extraction and Netgen LVS."""
from __future__ import annotations

from layout_checks import assert_on_grid, assert_pins_at_the_edges

from collections import Counter
from dataclasses import dataclass

import pytest

from orsum.cells.dff import DffCell, dff_instances
from orsum.cells.logic import Drive, inverter, xor
from orsum.cells.logic_layout import draw_logic_cell
from orsum.cells.netlist import Instance, PortedCell, subckt
from orsum.layout.checks import generator_rule_errors
from orsum.layout.geometry import LayoutRuleError
from orsum.layout.logic_row import LogicLayout, check_nets, draw_logic_rows, pack_tracks
from orsum.pdk import layers as R

DFF = DffCell()

STANDIN_PORTS = ("VDD", "VSS", "CLK", "DIN", "R", "OUT", "OUTB", "Q2")


@dataclass(frozen=True)
class StandIn(PortedCell):
    """A larger stand-in for the register cells: three flip-flops in a shift register, an XOR of the
    first and last bits, a wide four-finger inverter, and devices with a supply on a gate or a drain
    (an nfet with its gate on VDD, a pfet with its gate on VSS, an nfet with its drain on VSS)."""

    PORTS = STANDIN_PORTS
    PORT_KINDS = {p: ("INOUT", "SIGNAL") for p in STANDIN_PORTS}
    INPUT_COMMON_MODE_V = 0.0
    name: str = "standin"

    def instances(self) -> list[Instance]:
        out = dff_instances("B0", "CLK", "DIN", "R", "Q0", "Q0N")
        out += dff_instances("B1", "CLK", "Q0", "R", "Q1", "Q1N")
        out += dff_instances("B2", "CLK", "Q1", "R", "Q2", "Q2N")
        out += xor("MX", "Q0", "Q0N", "Q2", "Q2N", "XO")
        out += inverter("MO", "XO", "OUT", Drive(wn_um=1.68, wp_um=3.36), nf=4)
        d = Drive()
        out += [Instance(d.nfet("MTN"), ("OUTB", "VDD", "OUT", "VSS")),
                Instance(d.pfet("MTP"), ("OUTB", "VSS", "OUT", "VDD")),
                Instance(d.nfet("MCL"), ("VSS", "Q2N", "OUTB", "VSS"))]
        return out

    def spice(self) -> str:
        return subckt(self.name, self.PORTS, self.instances(), "standin: engine test cell")


@pytest.fixture(scope="module")
def dff() -> LogicLayout:
    return draw_logic_rows(DFF.name, DFF.instances(), DFF.ports)


@pytest.fixture(scope="module")
def standin() -> LogicLayout:
    cell = StandIn()
    return draw_logic_rows(cell.name, cell.instances(), cell.ports, max_row_um=60)


# ==================================================================================================
# Pins, grid, devices
# ==================================================================================================
def test_dff_pins_at_the_edges_in_port_order_and_on_grid(dff):
    lay = draw_logic_cell(DFF)
    for layout in (lay, dff.layout):
        assert [net for net, _ in layout.builder.pins] == list(DFF.ports)
        assert_pins_at_the_edges(layout)
        assert_on_grid(layout)
        assert layout.builder.boundary.contains(layout.builder.bbox())


def test_standin_pins_at_the_edges_and_on_grid(standin):
    assert [net for net, _ in standin.layout.builder.pins] == list(STANDIN_PORTS)
    assert_pins_at_the_edges(standin.layout)
    assert_on_grid(standin.layout)


@pytest.mark.parametrize("which", ["dff", "standin"])
def test_every_device_drawn_exactly_once(which, dff, standin):
    lay, insts = (dff, DFF.instances()) if which == "dff" else (standin, StandIn().instances())
    diffs = Counter(s.name[:-len(".diff")] for s in lay.layout.builder.shapes if s.layer == "diff"
                    and s.name.endswith(".diff"))
    assert diffs == Counter(i.name for i in insts)
    assert sorted(n for row in lay.rows for n in row) == sorted(i.name for i in insts)


@pytest.mark.parametrize("which", ["dff", "standin"])
def test_implants_wells_and_npc_sound(which, dff, standin):
    lay = dff if which == "dff" else standin
    assert generator_rule_errors(lay.layout.builder) == []


def test_risers_on_distinct_x(dff, standin):
    space = round(R.M2_S * 1000)
    for lay in (dff, standin):
        rects = [r.rect for r in lay.risers]
        assert len(rects) > 50
        for i, a in enumerate(rects):
            for c in rects[i + 1:]:
                if a.y0 < c.y1 and c.y0 < a.y1:          # risers that share some height: met2.2 apart
                    assert a.x1 + space <= c.x0 or c.x1 + space <= a.x0, (a, c)
        for net in {r.net for r in lay.risers}:
            mine = lay.risers_of(net)
            same_row = [(a, c) for i, a in enumerate(mine) for c in mine[i + 1:] if a.y0 < c.y1 and c.y0 < a.y1]
            assert all(a.x0 != c.x0 for a, c in same_row), net


def test_router_check_agrees(dff):
    dff.router.check_nets()          # the placement module's own (quadratic) check passes too
    check_nets(dff.router)


# ==================================================================================================
# Track packing (left-edge)
# ==================================================================================================
def test_pack_tracks_unequal_spans_both_orders():
    # A long span and two short ones: the short ones share a track only if 0.14 um apart.
    spans = {"long": (0, 5000), "a": (100, 1000), "b": (1140, 2000), "c": (1139, 3000)}
    t = pack_tracks({k: spans[k] for k in ("long", "a", "b")})
    assert t == {"long": 0, "a": 1, "b": 1}
    t = pack_tracks({k: spans[k] for k in ("b", "a", "long")})          # given in the other order
    assert t == {"long": 0, "a": 1, "b": 1}
    t = pack_tracks({k: spans[k] for k in ("long", "a", "c")})          # 139 nm apart: no sharing
    assert t == {"long": 0, "a": 1, "c": 2}
    # a shorter span first in x takes the lower track, whatever the input order
    assert pack_tracks({"x": (0, 300), "y": (200, 9000)}) == {"x": 0, "y": 1}
    assert pack_tracks({"y": (200, 9000), "x": (0, 300)}) == {"x": 0, "y": 1}
    assert pack_tracks({"y": (0, 9000), "x": (200, 300)}) == {"y": 0, "x": 1}


def test_planted_short_raises():
    # CKN and CKP overlap along the row; forcing them onto one track must be refused, not drawn.
    with pytest.raises(LayoutRuleError, match="nets too close"):
        draw_logic_rows(DFF.name, DFF.instances(), DFF.ports, force_tracks={(0, "CKN"): 0, (0, "CKP"): 0})
    # ... and the placement module's own check agrees on the same drawing
    lay = draw_logic_rows(DFF.name, DFF.instances(), DFF.ports)
    ckn = lay.tracks[(0, "CKN")]
    lay.router.rect("CKP", "met1", ckn.x0, ckn.y0, ckn.x1, ckn.y1)
    with pytest.raises(LayoutRuleError):
        lay.router.check_nets()
    with pytest.raises(LayoutRuleError):
        check_nets(lay.router)


def test_planted_near_miss_on_each_side():
    # two met2 shapes of different nets 0.135 um apart fail, 0.14 um apart pass
    lay = draw_logic_rows(DFF.name, DFF.instances(), DFF.ports)
    x1 = lay.layout.builder.boundary.x1 + 1000
    lay.router.rect("A", "met2", x1, 0, x1 + 200, 500)
    lay.router.rect("B", "met2", x1 + 340, 0, x1 + 540, 500)
    check_nets(lay.router)
    lay.router.rect("C", "met2", x1 - 335, 0, x1 - 135, 500)
    with pytest.raises(LayoutRuleError, match="C"):
        check_nets(lay.router)


# ==================================================================================================
# Rows and bus columns
# ==================================================================================================
def test_dff_is_one_row(dff):
    assert len(dff.rows) == 1 and dff.columns == {}


def test_standin_multi_row_bus_columns(standin):
    assert 2 <= len(standin.rows) <= 3
    row_of = {n: r for r, row in enumerate(standin.rows) for n in row}
    rows_of_net: dict[str, set[int]] = {}
    for inst in StandIn().instances():
        for term in ("g", "s", "d"):
            net = inst.net(term)
            if net not in ("VDD", "VSS"):
                rows_of_net.setdefault(net, set()).add(row_of[inst.name])
    multi = {n for n, rs in rows_of_net.items() if len(rs) > 1}
    assert multi, "the stand-in must have nets across rows"
    assert multi <= set(standin.columns)
    assert {"VDD", "VSS"} <= set(standin.columns)
    for net in multi:
        col = standin.columns[net]
        for r in rows_of_net[net]:
            tr = standin.tracks[(r, net)]
            assert tr.x0 <= col.x0 and tr.x1 >= col.x1 and col.y0 <= tr.y0 and tr.y1 <= col.y1, (net, r)
    # bus columns lie beyond every device, at either end
    dev_left = min(d.bbox.x0 for d in standin.devices.values())
    dev_right = max(d.bbox.x1 for d in standin.devices.values())
    assert all(c.x0 > dev_right or c.x1 < dev_left for c in standin.columns.values())
    assert any(c.x1 < dev_left for c in standin.columns.values())
    assert any(c.x0 > dev_right for n, c in standin.columns.items() if n not in ("VDD", "VSS"))


def test_explicit_rows_respected():
    insts = StandIn().instances()
    names = [i.name for i in insts]
    rows = [names[40:], names[:40]]
    lay = draw_logic_rows("standin", insts, STANDIN_PORTS, rows=rows)
    assert lay.rows == rows
    assert lay.devices[names[40]].diff.y0 < lay.devices[names[0]].diff.y0
    with pytest.raises(LayoutRuleError, match="not placed"):
        draw_logic_rows("standin", insts, STANDIN_PORTS, rows=[names[1:]])
    with pytest.raises(LayoutRuleError, match="placed twice"):
        draw_logic_rows("standin", insts, STANDIN_PORTS, rows=[names, names[:1]])


def test_wrong_body_refused():
    bad = DFF.instances()
    bad[0] = Instance(bad[0].device, bad[0].nets[:3] + ("VDD",))
    with pytest.raises(LayoutRuleError, match="body"):
        draw_logic_rows("dff", bad, DFF.ports)


def test_row_wells_check_both_sides_of_the_limit():
    from orsum.layout.geometry import Rect
    from orsum.layout.logic_row import check_row_wells
    low = [Rect("nwell", 0, 0, 1000, 2000), Rect("nwell", 3000, 0, 4000, 2500)]     # highest top 2500
    ok = [Rect("nwell", 0, 3800, 1000, 5000), Rect("nwell", 2000, 3770, 3000, 5000)]  # lowest bottom 3770
    check_row_wells("t", low, ok)                                   # 1270 apart: passes
    check_row_wells("t", low, ok[::-1])                             # in either order
    near = [Rect("nwell", 0, 3800, 1000, 5000), Rect("nwell", 2000, 3765, 3000, 5000)]
    for pair in (near, near[::-1]):                                 # 1265 apart: refused
        with pytest.raises(LayoutRuleError, match="nwell.2a"):
            check_row_wells("t", low, pair)
    check_row_wells("t", [], near)                                  # a row without pfets: nothing to keep apart


@pytest.mark.parametrize("which", ["dff", "standin"])
def test_ndiff_keeps_clear_of_every_nwell(which, dff, standin):
    lay = dff if which == "dff" else standin
    wells = lay.layout.builder.on_layer("nwell")
    for dev in lay.devices.values():
        if dev.device.polarity == "nfet":
            assert min(dev.diff.spacing(w) for w in wells) >= R.NDIFF_NWELL_S * 1000, dev.device.name


def test_supply_terminals_reach_their_rails(standin):
    target = {r.owner: r.target for r in standin.risers}
    assert target["MTN.G"] == "VDD"          # an nfet gate tied high rises to the VDD rail
    assert target["MTP.G"] == "VSS"          # a pfet gate tied low falls to the VSS rail
    assert target["MCL.D"] == "VSS"          # an nfet drain on VSS falls to the VSS rail
    assert "MCL.S" in target and target["MCL.S"] == "track"


@pytest.mark.parametrize("which", ["dff", "standin"])
def test_every_pfet_run_has_a_vdd_riser(which, dff, standin):
    lay, insts = (dff, DFF.instances()) if which == "dff" else (standin, StandIn().instances())
    by_name = {i.name: i for i in insts}
    owners = {r.owner for r in lay.risers if r.net == "VDD"}
    slots = 0
    for row in lay.rows:
        run: list[str] = []
        for name in row + [None]:
            if name is not None and by_name[name].device.polarity == "pfet":
                run.append(name)
                continue
            if run:
                by_source = [n for n in run if by_name[n].net("s") == "VDD" and f"{n}.S" in owners]
                by_slot = f"{run[0]}..{run[-1]}.body" in owners
                assert by_source or by_slot, run
                slots += by_slot
                run = []
    assert slots >= 1, "the drawing has a run without a source on VDD (a transmission gate's pfet)"
