"""The PRBS matrix P = S/N and its inverse (A Discrete-Time Technique for Linearity Enhancement of Wideband
Receivers, section 2.1.1, eq. 2.1 and Appendix A.1).

Row i of S is the +-1 PRBS delayed by i samples, S[i, n] = s[(n - i) mod N]; P = S/N because each channel
averages N equal samples, so y = P x is the frame of channel outputs for a frame of input samples x.

Closed-form inverse: with the autocorrelation of an m-sequence (N at shift 0, -1 elsewhere) and the
sequence sum -1, S S^T = (N + 1) I - J and S J = -J (J all ones), so
    S^-1 = (S^T - J) / (N + 1),      P^-1 = N (S^T - J) / (N + 1),
whose entries are 0 (where s = +1) and -2N/(N + 1) (where s = -1), as section 2.1.2 states. Column k of
P^-1 is built from ROW k of P (its transpose), which is what Appendix A, eq. A.5 - A.9 use.
"""
from __future__ import annotations

from functools import lru_cache

import numpy as np

from orsum.model.prbs import PrbsError, lfsr_for


def shifted_rows(sequence: np.ndarray) -> np.ndarray:
    """S[i, n] = s[(n - i) mod N]: row i is the sequence delayed by i samples."""
    s = np.asarray(sequence, dtype=float)
    if s.ndim != 1 or len(s) < 3:
        raise PrbsError(f"a PRBS of length >= 3 is needed, got shape {s.shape}")
    return np.stack([np.roll(s, i) for i in range(len(s))])


def sign_matrix(length: int) -> np.ndarray:
    """S for the specification's PRBS of this length (a fresh array; the LFSR runs once per length)."""
    return _sign_matrix(length).copy()


@lru_cache(maxsize=None)
def _sign_matrix(length: int) -> np.ndarray:
    s = shifted_rows(lfsr_for(length).sequence())
    s.setflags(write=False)
    return s


def prbs_matrix(length: int) -> np.ndarray:
    """P = S/N for the specification's PRBS of this length."""
    return sign_matrix(length) / length


def closed_form_inverse(length: int) -> np.ndarray:
    """P^-1 = N (S^T - J)/(N + 1), from the m-sequence properties (no numerical inversion)."""
    s = sign_matrix(length)
    return length * (s.T - np.ones_like(s)) / (length + 1)


def condition_number(length: int) -> float:
    """2-norm condition number of P (largest over smallest singular value)."""
    return float(np.linalg.cond(prbs_matrix(length), 2))


def condition_number_closed_form(length: int) -> float:
    """Singular values of S: |sum s| = 1 for the all-ones direction, sqrt(N + 1) for the others (S S^T =
    (N + 1) I - J), so cond(P) = cond(S) = sqrt(N + 1)."""
    return float(np.sqrt(length + 1))


def reconstruct(frames_y: np.ndarray, p_inv: np.ndarray) -> np.ndarray:
    """x_hat for every frame: frames_y has shape (M, N) (channel outputs per frame); returns (M, N)."""
    y = np.asarray(frames_y, dtype=complex if np.iscomplexobj(frames_y) else float)
    if y.ndim != 2 or y.shape[1] != p_inv.shape[0]:
        raise PrbsError(f"frames of shape {y.shape} do not fit a {p_inv.shape[0]}-channel inverse")
    return y @ p_inv.T
