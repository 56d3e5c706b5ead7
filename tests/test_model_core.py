"""The numpy model's core: LFSR, PRBS matrix and its inverse, channel bank, spectrum convention and the exact
line amplitudes (A Discrete-Time Technique for Linearity Enhancement of Wideband Receivers, section 2.1,
3.1, 3.2 and Appendix A)."""
from __future__ import annotations

import numpy as np
import pytest

from orsum.model.channel import ChannelBank
from orsum.model.matrix import (closed_form_inverse, condition_number, condition_number_closed_form, prbs_matrix,
                                shifted_rows)
from orsum.model.prbs import Lfsr, PrbsError, lfsr_for, parse_polynomial
from orsum.model.spectrum import line_powers, tone
from orsum.model.spurs import Stimulus, predicted_powers


# ------------------------------------------------------------------------------------------ LFSR
@pytest.mark.parametrize("n", [7, 15])
def test_specified_polynomials_are_maximal_and_sum_to_minus_one(n):
    s = lfsr_for(n).sequence()
    assert len(s) == n and set(s) == {1.0, -1.0}
    assert s.sum() == -1                              # (N-1)/2 of +1, (N+1)/2 of -1: the +-1 map's consequence
    assert (s == 1).sum() == (n - 1) // 2
    acf = [float(s @ np.roll(s, k)) for k in range(n)]
    assert acf[0] == n and all(a == -1 for a in acf[1:])


def test_bit_map_is_one_to_minus_one():
    lf = lfsr_for(7)
    assert np.array_equal(lf.sequence(), 1 - 2 * lf.bits())


@pytest.mark.parametrize("poly", ["x^4+x^2+1", "x^3+1", "x^4 + x^3 + x^2 + x + 1"])
def test_non_maximal_polynomial_is_refused_by_name(poly):
    with pytest.raises(PrbsError, match="not maximal"):
        Lfsr(poly)


@pytest.mark.parametrize("poly", ["", "y^3+y+1", "x^3+x", "x^3+x+1+1", "3x+1", None])
def test_garbled_polynomial_is_refused(poly):
    with pytest.raises(PrbsError):
        Lfsr(poly)


def test_polynomial_spellings():
    assert parse_polynomial("x³ + x + 1") == parse_polynomial("x^3+x+1") == parse_polynomial("x3 + x1 + 1") == (3, 1, 0)


@pytest.mark.parametrize("seed", [0, 8, -1, 1.5, True])
def test_bad_seed_is_refused(seed):
    with pytest.raises(PrbsError):
        Lfsr("x^3+x+1", seed)


@pytest.mark.parametrize("shift", range(7))
def test_state_for_shift_gives_the_delayed_sequence(shift):
    lf = lfsr_for(7)
    delayed = 1 - 2 * lf.bits(state=lf.state_for_shift(shift)).astype(float)
    assert np.array_equal(delayed, np.roll(lf.sequence(), shift))


@pytest.mark.parametrize("n", [8, 0, 31])
def test_unknown_length_is_refused(n):
    with pytest.raises(PrbsError):
        lfsr_for(n)


# ------------------------------------------------------------------------------------------ matrix
@pytest.mark.parametrize("n", [7, 15])
def test_closed_form_inverse_equals_numerical_inverse(n):
    p = prbs_matrix(n)
    inv = closed_form_inverse(n)
    assert np.allclose(inv, np.linalg.inv(p), atol=1e-12)
    assert np.allclose(p @ inv, np.eye(n), atol=1e-12) and np.allclose(inv @ p, np.eye(n), atol=1e-12)
    values = set(np.round(inv.ravel(), 12))
    assert values == {0.0, round(-2 * n / (n + 1), 12)}


@pytest.mark.parametrize("n", [7, 15])
def test_inverse_column_k_is_built_from_row_k(n):
    p = prbs_matrix(n)
    inv = closed_form_inverse(n)
    for k in range(n):
        assert np.allclose(inv[:, k], n * (n * p[k, :] - 1) / (n + 1))


@pytest.mark.parametrize("n", [7, 15])
def test_condition_number_is_sqrt_n_plus_1(n):
    assert condition_number(n) == pytest.approx(condition_number_closed_form(n), rel=1e-12)
    assert condition_number_closed_form(n) == pytest.approx(np.sqrt(n + 1))


def test_rows_are_delays_of_the_sequence():
    s = np.array([1.0, 1, -1, -1, -1, 1, -1])
    rows = shifted_rows(s)
    assert np.array_equal(rows[2], np.roll(s, 2))
    with pytest.raises(PrbsError):
        shifted_rows(np.ones((2, 2)))


# ------------------------------------------------------------------------------------------ channel bank
@pytest.mark.parametrize("n", [7, 15])
def test_ideal_bank_reconstructs_the_input_exactly(n):
    x = np.random.default_rng(3).standard_normal(5 * n)
    assert np.allclose(ChannelBank(n).reconstruct(x), x, atol=1e-12)


def test_offsets_alone_repeat_every_frame_as_p_inverse_d():
    d = np.arange(7) * 1e-3
    out = ChannelBank(7, offsets=tuple(d)).reconstruct(np.zeros(21)).reshape(3, 7)
    assert np.allclose(out, closed_form_inverse(7) @ d)


@pytest.mark.parametrize("kwargs", [{"gains": (1.0,) * 6}, {"offsets": (0.0,) * 8}, {"weights": ((1.0,) * 7,) * 6},
                                    {"gains": (1.0,) * 6 + (float("nan"),)}, {"weights": ((1.0,) * 7,) * 6 + ((1.0,) * 6 + (0.0,),)},
                                    {"weights": ((1.0,) * 7,) * 6 + ((1.0,) * 6 + (float("inf"),),)}])
def test_garbled_bank_is_refused(kwargs):
    with pytest.raises(PrbsError):
        ChannelBank(7, **kwargs)


@pytest.mark.parametrize("x", [np.zeros(20), np.zeros((2, 7)), np.array([np.nan] * 7), np.array([])])
def test_garbled_record_is_refused(x):
    with pytest.raises(PrbsError):
        ChannelBank(7).reconstruct(x)


def test_wrong_length_bank_is_refused():
    with pytest.raises(PrbsError):
        ChannelBank(8)


def test_in_phase_prbs_gain_does_not_see_an_undersized_capacitor():
    rng = np.random.default_rng(4)
    bank = ChannelBank(7, tuple(1 + 0.02 * rng.standard_normal(7)), tuple(1e-3 * rng.standard_normal(7)))
    faulty = bank.with_undersized_capacitor(3, 5, 0.5)
    assert np.allclose(faulty.measured_gains(), bank.g, atol=1e-12)
    assert np.allclose(faulty.measured_offsets(), bank.d, atol=1e-12)


# ------------------------------------------------------------------------------------------ spectrum and lines
def test_two_sided_line_power_of_a_cosine_is_a_squared_over_4():
    p = line_powers(tone(5, 4, 7, amplitude=0.6), 7)
    assert p[5] == pytest.approx(0.09) and p[28 - 5] == pytest.approx(0.09)
    assert np.sum(p) == pytest.approx(0.18)          # Parseval: mean square of the cosine, A^2/2


@pytest.mark.parametrize("n,frames,b0", [(7, 8, 13), (15, 4, 11), (7, 3, 5)])
def test_exact_lines_equal_the_simulated_spectrum(n, frames, b0):
    rng = np.random.default_rng(n * 100 + frames)
    w = 1 + 0.1 * rng.random((n, n))
    bank = ChannelBank(n, tuple(1 + 0.02 * rng.standard_normal(n)), tuple(1e-3 * rng.standard_normal(n)),
                       tuple(map(tuple, w)))
    stim = Stimulus(frames, b0, 0.2, 0.3)
    simulated = line_powers(bank.reconstruct(tone(b0, frames, n, 0.2, 0.3)), n)
    assert np.allclose(predicted_powers(bank, stim), simulated, rtol=0, atol=1e-15)


def test_ideal_bank_has_no_spur():
    p = predicted_powers(ChannelBank(7), Stimulus(4, 5, 1.0))
    spur = np.delete(p, [5, 23])
    assert np.max(spur) < 1e-28 and p[5] == pytest.approx(0.25)
