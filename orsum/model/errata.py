"""Where the printed matrix and formulas of A Discrete-Time Technique for Linearity Enhancement of Wideband
Receivers disagree with what the project's own PRBS and matrix code compute: the computed facts, as data.

Each check takes the printed values as arguments (defaults: the transcription below), computes, and returns
an Erratum whose finding is assembled from the computed comparisons only, so a changed computation changes
the text. The printed values are transcribed from the document; nothing here is read from it at run time.
  (a) section 2.1.1, eq. 2.2: the N = 7 example matrix;
  (b) section 2.1.2, eq. 2.8 and Appendix A, eq. A.5 - A.9: rows or columns, and for which matrix;
  (c) Appendix A.1.1 (sum of a PRBS) against eq. A.2 and eq. A.7;
  (d) Appendix A.2, eq. A.11 (and eq. 2.22): how many non-DC lines;
  (e) section 6.1.2, eq. 6.7, with the paragraph's 2 % example.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from orsum.model.matrix import closed_form_inverse, prbs_matrix, sign_matrix
from orsum.model.numfmt import fmt
from orsum.model.planner import check_length
from orsum.model.prbs import PrbsError, lfsr_for
from orsum.model.theory import emax_factor, sfdr_gain_expected_db

# section 2.1.1, eq. 2.2, as printed
PRINTED_EQ_2_2 = (
    (-0.14, -0.14, -0.14, 0.14, 0.14, -0.14, 0.14),
    (0.14, -0.14, -0.14, -0.14, 0.14, 1.0, -1.0),
    (-0.14, 0.14, -0.14, -0.14, -0.14, 0.14, 0.14),
    (0.14, -0.14, 0.14, -0.14, -0.14, -0.14, 0.14),
    (0.14, 0.14, -0.14, 0.14, -0.14, -0.14, -0.14),
    (-0.14, 0.14, 0.14, -0.14, 0.14, -0.14, -0.14),
    (-0.14, -0.14, 0.14, 0.14, -0.14, 0.14, -0.14),
)
PRINTED_EQ_6_7 = {"length": 15, "numerator": 16.0, "denominator_power": 1e3, "result": 4e-6, "target_db": 60.0}
PRINTED_SECTION_6_1_2_EXAMPLE = {"length": 15, "sigma_g": 0.02, "sfdr_db": 52.0}   # "2 % ... approximately 52 dB"
ERRATA_LENGTHS = (7, 15)


@dataclass(frozen=True)
class Erratum:
    key: str
    title: str
    where: str                               # section and equation of the document
    printed: str                             # what the document prints
    facts: tuple[tuple[str, str], ...]       # (quantity, computed value)
    finding: str                             # what the computation shows


def _fmt(x: float, digits: int = 6) -> str:
    return fmt(x, f".{digits}g")


def _check_printed_matrix(printed) -> np.ndarray:
    try:
        p = np.asarray(printed, dtype=float)
    except (TypeError, ValueError) as exc:
        raise PrbsError(f"printed matrix: not a matrix of numbers ({exc})") from None
    if p.ndim != 2 or p.shape[0] != p.shape[1]:
        raise PrbsError(f"printed matrix: expected a square matrix, got shape {p.shape}")
    check_length(p.shape[0])
    if not np.all(np.isfinite(p)):
        raise PrbsError("printed matrix holds NaN or infinity")
    if np.any(p == 0):
        raise PrbsError("printed matrix holds a zero: a +-1/N matrix has none")
    return p


def recurrences(bits: np.ndarray, degree: int) -> list[tuple[int, ...]]:
    """Every tap set c with a[t + degree] = xor_{j in c} a[t + j] for all t (cyclically): the linear
    recurrences the bit sequence satisfies, brute force over the 2^degree tap sets."""
    a = np.asarray(bits, dtype=int)
    n = len(a)
    out = []
    for mask in range(1, 2 ** degree):
        taps = tuple(j for j in range(degree) if mask >> j & 1)
        if all(a[(t + degree) % n] == np.bitwise_xor.reduce([a[(t + j) % n] for j in taps]) for t in range(n)):
            out.append(taps)
    return out


def recurrence_polynomial(taps: tuple[int, ...], degree: int) -> str:
    """x^degree + sum_{j in taps} x^j: the characteristic polynomial of a[t+degree] = xor a[t+j]."""
    terms = [f"x^{degree}"] + [("1" if j == 0 else "x" if j == 1 else f"x^{j}") for j in sorted(taps, reverse=True)]
    return " + ".join(terms)


def delays(row: np.ndarray, seq: np.ndarray) -> list[int]:
    """Every d with row[n] = seq[n - d] (row is seq delayed by d samples)."""
    return [d for d in range(len(seq)) if np.array_equal(row, np.roll(seq, d))]


# (a) ----------------------------------------------------------------------------------------------------------
def example_matrix(printed=PRINTED_EQ_2_2) -> Erratum:
    p = _check_printed_matrix(printed)
    n = p.shape[0]
    lfsr = lfsr_for(n)
    s = lfsr.sequence()
    signs = np.sign(p)
    rounded = round(1 / n, 2)
    odd = [(i, j) for i in range(n) for j in range(n) if not math.isclose(abs(p[i, j]), rounded)]
    row0 = signs[0]
    cyclic = all(np.array_equal(signs[i], np.roll(row0, i)) for i in range(n))
    corrected = signs / n                               # the circulant the signs define, at +-1/N
    transforms = {"": s, " time-reversed": s[::-1], " negated": -s, " time-reversed and negated": -s[::-1]}
    found = {name: delays(row0, seq) for name, seq in transforms.items()}
    printed_bits = ((1 - row0) / 2).astype(int)         # the project's map s = 1 - 2b, inverted
    own_bits = lfsr.bits()
    deg = lfsr.stages
    rec_printed = [recurrence_polynomial(t, deg) for t in recurrences(printed_bits, deg)]
    rec_own = [recurrence_polynomial(t, deg) for t in recurrences(own_bits, deg)]
    period_printed = len({tuple(np.roll(printed_bits, d)) for d in range(n)})   # n distinct shifts: period n
    cond_printed = float(np.linalg.cond(p))
    cond_corrected = float(np.linalg.cond(corrected))
    facts = [
        ("entries whose magnitude is not round(1/N, 2) = " + _fmt(rounded),
         ", ".join(f"row {i + 1} column {j + 1}: {_fmt(p[i, j])}" for i, j in odd) or "none"),
        ("1/N", _fmt(1 / n)),
        ("sign rows are cyclic shifts (row i = row 1 delayed by i - 1)", str(cyclic)),
        ("signs at the odd entries agree with that circulant",
         str(all(signs[i, j] == np.roll(row0, i)[j] for i, j in odd))),
        ("sum of row 1 (signs)", _fmt(row0.sum())),
        (f"project PRBS ({lfsr.polynomial}, Appendix A eq. A.3 reading), bits", "".join(map(str, own_bits))),
        ("printed row 1 as bits (s = 1 - 2b)", "".join(map(str, printed_bits))),
    ]
    facts += [(f"printed row 1 against the project sequence{name}",
               f"equal when that is delayed by {', '.join(map(str, d))}" if d else "no delay makes them equal")
              for name, d in found.items()]
    facts += [
        ("recurrence polynomial of the printed bits (a[t+n] = xor of taps)", ", ".join(rec_printed) or "none"),
        ("recurrence polynomial of the project bits", ", ".join(rec_own) or "none"),
        ("period of the printed bits", str(period_printed)),
        ("condition number of the printed matrix", _fmt(cond_printed)),
        ("condition number with the odd entries at +-1/N", _fmt(cond_corrected)),
        ("condition number of the project P", _fmt(float(np.linalg.cond(prbs_matrix(n))))),
    ]
    matches = [name for name, d in found.items() if d]
    finding = []
    if odd:
        finding.append(f"{len(odd)} printed entries differ in magnitude from 1/{n} = {_fmt(1 / n, 3)} "
                       f"({', '.join(f'row {i + 1}, column {j + 1}' for i, j in odd)})")
    if cyclic:
        finding.append("the signs of all rows are cyclic shifts of row 1 (row i delayed by i - 1, as the "
                       f"project's S), so the circulant puts +-1/{n} where the odd entries print "
                       + ", ".join(_fmt(p[i, j]) for i, j in odd)
                       if odd else "the signs of all rows are cyclic shifts of row 1")
    else:
        finding.append("the sign rows are not cyclic shifts of one another")
    finding.append(" and ".join(f"row 1 is the project's {lfsr.polynomial} sequence{m}{',' if m else ''} "
                                f"delayed by {found[m][0]}"
                                for m in matches) if matches
                   else f"row 1 is no delay, time reversal or negation of the project's {lfsr.polynomial} sequence")
    if rec_printed and rec_own and rec_printed != rec_own:
        finding.append(f"read as recurrences, the printed bits obey {rec_printed[0]} and the project's obey "
                       f"{rec_own[0]}: the same polynomial name gives time-reversed sequences under the two "
                       "readings (recurrence taps versus eq. A.3's stage taps)"
                       + (f", both of period {n} = 2^{deg} - 1 (maximal)" if period_printed == n else ""))
    finding.append(f"condition number {_fmt(cond_printed, 4)} as printed, {_fmt(cond_corrected, 4)} with the odd "
                   f"entries at +-1/{n} (sqrt(N + 1) = {_fmt(math.sqrt(n + 1), 4)})")
    return Erratum("a", "The N = 7 example matrix", "section 2.1.1, eq. 2.2",
                   "row 2 prints 1 and -1 in columns 6 and 7; every other entry is +-0.14",
                   tuple(facts), "; ".join(finding) + ".")


# (b) ----------------------------------------------------------------------------------------------------------
def _affine_fit(target: np.ndarray, basis: np.ndarray) -> tuple[float, float, float]:
    """Least-squares target = alpha basis + beta 1: (alpha, beta, max residual)."""
    a = np.column_stack([basis, np.ones_like(basis)])
    coef, *_ = np.linalg.lstsq(a, target, rcond=None)
    return float(coef[0]), float(coef[1]), float(np.max(np.abs(a @ coef - target)))


@dataclass(frozen=True)
class InverseFit:
    length: int
    matrix: str                  # "P = S/N" or "S"
    alpha: float                 # column k of the inverse = alpha (row k)^T + beta 1
    beta: float
    row_residual: float          # largest residual over k of that fit
    column_residual: float       # smallest over k, k' of the best fit by column k' instead
    entries: tuple[float, ...]   # the distinct entries of the inverse


def inverse_fit(length: int, which: str) -> InverseFit:
    n = check_length(length)
    if which not in ("P", "S"):
        raise PrbsError(f"matrix {which!r}: 'P' or 'S'")
    m = prbs_matrix(n) if which == "P" else sign_matrix(n)
    inv = np.linalg.inv(m)
    fits = [_affine_fit(inv[:, k], m[k, :]) for k in range(n)]
    alphas, betas = {round(f[0], 9) for f in fits}, {round(f[1], 9) for f in fits}
    if len(alphas) != 1 or len(betas) != 1:
        raise PrbsError(f"the row fits of the inverse of {which} differ between columns: {alphas}, {betas}")
    col_res = min(_affine_fit(inv[:, k], m[:, kk])[2] for k in range(n) for kk in range(n))
    entries = tuple(sorted({round(float(v), 9) for v in inv.reshape(-1)}))
    return InverseFit(n, "P = S/N" if which == "P" else "S", fits[0][0], fits[0][1],
                      max(f[2] for f in fits), col_res, entries)


def inverse_rows_columns(lengths=ERRATA_LENGTHS) -> Erratum:
    facts, rows_hold, cols_fail, a9_s, a9_p, ent_p, ent_s = [], True, True, True, True, True, True
    for n in lengths:
        fp, fs = inverse_fit(n, "P"), inverse_fit(n, "S")
        closed = float(np.max(np.abs(np.linalg.inv(prbs_matrix(n)) - closed_form_inverse(n))))
        rows_hold &= fp.row_residual < 1e-9 and fs.row_residual < 1e-9
        cols_fail &= fp.column_residual > 1e-3 and fs.column_residual > 1e-3
        a9_s &= math.isclose(fs.alpha, 1 / (n + 1)) and math.isclose(fs.beta, -1 / (n + 1))
        a9_p &= not (math.isclose(fp.alpha, 1 / (n + 1)) and math.isclose(fp.beta, -1 / (n + 1)))
        ent_p &= np.allclose(fp.entries, sorted((0.0, -2 * n / (n + 1))))
        ent_s &= np.allclose(fs.entries, sorted((0.0, -2 / (n + 1))))
        for f in (fs, fp):
            facts += [
                (f"N = {n}, {f.matrix}: column k of the inverse = alpha (row k)^T + beta 1",
                 f"alpha = {_fmt(f.alpha)}, beta = {_fmt(f.beta)}, largest residual {f.row_residual:.1e}"),
                (f"N = {n}, {f.matrix}: best fit of an inverse column by any column of {f.matrix} "
                 "(its largest residual)", _fmt(f.column_residual, 4)),
                (f"N = {n}, {f.matrix}: distinct entries of the inverse", ", ".join(_fmt(v) for v in f.entries)),
            ]
        facts.append((f"N = {n}: 1/(N+1), N^2/(N+1), -N/(N+1), -2N/(N+1)",
                      f"{_fmt(1 / (n + 1))}, {_fmt(n * n / (n + 1))}, {_fmt(-n / (n + 1))}, {_fmt(-2 * n / (n + 1))}"))
        facts.append((f"N = {n}: numpy inverse of P against the closed form N (S^T - J)/(N + 1)",
                      f"largest difference {closed:.1e}"))
    finding = []
    finding.append("column k of the inverse is an affine function of ROW k of the matrix (residual below "
                   "1e-9), as eq. A.5 - A.6 state" if rows_hold else "column k of the inverse is NOT an affine "
                   "function of row k")
    finding.append("no column of the matrix fits any column of the inverse, so eq. 2.8's 'ith column of the P "
                   "matrix' does not hold" if cols_fail else "some column of the matrix fits a column of the inverse")
    finding.append("alpha = 1/(N+1), beta = -1/(N+1) of eq. A.9 (and eq. 2.8) hold for the +-1 matrix S"
                   if a9_s else "eq. A.9's alpha, beta do not hold for S")
    finding.append("for P = S/N they are alpha = N^2/(N+1), beta = -N/(N+1) instead" if a9_p
                   else "eq. A.9's alpha, beta also hold for P")
    finding.append("the inverse of P has the entries 0 and -2N/(N+1) that section 2.1.2 states" if ent_p
                   else "the inverse of P does not have the entries 0, -2N/(N+1)")
    finding.append("the inverse of S has 0 and -2/(N+1), as the last sentence of Appendix A.1.1 states" if ent_s
                   else "the inverse of S does not have 0, -2/(N+1)")
    return Erratum("b", "Columns or rows of the inverse, and which matrix", "section 2.1.2, eq. 2.8; Appendix A, "
                   "eq. A.5, A.6, A.9", "eq. 2.8 builds column i of the inverse of P from the ith column of P "
                   "with 1/(N+1), -1/(N+1); eq. A.6 from the corresponding row; section 2.1.2 gives the inverse "
                   "of P the entries 0 and -2N/(N+1)", tuple(facts), "; ".join(finding) + ".")


# (c) ----------------------------------------------------------------------------------------------------------
def prbs_sum(lengths=ERRATA_LENGTHS) -> Erratum:
    facts, sums_neg, a7_holds, flip_beta = [], True, True, True
    for n in lengths:
        s = lfsr_for(n).sequence()
        plus, minus = int((s > 0).sum()), int((s < 0).sum())
        alpha, beta = 1 / (n + 1), -1 / (n + 1)
        own = float(s @ (alpha * s + beta))             # eq. A.5 at i = k with eq. A.9's alpha, beta
        neg = -s
        flipped = float(neg @ (alpha * neg + beta))
        fit = _affine_fit(np.linalg.inv(-sign_matrix(n))[:, 0], -sign_matrix(n)[0, :])
        sums_neg &= s.sum() == -1 and plus == (n - 1) // 2 and minus == (n + 1) // 2
        a7_holds &= math.isclose(own, 1.0) and not math.isclose(flipped, 1.0)
        flip_beta &= math.isclose(fit[1], 1 / (n + 1))
        facts += [
            (f"N = {n}: sum, count of +1, count of -1", f"{_fmt(s.sum())}, {plus}, {minus}"),
            (f"N = {n}: sum_n p_i p_i-hat at i = k with eq. A.9 (sum -1 sequence)", _fmt(own)),
            (f"N = {n}: the same for the negated sequence (sum +1)", _fmt(flipped)),
            (f"N = {n}: beta that the negated sequence's inverse needs", _fmt(fit[1])),
        ]
    finding = ("the project's sequences sum to -1 with (N-1)/2 entries of +1 and (N+1)/2 of -1, the counts eq. A.2 "
               "states" if sums_neg else "the sequence counts differ from eq. A.2's")
    finding += ("; with sum -1, eq. A.9's alpha, beta give 1 at i = k (eq. A.7: N alpha - beta = 1), while with "
                "sum +1 they give (N - 1)/(N + 1), and that sequence's inverse needs beta = +1/(N+1); so "
                "eq. A.7 and A.9 need the sum -1, not the 1 Appendix A.1.1 states" if a7_holds and flip_beta
                else "; the check of eq. A.7 against the sum did not come out as expected")
    return Erratum("c", "Sum of a PRBS", "Appendix A.1.1, with eq. A.2 and eq. A.7",
                   "'the sum of all elements of a PRBS is equal to 1'", tuple(facts), finding + ".")


# (d) ----------------------------------------------------------------------------------------------------------
def inverse_prbs_lines(lengths=ERRATA_LENGTHS) -> Erratum:
    facts, ok = [], True
    for n in lengths:
        c = closed_form_inverse(n)[:, 0]                  # one column of P^-1, repeated every frame
        lines = np.abs(np.fft.fft(c) / n) ** 2            # two-sided, X = FFT/N over one period
        non_dc = lines[1:]
        lag = np.array([float(c @ np.roll(c, t)) for t in range(n)])
        total = float(np.mean(c * c))
        ok &= (math.isclose(lines[0], 1.0) and np.allclose(non_dc, 1 / (n + 1)) and len(non_dc) == n - 1
               and math.isclose(total, 1 + (n - 1) / (n + 1)))
        facts += [
            (f"N = {n}: DC line, non-DC lines (count, each)",
             f"{_fmt(lines[0])}; {len(non_dc)} lines of {_fmt(float(non_dc.mean()))} "
             f"(spread {float(np.ptp(non_dc)):.1e}); 1/(N+1) = {_fmt(1 / (n + 1))}"),
            (f"N = {n}: autocorrelation at 0 and elsewhere (eq. A.10: 2N^2/(N+1), N^2/(N+1))",
             f"{_fmt(lag[0])}, {_fmt(float(lag[1:].mean()))} (spread {float(np.ptp(lag[1:])):.1e})"),
            (f"N = {n}: total power (Parseval)", f"{_fmt(total)}"),
            (f"N = {n}: 1 + (N-1)/(N+1) and 1 + 2N/(N+1)",
             f"{_fmt(1 + (n - 1) / (n + 1))}, {_fmt(1 + 2 * n / (n + 1))}"),
        ]
    finding = ("one column of the inverse has a DC line of 1 and N - 1 non-DC lines of 1/(N + 1) (k = 1 .. (N-1)/2 "
               "on each side, as eq. 2.23 and eq. 3.2 sum), and its power 1 + (N-1)/(N+1) matches that count; "
               "eq. A.11's k = 1 .. N with +- would be 2N lines and a power of 1 + 2N/(N+1)") if ok else \
        "the line powers of the inverse PRBS did not come out as 1 and N - 1 lines of 1/(N+1)"
    return Erratum("d", "Lines of the inverse PRBS", "Appendix A.2, eq. A.11 (repeated as eq. 2.22)",
                   "P(f) = delta(f) + 1/(N+1) sum_{k=1}^{N} delta(f +- k f_s)", tuple(facts), finding + ".")


# (e) ----------------------------------------------------------------------------------------------------------
def _printed_numbers(printed, keys: tuple[str, ...], what: str) -> list[float]:
    try:
        vals = [float(printed[k]) for k in keys]
    except (KeyError, TypeError, ValueError) as exc:
        raise PrbsError(f"{what}: needs the numbers {', '.join(keys)} ({exc!r})") from None
    if not all(math.isfinite(v) and v > 0 for v in vals):
        raise PrbsError(f"{what}: values must be finite positive numbers: {printed}")
    return vals


def _printed_length(printed, what: str) -> int:
    value = printed.get("length") if isinstance(printed, dict) else None
    if not isinstance(value, int) or isinstance(value, bool):
        raise PrbsError(f"{what}: length {value!r} is not an integer")
    return check_length(value)


def matching_example(printed=PRINTED_EQ_6_7, example=PRINTED_SECTION_6_1_2_EXAMPLE) -> Erratum:
    n = _printed_length(printed, "eq. 6.7")
    numerator, denom, result, target_db = _printed_numbers(
        printed, ("numerator", "denominator_power", "result", "target_db"), "eq. 6.7")
    q2 = emax_factor(n) ** 2
    as_printed = numerator / (q2 * denom)
    with_target = numerator / (q2 * 10 ** (target_db / 10))
    sfdr_printed_result = sfdr_gain_expected_db(n, math.sqrt(result))
    sfdr_as_printed = sfdr_gain_expected_db(n, math.sqrt(as_printed))
    ex_sigma, ex_db = _printed_numbers(example, ("sigma_g", "sfdr_db"), "section 6.1.2 example")
    ex_n = _printed_length(example, "section 6.1.2 example")
    ex_eq310 = sfdr_gain_expected_db(ex_n, ex_sigma)
    sigma_for_ex = math.sqrt((ex_n + 1) / (emax_factor(ex_n) ** 2 * 10 ** (ex_db / 10)))
    facts = (
        ("PhiInv(0.52641^(1/(2N)))^2, N = 15", _fmt(q2)),
        ("16 / (PhiInv^2 x 10^3), the denominator as printed",
         f"{as_printed:.3g} (sigma_G = {math.sqrt(as_printed):.3g})"),
        ("16 / (PhiInv^2 x 10^6), the 60 dB target", f"{with_target:.3g} (sigma_G = {math.sqrt(with_target):.3g})"),
        ("printed result", f"{result:.3g}"),
        ("eq. 3.10 at the printed result", f"{sfdr_printed_result:.2f} dB"),
        ("eq. 3.10 at the as-printed denominator's value", f"{sfdr_as_printed:.2f} dB"),
        (f"eq. 3.10 at sigma_G = {ex_sigma:g}, N = {ex_n} (the paragraph's 'approximately {ex_db:g} dB')",
         f"{ex_eq310:.2f} dB"),
        (f"sigma_G that eq. 3.10 needs for {ex_db:g} dB at N = {ex_n}", f"{sigma_for_ex:.3g}"),
    )
    matches_target = abs(with_target - result) / result < 0.05
    matches_printed = abs(as_printed - result) / result < 0.05
    finding = (f"with 10^3 the expression is {as_printed:.3g}, with 10^6 (60 dB) it is {with_target:.3g}; the "
               f"printed {result:.0e} {'matches the 10^6 value' if matches_target else 'matches neither'}"
               f"{' and not the 10^3 one' if matches_target and not matches_printed else ''}, so the 10^3 in "
               "the denominator is the inconsistent term" if matches_target and not matches_printed else
               f"with 10^3 the expression is {as_printed:.3g}, with 10^6 {with_target:.3g}; printed {result:.0e}")
    finding += (f"; in the same paragraph, eq. 3.10 at sigma_G = {ex_sigma:g} gives {ex_eq310:.1f} dB, not "
                f"about {ex_db:g} dB ({ex_db:g} dB needs sigma_G = {sigma_for_ex:.2g})"
                if abs(ex_eq310 - ex_db) > 1 else f"; eq. 3.10 at sigma_G = {ex_sigma:g} gives {ex_eq310:.1f} dB")
    return Erratum("e", "The 60 dB matching example", "section 6.1.2, eq. 6.7 (with eq. 6.6 = eq. 3.10)",
                   "sigma_G^2 = 16 / (PhiInv(0.52641^(1/30))^2 x 10^3) = 4 x 10^-6", facts, finding + ".")


def all_errata() -> list[Erratum]:
    return [example_matrix(), inverse_rows_columns(), prbs_sum(), inverse_prbs_lines(), matching_example()]
