"""The agreement check of the specification, section 5 item 4: does a measured reconstructed spectrum show
the spurs that the model predicts from the measured per-channel offsets and gains?

Spurs (specification, section 5 item 4, edition 2). A spur is a line of the reconstructed spectrum at
k f_CLK/N, k = 1 .. (N-1)/2 (an offset line, bins +-k M), or an image of the test tone (bins +-b0 + k M,
k = 1 .. N-1, folded into 0 .. L-1). DC and the tone itself (+-b0) are never spurs and are never judged. A
line and its mirror in the two-sided spectrum (bins b and L - b) are ONE spur, named by its positive-frequency
bin 0 < b <= L/2.

A spur's power is the sum of its two sides, |X[b]|^2 + |X[L-b]|^2 (one side only at b = L/2): the whole power
of the physical line, what a one-sided spectrum shows, and the same figure whichever side a reader looks at.
For the spectrum of a real record the two sides are equal, so every dB difference is the one a single side
would give and the 1 dB rule is unaffected. Both sides are also checked: a spectrum whose mirror bins differ
by more than rounding (SIDE_RTOL of the larger side, plus SIDE_FLOOR of the spectrum's largest line) is not
the spectrum of a real record and is refused, so a one-sided or complex record cannot be judged on half its
lines.

Rule: take the largest spur the model predicts (DC and the tone excluded, so neither can set the range);
every spur the model puts within WINDOW_RANGE_DB (20 dB) of it, and every spur the measurement shows in that
same range, is compared; each must agree within AGREE_DB (1 dB) and at least MIN_SPURS (5) spurs must be
compared. A measured spur where the model predicts nothing (or far less) fails as a disagreement.

Other lines. A line in that range on a bin that is neither an offset line nor a tone image (neither DC nor
the tone) is not a spur of the specification's families and no channel offset or gain puts one there; a
harmonic of a non-linear channel, a clock leak or an interferer would. The check FAILS on it (listed as
'other', never counted toward the five) rather than ignoring it: the model cannot predict it, so the record
does not tell the model's story.

Input: two real, finite, non-negative two-sided line-power arrays of length L = M N (orsum.model.spectrum's
convention). A complex, boolean or non-numeric array, a garbled shape, NaN, infinity, a negative power, an
asymmetric spectrum, a tone bin that is not a valid coherent bin off the offset lines, or a model that
predicts no spur above rounding (SPUR_FLOOR of its largest line) raises AgreementError: a check that
cannot run is a failure, never a pass. The caller cannot exclude bins: edition 2 fixes which lines are not
spurs (DC and the tone).

The verdict lists every compared spur with its kind (offset line k, tone image +-b0 + k M), both powers and
their difference, and every 'other' line in range.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from orsum.model.channel import ChannelBank
from orsum.model.numfmt import fmt
from orsum.model.prbs import PrbsError
from orsum.model.spurs import Stimulus, predicted_powers

WINDOW_RANGE_DB = 20.0
AGREE_DB = 1.0
MIN_SPURS = 5
# The two sides of a real record's line are complex conjugates: equal to float64 rounding of the FFT.
SIDE_RTOL = 1e-6
SIDE_FLOOR = 1e-18
# A largest predicted spur below this share of the spectrum's largest line (-180 dB) is FFT rounding
# (about -300 dB for float64), not a spur: the model then predicts none and the check cannot run.
SPUR_FLOOR = 1e-18


class AgreementError(PrbsError):
    """The agreement check cannot run on its input (garbled spectrum, tone bin or model)."""


@dataclass(frozen=True)
class SpurComparison:
    bin: int                     # positive-frequency bin b (0 < b <= L/2); its mirror is L - b
    kind: str                    # 'offset k=..', 'image +-b0+-kM' or 'other'
    predicted_db: float          # 10 log10 of the line's power, both sides summed (-inf where none)
    measured_db: float
    delta_db: float              # measured - predicted (inf where either side has no line)
    agrees: bool

    @property
    def family(self) -> str:
        return self.kind.split()[0]


@dataclass(frozen=True)
class AgreementVerdict:
    passed: bool
    reason: str
    largest_predicted_db: float
    threshold_db: float
    spurs: tuple[SpurComparison, ...]        # compared spurs (offset lines and tone images)
    others: tuple[SpurComparison, ...] = ()  # lines in range at bins of no spur family: each fails

    def lines(self) -> list[str]:
        head = (f"agreement: {'PASS' if self.passed else 'FAIL'} ({self.reason}); largest predicted spur "
                f"{fmt(self.largest_predicted_db, '.2f')} dB, range from {fmt(self.threshold_db, '.2f')} dB")
        def row(s: SpurComparison) -> str:
            return (f"  bin {s.bin:5d} {s.kind:14s} predicted {fmt(s.predicted_db, '9.2f')} dB  measured "
                    f"{fmt(s.measured_db, '9.2f')} dB")
        rows = [row(s) + f"  delta {fmt(s.delta_db, '+7.2f')} dB  {'ok' if s.agrees else 'DISAGREE'}"
                for s in self.spurs]
        rows += [row(s) + "  UNPREDICTED LINE" for s in self.others]
        return [head] + rows


def check_tone_bin(tone_bin, frames: int, length: int) -> int:
    """A coherent tone bin strictly between DC and L/2 and off the offset lines (bin b0 = k M would put the
    tone on offset line k and every image on an offset line, so no spur could be read alone)."""
    big_l = frames * length
    if not isinstance(tone_bin, (int, np.integer)) or isinstance(tone_bin, bool):
        raise AgreementError(f"tone bin {tone_bin!r} is not an integer")
    b0 = int(tone_bin)
    if not 0 < b0 < big_l / 2:
        raise AgreementError(f"tone bin {b0} must lie strictly between 0 and L/2 = {big_l / 2:g}")
    if b0 % frames == 0:
        raise AgreementError(f"tone bin {b0} sits on offset line k = {b0 // frames} (bins k M, M = {frames})")
    return b0


def classify(bin_: int, tone_bin: int, frames: int, length: int) -> str:
    """'DC', 'tone', 'offset k=..', 'image +-b0+-kM' or 'other' for a bin of an L = M N record (either side)."""
    big_l = frames * length
    b = int(bin_) % big_l
    b = min(b, big_l - b)                        # the positive-frequency side of the line
    if b == 0:
        return "DC"
    if b == tone_bin:
        return "tone"
    if b % frames == 0:
        return f"offset k={b // frames}"
    for sign in (1, -1):
        k, rem = divmod(b - sign * tone_bin, frames)
        if rem == 0:
            return f"image {'+' if sign > 0 else '-'}b0{k:+d}M"
    return "other"


def largest(values: np.ndarray, mask: np.ndarray) -> tuple[int, float]:
    """Index and value of the largest entry among mask; the order of the entries does not matter."""
    v = np.asarray(values, dtype=float)
    idx = np.flatnonzero(np.asarray(mask, dtype=bool))
    if len(idx) == 0:
        raise AgreementError("no spur bins to choose the largest from")
    if not np.all(np.isfinite(v[idx])):
        raise AgreementError("the values to choose the largest from hold NaN or infinity")
    j = idx[int(np.argmax(v[idx]))]
    return int(j), float(v[j])


def check_spectrum(name: str, values, big_l: int) -> np.ndarray:
    """A real, finite, non-negative, mirror-symmetric two-sided line-power array of length L."""
    arr = np.asarray(values)
    if arr.dtype.kind not in "fiu":
        raise AgreementError(f"{name} spectrum has dtype {arr.dtype}: real line powers are needed "
                             "(a complex or non-numeric array is refused, never cast)")
    arr = arr.astype(float)
    if arr.shape != (big_l,):
        raise AgreementError(f"{name} spectrum of shape {arr.shape} does not fit L = {big_l}")
    if not np.all(np.isfinite(arr)) or np.any(arr < 0):
        raise AgreementError(f"{name} spectrum holds NaN, infinity or negative power")
    mirror = arr[(-np.arange(big_l)) % big_l]
    tol = SIDE_RTOL * np.maximum(arr, mirror) + SIDE_FLOOR * float(arr.max())
    bad = np.flatnonzero(np.abs(arr - mirror) > tol)
    if len(bad):
        b = int(bad[0])
        raise AgreementError(f"{name} spectrum is not a real record's: bin {b} holds {arr[b]:.6g} and its mirror "
                             f"bin {(-b) % big_l} {mirror[b]:.6g} ({len(bad) // 2 or 1} lines differ)")
    return arr


@lru_cache(maxsize=64)
def _layout(b0: int, frames: int, length: int) -> tuple[np.ndarray, tuple[str, ...], np.ndarray]:
    """The positive-frequency bins other than DC and the tone, their kinds, and which are spurs."""
    big_l = frames * length
    pos = np.array([b for b in range(1, big_l // 2 + 1) if b != b0])
    kinds = tuple(classify(int(b), b0, frames, length) for b in pos)
    is_spur = np.array([k != "other" for k in kinds])
    pos.setflags(write=False)
    is_spur.setflags(write=False)
    return pos, kinds, is_spur


def _line_powers(arr: np.ndarray, bins: np.ndarray, big_l: int) -> np.ndarray:
    """Both sides of each positive-frequency line summed (bin L/2 is its own mirror: counted once)."""
    mirror = (-bins) % big_l
    return np.where(mirror == bins, arr[bins], arr[bins] + arr[mirror])


def _db(p: float) -> float:
    return 10 * math.log10(p) if p > 0 else -math.inf


def _row(b: int, kind: str, p: float, m: float) -> SpurComparison:
    p_db, m_db = _db(p), _db(m)
    delta = m_db - p_db if math.isfinite(p_db) and math.isfinite(m_db) else math.inf
    return SpurComparison(b, kind, p_db, m_db, delta, abs(delta) <= AGREE_DB)


def compare_spectra(predicted: np.ndarray, measured: np.ndarray, tone_bin: int, frames: int,
                    length: int) -> AgreementVerdict:
    """Compare two two-sided line-power arrays (|X|^2 per bin) by the rule of the module docstring."""
    if not all(isinstance(v, (int, np.integer)) and not isinstance(v, bool) and v > 0 for v in (frames, length)):
        raise AgreementError(f"frames {frames!r} and length {length!r} must be positive integers")
    big_l = int(frames) * int(length)
    b0 = check_tone_bin(tone_bin, frames, length)
    pred = check_spectrum("predicted", predicted, big_l)
    meas = check_spectrum("measured", measured, big_l)
    pos, kinds, is_spur = _layout(b0, int(frames), int(length))
    p_line, m_line = _line_powers(pred, pos, big_l), _line_powers(meas, pos, big_l)
    _, p_max = largest(p_line, is_spur)
    if p_max <= SPUR_FLOOR * float(pred.max()):
        raise AgreementError(f"the model predicts no spur above {10 * math.log10(SPUR_FLOOR):g} dB of its largest "
                             "line (DC and tone included): nothing to compare")
    threshold = p_max * 10 ** (-WINDOW_RANGE_DB / 10)
    in_range = (p_line >= threshold) | (m_line >= threshold)
    spurs = tuple(_row(int(pos[j]), kinds[j], p_line[j], m_line[j]) for j in np.flatnonzero(in_range & is_spur))
    others = tuple(_row(int(pos[j]), kinds[j], p_line[j], m_line[j]) for j in np.flatnonzero(in_range & ~is_spur))
    others = tuple(SpurComparison(o.bin, o.kind, o.predicted_db, o.measured_db, o.delta_db, False) for o in others)
    bad = [s for s in spurs if not s.agrees]
    reasons = []
    if len(spurs) < MIN_SPURS:
        reasons.append(f"only {len(spurs)} spurs in the range, at least {MIN_SPURS} are needed")
    if bad:
        reasons.append(f"{len(bad)} of {len(spurs)} spurs disagree by more than {AGREE_DB:g} dB")
    if others:
        reasons.append(f"{len(others)} lines in the range at bins of no spur family (unpredicted: "
                       + ", ".join(str(o.bin) for o in others) + ")")
    passed = not reasons
    reason = "; ".join(reasons) if reasons else f"{len(spurs)} spurs agree within {AGREE_DB:g} dB"
    return AgreementVerdict(passed, reason, _db(p_max), _db(threshold), spurs, others)


def agreement_check(offsets, gains, measured_powers: np.ndarray, stim: Stimulus) -> AgreementVerdict:
    """The check the 7-channel system calls: predict the spurs from measured offsets d_i and gains g_i
    (equal capacitor weights, ideal P^-1) and hold the measured reconstructed spectrum against them."""
    d = np.asarray(offsets)
    g = np.asarray(gains)
    for name, arr in (("offsets", d), ("gains", g)):
        if arr.dtype.kind not in "fiu":
            raise AgreementError(f"{name} have dtype {arr.dtype}: real numbers are needed")
    if d.ndim != 1 or g.shape != d.shape:
        raise AgreementError(f"{d.shape} offsets and {g.shape} gains: one of each per channel is needed")
    bank = ChannelBank(len(d), tuple(g.astype(float)), tuple(d.astype(float)))
    return compare_spectra(predicted_powers(bank, stim), measured_powers, stim.tone_bin, stim.frames, bank.length)
