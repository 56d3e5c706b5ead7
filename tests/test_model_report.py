"""The model report: written into a temporary folder, every section present, figures named by their run,
the same text and plots on a second run, and every missing or garbled input an error."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

from orsum.model import errata, report
from orsum.model import montecarlo as mc
from orsum.model.prbs import PrbsError

REPO = Path(__file__).resolve().parents[1]
PNG = b"\x89PNG\r\n\x1a\n"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    base = tmp_path_factory.mktemp("model_report")
    paths = report.write_report(base / "docs" / "model-report.md", base / "docs" / "model", REPO)
    return base, paths


def test_report_sections_numbers_and_figures(written):
    base, (eq34_png, spec_png, md) = written
    text = md.read_text()
    positions = [text.find("\n" + s + "\n") for s in report.SECTIONS]
    assert all(p > 0 for p in positions) and positions == sorted(positions)
    head = subprocess.run(["git", "-C", str(REPO), "rev-parse", "HEAD"], capture_output=True, text=True).stdout.strip()
    commit = re.search(r"Commit of the sources: ([0-9a-f]{40}(\+dirty)?)\.", text).group(1)
    assert commit.split("+")[0] == head
    # eq. 3.4 rows: N, trials, ..., inside, seed
    for n in (7, 15):
        row = next(x for x in text.splitlines() if x.startswith(f"| {n} | {mc.TRIALS_EQ34[n]} | "))
        cells = [c.strip() for c in row.strip("|").split("|")]
        assert cells[10] == "yes" and cells[11] == "yes" and cells[-1] == str(mc.SEED_EQ34)
    for n, s in ((7, "0.1 %"), (7, "1 %"), (15, "0.1 %"), (15, "1 %")):
        assert any(x.startswith(f"| {n} | {s} | ") for x in text.splitlines())
    for key in "abcde":
        assert f"### ({key}) " in text
    assert "| 63 | 8.000000 | 8.000000 |" in text
    # figures: files exist, are PNG, are linked relative to the report and name their run
    for png in (eq34_png, spec_png):
        assert png.read_bytes().startswith(PNG) and png.stat().st_size < 200_000
    assert f"](model/{report.PLOT_EQ34})" in text and f"](model/{report.PLOT_SPECTRUM})" in text
    assert (f"Run: orsum.model.montecarlo.offset_spur_mc, N = 7, seed {mc.SEED_EQ34}, {mc.TRIALS_EQ34[7]} trials; "
            f"N = 15, seed {mc.SEED_EQ34}, {mc.TRIALS_EQ34[15]} trials; commit {commit}.") in text
    assert f"Run: orsum.model.report.spectrum_run, N = 7, seed 7, 1 trial; commit {commit}." in text
    assert "Check: a cosine of amplitude 1" in text and "as the convention states." in text
    assert "| 7 | x^3 + x + 1 | 0011101 | ++---+- | -1 | 3 / 4 | 7; [-1.0] | pass |" in text
    assert "FAIL" not in text and "NOT as" not in text


def test_report_is_deterministic(written, tmp_path):
    base, first = written
    second = report.write_report(tmp_path / "docs" / "model-report.md", tmp_path / "docs" / "model", REPO)
    for a, b in zip(first, second):
        assert a.read_bytes() == b.read_bytes(), a.name


def test_command_line_writes_and_refuses(tmp_path, capsys):
    not_git = tmp_path / "plain"
    not_git.mkdir()
    assert report.main(["--out", str(tmp_path / "r.md"), "--plots", str(tmp_path / "p"), "--repo", str(not_git)]) == 2
    assert "no git commit" in capsys.readouterr().err
    assert not (tmp_path / "r.md").exists()
    (tmp_path / "dir.md").mkdir()
    assert report.main(["--out", str(tmp_path / "dir.md"), "--plots", str(tmp_path / "p")]) == 2
    (tmp_path / "file").write_text("x")
    assert report.main(["--out", str(tmp_path / "r.md"), "--plots", str(tmp_path / "file")]) == 2


def test_garbled_errata_input_stops_the_report(tmp_path, monkeypatch):
    bad = [list(r) for r in errata.PRINTED_EQ_2_2]
    bad[3][3] = float("nan")
    monkeypatch.setattr(errata, "all_errata", lambda: [errata.example_matrix(bad)])
    monkeypatch.setattr(report, "compute_runs", lambda commit: report.Runs(commit, (), ()))
    with pytest.raises(PrbsError, match="NaN"):
        report.render(report.Runs("0" * 40, (), ()), "a.png", "b.png")
    assert report.main(["--out", str(tmp_path / "r.md"), "--plots", str(tmp_path / "p")]) == 2
    assert not (tmp_path / "r.md").exists()


def test_eq34_interval_outside_stops_the_report(monkeypatch):
    monkeypatch.setattr(mc, "TRIALS_EQ34", {7: 100, 15: 40})
    with pytest.raises(report.ReportError, match="not inside"):
        report.compute_runs("0" * 40)


@pytest.mark.parametrize("lengths", [(8,), (), (7, 16)])
def test_garbled_lengths_are_refused(lengths):
    with pytest.raises(PrbsError):
        report.compute_runs("0" * 40, lengths)


def test_missing_plot_tool_fails(monkeypatch):
    runs = report.Runs("0" * 40, (mc.offset_spur_mc(7, trials=5, seed=1),), ())
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    with pytest.raises(report.ReportError, match="matplotlib"):
        report.plot_eq34(runs)


def _git(repo: Path, *args: str) -> None:
    subprocess.run(["git", "-C", str(repo), "-c", "user.name=t", "-c", "user.email=t@t", *args], check=True,
                   capture_output=True)


def test_git_run_marks_only_source_changes_dirty(tmp_path):
    repo = tmp_path / "repo"
    (repo / "orsum").mkdir(parents=True)
    (repo / "docs").mkdir()
    (repo / "orsum" / "a.py").write_text("x = 1\n")
    (repo / "docs" / "r.md").write_text("old\n")
    _git(repo, "init", "-q")
    _git(repo, "add", ".")
    _git(repo, "commit", "-q", "-m", "c")
    clean = report.git_run(repo)
    assert re.fullmatch(r"[0-9a-f]{40}", clean)
    (repo / "docs" / "r.md").write_text("new\n")             # a generated output: not a source change
    assert report.git_run(repo) == clean
    (repo / "orsum" / "b.py").write_text("y = 2\n")          # an untracked source
    assert report.git_run(repo) == clean + "+dirty"
    (repo / "orsum" / "b.py").unlink()
    (repo / "orsum" / "a.py").write_text("x = 2\n")          # a changed source
    assert report.git_run(repo) == clean + "+dirty"
