"""The res_high_po drawing: geometry without tools, then (marked flow) the real tools on test cells.

Flow part, kept local to this file (the project's sign-off wrappers are written elsewhere; test_spine_layout
imports these runners too):
- Magic drc(full) over all cells in one process, boxes of `drc listall why` counted per cell;
- Magic extraction in a separate process: after `drc style drc(full)` in the same session Magic 8.3.629
  extracts no res_high_po at all (pinned below by test_extraction_after_drc_full_drops_the_resistor);
- KLayout's sky130A_mr deck (feol, beol, offgrid, floating_met) over a wrapper cell placing every test cell;
- Netgen per cell against PolyResistor.spice inside a .subckt with the test cell's ports.

Tool facts measured here (Magic 8.3.629, Netgen 1.5.321):
- a res_high_po of a characterised width extracts as the kit's fixed-width name with l only, e.g.
  `sky130_fd_pr__res_high_po_0p35 l=30`; l = POLYRES length = the dataclass L;
- Netgen does not match that against the generic `sky130_fd_pr__res_high_po W=.. L=..`, so
  PolyResistor.spice writes the fixed-width name with L, which matches the extraction as it is;
- the third terminal is the substrate under the resistor: the net of the p+ taps round it (BODY here).
A missing tool, file, report or result line is a failure, never a skip.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

import gdstk
import pytest

from orsum.devices.params import ParameterError
from orsum.devices.resistor import RES_HIGH_PO, RES_HIGH_PO_WIDTHS_UM, PolyResistor
from orsum.devices.resistor_layout import (HEAD_NM, RES_PORTS, draw_res_high_po,
                                           implant_cover, kit_fixed_width_resistors, res_schematic, res_test_cell)
from orsum.layout.builder import Builder
from orsum.layout.checks import generator_rule_errors
from orsum.layout.geometry import LayoutRuleError, Rect
from orsum.pdk import layers as R
from orsum.pdk.sky130 import klayout_drc_deck, magicrc, netgen_setup, pdk_root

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
# Local tool runners (shared with test_spine_layout)
# ==================================================================================================
def tool(name: str) -> str:
    path = shutil.which(name)
    assert path, f"{name} is not on PATH: a missing sign-off tool is a failure, not a skip"
    return path


def tool_env(home: Path) -> dict[str, str]:
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root().parent)
    home.mkdir(parents=True, exist_ok=True)
    env["HOME"] = str(home)
    return env


_MAGIC_HEAD = r"""
set cells {%(cells)s}
if {![file exists "%(gds)s"]} { puts "ORSUM-NOGDS"; exit 3 }
gds read "%(gds)s"
foreach c $cells {
  if {[lsearch [cellname list allcells] $c] < 0} { puts "ORSUM-MISSING $c"; exit 4 }
}
"""
_DRC_LOOP = r"""
drc style drc(full)
foreach c $cells {
  load $c
  select top cell
  drc check
  drc catchup
  set n 0
  foreach {why boxes} [drc listall why] {
    puts "ORSUM-WHY $c [llength $boxes] $why"
    incr n [llength $boxes]
  }
  puts "ORSUM-DRC $c $n"
}
"""
_EXT_LOOP = r"""
foreach c $cells {
  load $c
  select top cell
  extract all
  ext2spice lvs
  ext2spice -o "%(outdir)s/${c}_lvs.spice"
  puts "ORSUM-EXT $c"
}
"""
MAGIC_DRC = _MAGIC_HEAD + _DRC_LOOP + "exit 0\n"
# Extraction in its own Magic process: see the module docstring.
MAGIC_EXT = _MAGIC_HEAD + _EXT_LOOP + "exit 0\n"
# Only to pin why: DRC in drc(full) style, then extraction, in one session.
MAGIC_DRC_THEN_EXT = _MAGIC_HEAD + _DRC_LOOP + _EXT_LOOP + "exit 0\n"
# C only: every coupling and ground capacitance (cthresh 0), no resistance.
MAGIC_C = _MAGIC_HEAD + r"""
foreach c $cells {
  load $c
  select top cell
  extract all
  ext2spice lvs
  ext2spice cthresh 0
  ext2spice -o "%(outdir)s/${c}_c.spice"
  puts "ORSUM-EXT $c"
}
exit 0
"""
# R+C: `extract do resistance` + extresist, as the parasitic view is made (tool facts, Extraction).
MAGIC_RC = _MAGIC_HEAD + r"""
foreach c $cells {
  load $c
  select top cell
  extract do resistance
  extract all
  extresist all
  ext2spice lvs
  ext2spice cthresh 0
  ext2spice extresist on
  ext2spice -o "%(outdir)s/${c}_rc.spice"
  puts "ORSUM-RC $c"
}
exit 0
"""


def run_magic(template: str, gds: Path, cells: list[str], workdir: Path, env: dict[str, str],
              tag: str) -> tuple[int, str]:
    outdir = workdir / tag
    outdir.mkdir(parents=True, exist_ok=True)
    script = workdir / f"{tag}.tcl"
    script.write_text(template % {"cells": " ".join(cells), "gds": gds, "outdir": outdir})
    proc = subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
                          cwd=outdir, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          timeout=900)
    (workdir / f"{tag}.log").write_text(proc.stdout + proc.stderr)
    return proc.returncode, proc.stdout


def magic_drc(gds: Path, cells: list[str], workdir: Path, env: dict[str, str]) -> tuple[dict[str, int], dict[str, list[str]]]:
    rc, out = run_magic(MAGIC_DRC, gds, cells, workdir, env, "drc")
    assert rc == 0, f"Magic DRC exit {rc}; log {workdir / 'drc.log'}"
    counts: dict[str, int] = {}
    why: dict[str, list[str]] = {c: [] for c in cells}
    for line in out.splitlines():
        m = re.match(r"ORSUM-DRC (\S+) (\d+)$", line.strip())
        if m:
            counts[m.group(1)] = int(m.group(2))
        m = re.match(r"ORSUM-WHY (\S+) (\d+) (.*)$", line.strip())
        if m:
            why[m.group(1)].append(f"{m.group(2)} x {m.group(3)}")
    missing = [c for c in cells if c not in counts]
    assert not missing, f"Magic reported no DRC count for {missing}"
    return counts, why


def magic_extract(gds: Path, cells: list[str], workdir: Path, env: dict[str, str],
                  template: str = MAGIC_EXT, tag: str = "ext", suffix: str = "lvs") -> tuple[int, dict[str, Path]]:
    rc, out = run_magic(template, gds, cells, workdir, env, tag)
    done = {c: workdir / tag / f"{c}_{suffix}.spice" for c in cells
            if re.search(rf"^ORSUM-(EXT|RC) {re.escape(c)}$", out, re.M)}
    return rc, {c: p for c, p in done.items() if p.is_file()}


def run_klayout(gds: Path, report: Path, env: dict[str, str]) -> subprocess.CompletedProcess:
    report.unlink(missing_ok=True)
    return subprocess.run([tool("klayout"), "-b", "-r", str(klayout_drc_deck()),
                           "-rd", f"input={gds.resolve()}", "-rd", f"report={report.resolve()}",
                           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "floating_met=1",
                           "-rd", "thr=1"],
                          env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=900)


def parse_lyrdb(report: Path) -> tuple[list[str], dict[str, list[str]]]:
    assert report.is_file(), f"KLayout wrote no report {report}"
    root = ET.parse(report).getroot()
    categories = [c.findtext("name", "").strip("'") for c in root.iter("category")]
    items: dict[str, list[str]] = {}
    node = root.find("items")
    assert node is not None, f"report {report} has no items section"
    for item in node:
        cell = (item.findtext("cell") or "").strip()
        cat = (item.findtext("category") or "").strip().strip("'")
        items.setdefault(cell, []).append(cat)
    return categories, items


# One rule from every group the run must have switched on (feol, beol, floating_met, offgrid).
KLAYOUT_PROBE_RULES = ("poly.2", "difftap.3", "licon.2", "rpm.1a", "m1.2", "m3.2", "capm.3", "m4.x", "m1_OFFGRID")


def klayout_ran_everything(categories: list[str]) -> None:
    assert len(categories) > 100, f"only {len(categories)} rule categories: feol/beol off?"
    for rule in KLAYOUT_PROBE_RULES:
        assert rule in categories, f"KLayout deck ran without {rule}"


def parse_extracted(path: Path) -> tuple[list[str], list[dict[str, str]]]:
    assert path.is_file(), f"no extracted netlist {path}"
    ports: list[str] = []
    devices = []
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt") and not ports:
            ports = line.split()[2:]
        elif line[:1] in ("x", "X"):
            words = line.split()
            params = dict(w.split("=", 1) for w in words if "=" in w)
            nodes = [w for w in words[1:] if "=" not in w]
            devices.append({"model": nodes[-1], "nodes": nodes[:-1], **{k.lower(): v for k, v in params.items()}})
    return ports, devices


@dataclass
class LvsResult:
    ok: bool
    reasons: list[str]


def run_netgen(layout: Path, schem: Path, cell: str, workdir: Path, env: dict[str, str]) -> LvsResult:
    """Netgen with the kit setup. Pass only if the final result matches uniquely, no property errors,
    no mismatch marks or unmatched pins, the JSON has no bad nets/elements/properties and equal pins, and
    the two .subckt lines list the same ports in the same order (Netgen matches pins by name only)."""
    workdir.mkdir(parents=True, exist_ok=True)
    report, js = workdir / f"{cell}_lvs.out", workdir / f"{cell}_lvs.json"
    report.unlink(missing_ok=True)
    js.unlink(missing_ok=True)
    proc = subprocess.run([tool("netgen"), "-batch", "lvs", f"{layout} {cell}", f"{schem} {cell}",
                           str(netgen_setup()), str(report), "-json"],
                          cwd=workdir, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          timeout=600)
    if not report.is_file() or not js.is_file():
        return LvsResult(False, [f"netgen wrote no report (exit {proc.returncode})"])
    text = report.read_text()
    reasons = []
    finals = re.findall(r"Final result: (.*)", text)
    if not finals or finals[-1].strip() != "Circuits match uniquely.":
        reasons.append(f"final result {finals[-1:]}")
    for bad in ("Property errors were found.", "**Mismatch**", "(no matching pin)", "(no matching element)"):
        if bad in text:
            reasons.append(bad)
    data = json.loads(js.read_text())
    for entry in data:
        for key in ("badnets", "badelements", "properties"):
            if entry.get(key):
                reasons.append(f"json {key}: {str(entry[key])[:300]}")
        pins = entry.get("pins")
        if pins and len(pins) == 2 and sorted(map(str, pins[0])) != sorted(map(str, pins[1])):
            reasons.append(f"pin lists differ: {pins}")
    lay_ports, _ = parse_extracted(layout)
    sch_ports = next((ln.split()[2:] for ln in schem.read_text().splitlines() if ln.lower().startswith(".subckt")), [])
    if [p.upper() for p in lay_ports] != [p.upper() for p in sch_ports]:
        reasons.append(f"port order {lay_ports} != {sch_ports}")
    return LvsResult(not reasons, reasons)


def write_library(builders: list[Builder], path: Path, wrapper: str | None = None) -> None:
    """All cells into one GDS; with `wrapper`, also a top cell placing every cell 20 um apart (for one
    KLayout run whose items are attributed per cell)."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cells = [b.cell() for b in builders]
    for cell in cells:
        lib.add(cell)
    if wrapper:
        top = gdstk.Cell(wrapper)
        x = 0.0
        for b, cell in zip(builders, cells):
            bb = b.boundary
            top.add(gdstk.Reference(cell, (x - bb.x0 / 1000, -bb.y0 / 1000)))
            x += bb.w / 1000 + 20.0
        lib.add(top)
    lib.write_gds(str(path))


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


@dataclass
class ResFlow:
    root: Path
    env: dict[str, str]
    drc: dict[str, int]
    why: dict[str, list[str]]
    extracted: dict[str, Path]
    categories: list[str]
    items: dict[str, list[str]]


@pytest.fixture(scope="module")
def flow(tmp_path_factory) -> ResFlow:
    root = tmp_path_factory.mktemp("resistor_flow")
    env = tool_env(root / "home")
    builders = [res_test_cell(res, name, vertical)[0] for name, (res, vertical) in CASES.items()]
    builders += [_bad_poly_cell(), _no_tap_cell()]
    cells = [b.name for b in builders]
    gds = root / "res.gds"
    write_library(builders, gds)
    counts, why = magic_drc(gds, cells, root, env)
    rc, extracted = magic_extract(gds, cells, root, env)
    assert rc == 0, f"Magic extraction exit {rc}"
    kgds = root / "res_klayout.gds"
    write_library(builders, kgds, wrapper="ORSUM_RES")
    report = root / "res.lyrdb"
    proc = run_klayout(kgds, report, env)
    (root / "klayout.log").write_text(proc.stdout + proc.stderr)
    assert proc.returncode == 0, f"KLayout exit {proc.returncode}: {proc.stderr[-2000:]}"
    categories, items = parse_lyrdb(report)
    return ResFlow(root, env, counts, why, extracted, categories, items)


@pytest.mark.flow
@pytest.mark.parametrize("name", sorted(CASES))
def test_magic_drc_full_clean(flow, name):
    assert flow.drc[name] == 0, flow.why[name]


@pytest.mark.flow
@pytest.mark.parametrize("name", sorted(CASES))
def test_klayout_drc_clean(flow, name):
    klayout_ran_everything(flow.categories)
    assert flow.items.get(name, []) == []
    assert flow.items.get("ORSUM_RES", []) == [], "violations between test cells"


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
    ports, devices = parse_extracted(flow.extracted[name])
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
    ports, devices = parse_extracted(flow.extracted[NO_TAP_CELL])
    assert ports == ["A", "B"] and len(devices) == 1
    assert devices[0]["nodes"][2] not in ports


def _lvs(flow: ResFlow, name: str, schem_text: str, tag: str) -> LvsResult:
    work = flow.root / "lvs" / f"{name}_{tag}"
    work.mkdir(parents=True, exist_ok=True)
    layout = work / "layout.spice"
    layout.write_text(flow.extracted[name].read_text())
    schem = work / "schematic.spice"
    schem.write_text(schem_text)
    return run_netgen(layout, schem, name, work, flow.env)


@pytest.mark.flow
@pytest.mark.parametrize("name", sorted(CASES))
def test_lvs_matches_polyresistor_spice(flow, name):
    result = _lvs(flow, name, res_schematic(CASES[name][0], name), "own")
    assert result.ok, result.reasons


@pytest.mark.flow
def test_extraction_does_not_match_the_generic_name(flow):
    # Why PolyResistor.spice writes the fixed-width name: the generic name with W= does not match.
    name = "r035_l30"
    schem = f".subckt {name} A B BODY\nXr A B BODY sky130_fd_pr__res_high_po W=0.35 L=30\n.ends\n"
    result = _lvs(flow, name, schem, "generic")
    assert not result.ok and any("no matching element" in r or "final" in r for r in result.reasons), result.reasons


@pytest.mark.flow
@pytest.mark.parametrize("factor,ok", [(1.02, False), (0.98, False), (1.005, True), (0.995, True)])
def test_lvs_length_tolerance_both_sides(flow, factor, ok):
    name = "r069_l17"
    res = CASES[name][0]
    other = PolyResistor(res.name, res.w_um, round(res.l_um * factor, 3))
    result = _lvs(flow, name, res_schematic(other, name), f"l{factor}")
    assert result.ok == ok, result.reasons


@pytest.mark.flow
def test_lvs_catches_width_and_body(flow):
    name = "r069_l17"
    wide = PolyResistor(name, 1.41, 17.0)
    assert not _lvs(flow, name, res_schematic(wide, name), "w141").ok
    body_a = f".subckt {name} A B BODY\n{CASES[name][0].spice('A', 'B', 'A')}\n.ends\n"
    assert not _lvs(flow, name, body_a, "bodyA").ok


@pytest.mark.flow
def test_extraction_after_drc_full_drops_the_resistor(flow, tmp_path):
    # Why extraction runs in its own Magic process: after `drc style drc(full)` in the same session the
    # extracted netlist has no res_high_po (Magic 8.3.629).
    template = MAGIC_DRC_THEN_EXT
    name = "r035_l1"
    gds = tmp_path / "one.gds"
    write_library([res_test_cell(CASES[name][0], name, True)[0]], gds)
    rc, paths = magic_extract(gds, [name], tmp_path, flow.env, template=template, tag="both")
    assert rc == 0 and name in paths
    _, devices = parse_extracted(paths[name])
    assert devices == []


@pytest.mark.flow
def test_missing_inputs_fail(flow, tmp_path):
    rc, out = run_magic(MAGIC_DRC, tmp_path / "absent.gds", ["x"], tmp_path, flow.env, "drc")
    assert rc == 3 and "ORSUM-NOGDS" in out
    with pytest.raises(AssertionError):
        magic_drc(tmp_path / "absent.gds", ["x"], tmp_path, flow.env)
    with pytest.raises(AssertionError, match="no extracted netlist"):
        parse_extracted(tmp_path / "absent.spice")
    report = tmp_path / "r.lyrdb"
    run_klayout(tmp_path / "absent.gds", report, flow.env)
    with pytest.raises(AssertionError):
        parse_lyrdb(report)
    schem = tmp_path / "s.spice"
    schem.write_text(res_schematic(CASES["r035_l1"][0], "r035_l1"))
    assert not run_netgen(tmp_path / "absent.spice", schem, "r035_l1", tmp_path, flow.env).ok
