"""Fixed-seed Monte Carlo: reproducible with the seed, the eq. 3.4 interval inside +-0.2 dB, the exact
chi-square interval and its trial count at the limit on each side, the eq. 3.10 runs, garbled inputs and
the per-trial checks that must catch a broken record."""
from __future__ import annotations

import math

import numpy as np
import pytest

from orsum.model import montecarlo as mc
from orsum.model.prbs import PrbsError


@pytest.fixture(scope="module")
def eq34_runs():
    return {n: mc.offset_spur_mc(n) for n in (7, 15)}


# chi-square ---------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("p,dof,expected", [
    (0.975, 10, 20.48317735), (0.025, 10, 3.246972780), (0.5, 1, 0.4549364231), (0.95, 1, 3.841458821),
    (0.975, 100, 129.5611972), (0.025, 100, 74.22192747),
])
def test_chi2_quantile_against_table_values(p, dof, expected):
    assert math.isclose(mc.chi2_quantile(p, dof), expected, rel_tol=1e-8)


@pytest.mark.parametrize("p", [0.025, 0.5, 0.975])
def test_chi2_quantile_two_dof_closed_form(p):
    assert math.isclose(mc.chi2_quantile(p, 2), -2 * math.log(1 - p), rel_tol=1e-10)


def test_chi2_quantile_large_dof_near_wilson_hilferty():
    dof = 4000
    z = 1.959963984540054
    wh = dof * (1 - 2 / (9 * dof) + z * math.sqrt(2 / (9 * dof))) ** 3
    assert math.isclose(mc.chi2_quantile(0.975, dof), wh, rel_tol=1e-5)


@pytest.mark.parametrize("bad", [(0.0, 5), (1.0, 5), (0.5, 0), (0.5, -2)])
def test_chi2_quantile_refuses_garbled_arguments(bad):
    with pytest.raises(PrbsError):
        mc.chi2_quantile(*bad)


@pytest.mark.parametrize("n", [7, 15])
def test_minimum_trials_is_the_limit_on_both_sides(n):
    t = mc.minimum_trials(n)
    k = mc.lines_per_trial(n)
    lo_lim, hi_lim = 10 ** (-0.02), 10 ** 0.02
    lo, hi = mc.exponential_mean_interval(t * k)
    assert lo >= lo_lim and hi <= hi_lim
    lo, hi = mc.exponential_mean_interval((t - 1) * k)
    assert lo < lo_lim or hi > hi_lim
    assert mc.TRIALS_EQ34[n] > t


def test_exponential_interval_covers_at_the_stated_rate():
    # 2000 fixed-seed samples of 50 exponentials each: coverage of the true mean near 95 %
    rng = np.random.default_rng(3)
    lo, hi = mc.exponential_mean_interval(50)
    means = rng.exponential(1.0, (2000, 50)).mean(axis=1)
    cover = np.mean((means * lo <= 1.0) & (1.0 <= means * hi))
    assert 0.935 < cover < 0.965


# eq. 3.4 ------------------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("n", [7, 15])
def test_eq34_interval_inside_two_tenths_of_a_db(eq34_runs, n):
    r = eq34_runs[n]
    assert r.trials == mc.TRIALS_EQ34[n] and r.seed == mc.SEED_EQ34
    assert r.per_line.shape == (r.trials, (n - 1) // 2)
    assert r.inside
    assert all(abs(v) <= 0.2 for v in r.interval_db + r.interval_normal_db)
    assert r.theory_in_interval
    assert math.isclose(r.theory, n / (n + 1))
    assert abs(r.mean_db - r.theory_db) < 0.2
    assert abs(r.line_cv - 1) < 0.1                       # exponential line powers
    assert r.max_line_correlation < 0.2                   # independent lines (sampling noise only)


def test_eq34_reproducible_with_the_seed():
    a = mc.offset_spur_mc(7, trials=40, seed=5)
    b = mc.offset_spur_mc(7, trials=40, seed=5)
    c = mc.offset_spur_mc(7, trials=40, seed=6)
    assert np.array_equal(a.per_line, b.per_line) and a.mean == b.mean
    assert not np.array_equal(a.per_line, c.per_line)
    # sigma only scales: the same seed at sigma = 1e-3 gives the same figure in dB re sigma^2
    d = mc.offset_spur_mc(7, trials=40, seed=5, sigma=1e-3)
    assert np.allclose(d.per_line * 1e6, a.per_line, rtol=1e-9)
    assert math.isclose(d.mean_db, a.mean_db, abs_tol=1e-9)


def test_eq34_too_few_trials_is_not_inside():
    r = mc.offset_spur_mc(7, trials=100, seed=5)
    assert not r.inside


def test_eq34_catches_unequal_line_sides(monkeypatch):
    real = mc.line_powers

    def lopsided(record, length):
        p = real(record, length)
        p[len(p) - 8] *= 1.5                              # the mirror of bin k M = 8 (N = 7, M = 8)
        return p

    monkeypatch.setattr(mc, "line_powers", lopsided)
    with pytest.raises(PrbsError, match="two sides"):
        mc.offset_spur_mc(7, trials=3, seed=1)


@pytest.mark.parametrize("kw", [dict(trials=1), dict(trials=0), dict(trials=2.5), dict(seed=-1), dict(seed=1.5),
                                dict(sigma=float("nan")), dict(sigma=0), dict(frames=0)])
def test_eq34_garbled_arguments(kw):
    with pytest.raises(PrbsError):
        mc.offset_spur_mc(7, **kw)


@pytest.mark.parametrize("n", [8, 6, 0])
def test_eq34_wrong_length(n):
    with pytest.raises(PrbsError):
        mc.offset_spur_mc(n, trials=3)


# eq. 3.10 -----------------------------------------------------------------------------------------------------------
def test_eq310_runs_reproducible_and_scaling():
    a = mc.sfdr_gain_mc(7, 1e-3, trials=30)
    b = mc.sfdr_gain_mc(7, 1e-3, trials=30)
    c = mc.sfdr_gain_mc(7, 1e-2, trials=30)
    assert np.array_equal(a.sfdr_in_band_db, b.sfdr_in_band_db)
    assert a.plan.tone_bin == 37 and a.seed == mc.SEED_EQ310
    # images are linear in xi: ten times sigma_G, 20 dB less SFDR, up to the tone line's own change
    # (|1 + O(sigma_G)|^2 at sigma_G = 1 %: a few tenths of a dB at most)
    diff = a.sfdr_in_band_db - c.sfdr_in_band_db
    assert np.allclose(diff, 20.0, atol=0.3) and not np.allclose(diff, 20.0, atol=1e-6)
    assert np.all(a.sfdr_all_db <= a.sfdr_in_band_db)
    assert math.isclose(a.difference_db, a.mean_db - a.theory_db)
    lo, hi = a.interval_db
    assert lo < a.mean_db < hi


@pytest.mark.parametrize("n", [7, 15])
def test_eq310_comparison_numbers(n):
    r = mc.sfdr_gain_mc(n, 1e-2, trials=mc.TRIALS_EQ310)
    # a report, not a gate: the numbers are held only loosely, so a change of method shows here
    assert abs(r.difference_db) < 3.0
    assert r.mean_all_db < r.mean_db


def test_eq310_catches_a_stray_line(monkeypatch):
    real = mc.ChannelBank.reconstruct

    def stray(self, x):
        out = real(self, x)
        return out + 1e-3 * np.cos(2 * np.pi * 3 * np.arange(len(out)) / len(out))   # bin 3: no family's

    monkeypatch.setattr(mc.ChannelBank, "reconstruct", stray)
    with pytest.raises(PrbsError, match="off the tone"):
        mc.sfdr_gain_mc(7, 1e-2, trials=2)


@pytest.mark.parametrize("kw", [dict(trials=1), dict(seed=-2), dict(frames=10), dict(frames=0)])
def test_eq310_garbled_arguments(kw):
    with pytest.raises(PrbsError):
        mc.sfdr_gain_mc(7, 1e-2, **kw)


@pytest.mark.parametrize("s", [float("nan"), -1e-3, 0.0, "1%"])
def test_eq310_garbled_sigma(s):
    with pytest.raises(PrbsError):
        mc.sfdr_gain_mc(7, s, trials=3)
