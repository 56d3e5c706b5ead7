"""The bench suite's per-cell plan: each registered cell's benches, and the partner cells' views and
records it reads (the comparator as the amplifier's load; the amplifier's output common mode as the
comparator's input common mode). No simulator runs here."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from orsum.benches.common import BenchError, BenchSetup
from orsum.benches.suite import CELL_BENCHES, PARTNERS, SuiteOptions, amplifier_output_cm, partner_netlist, run_corner
from orsum.cells.registry import CELLS
from orsum.sim.corners import corner, corners
from orsum.sim.results import BenchResult, ResultError, Run
from orsum.signoff.verdict import SignoffError


def test_every_registered_cell_has_its_benches_and_partners_are_cells():
    from orsum.cells.registry import cell_class
    assert set(CELL_BENCHES) == set(CELLS)
    # every differential cell has benches here; a logic cell has none here (orsum.benches.timing_suite
    # runs the dff bench and the timing bench of the frame timing with the LFSRs)
    assert all(bool(CELL_BENCHES[c]) == cell_class(c).HAS_HALVES for c in CELLS), "a cell without its benches"
    from orsum.benches import timing_suite
    assert set(timing_suite.LFSR_CELLS) | {"frame_timing", "dff"} == {c for c in CELLS if not cell_class(c).HAS_HALVES}
    assert set(PARTNERS) <= set(CELLS) and set(PARTNERS.values()) <= set(CELLS)


def _op_record(root: Path, view: str, corner_key: str, cm: float, cell: str = "amplifier",
               corner_name: str | None = None) -> Path:
    c = corner(corner_key)
    run = Run(bench="op", corner=corner_name or c.name, models=c.models, temp_c=c.temp_c, vdd=c.vdd, view=view,
              seed=None, runs=1, commit="case", library="libs.tech/combined/sky130.lib.spice")
    path = root / "amplifier" / "results" / view / f"op-{c.key}.result.json"
    BenchResult(cell=cell, run=run, figures={"V_out_cm_V": cm}, units={"V_out_cm_V": "V"}).write(path)
    return path


def test_comparator_common_mode_is_the_amplifiers_record_of_the_same_view_and_corner(tmp_path):
    for i, c in enumerate(corners()):
        _op_record(tmp_path, "schematic", c.key, 1.0 + 0.01 * i)
        _op_record(tmp_path, "extracted_rc", c.key, 0.9 + 0.01 * i)
    for i, c in enumerate(corners()):
        assert amplifier_output_cm(tmp_path, "schematic", c) == pytest.approx(1.0 + 0.01 * i)
        assert amplifier_output_cm(tmp_path, "extracted_rc", c) == pytest.approx(0.9 + 0.01 * i)


def test_a_missing_garbled_or_foreign_amplifier_record_fails(tmp_path):
    c = corner("typical")
    with pytest.raises(BenchError, match="--build-root"):
        amplifier_output_cm(None, "schematic", c)
    with pytest.raises(ResultError, match="missing"):
        amplifier_output_cm(tmp_path, "schematic", c)
    path = _op_record(tmp_path, "schematic", "typical", 1.0)
    path.write_text(path.read_text()[:40])
    with pytest.raises(ResultError):
        amplifier_output_cm(tmp_path, "schematic", c)
    _op_record(tmp_path, "schematic", "typical", 1.0, cell="spine")
    with pytest.raises(BenchError, match="not amplifier"):
        amplifier_output_cm(tmp_path, "schematic", c)
    _op_record(tmp_path, "schematic", "typical", 1.0, corner_name="slow extreme")
    with pytest.raises(BenchError, match="not amplifier"):
        amplifier_output_cm(tmp_path, "schematic", c)
    data = json.loads(_op_record(tmp_path, "schematic", "typical", 1.0).read_text())
    del data["figures"]["V_out_cm_V"]
    (tmp_path / "amplifier" / "results" / "schematic" / "op-typical.result.json").write_text(json.dumps(data))
    with pytest.raises(ResultError, match="missing figures"):
        amplifier_output_cm(tmp_path, "schematic", c)


def test_partner_netlist_of_each_view_and_a_missing_or_unsigned_one_fails(tmp_path):
    folder = tmp_path / "comparator"
    folder.mkdir()
    (folder / "comparator.spice").write_text(".subckt comparator a\n.ends\n")
    assert partner_netlist(tmp_path, "amplifier", "schematic") == folder / "comparator.spice"
    with pytest.raises(BenchError, match="does not exist"):
        partner_netlist(tmp_path, "amplifier", "extracted_c")
    (folder / "comparator.pex_rc.spice").write_text(".subckt comparator a\n.ends\n")
    with pytest.raises(SignoffError, match="no sign-off summary"):        # an extraction nobody signed off
        partner_netlist(tmp_path, "amplifier", "extracted_rc")


def test_a_bench_of_another_cell_is_refused(tmp_path):
    netlist = tmp_path / "comparator.spice"
    netlist.write_text(".subckt comparator VDD VSS INP INN CLK OUTP OUTN\n.ends\n")
    setup = BenchSetup(netlist=netlist, cell="comparator", ports=("VDD", "VSS", "INP", "INN", "CLK", "OUTP", "OUTN"),
                       out_dir=tmp_path / "results", input_cm_V=1.0)
    with pytest.raises(BenchError, match="not benches of cell comparator"):
        run_corner(setup, corner("typical"), SuiteOptions(benches=("ac",)))


def test_the_benches_left_off_a_view_are_the_listed_ones():
    from orsum.benches.suite import view_benches
    assert view_benches("amplifier", "schematic") == CELL_BENCHES["amplifier"]
    for view in ("extracted_rc", "extracted_c"):
        assert not {"mc", "mc_beside"} & set(view_benches("amplifier", view))
        assert {"op", "ac", "noise"} <= set(view_benches("amplifier", view))
        assert view_benches("spine", view) == CELL_BENCHES["spine"]
    assert "tran" in view_benches("amplifier", "extracted_c") and "tran" not in view_benches("amplifier", "extracted_rc")
    assert view_benches("comparator", "extracted_c") == CELL_BENCHES["comparator"]
    assert view_benches("comparator", "extracted_rc") == ("cmp_noise", "cmp_decide")
