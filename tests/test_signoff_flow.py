"""The sign-off driver (orsum.signoff.flow): missing or garbled inputs fail, the area is the prBoundary's."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import gdstk
import pytest

from orsum.signoff import flow
from orsum.signoff.verdict import SignoffError
from orsum.spec.specification import load_specification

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
    for x in ("lvs", "pex_c", "pex_rc"):      # an extraction left by an earlier, passing run
        (build / f"spine.{x}.spice").write_text(".subckt spine a\n.ends\n")
    src = REPO / "build" / "spine" / "spine.gds"
    assert src.is_file(), "run `make run` before the tests"
    data = src.read_bytes()
    (build / "spine.gds").write_bytes(data[: len(data) // 2])
    shutil.copyfile(REPO / "views" / "spine" / "spine.spice", build / "spine.spice")
    verdicts = flow.run("spine", build, threads=2)
    assert set(verdicts) == {"magic_drc", "klayout_drc", "extract", "lvs", "layout"}
    assert not any(v.passed for v in verdicts.values()), {k: v.summary() for k, v in verdicts.items()}
    summary = json.loads((build / "signoff" / "summary.json").read_text())
    assert not any((build / f"spine.{x}.spice").exists() for x in ("lvs", "pex_c", "pex_rc"))
    assert summary["area_mm2"] is None and not (build / "results" / "layout" / "layout-layout.result.json").exists()


def test_the_spine_of_the_main_build_passed_every_gate():
    # `make run` signs the spine off before the tests; its summary must show every gate passed.
    path = REPO / "build" / "spine" / "signoff" / "summary.json"
    assert path.is_file(), "run `make run` before the tests"
    data = json.loads(path.read_text())
    gates = ("magic_drc", "klayout_drc", "extract", "lvs", "layout")
    failed = {g: data[g]["failed_terms"] for g in gates if not data[g]["passed"]}
    assert not failed, failed
    assert 0 < data["area_mm2"] and load_specification().row("area").limit.passes(data["area_mm2"])


# ------------------------------------------------------------------ the benches take only a current extraction
def _signed_off(tmp_path: Path, failed_gate: str | None = None) -> Path:
    """A build folder as a passing sign-off leaves it: views, extracted netlists, summary with stamps."""
    build = tmp_path / "b"
    build.mkdir()
    names = ["spine.gds", "spine.spice"] + [f"spine.{x}.spice" for x in ("lvs", "pex_c", "pex_rc")]
    for name in names:
        (build / name).write_text(f"* {name}\n")
    summary = {g: {"passed": g != failed_gate} for g in flow.GATES}
    summary["stamps"] = {n: flow.sha256(build / n) for n in names}
    flow.summary_path(build).parent.mkdir()
    flow.summary_path(build).write_text(json.dumps(summary))
    return build


def test_a_current_extraction_is_accepted(tmp_path):
    build = _signed_off(tmp_path)
    for x in ("pex_c", "pex_rc"):
        flow.require_current_extraction(build / f"spine.{x}.spice", "spine")


@pytest.mark.parametrize("changed", ["spine.gds", "spine.spice", "spine.pex_rc.spice"])
def test_an_extraction_of_other_views_is_refused(tmp_path, changed):
    build = _signed_off(tmp_path)
    (build / changed).write_text("* regenerated since the sign-off\n")
    with pytest.raises(SignoffError, match="not the file the last sign-off"):
        flow.require_current_extraction(build / "spine.pex_rc.spice", "spine")


@pytest.mark.parametrize("gate", flow.GATES)
def test_an_extraction_of_a_failed_signoff_is_refused(tmp_path, gate):
    build = _signed_off(tmp_path, failed_gate=gate)
    with pytest.raises(SignoffError, match=f"failed {gate}"):
        flow.require_current_extraction(build / "spine.pex_c.spice", "spine")


@pytest.mark.parametrize("damage", ["missing", "garbled", "no stamps", "stamp missing"])
def test_a_missing_or_garbled_summary_refuses_the_extraction(tmp_path, damage):
    build = _signed_off(tmp_path)
    path = flow.summary_path(build)
    data = json.loads(path.read_text())
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text()[:20])
    elif damage == "no stamps":
        del data["stamps"]
        path.write_text(json.dumps(data))
    else:
        del data["stamps"]["spine.pex_c.spice"]
        path.write_text(json.dumps(data))
    with pytest.raises(SignoffError):
        flow.require_current_extraction(build / "spine.pex_c.spice", "spine")


def test_the_bench_suite_refuses_a_stale_extraction(tmp_path, capsys):
    from orsum.benches import suite
    build = _signed_off(tmp_path)
    (build / "spine.gds").write_text("* regenerated\n")
    code = suite.main(["--cell", "spine", "--out", str(tmp_path / "res"), "--view", "extracted_c",
                       "--netlist", str(build / "spine.pex_c.spice")])
    assert code == 1 and "not the file the last sign-off" in capsys.readouterr().err
    assert not (tmp_path / "res").exists()
