"""The extracted P/N capacitance pairs (orsum.signoff.parasitics) on a hand-written C-only netlist."""
from __future__ import annotations

from pathlib import Path

import pytest

from orsum.signoff.parasitics import figures, mirror_pairs, pair_capacitance
from orsum.signoff.verdict import SignoffError

CASE = Path(__file__).resolve().parent / "cases" / "parasitics" / "pairs_c_only.cir"
MIRROR = {"INP": "INN", "OUTP": "OUTN"}


def test_pairs_are_summed_and_magic_named_nets_left_out():
    totals = pair_capacitance(CASE.read_text())
    assert totals[("INP", "VSS")] == pytest.approx(1.75e-15)       # two elements of one pair
    assert totals[("INN", "VSS")] == pytest.approx(1.25e-15)
    assert not any("#" in n for pair in totals for n in pair)


def test_each_pair_beside_its_mirror_once_and_a_missing_mirror_is_zero():
    figs, pairing = figures(CASE, MIRROR)
    pairs = {frozenset(p) for p in pairing}
    assert frozenset(("C_INP__VSS_F", "C_INN__VSS_F")) in pairs
    assert figs["C_INP__VSS_F"] == pytest.approx(1.75e-15) and figs["C_INN__VSS_F"] == pytest.approx(1.25e-15)
    # OUTN-VSS has no OUTP-VSS counterpart in the netlist: printed as 0, not dropped
    assert frozenset(("C_OUTN__VSS_F", "C_OUTP__VSS_F")) in pairs and figs["C_OUTP__VSS_F"] == 0.0
    # OUTP-OUTN and INN-OUTP/INP-OUTN are their own mirrors' pairs: OUTP-OUTN is its own image, left out
    assert not any("OUTN__OUTP" in a or "OUTN__OUTP" in b for a, b in pairing)
    keys = [k for pair in pairing for k in pair]
    assert len(keys) == len(set(keys)), "a pair listed twice"


def test_a_pair_that_is_its_own_mirror_is_not_listed_in_either_order():
    totals = {("INN", "OUTP"): 1e-16, ("INP", "OUTN"): 2e-16}
    (row,) = mirror_pairs(totals, MIRROR)
    assert {row[0], row[2]} == {("INN", "OUTP"), ("INP", "OUTN")}
    (row2,) = mirror_pairs(dict(reversed(list(totals.items()))), {"INN": "INP", "OUTN": "OUTP"})
    assert {row2[0], row2[2]} == {row[0], row[2]}


@pytest.mark.parametrize("text,pattern", [
    ("C0 INP VSS\n", "fewer than 4 fields"),
    ("C0 INP VSS 1.2x.3f\n", "unparsed capacitance"),
])
def test_garbled_capacitor_line_raises(text, pattern):
    with pytest.raises(SignoffError, match=pattern):
        pair_capacitance(text)


def test_missing_or_capacitor_free_netlist_raises(tmp_path):
    with pytest.raises(SignoffError, match="missing"):
        figures(tmp_path / "none.spice", MIRROR)
    empty = tmp_path / "r_only.spice"
    empty.write_text(".subckt x a b\nR0 a b 10\n.ends\n")
    with pytest.raises(SignoffError, match="no capacitance"):
        figures(empty, MIRROR)


def test_every_registered_cell_names_its_mirror_nets_among_its_nets():
    from orsum.cells.registry import CELLS, cell_class
    for name in CELLS:
        cell = cell_class(name)()
        mirror = getattr(cell, "mirror_nets", None)
        assert mirror is not None, f"cell {name} has no mirror_nets"
        if not cell.HAS_HALVES:
            assert mirror == {}, f"{name}: a logic cell (no halves) names mirror nets {mirror}"
            continue
        assert mirror, f"cell {name} has no mirror_nets: its P/N capacitance pairs would not be reported"
        nets = {n for inst in cell.instances() for n in inst.nets}
        assert set(mirror) | set(mirror.values()) <= nets, f"{name}: mirror nets not in the netlist"
