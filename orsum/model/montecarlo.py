"""Fixed-seed Monte Carlo of the PRBS receiver model against the closed forms of A Discrete-Time Technique
for Linearity Enhancement of Wideband Receivers (eq. 3.4 and eq. 3.10). Counts, never seconds; every run
is a function of (N, trials, seed, ...) and numpy's default_rng(seed).

eq. 3.4 recomputation. Each trial draws N iid Gaussian offsets of sigma, reconstructs M whole frames of
zero input through ChannelBank.reconstruct and takes spectrum.line_powers (X = FFT/L, two-sided |X|^2).
The lines at k f_CLK/N, k = 1 .. (N-1)/2, are read on the positive-frequency bins k M; the mirror bins
L - k M hold the conjugate line of a real record, so their power is the same (checked on every trial), and
averaging both sides would give the same figure. Per trial: the mean over the (N-1)/2 lines; the figure is
the mean over trials, in dB re sigma^2 and as a ratio to eq. 3.4's N/(N+1).

Interval. For iid Gaussian offsets the line X_k (k != 0) is (1/N) sum_n e[n] exp(-j 2 pi k n/N) with
e = P^-1 d of covariance sigma^2 N^2 (I + J)/(N + 1); the J part sums to zero for k != 0, and the real and
imaginary parts are uncorrelated with equal variance (N odd), so X_k is a circular complex Gaussian and
|X_k|^2 is exponential with mean N sigma^2/(N + 1); lines with different k in 1 .. (N-1)/2 are uncorrelated,
hence independent. The sum of K = trials (N-1)/2 line powers is then Gamma(K), and the exact 95 % interval
of the mean mu is [2K mean / chi2_0.975(2K), 2K mean / chi2_0.025(2K)]. Its width in dB depends on K only,
so the trial count that keeps it inside +-0.2 dB is known before the run (minimum_trials). The normal
approximation on the per-trial means is computed beside it as a cross-check, with the per-line coefficient
of variation (exponential: 1) and the largest correlation between two lines of one trial (independent: 0).

eq. 3.10 comparison. Each trial draws gains 1 + xi, xi iid N(0, sigma_G^2), offsets zero, runs the planner's
tone (orsum.model.planner) through the bank, and takes SFDR = tone line / largest gain image, both on the
positive-frequency side. Two SFDRs: in-band (images between f_CLK/N and f_CLK/2, the operating range eq.
3.10 assumes, section 3.2) and all images (including the f_BB line below f_CLK/N, eq. 3.8's y_0 term).
Averaged as the mean of SFDR in dB: the document states and plots SFDR in dB (Fig. 3.4), the dB values are
light-tailed where the linear ratio 1/max|image|^2 is not (a trial whose images all come out small gives a
huge ratio), and eq. 3.10 is itself a plug-in of a typical largest spur rather than the mean of the linear
ratio. The linear-mean and median are kept beside it. A report, not a gate.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from orsum.model.channel import ChannelBank
from orsum.model.planner import TonePlan, check_frames, check_length, plan_tone
from orsum import stats
from orsum.model.prbs import PrbsError
from orsum.model.spectrum import line_powers, tone
from orsum.model.theory import check_sigma, offset_spur_theory, sfdr_gain_expected_db

SEED_EQ34 = 34
SEED_EQ310 = 310
TRIALS_EQ34 = {7: 800, 15: 350}           # above minimum_trials(N) (618 and 265), which the report prints
FRAMES_EQ34 = 8
TRIALS_EQ310 = 300
FRAMES_EQ310 = 16
SIGMAS_G = (1e-3, 1e-2)
HALF_WIDTH_DB = 0.2
CONFIDENCE = 0.95
_Z975 = 1.959963984540054                 # NormalDist().inv_cdf(0.975)


def chi2_quantile(p: float, dof: int) -> float:
    """x with P(chi2(dof) <= x) = p (orsum.stats), refusing garbled arguments as the model's PrbsError."""
    try:
        return stats.chi2_quantile(p, dof)
    except stats.StatsError as exc:
        raise PrbsError(str(exc)) from exc


def exponential_mean_interval(count: int, confidence: float = CONFIDENCE) -> tuple[float, float]:
    """(low, high) factors on the sample mean of `count` iid exponential values: the exact interval."""
    if not isinstance(count, int) or count < 1:
        raise PrbsError(f"sample count {count!r} must be a positive integer")
    tail = (1 - confidence) / 2
    dof = 2 * count
    return dof / chi2_quantile(1 - tail, dof), dof / chi2_quantile(tail, dof)


def lines_per_trial(length: int) -> int:
    return (check_length(length) - 1) // 2


def minimum_trials(length: int, half_width_db: float = HALF_WIDTH_DB, confidence: float = CONFIDENCE) -> int:
    """Smallest trial count whose exact interval lies inside +-half_width_db of the estimate."""
    k = lines_per_trial(length)
    lo_limit, hi_limit = 10 ** (-half_width_db / 10), 10 ** (half_width_db / 10)
    # the interval narrows monotonically with the count: bisection over trials
    def fits(t: int) -> bool:
        lo, hi = exponential_mean_interval(t * k, confidence)
        return lo >= lo_limit and hi <= hi_limit
    a, b = 1, 1
    while not fits(b):
        a, b = b, b * 2
    while a < b:
        mid = (a + b) // 2
        if fits(mid):
            b = mid
        else:
            a = mid + 1
    return b


def _check_trials(trials) -> int:
    if not isinstance(trials, int) or isinstance(trials, bool) or trials < 2:
        raise PrbsError(f"trial count {trials!r} must be an integer of at least 2")
    return trials


def _check_seed(seed) -> int:
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 0:
        raise PrbsError(f"seed {seed!r} must be a non-negative integer")
    return seed


def _db(x: float) -> float:
    return 10 * math.log10(x)


# eq. 3.4 ------------------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class OffsetSpurRun:
    length: int
    frames: int
    sigma: float
    seed: int
    trials: int
    per_line: np.ndarray           # (trials, (N-1)/2) two-sided |X[k M]|^2, k = 1 .. (N-1)/2
    theory: float                  # eq. 3.4: N sigma^2 / (N + 1)

    @property
    def per_trial(self) -> np.ndarray:
        return self.per_line.mean(axis=1)

    @property
    def mean(self) -> float:
        return float(self.per_line.mean())

    @property
    def mean_db(self) -> float:
        """dB re sigma^2."""
        return _db(self.mean / self.sigma ** 2)

    @property
    def theory_db(self) -> float:
        return _db(self.theory / self.sigma ** 2)

    @property
    def ratio(self) -> float:
        """The Monte Carlo figure over eq. 3.4's N sigma^2 / (N + 1)."""
        return self.mean / self.theory

    @property
    def interval(self) -> tuple[float, float]:
        """Exact 95 % interval of the mean line power (exponential line powers, see module docstring)."""
        lo, hi = exponential_mean_interval(self.per_line.size)
        return self.mean * lo, self.mean * hi

    @property
    def interval_db(self) -> tuple[float, float]:
        """The exact interval relative to the estimate, dB (negative, positive)."""
        lo, hi = self.interval
        return _db(lo / self.mean), _db(hi / self.mean)

    @property
    def interval_normal(self) -> tuple[float, float]:
        """Normal approximation on the per-trial means: mean -+ 1.96 s / sqrt(trials)."""
        t = self.per_trial
        half = _Z975 * float(t.std(ddof=1)) / math.sqrt(len(t))
        return self.mean - half, self.mean + half

    @property
    def interval_normal_db(self) -> tuple[float, float]:
        lo, hi = self.interval_normal
        if lo <= 0:
            return -math.inf, _db(hi / self.mean)
        return _db(lo / self.mean), _db(hi / self.mean)

    @property
    def inside(self) -> bool:
        """Both intervals lie within +-0.2 dB of the estimate."""
        return all(abs(v) <= HALF_WIDTH_DB for v in self.interval_db + self.interval_normal_db)

    @property
    def theory_in_interval(self) -> bool:
        lo, hi = self.interval
        return lo <= self.theory <= hi

    @property
    def line_cv(self) -> float:
        """Coefficient of variation of the per-line powers (exponential: 1)."""
        v = self.per_line.reshape(-1)
        return float(v.std(ddof=1) / v.mean())

    @property
    def max_line_correlation(self) -> float:
        """Largest |correlation| between two lines' powers across trials (independent lines: ~0)."""
        if self.per_line.shape[1] < 2:
            return 0.0
        c = np.corrcoef(self.per_line, rowvar=False)
        return float(np.max(np.abs(c - np.eye(len(c)))))


def offset_spur_mc(length: int, trials: int | None = None, seed: int = SEED_EQ34, frames: int = FRAMES_EQ34,
                   sigma: float = 1.0) -> OffsetSpurRun:
    """The eq. 3.4 recomputation for one N (module docstring)."""
    n, m = check_length(length), check_frames(frames)
    if trials is None:
        trials = TRIALS_EQ34[n] if n in TRIALS_EQ34 else minimum_trials(n)
    trials = _check_trials(trials)
    sigma = check_sigma(sigma)
    seed = _check_seed(seed)
    rng = np.random.default_rng(seed)
    big_l = n * m
    ks = np.arange(1, lines_per_trial(n) + 1)
    zero = np.zeros(big_l)
    per_line = np.empty((trials, len(ks)))
    for t in range(trials):
        bank = ChannelBank(n, offsets=tuple(sigma * rng.standard_normal(n)))
        p = line_powers(bank.reconstruct(zero), n)
        pos, neg = p[ks * m], p[big_l - ks * m]
        if not np.allclose(pos, neg, rtol=1e-9, atol=1e-30 * sigma ** 2):
            raise PrbsError(f"trial {t}: the two sides of an offset line differ: {pos} vs {neg}")
        per_line[t] = pos
    return OffsetSpurRun(n, m, sigma, seed, trials, per_line, offset_spur_theory(n, sigma).average)


# eq. 3.10 -----------------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class SfdrRun:
    length: int
    frames: int
    sigma_g: float
    seed: int
    trials: int
    plan: TonePlan
    sfdr_in_band_db: np.ndarray    # per trial, tone / largest image between f_CLK/N and f_CLK/2
    sfdr_all_db: np.ndarray        # per trial, tone / largest image anywhere
    theory_db: float               # eq. 3.10

    @property
    def mean_db(self) -> float:
        return float(self.sfdr_in_band_db.mean())

    @property
    def interval_db(self) -> tuple[float, float]:
        """Normal-approximation 95 % interval of the mean in-band SFDR (dB)."""
        half = _Z975 * float(self.sfdr_in_band_db.std(ddof=1)) / math.sqrt(self.trials)
        return self.mean_db - half, self.mean_db + half

    @property
    def median_db(self) -> float:
        return float(np.median(self.sfdr_in_band_db))

    @property
    def linear_mean_db(self) -> float:
        """10 log10 of the mean of the linear in-band SFDR (kept beside the dB mean, not compared)."""
        return _db(float(np.mean(10 ** (self.sfdr_in_band_db / 10))))

    @property
    def mean_all_db(self) -> float:
        return float(self.sfdr_all_db.mean())

    @property
    def difference_db(self) -> float:
        """Monte Carlo mean (dB) minus eq. 3.10 (dB)."""
        return self.mean_db - self.theory_db


def sfdr_gain_mc(length: int, sigma_g: float, trials: int = TRIALS_EQ310, seed: int = SEED_EQ310,
                 frames: int = FRAMES_EQ310) -> SfdrRun:
    """The eq. 3.10 comparison for one (N, sigma_G) (module docstring)."""
    n, m = check_length(length), check_frames(frames)
    sigma_g = check_sigma(sigma_g, "sigma_G")
    trials, seed = _check_trials(trials), _check_seed(seed)
    plan = plan_tone(n, m)
    big_l = plan.record_length
    b0 = plan.tone_bin
    images = np.array(plan.positive("gain_image"))
    in_band = images[(images > m) & (2 * images < big_l)]
    if len(in_band) == 0:
        raise PrbsError(f"the tone plan for N = {n}, M = {m} leaves no gain image between f_CLK/N and f_CLK/2")
    expected = np.zeros(big_l, dtype=bool)
    for name in ("signal", "gain_image"):
        expected[list(plan.lines[name])] = True
    x = tone(b0, m, n)
    rng = np.random.default_rng(seed)
    sfdr_in, sfdr_all = np.empty(trials), np.empty(trials)
    for t in range(trials):
        bank = ChannelBank(n, gains=tuple(1.0 + sigma_g * rng.standard_normal(n)))
        p = line_powers(bank.reconstruct(x), n)
        stray = p[~expected].max()
        if stray > 1e-20 * p[b0]:
            raise PrbsError(f"trial {t}: a line off the tone and its gain images ({stray:.3g} vs tone {p[b0]:.3g})")
        sfdr_in[t] = _db(p[b0] / p[in_band].max())
        sfdr_all[t] = _db(p[b0] / p[images].max())
    return SfdrRun(n, m, sigma_g, seed, trials, plan, sfdr_in, sfdr_all, sfdr_gain_expected_db(n, sigma_g))
