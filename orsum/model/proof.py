"""The test tone of the proof of agreement (specification, section 5 items 4 and 5), in one place: its
frequency, its amplitude, the mismatch the model draws to score the check, and the reasons.

Frequency. N = 7, f_CLK = 140 MHz (specification, section 2). The tone is coherent on a record of
TONE_FRAMES = 16 whole frames (L = 112) on bin TONE_BIN = 17: f0 = 17/112 f_CLK = 21.25 MHz, just above
f_CLK/N = 20 MHz, inside the band the receiver uses (f_CLK/N .. f_CLK/2). A record of 16 k whole frames
holds it on bin 17 k, so the short form (16 frames) and the full form (32 or more, a multiple of 16) share
the tone. Why 16 frames: the planner (orsum.model.planner) needs M >= 11 to keep the offset lines, the
tone's images and HD2-HD5 with theirs on bins of their own, and 16 is the smallest power of two above.
Why bin 17: among the bins the planner's rule allows for M = 16, it gives the smallest amplifier input
for a given tone amplitude (choose_tone_bin). Each channel's amplifier sees the frame average
(1/N) sum_n s_i[n] x[n], so a tone of amplitude A reaches it with amplitude A |H_i|, |H_i| =
|sum_n s_i[n] exp(j w n)| / N; the largest over channels (amplifier_input_factor) is 0.447 at bin 17,
0.616 at the planner's own pick (bin 37) and up to 0.71 in the band. A smaller factor lets a larger tone
through the same linear range, and the gain images, which the check needs (at least five spurs, and the
offset lines give only three for N = 7), grow with the tone. Bin 47 (58.75 MHz) comes within 0.2 % of
that factor; bin 17 wins the rule outright and is also the lower frequency, which keeps the timing-skew
images (A Discrete-Time Technique for Linearity Enhancement of Wideband Receivers, section 3.3: they grow
with the input frequency, and the model does not hold them) the smaller.

Amplitude. TONE_AMPLITUDE_V = 30 mV (differential peak at the receiver input). The bound is the baseband
amplifier, which must stay linear: its harmonics would be lines the model does not predict, and its
compression would change each channel's gain by its own |H_i|, which the measured (small-signal) gains
do not show. Measured on the present amplifier (the spine: resistively loaded NMOS pair, sky130A, combined
library, DC sweep of the differential input with the 0.5 pF load, SPINE_CORNERS): small-signal gain 14.55
(tt, 27 C), 12.61 (ss, 125 C), 16.03 (ff, -40 C); the static gain stays within 1 % of it up to +-26, +-28
and +-24 mV of differential input. Rule (headroom): at every corner the tone's peak at the amplifier input,
A x factor, stays within HEADROOM_FRACTION = 0.6 of that corner's 1 % range, and the peak plus
OFFSET_SIGMAS = 3 input-referred offset sigmas stays within the whole range. At 30 mV the peak is 13.4 mV,
56 % of the ff range (the tightest); with 3 x 1.35 mV of offset, 17.5 mV of 24. Why 0.6: a cubic amplifier
fitted to each corner's 1 % point (compression_check, printed by the model report) moves the compared spurs
by about 1.5 dB with the tone at the ff corner's 1 % point, and by under 0.4 dB at the chosen tone, well
inside the 1 dB window, when the gains are measured with a small in-phase PRBS (GAIN_TEST_DRIVE_V, 5 mV;
measured at the tone's own peak drive the move doubles, so the proof should measure the gains small).
This bounds the first-cut amplifier only: it will be redesigned (a later issue), and the channel slice's
own measured linear range (the issue of the channel slice) will bound the tone again.

What the amplitude costs. The offset lines do not grow with the tone, the gain images do: with the
spine's offsets and gain spread, 30 mV leaves most mismatch draws with fewer than five spurs within 20 dB
of the largest (an undecided check, which fails). The report's detection score and its amplitude sweep
print the counts; the sweep shows the amplitude the five-spur rule needs, which the present amplifier's
linear range does not allow.

Mismatch for the score (mismatched_bank). Offsets: SIGMA_OS_V = 1.35 mV, the spine's input-referred offset
sigma extracted (ss corner, the largest sample sigma; about 1.1 mV at tt and up to 1.4 mV at ss on the
schematic). Gains: SIGMA_G = 1.7 %, the spread of the per-draw differential gain in the spine's own offset
Monte Carlo (50 local-mismatch draws, fixed seed, combined library; extracted tt 1.7 %, schematic tt 1.4 %,
all corners and views 1.1 - 2.2 %). The averaging capacitors add little: sky130's MIM matching
sigma(C)/C = 0.47 %/sqrt(area in um^2) gives SIGMA_C = 0.034 % for a 14 x 14 um capacitor, drawn per
capacitor as a weight w_i[n] (the gain measurement of section 6.1.2 cannot see it, so the model never
knows it: an honest source of disagreement in the fault-free score).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from orsum.model.agreement import AgreementVerdict, agreement_check
from orsum.model.channel import ChannelBank
from orsum.model.matrix import closed_form_inverse, sign_matrix
from orsum.model.planner import check_frames, check_length, collisions, family_lines
from orsum.model.prbs import PrbsError
from orsum.model.spectrum import line_powers, tone
from orsum.model.spurs import Stimulus

PROOF_LENGTH = 7
F_CLK_HZ = 140e6
TONE_FRAMES = 16
TONE_BIN = 17
TONE_AMPLITUDE_V = 0.030
HEADROOM_FRACTION = 0.6
OFFSET_SIGMAS = 3.0
SIGMA_OS_V = 1.35e-3
SIGMA_G = 0.017
MIM_MATCHING = 0.0047                   # sigma(C)/C times sqrt(area in um^2)
CAP_SIDE_UM = 14.0
SIGMA_C = MIM_MATCHING / math.sqrt(CAP_SIDE_UM * CAP_SIDE_UM)
LINEAR_GAIN_ERROR = 0.01                # the range figures below are where the static gain is 1 % off
GAIN_TEST_DRIVE_V = 0.005               # in-phase PRBS amplitude assumed for the gain measurement


class ProofError(PrbsError):
    """A tone, amplitude or amplifier description the proof cannot use."""


@dataclass(frozen=True)
class AmplifierCorner:
    name: str
    temp_c: float
    gain: float                  # small-signal differential gain (V/V)
    linear_range_v: float        # +- differential input where the static gain is within 1 % of it


SPINE_CORNERS = (AmplifierCorner("tt", 27.0, 14.55, 0.026), AmplifierCorner("ss", 125.0, 12.61, 0.028),
                 AmplifierCorner("ff", -40.0, 16.03, 0.024))


def _check_bin(length: int, frames: int, tone_bin) -> tuple[int, int, int]:
    n, m = check_length(length), check_frames(frames)
    if not isinstance(tone_bin, (int, np.integer)) or isinstance(tone_bin, bool) or not 0 < tone_bin < n * m / 2:
        raise ProofError(f"tone bin {tone_bin!r} must be an integer strictly between 0 and L/2 = {n * m / 2:g}")
    return n, m, int(tone_bin)


def channel_responses(length: int, frames: int, tone_bin: int) -> np.ndarray:
    """|H_i| = |sum_n s_i[n] exp(j w n)| / N for every channel i, w = 2 pi b0 / L: the amplitude of the frame
    average a unit tone puts at channel i's amplifier input."""
    n, m, b0 = _check_bin(length, frames, tone_bin)
    w = 2 * np.pi * b0 / (n * m)
    return np.abs(sign_matrix(n) @ np.exp(1j * w * np.arange(n))) / n


def amplifier_input_factor(length: int, frames: int, tone_bin: int) -> float:
    """The largest |H_i| over the channels: a tone of amplitude A reaches some amplifier with A times this."""
    return float(channel_responses(length, frames, tone_bin).max())


def choose_tone_bin(length: int = PROOF_LENGTH, frames: int = TONE_FRAMES) -> int:
    """Among the in-band bins (f_CLK/N .. f_CLK/2) the planner's collision rule allows, the one with the
    smallest amplifier input factor; ties (to 1e-12) go to the smaller bin."""
    n, m = check_length(length), check_frames(frames)
    best = None
    for b0 in range(m + 1, (n * m + 1) // 2):
        if collisions(family_lines(n, m, b0)):
            continue
        key = (round(amplifier_input_factor(n, m, b0), 12), b0)
        if best is None or key < best:
            best = key
    if best is None:
        raise ProofError(f"no in-band tone bin keeps the line families apart for N = {n}, M = {m}")
    return best[1]


def tone_bin_for(frames: int) -> int:
    """The proof tone's bin on a record of `frames` whole frames (a multiple of TONE_FRAMES)."""
    m = check_frames(frames)
    if m % TONE_FRAMES:
        raise ProofError(f"the proof tone is coherent on multiples of {TONE_FRAMES} frames, not on {m}")
    return TONE_BIN * (m // TONE_FRAMES)


def tone_frequency_hz(f_clk_hz: float = F_CLK_HZ) -> float:
    return TONE_BIN * f_clk_hz / (TONE_FRAMES * PROOF_LENGTH)


def stimulus(frames: int = TONE_FRAMES, amplitude: float = TONE_AMPLITUDE_V) -> Stimulus:
    return Stimulus(frames, tone_bin_for(frames), amplitude)


# headroom -----------------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class HeadroomRow:
    corner: str
    linear_range_v: float
    peak_v: float                # tone peak at the amplifier input
    with_offset_v: float         # plus OFFSET_SIGMAS offset sigmas
    peak_fraction: float         # peak / linear range

    @property
    def ok(self) -> bool:
        return self.peak_fraction <= HEADROOM_FRACTION and self.with_offset_v <= self.linear_range_v


def headroom(amplitude: float = TONE_AMPLITUDE_V, corners=SPINE_CORNERS, sigma_os: float = SIGMA_OS_V,
             factor: float | None = None) -> tuple[HeadroomRow, ...]:
    """The headroom rule of the module docstring, one row per amplifier corner."""
    if not (isinstance(amplitude, (int, float)) and math.isfinite(amplitude) and amplitude > 0):
        raise ProofError(f"tone amplitude {amplitude!r} must be a finite positive number")
    if not corners:
        raise ProofError("no amplifier corner to hold the tone against")
    f = amplifier_input_factor(PROOF_LENGTH, TONE_FRAMES, TONE_BIN) if factor is None else factor
    rows = []
    for c in corners:
        if not (math.isfinite(c.linear_range_v) and c.linear_range_v > 0):
            raise ProofError(f"corner {c.name}: linear range {c.linear_range_v!r} must be a positive number")
        peak = amplitude * f
        rows.append(HeadroomRow(c.name, c.linear_range_v, peak, peak + OFFSET_SIGMAS * sigma_os,
                                peak / c.linear_range_v))
    return tuple(rows)


def tightest(rows) -> HeadroomRow:
    """The row with the largest share of its linear range used (the binding corner)."""
    rows = tuple(rows)
    if not rows:
        raise ProofError("no headroom rows")
    return max(rows, key=lambda r: r.peak_fraction)


def largest_amplitude(corners=SPINE_CORNERS, sigma_os: float = SIGMA_OS_V) -> float:
    """The largest amplitude the headroom rule allows at every corner."""
    f = amplifier_input_factor(PROOF_LENGTH, TONE_FRAMES, TONE_BIN)
    return min(min(HEADROOM_FRACTION * c.linear_range_v, c.linear_range_v - OFFSET_SIGMAS * sigma_os) / f
               for c in corners)


# mismatch and verdicts ----------------------------------------------------------------------------------------
def mismatched_bank(seed: int, length: int = PROOF_LENGTH, sigma_os: float = SIGMA_OS_V,
                    sigma_g: float = SIGMA_G, sigma_c: float = SIGMA_C) -> ChannelBank:
    """One fixed-seed draw: gains 1 + sigma_g xi, offsets sigma_os xi, capacitor weights 1 + sigma_c xi (numpy
    default_rng(seed), drawn in that order)."""
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 0:
        raise ProofError(f"seed {seed!r} must be a non-negative integer")
    n = check_length(length)
    rng = np.random.default_rng(seed)
    gains = 1 + sigma_g * rng.standard_normal(n)
    offsets = sigma_os * rng.standard_normal(n)
    weights = 1 + sigma_c * rng.standard_normal((n, n))
    return ChannelBank(n, tuple(gains), tuple(offsets), tuple(map(tuple, weights)))


def verdict(bank: ChannelBank, stim: Stimulus) -> AgreementVerdict:
    """The proof on a model bank: the record through the bank and P^-1, its line powers, and the check fed
    with the offsets (zero input) and gains (in-phase PRBS, section 6.1.2) measured on the bank itself."""
    record = bank.reconstruct(tone(stim.tone_bin, stim.frames, bank.length, stim.amplitude, stim.phase))
    return agreement_check(bank.measured_offsets(), bank.measured_gains(), line_powers(record, bank.length), stim)


# compression --------------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class CompressionRow:
    corner: str
    linear_range_v: float
    cases: int
    worst_change_db: float       # largest |delta (cubic) - delta (linear)| over the compared spurs and seeds
    flips: int                   # verdicts that differ between the linear and the cubic amplifier


def _cubic_verdict(bank: ChannelBank, stim: Stimulus, cubic: float, drive: float) -> AgreementVerdict:
    """The proof with every channel's amplifier u -> u - cubic u^3 on the frame average plus offset, the
    offsets and gains measured as section 5 item 3 says (zero input; in-phase PRBS of amplitude `drive`)."""
    n = bank.length
    a = bank.effective_matrix() / bank.g[:, None]

    def frames(x: np.ndarray) -> np.ndarray:
        u = x.reshape(-1, n) @ a.T + bank.d
        return bank.g * (u - cubic * u ** 3)

    x = tone(stim.tone_bin, stim.frames, n, stim.amplitude, stim.phase)
    record = (frames(x) @ closed_form_inverse(n).T).reshape(-1)
    zero = frames(np.zeros(n))[0]
    gains = np.array([(frames(drive * bank.s[i])[0][i] - zero[i]) / drive for i in range(n)])
    return agreement_check(zero, gains, line_powers(record, n), stim)


def compression_check(seeds, amplitude: float = TONE_AMPLITUDE_V, corners=SPINE_CORNERS,
                      drive: float = GAIN_TEST_DRIVE_V, frames: int = TONE_FRAMES) -> tuple[CompressionRow, ...]:
    """How far a cubic amplifier fitted to each corner's 1 % point (static gain 1 - c u^2, c = 0.01/range^2)
    moves the compared spurs against the linear model, fault-free banks of the given seeds, the gains
    measured with an in-phase PRBS of amplitude `drive`."""
    seeds = tuple(seeds)
    if not seeds:
        raise ProofError("no seeds for the compression check")
    if not (math.isfinite(drive) and drive > 0):
        raise ProofError(f"gain-test drive {drive!r} must be a finite positive number")
    stim = stimulus(frames, amplitude)
    rows = []
    for c in corners:
        cubic = LINEAR_GAIN_ERROR / c.linear_range_v ** 2
        worst, flips = 0.0, 0
        for seed in seeds:
            bank = mismatched_bank(seed)
            lin, cub = verdict(bank, stim), _cubic_verdict(bank, stim, cubic, drive)
            flips += lin.passed != cub.passed
            lin_delta = {s.bin: s.delta_db for s in lin.spurs}
            for s in cub.spurs:
                ref = lin_delta.get(s.bin, 0.0)
                if math.isfinite(s.delta_db) and math.isfinite(ref):
                    worst = max(worst, abs(s.delta_db - ref))
        rows.append(CompressionRow(c.name, c.linear_range_v, len(seeds), worst, flips))
    return tuple(rows)
