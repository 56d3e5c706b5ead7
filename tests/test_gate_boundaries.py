"""Boundary and guard cases of the judging code that a seeded mutation run (seed 20261217, 120 mutants of
the specification check, the sign-off wrappers, the agreement check and the benches' own checks) showed
no test held: each case below fails when its comparison, guard or constant is changed.

Limits are written here as numbers, not read from the constant under test, so that a changed constant
cannot move its own test along with it.
"""
from __future__ import annotations

import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from orsum.benches import crosscheck, mc, noise
from orsum.benches.common import BenchError
from orsum.model.agreement import AgreementError, compare_spectra, largest
from orsum.pdk.sky130 import model_library
from orsum.signoff.extract import check_devices
from orsum.signoff.lvs import judge_netgen
from orsum.signoff.magic_drc import parse_report
from orsum.signoff.spice import library_subckts, parse_subckts
from orsum.signoff.verdict import SignoffError
from orsum.sim.results import Run
from orsum.spec.check import ROW_FIGURES, CornerResult, Measurement, RowResult, ViewResult
from orsum.spec.specification import SpecError, _limit, load_specification, quantity
from orsum.stats import StatsError, chi2_cdf

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "signoff"


def test_every_test_case_file_is_tracked():
    # A case file that .gitignore hides (a kept *.lyrdb report once was) is missing from every clone.
    out = subprocess.run(["git", "-C", str(REPO), "ls-files", "--others", "--ignored", "--exclude-standard",
                          "tests/cases"], capture_output=True, text=True, check=True).stdout.split()
    assert not [f for f in out if "__pycache__" not in f], out


# ------------------------------------------------------------------------------------------ Netgen JSON
@pytest.mark.parametrize("nets", ([5, 6], [6, 5]))
def test_json_net_counts_that_differ_fail_the_nets_term_alone(tmp_path, nets):
    data = json.loads((CASES / "netgen_buf_match.json").read_text())
    data[-1]["nets"] = nets
    path = tmp_path / "nets.json"
    path.write_text(json.dumps(data))
    terms, _ = judge_netgen(CASES / "netgen_buf_match.out", path, "buf", "buf")
    assert terms["nets"] == 1
    assert all(v in ("ok", 0, True) for k, v in terms.items() if k != "nets"), terms


# ------------------------------------------------------------------------------------ Magic DRC report
def _report(tmp_path: Path, name: str, old: str, new: str) -> Path:
    text = (CASES / f"magic_drc_{name}.txt").read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "r.txt"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("prefix", ("cell\t", "style\t", "unit_um"))
def test_a_magic_report_without_a_header_line_cannot_be_read(tmp_path, prefix):
    text = (CASES / "magic_drc_clean.txt").read_text()
    line = next(x for x in text.splitlines(True) if x.startswith(prefix))
    with pytest.raises(SignoffError):
        parse_report(_report(tmp_path, "clean", line, ""))


def test_a_magic_report_whose_rule_counts_disagree_with_its_total_cannot_be_read(tmp_path):
    with pytest.raises(SignoffError):
        parse_report(_report(tmp_path, "m1space_fail", "rule\t2\t", "rule\t3\t"))


def test_a_magic_report_of_another_format_version_cannot_be_read(tmp_path):
    with pytest.raises(SignoffError):
        parse_report(_report(tmp_path, "clean", "orsum-magic-drc\t1\n", "orsum-magic-drc\t2\n"))


# ------------------------------------------------------------------------------------ specification check
def test_a_row_measured_on_one_view_only_is_measured():
    spec = load_specification()
    run = Run(bench="ac", corner="typical", models="tt", temp_c=27.0, vdd=1.8, view="schematic", seed=None,
              runs=1, commit="x", library=spec.models.judged)
    m = Measurement(30.0, run)
    seen = ViewResult("schematic", True, (CornerResult("typical", "pass", m, (m,)),), False, m, "typical", m,
                      "typical")
    empty = ViewResult("extracted_rc", True, (CornerResult("typical", "missing", None, ()),), False, None, None,
                       None, None)
    assert RowResult("spine", spec.row("A_v"), ROW_FIGURES["A_v"], False, (seen, empty)).measured
    assert RowResult("spine", spec.row("A_v"), ROW_FIGURES["A_v"], False, (empty, seen)).measured
    assert not RowResult("spine", spec.row("A_v"), ROW_FIGURES["A_v"], False, (empty, empty)).measured


def test_a_quantity_that_is_no_number_is_a_specification_error():
    with pytest.raises(SpecError):
        quantity("1.2.3", "V", "here")


def test_a_limit_at_something_other_than_a_frequency_is_a_specification_error():
    with pytest.raises(SpecError):
        _limit("≤ 1 dB at 10 mV", "here")
    assert _limit("≤ 15 nV/√Hz at 10 MHz", "here").at_Hz == 10e6


# ------------------------------------------------------------------------------------ agreement check
def test_largest_refuses_nan_among_the_candidates():
    with pytest.raises(AgreementError):
        largest(np.array([1.0, math.nan, 2.0]), np.array([True, True, True]))


@pytest.mark.parametrize("share,runs", [(1.005e-18, True), (0.995e-18, False)])
def test_a_spur_at_the_floor_of_1e_18_of_the_largest_line(share, runs):
    frames, length, b0 = 8, 7, 3                      # L = 56; bin 8 is the offset line k = 1
    big_l = frames * length
    p = np.zeros(big_l)
    p[b0] = p[big_l - b0] = 0.5                       # the tone: the largest line
    p[8] = p[big_l - 8] = 0.5 * share / 2             # a spur (both sides) at `share` of it
    if runs:
        assert not compare_spectra(p, p.copy(), b0, frames, length).passed     # judged: one spur, too few
    else:
        with pytest.raises(AgreementError, match="no spur"):
            compare_spectra(p, p.copy(), b0, frames, length)


# ------------------------------------------------------------------------------------ extraction sizes
@pytest.mark.parametrize("w,problems", (("10000", 0), ("10050", 1)))
def test_a_kit_width_just_past_10000_um_is_no_size_in_um(w, problems):
    lib = library_subckts(model_library(), "tt")
    subs = parse_subckts(f".subckt n S D G B\nX0 D G S B sky130_fd_pr__nfet_01v8 w={w} l=0.15\n.ends\n")
    assert len(check_devices(subs, lib)) == problems


# ------------------------------------------------------------------------------------ benches' own checks
@pytest.mark.parametrize("a,b", ((math.nan, -1.0), (-1.0, math.nan), (math.nan, 1.0), (1.0, math.nan)))
def test_a_cross_check_with_nan_on_either_side_fails(a, b):
    assert not crosscheck.compare("x", a, b, 1.1).passed


def _mc(step: float = 1e-9, gain: float = 12.0) -> dict[str, float]:
    out: dict[str, float] = {}
    for i in range(3):
        out.update({f"x_{i}": 1e-3, f"a_{i}": gain if i == 1 else 12.0, f"dx_{i}": step if i == 1 else 1e-9})
    return out


def test_a_monte_carlo_run_with_zero_gain_fails():
    with pytest.raises(BenchError, match="zero differential gain"):
        mc.offsets_and_gains(_mc(gain=0.0), 3)
    mc.offsets_and_gains(_mc(gain=1.0), 3)


@pytest.mark.parametrize("step,settled", ((1.005e-6, False), (-1.005e-6, False), (0.995e-6, True), (-0.995e-6, True)))
def test_the_monte_carlo_null_search_settles_below_one_microvolt(step, settled):
    if settled:
        mc.offsets_and_gains(_mc(step=step), 3)
    else:
        with pytest.raises(BenchError, match="did not settle"):
            mc.offsets_and_gains(_mc(step=step), 3)


@pytest.mark.parametrize("ratio,referred", ((1.00099, True), (0.99901, True), (1.00101, False), (0.99899, False)))
def test_the_noise_referral_tolerance_is_one_part_in_a_thousand(ratio, referred):
    r = {"v_n_V_per_rtHz": 1e-8, "A_v_noise_Hz": 10.0, "v_n_out_V_per_rtHz": 1e-7 * ratio}
    if referred:
        noise.check_referral(r)
    else:
        with pytest.raises(BenchError):
            noise.check_referral(r)


def test_a_gamma_series_that_does_not_converge_within_its_count_raises():
    with pytest.raises(StatsError):
        chi2_cdf(2e7, 20_000_000)
