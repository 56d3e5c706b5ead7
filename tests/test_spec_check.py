"""The specification check: limit edges, corners, worst-case aggregation, missing and garbled records."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from orsum.sim.results import BenchResult, ResultError
from orsum.spec.check import (CELL_ROWS, CellClaim, CheckError, check_cell, load_results)
from orsum.spec.specification import load_specification

from cases.spec import records as R      # the case records (tests/cases/spec/records.py)

SPEC = load_specification()
CORNERS = tuple(R.CORNERS)


def spine(recs):
    return check_cell(SPEC, "spine", recs)


def test_passing_set_meets_every_row():
    rep = spine(R.spine_records())
    assert rep.met
    for r in rep.rows:
        assert r.met, r.row.id
        for v in r.views:
            assert v.met and v.status == "pass", (r.row.id, v.view)


# ------------------------------------------------------------------------------- limit edges, both sides
EDGES = {  # row: (value at the limit: passes, value just past it: fails)
    "I_slice": (1.5e-3, 1.5001e-3),
    "A_v": (20.0, 19.99),
    "f_3dB": (20e6, 19.99e6),
    "v_n": (15e-9, 15.001e-9),
    "σ_os": (3e-3, 3.0001e-3),
    "area": (0.02, 0.020001),
}


@pytest.mark.parametrize("row", sorted(EDGES))
def test_limit_edge_passes(row):
    assert spine(R.with_value(row, EDGES[row][0])).row(row).met


@pytest.mark.parametrize("row", sorted(EDGES))
def test_limit_edge_just_past_fails(row):
    rep = spine(R.with_value(row, EDGES[row][1]))
    assert not rep.row(row).met
    assert not rep.met
    assert all(rep.row(o).met for o in EDGES if o != row)


@pytest.mark.parametrize("row", sorted(EDGES))
def test_limit_edge_inside_passes(row):
    # the other side of the limit, just inside, also passes (≥ rows above, ≤ rows below)
    at, past = EDGES[row]
    inside = at + (at - past)
    assert spine(R.with_value(row, inside)).row(row).met


def test_sigma_os_judged_on_upper_bound_not_on_sample_sigma():
    bad_bound = R.spine_records({("mc", c, v): {"sigma_os_upper95_V": 3.0001e-3, "sigma_os_V": 2.0e-3}
                                 for c in CORNERS for v in R.CIRCUIT_VIEWS})
    assert not spine(bad_bound).row("σ_os").met
    ok_bound = R.spine_records({("mc", c, v): {"sigma_os_upper95_V": 3.0e-3, "sigma_os_V": 2.5e-3}
                                for c in CORNERS for v in R.CIRCUIT_VIEWS})
    r = spine(ok_bound).row("σ_os")
    assert r.met
    assert r.view("schematic").worst.beside == (("sigma_os_V", 2.5e-3),)


# ------------------------------------------------------------------------------ one corner fails alone
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("view", ("schematic", "extracted_rc"))
def test_single_corner_failing_fails_the_row(corner, view):
    recs = R.with_value("A_v", 19.0, corners=(corner,), views=(view,))
    r = spine(recs).row("A_v")
    assert not r.met
    v = r.view(view)
    assert not v.met and v.worst_corner == corner and v.worst.value == 19.0
    assert [c.status for c in v.corners] == ["FAIL" if c == corner else "pass" for c in CORNERS]
    other = "extracted_rc" if view == "schematic" else "schematic"
    assert r.view(other).met


@pytest.mark.parametrize("corner", CORNERS)
def test_single_corner_failing_sigma_os(corner):
    recs = R.with_value("σ_os", 3.5e-3, corners=(corner,), views=("extracted_rc",))
    r = spine(recs).row("σ_os")
    assert not r.met and r.view("extracted_rc").worst_corner == corner


@pytest.mark.parametrize("corner", CORNERS)
def test_c_only_extraction_is_reported_beside_and_gates_nothing(corner):
    recs = R.with_value("I_slice", 2e-3, corners=(corner,), views=("extracted_c",))
    r = spine(recs).row("I_slice")
    assert r.met
    assert r.view("extracted_c").met is False and not r.view("extracted_c").gating


# ------------------------------------------------------------------------- worst case on unequal inputs
def _permuted(recs, reverse):
    return list(reversed(recs)) if reverse else list(recs)


@pytest.mark.parametrize("reverse", (False, True))
def test_worst_of_le_row_is_largest(reverse):
    vals = {"typical": 1.1e-3, "slow extreme": 1.4e-3, "fast extreme": 1.2e-3}
    recs = R.spine_records({("frames", c, v): {"I_frames_A": vals[c]} for c in CORNERS for v in R.CIRCUIT_VIEWS})
    v = spine(_permuted(recs, reverse)).row("I_slice").view("schematic")
    assert (v.worst_corner, v.worst.value) == ("slow extreme", 1.4e-3)
    assert (v.best_corner, v.best.value) == ("typical", 1.1e-3)
    assert v.worst.run.corner == "slow extreme"


@pytest.mark.parametrize("reverse", (False, True))
def test_worst_of_ge_row_is_smallest(reverse):
    vals = {"typical": 30.0, "slow extreme": 25.0, "fast extreme": 22.0}
    recs = R.spine_records({("ac", c, v): {"A_v_dB": vals[c]} for c in CORNERS for v in R.CIRCUIT_VIEWS})
    v = spine(_permuted(recs, reverse)).row("A_v").view("extracted_rc")
    assert (v.worst_corner, v.worst.value) == ("fast extreme", 22.0)
    assert (v.best_corner, v.best.value) == ("typical", 30.0)


@pytest.mark.parametrize("reverse", (False, True))
def test_worst_over_two_records_at_one_corner(reverse):
    # two runs at the same corner: the worse one judges the corner, in either order
    recs = R.spine_records()
    recs += [R.record("ac", "typical", "schematic", {"A_v_dB": 19.5, "f_3dB_Hz": 35e6}, commit="case1")]
    r = spine(_permuted(recs, reverse)).row("A_v")
    c = r.view("schematic").corners[0]
    assert c.corner == "typical" and c.worst.value == 19.5 and c.status == "FAIL" and not r.met
    recs = R.spine_records()
    recs += [R.record("frames", "fast extreme", "extracted_rc", {"I_frames_A": 1.6e-3}, commit="case1")]
    r = spine(_permuted(recs, reverse)).row("I_slice")
    assert r.view("extracted_rc").worst.value == 1.6e-3 and not r.met


# ------------------------------------------------------------------------------------- missing inputs
@pytest.mark.parametrize("corner", CORNERS)
def test_missing_corner_fails(corner):
    r = spine(R.spine_records(drop={("noise", corner, "extracted_rc")})).row("v_n")
    assert not r.met
    v = r.view("extracted_rc")
    assert v.status == "FAIL" and any(corner in p and "no noise record" in p for p in v.problems())


def test_missing_view_fails():
    r = spine(R.spine_records(drop={("ac", c, "extracted_rc") for c in CORNERS})).row("f_3dB")
    assert not r.met and r.view("extracted_rc").status == "not measured"


def test_missing_figure_fails():
    recs = [x for x in R.spine_records() if not (x.run.bench == "ac" and x.run.corner == "typical"
                                                 and x.run.view == "schematic")]
    recs.append(R.record("ac", "typical", "schematic", {"A_v_dB": 24.0}))    # no f_3dB_Hz
    rep = spine(recs)
    assert rep.row("A_v").met
    assert not rep.row("f_3dB").met
    assert "lacks figure f_3dB_Hz" in " ".join(rep.row("f_3dB").view("schematic").problems())


def test_missing_sigma_figure_fails_even_with_sample_sigma():
    recs = R.spine_records()
    recs = [x for x in recs if not (x.run.bench == "mc" and x.run.corner == "fast extreme")]
    recs += [R.record("mc", "fast extreme", v, {"sigma_os_V": 1e-3}) for v in R.CIRCUIT_VIEWS]
    assert not spine(recs).row("σ_os").met


def test_no_records_is_not_measured_and_not_met():
    rep = spine([])
    assert not rep.met
    for r in rep.rows:
        assert r.met is False and not r.measured
        assert all(v.status == "not measured" for v in r.views)


def test_missing_layout_fails():
    recs = [x for x in R.spine_records() if x.run.bench != "layout"]
    assert not spine(recs).row("area").met


# ------------------------------------------------------------------------------ Monte Carlo conditions
def test_mc_run_count_edge():
    short = SPEC.monte_carlo.short_runs_min
    recs = [x for x in R.spine_records() if x.run.bench != "mc"]
    ok = recs + [R.record("mc", c, v, R.PASSING["mc"], runs=short) for c in CORNERS for v in R.CIRCUIT_VIEWS]
    assert spine(ok).row("σ_os").met
    few = recs + [R.record("mc", c, v, R.PASSING["mc"], runs=short if c != "slow extreme" else short - 1)
                  for c in CORNERS for v in R.CIRCUIT_VIEWS]
    r = spine(few).row("σ_os")
    assert not r.met and "fewer than the short form" in " ".join(r.view("schematic").problems())


def test_mc_without_seed_fails():
    recs = [x for x in R.spine_records() if not (x.run.bench == "mc" and x.run.corner == "typical")]
    for v in R.CIRCUIT_VIEWS:
        rec = R.record("mc", "typical", v, R.PASSING["mc"])
        recs.append(BenchResult(cell="spine", run=rec.run.__class__(**{**rec.run.__dict__, "seed": None}),
                                figures=rec.figures, units=rec.units))
    assert not spine(recs).row("σ_os").met


def test_mc_on_plain_corner_models_is_an_error():
    recs = R.spine_records() + [R.record("mc", "typical", "schematic", R.PASSING["mc"], models="tt")]
    with pytest.raises(CheckError, match="needs models 'tt_mm'"):
        spine(recs)


# ----------------------------------------------------------------------------- records that contradict
def test_wrong_kit_model_section_is_a_clear_error():
    recs = R.spine_records() + [R.record("ac", "typical", "schematic", R.PASSING["ac"], models="nokit")]
    with pytest.raises(CheckError, match=r"models 'nokit' is not a sky130A model section"):
        spine(recs)


def test_wrong_kit_model_section_on_layout_record_is_an_error():
    lay = R.layout_record()
    bad = BenchResult(cell="spine", run=lay.run.__class__(**{**lay.run.__dict__, "models": "nokit"}),
                      figures=lay.figures)
    with pytest.raises(CheckError, match="nokit"):
        spine([x for x in R.spine_records() if x.run.bench != "layout"] + [bad])


def test_corner_contradicting_models_temperature_or_supply_is_an_error():
    base = R.spine_records()
    with pytest.raises(CheckError, match="needs models 'ss'"):
        spine(base + [R.record("frames", "slow extreme", "schematic", R.PASSING["frames"], models="tt")])
    with pytest.raises(CheckError, match="°C"):
        spine(base + [R.record("frames", "slow extreme", "schematic", R.PASSING["frames"], temp_c=27.0)])
    with pytest.raises(CheckError, match="1.8 V"):
        spine(base + [R.record("frames", "typical", "schematic", R.PASSING["frames"], vdd=1.62)])
    with pytest.raises(CheckError, match="no corner"):
        spine(base + [R.record("frames", "nominal", "schematic", R.PASSING["frames"])])


def test_corner_may_be_named_by_its_models():
    recs = [R.record(x.run.bench, x.run.models.replace("_mm", ""), x.run.view, x.figures, models=x.run.models,
                     temp_c=x.run.temp_c) if x.run.bench != "layout" else x for x in R.spine_records()]
    assert {x.run.corner for x in recs} >= {"tt", "ss", "ff"}
    assert spine(recs).met


def test_figure_unit_must_match():
    rec = R.record("frames", "typical", "schematic", R.PASSING["frames"])
    bad = BenchResult(cell="spine", run=rec.run, figures=rec.figures, units={"I_frames_A": "mA"})
    with pytest.raises(CheckError, match="expects A"):
        spine(R.spine_records() + [bad])


def test_bench_at_wrong_view_is_an_error():
    rec = R.record("layout", "typical", "schematic", {"area_mm2": 0.01}, models="-")
    with pytest.raises(CheckError, match="cannot be at view 'schematic'"):
        spine(R.spine_records() + [rec])


def test_cell_without_claim_table_is_an_error():
    with pytest.raises(CheckError, match="no row claim table"):
        check_cell(SPEC, "nocell", R.spine_records())


# --------------------------------------------------------------------------------------- stretch rows
STRETCH = {"spine": CellClaim(rows=CELL_ROWS["spine"].rows + ("σ_os,cmp", "v_n,cmp"),
                              partial_rows=CELL_ROWS["spine"].partial_rows)}


def _cmp(sig, noise, **kw):
    return ([R.record("cmp_mc", c, "schematic", {"sigma_os_upper95_V": sig, "sigma_os_V": sig}, **kw)
             for c in CORNERS]
            + [R.record("cmp_noise", "typical", "schematic", {"v_n_rms_V": noise}, seed=3)])


@pytest.mark.parametrize("passing", (True, False))
def test_stretch_rows_never_change_the_verdict(passing):
    recs = R.spine_records() if passing else R.with_value("A_v", 19.0)
    base = check_cell(SPEC, "spine", recs, STRETCH).met
    assert base is passing
    for extra in ([], _cmp(1.0, 1.0), _cmp(1e-9, 1e-9), _cmp(0.5, 0.5, runs=1)):
        rep = check_cell(SPEC, "spine", recs + extra, STRETCH)
        assert rep.met is base
        assert rep.row("σ_os,cmp").met is None and rep.row("v_n,cmp").met is None
    rep = check_cell(SPEC, "spine", recs + _cmp(1.0, 2.0), STRETCH)
    assert rep.row("σ_os,cmp").view("schematic").status == "printed"
    assert rep.row("v_n,cmp").view("extracted_rc").status == "not measured"


# ------------------------------------------------------------------------------------------ record files
def _write_set(folder: Path):
    for i, rec in enumerate(R.spine_records()):
        rec.write(folder / f"{i:02d}_{rec.run.bench}.result.json")


def test_result_files_round_trip(tmp_path):
    _write_set(tmp_path)
    recs = load_results([tmp_path])
    assert len(recs) == len(R.spine_records())
    assert spine(recs).met


@pytest.mark.parametrize("damage", ("empty", "truncated", "garbled", "no_figures", "bad_value", "list"))
def test_damaged_result_file_fails(tmp_path, damage):
    _write_set(tmp_path)
    victim = sorted(tmp_path.glob("*.result.json"))[3]
    text = victim.read_text()
    if damage == "empty":
        victim.write_text("")
    elif damage == "truncated":
        victim.write_text(text[: len(text) // 2])
    elif damage == "garbled":
        victim.write_text(text.replace('"figures"', '"figures" "'))
    elif damage == "no_figures":
        data = json.loads(text)
        del data["figures"]
        victim.write_text(json.dumps(data))
    elif damage == "bad_value":
        data = json.loads(text)
        data["figures"] = {k: "NaN" for k in data["figures"]}
        victim.write_text(json.dumps(data))
    else:
        victim.write_text("[]")
    with pytest.raises(ResultError):
        load_results([tmp_path])


def test_missing_results_path_fails(tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        load_results([tmp_path / "absent"])
