"""The committed copies of the reports (docs/datasheets/<cell>.md, docs/model-report.md and its plots) hold
the figures the current build wrote: `make run` writes every report under build/docs/ and only
`make publish` copies them into docs/, so a committed report whose figures went stale fails here.

The copies are compared as text with each git commit name replaced by one token: a report committed after
the run names the commit of that run, the build names the commit being tested, and a figure is the same
figure under either. The plots are images of the report's own numbers; they are compared by their pixel
size only (a PNG's bytes depend on the plotting library's version).

One exception, the logic cells' R+C figures: two extractions of the same layout differ in Magic's element
order and subnode names (and by a capacitor here and there), and the timing transients that simulate them
with KLU follow that order. Two runs of the same cells and benches (the second at commit 450ab6e) gave the
same text except in five R+C rows, the largest change 2 % (an ordering step of 1.097 against 1.078 ns),
most below 0.1 %. In a logic cell's
datasheet, a line of an R+C run (it names extracted_rc, or stands under a heading that does) must hold the
same words and the same numbers to within EXTRACTED_REL; every other line is compared exactly. In such a
line the column headed "at" (where a least or greatest value was found) is left out: when two corners
come within a few picoseconds of each other the least one changes between extractions (a CI run at
commit 3eba217 found the least comparator step at 14.232 ns, typical, where the publish run had 14.253 ns,
slow extreme); the value itself is still held to EXTRACTED_REL.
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


EXTRACTED_REL = 0.05
NUMBER = re.compile(r"[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?")


def extracted_lines(text: str) -> set[int]:
    """Indices of the lines of R+C runs: naming extracted_rc, or under a heading that names it."""
    out, under = set(), False
    for i, line in enumerate(text.splitlines()):
        if line.startswith("#"):
            under = "extracted_rc" in line
        elif under or "extracted_rc" in line:
            out.add(i)
    return out


def close_enough(a: str, b: str, rel: float = EXTRACTED_REL) -> bool:
    """Same words, and the same numbers to within `rel` of the larger."""
    if NUMBER.sub("#", a) != NUMBER.sub("#", b):
        return False
    return all(abs(float(x) - float(y)) <= rel * max(abs(float(x)), abs(float(y)))
               for x, y in zip(NUMBER.findall(a), NUMBER.findall(b)))


def place_columns(text: str) -> dict[int, int]:
    """For each table row under a header with an "at" column, that column's index among the row's cells."""
    out, place = {}, None
    for i, line in enumerate(text.splitlines()):
        if not line.startswith("|"):
            place = None
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if place is None:
            place = cells.index("at") if "at" in cells else -1
        elif place >= 0:
            out[i] = place
    return out


def without_column(line: str, index: int) -> str:
    cells = line.strip().strip("|").split("|")
    return "|".join(c for k, c in enumerate(cells) if k != index)


def datasheet_differences(committed: str, built: str, tolerant: bool) -> list[str]:
    a, b = committed.splitlines(), built.splitlines()
    if len(a) != len(b):
        return [f"lengths differ: {len(a)} / {len(b)} lines"]
    loose = extracted_lines(committed) if tolerant else set()
    places = place_columns(committed) if tolerant else {}

    def agree(i: int, x: str, y: str) -> bool:
        if i not in loose:
            return False
        if i in places:
            x, y = without_column(x, places[i]), without_column(y, places[i])
        return close_enough(x, y)

    return [f"line {i + 1}:\n  committed: {x[:300]}\n  build:     {y[:300]}" for i, (x, y) in enumerate(zip(a, b))
            if x != y and not agree(i, x, y)]


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_committed_datasheet_holds_the_build_figures(cell):
    from orsum.cells.registry import cell_class
    committed = normalised(REPO / "docs" / "datasheets" / f"{cell}.md")
    built = normalised(BUILD_DOCS / "datasheets" / f"{cell}.md")
    problems = datasheet_differences(committed, built, tolerant=not cell_class(cell).HAS_HALVES)
    assert not problems, ("docs/datasheets differs from the build; run `make publish` and commit:\n"
                          + problems[0])


@pytest.mark.parametrize("a,b,ok", [
    ("| extracted_rc | typical | 140 | 1.097 | 0 |", "| extracted_rc | typical | 140 | 1.078 | 0 |", True),
    ("| extracted_rc | x | 1.000 |", "| extracted_rc | x | 1.049 |", True),           # 4.7 %: inside
    ("| extracted_rc | x | 1.000 |", "| extracted_rc | x | 1.053 |", False),          # 5.0 %: past
    ("| extracted_rc | x | 1.053 |", "| extracted_rc | x | 1.000 |", False),          # either order
    ("| extracted_rc | x | 1.000 | typical |", "| extracted_rc | x | 1.000 | fast |", False),   # words
])
def test_extracted_figures_agree_to_within_the_tolerance(a, b, ok):
    assert close_enough(a, b) is ok


def test_only_lines_of_rc_runs_are_compared_loosely():
    committed = "# d\n| schematic | x | 1.000 |\n### extracted_rc\n| x | 2.000 |\n## next\n| y | 3.000 |\n"
    built = committed.replace("2.000", "2.010")
    assert datasheet_differences(committed, built, tolerant=True) == []
    assert datasheet_differences(committed, built, tolerant=False)          # differential cells: exact
    for old, new in (("1.000", "1.010"), ("3.000", "3.010")):               # outside an R+C section
        assert datasheet_differences(committed, committed.replace(old, new), tolerant=True)


AT_TABLE = ("| view | figure | value | at |\n|---|---|---|---|\n"
            "| schematic | least step | 14.383 ns | typical, R2 |\n"
            "| extracted_rc | least step | 14.253 ns | slow extreme, R7 |\n")


@pytest.mark.parametrize("old,new,ok", [
    ("14.253 ns | slow extreme, R7", "14.232 ns | typical, R6", True),     # a near-tie moved: same figure
    ("14.253 ns | slow extreme, R7", "13.500 ns | typical, R6", False),    # 5.3 %: the figure itself moved
    ("14.253 ns | slow extreme, R7", "15.050 ns | slow extreme, R7", False),   # 5.3 % the other way
    ("14.383 ns | typical, R2", "14.383 ns | fast extreme, R4", False),    # a schematic line: exact
    ("least step | 14.253", "least gap | 14.253", False),                   # another figure's name
])
def test_the_place_of_an_rc_extreme_may_move_between_near_ties(old, new, ok):
    built = AT_TABLE.replace(old, new)
    assert built != AT_TABLE
    assert (datasheet_differences(AT_TABLE, built, tolerant=True) == []) is ok
    assert datasheet_differences(AT_TABLE, built, tolerant=False)            # differential cells: exact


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
