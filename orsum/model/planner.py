"""Tone planner: the input bin b0 of a coherent test record whose spectral lines can all be read apart.

Record: M whole frames of an N-channel receiver, L = M N samples at f_CLK, bins of f_CLK/L (the line-power
convention of orsum.model.spectrum). A tone on bin b0 and the mismatch of the channels put lines on these
families (A Discrete-Time Technique for Linearity Enhancement of Wideband Receivers, section 3.1 for the
offset lines, section 3.2 for the gain images; the harmonics of a weakly non-linear channel, section 2.2.1,
fold the same way):
    signal       +-b0
    offset       k M                 k = 0 .. N-1     (k f_CLK/N)
    gain_image   +-b0 + k M          k = 1 .. N-1
    hd<h>        +-h b0 + k M        k = 0 .. N-1, h = 2 .. 5
all taken mod L; bin b and bin L - b are the two sides of one line, and every family holds both sides.

Rule: no bin holds lines of two different families, and, beyond that, no family puts two of its own lines
on one bin (a harmonic never lands on its own mirror image), so every line can be read alone.

Why M >= 11 is needed and enough: every family fills whole residue classes of the bin index mod M (offsets
0, the tone and its images +-r with r = b0 mod M, HD h +-h r). The rule holds exactly when
0, +-r, +-2r, .. +-5r are eleven different residues, i.e. j r != 0 (mod M) for j = 1 .. 10; that needs
M >= 11 and holds for r = 1 whenever M >= 11. The band the document says the receiver uses is
f_CLK/N .. f_CLK/2 (section 2.2.2 and the summary of chapter 2), bins M < b0 < L/2; the condition depends
on r only and holds for M - r whenever it holds for r, so a good residue r < M/2 exists whenever any does,
and b0 = M + r lies inside the band (M + r < 1.5 M <= L/2 for N >= 3): the planner searches the band only.

Tie-break (deterministic), among the in-band b0 that satisfy the rule:
  1. the largest smallest distance (in bins, around the circle of L bins) between two lines of different
     families, so a line keeps its neighbours as far off as the record allows;
  2. b0 coprime to L (the usual coherent-sampling choice: every sample of the record sees a different
     tone phase);
  3. closest to the band centre (M + L/2)/2, away from both band edges;
  4. the smaller b0.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from orsum.model.prbs import PrbsError

HARMONICS = (2, 3, 4, 5)
FAMILIES = ("signal", "offset", "gain_image") + tuple(f"hd{h}" for h in HARMONICS)
# eleven residues (0, +-r .. +-5r) must differ, see the module docstring
MIN_FRAMES = 2 * max(HARMONICS) + 1


class PlanError(PrbsError):
    """No tone bin satisfies the planner's rule for this N and M."""


def check_length(length) -> int:
    """N must be a maximal-length PRBS length 2^n - 1 with n >= 2."""
    if not isinstance(length, int) or isinstance(length, bool):
        raise PrbsError(f"PRBS length {length!r} is not an integer")
    if length < 3 or (length + 1) & length:
        raise PrbsError(f"PRBS length {length} is not 2^n - 1 (n >= 2): no maximal-length PRBS has it")
    return length


def check_frames(frames) -> int:
    if not isinstance(frames, int) or isinstance(frames, bool) or frames < 1:
        raise PrbsError(f"frame count {frames!r} must be a positive integer")
    return frames


def family_lines(length: int, frames: int, tone_bin: int) -> dict[str, list[int]]:
    """Every line of every family as a bin in 0 .. L-1, one entry per line side (duplicates kept, so a
    coincidence inside a family shows as a repeated bin)."""
    n, m = check_length(length), check_frames(frames)
    big_l = m * n
    if not isinstance(tone_bin, int) or isinstance(tone_bin, bool):
        raise PrbsError(f"tone bin {tone_bin!r} is not an integer")
    if not 0 < tone_bin < big_l / 2:
        raise PrbsError(f"tone bin {tone_bin} must lie strictly between 0 and L/2 = {big_l / 2:g}")
    fam = {
        "signal": [tone_bin % big_l, (-tone_bin) % big_l],
        "offset": [(k * m) % big_l for k in range(n)],
        "gain_image": [(s * tone_bin + k * m) % big_l for s in (1, -1) for k in range(1, n)],
    }
    for h in HARMONICS:
        fam[f"hd{h}"] = [(s * h * tone_bin + k * m) % big_l for s in (1, -1) for k in range(n)]
    return fam


def collisions(lines: dict[str, list[int]]) -> list[tuple[int, str, str]]:
    """Every bin that holds two lines, brute force: (bin, family, family); the same name twice means two
    lines of one family."""
    seen: dict[int, str] = {}
    out = []
    for name in lines:
        for b in lines[name]:
            if b in seen:
                out.append((b, seen[b], name))
            else:
                seen[b] = name
    return out


def min_separation(lines: dict[str, list[int]], record_length: int) -> int:
    """Smallest circular distance between two lines of different families (0 if they share a bin)."""
    pts = sorted((b, name) for name in lines for b in lines[name])
    best = record_length
    # the closest pair of differently labelled points on a circle is always an adjacent pair
    for (b1, f1), (b2, f2) in zip(pts, pts[1:] + [(pts[0][0] + record_length, pts[0][1])]):
        if f1 != f2:
            best = min(best, b2 - b1)
    return best


@dataclass(frozen=True)
class TonePlan:
    length: int                     # N
    frames: int                     # M
    tone_bin: int                   # b0
    lines: dict                     # family -> sorted tuple of bins (both sides)
    min_separation: int             # bins between the closest lines of two families

    @property
    def record_length(self) -> int:
        return self.length * self.frames

    @property
    def band(self) -> tuple[int, int]:
        """(M, L/2): the bins of f_CLK/N and f_CLK/2; the tone lies strictly between them."""
        return self.frames, self.record_length // 2

    def family_of(self, bin_: int) -> str | None:
        b = bin_ % self.record_length
        for name, bins in self.lines.items():
            if b in bins:
                return name
        return None

    def positive(self, family: str) -> tuple[int, ...]:
        """The family's bins on the positive-frequency side, 0 <= b <= L/2 (one per line)."""
        return tuple(b for b in self.lines[family] if 2 * b <= self.record_length)


def plan_tone(length: int, frames: int) -> TonePlan:
    """The tone bin for N channels and M frames by the rule and tie-break of the module docstring."""
    n, m = check_length(length), check_frames(frames)
    big_l = n * m
    if m < MIN_FRAMES:
        raise PlanError(f"no tone plan for N = {n}, M = {m}: the offset lines, the tone with its gain images "
                        f"and HD{HARMONICS[0]}-HD{HARMONICS[-1]} with theirs fill {MIN_FRAMES} residue classes "
                        f"of the bin index mod M, so M must be at least {MIN_FRAMES}")
    centre2 = m + big_l / 2                  # twice the band centre, kept exact for even L
    best = None
    for b0 in range(m + 1, (big_l + 1) // 2):
        lines = family_lines(n, m, b0)
        if collisions(lines):
            continue
        key = (-min_separation(lines, big_l), math.gcd(b0, big_l) != 1, abs(2 * b0 - centre2), b0)
        if best is None or key < best[0]:
            best = (key, b0, lines)
    if best is None:
        raise PlanError(f"no tone bin between f_CLK/N and f_CLK/2 (bins {m} .. {big_l / 2:g}) keeps the "
                        f"families apart for N = {n}, M = {m}")
    _, b0, lines = best
    return TonePlan(n, m, b0, {k: tuple(sorted(v)) for k, v in lines.items()}, min_separation(lines, big_l))
