"""Closed forms (eq. 3.3, 3.4, 3.8 - 3.10, condition numbers) against the exact line amplitudes of the model,
and the errata values computed from the project's PRBS and matrix code."""
from __future__ import annotations

import math
from statistics import NormalDist

import numpy as np
import pytest

from orsum.model import errata, theory
from orsum.model.channel import ChannelBank
from orsum.model.planner import plan_tone
from orsum.model.prbs import Lfsr, PrbsError
from orsum.model.spurs import offset_lines, tone_lines


# eq. 3.3 / 3.4 ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("n", [7, 15])
@pytest.mark.parametrize("sigma", [1.0, 2e-3])
def test_eq33_matches_the_exact_offset_lines(n, sigma):
    th = theory.offset_spur_theory(n, sigma)
    assert math.isclose(th.dc, n * sigma ** 2) and math.isclose(th.line, n * sigma ** 2 / (n + 1))
    assert th.average == th.line
    for frames in (1, 4):
        ex = theory.offset_line_variances_exact(n, frames, sigma)
        assert math.isclose(ex[0], th.dc, rel_tol=1e-12)
        assert np.allclose(ex[1:], th.line, rtol=1e-12, atol=0)


def test_eq33_mean_over_draws_of_the_spurs_module_lines():
    # the mean of |X[kM]|^2 over fixed-seed draws, straight from spurs.offset_lines (4-sigma tolerance)
    n, m, draws = 7, 2, 600
    rng = np.random.default_rng(11)
    acc = np.zeros(n)
    for _ in range(draws):
        lines = offset_lines(ChannelBank(n, offsets=tuple(rng.standard_normal(n))), m)
        acc += np.array([abs(lines[k * m]) ** 2 for k in range(n)])
    mean = acc / draws
    th = theory.offset_spur_theory(n)
    line_mean = mean[1:].mean()                          # 6 line sides = 3 independent exponentials per draw
    assert abs(line_mean / th.line - 1) < 4 / math.sqrt(3 * draws)
    assert abs(mean[0] / th.dc - 1) < 4 * math.sqrt(2 / draws)   # DC: a real Gaussian squared (chi2, 1 dof)


# eq. 3.8 - 3.10 -----------------------------------------------------------------------------------------------
def test_eq310_closed_form():
    for n in (7, 15):
        q = NormalDist().inv_cdf(0.52641 ** (1 / (2 * n)))
        assert theory.emax_factor(n) == q
        for s in (1e-3, 1e-2):
            assert math.isclose(theory.sfdr_gain_expected(n, s), (n + 1) / (q * q * s * s))
        assert math.isclose(theory.sfdr_gain_expected_db(n, 1e-3) - theory.sfdr_gain_expected_db(n, 1e-2), 20.0)
    assert round(theory.sfdr_gain_expected_db(15, 1e-3), 2) == 65.89
    assert round(theory.sfdr_gain_expected_db(7, 1e-3), 2) == 64.43


def test_eq39_factor_is_the_expected_largest_of_2n_normals():
    rng = np.random.default_rng(39)
    for n in (7, 15):
        mc = rng.standard_normal((20000, 2 * n)).max(axis=1).mean()
        assert abs(mc / theory.emax_factor(n) - 1) < 0.01


@pytest.mark.parametrize("n", [7, 15])
def test_gain_images_are_linear_in_the_gain_errors(n):
    # the exact-variance method rests on linearity: U(1 + xi) = U(1) + sum_i xi_i U(e_i)
    m = 16
    b0 = plan_tone(n, m).tone_bin
    rng = np.random.default_rng(5)
    xi = 0.01 * rng.standard_normal(n)
    full = tone_lines(ChannelBank(n, gains=tuple(1 + xi)), m, b0, 1.0)
    base = tone_lines(ChannelBank(n), m, b0, 1.0)
    parts = [tone_lines(ChannelBank(n, gains=tuple(np.eye(n)[i])), m, b0, 1.0) for i in range(n)]
    for b in full:
        assert abs(full[b] - (base[b] + sum(xi[i] * parts[i][b] for i in range(n)))) < 1e-14
    assert abs(base[b0] - 1) < 1e-12 and max(abs(v) for b, v in base.items() if b != b0) < 1e-12


@pytest.mark.parametrize("n", [7, 15])
def test_gain_image_check_against_a_direct_draw_average(n):
    m = 16
    b0 = plan_tone(n, m).tone_bin
    var = theory.gain_image_variances_exact(n, m, b0, 1e-2)
    rng = np.random.default_rng(8)
    draws = 400
    acc = {b: 0.0 for b in var}
    for _ in range(draws):
        lines = tone_lines(ChannelBank(n, gains=tuple(1 + 1e-2 * rng.standard_normal(n))), m, b0, 1.0)
        for b in acc:
            if b != b0:
                acc[b] += abs(lines[b]) ** 2 / draws
    # an image of a circular complex Gaussian is exponential: relative sd 1/sqrt(draws) per bin
    for b in acc:
        if b != b0:
            assert abs(acc[b] / var[b] - 1) < 5 / math.sqrt(draws), b
    c = theory.gain_image_check(n, m, b0)
    assert len(c.in_band) + len(c.below_band) + 1 == n - 1          # N - 1 images, one at f_BB
    assert c.alias_bin == b0 % m
    assert c.alias * (n + 1) > 3 * max(c.in_band)                   # the f_BB line stands out (eq. 3.8)
    assert 0.5 < float(np.mean(c.in_band)) < 2.0                    # eq. 3.8: 1 (reported, not held exactly)


def test_gain_image_check_refuses_a_tone_whose_lines_collide():
    with pytest.raises(PrbsError, match="share bin"):
        theory.gain_image_check(7, 16, 24)                  # -b0 + 3M = b0: an image on the tone itself
    with pytest.raises(PrbsError):
        theory.gain_image_check(7, 16, 60)                  # above L/2


# condition numbers ------------------------------------------------------------------------------------------------
def test_condition_numbers_closed_form_against_numpy():
    rows = theory.condition_table()
    assert [r.length for r in rows] == [3, 7, 15, 31, 63]
    for r in rows:
        assert r.closed_form == math.sqrt(r.length + 1)
        assert r.rel_error < 1e-12
        assert abs(r.eigen_ratio / r.closed_form - 1) < 1e-12


# garbled input -------------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("sigma", [float("nan"), float("inf"), 0.0, -1.0, "x", None, True])
def test_garbled_sigma_is_refused(sigma):
    with pytest.raises(PrbsError):
        theory.offset_spur_theory(7, sigma)
    with pytest.raises(PrbsError):
        theory.sfdr_gain_expected(7, sigma)


@pytest.mark.parametrize("n", [8, 2, 0, 7.5, True])
def test_garbled_length_is_refused(n):
    for f in (theory.offset_spur_theory, theory.emax_factor, theory.sign_matrix_table_a1):
        with pytest.raises(PrbsError):
            f(n)


def test_non_maximal_polynomial_is_refused(monkeypatch):
    with pytest.raises(PrbsError, match="not maximal"):
        Lfsr("x^4 + x^2 + 1")
    monkeypatch.setitem(theory.TABLE_A1, 15, "x^4 + x^2 + 1")
    with pytest.raises(PrbsError, match="not maximal"):
        theory.condition_table((7, 15))
    with pytest.raises(PrbsError, match="no Table A.1"):
        theory.sign_matrix_table_a1(255)


# errata -------------------------------------------------------------------------------------------------------------
def _facts(e):
    return dict(e.facts)


def test_erratum_a_example_matrix():
    e = errata.example_matrix()
    f = _facts(e)
    assert f["entries whose magnitude is not round(1/N, 2) = 0.14"] == "row 2 column 6: 1, row 2 column 7: -1"
    assert f["sign rows are cyclic shifts (row i = row 1 delayed by i - 1)"] == "True"
    assert f["signs at the odd entries agree with that circulant"] == "True"
    assert f["printed row 1 against the project sequence time-reversed"] == "equal when that is delayed by 5"
    assert f["printed row 1 against the project sequence"] == "no delay makes them equal"
    assert f["printed row 1 against the project sequence negated"] == "no delay makes them equal"
    assert f["recurrence polynomial of the printed bits (a[t+n] = xor of taps)"] == "x^3 + x + 1"
    assert f["recurrence polynomial of the project bits"] == "x^3 + x^2 + 1"
    assert f["condition number with the odd entries at +-1/N"] == "2.82843"
    assert float(f["condition number of the printed matrix"]) > 10
    # a printed matrix with the two entries at +-0.14 has nothing odd left
    fixed = [list(r) for r in errata.PRINTED_EQ_2_2]
    fixed[1][5], fixed[1][6] = 0.14, -0.14
    assert _facts(errata.example_matrix(fixed))["entries whose magnitude is not round(1/N, 2) = 0.14"] == "none"


def test_recurrences_of_the_project_sequences():
    # the project's x^4 + x^3 + 1 LFSR (eq. A.3 reading) gives the recurrence of the reciprocal x^4 + x + 1
    from orsum.model.prbs import lfsr_for
    assert [errata.recurrence_polynomial(t, 4) for t in errata.recurrences(lfsr_for(15).bits(), 4)] == ["x^4 + x + 1"]
    assert errata.recurrences(np.array([1, 1, 0, 0, 0, 0, 0]), 3) == []


@pytest.mark.parametrize("bad", [
    [[0.14] * 6 for _ in range(6)],                                        # N = 6: no PRBS length
    [r[:6] for r in errata.PRINTED_EQ_2_2],                                # 7 x 6: mismatched lengths
    [[float("nan")] + list(errata.PRINTED_EQ_2_2[0][1:])] + [list(r) for r in errata.PRINTED_EQ_2_2[1:]],
    [[0.0] + list(errata.PRINTED_EQ_2_2[0][1:])] + [list(r) for r in errata.PRINTED_EQ_2_2[1:]],
    [0.14] * 7,
    [list(r) for r in errata.PRINTED_EQ_2_2[:6]] + [[0.14] * 6],            # ragged rows
    "0.14",
])
def test_garbled_printed_matrix_is_refused(bad):
    with pytest.raises(PrbsError):
        errata.example_matrix(bad)


def test_erratum_b_rows_columns_and_which_matrix():
    for n in (7, 15):
        s, p = errata.inverse_fit(n, "S"), errata.inverse_fit(n, "P")
        assert math.isclose(s.alpha, 1 / (n + 1)) and math.isclose(s.beta, -1 / (n + 1))
        assert math.isclose(p.alpha, n * n / (n + 1)) and math.isclose(p.beta, -n / (n + 1))
        assert s.row_residual < 1e-12 and p.row_residual < 1e-12
        assert s.column_residual > 0.05 and p.column_residual > 0.5
        assert np.allclose(p.entries, [-2 * n / (n + 1), 0]) and np.allclose(s.entries, [-2 / (n + 1), 0])
    e = errata.inverse_rows_columns()
    assert "eq. 2.8's 'ith column of the P matrix' does not hold" in e.finding
    assert "hold for the +-1 matrix S" in e.finding and "alpha = N^2/(N+1), beta = -N/(N+1)" in e.finding
    with pytest.raises(PrbsError):
        errata.inverse_fit(7, "Q")


def test_erratum_c_sum():
    f = _facts(errata.prbs_sum())
    assert f["N = 7: sum, count of +1, count of -1"] == "-1, 3, 4"
    assert f["N = 15: sum, count of +1, count of -1"] == "-1, 7, 8"
    assert f["N = 7: sum_n p_i p_i-hat at i = k with eq. A.9 (sum -1 sequence)"] == "1"
    assert f["N = 7: the same for the negated sequence (sum +1)"] == "0.75"
    assert f["N = 15: the same for the negated sequence (sum +1)"] == "0.875"
    assert f["N = 7: beta that the negated sequence's inverse needs"] == "0.125"
    assert "need the sum -1" in errata.prbs_sum().finding


def test_erratum_d_line_count():
    e = errata.inverse_prbs_lines()
    f = _facts(e)
    assert f["N = 7: DC line, non-DC lines (count, each)"].startswith("1; 6 lines of 0.125")
    assert f["N = 15: DC line, non-DC lines (count, each)"].startswith("1; 14 lines of 0.0625")
    assert f["N = 7: total power (Parseval)"] == "1.75" and f["N = 15: total power (Parseval)"] == "1.875"
    assert "2N lines" in e.finding


def test_erratum_e_matching_example():
    e = errata.matching_example()
    f = _facts(e)
    assert f["16 / (PhiInv^2 x 10^3), the denominator as printed"].startswith("0.00388")
    assert f["16 / (PhiInv^2 x 10^6), the 60 dB target"].startswith("3.88e-06")
    assert f["eq. 3.10 at sigma_G = 0.02, N = 15 (the paragraph's 'approximately 52 dB')"] == "39.87 dB"
    assert "matches the 10^6 value and not the 10^3 one" in e.finding
    bad = dict(errata.PRINTED_EQ_6_7, result=float("nan"))
    with pytest.raises(PrbsError):
        errata.matching_example(bad)
    with pytest.raises(PrbsError):
        errata.matching_example(dict(errata.PRINTED_EQ_6_7, length=16))
    with pytest.raises(PrbsError):
        errata.matching_example({k: v for k, v in errata.PRINTED_EQ_6_7.items() if k != "result"})
    with pytest.raises(PrbsError):
        errata.matching_example(dict(errata.PRINTED_EQ_6_7, length=15.0))
    with pytest.raises(PrbsError):
        errata.matching_example(example=dict(errata.PRINTED_SECTION_6_1_2_EXAMPLE, sigma_g="2 %"))
