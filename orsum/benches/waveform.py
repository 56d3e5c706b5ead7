"""Logic edges of sampled waveforms and the least / greatest of judged values, shared by the digital
benches (orsum.benches.timing_checks, orsum.benches.dff).

A check that finds nothing to judge raises WaveformError: no edge, no value, a garbled record is never a
pass or a zero."""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Sequence

import numpy as np

Edge = tuple[float, str]          # (time s, "r" | "f")


class WaveformError(RuntimeError):
    """Waveforms that cannot be judged (too short, garbled, no edges or values where some are needed)."""


def edges(t: np.ndarray, v: np.ndarray, threshold: float) -> list[Edge]:
    """Crossings of `threshold`, interpolated linearly between time points, each marked rising or falling."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise WaveformError(f"waveform of shape {v.shape} against time {t.shape}")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("time is not strictly increasing")
    above = v > threshold
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out: list[Edge] = []
    for i in idx:
        x = t[i] + (threshold - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        out.append((float(x), "r" if above[i + 1] else "f"))
    return out


def least(values: Sequence[float], what: str) -> float:
    if len(values) == 0:
        raise WaveformError(f"no values for the least {what}")
    return float(min(values))


def greatest(values: Sequence[float], what: str) -> float:
    if len(values) == 0:
        raise WaveformError(f"no values for the greatest {what}")
    return float(max(values))


@dataclass
class Verdict:
    """Figures and failures a bench's checks gather (a failure is a line of text naming what failed)."""
    figures: dict[str, float] = field(default_factory=dict)
    failures: list[str] = field(default_factory=list)

    def fail(self, text: str) -> None:
        self.failures.append(text)

    @property
    def passed(self) -> bool:
        return not self.failures
