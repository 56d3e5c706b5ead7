"""The fixed fault list of the specification (section 7), planted as patches in tests/faults/ on copies.

Each patch is applied with `git apply` to a copy of the sources (orsum/, docs/specification.md, views/)
in a temporary folder, and the copy's own modules are run there (cwd and PYTHONPATH are the copy, and each
run asserts it imported the copy). What each fault must do:
  F1 tail at 1/4 width in the generator   -> both views carry it (LVS of copy vs copy passes); the
                                             specification check fails on a measured A_v below its limit
  F2 met1 bridge SP-SN in the layout      -> LVS fails
  F3 INP via removed in the layout        -> LVS fails
  F4 met1 spacing cut                     -> Magic and KLayout DRC both fail
  D1 schematic W one grid step past 1 %   -> LVS fails (properties), DRC passes, specification check passes
  D2 INP/INN swapped on the .subckt line  -> LVS fails (port order), DRC passes, specification check passes
F5 (undersized averaging capacitor, caught by the agreement check) needs the 7-channel system and stays on
the unmet list until it exists.

D1 and D2 leave the layout untouched, so their specification check takes the extracted and layout records
of the main build (`make run` writes them before the tests), after showing that the copy's GDS holds the
main build's shapes and labels and that its LVS-extracted netlist equals the main build's byte for byte.
The parasitic netlists are not compared (Magic writes them in a different order on every run). The copy's
own schematic is simulated with the benches that feed the specification's rows (op, frames, ac, noise,
mc), the cheapest run that still lets the whole check pass; the transient cross-checks (tran) and the
micro-binned Monte Carlo (mc_beside) judge no row and are left out. A missing main build fails these
tests; nothing is skipped.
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
MAIN_BUILD = REPO / "build" / "spine"
CELL = "spine"
CI_JOBS = "2"
ROW_BENCHES = "op,frames,ac,noise,mc"      # the benches whose figures the specification's rows read


def patch(name: str) -> Path:
    path = FAULTS / name
    assert path.is_file(), f"fault patch {path} is missing"
    return path


@dataclass
class Copy:
    root: Path

    @property
    def build(self) -> Path:
        return self.root / "build" / CELL

    def run(self, *args: str, check: bool = False) -> subprocess.CompletedProcess:
        env = dict(os.environ, PYTHONPATH=str(self.root))
        proc = subprocess.run([sys.executable, *args], cwd=self.root, env=env, capture_output=True, text=True)
        if check and proc.returncode != 0:
            raise AssertionError(f"{' '.join(args)} failed ({proc.returncode}):\n{proc.stdout[-3000:]}\n"
                                 f"{proc.stderr[-3000:]}")
        return proc

    def views(self) -> None:
        self.run("-m", "orsum.views.generate", "--cell", CELL, "--out", str(self.build), check=True)

    def signoff(self) -> dict:
        proc = self.run("-m", "orsum.signoff.flow", "--cell", CELL, "--build", str(self.build), "--threads", CI_JOBS)
        summary = self.build / "signoff" / "summary.json"
        assert proc.returncode in (0, 1) and summary.is_file(), f"sign-off did not run:\n{proc.stdout}\n{proc.stderr}"
        data = json.loads(summary.read_text())
        assert (proc.returncode == 0) == all(data[k]["passed"] for k in ("magic_drc", "klayout_drc", "extract", "lvs", "layout"))
        return data

    def benches(self, netlist: Path, benches: str | None = None) -> subprocess.CompletedProcess:
        args = ["-m", "orsum.benches.suite", "--cell", CELL, "--netlist", str(netlist), "--view", "schematic",
                "--out", str(self.build / "results"), "--jobs", CI_JOBS]
        if benches:
            args += ["--benches", benches]
        return self.run(*args)


def make_copy(tmp: Path, patch_file: Path | None) -> Copy:
    root = tmp / "src"
    shutil.copytree(REPO / "orsum", root / "orsum", ignore=shutil.ignore_patterns("__pycache__"))
    (root / "docs").mkdir(parents=True)
    shutil.copyfile(REPO / "docs" / "specification.md", root / "docs" / "specification.md")
    shutil.copytree(REPO / "views", root / "views")
    if patch_file is not None:
        proc = subprocess.run(["git", "apply", "--verbose", str(patch_file)], cwd=root, capture_output=True, text=True)
        assert proc.returncode == 0, f"{patch_file.name} does not apply:\n{proc.stderr}"
    c = Copy(root)
    where = c.run("-c", "import orsum; print(orsum.__file__)", check=True).stdout.strip()
    assert Path(where).resolve().is_relative_to(root.resolve()), f"the copy imported {where}, not its own sources"
    return c


# ------------------------------------------------------------------------------------------ the patches
def test_every_patch_says_it_is_a_deliberate_test_bug_and_applies(tmp_path):
    patches = sorted(FAULTS.glob("*.patch"))
    assert {p.name.split("_")[0] for p in patches} == {"F1", "F2", "F3", "F4", "D1", "D2"}
    for p in patches:
        head = p.read_text().splitlines()[:3]
        assert any("deliberate test bug" in line.lower() for line in head), p.name
        root = tmp_path / p.stem
        shutil.copytree(REPO / "orsum", root / "orsum", ignore=shutil.ignore_patterns("__pycache__"))
        shutil.copytree(REPO / "views", root / "views")
        proc = subprocess.run(["git", "apply", "--check", str(p)], cwd=root, capture_output=True, text=True)
        assert proc.returncode == 0, f"{p.name}: {proc.stderr}"


# ------------------------------------------------------------------------------------------ F1
@pytest.mark.flow
def test_f1_tail_quarter_width_fails_the_specification_check(tmp_path):
    c = make_copy(tmp_path, patch("F1_tail_quarter_width.patch"))
    c.views()
    schematic = (c.build / f"{CELL}.spice").read_text()
    assert "XMT TAIL BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2" in schematic
    data = c.signoff()
    # In the generator, so both views carry it: layout and schematic still agree.
    assert data["lvs"]["passed"] and data["magic_drc"]["passed"] and data["klayout_drc"]["passed"], data
    proc = c.benches(c.build / f"{CELL}.spice", benches="op,ac")
    assert proc.returncode == 0, proc.stderr
    spec = load_specification(c.root / "docs" / "specification.md")
    report = check_cell(spec, CELL, load_results([c.build / "results"]))
    a_v = report.row("A_v").view("schematic")
    assert a_v.met is False and a_v.worst is not None, "F1 was not caught by a measured A_v"
    assert a_v.worst.value < spec.row("A_v").limit.value
    assert not report.met


# ------------------------------------------------------------------------------------------ F2, F3, F4
@pytest.mark.flow
@pytest.mark.parametrize("name", ["F2_bridge_sp_sn.patch", "F3_open_inp_via.patch"])
def test_f2_f3_layout_short_and_open_fail_lvs(tmp_path, name):
    c = make_copy(tmp_path, patch(name))
    c.views()
    data = c.signoff()
    assert not data["lvs"]["passed"], f"{name} passed LVS: {data['lvs']}"


@pytest.mark.flow
def test_f4_spacing_cut_fails_both_drc_decks(tmp_path):
    c = make_copy(tmp_path, patch("F4_spacing_cut_met1.patch"))
    c.views()
    data = c.signoff()
    assert not data["magic_drc"]["passed"], data["magic_drc"]
    assert not data["klayout_drc"]["passed"], data["klayout_drc"]
    assert any("met1" in m or "m1" in m for m in data["magic_drc"]["messages"] + data["klayout_drc"]["messages"])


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


def main_records(views: tuple[str, ...]) -> list[BenchResult]:
    folders = [MAIN_BUILD / "results" / v for v in views]
    for f in folders:
        assert f.is_dir(), f"{f} missing: run `make run` before the tests"
    return load_results(folders)


@pytest.mark.flow
@pytest.mark.parametrize("name,failed_term", [("D1_width_past_lvs_tolerance.patch", "properties"),
                                              ("D2_ports_swapped.patch", "port_order")])
def test_d1_d2_fail_lvs_alone(tmp_path, name, failed_term):
    claimed = {ROW_FIGURES[r].bench for r in CELL_ROWS[CELL].rows} - {"layout"}
    assert claimed <= set(ROW_BENCHES.split(",")), "a row's bench is missing from the faults' bench run"
    c = make_copy(tmp_path, patch(name))
    c.views()
    # The patch is on the schematic view: the copy's generated schematic is replaced by the patched one.
    shutil.copyfile(c.root / "views" / CELL / f"{CELL}.spice", c.build / f"{CELL}.spice")
    data = c.signoff()
    assert not data["lvs"]["passed"] and failed_term in data["lvs"]["failed_terms"], data["lvs"]
    assert data["magic_drc"]["passed"] and data["klayout_drc"]["passed"] and data["extract"]["passed"], data
    # Layout untouched: the copy's GDS holds the main build's shapes and its LVS netlist is the same, so the
    # main build's extracted records hold. (Magic writes parasitics in a different order on every run, so
    # the parasitic netlists themselves are not compared.)
    assert gds_shapes(c.build / f"{CELL}.gds") == gds_shapes(MAIN_BUILD / f"{CELL}.gds")
    assert (c.build / f"{CELL}.lvs.spice").read_text() == (MAIN_BUILD / f"{CELL}.lvs.spice").read_text()
    proc = c.benches(c.build / f"{CELL}.spice", benches=ROW_BENCHES)
    assert proc.returncode == 0, f"benches failed on {name}:\n{proc.stderr[-3000:]}"
    records = load_results([c.build / "results" / "schematic"]) + main_records(("extracted_rc", "extracted_c", "layout"))
    spec = load_specification(c.root / "docs" / "specification.md")
    report = check_cell(spec, CELL, records)
    failing = [r.row.id for r in report.rows if r.row.binding and not r.met]
    assert report.met, f"{name}: the specification check failed rows {failing}"
