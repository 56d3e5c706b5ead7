"""Magic and KLayout DRC wrappers on layouts drawn here with gdstk.

Cells (all on the 5 nm grid, every metal shape with a via so the floating-metal rules stay quiet):
  clean          met1 bar, via, met2 pad
  m1space_fail   two met1 bars 0.135 um apart (met1 spacing rule 0.14 um: m1.2 / met1.2)
  m1width_fail   a met1 stub 0.135 um wide (met1 width rule 0.14 um: m1.1 / met1.1)
  exact_limits   both structures at exactly 0.14 um, 5 um apart (one run per tool for both limits)
Each tool runs once per cell in a module-scoped fixture; the failure cases of the inputs follow.
"""
from __future__ import annotations

import shutil
import xml.etree.ElementTree as ET
from pathlib import Path

import gdstk
import pytest

from orsum.signoff.klayout_drc import judge_lyrdb, parse_lyrdb, run_klayout_drc
from orsum.signoff.magic_drc import parse_report, run_magic_drc
from orsum.signoff.verdict import SignoffError

pytestmark = pytest.mark.flow

CELLS = ("clean", "m1space_fail", "m1width_fail", "exact_limits")
MET1, MET2, VIA, DRAWING, CUT = 68, 69, 68, 20, 44


def _rect(cell, x0, y0, x1, y1, layer, datatype=DRAWING):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def _via_stack(cell, x0, y0):
    # 0.5 um met1 and met2 pads around one 0.15 um via: enclosures 0.175 um on every side.
    _rect(cell, x0, y0, x0 + 0.5, y0 + 0.5, MET1)
    _rect(cell, x0 + 0.175, y0 + 0.175, x0 + 0.325, y0 + 0.325, VIA, CUT)
    _rect(cell, x0, y0, x0 + 0.5, y0 + 0.5, MET2)


def _spacing_pair(cell, x, gap):
    _rect(cell, x, 0, x + 2, 0.5, MET1)
    _via_stack(cell, x, 0)
    y = round(0.5 + gap, 3)
    _rect(cell, x, y, x + 2, y + 0.5, MET1)
    _via_stack(cell, x + 1.5, y)


def _width_stub(cell, x, width):
    _via_stack(cell, x, 0)
    _rect(cell, x + 0.5, 0.18, x + 2.5, round(0.18 + width, 3), MET1)


def draw_cases(path: Path) -> Path:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    c = lib.new_cell("clean")
    _rect(c, 0, 0, 2, 0.5, MET1)
    _via_stack(c, 0, 0)
    _spacing_pair(lib.new_cell("m1space_fail"), 0, 0.135)
    _width_stub(lib.new_cell("m1width_fail"), 0, 0.135)
    c = lib.new_cell("exact_limits")
    _spacing_pair(c, 0, 0.14)
    _width_stub(c, 5, 0.14)
    lib.write_gds(str(path))
    return path


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("drc")


@pytest.fixture(scope="module")
def gds(work):
    return draw_cases(work / "cases.gds")


@pytest.fixture(scope="module")
def magic(gds, work):
    return {c: run_magic_drc(gds, c, work / "magic") for c in CELLS}


@pytest.fixture(scope="module")
def klayout(gds, work):
    return {c: run_klayout_drc(gds, c, work / "klayout") for c in CELLS}


@pytest.fixture(scope="module")
def bad_inputs(work):
    """A 0-byte GDS, a GDS whose only cell is empty, and a truncated GDS."""
    zero = work / "zero.gds"
    zero.write_bytes(b"")
    lib = gdstk.Library()
    lib.new_cell("empty")
    empty = work / "empty.gds"
    lib.write_gds(str(empty))
    return {"zero": zero, "empty": empty}


# --- the drawn cases -------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["clean", "exact_limits"])
def test_clean_and_exact_limit_pass_magic(magic, cell):
    v = magic[cell]
    assert v.passed, (v.terms, v.messages)
    assert v.terms["boxes"] == 0
    assert v.terms["style_full"] is True
    assert v.terms["cell_found"] is True


@pytest.mark.parametrize("cell", ["clean", "exact_limits"])
def test_clean_and_exact_limit_pass_klayout(klayout, cell):
    v = klayout[cell]
    assert v.passed, (v.terms, v.messages)
    assert v.terms["violations"] == 0
    for term in ("feol_ran", "beol_ran", "offgrid_ran", "floating_met_ran"):
        assert v.terms[term] is True


@pytest.mark.parametrize("cell,rule", [("m1space_fail", "(met1.2)"), ("m1width_fail", "(met1.1)")])
def test_just_past_rule_fails_magic(magic, cell, rule):
    v = magic[cell]
    assert not v.passed
    assert v.terms["boxes"] > 0
    assert v.terms["exit_status"] == 1
    report = parse_report(v.report)
    assert set(report.rules) == {r for r in report.rules if rule in r}, report.rules
    assert report.total == v.terms["boxes"]


@pytest.mark.parametrize("cell,rule", [("m1space_fail", "m1.2"), ("m1width_fail", "m1.1")])
def test_just_past_rule_fails_klayout(klayout, cell, rule):
    v = klayout[cell]
    assert not v.passed
    db = parse_lyrdb(v.report)
    assert set(db.counts) == {rule}, db.counts
    assert v.terms["violations"] == db.total > 0


# --- inputs that must fail ---------------------------------------------------------------------------

def test_missing_gds_fails_both(work):
    missing = work / "no_such.gds"
    m = run_magic_drc(missing, "clean", work / "m_missing")
    k = run_klayout_drc(missing, "clean", work / "k_missing")
    assert not m.passed and not k.passed
    assert m.terms["input_gds"] != "ok" and k.terms["input_gds"] != "ok"


def test_missing_gds_fails_inside_magic(work):
    # Past the Python check, Magic's own script must stop on the missing file (status 2).
    v = run_magic_drc(work / "no_such.gds", "clean", work / "m_missing_run", always_run=True)
    assert not v.passed
    assert v.terms["exit_status"] == 2
    assert v.terms["cell_found"] is False
    assert v.terms["report_complete"] is False


@pytest.mark.parametrize("name,cell", [("zero", "zero"), ("empty", "empty")])
def test_empty_gds_fails_both(bad_inputs, work, name, cell):
    gds = bad_inputs[name]
    m = run_magic_drc(gds, cell, work / f"m_{name}")
    k = run_klayout_drc(gds, cell, work / f"k_{name}")
    assert not m.passed and not k.passed


def test_empty_cell_fails_inside_magic(bad_inputs, work):
    v = run_magic_drc(bad_inputs["empty"], "empty", work / "m_empty_run", always_run=True)
    assert not v.passed
    assert v.terms["exit_status"] == 5
    assert v.terms["cell_has_shapes"] is False


def test_empty_cell_reported_clean_by_klayout_still_fails(bad_inputs, work):
    # KLayout finds nothing wrong in an empty cell (a vacuous pass); the input check keeps it a failure.
    v = run_klayout_drc(bad_inputs["empty"], "empty", work / "k_empty_run", always_run=True)
    assert v.terms["violations"] == 0
    assert not v.passed
    assert v.terms["cell_in_gds"] != "ok"


def test_zero_byte_gds_fails_inside_both_tools(bad_inputs, work):
    m = run_magic_drc(bad_inputs["zero"], "zero", work / "m_zero_run", always_run=True)
    k = run_klayout_drc(bad_inputs["zero"], "zero", work / "k_zero_run", always_run=True)
    assert m.terms["cell_found"] is False and m.terms["gds_read_clean"] is False
    assert k.terms["exit_status"] != 0 and k.terms["report_parsed"] is False


def test_wrong_cell_name_fails_both(gds, work):
    m = run_magic_drc(gds, "nosuch", work / "m_wrong")
    k = run_klayout_drc(gds, "nosuch", work / "k_wrong")
    assert not m.passed and not k.passed
    assert m.terms["cell_in_gds"] != "ok" and k.terms["cell_in_gds"] != "ok"


def test_wrong_cell_name_fails_inside_both_tools(gds, work):
    m = run_magic_drc(gds, "nosuch", work / "m_wrong_run", always_run=True)
    assert m.terms["exit_status"] == 4 and m.terms["cell_found"] is False
    k = run_klayout_drc(gds, "nosuch", work / "k_wrong_run", always_run=True)
    # KLayout exits 1 and writes no report for an unknown top cell.
    assert k.terms["exit_status"] == 1
    assert k.terms["report_parsed"] is False
    assert not m.passed and not k.passed


def test_truncated_gds_fails_inside_magic(gds, work):
    cut = work / "truncated.gds"
    cut.write_bytes(gds.read_bytes()[:300])
    v = run_magic_drc(cut, "clean", work / "m_trunc", always_run=True)
    assert not v.passed
    assert v.terms["input_gds"] != "ok"
    assert v.terms["gds_read_clean"] is False


# --- garbled reports ---------------------------------------------------------------------------------

def test_garbled_lyrdb_fails(klayout, tmp_path):
    good = klayout["clean"].report
    cut = tmp_path / "cut.lyrdb"
    cut.write_text(good.read_text()[: len(good.read_text()) // 2])
    terms, _ = judge_lyrdb(cut, "clean")
    assert terms["report_parsed"] is False and terms["violations"] != 0
    junk = tmp_path / "junk.lyrdb"
    junk.write_text("not xml at all\n")
    assert judge_lyrdb(junk, "clean")[0]["report_parsed"] is False
    with pytest.raises(SignoffError):
        parse_lyrdb(tmp_path / "absent.lyrdb")


def test_lyrdb_without_rule_groups_fails(klayout, tmp_path):
    # A report without FEOL and BEOL categories (as when feol/beol are off) is vacuous and must fail.
    tree = ET.parse(klayout["clean"].report)
    cats = tree.getroot().find("categories")
    for cat in list(cats):
        if not cat.findtext("name").endswith(("_OFFGRID", "_angle")):
            cats.remove(cat)
    vacuous = tmp_path / "vacuous.lyrdb"
    tree.write(vacuous)
    terms, messages = judge_lyrdb(vacuous, "clean")
    assert terms["report_parsed"] is True
    assert terms["violations"] == 0
    assert terms["feol_ran"] is False and terms["beol_ran"] is False
    assert terms["offgrid_ran"] is True
    assert any("feol_ran" in m for m in messages)


def test_lyrdb_item_of_unknown_rule_fails(klayout, tmp_path):
    text = klayout["m1space_fail"].report.read_text().replace("<category>'m1.2'</category>",
                                                              "<category>'m1.99'</category>")
    odd = tmp_path / "odd.lyrdb"
    odd.write_text(text)
    assert judge_lyrdb(odd, "m1space_fail")[0]["report_parsed"] is False


def test_lyrdb_of_another_cell_fails(klayout):
    terms, _ = judge_lyrdb(klayout["clean"].report, "other")
    assert terms["top_cell_matches"] is False


def test_garbled_magic_report_fails(magic, tmp_path):
    good = magic["m1space_fail"].report.read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(good[:-2]) + "\n")          # no total, no end line
    with pytest.raises(SignoffError):
        parse_report(cut)
    wrong_total = tmp_path / "total.txt"
    wrong_total.write_text("\n".join(l if not l.startswith("total") else "total\t0" for l in good) + "\n")
    with pytest.raises(SignoffError):
        parse_report(wrong_total)


def test_reports_are_kept(magic, klayout, work):
    assert magic["clean"].report.is_file() and klayout["clean"].report.is_file()
    copy = work / "kept.lyrdb"
    shutil.copy(klayout["m1space_fail"].report, copy)
    assert parse_lyrdb(copy).total == klayout["m1space_fail"].terms["violations"]


def test_unset_home_is_handled(gds, work, monkeypatch):
    # Magic segfaults with HOME unset (tool facts, Magic DRC): the wrapper gives it an empty folder.
    monkeypatch.delenv("HOME", raising=False)
    v = run_magic_drc(gds, "clean", work / "nohome")
    assert v.passed, (v.terms, v.messages)
    assert (work / "nohome" / "home").is_dir()
