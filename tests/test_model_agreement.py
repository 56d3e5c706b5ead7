"""The agreement check (specification, section 5 item 4, edition 2): spurs counted as physical lines (a line
and its mirror are one spur; DC and the tone never are), the 1 dB window on both sides, the 20 dB range
anchored on the model's largest spur on both spectra, the count of five, the largest-spur choice in both
orders, lines at bins of no spur family, refused input (complex, asymmetric, garbled, no spur bins), and the
model-level proof with one undersized averaging capacitor (section 5 item 5).

Every spectrum here is line_powers of a real record (a sum of cosines), so it is two-sided and symmetric
as a measured record gives it. Rewritten from the edition-1 tests, which counted bins and put lines on one
side only."""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np
import pytest

from orsum.model.agreement import (AGREE_DB, MIN_SPURS, WINDOW_RANGE_DB, AgreementError, agreement_check,
                                   check_tone_bin, classify, compare_spectra, largest)
from orsum.model.channel import ChannelBank
from orsum.model.prbs import PrbsError
from orsum.model.spectrum import line_powers, tone
from orsum.model.spurs import Stimulus

CASES = json.loads((Path(__file__).parent / "cases" / "model" / "agreement_spectra.json").read_text())
N, M, B0 = CASES["length"], CASES["frames"], CASES["tone_bin"]
L = N * M
OFFSETS = (8, 16, 24)
IMAGES = (3, 5, 11, 19, 21, 27)
HD3 = 17
# Five spurs in range: bin 16 is the largest (-50 dB), the others 2 .. 14 dB below it.
FIVE = {8: -52.0, 16: -50.0, 24: -55.0, 5: -58.0, 21: -64.0}


def record(lines_db: dict[int, float], tone_db: float | None = CASES["tone_db"]) -> np.ndarray:
    """A real record of L samples: on each positive bin b a cosine whose line power (both sides summed) is
    the given dB; at DC a constant of that power; the tone on B0. Phases fixed per bin."""
    t = np.arange(L)
    x = np.zeros(L)
    lines = dict(lines_db)
    if tone_db is not None:
        lines[B0] = tone_db
    for b, db in lines.items():
        p = 10 ** (db / 10)
        if b == 0:
            x += math.sqrt(p)
        else:
            x += math.sqrt(2 * p) * np.cos(2 * np.pi * b * t / L + 0.7 * b)
    return x


def spectrum(lines_db: dict[int, float], tone_db: float | None = CASES["tone_db"]) -> np.ndarray:
    return line_powers(record(lines_db, tone_db), N)


def verdict(pred_lines, meas_lines, **kw):
    return compare_spectra(spectrum(pred_lines, **kw), spectrum(meas_lines, **kw), B0, M, N)


def shifted(lines: dict[int, float], b: int, db: float) -> dict[int, float]:
    out = dict(lines)
    out[b] = out[b] + db
    return out


def case(name: str) -> dict[int, float]:
    return {int(k): v for k, v in CASES["cases"][name]["lines_db"].items()}


def test_constants_are_the_specification_s():
    assert (WINDOW_RANGE_DB, AGREE_DB, MIN_SPURS) == (20.0, 1.0, 5)


def test_spectra_here_are_two_sided_and_symmetric():
    p = spectrum(FIVE)
    assert np.allclose(p, p[(-np.arange(L)) % L], rtol=1e-9, atol=1e-30)
    assert p[16] == pytest.approx(10 ** (-50 / 10) / 2) and p[L - 16] == pytest.approx(p[16])


# ------------------------------------------------------------------------------------------ what a spur is
def test_classify_folds_mirrors_and_names_the_families():
    assert classify(0, B0, M, N) == "DC"
    assert classify(B0, B0, M, N) == classify(L - B0, B0, M, N) == "tone"
    for k, b in enumerate(OFFSETS, start=1):
        assert classify(b, B0, M, N) == classify(L - b, B0, M, N) == f"offset k={k}"
    for b in IMAGES:
        assert classify(b, B0, M, N).startswith("image") and classify(L - b, B0, M, N) == classify(b, B0, M, N)
    assert classify(5, B0, M, N) == "image +b0-1M" and classify(3, B0, M, N) == "image -b0+2M"
    assert classify(HD3, B0, M, N) == "other" and classify(1, B0, M, N) == "other"


def test_a_line_and_its_mirror_are_one_spur_with_both_sides_summed():
    v = verdict(FIVE, FIVE)
    assert v.passed and len(v.spurs) == 5
    assert sorted(s.bin for s in v.spurs) == sorted(FIVE)            # positive-frequency bins, once each
    for s in v.spurs:
        assert s.predicted_db == pytest.approx(FIVE[s.bin], abs=1e-9)   # both sides summed = the line's power
    assert v.largest_predicted_db == pytest.approx(-50.0) and v.threshold_db == pytest.approx(-70.0)


def test_dc_plus_two_lines_is_two_spurs_not_five():
    c = CASES["cases"]["dc_plus_two_lines"]
    lines = case("dc_plus_two_lines")
    p = spectrum(lines)
    # the edition-1 rule, written out: bins other than the tone within 20 dB of the largest such bin
    keep = np.ones(L, bool)
    keep[[B0, L - B0]] = False
    old_count = int(np.sum(keep & (p >= p[keep].max() * 10 ** (-WINDOW_RANGE_DB / 10))))
    assert old_count == c["old_bins_in_range"] >= MIN_SPURS
    v = compare_spectra(p, p.copy(), B0, M, N)
    assert not v.passed and len(v.spurs) == c["spurs"] == 2 and "only 2 spurs" in v.reason
    assert v.largest_predicted_db == pytest.approx(-50.0)            # the offset line, not DC (-40 dB)


def test_dc_and_the_tone_are_never_spurs_nor_the_anchor():
    lines = case("five_spurs")
    v = verdict(lines, lines)
    assert v.passed and len(v.spurs) == CASES["cases"]["five_spurs"]["spurs"]
    assert v.largest_predicted_db == pytest.approx(-50.0)            # DC is at -30 dB, the tone at -20 dB
    assert {s.bin for s in v.spurs}.isdisjoint({0, B0})
    meas = shifted(lines, 0, 6.0)                                   # a 6 dB DC error is not a spur error
    v = compare_spectra(spectrum(lines), spectrum(meas, tone_db=CASES["tone_db"] + 6), B0, M, N)
    assert v.passed, v.lines()


# ------------------------------------------------------------------------------------------ the 1 dB window
@pytest.mark.parametrize("side", ["measured", "model"])
@pytest.mark.parametrize("shift,ok", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False), (0.0, True)])
def test_one_db_window_on_both_sides(side, shift, ok):
    b = 24                                                          # not the largest spur: the range stays put
    pred, meas = (FIVE, shifted(FIVE, b, shift)) if side == "measured" else (shifted(FIVE, b, shift), FIVE)
    v = verdict(pred, meas)
    assert v.passed is ok, v.lines()
    (row,) = [s for s in v.spurs if s.bin == b]
    expected = shift if side == "measured" else -shift              # model below / above the measurement
    assert row.agrees is ok and row.delta_db == pytest.approx(expected, abs=1e-9)


def test_one_spur_failing_while_the_others_agree_fails_the_verdict():
    for b in FIVE:
        v = verdict(FIVE, shifted(FIVE, b, -1.2))
        assert not v.passed and [s.bin for s in v.spurs if not s.agrees] == [b]


# ------------------------------------------------------------------------------------------ the 20 dB range
@pytest.mark.parametrize("below,compared", [(19.99, True), (20.01, False)])
def test_range_on_the_model_side(below, compared):
    """A spur the model puts just inside / just outside the range, measured 1.5 dB lower: compared and
    disagreeing, or outside on both sides and not compared."""
    pred = dict(FIVE)
    pred[11] = -50.0 - below
    meas = shifted(pred, 11, -1.5)
    v = verdict(pred, meas)
    assert (11 in {s.bin for s in v.spurs}) is compared
    assert v.passed is (not compared), v.lines()


@pytest.mark.parametrize("below,compared", [(19.99, True), (20.01, False)])
def test_range_on_the_measured_side(below, compared):
    """A spur only the measurement shows (the model far below), just inside / just outside the range."""
    pred = dict(FIVE)
    pred[11] = -90.0
    meas = dict(pred)
    meas[11] = -50.0 - below
    v = verdict(pred, meas)
    assert (11 in {s.bin for s in v.spurs}) is compared
    assert v.passed is (not compared), v.lines()


def test_a_spur_the_model_does_not_predict_at_all_is_a_disagreement():
    meas = dict(FIVE)
    meas[19] = -60.0                                                # the model has no line on bin 19
    v = verdict(FIVE, meas)
    (row,) = [s for s in v.spurs if s.bin == 19]
    # the model's line there is FFT rounding of a real record (about -300 dB), not a line
    assert not v.passed and row.predicted_db < -200 and not row.agrees and row.kind.startswith("image")


# ------------------------------------------------------------------------------------------ at least five
def test_four_spurs_fail_five_pass():
    four = {b: db for b, db in FIVE.items() if b != 21}
    v = verdict(four, four)
    assert not v.passed and len(v.spurs) == 4 and "at least 5" in v.reason
    v = verdict(FIVE, FIVE)
    assert v.passed and len(v.spurs) == 5


# ------------------------------------------------------------------------------------------ the largest spur
LEVELS = (-40.0, -43.0, -47.0, -52.0, -55.0, -61.0)                  # unequal; -61 is outside a -40 anchor's range
BINS = (8, 16, 24, 5, 21, 27)


@pytest.mark.parametrize("order", [BINS, BINS[::-1]])
def test_largest_spur_is_the_largest_whatever_the_order(order):
    lines = dict(zip(order, LEVELS))
    v = verdict(lines, lines)
    assert v.largest_predicted_db == pytest.approx(-40.0)            # the smallest would give -61
    assert v.threshold_db == pytest.approx(-60.0)
    assert len(v.spurs) == 5 and order[-1] not in {s.bin for s in v.spurs}
    p = spectrum(lines)
    mask = np.zeros(L, bool)
    mask[list(order)] = True
    j, val = largest(p, mask)
    assert j == order[0] and val == pytest.approx(10 ** (-40 / 10) / 2)


# ------------------------------------------------------------------------------------------ other lines
@pytest.mark.parametrize("level,fails", [(-60.0, True), (-69.99, True), (-70.01, False)])
def test_a_line_at_a_bin_of_no_spur_family_in_range_fails(level, fails):
    meas = dict(FIVE)
    meas[HD3] = level                                               # the tone's folded HD3: unpredicted
    v = verdict(FIVE, meas)
    assert v.passed is (not fails), v.lines()
    assert len(v.spurs) == 5                                        # never counted as a spur
    if fails:
        (row,) = v.others
        assert row.bin == HD3 and row.kind == "other" and not row.agrees and "unpredicted" in v.reason


def test_an_other_line_fails_even_when_both_spectra_show_it():
    lines = dict(FIVE)
    lines[HD3] = -60.0
    v = verdict(lines, lines)
    assert not v.passed and [o.bin for o in v.others] == [HD3]


def test_the_harmonic_case():
    v = verdict(case("five_spurs"), case("harmonic"))
    assert not v.passed and [o.bin for o in v.others] == [HD3]
    assert len(v.spurs) == CASES["cases"]["harmonic"]["spurs"]


# ------------------------------------------------------------------------------------------ refused input
@pytest.mark.parametrize("which", ["predicted", "measured"])
def test_complex_input_is_refused_even_with_zero_imaginary_part(which):
    p = spectrum(FIVE)
    c = p.astype(complex)
    args = (c, p) if which == "predicted" else (p, c)
    with pytest.raises(AgreementError, match="complex"):
        compare_spectra(*args, B0, M, N)


@pytest.mark.parametrize("bad", [np.array(["1"] * L), np.zeros(L, dtype=bool), np.array([None] * L)])
def test_non_numeric_input_is_refused(bad):
    with pytest.raises(AgreementError):
        compare_spectra(spectrum(FIVE), bad, B0, M, N)


def test_one_sided_or_complex_record_spectrum_is_refused():
    p = spectrum(FIVE)
    one_sided = p.copy()
    one_sided[L // 2 + 1:] = 0
    with pytest.raises(AgreementError, match="not a real record"):
        compare_spectra(p, one_sided, B0, M, N)
    t = np.arange(L)
    analytic = np.abs(np.fft.fft(np.exp(2j * np.pi * 16 * t / L) * 1e-3 + record(FIVE)) / L) ** 2
    with pytest.raises(AgreementError, match="not a real record"):
        compare_spectra(p, analytic, B0, M, N)


@pytest.mark.parametrize("rel,ok", [(0.9e-6, True), (1.1e-6, False)])
def test_mirror_sides_must_agree_to_rounding(rel, ok):
    """One side of one spur off by just under / just over SIDE_RTOL (1e-6 of the larger side)."""
    p = spectrum(FIVE)
    q = p.copy()
    q[L - 24] *= 1 + rel
    if ok:
        assert compare_spectra(p, q, B0, M, N).passed
    else:
        with pytest.raises(AgreementError, match="not a real record"):
            compare_spectra(p, q, B0, M, N)


def test_no_spur_bins_raises_the_module_error_not_a_bare_value_error():
    with pytest.raises(AgreementError, match="no spur bins"):
        largest(np.ones(L), np.zeros(L, bool))
    p = spectrum({0: -30.0})                                        # DC and the tone only: no spur at all
    with pytest.raises(AgreementError, match="no spur"):
        compare_spectra(p, p, B0, M, N)
    q = p.copy()
    q[[8, L - 8]] = 0.5e-18 * p.max() * 1.01                        # just above the floor: a spur, compared
    assert len(compare_spectra(q, q, B0, M, N).spurs) == 1
    q[[8, L - 8]] = 0.5e-18 * p.max() * 0.99                        # just below: rounding, refused
    with pytest.raises(AgreementError, match="no spur"):
        compare_spectra(q, q, B0, M, N)


@pytest.mark.parametrize("b0", [0, 16, 28, 40, -3, 13.0, True, "13"])
def test_unusable_tone_bin_is_refused(b0):
    with pytest.raises(AgreementError):
        check_tone_bin(b0, M, N)


@pytest.mark.parametrize("bad", ["nan", "neg", "short", "inf"])
def test_garbled_spectrum_is_refused(bad):
    pred, meas = spectrum(FIVE), spectrum(FIVE)
    if bad == "nan":
        meas[3] = np.nan
    elif bad == "neg":
        meas[3] = -1e-9
    elif bad == "inf":
        pred[8] = np.inf
    else:
        meas = meas[:-1]
    with pytest.raises(AgreementError):
        compare_spectra(pred, meas, B0, M, N)


def test_agreement_error_is_the_model_s_error():
    assert issubclass(AgreementError, PrbsError)


def test_mismatched_offsets_and_gains_are_refused():
    with pytest.raises(PrbsError):
        agreement_check(np.zeros(7), np.ones(6), np.zeros(L), Stimulus(M, B0))
    with pytest.raises(PrbsError):
        agreement_check(np.zeros(8), np.ones(8), np.zeros(64), Stimulus(M, B0))      # N = 8 is no PRBS length
    with pytest.raises(AgreementError):
        agreement_check(np.zeros(7, complex), np.ones(7), spectrum(FIVE), Stimulus(M, B0))


def test_verdict_lines_print_no_negative_zero():
    v = verdict(FIVE, FIVE)
    text = "\n".join(v.lines())
    assert "-0.00" not in text and "+0.00 dB" in text


# ------------------------------------------------------------------------------------------ model-level proof
def bank_with_mismatch(n: int, seed: int) -> ChannelBank:
    rng = np.random.default_rng(seed)
    return ChannelBank(n, tuple(1 + 0.01 * rng.standard_normal(n)), tuple(1e-3 * rng.standard_normal(n)))


def check(bank: ChannelBank, stim: Stimulus):
    record_ = bank.reconstruct(tone(stim.tone_bin, stim.frames, bank.length, stim.amplitude))
    # The gains come from each channel's in-phase PRBS response, as section 6.1.2 measures them.
    return agreement_check(bank.measured_offsets(), bank.measured_gains(), line_powers(record_, bank.length), stim)


@pytest.mark.parametrize("n,frames,b0", [(7, 8, 13), (15, 8, 29)])
def test_record_without_fault_passes(n, frames, b0):
    v = check(bank_with_mismatch(n, 11), Stimulus(frames, b0, 0.1))
    assert v.passed and len(v.spurs) >= MIN_SPURS, v.lines()


@pytest.mark.parametrize("fraction", [0.5, 0.9])
@pytest.mark.parametrize("n,frames,b0", [(7, 8, 13), (15, 8, 29)])
def test_undersized_capacitor_is_flagged(n, frames, b0, fraction):
    bank = bank_with_mismatch(n, 11).with_undersized_capacitor(channel=2, sample=4, fraction=fraction)
    v = check(bank, Stimulus(frames, b0, 0.1))
    assert not v.passed and any(not s.agrees and s.family == "image" for s in v.spurs), v.lines()
