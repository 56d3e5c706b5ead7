"""Maximal-length PRBS from a linear feedback shift register (LFSR), and the bit -> +-1 map.

The LFSR follows A Discrete-Time Technique for Linearity Enhancement of Wideband Receivers, Appendix A,
eq. A.3 and Table A.1: n stages x1 .. xn, the feedback f = c1 x1 xor ... xor cn xn with c_i = 1 where the
characteristic polynomial has the term x^i (the constant term 1 is the loop's input). Each clock the
register shifts (x1 -> x2 -> ... -> xn), x1 takes f, and the output is xn. A polynomial is accepted only
if the register runs through all 2^n - 1 non-zero states, i.e. the sequence is maximal.

Bit -> +-1 map: s = 1 - 2 b (bit 1 -> -1, bit 0 -> +1). A maximal sequence holds (N + 1)/2 ones, so the
+-1 sequence holds (N - 1)/2 entries of +1 and (N + 1)/2 of -1 (the count Appendix A, eq. A.2 states)
and sums to -1; its periodic autocorrelation is N at shift 0 and -1 elsewhere.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

import numpy as np

_SUPERSCRIPTS = str.maketrans("⁰¹²³⁴⁵⁶⁷⁸⁹", "0123456789")


class PrbsError(ValueError):
    """An LFSR that cannot give a maximal-length PRBS, or a garbled polynomial, seed or length."""


def parse_polynomial(text: str) -> tuple[int, ...]:
    """Exponents of a polynomial written as 'x^3 + x + 1', 'x3+x+1' or 'x³ + x + 1', highest first."""
    if not isinstance(text, str) or not text.strip():
        raise PrbsError(f"polynomial {text!r} is empty")
    terms = [t.strip() for t in text.translate(_SUPERSCRIPTS).replace(" ", "").split("+")]
    exps = []
    for term in terms:
        if term == "1":
            exps.append(0)
        elif term == "x":
            exps.append(1)
        else:
            m = re.fullmatch(r"x\^?(\d+)", term)
            if not m:
                raise PrbsError(f"polynomial {text!r}: cannot read the term {term!r}")
            exps.append(int(m.group(1)))
    if len(set(exps)) != len(exps):
        raise PrbsError(f"polynomial {text!r} repeats a term")
    exps.sort(reverse=True)
    if exps[-1] != 0 or exps[0] < 2:
        raise PrbsError(f"polynomial {text!r} needs a constant term and a degree of at least 2")
    return tuple(exps)


@dataclass(frozen=True)
class Lfsr:
    polynomial: str
    seed: int = 1                    # initial state, bit i-1 holds stage x_i; must be non-zero

    def __post_init__(self) -> None:
        exps = parse_polynomial(self.polynomial)
        n = exps[0]
        if not isinstance(self.seed, int) or isinstance(self.seed, bool) or not 0 < self.seed < 2 ** n:
            raise PrbsError(f"seed {self.seed!r} must be a non-zero {n}-bit state")
        period = len(self._run(2 ** n))
        if period != 2 ** n - 1:
            raise PrbsError(f"polynomial {self.polynomial!r} is not maximal: its LFSR repeats after {period} "
                            f"states, a maximal one of degree {n} after {2 ** n - 1}")

    @property
    def stages(self) -> int:
        return parse_polynomial(self.polynomial)[0]

    @property
    def length(self) -> int:
        return 2 ** self.stages - 1

    @property
    def taps(self) -> tuple[int, ...]:
        """Stages whose outputs feed the XOR (the polynomial's non-constant exponents)."""
        return tuple(e for e in parse_polynomial(self.polynomial) if e > 0)

    def step(self, state: int) -> tuple[int, int]:
        """One clock: (output bit x_n before the shift, next state)."""
        n = self.stages
        out = (state >> (n - 1)) & 1
        fb = 0
        for t in self.taps:
            fb ^= (state >> (t - 1)) & 1
        return out, ((state << 1) | fb) & (2 ** n - 1)

    def _run(self, limit: int) -> list[int]:
        states, state = [], self.seed
        while len(states) < limit:
            states.append(state)
            _, state = self.step(state)
            if state == self.seed:
                break
        return states

    def bits(self, count: int | None = None, state: int | None = None) -> np.ndarray:
        """Output bits from `state` (default the seed); one period unless `count` is given."""
        count = self.length if count is None else count
        state = self.seed if state is None else state
        out = np.empty(count, dtype=np.int8)
        for i in range(count):
            out[i], state = self.step(state)
        return out

    def sequence(self) -> np.ndarray:
        """One period of the +-1 PRBS (s = 1 - 2 b), as float."""
        return 1.0 - 2.0 * self.bits().astype(float)

    def state_after(self, steps: int) -> int:
        state = self.seed
        for _ in range(steps % self.length):
            _, state = self.step(state)
        return state

    def state_for_shift(self, shift: int) -> int:
        """The state that makes this LFSR put out the reference sequence delayed by `shift` samples,
        s_shift[n] = s[n - shift]: how a channel's own register is loaded to give its PRBS phase."""
        return self.state_after(-shift)


# The polynomials the specification names (section 2) and the dissertation lists (Appendix A, Table A.1).
POLYNOMIALS = {7: "x^3 + x + 1", 15: "x^4 + x^3 + 1"}


def lfsr_for(length: int) -> Lfsr:
    if length not in POLYNOMIALS:
        raise PrbsError(f"no polynomial for PRBS length {length!r} (known: {sorted(POLYNOMIALS)})")
    return Lfsr(POLYNOMIALS[length])
