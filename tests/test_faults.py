"""The fixed fault list of the specification (section 7), planted as patches in tests/faults/ on copies.

The fixed list runs on every design: each fault but F1 has one patch per design (orsum.cells.registry.
design_of), planted on one registered cell of it. A patch is named <fault>_<cell>_<what>.patch, <cell> the
registered cell name (names hold underscores: the longest that fits is taken); its first lines say that it
is a deliberate test bug. The LFSR's seven phases lfsr_p0 .. lfsr_p6 are one design: the same devices and
the same generator; a phase changes only which flip-flop output, Q or QN, carries each of the three stage
bits to the gates that read it (so some gates' inputs and their tracks move). Its patches are planted on
lfsr_p0, the first phase, and the other six phases are not run separately: the devices, generator and
sign-off flow they would exercise are the same, on another wiring choice, and they would cost five more
sign-offs each (F2, F3, F4, D1, D2: 30 runs of 6-10 s on two threads, about 4 min in all). Each patch is
applied with `git apply` to a copy of the sources (orsum/, docs/specification.md, views/) in a temporary
folder, and the copy's own modules are run there (cwd and PYTHONPATH are the copy, and each run asserts
it imported the copy). What each fault must do:
  F1 a key amplifier device (tail or input pair) at x1/4 or x4 in the generator (the spine and the
     amplifier cell)                        -> both views carry it (LVS of copy vs copy passes); the
                                               specification check fails on a measured binding row
  F2 a metal bridge between two signal nets -> LVS fails
  F3 a via or contact of a signal net removed -> LVS fails
  F4 a spacing cut below a metal's minimum   -> Magic and KLayout DRC both fail
  D1 schematic W one grid step past 1 %      -> LVS fails (properties), DRC passes, specification check passes
  D2 two ports swapped on the .subckt line   -> LVS fails (port order), DRC passes, specification check passes
     (the specification check only for a cell that claims rows; see below)
F5 (undersized averaging capacitor, caught by the agreement check) needs the 7-channel system and stays on
the unmet list until it exists.

Every sign-off here extracts the LVS netlist only (`--views lvs`): the faults are judged on DRC and LVS,
and the parasitic extractions would add time that no assertion reads.

D1 and D2 leave the layout untouched, so their specification check takes the extracted and layout records
of the main build (`make run` writes them before the tests), after showing that the copy's GDS holds the
main build's shapes and labels and that its LVS-extracted netlist equals the main build's byte for byte.
The copy makes no parasitic netlists (`--views lvs`); they could not be compared anyway, as Magic writes
them in a different order on every run. The copy's own schematic is simulated with the benches that feed
the cell's binding rows (ROW_BENCHES), the cheapest run that still lets the whole check pass; the
comparator claims stretch rows only, so its check has no binding row to fail and no bench is run for it.
The amplifier's benches load it with the main build's comparator views. The logic cells (the flip-flop,
the LFSR, the frame timing) claim no row of the specification (they are not in CELL_ROWS), so check_cell
would have nothing to judge: their D1 and D2 tests run no specification check, only the sign-off and the
comparisons with the main build. A missing main build fails these tests; nothing is skipped.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk
import pytest

from orsum.sim.results import BenchResult
from orsum.spec.check import CELL_ROWS, ROW_FIGURES, check_cell, load_results
from orsum.spec.specification import load_specification

REPO = Path(__file__).resolve().parents[1]
FAULTS = REPO / "tests" / "faults"
MAIN_ROOT = REPO / "build"
CI_JOBS = "2"
FAULT_IDS = {"F1", "F2", "F3", "F4", "D1", "D2"}
# Other deliberate test bugs kept in tests/faults/, by name prefix, and the test file that applies them.
OTHER_PATCHES = {"PATTERN": "tests/test_timing_bench.py"}
# Designs that claim no row of the specification (the logic cells): D1/D2 run no specification check.
NO_ROW_DESIGNS = {"dff", "frame_timing", "lfsr"}
# Per cell: the benches whose figures its binding rows read (run on the copy's schematic for D1/D2), and
# the benches that show F1 (a row they feed must fail).
ROW_BENCHES = {"spine": "op,frames,ac,noise,mc", "amplifier": "op,ac,noise", "comparator": ""}
F1_BENCHES = {"spine": "op,ac", "amplifier": "op,ac"}
F1_ROW = {"spine": "A_v", "amplifier": "A_v"}        # the row each cell's F1 patch is shown to fail


def patch(name: str) -> Path:
    path = FAULTS / name
    assert path.is_file(), f"fault patch {path} is missing"
    return path


def patches(fault: str) -> list[str]:
    """The patch files of one fault, one per design that carries it."""
    return sorted(p.name for p in FAULTS.glob(f"{fault}_*.patch"))


def cell_of(name: str) -> str:
    """The registered cell a patch is planted on: the longest cell name with `<fault>_<cell>_` leading
    the patch's name (F2_lfsr_p0_bridge_x_y.patch -> lfsr_p0)."""
    from orsum.cells.registry import CELLS
    fault = name.split("_")[0]
    fits = [c for c in CELLS if name.startswith(f"{fault}_{c}_")]
    assert fits, f"{name}: no registered cell follows the fault id"
    return max(fits, key=len)


@dataclass
class Copy:
    root: Path
    cell: str

    @property
    def build(self) -> Path:
        return self.root / "build" / self.cell

    def run(self, *args: str, check: bool = False) -> subprocess.CompletedProcess:
        env = dict(os.environ, PYTHONPATH=str(self.root))
        proc = subprocess.run([sys.executable, *args], cwd=self.root, env=env, capture_output=True, text=True)
        if check and proc.returncode != 0:
            raise AssertionError(f"{' '.join(args)} failed ({proc.returncode}):\n{proc.stdout[-3000:]}\n"
                                 f"{proc.stderr[-3000:]}")
        return proc

    def views(self) -> None:
        self.run("-m", "orsum.views.generate", "--cell", self.cell, "--out", str(self.build), check=True)

    def signoff(self) -> dict:
        """DRC, LVS extraction and LVS on the copy. The faults are judged on DRC and LVS alone, so only the
        LVS netlist is extracted (`--views lvs`): the parasitic extractions would cost time and decide
        nothing here."""
        proc = self.run("-m", "orsum.signoff.flow", "--cell", self.cell, "--build", str(self.build), "--threads",
                        CI_JOBS, "--views", "lvs")
        summary = self.build / "signoff" / "summary.json"
        assert proc.returncode in (0, 1) and summary.is_file(), f"sign-off did not run:\n{proc.stdout}\n{proc.stderr}"
        data = json.loads(summary.read_text())
        assert data["extraction_views"] == ["lvs"], data["extraction_views"]
        assert (proc.returncode == 0) == all(data[k]["passed"] for k in ("magic_drc", "klayout_drc", "extract", "lvs", "layout"))
        return data

    def benches(self, netlist: Path, benches: str | None = None) -> subprocess.CompletedProcess:
        # --build-root: the main build's views of a partner cell (the amplifier's comparator load)
        args = ["-m", "orsum.benches.suite", "--cell", self.cell, "--netlist", str(netlist), "--view", "schematic",
                "--out", str(self.build / "results"), "--jobs", CI_JOBS, "--build-root", str(MAIN_ROOT)]
        if benches:
            args += ["--benches", benches]
        return self.run(*args)


def make_copy(tmp: Path, patch_file: Path | None, cell: str) -> Copy:
    root = tmp / "src"
    shutil.copytree(REPO / "orsum", root / "orsum", ignore=shutil.ignore_patterns("__pycache__"))
    (root / "docs").mkdir(parents=True)
    shutil.copyfile(REPO / "docs" / "specification.md", root / "docs" / "specification.md")
    shutil.copytree(REPO / "views", root / "views")
    if patch_file is not None:
        proc = subprocess.run(["git", "apply", "--verbose", str(patch_file)], cwd=root, capture_output=True, text=True)
        assert proc.returncode == 0, f"{patch_file.name} does not apply:\n{proc.stderr}"
    c = Copy(root, cell)
    where = c.run("-c", "import orsum; print(orsum.__file__)", check=True).stdout.strip()
    assert Path(where).resolve().is_relative_to(root.resolve()), f"the copy imported {where}, not its own sources"
    return c


# ------------------------------------------------------------------------------------------ the patches
def test_every_patch_says_it_is_a_deliberate_test_bug_and_applies(tmp_path):
    files = sorted(FAULTS.glob("*.patch"))
    prefixes = {p.name.split("_")[0] for p in files}
    assert FAULT_IDS <= prefixes and prefixes <= FAULT_IDS | set(OTHER_PATCHES), prefixes
    from orsum.cells.registry import CELLS, design_of
    designs = {design_of(c) for c in CELLS}
    # each design's patch is planted on its first registered cell (the LFSR's on lfsr_p0)
    first = {d: min(c for c in CELLS if design_of(c) == d) for d in designs}
    for fault in FAULT_IDS - {"F1"}:       # the fixed list on every design, one patch per design
        cells = [cell_of(n) for n in patches(fault)]
        assert sorted(design_of(c) for c in cells) == sorted(designs), fault
        assert all(c == first[design_of(c)] for c in cells), (fault, cells)
    assert sorted(cell_of(n) for n in patches("F1")) == sorted(F1_ROW)
    # the logic designs claim no row (their D1/D2 run no specification check); every other cell claims rows
    # and names the benches of its binding rows
    for c in CELLS:
        assert (design_of(c) in NO_ROW_DESIGNS) == (c not in CELL_ROWS), c
        assert (c in CELL_ROWS) == (c in ROW_BENCHES), c
    for p in files:
        head = p.read_text().splitlines()[:3]
        assert any("deliberate test bug" in line.lower() for line in head), p.name
        root = tmp_path / p.stem
        shutil.copytree(REPO / "orsum", root / "orsum", ignore=shutil.ignore_patterns("__pycache__"))
        shutil.copytree(REPO / "views", root / "views")
        proc = subprocess.run(["git", "apply", "--check", str(p)], cwd=root, capture_output=True, text=True)
        assert proc.returncode == 0, f"{p.name}: {proc.stderr}"


# ------------------------------------------------------------------------------------------ F1
# The device line each F1 patch must put into the generated schematic.
F1_LINE = {"spine": "XMT TAIL BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2",
           "amplifier": "XMT TAIL BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=5"}


@pytest.mark.flow
@pytest.mark.parametrize("name", patches("F1"))
def test_f1_key_device_mis_sized_fails_the_specification_check(tmp_path, name):
    cell = cell_of(name)
    c = make_copy(tmp_path, patch(name), cell)
    c.views()
    schematic = (c.build / f"{cell}.spice").read_text()
    assert F1_LINE[cell] in schematic
    data = c.signoff()
    # In the generator, so both views carry it: layout and schematic still agree.
    assert data["lvs"]["passed"] and data["magic_drc"]["passed"] and data["klayout_drc"]["passed"], data
    proc = c.benches(c.build / f"{cell}.spice", benches=F1_BENCHES[cell])
    assert proc.returncode == 0, proc.stderr
    spec = load_specification(c.root / "docs" / "specification.md")
    report = check_cell(spec, cell, load_results([c.build / "results"]))
    row = report.row(F1_ROW[cell]).view("schematic")
    assert row.met is False and row.worst is not None, f"F1 was not caught by a measured {F1_ROW[cell]}"
    assert not spec.row(F1_ROW[cell]).limit.passes(row.worst.value)
    assert not report.met


# ------------------------------------------------------------------------------------------ F2, F3, F4
@pytest.mark.flow
@pytest.mark.parametrize("name", patches("F2") + patches("F3"))
def test_f2_f3_layout_short_and_open_fail_lvs(tmp_path, name):
    c = make_copy(tmp_path, patch(name), cell_of(name))
    c.views()
    data = c.signoff()
    assert not data["lvs"]["passed"], f"{name} passed LVS: {data['lvs']}"


@pytest.mark.flow
@pytest.mark.parametrize("name", patches("F4"))
def test_f4_spacing_cut_fails_both_drc_decks(tmp_path, name):
    c = make_copy(tmp_path, patch(name), cell_of(name))
    c.views()
    data = c.signoff()
    assert not data["magic_drc"]["passed"], data["magic_drc"]
    assert not data["klayout_drc"]["passed"], data["klayout_drc"]
    metal = name.split("_")[-1].removesuffix(".patch")          # ..._spacing_cut_met1.patch -> met1
    short = metal.replace("met", "m")
    assert any(metal in m or short in m for m in data["magic_drc"]["messages"] + data["klayout_drc"]["messages"])


# ------------------------------------------------------------------------------------------ D1, D2
def gds_shapes(path: Path) -> tuple[list, list]:
    """Every polygon (layer, datatype, points) and label of a GDS file's cells, in a canonical order."""
    assert path.is_file(), f"{path} missing: run `make run` before the tests"
    lib = gdstk.read_gds(str(path))
    polys = sorted((c.name, p.layer, p.datatype, tuple(map(tuple, p.points.round(4).tolist())))
                   for c in lib.cells for p in c.polygons)
    labels = sorted((c.name, lb.layer, lb.texttype, lb.text, tuple(round(v, 4) for v in lb.origin))
                    for c in lib.cells for lb in c.labels)
    return polys, labels


def main_records(cell: str, views: tuple[str, ...]) -> list[BenchResult]:
    folders = [MAIN_ROOT / cell / "results" / v for v in views]
    for f in folders:
        assert f.is_dir(), f"{f} missing: run `make run` before the tests"
    return load_results(folders)


@pytest.mark.flow
@pytest.mark.parametrize("name,failed_term", [(n, "properties") for n in patches("D1")]
                         + [(n, "port_order") for n in patches("D2")])
def test_d1_d2_fail_lvs_alone(tmp_path, name, failed_term):
    from orsum.cells.registry import design_of
    cell = cell_of(name)
    main_build = MAIN_ROOT / cell
    claims_rows = design_of(cell) not in NO_ROW_DESIGNS
    assert claims_rows == (cell in CELL_ROWS), cell
    if claims_rows:
        spec = load_specification(REPO / "docs" / "specification.md")
        claimed = {ROW_FIGURES[r].bench for r in CELL_ROWS[cell].rows if spec.row(r).binding} - {"layout"}
        assert claimed <= set(filter(None, ROW_BENCHES[cell].split(","))), "a row's bench is missing from the run"
    c = make_copy(tmp_path, patch(name), cell)
    c.views()
    # The patch is on the schematic view: the copy's generated schematic is replaced by the patched one.
    shutil.copyfile(c.root / "views" / cell / f"{cell}.spice", c.build / f"{cell}.spice")
    data = c.signoff()
    assert not data["lvs"]["passed"] and failed_term in data["lvs"]["failed_terms"], data["lvs"]
    assert data["magic_drc"]["passed"] and data["klayout_drc"]["passed"] and data["extract"]["passed"], data
    # Layout untouched: the copy's GDS holds the main build's shapes and its LVS netlist is the same, so the
    # main build's extracted records hold. (The copy extracts no parasitics, and Magic writes them in a
    # different order on every run, so they could not be compared.)
    assert gds_shapes(c.build / f"{cell}.gds") == gds_shapes(main_build / f"{cell}.gds")
    assert (c.build / f"{cell}.lvs.spice").read_text() == (main_build / f"{cell}.lvs.spice").read_text()
    if not claims_rows:
        return          # a logic cell claims no row of the specification: check_cell would judge nothing
    records = main_records(cell, ("extracted_rc", "extracted_c", "layout"))
    if ROW_BENCHES[cell]:
        proc = c.benches(c.build / f"{cell}.spice", benches=ROW_BENCHES[cell])
        assert proc.returncode == 0, f"benches failed on {name}:\n{proc.stderr[-3000:]}"
        records += load_results([c.build / "results" / "schematic"])
    else:
        records += main_records(cell, ("schematic",))
    spec = load_specification(c.root / "docs" / "specification.md")
    report = check_cell(spec, cell, records)
    failing = [r.row.id for r in report.rows if r.row.binding and not r.met]
    assert report.met, f"{name}: the specification check failed rows {failing}"
