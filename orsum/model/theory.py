"""Closed forms of A Discrete-Time Technique for Linearity Enhancement of Wideband Receivers, and the same
quantities computed exactly from the project's own model (orsum.model.spurs), so the two can be held
side by side.

Line powers follow orsum.model.spectrum: X = FFT/L of a record of whole frames, two-sided |X[b]|^2.

- Offset spurs, section 3.1, eq. 3.3: for iid zero-mean offsets of sigma the line at k f_CLK/N has
  expected two-sided power N sigma^2 at DC (k = 0) and N sigma^2 / (N + 1) for k != 0; eq. 3.4: the average
  over the lines between f_CLK/N and f_CLK/2 is N sigma^2 / (N + 1). The exact value here is
  sigma^2 sum_i |X_k(d = e_i)|^2 (the lines are linear in d), from spurs.offset_lines.
- Gain mismatch, section 3.2, eq. 3.8 - 3.10: the image lines of a tone at n f_s +- f_BB have expected
  power sigma_G^2 / (N + 1) relative to the tone, the line at f_BB (below f_CLK/N) sigma_G^2, and
  E{SFDR_G} ~ (N + 1) / (PhiInv(0.52641^(1/(2N)))^2 sigma_G^2). The exact image variances here come from
  spurs.tone_lines, which is linear in the gain errors.
- Condition number of P, section 2.1.2 and Fig. 2.3: sqrt(N + 1) in closed form (orsum.model.matrix).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from statistics import NormalDist

import numpy as np

from orsum.model.channel import ChannelBank
from orsum.model.matrix import shifted_rows
from orsum.model.planner import check_frames, check_length
from orsum.model.prbs import Lfsr, PrbsError
from orsum.model.spurs import offset_lines, tone_lines

# Appendix A, Table A.1: one characteristic polynomial per length (the condition-number table needs the
# lengths beyond the specification's 7 and 15; Lfsr refuses any that is not maximal).
TABLE_A1 = {3: "x^2 + x + 1", 7: "x^3 + x + 1", 15: "x^4 + x^3 + 1", 31: "x^5 + x^3 + 1",
            63: "x^6 + x^5 + 1", 127: "x^7 + x^4 + 1"}
CONDITION_LENGTHS = (3, 7, 15, 31, 63)
EMAX_BASE = 0.52641                      # eq. 3.9


def check_sigma(sigma, name: str = "sigma") -> float:
    if isinstance(sigma, bool):
        raise PrbsError(f"{name} {sigma!r} is not a number")
    try:
        value = float(sigma)
    except (TypeError, ValueError):
        raise PrbsError(f"{name} {sigma!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise PrbsError(f"{name} {sigma!r} must be a finite positive number")
    return value


def sign_matrix_table_a1(length: int) -> np.ndarray:
    """S for any length of Table A.1 (row i = the +-1 PRBS delayed by i, as orsum.model.matrix)."""
    check_length(length)
    if length not in TABLE_A1:
        raise PrbsError(f"no Table A.1 polynomial for length {length} (known: {sorted(TABLE_A1)})")
    return shifted_rows(Lfsr(TABLE_A1[length]).sequence())


# eq. 3.3 / 3.4 -----------------------------------------------------------------------------------------
@dataclass(frozen=True)
class OffsetSpurTheory:
    length: int
    sigma: float
    dc: float                  # eq. 3.3, u_0 variance: N sigma^2
    line: float                # eq. 3.3, u_1 variance: N sigma^2 / (N + 1), every k != 0
    average: float             # eq. 3.4 over k = 1 .. (N-1)/2


def offset_spur_theory(length: int, sigma: float = 1.0) -> OffsetSpurTheory:
    n, s2 = check_length(length), check_sigma(sigma) ** 2
    return OffsetSpurTheory(n, math.sqrt(s2), n * s2, n * s2 / (n + 1), n * s2 / (n + 1))


def offset_line_variances_exact(length: int, frames: int = 1, sigma: float = 1.0) -> np.ndarray:
    """E|X[k M]|^2, k = 0 .. N-1, for iid offsets of sigma, from the exact line amplitudes of
    spurs.offset_lines: X_k is linear in d, so its variance is sigma^2 sum_i |X_k(e_i)|^2."""
    n, m, s = check_length(length), check_frames(frames), check_sigma(sigma)
    acc = np.zeros(n)
    for i in range(n):
        d = np.zeros(n)
        d[i] = 1.0
        lines = offset_lines(ChannelBank(n, offsets=tuple(d)), m)
        acc += np.array([abs(lines[k * m]) ** 2 for k in range(n)])
    return s * s * acc


# eq. 3.8 - 3.10 -----------------------------------------------------------------------------------------
def phi_inv(p: float) -> float:
    return NormalDist().inv_cdf(p)


def emax_factor(length: int) -> float:
    """eq. 3.9's PhiInv(0.52641^(1/(2N))): the expected largest of 2N standard normal samples."""
    n = check_length(length)
    return phi_inv(EMAX_BASE ** (1.0 / (2 * n)))


def sfdr_gain_expected(length: int, sigma_g: float) -> float:
    """eq. 3.10, linear power ratio: (N + 1) / (PhiInv(0.52641^(1/(2N)))^2 sigma_G^2)."""
    n, s = check_length(length), check_sigma(sigma_g, "sigma_G")
    return (n + 1) / (emax_factor(n) ** 2 * s * s)


def sfdr_gain_expected_db(length: int, sigma_g: float) -> float:
    return 10 * math.log10(sfdr_gain_expected(length, sigma_g))


def gain_image_variances_exact(length: int, frames: int, tone_bin: int, sigma_g: float = 1.0) -> dict[int, float]:
    """{bin: E|U|^2} for the complex tone exp(j 2 pi b0 t / L) of unit amplitude and channel gains
    1 + xi_i, xi iid of sigma_G: the variance of the line at b0 + k M relative to the tone (k = 0 is the
    error on the tone's own bin). The lines are linear in xi (spurs.tone_lines with g = e_i gives channel
    i's part), so the variance is sigma_G^2 sum_i |U_k(e_i)|^2; the -b0 half of a real tone mirrors it."""
    n, m, s = check_length(length), check_frames(frames), check_sigma(sigma_g, "sigma_G")
    big_l = n * m
    if not isinstance(tone_bin, int) or isinstance(tone_bin, bool) or not 0 < tone_bin < big_l / 2:
        raise PrbsError(f"tone bin {tone_bin!r} must be an integer strictly between 0 and L/2 = {big_l / 2:g}")
    acc: dict[int, float] = {}
    for i in range(n):
        g = np.zeros(n)
        g[i] = 1.0
        for b, a in tone_lines(ChannelBank(n, gains=tuple(g)), m, tone_bin, 1.0).items():
            acc[b % big_l] = acc.get(b % big_l, 0.0) + s * s * abs(a) ** 2
    return acc


@dataclass(frozen=True)
class GainImageCheck:
    length: int
    frames: int
    tone_bin: int
    in_band: tuple[float, ...]     # E|U|^2 (N + 1) / sigma_G^2 of the images between f_CLK/N and f_CLK/2
    below_band: tuple[float, ...]  # E|U|^2 (N + 1) / sigma_G^2 of the images below f_CLK/N
    alias_bin: int                 # the image at f_BB = b0 mod M (eq. 3.8's y_0 line)
    alias: float                   # its E|U|^2 / sigma_G^2 (eq. 3.8: 1)


def gain_image_check(length: int, frames: int, tone_bin: int) -> GainImageCheck:
    """eq. 3.8 against the exact model: in-band image variances in units of sigma_G^2/(N + 1) (eq. 3.8:
    every one 1) and the f_BB line in units of sigma_G^2 (eq. 3.8: 1). Positive-frequency lines only."""
    n, m = check_length(length), check_frames(frames)
    big_l = n * m
    var = gain_image_variances_exact(n, m, tone_bin, 1.0)
    images = {}
    for b, v in var.items():
        if b == tone_bin % big_l:
            continue
        pos = min(b, big_l - b)                 # the positive-frequency side of this line
        if pos in images or pos in (0, tone_bin) or pos % m == 0:
            raise PrbsError(f"tone bin {tone_bin}: two lines share bin {pos} (N = {n}, M = {m}); "
                            "use a bin from orsum.model.planner")
        images[pos] = v
    alias_bin = tone_bin % m
    in_band = tuple(images[b] * (n + 1) for b in sorted(images) if m < b < big_l / 2)
    below = tuple(images[b] * (n + 1) for b in sorted(images) if b < m and b != alias_bin)
    return GainImageCheck(n, m, tone_bin, in_band, below, alias_bin, images[alias_bin])


# condition numbers ------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class ConditionRow:
    length: int
    closed_form: float         # sqrt(N + 1)
    numpy_cond: float          # np.linalg.cond(P), 2-norm (singular values)
    eigen_ratio: float         # |lambda|max / |lambda|min, the definition section 2.1.2 states

    @property
    def rel_error(self) -> float:
        return abs(self.numpy_cond - self.closed_form) / self.closed_form


def condition_table(lengths=CONDITION_LENGTHS) -> list[ConditionRow]:
    rows = []
    for n in lengths:
        p = sign_matrix_table_a1(n) / n
        eig = np.abs(np.linalg.eigvals(p))
        rows.append(ConditionRow(n, math.sqrt(n + 1), float(np.linalg.cond(p, 2)), float(eig.max() / eig.min())))
    return rows
