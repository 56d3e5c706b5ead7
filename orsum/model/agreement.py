"""The agreement check of the specification, section 5 item 4: does a measured reconstructed spectrum show
the spurs that the model predicts from the measured per-channel offsets and gains?

Rule: take the largest spur the model predicts; every bin where the model predicts a spur within
WINDOW_RANGE_DB (20 dB) of it, and every bin where the measurement shows one in that range, is compared;
each must agree within AGREE_DB (1 dB), and at least MIN_SPURS (5) must be compared. A measured spur on a
bin where the model predicts nothing (or far less) fails as a disagreement. The signal's own bins (+-b0)
are not spurs. The DC bin is compared like any other line (eq. 3.3's u_0 line), unless excluded by the
caller, who must then say so.

The verdict lists every compared spur with its kind (offset line k f_CLK/N, gain image b0 +- k f_CLK/N, or
other), both powers and their difference; undecided is a failure (fewer than MIN_SPURS compared).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from orsum.model.channel import ChannelBank
from orsum.model.prbs import PrbsError
from orsum.model.spurs import Stimulus, predicted_powers

WINDOW_RANGE_DB = 20.0
AGREE_DB = 1.0
MIN_SPURS = 5


@dataclass(frozen=True)
class SpurComparison:
    bin: int
    kind: str
    predicted_db: float          # 10 log10 of the two-sided line power (-inf where the model has none)
    measured_db: float
    delta_db: float              # measured - predicted (inf where the model predicts nothing)
    agrees: bool


@dataclass(frozen=True)
class AgreementVerdict:
    passed: bool
    reason: str
    largest_predicted_db: float
    threshold_db: float
    spurs: tuple[SpurComparison, ...]

    def lines(self) -> list[str]:
        head = (f"agreement: {'PASS' if self.passed else 'FAIL'} ({self.reason}); largest predicted spur "
                f"{self.largest_predicted_db:.2f} dB, window from {self.threshold_db:.2f} dB")
        rows = [f"  bin {s.bin:5d} {s.kind:14s} predicted {s.predicted_db:9.2f} dB  measured {s.measured_db:9.2f} dB"
                f"  delta {s.delta_db:+7.2f} dB  {'ok' if s.agrees else 'DISAGREE'}" for s in self.spurs]
        return [head] + rows


def classify(bin_: int, tone_bin: int, frames: int, length: int) -> str:
    """offset k, image +k / -k (of +b0 or -b0), signal, or other, for a bin of an L = M N record."""
    big_l = frames * length
    b = bin_ % big_l
    if tone_bin and b in (tone_bin % big_l, (-tone_bin) % big_l):
        return "signal"
    if b % frames == 0:
        return f"offset k={b // frames}"
    if tone_bin:
        for sign in (1, -1):
            k = ((b - sign * tone_bin) % big_l)
            if k % frames == 0:
                return f"image {'+' if sign > 0 else '-'}b0{'+' if k // frames <= length // 2 else '-'}{min(k // frames, length - k // frames)}M"
    return "other"


def largest(values: np.ndarray, mask: np.ndarray) -> tuple[int, float]:
    """Index and value of the largest entry among mask; the order of the entries does not matter."""
    idx = np.flatnonzero(mask)
    if len(idx) == 0:
        raise PrbsError("no spur bins to choose the largest from")
    j = idx[int(np.argmax(values[idx]))]
    return int(j), float(values[j])


def compare_spectra(predicted: np.ndarray, measured: np.ndarray, tone_bin: int, frames: int, length: int,
                    exclude_bins: tuple[int, ...] = ()) -> AgreementVerdict:
    """Compare two line-power arrays (two-sided |X|^2 per bin) by the rule of the module docstring."""
    pred = np.asarray(predicted, dtype=float)
    meas = np.asarray(measured, dtype=float)
    big_l = frames * length
    if pred.shape != (big_l,) or meas.shape != (big_l,):
        raise PrbsError(f"spectra of shapes {pred.shape} / {meas.shape} do not fit L = {frames} x {length}")
    for name, arr in (("predicted", pred), ("measured", meas)):
        if not np.all(np.isfinite(arr)) or np.any(arr < 0):
            raise PrbsError(f"{name} spectrum holds NaN, infinity or negative power")
    spur = np.ones(big_l, dtype=bool)
    if tone_bin:
        spur[tone_bin % big_l] = spur[(-tone_bin) % big_l] = False
    for b in exclude_bins:
        spur[b % big_l] = False
    _, p_max = largest(pred, spur)
    if p_max <= 0:
        raise PrbsError("the model predicts no spur at all: nothing to compare")
    threshold = p_max * 10 ** (-WINDOW_RANGE_DB / 10)
    chosen = np.flatnonzero(spur & ((pred >= threshold) | (meas >= threshold)))
    spurs = []
    for b in chosen:
        p_db = 10 * math.log10(pred[b]) if pred[b] > 0 else -math.inf
        m_db = 10 * math.log10(meas[b]) if meas[b] > 0 else -math.inf
        delta = m_db - p_db if math.isfinite(p_db) and math.isfinite(m_db) else math.inf
        spurs.append(SpurComparison(int(b), classify(int(b), tone_bin, frames, length), p_db, m_db, delta,
                                    abs(delta) <= AGREE_DB))
    bad = [s for s in spurs if not s.agrees]
    if len(spurs) < MIN_SPURS:
        passed, reason = False, f"only {len(spurs)} spurs in the window, at least {MIN_SPURS} are needed"
    elif bad:
        passed, reason = False, f"{len(bad)} of {len(spurs)} spurs disagree by more than {AGREE_DB:g} dB"
    else:
        passed, reason = True, f"{len(spurs)} spurs agree within {AGREE_DB:g} dB"
    return AgreementVerdict(passed, reason, 10 * math.log10(p_max), 10 * math.log10(threshold), tuple(spurs))


def agreement_check(offsets, gains, measured_powers: np.ndarray, stim: Stimulus,
                    exclude_bins: tuple[int, ...] = ()) -> AgreementVerdict:
    """The check the 7-channel system calls: predict the spurs from measured offsets d_i and gains g_i
    (equal capacitor weights, ideal P^-1) and hold the measured reconstructed spectrum against them."""
    d = np.asarray(offsets, dtype=float)
    g = np.asarray(gains, dtype=float)
    if d.ndim != 1 or g.shape != d.shape:
        raise PrbsError(f"{d.shape} offsets and {g.shape} gains: one of each per channel is needed")
    bank = ChannelBank(len(d), tuple(g), tuple(d))
    return compare_spectra(predicted_powers(bank, stim), measured_powers, stim.tone_bin, stim.frames,
                           bank.length, exclude_bins)
