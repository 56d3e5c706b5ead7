"""The comparator benches: deck text, the bisection, the probit fit, the spread and sense checks, records.

Everything here runs without a simulator except the two tests marked flow, which run the decision bench on
the comparator netlist of tests/cases/cmp_benches/ and on a copy with the input pair's gates swapped (the
bench must fail on the copy and pass on the original).
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from orsum.benches import cmp_common as cc
from orsum.benches import cmp_decide, cmp_kickback, cmp_mc, cmp_noise
from orsum.benches.common import BenchError, BenchSetup
from orsum.benches.crosscheck import compare
from orsum.pdk.sky130 import BESIDE_LIBRARY, JUDGED_LIBRARY
from orsum.sim.corners import conditions, corner
from orsum.sim.results import BenchResult, Run

CASES = Path(__file__).resolve().parent / "cases" / "cmp_benches"
NETLIST = CASES / "comparator.spice"
SWAPPED = CASES / "comparator_swapped.spice"
PORTS = ("VDD", "VSS", "INP", "INN", "CLK", "OUTP", "OUTN")
# The specification as written (section 2: comparator clock f_s = 20 MHz; section 4: corners), pinned here
# apart from its parser.
F_S_HZ = 20e6
VDD = 1.8


def setup_for(tmp: Path, netlist: Path = NETLIST, **kw) -> BenchSetup:
    return BenchSetup(netlist=netlist, cell="comparator", ports=PORTS, out_dir=tmp / "results",
                      input_cm_V=kw.pop("input_cm_V", 1.0), **kw)


def _lines(deck: str) -> list[str]:
    return deck.splitlines()


# ------------------------------------------------------------------------------------------------ clock
def test_clock_is_the_specifications_comparator_clock(tmp_path):
    s = setup_for(tmp_path)
    assert cc.clock_Hz(s) == F_S_HZ
    clk = cc.clock(s, corner("typical"), delay_s=1e-9)
    assert clk.period_s == pytest.approx(1 / F_S_HZ, rel=1e-12)
    assert clk.line() == "VCLK clk 0 dc 0 pulse(0 1.8 1e-09 1e-10 1e-10 2.49e-08 5e-08)"
    assert clk.line(dc_high=True).startswith("VCLK clk 0 dc 1.8 pulse(")
    # 50 % points: rising at delay + edge/2, falling at delay + edge + width + edge/2 = half a period later
    assert clk.rise_mid(2) == pytest.approx(1e-9 + 2 * 50e-9 + 50e-12)
    assert clk.fall_start(0) + clk.edge_s / 2 - clk.rise_mid(0) == pytest.approx(25e-9)
    assert clk.period_end(0) == pytest.approx(51e-9)
    with pytest.raises(BenchError):
        cc.Clock(period_s=300e-12, vdd=1.8, delay_s=0)


# ------------------------------------------------------------------------------------------------ decks
def test_mc_deck(tmp_path):
    s = setup_for(tmp_path)
    c = corner("typical")
    deck = cmp_mc.deck(s, c, runs=50, seed=123)
    lines = _lines(deck)
    assert re.fullmatch(r"\.lib \S+/libs\.tech/combined/sky130\.lib\.spice tt_mm", lines[1])
    assert ".temp 27" in lines and "VDD vdd 0 dc 1.8" in lines and ".option noinit" in lines
    assert "VCLK clk 0 dc 0 pulse(0 1.8 2e-10 1e-10 1e-10 2.49e-08 5e-08)" in lines
    assert "Vd d 0 dc 0" in lines and "Vcm cm 0 dc 1" in lines
    assert "Einp inp cm d 0 0.5" in lines and "Einn inn cm d 0 -0.5" in lines
    assert "CLOADP outp vss 1e-14" in lines and "CLOADN outn vss 1e-14" in lines
    assert ".save v(xdut.xp) v(xdut.xn)" in lines
    assert lines.count("setseed 123") == 1 and deck.count("mc_source") == 1 and "reset" not in lines
    assert "dowhile orsum_run < 50" in lines and "  dowhile orsum_s < 9" in lines
    assert "stop when v(xdut.xp) < 0.18" in lines and "stop when v(xdut.xn) < 0.18" in lines
    # one clock edge, read 5 ns after its 50 % point; largest step the clock edge
    assert "    tran 1e-11 2.025e-08 0 1e-10" in lines
    assert "    alter vd dc = $&orsum_x" in lines
    beside = _lines(cmp_mc.deck(s, corner("slow_extreme"), runs=50, seed=123, library=BESIDE_LIBRARY))
    assert re.fullmatch(r"\.lib \S+/libs\.tech/ngspice/sky130\.lib\.spice ss_mm", beside[1])
    assert ".temp 125" in beside
    with pytest.raises(BenchError):
        cmp_mc.deck(s, c, runs=1, seed=1)


def test_mc_uses_the_specifications_short_form():
    assert conditions().mc_short_runs >= 50
    assert cmp_mc.BISECTION.steps == cmp_mc.STEPS and cmp_mc.BISECTION.span_V == cmp_mc.SPAN_V
    assert len(cmp_mc.keys(50)) == 2 * 50 * cmp_mc.STEPS


def test_noise_deck(tmp_path):
    s = setup_for(tmp_path)
    deck = cmp_noise.deck(s, corner("fast_extreme"), seed=77)
    lines = _lines(deck)
    assert lines[1].endswith("libs.tech/combined/sky130.lib.spice ff") and ".temp -40" in lines
    # CLK high at DC (the .noise bias), the pulse for the transients
    assert "VCLK clk 0 dc 1.8 pulse(0 1.8 2e-10 1e-10 1e-10 2.49e-08 5e-08)" in lines
    assert "Vd d nz dc 0 ac 1 pwl(0 0.001 1 0.001)" in lines
    assert "Vnz nz 0 dc 0 trrandom(2 1 0 0 0)" in lines                  # off until sized
    assert "RHDP xdut.dp vdd 1e+15 noisy=0" in lines and "RHDN xdut.dn vdd 1e+15 noisy=0" in lines
    assert lines.index("setseed 77") < lines.index("reset")
    assert deck.count("setseed") == 1 and lines.count("reset") == 1
    assert "alter rhdp r = 100" in lines and "alter rhdn r = 100" in lines
    assert "noise v(xdut.dp,xdut.dn) vd lin 1 $&orsum_fnb $&orsum_fnb" in lines
    assert "meas tran orsum_te when orsum_dcm=0.9 fall=1" in lines
    assert "meas tran orsum_tc when v(clk)=0.9 rise=1" in lines
    # trrandom: step 20 ps, starting 1.5 steps before the clock edge, sized from the density
    assert "let orsum_sig = orsum_en/sqrt(4e-11)" in lines
    assert "alter @vnz[trrandom] = [ 2 2e-11 1.7e-10 $&orsum_sig 0 ]" in lines
    assert lines.count("dowhile orsum_j < 100") == 5 and "dowhile orsum_s < 12" in lines
    assert all(f"let orsum_l{i} = orsum_mu0 + orsum_sa*({z:g})" in lines for i, z in enumerate(cmp_noise.LEVELS_Z))
    assert "wrdata spread.dat v(outp) v(outn)" in lines
    # the spread sequence runs without stop rules, the noisy decisions with them
    i_seq = lines.index("wrdata spread.dat v(outp) v(outn)")
    assert "delete all" in lines[:i_seq] and "stop when v(xdut.xp) < 0.18" in lines[i_seq:]


def test_noise_deck_analytic_form_stops_after_the_threshold(tmp_path):
    # The analytic form (the R+C extraction's): integration time, .noise and the threshold, no noisy
    # decisions and no spread sequence; its keys hold no level and no noisy decision.
    s = setup_for(tmp_path)
    full = _lines(cmp_noise.deck(s, corner("typical"), seed=77))
    short = _lines(cmp_noise.deck(s, corner("typical"), seed=77, probit=False))
    assert short[-2:] == [".endc", ".end"] and short[:-2] == full[:len(short) - 2]
    assert "noise v(xdut.dp,xdut.dn) vd lin 1 $&orsum_fnb $&orsum_fnb" in short
    assert 'echo "RESULT threshold_V $&orsum_mu0"' in short
    assert not any("trrandom] =" in x or "orsum_j <" in x or "spread.dat" in x for x in short)
    keys = cmp_noise.keys(probit=False)
    assert not any(k.startswith("level_") for k in keys)
    assert len(keys) < len(cmp_noise.keys())


def test_noise_levels_and_step():
    assert len(cmp_noise.LEVELS_Z) >= 5 and cmp_noise.DECISIONS_PER_LEVEL >= 100
    assert min(cmp_noise.LEVELS_Z) <= -1.8 and max(cmp_noise.LEVELS_Z) >= 1.8
    assert all(abs(z) >= 0.1 for z in cmp_noise.LEVELS_Z)                  # none on the threshold
    counts = {lvl: cmp_noise.SPREAD_ORDER.count(lvl) for lvl in range(len(cmp_noise.LEVELS_Z))}
    assert all(n >= 2 for n in counts.values())
    clk = cc.Clock(period_s=50e-9, vdd=1.8, delay_s=0.2e-9)
    assert cmp_noise.noise_delay(clk) == pytest.approx(0.17e-9)
    with pytest.raises(BenchError):
        cmp_noise.noise_delay(clk, nt=30e-12)                               # edge not a whole number of steps


def test_decide_deck(tmp_path):
    s = setup_for(tmp_path)
    deck = cmp_decide.deck(s, corner("typical"))
    lines = _lines(deck)
    assert "Vd d 0 dc 0 pwl(0 0 1 0)" in lines
    assert ".save v(outp) v(outn) v(inp) v(inn) i(vdd) v(xdut.xp) v(xdut.xn)" in lines
    assert "dowhile orsum_s < 12" in lines
    assert "delete all" in lines and lines.index("delete all") < lines.index(
        f"wrdata {cmp_decide.WAVE_FILE} v(outp) v(outn) v(inp) v(inn) i(vdd)")
    clk = cc.clock(s, corner("typical"), delay_s=cc.RESET_S)
    t_end = clk.period_end(cmp_decide.periods() - 1)
    assert f"tran 1e-11 {t_end:.12g} 0 1e-10" in lines
    alter = [ln for ln in lines if ln.startswith("alter @vd[pwl] = [ 0 -")][0]
    vals = alter[len("alter @vd[pwl] = [ "):-2].split()
    assert float(vals[0]) == 0.0 and vals.count("$&orsum_lo_in") == 4 and vals.count("$&orsum_hi_in") == 3
    # the ramp passes -5 mV at the first clock edge's 50 % point and rises one step a period
    t0, v0, t1, v1 = map(float, vals[:4])
    slope = (v1 - v0) / (t1 - t0)
    assert v0 + slope * clk.rise_mid(0) == pytest.approx(-cmp_decide.RAMP_V, abs=1e-14)
    assert slope * clk.period_s == pytest.approx(cmp_decide.ramp_step_V(), rel=1e-9)
    assert cmp_decide.RAMP_DECISIONS >= 41 and cmp_decide.RAMP_DECISIONS % 2 == 0
    assert all(v != 0.0 for v in cmp_decide.planned_inputs(0.0)[:cmp_decide.RAMP_DECISIONS])


def test_kickback_deck(tmp_path):
    s = setup_for(tmp_path)
    deck = cmp_kickback.deck(s, corner("typical"), NETLIST, "amplifier", cmp_kickback.DRIVER_ROLES, 0.9)
    lines = _lines(deck)
    assert "XAMP vdd vss ainp ainn inp inn amplifier" in lines
    assert "CLOADAP inp vss 5e-13" in lines and "CLOADAN inn vss 5e-13" in lines
    assert "Vcm acm 0 dc 0.9" in lines and "Vd d 0 dc 0.001" in lines
    assert "XDUT vdd vss inp inn clk outp outn comparator" in lines
    assert "VCLK clk 0 dc 0 pulse(0 1.8 2.5e-08 1e-10 1e-10 2.49e-08 5e-08)" in lines
    assert ".save v(inp) v(inn)" in lines
    with pytest.raises(BenchError):
        cmp_kickback.check_driver(NETLIST, "comparator", cmp_kickback.DRIVER_ROLES)   # no such port set


# -------------------------------------------------------------------------------------------- bisection
def _decide(threshold: float):
    return lambda x: x >= threshold


def _bisect(b: cc.Bisection, decide) -> tuple[list[bool], list[float]]:
    lo, hi = b.start()
    decisions, xs = [], []
    for _ in range(b.steps):
        x = (lo + hi) / 2
        xs.append(x)
        d = decide(x)
        decisions.append(d)
        lo, hi = (lo, x) if d else (x, hi)
    return decisions, xs


@pytest.mark.parametrize("b", [cc.NOMINAL_BISECTION, cmp_mc.BISECTION])
@pytest.mark.parametrize("frac", [-0.87, -0.3, -1e-4, 0.0, 2e-5, 0.41, 0.93])
def test_bisection_finds_the_threshold(b, frac):
    true = frac * b.span_V
    decisions, xs = _bisect(b, _decide(true))
    assert b.replay(decisions)[0] == xs
    assert abs(b.threshold(decisions) - true) <= b.resolution_V / 2 + 1e-15
    assert all(x != 0.0 for x in xs)                          # never a tied zero input


@pytest.mark.parametrize("b", [cc.NOMINAL_BISECTION, cmp_mc.BISECTION])
def test_bisection_outside_the_span_fails(b):
    for true in (1.2 * b.span_V, -1.2 * b.span_V, b.span_V, -b.span_V - b.resolution_V / 2):
        decisions, _ = _bisect(b, _decide(true))
        with pytest.raises(BenchError, match="outside the span"):
            b.threshold(decisions)
    with pytest.raises(BenchError):
        b.threshold([True] * (b.steps - 1))


def test_mc_offsets_from_printed_steps():
    b = cc.Bisection(40e-3, 9)
    results: dict[str, float] = {}
    truths = (3.1e-3, -7.7e-3)
    for run, true in enumerate(truths):
        decisions, _ = _bisect(b, _decide(true))
        for s, d in enumerate(decisions):
            i = run * b.steps + s
            results[f"xp_{i}"], results[f"xn_{i}"] = (0.05, 1.7) if d else (1.7, 0.05)
    offs = cmp_mc.offsets(results, 2, VDD, b)
    assert [abs(o + t) <= b.resolution_V / 2 for o, t in zip(offs, truths)] == [True, True]   # v_os = -threshold
    # a run whose threshold lies beyond the span fails the bench
    decisions, _ = _bisect(b, _decide(0.05))
    for s, d in enumerate(decisions):
        results[f"xp_{b.steps + s}"], results[f"xn_{b.steps + s}"] = (0.05, 1.7) if d else (1.7, 0.05)
    with pytest.raises(BenchError, match="Monte Carlo run 1"):
        cmp_mc.offsets(results, 2, VDD, b)


def test_uncommitted_latch_is_never_read():
    ok = {"xp_0": 0.1, "xn_0": 1.7, "xp_1": 1.75, "xn_1": 0.17}
    assert cc.read_decisions(ok, 0, 2, VDD, "x") == [True, False]
    for xp, xn in ((0.19, 1.7), (0.1, 0.85), (0.8, 0.8)):
        with pytest.raises(BenchError, match="no committed"):
            cc.read_decisions({"xp_0": xp, "xn_0": xn}, 0, 1, VDD, "x")


def test_clean_levels_at_their_limits():
    band = cc.CLEAN_FRACTION * VDD
    e = 1e-6
    assert cc.is_clean(VDD - band + e, band - e, VDD) and cc.is_clean(band - e, VDD - band + e, VDD)
    for vp, vn in ((VDD - band - e, 0.0), (VDD, band + e), (band + e, VDD), (0.0, VDD - band - e),
                   (0.9, 0.9), (1.7, 1.7), (0.1, 0.1)):
        assert not cc.is_clean(vp, vn, VDD)


def test_committed_latch_at_its_limits():
    low, half = cc.CLEAN_FRACTION * VDD, VDD / 2
    e = 1e-6
    for xp, xn in ((low - e, half + e), (half + e, low - e)):
        assert cc.committed(xp, xn, VDD)
    for xp, xn in ((low + e, VDD), (VDD, low + e), (0.0, half - e), (half - e, 0.0)):
        assert not cc.committed(xp, xn, VDD)


# ------------------------------------------------------------------------------------------------ probit
def _phi(z: float) -> float:
    return 0.5 * math.erfc(-z / math.sqrt(2))


@pytest.mark.parametrize("mu,sigma", [(0.0, 6e-4), (-1.3e-4, 8.1e-4), (2e-3, 3e-4)])
def test_probit_recovers_mu_and_sigma_from_expected_counts(mu, sigma):
    levels = [mu + sigma * (z + 0.07) for z in cmp_noise.LEVELS_Z]
    n = [100] * len(levels)
    ones = [100 * _phi((x - mu) / sigma) for x in levels]
    fit = cmp_noise.probit_fit(levels, ones, n)
    assert fit.mu == pytest.approx(mu, abs=1e-9 * sigma)
    assert fit.sigma == pytest.approx(sigma, rel=1e-7)
    # the design's standard error: 7.2 % of sigma with 100 decisions at each of the five levels
    assert fit.se_sigma / sigma == pytest.approx(0.072, abs=0.004)


def test_probit_on_random_counts_within_three_standard_errors():
    rng = np.random.default_rng(20250909)
    mu, sigma = 5e-5, 6.4e-4
    levels = [mu + sigma * z for z in cmp_noise.LEVELS_Z]
    for _ in range(20):
        ones = [int(rng.binomial(100, _phi((x - mu) / sigma))) for x in levels]
        fit = cmp_noise.probit_fit(levels, ones, [100] * 5)
        assert abs(fit.sigma - sigma) <= 3 * fit.se_sigma
        assert abs(fit.mu - mu) <= 3 * fit.se_mu


def test_probit_degenerate_counts_fail():
    levels = [-2e-3, -1e-3, 1e-4, 1e-3, 2e-3]
    for ones in ([0, 0, 100, 100, 100], [0, 0, 0, 0, 0], [100] * 5, [100, 100, 0, 0, 0]):
        with pytest.raises(BenchError):
            cmp_noise.probit_fit(levels, ones, [100] * 5)
    with pytest.raises(BenchError, match="sense"):
        cmp_noise.probit_fit(levels, [98, 84, 45, 12, 2], [100] * 5)        # falling: sense swapped
    with pytest.raises(BenchError):
        cmp_noise.probit_fit(levels, [1, 2, 3], [100] * 3)


def test_noise_cross_check_tolerance_catches_a_factor_two_both_orders():
    r = cmp_noise.MAX_RATIO
    assert r < math.sqrt(2)
    ref = 6.4e-4
    for measured in (ref * r * 0.999, ref / r * 1.001):
        assert compare("x", measured, ref, r).passed and compare("x", ref, measured, r).passed
    for measured in (ref * r * 1.001, ref / r * 0.999, 2 * ref, ref / 2):
        assert not compare("x", measured, ref, r).passed and not compare("x", ref, measured, r).passed


def test_mu_check_at_its_limits_both_sides():
    se, res = 4e-5, 4.9e-6
    tol = cmp_noise.MU_SE_FACTOR * se + res
    for sign in (1, -1):
        for mu0 in (0.0, 3e-4):
            inside = cmp_noise.ProbitFit(mu=mu0 + sign * tol * (1 - 1e-6), sigma=6e-4, se_mu=se, se_sigma=se)
            past = cmp_noise.ProbitFit(mu=mu0 + sign * tol * (1 + 1e-6), sigma=6e-4, se_mu=se, se_sigma=se)
            assert cmp_noise.mu_check(inside, mu0, res)[0]
            assert not cmp_noise.mu_check(past, mu0, res)[0]


def test_noise_referral_check():
    good = {"v_n_density_V_per_rtHz": 8e-9, "v_n_out_density_V_per_rtHz": 8e-9 * 0.0947, "gain_int": 0.0947,
            "T_int_s": 7.7e-11}
    cmp_noise.check_referral(good)
    tol = cmp_noise.REFERRAL_TOLERANCE
    for factor in (1 + 0.9 * tol, 1 - 0.9 * tol):
        ok = dict(good)
        ok["v_n_out_density_V_per_rtHz"] *= factor
        cmp_noise.check_referral(ok)
    for key, factor in (("gain_int", 1 + 1.1 * tol), ("gain_int", 1 - 1.1 * tol),
                        ("v_n_out_density_V_per_rtHz", 1 + 1.1 * tol), ("v_n_out_density_V_per_rtHz", 1 - 1.1 * tol)):
        bad = dict(good)
        bad[key] *= factor
        with pytest.raises(BenchError, match="not referred"):
            cmp_noise.check_referral(bad)
    with pytest.raises(BenchError, match="non-positive"):
        cmp_noise.check_referral(dict(good, T_int_s=0.0))


# ------------------------------------------------------------------------------------------ spread check
def test_spread_check_passes_on_equal_decisions_and_fails_on_a_planted_spread():
    order = cmp_noise.SPREAD_ORDER
    expected = [False, False, True, True, True]
    clean = [expected[o] for o in order]
    cmp_noise.check_spread(order, clean, expected)
    for k in range(len(order)):
        planted = list(clean)
        planted[k] = not planted[k]
        with pytest.raises(BenchError):
            cmp_noise.check_spread(order, planted, expected)
    with pytest.raises(BenchError, match="side of the threshold"):
        cmp_noise.check_spread(order, [not d for d in clean], expected)


def test_spread_sequence_reads_clean_outputs_only():
    clk = cc.Clock(period_s=50e-9, vdd=1.8, delay_s=0.2e-9)
    points, reads = cmp_noise.spread_times(clk)
    assert len(reads) == len(cmp_noise.SPREAD_ORDER)
    assert [t for t, _ in points] == sorted(t for t, _ in points)
    t = np.linspace(0, reads[-1] + 1e-9, 2001)
    data = {"time": t, "v(outp)": np.full_like(t, 1.75), "v(outn)": np.full_like(t, 0.02)}
    assert cmp_noise.spread_decisions(data, reads, VDD) == [True] * len(reads)
    data["v(outn)"] = np.where(t > reads[3] - 1e-9, 0.3, 0.02)
    with pytest.raises(BenchError, match="period 3"):
        cmp_noise.spread_decisions(data, reads, VDD)


# ------------------------------------------------------------------------------------- decision analysis
def test_ramp_threshold_and_sense():
    inputs = list(np.linspace(-5e-3, 5e-3, 42))
    dec = [v > 3e-4 for v in inputs]
    th = cmp_decide.ramp_threshold(inputs, dec)
    assert abs(th - 3e-4) <= (inputs[1] - inputs[0]) / 2
    with pytest.raises(BenchError, match="starts with a 1"):
        cmp_decide.ramp_threshold(inputs, [True] * 42)
    with pytest.raises(BenchError, match="ends with a 0"):
        cmp_decide.ramp_threshold(inputs, [v < 3e-4 for v in inputs])        # swapped sense
    with pytest.raises(BenchError, match="do not rise"):
        cmp_decide.ramp_threshold(inputs[::-1], dec)


def test_wrong_decisions_are_counted_beyond_four_sigma_only():
    inputs = [-3e-3, -1e-3, -2e-4, 2e-4, 1e-3, 3e-3]
    right = [v > 0 for v in inputs]
    assert cmp_decide.wrong_decisions(inputs, right, 0.0, 5e-4) == (2, 0)
    planted = list(right)
    planted[2] = not planted[2]                 # inside 4 sigma: not judged
    assert cmp_decide.wrong_decisions(inputs, planted, 0.0, 5e-4) == (2, 0)
    planted[5] = not planted[5]
    assert cmp_decide.wrong_decisions(inputs, planted, 0.0, 5e-4) == (2, 1)
    # the band's edge, either side of the threshold: just inside is not judged, just outside is
    sig, th = 5e-4, 1e-4
    edge = cmp_decide.NOISE_SIGMAS * sig
    for side in (1, -1):
        inside, outside = th + side * edge * (1 - 1e-6), th + side * edge * (1 + 1e-6)
        assert cmp_decide.wrong_decisions([inside], [side < 0], th, sig) == (0, 0)
        assert cmp_decide.wrong_decisions([outside], [side < 0], th, sig) == (1, 1)


def test_ramp_and_bisection_thresholds_agree_within_one_ramp_step():
    tol = cmp_decide.RAMP_TOL_V
    assert tol == pytest.approx(10e-3 / 41)
    for th in (0.0, -3e-4, 1.2e-3):
        for sign in (1, -1):
            assert cmp_decide.ramp_agrees(th + sign * tol * (1 - 1e-6), th)
            assert not cmp_decide.ramp_agrees(th + sign * tol * (1 + 1e-6), th)


def test_measured_inputs_must_match_the_plan():
    plan = cmp_decide.planned_inputs(2e-5)
    cmp_decide.check_inputs(plan, plan)
    for k in (0, 20, len(plan) - 1):                 # one input just inside / just past, the rest exact
        for sign in (1, -1):
            tol = cmp_decide.INPUT_TOL_REL * abs(plan[k]) + cmp_decide.INPUT_TOL_ABS
            near, off = list(plan), list(plan)
            near[k] += sign * tol * (1 - 1e-6)
            off[k] += sign * tol * (1 + 1e-6)
            cmp_decide.check_inputs(near, plan)
            with pytest.raises(BenchError, match=f"decision {k}:"):
                cmp_decide.check_inputs(off, plan)
    with pytest.raises(BenchError):
        cmp_decide.check_inputs([2 * v for v in plan], plan)                  # ramp scale off by 2
    with pytest.raises(BenchError):
        cmp_decide.check_inputs([-v for v in plan], plan)                     # balun sense swapped


def _flip_waves(clk: cc.Clock, first: int, delays: list[float]) -> tuple[dict[str, np.ndarray], list[bool]]:
    """Outputs that flip at rise_mid(k) + delay for periods first, first+1, ... starting from 1."""
    t = np.linspace(0, clk.period_end(first + len(delays) - 1), 200001)
    decisions = [True] * first
    state = np.ones_like(t, dtype=bool)
    d = True
    for j, delay in enumerate(delays):
        d = not d
        decisions.append(d)
        state = np.where(t >= clk.rise_mid(first + j) + delay, d, state)
    vp = np.where(state, 1.8, 0.0)
    return {"time": t, "v(outp)": vp, "v(outn)": 1.8 - vp}, decisions


def test_decision_time_is_the_larger_of_up_and_down_both_orders():
    clk = cc.Clock(period_s=50e-9, vdd=1.8, delay_s=0.2e-9)
    for slow_down in (True, False):
        delays = [0.9e-9, 0.6e-9, 0.8e-9, 0.5e-9] if slow_down else [0.6e-9, 0.9e-9, 0.5e-9, 0.8e-9]
        data, dec = _flip_waves(clk, 2, delays)
        up, down = cmp_decide.decide_times(data, clk, VDD, 2, 4, dec)
        assert (down, up) == pytest.approx((0.9e-9, 0.6e-9) if slow_down else (0.6e-9, 0.9e-9), abs=2e-12)
        assert max(up, down) == pytest.approx(0.9e-9, abs=2e-12)
    data, dec = _flip_waves(clk, 2, [0.5e-9, 0.5e-9, 0.5e-9, 0.5e-9])
    dec[4] = dec[3]
    with pytest.raises(BenchError, match="did not flip"):
        cmp_decide.decide_times(data, clk, VDD, 2, 4, dec)


def test_mean_current_over_whole_periods():
    t = np.linspace(0, 100e-9, 1001)
    data = {"time": t, "i(vdd)": -(1e-6 + 1e-6 * np.sin(2 * np.pi * t / 50e-9))}
    assert cmp_decide.mean_current(data, 0.0, 100e-9) == pytest.approx(1e-6, rel=1e-4)


# ------------------------------------------------------------------------------------- Monte Carlo figures
def test_mc_summary_largest_offset_both_orders():
    for offs in ([3e-3, -5e-3, 1e-3, 0.5e-3], [-3e-3, 5e-3, -1e-3, 0.5e-3], [5e-3, -3e-3, 1e-3, 0.5e-3]):
        f = cmp_mc.summarise(offs, 0.95)
        assert f["max_abs_os_V"] == 5e-3
        assert f["sigma_os_upper95_V"] > f["sigma_os_upper95_1s_V"] > f["sigma_os_V"] > 0
        assert f["runs"] == 4.0
    with pytest.raises(BenchError):
        cmp_mc.summarise([1e-3], 0.95)


# ---------------------------------------------------------------------------------------------- kickback
def test_kickback_takes_the_larger_edge_both_orders():
    clk = cc.Clock(period_s=50e-9, vdd=1.8, delay_s=25e-9)
    t = np.linspace(0, clk.period_end(cmp_kickback.SETTLE_PERIODS + cmp_kickback.MEASURE_PERIODS - 1), 400001)
    for rise_bigger in (True, False):
        vp = np.full_like(t, 1.0 + 6e-3)
        vn = np.full_like(t, 1.0 - 6e-3)
        for kind, t0, _ in cmp_kickback.edges(clk):
            a = (2e-3 if (kind == "rise") == rise_bigger else 1e-3)
            pulse = np.where((t >= t0 + 0.2e-9) & (t < t0 + 1.2e-9), a, 0.0)
            vp = vp - pulse                     # differential kick a, common-mode kick a/2
        f = cmp_kickback.disturbances({"time": t, "v(inp)": vp, "v(inn)": vn}, clk)
        big, small = (f["kick_diff_rise_V"], f["kick_diff_fall_V"]) if rise_bigger else (
            f["kick_diff_fall_V"], f["kick_diff_rise_V"])
        assert big == pytest.approx(2e-3) and small == pytest.approx(1e-3)
        assert f["kick_diff_V"] == pytest.approx(2e-3) and f["kick_cm_V"] == pytest.approx(1e-3)
        assert f["residual_diff_V"] == pytest.approx(0.0, abs=1e-15)
        assert f["v_in_diff_V"] == pytest.approx(12e-3)


# ----------------------------------------------------------------------------------------------- records
def _noise_record(s: BenchSetup, c, figures: dict, bench: str = cc.BENCH_NOISE, corner_name: str | None = None
                  ) -> Path:
    run = Run(bench=bench, corner=corner_name or c.name, models=c.models, temp_c=c.temp_c, vdd=c.vdd,
              view=s.view, seed=1, runs=1, commit="test", library=JUDGED_LIBRARY)
    path = s.result_path(cc.BENCH_NOISE, c)
    BenchResult(cell=s.cell, run=run, figures=figures, units={k: "V" for k in figures}).write(path)
    return path


def _fresh_netlist(tmp: Path, source: Path = NETLIST) -> Path:
    dst = tmp / "net" / source.name
    dst.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source, dst)
    os.utime(dst, (1_000_000_000, 1_000_000_000))        # older than any record written below
    return dst


def test_decide_needs_a_current_noise_record(tmp_path):
    c = corner("typical")
    s = setup_for(tmp_path, _fresh_netlist(tmp_path))
    with pytest.raises(BenchError, match="cmp_noise record needed"):
        cmp_decide.run(s, c)                                            # missing
    path = _noise_record(s, c, {"sigma_analytic_V": 6e-4})
    path.write_text(path.read_text()[:40])
    with pytest.raises(BenchError, match="cmp_noise record needed"):
        cmp_decide.run(s, c)                                            # truncated
    _noise_record(s, c, {"v_n_rms_V": 6e-4})
    with pytest.raises(BenchError, match="missing figures"):
        cmp_decide.run(s, c)                                            # no sigma_analytic_V
    _noise_record(s, c, {"sigma_analytic_V": 6e-4}, corner_name="slow extreme")
    with pytest.raises(BenchError, match="record is for"):
        cmp_decide.run(s, c)                                            # another corner's record
    _noise_record(s, c, {"sigma_analytic_V": -6e-4})
    with pytest.raises(BenchError, match="not a positive number"):
        cmp_decide.run(s, c)
    path = _noise_record(s, c, {"sigma_analytic_V": 6e-4})
    later = path.stat().st_mtime + 10
    os.utime(s.netlist, (later, later))                                 # netlist now newer than the record
    with pytest.raises(BenchError, match="older than"):
        cmp_decide.run(s, c)
    assert not (s.runs_root() / "schematic" / "cmp_decide-typical").exists()   # never reached ngspice


def test_records_need_a_unit_for_every_figure(tmp_path):
    s = setup_for(tmp_path)
    c = corner("typical")
    with pytest.raises(BenchError, match="without a unit"):
        cc.write_record(s, cc.BENCH_MC, c, c.mc_models, 1, 2, {"a_V": 1.0, "b_V": 2.0}, {"a_V": "V", "notes": "n"})
    with pytest.raises(BenchError, match="no notes"):
        cc.write_record(s, cc.BENCH_MC, c, c.mc_models, 1, 2, {"a_V": 1.0}, {"a_V": "V"})
    result, path = cc.write_record(s, cc.BENCH_MC, c, c.mc_models, 1, 2, {"a_V": 1.0}, {"a_V": "V", "notes": "n"},
                                   BESIDE_LIBRARY)
    assert path.name == "cmp_mc-typical-ngspice.result.json" and "load" not in json.loads(path.read_text())["units"]
    assert result.run.library == BESIDE_LIBRARY and result.run.models == "tt_mm"


def test_internal_nodes_must_exist(tmp_path):
    s = setup_for(tmp_path)
    cc.internal_nodes_present(s, cc.INTEGRATION_NODES + cc.LATCH_NODES)
    with pytest.raises(BenchError, match="no internal node"):
        cc.internal_nodes_present(s, ("dp", "nosuchnode"))


# ------------------------------------------------------------------------------------ sense, with ngspice
@pytest.fixture(scope="module")
def decide_on(tmp_path_factory):
    def run(netlist: Path):
        tmp = tmp_path_factory.mktemp("decide")
        c = corner("typical")
        s = setup_for(tmp, _fresh_netlist(tmp, netlist))
        _noise_record(s, c, {"sigma_analytic_V": 6.4e-4})
        return cmp_decide.run(s, c)
    return run


@pytest.mark.flow
def test_decide_bench_passes_on_the_comparator(decide_on):
    out = decide_on(NETLIST)
    f = out.result.figures
    assert f["decisions_wrong"] == 0 and f["decisions_judged"] >= 10
    assert abs(f["v_th_ramp_V"] - f["v_th_bisect_V"]) <= cmp_decide.RAMP_TOL_V
    assert 0 < f["t_decide_s"] < 5e-9 and f["I_cmp_A"] > 0


@pytest.mark.flow
def test_decide_bench_fails_on_swapped_inputs(decide_on):
    with pytest.raises(BenchError, match="every decision was 1|starts with a 1|ends with a 0"):
        decide_on(SWAPPED)
