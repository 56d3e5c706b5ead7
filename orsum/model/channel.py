"""The channel bank of a frame-based PRBS receiver, with the mismatch the specification's proof measures.

Channel i, frame m (A Discrete-Time Technique for Linearity Enhancement of Wideband Receivers, section 3.1,
eq. 3.1 and section 3.2, eq. 3.5, with the capacitor weights added):
    y_i[m] = g_i * sum_n w_i[n] s_i[n] x[mN + n] / sum_n w_i[n]  +  d_i
s_i the +-1 PRBS delayed by i (row i of S), g_i the channel gain, d_i its offset (in input units), w_i[n]
the weight of the averaging capacitor that holds sample n (all equal by default: then y = diag(g) P x + d
with P = S/N; one small weight is an undersized capacitor). The reconstruction x_hat = P^-1 y uses the
ideal P, frame by frame.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from orsum.model.matrix import closed_form_inverse, sign_matrix
from orsum.model.prbs import PrbsError


def _vector(name: str, values, n: int) -> np.ndarray:
    v = np.asarray(values, dtype=float)
    if v.shape != (n,):
        raise PrbsError(f"{name}: expected {n} values (one per channel), got shape {v.shape}")
    if not np.all(np.isfinite(v)):
        raise PrbsError(f"{name}: holds NaN or infinity")
    return v


@dataclass(frozen=True)
class ChannelBank:
    length: int                                   # N: channels = samples per frame = PRBS length
    gains: tuple[float, ...] | None = None        # g_i, default 1
    offsets: tuple[float, ...] | None = None      # d_i, default 0
    weights: tuple[tuple[float, ...], ...] | None = None   # w_i[n], default all 1
    s: np.ndarray = field(init=False, repr=False, compare=False)

    def __post_init__(self) -> None:
        n = self.length
        if not isinstance(n, int) or isinstance(n, bool):
            raise PrbsError(f"length {n!r} is not an integer")
        object.__setattr__(self, "s", sign_matrix(n))
        g = np.ones(n) if self.gains is None else _vector("gains", self.gains, n)
        d = np.zeros(n) if self.offsets is None else _vector("offsets", self.offsets, n)
        if self.weights is None:
            w = np.ones((n, n))
        else:
            w = np.asarray(self.weights, dtype=float)
            if w.shape != (n, n):
                raise PrbsError(f"weights: expected {n} x {n} (channel x sample), got shape {w.shape}")
            if not np.all(np.isfinite(w)) or np.any(w <= 0):
                raise PrbsError("weights: every capacitor weight must be a finite positive number")
        object.__setattr__(self, "gains", tuple(g))
        object.__setattr__(self, "offsets", tuple(d))
        object.__setattr__(self, "weights", tuple(tuple(r) for r in w))

    # arrays -------------------------------------------------------------------------------------
    @property
    def g(self) -> np.ndarray:
        return np.asarray(self.gains)

    @property
    def d(self) -> np.ndarray:
        return np.asarray(self.offsets)

    @property
    def w(self) -> np.ndarray:
        return np.asarray(self.weights)

    def effective_matrix(self) -> np.ndarray:
        """The matrix the bank applies: A[i, n] = g_i w_i[n] s_i[n] / sum_n w_i[n] (P_m of section 6.1)."""
        w = self.w
        return self.g[:, None] * w * self.s / w.sum(axis=1, keepdims=True)

    def frames(self, x: np.ndarray) -> np.ndarray:
        """Channel outputs y, shape (M, N), for a record x of M whole frames (length M*N)."""
        x = np.asarray(x)
        n = self.length
        if x.ndim != 1 or len(x) == 0 or len(x) % n:
            raise PrbsError(f"record of length {x.shape} is not a whole number of {n}-sample frames")
        if not np.all(np.isfinite(x)):
            raise PrbsError("record holds NaN or infinity")
        return x.reshape(-1, n) @ self.effective_matrix().T + self.d

    def reconstruct(self, x: np.ndarray) -> np.ndarray:
        """x_hat, the record reconstructed with the ideal P^-1 (length M*N)."""
        y = self.frames(x)
        return (y @ closed_form_inverse(self.length).T).reshape(-1)

    def with_undersized_capacitor(self, channel: int, sample: int, fraction: float) -> "ChannelBank":
        """The same bank with capacitor `sample` of `channel` at `fraction` of its nominal size."""
        if not 0 < fraction:
            raise PrbsError(f"capacitor fraction {fraction!r} must be positive")
        w = self.w.copy()
        w[channel, sample] *= fraction
        return ChannelBank(self.length, self.gains, self.offsets, tuple(map(tuple, w)))

    # measurements of section 5 items 3 (as the transistor-level system will make them) -------------
    def measured_offsets(self) -> np.ndarray:
        """Channel outputs at zero input (one frame)."""
        return self.frames(np.zeros(self.length))[0]

    def measured_gains(self) -> np.ndarray:
        """Each channel's response to its own in-phase PRBS (section 6.1.2's test input), offset removed:
        y_i = g_i sum w s_i s_i / sum w = g_i for any weights, so an undersized capacitor does not show."""
        d = self.measured_offsets()
        return np.array([self.frames(self.s[i])[0][i] - d[i] for i in range(self.length)])
