"""The sign-off driver (orsum.signoff.flow): missing or garbled inputs fail, the area is the prBoundary's."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import gdstk
import pytest

from orsum.signoff import flow
from orsum.signoff.verdict import SignoffError

REPO = Path(__file__).resolve().parents[1]


def boundary_gds(path: Path, rects: list[tuple[float, float, float, float]], name: str = "c") -> Path:
    lib = gdstk.Library()
    cell = lib.new_cell(name)
    for x0, y0, x1, y1 in rects:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=235, datatype=4))
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    lib.write_gds(str(path))
    return path


def test_area_is_the_boundary_area(tmp_path):
    assert flow.boundary_area_mm2(boundary_gds(tmp_path / "a.gds", [(0, 0, 100, 200)]), "c") == pytest.approx(0.02)
    assert flow.boundary_area_mm2(boundary_gds(tmp_path / "b.gds", [(5, 5, 105.005, 205)]), "c") == pytest.approx(
        100.005 * 200 * 1e-6)


@pytest.mark.parametrize("rects", [[], [(0, 0, 10, 10), (20, 0, 30, 10)]])
def test_area_needs_exactly_one_boundary(tmp_path, rects):
    with pytest.raises(SignoffError, match="prBoundary"):
        flow.boundary_area_mm2(boundary_gds(tmp_path / "x.gds", rects), "c")


def test_area_of_a_missing_cell_fails(tmp_path):
    with pytest.raises(SignoffError, match="no cell"):
        flow.boundary_area_mm2(boundary_gds(tmp_path / "x.gds", [(0, 0, 1, 1)]), "other")


def test_missing_views_exit_2(tmp_path):
    assert flow.main(["--cell", "spine", "--build", str(tmp_path)]) == 2


@pytest.mark.flow
def test_truncated_gds_fails_every_gate(tmp_path):
    build = tmp_path / "spine"
    build.mkdir()
    src = REPO / "build" / "spine" / "spine.gds"
    assert src.is_file(), "run `make run` before the tests"
    data = src.read_bytes()
    (build / "spine.gds").write_bytes(data[: len(data) // 2])
    shutil.copyfile(REPO / "views" / "spine" / "spine.spice", build / "spine.spice")
    verdicts = flow.run("spine", build, threads=2)
    assert set(verdicts) == {"magic_drc", "klayout_drc", "extract", "lvs", "layout"}
    assert not any(v.passed for v in verdicts.values()), {k: v.summary() for k, v in verdicts.items()}
    summary = json.loads((build / "signoff" / "summary.json").read_text())
    assert summary["area_mm2"] is None and not (build / "results" / "layout" / "layout-layout.result.json").exists()


def test_the_spine_of_the_main_build_passed_every_gate():
    # `make run` signs the spine off before the tests; its summary must show every gate passed.
    path = REPO / "build" / "spine" / "signoff" / "summary.json"
    assert path.is_file(), "run `make run` before the tests"
    data = json.loads(path.read_text())
    gates = ("magic_drc", "klayout_drc", "extract", "lvs", "layout")
    failed = {g: data[g]["failed_terms"] for g in gates if not data[g]["passed"]}
    assert not failed, failed
    assert 0 < data["area_mm2"] < 0.02
