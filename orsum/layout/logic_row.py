"""The layout of a static-CMOS logic cell of any size: MOSFETs in rows, every net routed in a channel.

Used by the digital timing cells (orsum.cells.logic_layout): a flip-flop, a register, the frame timing.
Every device is drawn by draw_mosfet (one row of fingers, D strap on top, S strap below, G column at the
left, its own body tap under everything), all in one orientation.

Floorplan of one row (y up; rows stack bottom to top, every row drawn the same way up):

    VDD rail (met1; the top edge's rail is the VDD pin, 0.9 um; inner rails 0.48 um)
    channel: horizontal met1 tracks, 0.26 um at a 0.40 um pitch, packed by the left-edge algorithm
    device line: nfets and pfets left to right in the given order, each with its body tap at the bottom
    VSS rail (met1; the bottom edge's rail is the VSS pin)

Why one device line per row instead of the standard cell's PMOS-over-NMOS pair: every terminal then gets
a vertical met2 riser at an x of its own (the G column, the S strap's left end, the D strap's right end,
which keep 0.14 um between them for a single finger), so risers never collide and no net needs a jog;
the cost is a longer row, which folding into rows turns back into a square. A riser rises to its net's
track (via1 at both ends); a VDD terminal's riser rises to the row's VDD rail, a VSS terminal's falls to
the row's VSS rail. A source on its body net is strapped to its own tap on met1 (no riser); a net with
one terminal and no port gets no riser. Tracks are packed by the left-edge algorithm, which needs no
more tracks than the channel's density (the most spans over one x): the fewest without doglegs.

Bodies: every nfet body is VSS and every pfet body VDD (checked). nfet taps reach the VSS rail on met1.
Consecutive pfets form a run with one n-well (separate wells would need nwell.2a, 1.27 um) and taps
joined on met1 (and tap diffusion); a run whose pfets all have their source on another net gets a body
riser of its own at its right end, from the joined tap up to the VDD rail. Neighbours of one polarity
share their implants (the gaps filled, so nsdm.1 / psdm.1 never see a narrow space); an nfet and a pfet
side by side keep 0.22 um between their outlines (ndiff to n-well 0.34 = 0.125 implant + 0.215,
difftap.9; the implants of the two then stay 0.38 apart, nsdm.1 / psdm.1, Euclidean).

Several rows: a net with terminals in more than one row (or a port whose net has no terminal in the top
row) gets a vertical met2 column in a bus zone beyond every device, at the left or the right end,
whichever makes its tracks shorter in total (one zone only would lengthen every track to the far end
and crowd the channels); its track in each row's channel extends to that column (via1). VDD and VSS
columns at the right end join every row's rails. Rows are spaced so that n-wells of neighbouring rows
stay nwell.2a apart (checked by check_row_wells).

Pins: VDD the top rail, VSS the bottom rail (full width, 0.9 um); every signal port on met2 at the top
edge, the top row's riser of its net extended (or its bus column). Internal nets are labelled on their
first track (label purpose, no port), so benches can name internal nodes.

Every route is registered with placement.Router; check_nets (a sweep with Router.check_nets's rule:
shapes of different nets on one metal keep that metal's spacing) raises LayoutRuleError instead of
drawing a short. Everything is integer nm on the 5 nm grid.

API: draw_logic_rows(name, instances, ports, rows=None, max_row_um=None) -> LogicLayout. `rows` gives
the row split and left-to-right order as lists of device names (row 0 at the bottom); without it the
instances' order is cut into rows of about equal length, none longer than max_row_um (default: the
larger of DEFAULT_MIN_ROW_UM and the side of a square of the cell's estimated area). The result holds
the CellLayout and, for tests, the rows, drawn devices, risers, tracks, bus columns and the Router.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Mapping, Sequence

from orsum.cells.layout_result import CellLayout, from_builder
from orsum.cells.netlist import Instance
from orsum.devices.mosfet import Mosfet
from orsum.devices.mosfet_layout import MosfetLayout, draw_mosfet
from orsum.layout.builder import Builder
from orsum.layout.geometry import LayoutRuleError, Rect, bbox_of, nm
from orsum.layout.placement import Router, snap_down, snap_up, write_pins
from orsum.pdk import layers as R

VDD, VSS = "VDD", "VSS"
M1_S = nm(R.M1_S)
M2_S = nm(R.M2_S)
VIA = nm(R.VIA_W)
ENC = nm(R.M1_ENC_VIA)                          # 55: via.4a / met2.4 all round
ENC_DIR = nm(R.M1_ENC_VIA_DIR)                  # 85: via.5a / met2.5 on one of two adjacent edges
assert nm(R.M2_ENC_VIA) == ENC and nm(R.M2_ENC_VIA_DIR) == ENC_DIR
RISER_W = VIA + 2 * ENC                         # 260: a met2 riser holds a via with 0.055 either side
TRACK_W = VIA + 2 * ENC                         # 260: a met1 track likewise
TRACK_PITCH = TRACK_W + M1_S                    # 400
END = ENC_DIR - ENC                             # 30: a wire runs this far past a riser that lands on it
D_EXT = 60                                      # the D strap runs past the device so its riser's via
                                                # keeps 0.085 from the strap's end (via.5a) and 0.14
                                                # (met2.2) from the S riser at the strap's other end
MIXED_GAP = snap_up(nm(R.NDIFF_NWELL_S) - nm(R.SDM_ENC_DIFF), 10)    # 220 between nfet and pfet outlines
EDGE_RAIL = 900                                 # the VDD / VSS pins: full-width rails >= 0.9 um
INNER_RAIL = 480                                # rails between rows (two via1 rows fit)
MARGIN = 200                                    # boundary beyond the outermost shape
DEFAULT_MIN_ROW_UM = 60.0
ROW_HEIGHT_ESTIMATE_NM = 10_000                 # for the default row length only
PIN_H = 400


# ==================================================================================================
# Results
# ==================================================================================================
@dataclass(frozen=True)
class Riser:
    net: str
    owner: str          # "<device>.<terminal>" or "<run>.body"
    rect: Rect          # the met2 riser as drawn
    target: str         # "track", "VDD", "VSS", "pin"


@dataclass(frozen=True)
class LogicLayout:
    layout: CellLayout
    rows: list[list[str]]                       # device names per row, bottom row first
    devices: dict[str, MosfetLayout]
    risers: list[Riser]
    tracks: dict[tuple[int, str], Rect]         # (row, net) -> its track
    columns: dict[str, Rect]                    # net -> its bus column (several rows only)
    router: Router = field(repr=False)

    def risers_of(self, net: str) -> list[Rect]:
        return [r.rect for r in self.risers if r.net == net]


# ==================================================================================================
# Track packing
# ==================================================================================================
def pack_tracks(spans: Mapping[str, tuple[int, int]], space: int = M1_S) -> dict[str, int]:
    """Left-edge algorithm: nets (name -> x span) onto tracks 0, 1, ...; two nets share a track only if
    their spans keep `space` between them. Spans are taken left edge first (ties by right edge, then
    name), each onto the lowest track whose last span ends `space` before it starts."""
    order = sorted(spans, key=lambda n: (spans[n][0], spans[n][1], n))
    ends: list[int] = []
    out: dict[str, int] = {}
    for net in order:
        x0, x1 = spans[net]
        if x1 <= x0:
            raise LayoutRuleError(f"track of {net}: empty span {x0}..{x1} nm")
        for t, end in enumerate(ends):
            if end + space <= x0:
                ends[t] = x1
                out[net] = t
                break
        else:
            out[net] = len(ends)
            ends.append(x1)
    return out


def check_nets(router: Router) -> None:
    """Router.check_nets's rule (shapes of different nets on one metal keep its spacing) as a sweep
    along x, so a cell of hundreds of devices is checked in well under a second."""
    by_layer: dict[str, list[tuple[str, Rect]]] = {}
    for net, s in router.shapes:
        if s.layer in R.METAL_RULES:
            by_layer.setdefault(s.layer, []).append((net, s))
    bad: list[str] = []
    for layer, items in by_layer.items():
        space = nm(R.METAL_RULES[layer][1])
        items.sort(key=lambda it: it[1].x0)
        for i, (na, a) in enumerate(items):
            for nb, c in items[i + 1:]:
                if c.x0 >= a.x1 + space:
                    break
                if na != nb and a.spacing(c) < space:
                    bad.append(f"{na} {a.name} / {nb} {c.name} on {layer}: {a.spacing(c):.0f} nm")
    if bad:
        raise LayoutRuleError(f"{router.b.name} layout: nets too close: " + "; ".join(bad[:8]))


def check_row_wells(what: str, below: Sequence[Rect], above: Sequence[Rect]) -> None:
    """The n-wells of a row and of the row above it keep nwell.2a (1.27 um) apart: the closest pair
    counts (the lowest well above against the highest well below)."""
    if below and above:
        gap = min(w.y0 for w in above) - max(w.y1 for w in below)
        if gap < nm(R.NWELL_S):
            raise LayoutRuleError(f"{what}: n-wells {gap} nm apart < {R.NWELL_S.name} {R.NWELL_S} um")


# ==================================================================================================
# Devices: geometry relative to the diffusion's lower-left corner
# ==================================================================================================
@dataclass(frozen=True)
class _Proto:
    lay: MosfetLayout
    metal: tuple[int, int]          # x extent of its met1 and risers (D strap extension included)


def _proto(dev: Mosfet, cache: dict) -> _Proto:
    key = (dev.polarity, dev.w_um, dev.l_um, dev.nf)
    if key not in cache:
        b = Builder("probe")
        lay = draw_mosfet(b, dev, body_tap=True)
        m1 = [s for s in b.shapes if s.layer == "met1"]
        cache[key] = _Proto(lay, (min(s.x0 for s in m1), max(max(s.x1 for s in m1), lay.terminals["D"].x1 + D_EXT)))
    return cache[key]


def _term_riser(lay: MosfetLayout, term: str, down: bool) -> tuple[Rect, Rect]:
    """(via1 cut, riser stub) for a terminal of a placed device: the stub is the riser's end at the
    terminal (met2 85 past the via towards the terminal's far side); the caller extends it."""
    t = lay.terminals[term]
    if term == "G":                                  # the column: 0.055 across, 0.085 at its end
        vx0 = t.x0 + ENC
        vy0 = t.y0 + ENC_DIR if down else t.y1 - ENC_DIR - VIA
    elif term == "S":                                # the strap's left end: 0.085 from it
        vx0 = t.x0 + ENC_DIR
        vy0 = t.y0 + ENC
    else:                                            # D: the extended strap's right end
        vx0 = t.x1 + D_EXT - ENC_DIR - VIA
        vy0 = t.y0 + ENC
    via = Rect("via", vx0, vy0, vx0 + VIA, vy0 + VIA, f"{lay.device.name}.{term}.via")
    return via, _stub(via, down)


def _stub(via: Rect, down: bool) -> Rect:
    x0, x1 = via.x0 - ENC, via.x1 + ENC
    return Rect("met2", x0, via.y0 - ENC_DIR if not down else via.y0, x1, via.y1 + ENC_DIR if down else via.y1)


# ==================================================================================================
# Rows
# ==================================================================================================
@dataclass(frozen=True)
class _Slot:
    """A pfet run's own body riser: after the run's last pfet, fed by the run's joined tap."""
    run: list[int]                  # device indices in the row
    x0: int                         # the riser's left edge (row x)


@dataclass
class _Row:
    insts: list[Instance]
    xs: list[int] = field(default_factory=list)
    slots: list[_Slot] = field(default_factory=list)
    metal_right: int = 0


def _supplied_by_source(inst: Instance) -> bool:
    return inst.device.polarity == "pfet" and inst.net("s") == VDD


def _place(insts: Sequence[Instance], cache: dict, x_start: int = 0) -> _Row:
    """Devices left to right, each as far left as the rules let it (met1 / met2 0.14 from everything of
    the device before, same polarity: diffusions difftap.3 apart, otherwise MIXED_GAP between outlines),
    and a body slot after every pfet run none of whose pfets has its source on VDD."""
    row = _Row(list(insts))
    prev: tuple[str, int, int] | None = None         # polarity, outline right, diffusion right
    metal_right: int | None = None
    run: list[int] = []
    for i, inst in enumerate(insts):
        p = _proto(inst.device, cache)
        pol = inst.device.polarity
        lay = p.lay
        if prev is None:
            x = x_start - lay.bbox.x0
        else:
            if pol == prev[0]:
                x = prev[2] + nm(R.DIFF_S) - lay.diff.x0
            else:
                x = prev[1] + MIXED_GAP - lay.bbox.x0
            x = max(x, metal_right + max(M1_S, M2_S) - p.metal[0])
        x = snap_up(x)
        row.xs.append(x)
        prev = (pol, x + lay.bbox.x1, x + lay.diff.x1)
        metal_right = x + p.metal[1]
        if pol == "pfet":
            run.append(i)
        nxt = insts[i + 1].device.polarity if i + 1 < len(insts) else None
        if pol == "pfet" and nxt != "pfet":
            if not any(_supplied_by_source(insts[j]) for j in run):
                slot = _Slot(list(run), metal_right + M2_S)
                row.slots.append(slot)
                metal_right = slot.x0 + RISER_W + END
            run = []
    row.metal_right = metal_right if metal_right is not None else x_start
    return row


def _auto_rows(insts: Sequence[Instance], cache: dict, max_row_um: float | None) -> list[list[Instance]]:
    """The instances' order cut into rows of about equal length (the split nearest k * total / n)."""
    line = _place(insts, cache)
    total = line.metal_right
    if max_row_um is None:
        limit = max(DEFAULT_MIN_ROW_UM * 1000, math.sqrt(total * ROW_HEIGHT_ESTIMATE_NM))
    else:
        limit = max_row_um * 1000
    n = max(1, math.ceil(total / limit))
    n = min(n, len(insts))
    lefts = [x + _proto(i.device, cache).metal[0] for x, i in zip(line.xs, insts)]
    cuts = [0]
    for k in range(1, n):
        goal = k * total / n
        # leave at least one device for each row still to come
        j = min(range(cuts[-1] + 1, len(insts) - (n - 1 - k)), key=lambda j: abs(lefts[j] - goal))
        cuts.append(j)
    cuts.append(len(insts))
    return [list(insts[a:b]) for a, b in zip(cuts, cuts[1:]) if b > a]


def _rows_by_name(insts: Sequence[Instance], rows: Sequence[Sequence[str]]) -> list[list[Instance]]:
    by_name = {i.name: i for i in insts}
    seen: list[str] = [n for row in rows for n in row]
    unknown = sorted(set(seen) - set(by_name))
    twice = sorted({n for n in seen if seen.count(n) > 1})
    missing = sorted(set(by_name) - set(seen))
    if unknown or twice or missing:
        raise LayoutRuleError(f"row split: unknown devices {unknown}, placed twice {twice}, not placed {missing}")
    if any(not row for row in rows):
        raise LayoutRuleError("row split: an empty row")
    return [[by_name[n] for n in row] for row in rows]


def _check_instances(name: str, insts: Sequence[Instance]) -> None:
    names = [i.name for i in insts]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise LayoutRuleError(f"{name}: duplicate device names {dup}")
    for inst in insts:
        if not isinstance(inst.device, Mosfet):
            raise LayoutRuleError(f"{name}: {inst.name} is not a MOSFET; the logic engine draws MOSFETs only")
        want = VSS if inst.device.polarity == "nfet" else VDD
        if inst.net("b") != want:
            raise LayoutRuleError(f"{name}: {inst.name} body on {inst.net('b')}, not {want}")


# ==================================================================================================
# The engine
# ==================================================================================================
def draw_logic_rows(name: str, instances: Sequence[Instance], ports: Sequence[str],
                    rows: Sequence[Sequence[str]] | None = None, max_row_um: float | None = None,
                    force_tracks: Mapping[tuple[int, str], int] | None = None) -> LogicLayout:
    """Draw a flat cell of MOSFETs (see the module docstring). `rows`: device names per row, bottom row
    first, left to right; `force_tracks`: (row, net) -> track index, overriding the packing (a test
    plants a short with it; check_nets must refuse it)."""
    insts = list(instances)
    if not insts:
        raise LayoutRuleError(f"{name}: no devices")
    _check_instances(name, insts)
    ports = tuple(ports)
    if VDD not in ports or VSS not in ports:
        raise LayoutRuleError(f"{name}: ports {ports} must include {VDD} and {VSS}")
    used = {n for i in insts for n in i.nets}
    unused = [p for p in ports if p not in used]
    if unused:
        raise LayoutRuleError(f"{name}: ports connected to nothing: {unused}")
    cache: dict = {}
    row_insts = _rows_by_name(insts, rows) if rows is not None else _auto_rows(insts, cache, max_row_um)
    placed = [_place(r, cache) for r in row_insts]
    n_rows = len(placed)

    # --- riser plan (row x, before the rows' heights are known) -------------------------------------
    # per row: list of (net, owner, via, stub, target kind)
    plan: list[list[tuple[str, str, Rect, Rect, str]]] = []
    for row in placed:
        items = []
        for inst, x in zip(row.insts, row.xs):
            lay = _proto(inst.device, cache).lay
            body = inst.net("b")
            for term in ("G", "S", "D"):
                net = inst.net(term.lower())
                if term == "S" and net == body and net == VSS:
                    continue                                  # strapped to its tap, the tap to the rail
                kind = "VDD" if net == VDD else "VSS" if net == VSS else "track"
                via, stub = _term_riser(lay, term, down=(kind == "VSS"))
                items.append((net, f"{inst.name}.{term}", via.moved(x, 0), stub.moved(x, 0), kind))
        for k, slot in enumerate(row.slots):
            last = row.insts[slot.run[-1]]
            tap = _proto(last.device, cache).lay.body.met1.moved(row.xs[slot.run[-1]], 0)
            vy0 = tap.y0 + (tap.h - VIA) // 2
            vy0 = snap_down(vy0)
            via = Rect("via", slot.x0 + ENC, vy0, slot.x0 + ENC + VIA, vy0 + VIA, f"run{k}.body.via")
            items.append((VDD, f"{row.insts[slot.run[0]].name}..{last.name}.body", via, _stub(via, False), "VDD"))
        plan.append(items)

    # --- which nets need tracks, columns, pins --------------------------------------------------------
    signal_rows: dict[str, list[int]] = {}
    count: dict[str, int] = {}
    for r, items in enumerate(plan):
        for net, _o, _v, _s, kind in items:
            if kind == "track":
                count[net] = count.get(net, 0) + 1
                if r not in signal_rows.setdefault(net, []):
                    signal_rows[net].append(r)
    signal_ports = [p for p in ports if p not in (VDD, VSS)]
    top = n_rows - 1
    multi = [n for n in signal_rows if len(signal_rows[n]) > 1 or (n in signal_ports and top not in signal_rows[n])]
    for p in signal_ports:
        if p not in signal_rows:
            raise LayoutRuleError(f"{name}: port {p} reaches no gate, source or drain")
    # dangling nets (one terminal, no port): no riser
    dangling = {n for n, c in count.items() if c == 1 and n not in signal_ports}
    # Bus zones at both ends: each column on the side that makes its net's tracks shorter in total.
    right_x0 = snap_up(max(row.metal_right for row in placed) + M2_S, 10)
    left_x1 = snap_down(min(row.xs[0] + _proto(row.insts[0].device, cache).metal[0] for row in placed) - M2_S, 10)
    reach: dict[tuple[int, str], tuple[int, int]] = {}
    for r, items in enumerate(plan):
        for net, _o, _v, stub, kind in items:
            if kind == "track":
                lo, hi = reach.get((r, net), (stub.x0, stub.x1))
                reach[(r, net)] = (min(lo, stub.x0), max(hi, stub.x1))
    left_nets, right_nets = [], []
    for net in sorted(multi, key=lambda n: (min(signal_rows[n]), n)):
        to_left = sum(reach[(r, net)][1] - left_x1 for r in signal_rows[net])
        to_right = sum(right_x0 - reach[(r, net)][0] for r in signal_rows[net])
        (left_nets if to_left < to_right else right_nets).append(net)
    if n_rows > 1:
        right_nets += [VSS, VDD]
    col_x = {net: right_x0 + k * TRACK_PITCH for k, net in enumerate(right_nets)}
    col_x.update({net: left_x1 - RISER_W - k * TRACK_PITCH for k, net in enumerate(left_nets)})
    col_nets = left_nets + right_nets

    row_tracks: list[dict[str, int]] = []
    row_spans: list[dict[str, tuple[int, int]]] = []
    for r, items in enumerate(plan):
        spans: dict[str, tuple[int, int]] = {}
        per: dict[str, list[Rect]] = {}
        for net, _o, _v, stub, kind in items:
            if kind == "track" and net not in dangling:
                per.setdefault(net, []).append(stub)
        for net, stubs in per.items():
            if len(stubs) < 2 and net not in multi:
                continue                                     # a port's lone riser runs to the pin
            x0 = min(s.x0 for s in stubs) - END
            x1 = max(s.x1 for s in stubs) + END
            if net in right_nets:
                x1 = max(x1, col_x[net] + RISER_W + END)
            elif net in left_nets:
                x0 = min(x0, col_x[net] - END)
            spans[net] = (x0, x1)
        tracks = pack_tracks(spans)
        if force_tracks:
            for (fr, net), t in force_tracks.items():
                if fr == r and net in tracks:
                    tracks[net] = t
        row_tracks.append(tracks)
        row_spans.append(spans)

    # --- heights ------------------------------------------------------------------------------------
    b = Builder(name)
    router = Router(b)
    row_oy: list[int] = []
    rails: list[tuple[tuple[int, int], tuple[int, int]]] = []      # (VSS y0, y1), (VDD y0, y1) absolute
    track_y0: list[int] = []
    cursor = 0
    for r, row in enumerate(placed):
        lays = [_proto(i.device, cache).lay for i in row.insts]
        vss_top = min(l.body.met1.y0 for l in lays) - M1_S
        dev_top = max(max(t.y1 for t in l.terminals.values()) for l in lays)
        vss_h = EDGE_RAIL if r == 0 else INNER_RAIL
        vdd_h = EDGE_RAIL if r == top else INNER_RAIL
        oy = cursor + vss_h - vss_top
        ntr = max(row_tracks[r].values(), default=-1) + 1
        ch0 = oy + dev_top + M1_S
        vdd0 = ch0 + ntr * TRACK_PITCH
        row_oy.append(oy)
        track_y0.append(ch0)
        rails.append(((cursor, cursor + vss_h), (vdd0, vdd0 + vdd_h)))
        cursor = vdd0 + vdd_h + M1_S
    cell_y0, cell_y1 = rails[0][0][0], rails[-1][1][1]

    # --- devices ------------------------------------------------------------------------------------
    devices: dict[str, MosfetLayout] = {}
    wells: list[list[Rect]] = []
    for r, row in enumerate(placed):
        oy = row_oy[r]
        drawn: list[MosfetLayout] = []
        for inst, x in zip(row.insts, row.xs):
            lay = draw_mosfet(b, inst.device, x, oy, body_tap=True)
            devices[inst.name] = lay
            drawn.append(lay)
            g, s, d, body = (inst.net(t) for t in ("g", "s", "d", "b"))
            router.tag(g, [lay.terminals["G"]])
            router.tag(s, [lay.terminals["S"]] + [st for role, st in lay.sd_strips if role == "S"])
            router.tag(d, [lay.terminals["D"]] + [st for role, st in lay.sd_strips if role == "D"])
            router.tag(body, [lay.terminals["B"]])
            dt = lay.terminals["D"]
            router.rect(d, "met1", dt.x1, dt.y0, dt.x1 + D_EXT, dt.y1)
            if s == body:                                     # source strapped to its own tap
                st, tp = lay.terminals["S"], lay.terminals["B"]
                router.rect(s, "met1", st.x0, tp.y1, st.x1, st.y0)
            if inst.device.polarity == "nfet":                # tap down to the VSS rail
                tp = lay.terminals["B"]
                router.rect(VSS, "met1", tp.x0, rails[r][0][1], tp.x1, tp.y0)
        # neighbours of one polarity: fill the gaps between their taps, implants and tap met1
        run_wells: list[Rect] = []
        for k, (a, c) in enumerate(zip(drawn, drawn[1:])):
            if a.device.polarity != c.device.polarity:
                continue
            body = VSS if a.device.polarity == "nfet" else VDD
            imp = "nsdm" if a.device.polarity == "nfet" else "psdm"
            pairs = [(a.body.tap, c.body.tap, None), (a.body.implant, c.body.implant, None),
                     (a.diff.grown(nm(R.SDM_ENC_DIFF), imp), c.diff.grown(nm(R.SDM_ENC_DIFF), imp), None),
                     (a.body.met1, c.body.met1, body)]
            for ra, rc, net in pairs:
                y0, y1 = max(ra.y0, rc.y0), min(ra.y1, rc.y1)
                if rc.x0 > ra.x1 and y1 > y0:
                    if net is None:
                        b.box(ra.layer, ra.x1, y0, rc.x0, y1, f"{a.device.name}.{ra.layer}.fill")
                    elif net == VSS:                          # down to the rail: no met1 hole (m1.7)
                        router.rect(net, ra.layer, ra.x1, rails[r][0][1], rc.x0, y1)
                    else:
                        router.rect(net, ra.layer, ra.x1, y0, rc.x0, y1)
        # one n-well per pfet run
        run: list[Rect] = []
        for lay in drawn + [None]:
            if lay is not None and lay.device.polarity == "pfet":
                run.append(lay.well)
            elif run:
                w = bbox_of(run)
                run_wells.append(b.box("nwell", w.x0, w.y0, w.x1, w.y1, f"{name}.row{r}.nwell{len(run_wells)}"))
                run = []
        wells.append(run_wells)
        # pfet runs with a body slot: the last pfet's tap met1 runs on to the slot's riser
        for slot in row.slots:
            tp = drawn[slot.run[-1]].terminals["B"]
            router.rect(VDD, "met1", tp.x1, tp.y0, slot.x0 + RISER_W + END, tp.y1)
    for r in range(1, n_rows):
        check_row_wells(f"{name} rows {r - 1} and {r}", wells[r - 1], wells[r])

    # --- tracks ----------------------------------------------------------------------------------------
    tracks: dict[tuple[int, str], Rect] = {}
    for r in range(n_rows):
        for net, t in sorted(row_tracks[r].items(), key=lambda kv: kv[1]):
            x0, x1 = row_spans[r][net]
            y0 = track_y0[r] + t * TRACK_PITCH
            tracks[(r, net)] = router.rect(net, "met1", x0, y0, x1, y0 + TRACK_W)

    # --- pins of signal ports: which riser runs up to the top edge ----------------------------------
    pin_owner: dict[str, str] = {}
    for p in signal_ports:
        if top in signal_rows[p]:
            pin_owner[p] = next(o for net, o, _v, _s, kind in plan[top] if net == p and kind == "track")

    # --- risers -------------------------------------------------------------------------------------
    risers: list[Riser] = []
    for r, items in enumerate(plan):
        oy = row_oy[r]
        (vss0, vss1), (vdd0, vdd1) = rails[r]
        for net, owner, via, stub, kind in items:
            if net in dangling:
                continue
            via, stub = via.moved(0, oy), stub.moved(0, oy)
            b.add(via)
            router.tag(net, [b.shapes[-1]])
            target = kind
            if kind == "VDD":
                top_via = Rect("via", via.x0, vdd0 + ENC, via.x1, vdd0 + ENC + VIA, f"{owner}.rail.via")
                y0, y1 = stub.y0, top_via.y1 + ENC_DIR
            elif kind == "VSS":
                top_via = Rect("via", via.x0, vss1 - ENC - VIA, via.x1, vss1 - ENC, f"{owner}.rail.via")
                y0, y1 = top_via.y0 - ENC_DIR, stub.y1
            else:
                top_via = None
                y0, y1 = stub.y0, stub.y1
                if (r, net) in tracks:
                    tr = tracks[(r, net)]
                    top_via = Rect("via", via.x0, tr.y0 + ENC, via.x1, tr.y0 + ENC + VIA, f"{owner}.track.via")
                    y1 = top_via.y1 + ENC_DIR
                if r == top and pin_owner.get(net) == owner:
                    y1 = cell_y1
                    target = "pin"
                if top_via is None and target != "pin":
                    raise LayoutRuleError(f"{name}: riser {owner} of {net} reaches neither a track nor a pin")
            if top_via is not None:
                b.add(top_via)
                router.tag(net, [b.shapes[-1]])
            risers.append(Riser(net, owner, router.rect(net, "met2", stub.x0, y0, stub.x1, y1), target))

    # --- bus columns ----------------------------------------------------------------------------------
    columns: dict[str, Rect] = {}
    for net in col_nets:
        cx = col_x[net]
        if net in (VDD, VSS):
            ys = [rails[r][0] if net == VSS else rails[r][1] for r in range(n_rows)]
            col = router.rect(net, "met2", cx, ys[0][0], cx + RISER_W, ys[-1][1])
        else:
            trs = [tracks[(r, net)] for r in signal_rows[net]]
            y0 = min(t.y0 for t in trs) - END
            y1 = cell_y1 if (net in signal_ports and net not in pin_owner) else max(t.y1 for t in trs) + END
            col = router.rect(net, "met2", cx, y0, cx + RISER_W, y1)
            for t in trs:
                router.tag(net, [b.box("via", cx + ENC, t.y0 + ENC, cx + ENC + VIA, t.y0 + ENC + VIA, f"{net}.col.via")])
        columns[net] = col

    # --- boundary, rails, pins ------------------------------------------------------------------------
    ext = b.bbox()
    bx0, bx1 = snap_down(ext.x0 - MARGIN, 10), snap_up(ext.x1 + MARGIN, 10)
    pins: dict[str, Rect] = {}
    for r in range(n_rows):
        (vss0, vss1), (vdd0, vdd1) = rails[r]
        for net, (y0, y1), edge in ((VSS, (vss0, vss1), r == 0), (VDD, (vdd0, vdd1), r == top)):
            rail = Rect("met1", bx0, y0, bx1, y1, f"{net}.rail{r}")
            if edge:
                pins[net] = rail
            else:
                router.rect(net, "met1", bx0, y0, bx1, y1)
                if net in columns:
                    router.cross(net, rail, columns[net])
    if n_rows > 1:                          # the edge rails' vias to the supply columns
        for net in (VSS, VDD):
            router.cross(net, pins[net], columns[net])
    for p in signal_ports:
        src = (next(rz.rect for rz in risers if rz.target == "pin" and rz.net == p) if p in pin_owner
               else columns[p])
        pins[p] = Rect("met2", src.x0, cell_y1 - PIN_H, src.x1, cell_y1, f"pin {p}")
    write_pins(b, ports, pins, router)
    b.set_boundary(Rect("prBoundary", bx0, cell_y0, bx1, cell_y1, "prBoundary"))

    # --- labels of internal nets ------------------------------------------------------------------------
    labelled: set[str] = set()
    for (r, net), tr in sorted(tracks.items()):
        if net not in ports and net not in labelled:
            router.label(net, "met1", Rect("met1", tr.x0, tr.y0, min(tr.x1, tr.x0 + RISER_W), tr.y1))
            labelled.add(net)

    check_nets(router)
    layout = from_builder(b, ports)
    return LogicLayout(layout, [[i.name for i in row.insts] for row in placed], devices, risers, tracks, columns,
                       router)
