"""The agreement check (specification, section 5 item 4): the 1 dB window on both sides, the 20 dB range,
the count of five, the largest-spur choice in both orders, unpredicted spurs, garbled input, and the
model-level proof with one undersized averaging capacitor (section 5 item 5)."""
from __future__ import annotations

import math

import numpy as np
import pytest

from orsum.model.agreement import (AGREE_DB, MIN_SPURS, WINDOW_RANGE_DB, agreement_check, compare_spectra,
                                   largest)
from orsum.model.channel import ChannelBank
from orsum.model.prbs import PrbsError
from orsum.model.spectrum import line_powers, tone
from orsum.model.spurs import Stimulus

N, M, B0 = 7, 8, 13
L = N * M
SPUR_BINS = (8, 16, 24, 3, 21)           # offset lines k = 1, 2, 3 and two gain images of bin 13


def spectra(powers_db: dict[int, float], measured_shift_db: dict[int, float] | None = None):
    """A predicted and a measured spectrum: the given spurs, a signal on +-B0, everything else empty."""
    pred = np.zeros(L)
    pred[B0] = pred[L - B0] = 0.25
    for b, db in powers_db.items():
        pred[b] = 10 ** (db / 10)
    meas = pred.copy()
    for b, shift in (measured_shift_db or {}).items():
        meas[b] = pred[b] * 10 ** (shift / 10) if pred[b] else 10 ** (shift / 10)
    return pred, meas


FIVE = {b: -60.0 - i for i, b in enumerate(SPUR_BINS)}


def verdict(pred, meas):
    return compare_spectra(pred, meas, B0, M, N)


def test_constants_are_the_specification_s():
    assert (WINDOW_RANGE_DB, AGREE_DB, MIN_SPURS) == (20.0, 1.0, 5)


@pytest.mark.parametrize("shift,ok", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False), (0.0, True)])
def test_one_db_window_on_both_sides(shift, ok):
    pred, meas = spectra(FIVE, {SPUR_BINS[2]: shift})
    v = verdict(pred, meas)
    assert v.passed is ok, v.lines()
    (row,) = [s for s in v.spurs if s.bin == SPUR_BINS[2]]
    assert row.agrees is ok and row.delta_db == pytest.approx(shift)


def test_one_spur_failing_while_the_others_agree_fails_the_verdict():
    for b in SPUR_BINS:
        pred, meas = spectra(FIVE, {b: 1.2})
        v = verdict(pred, meas)
        assert not v.passed and [s.bin for s in v.spurs if not s.agrees] == [b]


def test_four_spurs_fail_five_pass():
    four = dict(list(FIVE.items())[:4])
    pred, meas = spectra(four)
    v = verdict(pred, meas)
    assert not v.passed and len(v.spurs) == 4 and "at least 5" in v.reason
    pred, meas = spectra(FIVE)
    v = verdict(pred, meas)
    assert v.passed and len(v.spurs) == 5


def test_twenty_db_range_just_inside_and_just_outside():
    spurs = dict(FIVE)
    spurs[40] = -60.0 - 19.99            # inside the window below the largest (-60 dB): compared
    spurs[48] = -60.0 - 20.01            # outside: not compared
    pred, meas = spectra(spurs)
    bins = {s.bin for s in verdict(pred, meas).spurs}
    assert 40 in bins and 48 not in bins


def test_measured_spur_the_model_does_not_predict_is_a_disagreement():
    pred, meas = spectra(FIVE, {33: -65.0})          # nothing predicted on bin 33
    v = verdict(pred, meas)
    assert not v.passed
    (row,) = [s for s in v.spurs if s.bin == 33]
    assert row.predicted_db == -math.inf and not row.agrees and row.kind == "other"


def test_measured_spur_below_the_range_is_not_compared():
    pred, meas = spectra(FIVE, {33: -60.0 - 20.5})
    assert verdict(pred, meas).passed


def test_signal_bins_are_not_spurs():
    pred, meas = spectra(FIVE)
    meas[B0] *= 4                                       # a 6 dB signal error is not a spur disagreement
    v = verdict(pred, meas)
    assert v.passed and B0 not in {s.bin for s in v.spurs}


@pytest.mark.parametrize("order", [SPUR_BINS, SPUR_BINS[::-1]])
def test_largest_spur_is_chosen_whatever_the_order(order):
    values = np.zeros(L)
    levels = [1e-9, 5e-7, 2e-8, 3e-7, 1e-8]           # unequal; the largest (5e-7) is the second entry
    for b, p in zip(order, levels):
        values[b] = p
    mask = np.zeros(L, bool)
    mask[list(order)] = True
    j, p = largest(values, mask)
    assert p == 5e-7 and j == order[1]
    pred, meas = values.copy(), values.copy()
    v = compare_spectra(pred, meas, B0, M, N)
    assert v.largest_predicted_db == pytest.approx(10 * math.log10(5e-7))


@pytest.mark.parametrize("bad", ["nan", "neg", "short", "inf"])
def test_garbled_spectrum_is_refused(bad):
    pred, meas = spectra(FIVE)
    if bad == "nan":
        meas[3] = np.nan
    elif bad == "neg":
        meas[3] = -1e-9
    elif bad == "inf":
        pred[8] = np.inf
    else:
        meas = meas[:-1]
    with pytest.raises(PrbsError):
        verdict(pred, meas)


def test_mismatched_offsets_and_gains_are_refused():
    with pytest.raises(PrbsError):
        agreement_check(np.zeros(7), np.ones(6), np.zeros(L), Stimulus(M, B0))
    with pytest.raises(PrbsError):
        agreement_check(np.zeros(8), np.ones(8), np.zeros(64), Stimulus(M, B0))      # N = 8 is no PRBS length


# ------------------------------------------------------------------------------------------ model-level proof
def bank_with_mismatch(n: int, seed: int) -> ChannelBank:
    rng = np.random.default_rng(seed)
    return ChannelBank(n, tuple(1 + 0.01 * rng.standard_normal(n)), tuple(1e-3 * rng.standard_normal(n)))


def check(bank: ChannelBank, stim: Stimulus):
    record = bank.reconstruct(tone(stim.tone_bin, stim.frames, bank.length, stim.amplitude))
    # The gains come from each channel's in-phase PRBS response, as section 6.1.2 measures them.
    return agreement_check(bank.measured_offsets(), bank.measured_gains(), line_powers(record, bank.length), stim)


@pytest.mark.parametrize("n,frames,b0", [(7, 8, 13), (15, 8, 29)])
def test_record_without_fault_passes(n, frames, b0):
    v = check(bank_with_mismatch(n, 11), Stimulus(frames, b0, 0.1))
    assert v.passed and len(v.spurs) >= MIN_SPURS, v.lines()


@pytest.mark.parametrize("fraction", [0.5, 0.9])
@pytest.mark.parametrize("n,frames,b0", [(7, 8, 13), (15, 8, 29)])
def test_undersized_capacitor_is_flagged(n, frames, b0, fraction):
    bank = bank_with_mismatch(n, 11).with_undersized_capacitor(channel=2, sample=4, fraction=fraction)
    v = check(bank, Stimulus(frames, b0, 0.1))
    assert not v.passed and any(not s.agrees and s.kind.startswith("image") for s in v.spurs), v.lines()
