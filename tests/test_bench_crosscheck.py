"""The transient cross-check comparator and the transient analysis, on made-up numbers (no simulator)."""
from __future__ import annotations

import math

import numpy as np
import pytest

from orsum.benches import tran
from orsum.benches.common import BenchError
from orsum.benches.crosscheck import compare, db_ratio
from orsum.sim.results import BenchResult, Run

EPS = 1e-6


@pytest.mark.parametrize("ref", [14.55, -14.55, 2.58e-4, 9.06e-9])
@pytest.mark.parametrize("max_ratio", [db_ratio(tran.GAIN_TOL_DB), tran.CURRENT_MAX_RATIO, tran.NOISE_MAX_RATIO,
                                       tran.CIN_MAX_RATIO])
def test_just_inside_and_just_past_both_sides_both_orders(ref, max_ratio):
    inside_hi, past_hi = ref * max_ratio * (1 - EPS), ref * max_ratio * (1 + EPS)
    inside_lo, past_lo = ref / max_ratio * (1 + EPS), ref / max_ratio * (1 - EPS)
    for a, b in ((inside_hi, ref), (inside_lo, ref)):
        assert compare("x", a, b, max_ratio).passed
        assert compare("x", b, a, max_ratio).passed          # same verdict in the other order
    for a, b in ((past_hi, ref), (past_lo, ref)):
        assert not compare("x", a, b, max_ratio).passed
        assert not compare("x", b, a, max_ratio).passed


@pytest.mark.parametrize("max_ratio", [db_ratio(tran.GAIN_TOL_DB), tran.CURRENT_MAX_RATIO, tran.NOISE_MAX_RATIO,
                                       tran.CIN_MAX_RATIO])
def test_factor_two_and_sign_swap_fail(max_ratio):
    ref = 7.3
    for bad in (2 * ref, ref / 2, -ref, -2 * ref):
        assert not compare("x", bad, ref, max_ratio).passed
        assert not compare("x", ref, bad, max_ratio).passed
    assert "signs differ" in compare("x", -ref, ref, max_ratio).reason


def test_degenerate_values_fail():
    for a, b in ((0.0, 1.0), (1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)):
        assert not compare("x", a, b, 1.2).passed
    with pytest.raises(ValueError):
        compare("x", 1.0, 1.0, 1.0)
    with pytest.raises(ValueError):
        compare("x", 1.0, 1.0, math.nan)


def test_tolerances_catch_a_factor_two():
    for r in (db_ratio(tran.GAIN_TOL_DB), tran.CURRENT_MAX_RATIO, tran.NOISE_MAX_RATIO, tran.CIN_MAX_RATIO):
        assert r < math.sqrt(2)        # even the one-/two-sided PSD slip (sqrt 2 in density) fails
    assert db_ratio(0.5) == pytest.approx(1.0592537)


# ------------------------------------------------------------------------------ tran.checks on records
def _rec(bench: str, figures: dict) -> BenchResult:
    run = Run(bench=bench, corner="typical", models="tt", temp_c=27.0, vdd=1.8, view="schematic", seed=None,
              library="libs.tech/combined/sky130.lib.spice",
              runs=1, commit="test")
    return BenchResult(cell="spine", run=run, figures=figures)


REFS = {
    "op": _rec("op", {"I_supply_A": 2.5e-4}),
    "ac": _rec("ac", {"A_v_dB": 20 * math.log10(14.0), "A_v_re": 14.0, "A_v_im": -0.04, "C_in_p_F": 4e-13}),
    "noise": _rec("noise", {"v_n_V_per_rtHz": 9e-9, "v_n_out_V_per_rtHz": 9e-9 * 14.0}),
}
GOOD = {"A_v_tran_dB": 20 * math.log10(14.0), "A_v_tran_re": 14.0, "I_tran_A": 2.5e-4,
        "v_n_tran_V_per_rtHz": 9e-9, "v_n_out_tran_V_per_rtHz": 9e-9 * 14.0, "C_in_tran_F": 4e-13}


def _verdicts(fig):
    return {c.name: c.passed for c in tran.checks(fig, REFS)}


def test_checks_pass_on_agreeing_figures():
    assert all(_verdicts(GOOD).values())


@pytest.mark.parametrize("change,failing", [
    ({"A_v_tran_re": -14.0}, "A_v tran vs ac"),                                   # OUTP/OUTN swapped
    ({"A_v_tran_dB": 20 * math.log10(28.0)}, "A_v tran vs ac"),                    # gain x2
    ({"A_v_tran_dB": 20 * math.log10(7.0)}, "A_v tran vs ac"),                     # gain /2
    ({"I_tran_A": 5e-4}, "I_supply tran vs op"),
    ({"I_tran_A": 1.25e-4}, "I_supply tran vs op"),
    ({"I_tran_A": -2.5e-4}, "I_supply tran vs op"),                                # current sign
    ({"v_n_tran_V_per_rtHz": 18e-9}, "v_n tran vs noise"),
    ({"v_n_tran_V_per_rtHz": 4.5e-9}, "v_n tran vs noise"),
    ({"v_n_tran_V_per_rtHz": 9e-9 * math.sqrt(2)}, "v_n tran vs noise"),          # one-/two-sided slip
    ({"v_n_out_tran_V_per_rtHz": 2 * 9e-9 * 14.0}, "v_n_out tran vs noise"),
    ({"C_in_tran_F": 8e-13}, "C_in tran vs ac"),                                  # both sides counted
    ({"C_in_tran_F": 2e-13}, "C_in tran vs ac"),
    ({"C_in_tran_F": -4e-13}, "C_in tran vs ac"),                                 # current sense swapped
])
def test_checks_catch_each_fault(change, failing):
    verdicts = _verdicts({**GOOD, **change})
    assert not verdicts[failing]
    assert [name for name, ok in verdicts.items() if not ok] == [failing]


def test_ac_sign_undefined_raises():
    refs = dict(REFS)
    refs["ac"] = _rec("ac", {"A_v_dB": 20.0, "A_v_re": 0.1, "A_v_im": 10.0})
    with pytest.raises(BenchError, match="sign is undefined"):
        tran.checks(GOOD, refs)


# ------------------------------------------------------------------------ tran.analyse on synthetic data
def _synthetic(gain: float, v_n: float, seed: int = 3, sigma_scale: float = 1.0, c_in: float = 4e-13):
    """What the deck writes, made in numpy: a sine at f0 times `gain` plus held white noise of density
    v_n (the trrandom sizing), through a flat |H| = gain; VDD current constant; the INP balun half's
    branch current that of c_in under half the sine (ngspice's sense: into the source's + node)."""
    t0, t1, f0, fn = 10e-6, 60e-6, 100e3, 10e6
    n = int(round(t1 / tran.TSTEP_S)) + 1
    time_s = np.arange(n) * tran.TSTEP_S
    rng = np.random.default_rng(seed)
    per_step = int(round(tran.NT_S / tran.TSTEP_S))
    held = np.repeat(rng.normal(0.0, sigma_scale * v_n / math.sqrt(2 * tran.NT_S), n // per_step + 1), per_step)[:n]
    vin = tran.AMPLITUDE_V * np.sin(2 * math.pi * f0 * time_s) + held
    vd = gain * vin
    w = 2 * math.pi * f0
    i_branch = -c_in * tran.AMPLITUDE_V / 2 * w * np.cos(w * time_s)
    data = {"time": time_s, "v(outp)": 0.9 + vd / 2, "v(outn)": 0.9 - vd / 2, "i(vdd)": np.full(n, -2.5e-4),
            "i(einp)": i_branch}
    hband = {"frequency": np.linspace(5e6, 15e6, 11), "orsum_hm": np.full(11, abs(gain))}
    return tran.analyse(data, hband, t0, t1, f0, fn)


def test_analyse_recovers_gain_current_and_density():
    fig = _synthetic(14.0, 9e-9)
    assert fig["A_v_tran_dB"] == pytest.approx(20 * math.log10(14.0), abs=0.05)
    assert fig["A_v_tran_re"] == pytest.approx(14.0, rel=0.01)
    assert fig["I_tran_A"] == pytest.approx(2.5e-4, rel=1e-12)
    assert fig["v_n_tran_V_per_rtHz"] == pytest.approx(9e-9, rel=0.1)
    assert fig["v_n_out_tran_V_per_rtHz"] == pytest.approx(9e-9 * 14.0, rel=0.1)
    assert fig["noise_bins"] == 501
    assert fig["C_in_tran_F"] == pytest.approx(4e-13, rel=1e-6)


def test_analyse_sees_sense_swap_and_factor_two_in_density():
    swapped = _synthetic(-14.0, 9e-9)
    assert swapped["A_v_tran_re"] < 0
    assert not compare("x", swapped["A_v_tran_re"], 14.0, db_ratio(tran.GAIN_TOL_DB)).passed
    doubled = _synthetic(14.0, 9e-9, sigma_scale=2.0)       # source sized at twice the density
    assert not compare("x", doubled["v_n_tran_V_per_rtHz"], 9e-9, tran.NOISE_MAX_RATIO).passed
    slipped = _synthetic(14.0, 9e-9, sigma_scale=math.sqrt(2))   # SIGMA = v_n/sqrt(NT): sqrt 2 too large
    assert not compare("x", slipped["v_n_tran_V_per_rtHz"], 9e-9, tran.NOISE_MAX_RATIO).passed


def test_analyse_rejects_malformed_records():
    from orsum.sim.ngspice import SimError
    good = _synthetic(14.0, 9e-9)
    assert good
    t = np.arange(0, 30e-6, tran.TSTEP_S)                   # too short for the window
    data = {"time": t, "v(outp)": t * 0, "v(outn)": t * 0, "i(vdd)": t * 0, "i(einp)": t * 0}
    hband = {"frequency": np.linspace(5e6, 15e6, 11), "orsum_hm": np.ones(11)}
    with pytest.raises(SimError, match="does not cover"):
        tran.analyse(data, hband, 10e-6, 60e-6, 100e3, 10e6)
    t = np.sort(np.random.default_rng(1).uniform(0, 60e-6, 60001))   # not the uniform grid
    data = {"time": t, "v(outp)": t * 0, "v(outn)": t * 0, "i(vdd)": t * 0, "i(einp)": t * 0}
    with pytest.raises(SimError, match="uniform"):
        tran.analyse(data, hband, 10e-6, 60e-6, 100e3, 10e6)
    t = np.arange(0, 60e-6 + 1e-12, tran.TSTEP_S)
    data = {"time": t, "v(outp)": t * 0, "v(outn)": t * 0, "i(vdd)": t * 0, "i(einp)": t * 0}
    narrow = {"frequency": np.linspace(8e6, 12e6, 11), "orsum_hm": np.ones(11)}
    with pytest.raises(SimError, match="band"):
        tran.analyse(data, narrow, 10e-6, 60e-6, 100e3, 10e6)
