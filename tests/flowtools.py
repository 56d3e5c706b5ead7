"""Sign-off tools over many small test cells at once: the shared runners of the layout tests.

The project's wrappers (orsum.signoff) check one cell per tool run; the device, resistor and spine-variant
tests check tens of cells, so the runs that would start one Magic process per cell are batched here:
- Magic DRC, drc(full) + drc check + drc catchup over every cell in one process, the boxes of
  `drc listall why` counted per cell (the counting of the wrapper's drc.tcl);
- Magic LVS extraction (`extract all; ext2spice lvs; ext2spice -o`) of every cell in one further
  process: after `drc style drc(full)` in the same session Magic 8.3.629 extracts no res_high_po
  (pinned by test_resistor_layout::test_extraction_after_drc_full_drops_the_resistor);
- KLayout: the wrapper run_klayout_drc on one wrapper cell that places every test cell 20 um apart,
  its items attributed to the test cells by the report's <cell>;
- Netgen: the wrapper run_lvs, one cell at a time.
The Magic scripts use the wrappers' own Tcl helpers (orsum/signoff/tcl/common.tcl: status convention and
cell loading) and the wrappers' GDS pre-check. Magic DRC and extraction and KLayout run at most two at a
time (project rule for this machine). Every failure to run is an AssertionError, never a skip.
"""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import gdstk

from orsum.layout.builder import Builder
from orsum.pdk.sky130 import magicrc
from orsum.signoff.klayout_drc import parse_lyrdb, run_klayout_drc
from orsum.signoff.lvs import run_lvs
from orsum.signoff.magic_drc import TCL_DIR
from orsum.signoff.runner import check_gds, find_tool, run_tool, tool_env
from orsum.signoff.spice import parse_subckts, subckt_instances
from orsum.signoff.verdict import OK, Verdict, term_passes

# A run that hangs is stopped and fails; no passing run comes near this (the largest batch takes ~10 s).
HANG_GUARD_S = 900.0
# One rule from every group the KLayout run must have switched on (feol, beol, floating_met, offgrid),
# besides the wrapper's own probes (orsum.signoff.klayout_drc.PROBES).
KLAYOUT_PROBE_RULES = ("poly.2", "difftap.3", "licon.2", "rpm.1a", "m1.2", "m3.2", "capm.3", "m4.x", "m1_OFFGRID")
# Magic statuses of common.tcl: 0 done, 2 no GDS file, 3 gds read failed, 4 cell not found, 5 cell empty,
# 6 style not drc(full), 7 output missing, 9 Tcl error.
_STATUS_RE = re.compile(r"^ORSUM_STATUS (\d+) (.*)$", re.M)

# --- Magic -------------------------------------------------------------------------------------------
_HEAD = r"""source [file join $::env(ORSUM_TCL_DIR) common.tcl]
if {[catch {
set cells [orsum_env ORSUM_CELLS]
set outdir [orsum_env ORSUM_OUTDIR]
# orsum_load reads the GDS once and checks the first cell; the others must be there after that read.
orsum_load [orsum_env ORSUM_GDS] [lindex $cells 0]
foreach c [lrange $cells 1 end] {
  if {[cellname list exists $c] == 0} { orsum_exit 4 "cell $c not found" }
}
"""
_DRC = r"""
drc style drc(full)
if {[drc list style] ne "drc(full)"} { orsum_exit 6 "DRC style is [drc list style]" }
foreach c $cells {
  load $c
  select top cell
  drc check
  drc catchup
  set n 0
  foreach {why boxes} [drc listall why] {
    puts "ORSUM_WHY $c [llength $boxes] $why"
    incr n [llength $boxes]
  }
  puts "ORSUM_DRC $c $n"
}
"""
_EXTRACT = r"""
foreach c $cells {
  load $c
  select top cell
  extract all
  ext2spice lvs
  set out [file join $outdir ${c}.lvs.spice]
  ext2spice -o $out
  if {![file isfile $out]} { orsum_exit 7 "ext2spice did not write $out" }
  puts "ORSUM_EXT $c"
}
"""
_TAIL = r"""
} err]} {
  orsum_exit 9 "tcl error: $err"
}
orsum_exit 0 "done"
"""
STEPS = {"drc": _DRC, "extract": _EXTRACT}


@dataclass(frozen=True)
class MagicRun:
    status: int | None      # the script's ORSUM_STATUS; None if it printed none
    returncode: int | None  # None if the hang guard stopped it
    output: str
    log: Path

    @property
    def ok(self) -> bool:
        return self.status == 0 and self.returncode == 0


def run_magic(steps: tuple[str, ...], gds: Path, cells: list[str], workdir: Path) -> MagicRun:
    """One Magic process running `steps` (keys of STEPS, in order) over `cells`; no pre-check of the input,
    so a test can show Magic's own failure on it. Writes its netlists under workdir/out."""
    exe = find_tool("magic")
    assert exe, "magic is not on PATH: a missing sign-off tool is a failure, not a skip"
    assert cells, "no cells to run"
    workdir = Path(workdir).resolve()
    outdir = workdir / "out"
    outdir.mkdir(parents=True, exist_ok=True)
    tag = "_".join(steps)
    script = workdir / f"{tag}.tcl"
    script.write_text(_HEAD + "".join(STEPS[s] for s in steps) + _TAIL)
    env = tool_env(workdir)
    env.update(ORSUM_TCL_DIR=str(TCL_DIR), ORSUM_GDS=str(Path(gds).resolve()), ORSUM_CELLS=" ".join(cells),
               ORSUM_OUTDIR=str(outdir))
    # Magic writes its .ext files into the working folder.
    run = run_tool([exe, "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)], cwd=outdir, env=env,
                   log=workdir / f"{tag}.log", hang_guard_s=HANG_GUARD_S)
    statuses = _STATUS_RE.findall(run.output)
    return MagicRun(int(statuses[-1][0]) if statuses else None, run.returncode, run.output, run.log)


def _precheck(gds: Path, cells: list[str]) -> None:
    # The wrappers' gdstk check: file there, not empty, parses, holds each cell, each cell holds shapes.
    for cell in cells:
        terms = check_gds(Path(gds), cell)
        assert terms == (OK, OK), f"{gds}:{cell}: {terms}"


def magic_drc(gds: Path, cells: list[str], workdir: Path) -> tuple[dict[str, int], dict[str, list[str]]]:
    """Magic drc(full) box counts per cell, and per cell the lines 'N x rule'."""
    _precheck(gds, cells)
    run = run_magic(("drc",), gds, cells, workdir)
    assert run.ok, f"Magic DRC status {run.status}, exit {run.returncode}; log {run.log}"
    counts: dict[str, int] = {}
    why: dict[str, list[str]] = {c: [] for c in cells}
    for line in run.output.splitlines():
        if m := re.match(r"ORSUM_DRC (\S+) (\d+)$", line.strip()):
            counts[m.group(1)] = int(m.group(2))
        elif m := re.match(r"ORSUM_WHY (\S+) (\d+) (.*)$", line.strip()):
            why[m.group(1)].append(f"{m.group(2)} x {m.group(3)}")
    missing = [c for c in cells if c not in counts]
    assert not missing, f"Magic reported no DRC count for {missing}; log {run.log}"
    for c in cells:
        assert sum(int(w.split(" x ", 1)[0]) for w in why[c]) == counts[c], f"{c}: rule lines disagree with the count"
    return counts, why


def magic_extract(gds: Path, cells: list[str], workdir: Path,
                  steps: tuple[str, ...] = ("extract",)) -> dict[str, Path]:
    """LVS netlists (`extract all; ext2spice lvs`) of every cell, from one Magic process."""
    _precheck(gds, cells)
    run = run_magic(steps, gds, cells, workdir)
    assert run.ok, f"Magic extraction status {run.status}, exit {run.returncode}; log {run.log}"
    out = {c: Path(workdir).resolve() / "out" / f"{c}.lvs.spice" for c in cells}
    missing = [c for c in cells if f"ORSUM_EXT {c}" not in run.output.splitlines() or not out[c].is_file()]
    assert not missing, f"Magic wrote no netlist for {missing}; log {run.log}"
    return out


def parse_extracted(path: Path, cell: str) -> tuple[list[str], list[dict]]:
    """Ports of `.subckt cell` and its instances: {model, nodes (list), lower-case parameters}."""
    path = Path(path)
    assert path.is_file(), f"no extracted netlist {path}"
    sub = parse_subckts(path.read_text(errors="replace"), where=str(path)).get(cell.lower())
    assert sub is not None, f"{path}: no .subckt {cell}"
    return list(sub.ports), [{"model": i.model, "nodes": list(i.nodes), **i.params} for i in subckt_instances(sub)]


# --- KLayout -----------------------------------------------------------------------------------------
def klayout_ran_everything(categories: list[str]) -> None:
    assert len(categories) > 100, f"only {len(categories)} rule categories: feol/beol off?"
    for rule in KLAYOUT_PROBE_RULES:
        assert rule in categories, f"KLayout deck ran without {rule}"


def items_by_cell(report: Path) -> tuple[list[str], dict[str, list[str]]]:
    """Rule categories of a report and, per cell, the rule of each item (an item of multiplicity N counted
    N times). The wrapper's parser reads it first, so a missing, garbled or incomplete report fails."""
    db = parse_lyrdb(report)
    items: dict[str, list[str]] = {}
    for item in ET.parse(report).getroot().find("items").findall("item"):
        cell = (item.findtext("cell") or "").strip()
        rule = (item.findtext("category") or "").strip().strip("'")
        items.setdefault(cell, []).extend([rule] * int((item.findtext("multiplicity") or "1").strip()))
    assert sum(len(v) for v in items.values()) == db.total, f"{report}: items disagree with the wrapper's count"
    return db.categories, items


def klayout_items(gds: Path, wrapper: str, workdir: Path) -> tuple[list[str], dict[str, list[str]]]:
    """KLayout DRC (the wrapper: feol, beol, offgrid, floating_met) of the wrapper cell; every term but the
    violation count must pass (test cells with planted faults have violations)."""
    verdict = run_klayout_drc(gds, wrapper, workdir, hang_guard_s=HANG_GUARD_S)
    bad = [k for k, v in verdict.terms.items() if k != "violations" and not term_passes(v)]
    assert "violations" in verdict.terms and not bad, \
        f"{verdict.summary()}: {({k: verdict.terms[k] for k in bad})} {verdict.messages[:10]}"
    categories, items = items_by_cell(verdict.report)
    klayout_ran_everything(categories)
    return categories, items


# --- GDS and the batch -------------------------------------------------------------------------------
def write_library(builders: list[Builder], path: Path, wrapper: str | None = None) -> Path:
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
    return path


@dataclass
class Batch:
    root: Path
    wrapper: str
    drc: dict[str, int]              # Magic drc(full) boxes per cell
    why: dict[str, list[str]]        # per cell 'N x rule'
    extracted: dict[str, Path]       # LVS netlist per cell
    categories: list[str]            # KLayout rule categories of the run
    items: dict[str, list[str]]      # KLayout item rules per cell (the wrapper cell's own under its name)

    def assert_magic_clean(self, cell: str) -> None:
        assert self.drc[cell] == 0, self.why[cell]

    def assert_klayout_clean(self, cell: str) -> None:
        assert self.items.get(cell, []) == [], self.items[cell]
        assert self.items.get(self.wrapper, []) == [], f"violations between test cells: {self.items[self.wrapper]}"


def run_batch(builders: list[Builder], root: Path, wrapper: str, extract_also: list[Builder] = ()) -> Batch:
    """Magic DRC, KLayout DRC and Magic extraction of every cell; `extract_also` cells are only extracted."""
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    names = [b.name for b in builders]
    both = list(builders) + list(extract_also)
    gds = write_library(both, root / "cells.gds")
    kgds = write_library(list(builders), root / "wrapped.gds", wrapper=wrapper)
    with ThreadPoolExecutor(max_workers=2) as pool:
        drc = pool.submit(magic_drc, gds, names, root / "magic_drc")
        ext = pool.submit(magic_extract, gds, [b.name for b in both], root / "extract")
        kl = pool.submit(klayout_items, kgds, wrapper, root / "klayout")
        (counts, why), extracted, (categories, items) = drc.result(), ext.result(), kl.result()
    return Batch(root, wrapper, counts, why, extracted, categories, items)


# --- Netgen ------------------------------------------------------------------------------------------
def lvs(layout: Path, schematic_text: str, cell: str, workdir: Path) -> Verdict:
    """The wrapper's LVS of `.subckt cell` in the layout netlist against the schematic text."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    schematic = workdir / "schematic.spice"
    schematic.write_text(schematic_text)
    return run_lvs(layout, schematic, cell, workdir, hang_guard_s=HANG_GUARD_S)


def lvs_report(verdict: Verdict) -> str:
    return f"{verdict.summary()}: {verdict.messages[:10]}"


# The kit's setup allows 1 % on W and L (tool facts, Extraction and LVS): a schematic size 2 % off fails
# on the property alone, 0.5 % off passes, on either side. (factor on the drawn size, passes)
TOLERANCE_CASES = [(1.02, False), (0.98, False), (1.005, True), (0.995, True)]


def assert_tolerance_case(result: Verdict, ok: bool) -> None:
    assert result.passed == ok, lvs_report(result)
    if not ok:
        assert result.failed_terms() == ["properties"], lvs_report(result)


# --- Stand-in tools ----------------------------------------------------------------------------------
def stand_in_tool(folder: Path, name: str, script: str) -> Path:
    """An executable shell script `folder/name` (put folder first on PATH to use it in place of a tool)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return path
