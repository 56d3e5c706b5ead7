"""The detection score (orsum.model.detection): every verdict sorted into exactly one outcome, the tallies
of a small fixed subset, a fault-free bank that is never 'caught', one clear 50 % capacitor that is, and
refused arguments. The score's counts are printed by the model report and bounded by no test."""
from __future__ import annotations

import math

import pytest

from orsum.model import detection as det
from orsum.model import proof
from orsum.model.agreement import AgreementVerdict, SpurComparison
from orsum.model.prbs import PrbsError


def _row(b: int, agrees: bool = True) -> SpurComparison:
    return SpurComparison(b, "offset k=1", -50.0, -50.0 if agrees else -48.0, 0.0 if agrees else 2.0, agrees)


def _verdict(passed: bool, spurs, others=()) -> AgreementVerdict:
    return AgreementVerdict(passed, "test", -50.0, -70.0, tuple(spurs), tuple(others))


def test_outcome_sorts_every_kind_of_verdict():
    five = [_row(b) for b in range(1, 6)]
    assert det.outcome(_verdict(True, five)) == "passed"
    assert det.outcome(_verdict(False, five[:4] + [_row(5, False)])) == "caught"
    other = SpurComparison(17, "other", -math.inf, -60.0, math.inf, False)
    assert det.outcome(_verdict(False, five, [other])) == "caught"
    assert det.outcome(_verdict(False, five[:2] + [_row(3, False)])) == "caught"      # few, but disagreeing
    assert det.outcome(_verdict(False, five[:4])) == "undecided"
    with pytest.raises(det.DetectionError):
        det.outcome(_verdict(False, five))                                           # failed for no reason


def test_small_subset_tallies_add_up_and_repeat():
    a = det.detection_score(seeds=(1, 2), fractions=(0.5,))
    b = det.detection_score(seeds=(1, 2), fractions=(0.5,))
    assert a == b
    assert a.fault_free.cases == 2 and a.fault_free.fraction is None
    (t,) = a.faults
    assert t.fraction == 0.5 and t.cases == 2 * proof.PROOF_LENGTH ** 2
    assert t.missed == t.passed == len(a.missed_cases)
    assert a.fault_free.failed == a.fault_free.caught + a.fault_free.undecided
    assert (a.tone_bin, a.frames, a.amplitude) == (proof.TONE_BIN, proof.TONE_FRAMES, proof.TONE_AMPLITUDE_V)


def test_fault_free_banks_never_disagree_and_pass_with_a_large_tone():
    """Fault-free banks: the model and the record agree wherever a spur is compared (never 'caught'); with a
    tone large enough for five spurs (200 mV, beyond the present amplifier) every one of these passes."""
    for seed in range(1, 11):
        bank = proof.mismatched_bank(seed)
        assert det.outcome(proof.verdict(bank, proof.stimulus())) != "caught"
        assert proof.verdict(bank, proof.stimulus(amplitude=0.2)).passed


def test_one_clear_half_size_capacitor_is_caught_at_the_proof_tone():
    bank = proof.mismatched_bank(1).with_undersized_capacitor(2, 4, 0.5)
    v = proof.verdict(bank, proof.stimulus())
    assert det.outcome(v) == "caught"
    assert any(not s.agrees and s.family == "image" for s in v.spurs), v.lines()


def test_amplitude_sweep_rows():
    rows = det.amplitude_sweep(seeds=(1, 2), amplitudes=(0.03, 0.2))
    assert [a for a, _ in rows] == [0.03, 0.2] and all(t.cases == 2 for _, t in rows)
    assert rows[1][1].passed == 2


@pytest.mark.parametrize("kw", [{"seeds": ()}, {"seeds": (1, -2)}, {"seeds": (1.5,)}, {"fractions": (1.0,)},
                                {"fractions": (0,)}, {"fractions": (-0.5,)}])
def test_garbled_score_arguments_are_refused(kw):
    with pytest.raises(PrbsError):
        det.detection_score(**kw)
    if "seeds" in kw:
        with pytest.raises(PrbsError):
            det.amplitude_sweep(seeds=kw["seeds"])
