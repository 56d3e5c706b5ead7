"""Gate cases the review of the spine found missing: judged results cannot be changed after judging, the
worst of several records at one corner whatever their order, the met-row gate at its limit, σ_os on the
schematic view, records without units, the model library of every record (specification, section 4), the
unmet tool's own failures, and the benches' own checks (noise referral, Monte Carlo settling) just past
their limits on each side."""
from __future__ import annotations

import dataclasses
import json
from pathlib import Path

import pytest

from orsum.benches import mc, noise
from orsum.benches.common import BenchError
from orsum.pdk.sky130 import BESIDE_LIBRARY, JUDGED_LIBRARY
from orsum.sim.results import BenchResult
from orsum.signoff.verdict import Verdict
from orsum.spec import unmet
from orsum.spec.check import CheckError, check_cell
from orsum.spec.metrecord import MetEntry, gate
from orsum.spec.registry import Item
from orsum.spec.specification import SpecError, load_specification, parse_specification

from cases.spec import records as R      # the case records (tests/cases/spec/records.py)

SPEC = load_specification()
CORNERS = tuple(R.CORNERS)


def spine(recs):
    return check_cell(SPEC, "spine", recs)


# ------------------------------------------------------------------------------ judged results are fixed
def test_judged_results_cannot_be_assigned_to():
    rep = spine(R.spine_records())
    row = rep.row("A_v")
    view = row.view("schematic")
    corner = view.corners[0]
    for obj, name, value in ((rep, "rows", ()), (row, "views", ()), (view, "met", False),
                             (view, "worst", None), (corner, "status", "FAIL"), (corner, "worst", None),
                             (corner.worst, "value", 0.0), (corner.worst.run, "commit", "x")):
        with pytest.raises(dataclasses.FrozenInstanceError):
            setattr(obj, name, value)


def test_signoff_verdict_cannot_be_assigned_to():
    v = Verdict.build("netgen-lvs", "spine", {"pins": 1})
    for name, value in (("passed", True), ("terms", {}), ("messages", [])):
        with pytest.raises(dataclasses.FrozenInstanceError):
            setattr(v, name, value)
    assert not v.passed


# ------------------------------------------------------------------ the worst of several runs at one corner
# check_cell sorts records (run key, then commit, then figures), so these cases put the worst record first
# in one case and last in the other: a check that took the first or the last instead of the worst fails one.
@pytest.mark.parametrize("worst_commit", ("a-first", "z-last"))
@pytest.mark.parametrize("reverse", (False, True))
@pytest.mark.parametrize("row,bench,key,good,bad", [
    ("A_v", "ac", "A_v_dB", 24.0, 19.9),                 # a ≥ row: the smaller is worse
    ("I_slice", "frames", "I_frames_A", 1.0e-3, 1.6e-3),  # a ≤ row: the larger is worse
])
def test_worst_of_unequal_records_at_one_corner(worst_commit, reverse, row, bench, key, good, bad):
    other = "z-last" if worst_commit == "a-first" else "a-first"
    base = [r for r in R.spine_records() if not (r.run.bench == bench and r.run.corner == "typical"
                                                and r.run.view == "schematic")]
    figs = dict(R.PASSING[bench])
    recs = base + [R.record(bench, "typical", "schematic", {**figs, key: bad}, commit=worst_commit),
                   R.record(bench, "typical", "schematic", {**figs, key: good}, commit=other)]
    if reverse:
        recs.reverse()
    c = spine(recs).row(row).view("schematic").corners[0]
    assert c.corner == "typical" and c.worst.value == bad and c.worst.run.commit == worst_commit
    assert c.status == "FAIL"


# ------------------------------------------------------------------------------------- the met-row gate
@pytest.mark.parametrize("row,at,past", [("A_v", 20.0, 19.999), ("v_n", 15e-9, 15.0001e-9),
                                         ("σ_os", 3e-3, 3.0001e-3), ("area", 0.02, 0.0200001)])
def test_met_row_gate_at_the_limit_passes_and_just_past_fails(row, at, past):
    view = "layout" if row == "area" else "schematic"
    entries = [MetEntry("spine", row, view)]
    assert gate(SPEC, R.with_value(row, at), entries) == []
    missed = gate(SPEC, R.with_value(row, past), entries)
    assert len(missed) == 1 and missed[0].startswith(f"MISSED spine {row} {view}")


# ------------------------------------------------------------------------------ σ_os, one corner alone
@pytest.mark.parametrize("view", ("schematic", "extracted_rc"))
@pytest.mark.parametrize("corner", CORNERS)
def test_sigma_os_one_corner_failing_on_each_gating_view(view, corner):
    recs = R.with_value("σ_os", 3.0001e-3, corners=(corner,), views=(view,))
    r = spine(recs).row("σ_os")
    v = r.view(view)
    assert not r.met and not v.met and v.worst_corner == corner
    assert [c.status for c in v.corners] == ["FAIL" if c == corner else "pass" for c in CORNERS]
    other = "extracted_rc" if view == "schematic" else "schematic"
    assert r.view(other).met


# ------------------------------------------------------------------------------------------------ units
def test_a_judged_figure_without_its_unit_cannot_be_judged():
    recs = R.spine_records()
    i = next(i for i, r in enumerate(recs) if r.run.bench == "noise" and r.run.corner == "fast extreme"
             and r.run.view == "extracted_rc")
    recs[i] = BenchResult(cell="spine", run=recs[i].run, figures=recs[i].figures, units={})
    with pytest.raises(CheckError, match="v_n_V_per_rtHz has no unit"):
        spine(recs)


# ------------------------------------------------------------------------------------- model libraries
def test_specification_names_the_two_libraries_the_project_uses():
    assert SPEC.models.judged == JUDGED_LIBRARY == "libs.tech/combined/sky130.lib.spice"
    assert SPEC.models.beside == BESIDE_LIBRARY == "libs.tech/ngspice/sky130.lib.spice"
    assert SPEC.models.beside_rows == ("σ_os", "σ_os,cmp")


def test_a_specification_without_the_models_item_does_not_parse():
    text = (Path(__file__).resolve().parents[1] / "docs" / "specification.md").read_text()
    assert "- Models: the kit's combined model library" in text
    with pytest.raises(SpecError, match="Models"):
        parse_specification(text.replace("- Models: the kit's combined", "- Modelz: the kit's combined"))
    with pytest.raises(SpecError):
        parse_specification(text.replace("(libs.tech/ngspice/sky130.lib.spice)", "(somewhere)"))


def _beside(value_v: float, corner: str = "slow extreme", view: str = "schematic", bench: str = "mc",
            figure: str = "sigma_os_upper95_V"):
    figs = {"sigma_os_upper95_V": value_v, "sigma_os_V": value_v * 0.8} if bench == "mc" else {figure: value_v}
    return R.record(bench, corner, view, figs, library=BESIDE_LIBRARY)


def test_micro_binned_sigma_is_printed_beside_and_never_judged():
    recs = R.spine_records() + [_beside(3.5e-3), _beside(2.1e-3, corner="typical")]
    r = spine(recs).row("σ_os")
    assert r.met                                          # 3.5 mV on the micro-binned library gates nothing
    v = r.view("schematic")
    assert [c.corner for c in v.beside] == ["typical", "slow extreme"]
    assert [c.measurements[0].value for c in v.beside] == [2.1e-3, 3.5e-3]
    assert all(c.status == "printed" for c in v.beside) and v.worst.value == R.PASSING["mc"]["sigma_os_upper95_V"]
    assert r.view("extracted_rc").beside == ()


def test_a_row_outside_the_monte_carlo_rows_on_the_micro_binned_library_cannot_be_judged():
    recs = R.spine_records() + [R.record("ac", "typical", "schematic", R.PASSING["ac"], library=BESIDE_LIBRARY)]
    with pytest.raises(CheckError, match="row A_v is judged on model library libs.tech/combined"):
        spine(recs)


@pytest.mark.parametrize("library", ("libs.tech/nokit/sky130.lib.spice", "-", ""))
def test_a_record_on_an_unknown_library_cannot_be_judged(library):
    recs = R.spine_records() + [R.record("mc", "typical", "schematic", R.PASSING["mc"], library=library)]
    with pytest.raises(CheckError, match="judged on model library"):
        spine(recs)


def test_a_layout_record_naming_a_library_cannot_be_judged():
    recs = [r for r in R.spine_records() if r.run.bench != "layout"]
    lay = R.layout_record()
    recs.append(BenchResult(cell="spine", run=dataclasses.replace(lay.run, library=JUDGED_LIBRARY),
                            figures=lay.figures, units=lay.units))
    with pytest.raises(CheckError, match="layout record names model library"):
        spine(recs)


def test_a_record_file_without_its_library_is_garbled(tmp_path):
    path = R.record("ac", "typical", "schematic", R.PASSING["ac"]).write(tmp_path / "ac.result.json")
    data = json.loads(path.read_text())
    del data["run"]["library"]
    path.write_text(json.dumps(data))
    with pytest.raises(Exception, match="garbled result file"):
        BenchResult.read(path)


# ---------------------------------------------------------------------------------------- the unmet tool
def test_unmet_without_results_exits_2_with_a_message(capsys):
    with pytest.raises(SystemExit) as exc:
        unmet.main([])
    assert exc.value.code == 2
    assert "--results" in capsys.readouterr().err


def test_unmet_cuts_a_long_title_at_90_characters():
    long = "x" * 91
    (line,) = unmet.inventory_lines([Item("proofs", "5.9", long, ())])
    assert line == f'UNMET proof 5.9 "{"x" * 87}...": not built (registry lists nothing)'
    (line,) = unmet.inventory_lines([Item("proofs", "5.9", "y" * 90, ())])
    assert line == f'UNMET proof 5.9 "{"y" * 90}": not built (registry lists nothing)'


# ------------------------------------------------------------------------- the benches' own checks
def _noise(ratio: float) -> dict[str, float]:
    return {"v_n_V_per_rtHz": 1e-8, "A_v_noise_Hz": 10.0, "v_n_out_V_per_rtHz": 1e-7 * ratio}


@pytest.mark.parametrize("ratio", (1 + noise.REFERRAL_TOLERANCE * 0.99, 1 - noise.REFERRAL_TOLERANCE * 0.99, 1.0))
def test_noise_referral_inside_its_tolerance_passes(ratio):
    noise.check_referral(_noise(ratio))


@pytest.mark.parametrize("ratio", (1 + noise.REFERRAL_TOLERANCE * 1.01, 1 - noise.REFERRAL_TOLERANCE * 1.01, 2.0, 0.5))
def test_noise_referral_just_past_its_tolerance_fails(ratio):
    with pytest.raises(BenchError, match="not referred to the differential input"):
        noise.check_referral(_noise(ratio))


def _mc(last_step: float, runs: int = 3, bad_run: int = 1) -> dict[str, float]:
    out = {}
    for i in range(runs):
        out.update({f"x_{i}": 1e-3 * (i + 1), f"a_{i}": 12.0, f"dx_{i}": last_step if i == bad_run else 1e-9})
    return out


@pytest.mark.parametrize("step", (mc.SETTLED_V * 0.99, -mc.SETTLED_V * 0.99, 0.0))
def test_monte_carlo_settled_just_inside_passes(step):
    offsets, gains = mc.offsets_and_gains(_mc(step), 3)
    assert offsets == [-1e-3, -2e-3, -3e-3] and gains == [12.0] * 3


@pytest.mark.parametrize("step", (mc.SETTLED_V * 1.01, -mc.SETTLED_V * 1.01, float("nan")))
def test_monte_carlo_not_settled_in_one_run_fails(step):
    with pytest.raises(BenchError, match="run 1: offset search did not settle"):
        mc.offsets_and_gains(_mc(step), 3)


def test_monte_carlo_bounds_label_two_sided_above_one_sided():
    figs = mc.summarise([1e-3, -1e-3, 2e-3, -2e-3, 0.5e-3], [12.0] * 5, 0.95)
    assert figs["sigma_os_upper95_V"] > figs["sigma_os_upper95_1s_V"] > figs["sigma_os_V"]
