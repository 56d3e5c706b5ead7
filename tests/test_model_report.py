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


# ------------------------------------------------------------------------------------------ edition-2 sections
NEGATIVE_ZERO = re.compile(r"(?<![\w.])-0(?:\.0+)?(?:[eE][+-]?\d+)?(?![\d.])")


@pytest.mark.parametrize("value,spec,text", [(-0.0, ".2f", "0.00"), (-0.001, ".2f", "0.00"), (-0.001, "+.2f", "+0.00"),
                                             (-0.0, "g", "0"), (-0.0, "7.2f", "   0.00"), (-0.0, ".1e", "0.0e+00"),
                                             (-0.006, ".2f", "-0.01"), (-1e-17, "g", "-1e-17"), (0.0, "+.2f", "+0.00"),
                                             (-10.0, ".0f", "-10"), (-0.4, ".0f", "0")])
def test_fmt_prints_no_negative_zero(value, spec, text):
    from orsum.model.numfmt import fmt
    assert fmt(value, spec) == text


def test_report_prints_no_negative_zero(written):
    text = written[1][2].read_text()
    assert "| N = 15, P = S/N: distinct entries of the inverse | -1.875, 0 |" in text
    assert NEGATIVE_ZERO.search("a -0 b") and NEGATIVE_ZERO.search("| -0.00 |") and not NEGATIVE_ZERO.search("x-0.5")
    assert not NEGATIVE_ZERO.search(text), NEGATIVE_ZERO.search(text)


def test_report_names_no_machine_path_or_reference_file(written):
    base, (_, _, md) = written
    text = md.read_text()
    assert str(base) not in text and str(REPO) not in text
    assert not re.search(r"(^|[\s(`'\"|])/[A-Za-z]", text, re.M)             # no absolute path
    assert not re.search(r"\.(txt|pdf|tex)\b", text)                            # no reference file name
    assert "dissertation-" not in text and "references" not in text.lower()


def test_lfsr_direction_section(written):
    text = written[1][2].read_text()
    sec = text.split("## LFSR direction\n", 1)[1].split("\n## ", 1)[0]
    assert "| 7 | x^3 + x + 1 | x1 xor x3 | 0011101 | x^3 + x^2 + 1 | 1011100 | x^3 + x + 1 | 7 / 7 (maximal) |" in sec
    assert "| 15 | x^4 + x^3 + 1 | x3 xor x4 | 000100110101111 | x^4 + x + 1 |" in sec
    assert "is 1110010: its bits obey x^3 + x + 1" in sec and "the time reverse of the project's sequence" in sec
    assert "The project uses the eq. A.3 reading" in sec and "must therefore emit exactly the model's sequence" in sec


def test_proof_tone_and_detection_score_sections(written):
    from orsum.model import detection as det
    text = written[1][2].read_text()
    tone_sec = text.split("## Proof tone\n", 1)[1].split("\n## ", 1)[0]
    assert "bin 17 of a 16-frame record" in tone_sec and "21.25 MHz" in tone_sec and "amplitude 30 mV" in tone_sec
    assert "| 17 | 0.1518 | 21.25 | 0.447 | chosen |" in tone_sec and "planner's pick |" in tone_sec
    for corner in ("tt", "ss", "ff"):
        assert re.search(rf"^\| {corner} \|.*\| yes \|$", tone_sec, re.M)
    assert "will be redesigned" in tone_sec and "will bound the tone" in tone_sec
    assert re.search(r"^\| proof tone \| ff \| 30\.0 \| 5\.0 \| 40 \| \d+\.\d\d \| \d+ \|$", tone_sec, re.M)
    score = det.detection_score()
    sec = text.split("## Agreement check: detection score\n", 1)[1].split("\n## ", 1)[0]
    f = score.fault_free
    assert (f"| no fault | {f.cases} | {f.passed} | {f.caught} | {f.undecided} | false alarms: {f.failed} |") in sec
    for t in score.faults:
        assert (f"| capacitor at {100 * t.fraction:g} % | {t.cases} | {t.passed} | {t.caught} | {t.undecided} | "
                f"missed: {t.missed} |") in sec
    assert [t.fraction for t in score.faults] == [0.5, 0.7] and f.cases == 40
    assert "A score, printed, not a gate." in sec


def test_smallest_passing_amplitude_whatever_the_order():
    from orsum.model.detection import Tally
    rows = ((0.2, Tally(None, 40, 0, 0)), (0.05, Tally(None, 38, 0, 2)), (0.03, Tally(None, 8, 0, 32)),
            (0.1, Tally(None, 39, 0, 1)))
    assert report.smallest_passing(rows) == report.smallest_passing(rows[::-1]) == 0.05
    assert report.smallest_passing(((0.03, Tally(None, 37, 0, 3)),)) is None        # 92.5 %: just short
    assert report.smallest_passing(((0.03, Tally(None, 38, 0, 2)),)) == 0.03        # 95 %: just enough
