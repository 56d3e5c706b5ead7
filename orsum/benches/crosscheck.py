"""Comparison of a transient figure with the figure of another analysis, within a stated ratio.

A check passes only if both values are finite and non-zero, have the same sign (a swapped OUTP/OUTN shows
as a gain of the other sign), and the larger of |measured/reference| and |reference/measured| is at most
max_ratio. The test is symmetric: swapping measured and reference gives the same verdict, so neither
value is favoured (no min-for-max slip), and a factor of 2 either way fails whenever max_ratio < 2.
"""
from __future__ import annotations

import math
from dataclasses import dataclass


@dataclass(frozen=True)
class CrossCheck:
    name: str
    measured: float
    reference: float
    max_ratio: float
    passed: bool
    reason: str

    def line(self) -> str:
        verdict = "pass" if self.passed else "FAIL"
        return (f"{verdict} {self.name}: measured {self.measured:.6g}, reference {self.reference:.6g}, "
                f"allowed ratio {self.max_ratio:.6g}{'; ' + self.reason if self.reason else ''}")


def compare(name: str, measured: float, reference: float, max_ratio: float) -> CrossCheck:
    if not (math.isfinite(max_ratio) and max_ratio > 1.0):
        raise ValueError(f"{name}: max_ratio must be a finite number above 1, got {max_ratio!r}")
    values = (measured, reference)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        return CrossCheck(name, measured, reference, max_ratio, False, "a value is not a finite number")
    if measured == 0 or reference == 0:
        return CrossCheck(name, measured, reference, max_ratio, False, "a value is zero")
    if (measured > 0) != (reference > 0):
        return CrossCheck(name, measured, reference, max_ratio, False, "signs differ")
    ratio = max(abs(measured / reference), abs(reference / measured))
    if ratio > max_ratio:
        return CrossCheck(name, measured, reference, max_ratio, False, f"ratio {ratio:.6g} exceeds {max_ratio:.6g}")
    return CrossCheck(name, measured, reference, max_ratio, True, "")


def db_ratio(db: float) -> float:
    """The amplitude ratio of a dB tolerance (0.5 dB -> 1.0593)."""
    return 10.0 ** (db / 20.0)
