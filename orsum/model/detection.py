"""Detection score of the agreement check (specification, section 5 item 5): over a fixed list of mismatch
draws, channels and capacitor slots, how often the check misses one undersized averaging capacitor, and how
often it fails a bank with no fault. A score, printed by the model report; no test bounds the counts.

Cases. Seeds SCORE_SEEDS (1 .. 40) each draw one bank (orsum.model.proof.mismatched_bank: the spine's
offset and gain spread, MIM capacitor mismatch); each bank is run once without a fault, and once per
channel i, slot n and fraction f in SCORE_FRACTIONS with capacitor n of channel i at f of its nominal
size (every channel, every slot: 40 x 7 x 7 = 1960 cases per fraction). The proof tone of
orsum.model.proof, on its 16-frame record. 50 % is the specification's planted fault ('at most half its
nominal size'); 70 % is a milder one, scored to show the margin.

Outcome of one case (orsum.model.agreement's verdict):
  passed     the check passes: for a fault, a miss; without one, the intended outcome;
  caught     a compared spur disagrees by more than 1 dB, or a line sits in range at a bin of no spur family;
  undecided  failed only because fewer than five spurs lie within 20 dB of the largest (no disagreement).
An undecided verdict is a failure (the specification's check cannot pass on it), so it never counts as a
miss; on a fault-free bank it is a false alarm and is counted apart from the caught ones so the two causes
stay visible.
"""
from __future__ import annotations

from dataclasses import dataclass

from orsum.model.agreement import AgreementVerdict, MIN_SPURS
from orsum.model.prbs import PrbsError
from orsum.model.proof import (PROOF_LENGTH, SIGMA_C, SIGMA_G, SIGMA_OS_V, TONE_AMPLITUDE_V, TONE_FRAMES,
                               mismatched_bank, stimulus, verdict)

SCORE_SEEDS = tuple(range(1, 41))
SCORE_FRACTIONS = (0.5, 0.7)
SWEEP_AMPLITUDES_V = (0.02, 0.03, 0.05, 0.1, 0.2)      # fault-free only: what the five-spur rule needs
OUTCOMES = ("passed", "caught", "undecided")


class DetectionError(PrbsError):
    """A score that cannot be computed as asked (no seeds, a garbled fraction, a verdict of no outcome)."""


def outcome(v: AgreementVerdict) -> str:
    """'passed', 'caught' or 'undecided' for one verdict (module docstring)."""
    if v.passed:
        return "passed"
    if any(not s.agrees for s in v.spurs) or v.others:
        return "caught"
    if len(v.spurs) < MIN_SPURS:
        return "undecided"
    raise DetectionError(f"a failed verdict with no disagreement and enough spurs: {v.reason}")


@dataclass(frozen=True)
class Tally:
    fraction: float | None       # capacitor at this fraction of nominal; None: no fault
    passed: int
    caught: int
    undecided: int

    @property
    def cases(self) -> int:
        return self.passed + self.caught + self.undecided

    @property
    def missed(self) -> int:
        """For a fault: the cases the check passes."""
        return self.passed

    @property
    def failed(self) -> int:
        """Without a fault: the false alarms (caught or undecided)."""
        return self.caught + self.undecided


def _tally(fraction: float | None, outcomes: list[str]) -> Tally:
    return Tally(fraction, *(outcomes.count(k) for k in OUTCOMES))


@dataclass(frozen=True)
class DetectionScore:
    seeds: tuple[int, ...]
    channels: int
    slots: int
    tone_bin: int
    frames: int
    amplitude: float
    sigma_os: float
    sigma_g: float
    sigma_c: float
    fault_free: Tally
    faults: tuple[Tally, ...]
    missed_cases: tuple[tuple[float, int, int, int], ...]     # (fraction, seed, channel, slot) of every miss


def _check_seeds(seeds) -> tuple[int, ...]:
    seeds = tuple(seeds)
    if not seeds or not all(isinstance(s, int) and not isinstance(s, bool) and s >= 0 for s in seeds):
        raise DetectionError(f"seeds {seeds!r}: a non-empty list of non-negative integers is needed")
    return seeds


def detection_score(seeds=SCORE_SEEDS, fractions=SCORE_FRACTIONS, amplitude: float = TONE_AMPLITUDE_V,
                    frames: int = TONE_FRAMES) -> DetectionScore:
    """The score of the module docstring (every channel and slot of every seed's bank)."""
    seeds = _check_seeds(seeds)
    fractions = tuple(fractions)
    if not all(isinstance(f, float) and 0 < f < 1 for f in fractions):
        raise DetectionError(f"fractions {fractions!r} must lie strictly between 0 and 1")
    stim = stimulus(frames, amplitude)
    n = PROOF_LENGTH
    free: list[str] = []
    per: dict[float, list[str]] = {f: [] for f in fractions}
    missed = []
    for seed in seeds:
        bank = mismatched_bank(seed)
        free.append(outcome(verdict(bank, stim)))
        for f in fractions:
            for i in range(n):
                for slot in range(n):
                    o = outcome(verdict(bank.with_undersized_capacitor(i, slot, f), stim))
                    per[f].append(o)
                    if o == "passed":
                        missed.append((f, seed, i, slot))
    return DetectionScore(seeds, n, n, stim.tone_bin, frames, amplitude, SIGMA_OS_V, SIGMA_G, SIGMA_C,
                          _tally(None, free), tuple(_tally(f, per[f]) for f in fractions), tuple(missed))


def amplitude_sweep(seeds=SCORE_SEEDS, amplitudes=SWEEP_AMPLITUDES_V,
                    frames: int = TONE_FRAMES) -> tuple[tuple[float, Tally], ...]:
    """Fault-free outcomes of the same seeds at other tone amplitudes (same bin): how large a tone the
    five-spur rule needs against the spine's offsets."""
    seeds = _check_seeds(seeds)
    if not amplitudes:
        raise DetectionError("no amplitude to sweep")
    rows = []
    for a in amplitudes:
        stim = stimulus(frames, a)
        rows.append((a, _tally(None, [outcome(verdict(mismatched_bank(s), stim)) for s in seeds])))
    return tuple(rows)
