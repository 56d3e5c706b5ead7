"""The committed copies of the reports (docs/datasheets/<cell>.md, docs/model-report.md and its plots) hold
the figures the current build wrote: `make run` writes every report under build/docs/ and only
`make publish` copies them into docs/, so a committed report whose figures went stale fails here.

The copies are compared as text with each git commit name replaced by one token: a report committed after
the run names the commit of that run, the build names the commit being tested, and a figure is the same
figure under either. The plots are images of the report's own numbers; they are compared by their pixel
size only (a PNG's bytes depend on the plotting library's version).
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from orsum.cells.registry import CELLS

REPO = Path(__file__).resolve().parents[1]
BUILD_DOCS = REPO / "build" / "docs"
COMMIT = re.compile(r"\b[0-9a-f]{40}(\+dirty)?\b")


def normalised(path: Path) -> str:
    assert path.is_file(), f"{path} missing: run `make run` before the tests"
    return COMMIT.sub("<commit>", path.read_text(encoding="utf-8"))


def first_difference(a: str, b: str) -> str:
    for i, (x, y) in enumerate(zip(a.splitlines(), b.splitlines()), start=1):
        if x != y:
            return f"line {i}:\n  committed: {x[:300]}\n  build:     {y[:300]}"
    return f"lengths differ: {len(a.splitlines())} / {len(b.splitlines())} lines"


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_committed_datasheet_holds_the_build_figures(cell):
    committed = normalised(REPO / "docs" / "datasheets" / f"{cell}.md")
    built = normalised(BUILD_DOCS / "datasheets" / f"{cell}.md")
    assert committed == built, ("docs/datasheets differs from the build; run `make publish` and commit:\n"
                                + first_difference(committed, built))


def test_committed_model_report_holds_the_build_figures():
    committed = normalised(REPO / "docs" / "model-report.md")
    built = normalised(BUILD_DOCS / "model-report.md")
    assert committed == built, ("docs/model-report.md differs from the build; run `make publish` and commit:\n"
                                + first_difference(committed, built))


def _png_size(path: Path) -> tuple[int, int]:
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and data[12:16] == b"IHDR", f"{path} is not a PNG"
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


def test_committed_plots_are_the_build_plots_in_name_and_size():
    committed = sorted((REPO / "docs" / "model").glob("*.png"))
    built = sorted((BUILD_DOCS / "model").glob("*.png"))
    assert built, "build/docs/model has no plot: run `make run` before the tests"
    assert [p.name for p in committed] == [p.name for p in built]
    for c, b in zip(committed, built):
        assert _png_size(c) == _png_size(b), c.name


def test_the_comparison_sees_a_changed_figure(tmp_path):
    a, b = tmp_path / "a.md", tmp_path / "b.md"
    a.write_text("| A_v | 22.0162 dB | " + "0" * 40 + " |\n")
    b.write_text("| A_v | 22.0163 dB | " + "1" * 40 + "+dirty |\n")
    assert normalised(a) != normalised(b)
    b.write_text("| A_v | 22.0162 dB | " + "1" * 40 + "+dirty |\n")
    assert normalised(a) == normalised(b)
