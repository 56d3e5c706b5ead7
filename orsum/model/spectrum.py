"""Spectra of reconstructed records, and the convention every line power in the project uses.

Convention: a coherent record of L = M N samples at f_CLK (whole frames, rectangular window), X = FFT(x)/L,
and the TWO-SIDED line power |X[b]|^2 at bin b (frequency b f_CLK / L; bin L - b is -b). A cosine of
amplitude A on bin b0 gives |X[b0]|^2 = |X[-b0]|^2 = A^2/4. Offset lines sit at bins k M (k f_CLK/N), gain
images of a tone on bin b0 at b0 + k M and -b0 + k M.
"""
from __future__ import annotations

import numpy as np

from orsum.model.prbs import PrbsError


def line_powers(record: np.ndarray, length: int) -> np.ndarray:
    """Two-sided line power |FFT(x)/L|^2 of a record of whole frames."""
    x = np.asarray(record)
    if x.ndim != 1 or len(x) == 0 or len(x) % length:
        raise PrbsError(f"record of length {x.shape} is not a whole number of {length}-sample frames")
    if not np.all(np.isfinite(x)):
        raise PrbsError("record holds NaN or infinity")
    return np.abs(np.fft.fft(x) / len(x)) ** 2


def tone(bin_: int, frames: int, length: int, amplitude: float = 1.0, phase: float = 0.0) -> np.ndarray:
    """A cos(2 pi b0 t / L + phase) over M whole frames: coherent on bin b0."""
    n = frames * length
    if not 0 < bin_ < n / 2:
        raise PrbsError(f"tone bin {bin_} must lie strictly between 0 and L/2 = {n / 2:g}")
    t = np.arange(n)
    return amplitude * np.cos(2 * np.pi * bin_ * t / n + phase)


def to_db(power):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power)
