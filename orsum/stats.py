"""Small statistics without scipy, shared by the benches and the model: the chi-square CDF and quantile,
the sample sigma and its upper confidence bound.

The upper bound of a sample sigma s from n runs at level c is s * sqrt((n - 1) / chi2_q), chi2_q the
lower-tail chi-square quantile of n - 1 degrees of freedom at q: q = (1 - c) / 2 for the upper end of the
two-sided interval (c = 0.95: q = 0.025), q = 1 - c for the one-sided bound (c = 0.95: q = 0.05). The
two-sided end is the larger of the two.
"""
from __future__ import annotations

import math
from typing import Sequence


class StatsError(ValueError):
    pass


def _gamma_p(a: float, x: float) -> float:
    """Regularised lower incomplete gamma P(a, x) (series below a + 1, continued fraction above)."""
    if x <= 0:
        return 0.0
    lg = math.lgamma(a)
    if x < a + 1:
        term = total = 1.0 / a
        ap = a
        for _ in range(10000):
            ap += 1
            term *= x / ap
            total += term
            if abs(term) < abs(total) * 1e-16:
                break
        else:
            raise StatsError(f"gamma series did not converge for a={a}, x={x}")
        return total * math.exp(-x + a * math.log(x) - lg)
    # Lentz's continued fraction for Q(a, x).
    tiny = 1e-300
    b = x + 1 - a
    c = 1 / tiny
    d = 1 / b
    h = d
    for i in range(1, 10000):
        an = -i * (i - a)
        b += 2
        d = an * d + b
        d = tiny if abs(d) < tiny else d
        c = b + an / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        delta = d * c
        h *= delta
        if abs(delta - 1) < 1e-16:
            break
    else:
        raise StatsError(f"gamma continued fraction did not converge for a={a}, x={x}")
    return 1.0 - math.exp(-x + a * math.log(x) - lg) * h


def chi2_cdf(x: float, dof: int) -> float:
    if dof < 1:
        raise StatsError(f"degrees of freedom must be >= 1, got {dof}")
    return _gamma_p(dof / 2.0, x / 2.0)


def chi2_quantile(p: float, dof: int) -> float:
    """x with P(chi2_dof <= x) = p, by bisection on the CDF (monotone), to 1e-12 relative."""
    if not 0.0 < p < 1.0:
        raise StatsError(f"probability must be in (0, 1), got {p}")
    if dof < 1:
        raise StatsError(f"degrees of freedom must be >= 1, got {dof}")
    lo, hi = 0.0, max(1.0, float(dof))
    while chi2_cdf(hi, dof) < p:
        hi *= 2.0
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if chi2_cdf(mid, dof) < p:
            lo = mid
        else:
            hi = mid
        if hi - lo <= 1e-12 * hi:
            break
    return 0.5 * (lo + hi)


def sigma_upper_bound(sigma: float, n: int, confidence: float = 0.95, two_sided: bool = True) -> float:
    """Upper confidence bound of a normal sigma estimated from n samples: the upper end of the two-sided
    `confidence` interval, or (two_sided=False) the one-sided bound at `confidence`."""
    if n < 2:
        raise StatsError(f"a sample sigma needs at least 2 runs, got {n}")
    if not 0.0 < confidence < 1.0:
        raise StatsError(f"confidence must be in (0, 1), got {confidence}")
    q = (1.0 - confidence) / 2.0 if two_sided else 1.0 - confidence
    return sigma * math.sqrt((n - 1) / chi2_quantile(q, n - 1))


def sample_sigma(values: Sequence[float]) -> float:
    n = len(values)
    if n < 2:
        raise StatsError(f"a sample sigma needs at least 2 values, got {n}")
    mean = math.fsum(values) / n
    return math.sqrt(math.fsum((v - mean) ** 2 for v in values) / (n - 1))


def offset_figures(offsets: Sequence[float], confidence: float) -> dict[str, float]:
    """The offset Monte Carlo's figures from per-run offsets: the sample sigma, its upper bound at the
    confidence (two-sided, the judged one; and one-sided, printed beside), the mean, the largest magnitude
    and the run count."""
    runs = len(offsets)
    if runs < 2:
        raise StatsError(f"{runs} offsets: a sample sigma needs two or more")
    sigma = sample_sigma(offsets)
    return {
        "sigma_os_V": sigma,
        "sigma_os_upper95_V": sigma_upper_bound(sigma, runs, confidence, two_sided=True),
        "sigma_os_upper95_1s_V": sigma_upper_bound(sigma, runs, confidence, two_sided=False),
        "mean_os_V": math.fsum(offsets) / runs,
        "max_abs_os_V": max(abs(v) for v in offsets),
        "runs": float(runs),
    }
