"""Chi-square quantile and the sigma's upper confidence bound (no scipy)."""
from __future__ import annotations

import math

import pytest

from orsum.stats import StatsError, chi2_cdf, chi2_quantile, sample_sigma, sigma_upper_bound

# Published chi-square quantiles (lower-tail probability p, degrees of freedom k).
KNOWN = [
    (0.025, 1, 0.000982069), (0.025, 9, 2.700389), (0.975, 9, 19.022768), (0.025, 10, 3.246973),
    (0.025, 49, 31.554916), (0.05, 49, 33.930306), (0.025, 199, 161.826182), (0.5, 1, 0.454936),
    (0.95, 1, 3.841459), (0.99, 5, 15.086272),
]


@pytest.mark.parametrize("p,k,x", KNOWN)
def test_chi2_quantile_known_values(p, k, x):
    assert chi2_quantile(p, k) == pytest.approx(x, rel=1e-6)
    assert chi2_cdf(x, k) == pytest.approx(p, rel=1e-5)


@pytest.mark.parametrize("p", [0.01, 0.025, 0.5, 0.975])
def test_chi2_two_dof_closed_form(p):
    # For 2 degrees of freedom the CDF is 1 - exp(-x/2).
    assert chi2_quantile(p, 2) == pytest.approx(-2 * math.log(1 - p), rel=1e-10)


def test_upper_bound_values():
    # s * sqrt((n-1)/chi2_{0.025,n-1}): n=50 -> 1.24613, n=200 -> 1.10892, n=10 -> 1.82561.
    assert sigma_upper_bound(1.0, 50) == pytest.approx(math.sqrt(49 / 31.554916), rel=1e-6)
    assert sigma_upper_bound(1.0, 50) == pytest.approx(1.246133, rel=1e-5)
    assert sigma_upper_bound(2e-3, 200) == pytest.approx(2e-3 * 1.108925, rel=1e-5)
    assert sigma_upper_bound(1.0, 10) == pytest.approx(math.sqrt(9 / 2.700389), rel=1e-6)
    # More runs give a tighter bound; the bound is always above the estimate.
    assert 1.0 < sigma_upper_bound(1.0, 200) < sigma_upper_bound(1.0, 50) < sigma_upper_bound(1.0, 10)


def test_sample_sigma():
    assert sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    assert sample_sigma([2.0, 1.0]) == sample_sigma([1.0, 2.0])


@pytest.mark.parametrize("call", [lambda: chi2_quantile(0.0, 5), lambda: chi2_quantile(1.0, 5),
                                  lambda: chi2_quantile(0.5, 0), lambda: sigma_upper_bound(1.0, 1),
                                  lambda: sigma_upper_bound(1.0, 50, 1.0), lambda: sample_sigma([1.0])])
def test_bad_arguments_raise(call):
    with pytest.raises(StatsError):
        call()


def test_mc_summary_takes_the_largest_magnitude_in_either_order():
    from orsum.benches.mc import summarise
    offsets = [1e-3, -3e-3, 2e-3]
    for seq in (offsets, offsets[::-1]):
        f = summarise(seq, [10.0, 12.0, 14.0], 0.95)
        assert f["max_abs_os_V"] == 3e-3                      # |-3 mV|, not the largest signed value
        assert f["mean_os_V"] == pytest.approx(0.0, abs=1e-15)
        assert f["A_v_mc_mean"] == pytest.approx(12.0)
        assert f["sigma_os_V"] == pytest.approx(2.6457513e-3)  # sample sigma (n - 1) of 1, -3, 2 mV
        assert f["sigma_os_upper95_V"] > f["sigma_os_V"]


def test_mc_summary_refuses_unpaired_or_single_runs():
    from orsum.benches.common import BenchError
    from orsum.benches.mc import summarise
    with pytest.raises(BenchError):
        summarise([1e-3], [10.0], 0.95)
    with pytest.raises(BenchError):
        summarise([1e-3, 2e-3], [10.0], 0.95)
