"""Exact line amplitudes of a reconstructed record, from the channels' offsets, gains and weights.

The bank is linear, so the reconstructed record of a tone plus offsets is a sum of lines that can be
written down without simulating it (the convention is orsum.model.spectrum's: X = FFT/L, two-sided):
- offsets: e = P^-1 d repeats every frame, so its lines sit at bins k M with X[k M] = (1/N) sum_n e[n]
  exp(-j 2 pi k n / N) (A Discrete-Time Technique for Linearity Enhancement of Wideband Receivers,
  section 3.1, eq. 3.1 - 3.3);
- a complex tone a exp(j w t) meets channel i's response H_i(w) = sum_n w_i[n] s_i[n] exp(j w n)/sum_n w_i[n];
  frame m of the reconstruction is a exp(j w m N) sum_i P^-1[n, i] g_i H_i(w) = a exp(j w (m N + n)) u[n],
  u periodic in n, so the record holds lines at bins b0 + k M with amplitudes a U_k, U the DFT of u / N
  (section 3.2: the gain images at f0 +- k f_CLK/N). With ideal channels u = 1: only the tone returns.
A real tone A cos is the sum of a = A/2 on +b0 and a = A/2 on -b0; lines on the same bin add as phasors.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from orsum.model.channel import ChannelBank
from orsum.model.matrix import closed_form_inverse
from orsum.model.prbs import PrbsError


@dataclass(frozen=True)
class Stimulus:
    """A coherent cosine of amplitude A on bin b0 of a record of M frames (A = 0: offsets alone)."""
    frames: int
    tone_bin: int
    amplitude: float = 1.0
    phase: float = 0.0

    def record_length(self, length: int) -> int:
        return self.frames * length


def offset_lines(bank: ChannelBank, frames: int) -> dict[int, complex]:
    """{bin: complex amplitude} of the offsets' lines (bins k M, k = 0 .. N-1)."""
    n = bank.length
    e = closed_form_inverse(n) @ bank.d
    spectrum = np.fft.fft(e) / n
    return {(k * frames) % (frames * n): complex(spectrum[k]) for k in range(n)}


def tone_lines(bank: ChannelBank, frames: int, tone_bin: int, amplitude: complex) -> dict[int, complex]:
    """{bin: complex amplitude} of a complex tone amplitude*exp(j 2 pi b0 t / L) after the bank and P^-1."""
    n = bank.length
    big_l = frames * n
    omega = 2 * np.pi * tone_bin / big_l
    idx = np.arange(n)
    w = bank.w
    h = (w * bank.s * np.exp(1j * omega * idx)).sum(axis=1) / w.sum(axis=1)     # H_i(w), one per channel
    v = closed_form_inverse(n) @ (bank.g * h)                                 # frame 0 of the reconstruction
    u = v * np.exp(-1j * omega * idx)
    big_u = np.fft.fft(u) / n
    return {(tone_bin + k * frames) % big_l: complex(amplitude * big_u[k]) for k in range(n)}


def predicted_lines(bank: ChannelBank, stim: Stimulus) -> np.ndarray:
    """Complex line amplitudes on every bin (length L), offsets plus the real tone's two halves."""
    big_l = stim.record_length(bank.length)
    if stim.amplitude and not 0 < stim.tone_bin < big_l / 2:
        raise PrbsError(f"tone bin {stim.tone_bin} must lie strictly between 0 and L/2 = {big_l / 2:g}")
    x = np.zeros(big_l, dtype=complex)
    for b, a in offset_lines(bank, stim.frames).items():
        x[b] += a
    if stim.amplitude:
        half = stim.amplitude / 2
        for b, a in tone_lines(bank, stim.frames, stim.tone_bin, half * np.exp(1j * stim.phase)).items():
            x[b] += a
        for b, a in tone_lines(bank, stim.frames, -stim.tone_bin, half * np.exp(-1j * stim.phase)).items():
            x[b] += a
    return x


def predicted_powers(bank: ChannelBank, stim: Stimulus) -> np.ndarray:
    """Two-sided line powers |X[b]|^2 the model predicts on every bin."""
    return np.abs(predicted_lines(bank, stim)) ** 2
