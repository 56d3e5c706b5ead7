"""The proof's test tone (orsum.model.proof): the bin the stated rule picks, the amplifier input factor
against the bank itself, the headroom rule with a case just past each of its limits at one corner, the
binding corner in both orders, the largest allowed amplitude, the mismatch draw, and the cubic-amplifier
estimate."""
from __future__ import annotations

import math

import numpy as np
import pytest

from orsum.model import proof
from orsum.model.agreement import AGREE_DB
from orsum.model.channel import ChannelBank
from orsum.model.planner import collisions, family_lines, plan_tone
from orsum.model.prbs import PrbsError, lfsr_for
from orsum.model.spectrum import tone

N, M = proof.PROOF_LENGTH, proof.TONE_FRAMES
FACTOR = proof.amplifier_input_factor(N, M, proof.TONE_BIN)


def brute_factor(b0: int, frames: int = M) -> float:
    """max_i |sum_n s[(n - i) mod N] exp(j w n)| / N written out from the LFSR's sequence."""
    s = lfsr_for(N).sequence()
    w = 2 * math.pi * b0 / (N * frames)
    return max(abs(sum(s[(n - i) % N] * complex(math.cos(w * n), math.sin(w * n)) for n in range(N))) / N
               for i in range(N))


def test_tone_constants():
    assert (N, M, proof.TONE_BIN, proof.TONE_AMPLITUDE_V) == (7, 16, 17, 0.030)
    assert proof.tone_frequency_hz() == pytest.approx(21.25e6)
    assert proof.tone_bin_for(16) == 17 and proof.tone_bin_for(32) == 34 and proof.tone_bin_for(48) == 51
    st = proof.stimulus(32)
    assert (st.frames, st.tone_bin, st.amplitude) == (32, 34, 0.030)


@pytest.mark.parametrize("frames", [8, 24, 0, 15])
def test_records_that_cannot_hold_the_tone_are_refused(frames):
    with pytest.raises(PrbsError):
        proof.tone_bin_for(frames)


def test_the_rule_picks_the_constant_bin_and_it_is_the_least_factor_by_brute_force():
    assert proof.choose_tone_bin(N, M) == proof.TONE_BIN
    legal = [b for b in range(M + 1, N * M // 2 + 1) if 2 * b < N * M and not collisions(family_lines(N, M, b))]
    factors = {b: brute_factor(b) for b in legal}
    assert min(factors, key=factors.get) == proof.TONE_BIN
    assert factors[proof.TONE_BIN] == pytest.approx(FACTOR, rel=1e-12)
    assert plan_tone(N, M).tone_bin != proof.TONE_BIN and factors[plan_tone(N, M).tone_bin] > FACTOR


def test_factor_is_what_the_bank_puts_at_each_amplifier():
    """The frame averages of cos and sin tones through ChannelBank.frames give A |H_i| on every frame."""
    bank = ChannelBank(N)
    a = 0.03
    c = bank.frames(tone(proof.TONE_BIN, M, N, a))
    s = bank.frames(tone(proof.TONE_BIN, M, N, a, -math.pi / 2))
    mag = np.abs(c + 1j * s)                                        # (frames, channels)
    h = proof.channel_responses(N, M, proof.TONE_BIN)
    assert np.allclose(mag, a * h[None, :], rtol=1e-12)
    assert mag.max() == pytest.approx(a * FACTOR, rel=1e-12)


# ------------------------------------------------------------------------------------------ headroom
def test_the_chosen_amplitude_meets_the_rule_at_every_corner():
    rows = proof.headroom()
    assert [r.corner for r in rows] == ["tt", "ss", "ff"] and all(r.ok for r in rows)
    assert proof.TONE_AMPLITUDE_V <= proof.largest_amplitude()
    assert rows[2].peak_v == pytest.approx(0.030 * FACTOR)


def _amp_for_fraction(fraction: float, corner: str) -> float:
    c = next(c for c in proof.SPINE_CORNERS if c.name == corner)
    return fraction * c.linear_range_v / FACTOR


@pytest.mark.parametrize("scale,ok", [(0.9999, True), (1.0001, False)])
def test_peak_share_just_inside_and_just_past_fails_only_the_tightest_corner(scale, ok):
    a = _amp_for_fraction(proof.HEADROOM_FRACTION * scale, "ff")
    rows = {r.corner: r.ok for r in proof.headroom(a)}
    assert rows == {"tt": True, "ss": True, "ff": ok}


@pytest.mark.parametrize("scale,ok", [(0.9999, True), (1.0001, False)])
def test_peak_plus_offset_just_inside_and_just_past_fails_only_one_corner(scale, ok):
    """A large offset sigma puts peak + 3 sigma at the ff range (the others have more room)."""
    a = 0.02
    ff = next(c for c in proof.SPINE_CORNERS if c.name == "ff")
    sigma = (ff.linear_range_v * scale - a * FACTOR) / proof.OFFSET_SIGMAS
    rows = {r.corner: r.ok for r in proof.headroom(a, sigma_os=sigma)}
    assert rows == {"tt": True, "ss": True, "ff": ok}


def test_tightest_corner_whatever_the_order():
    rows = proof.headroom()
    assert proof.tightest(rows).corner == proof.tightest(rows[::-1]).corner == "ff"
    swapped = tuple(proof.AmplifierCorner(c.name, c.temp_c, c.gain, r) for c, r in
                    zip(proof.SPINE_CORNERS, (0.020, 0.028, 0.030)))
    for order in (swapped, swapped[::-1]):
        assert proof.tightest(proof.headroom(corners=order)).corner == "tt"


def test_largest_amplitude_is_the_rule_s_edge():
    a = proof.largest_amplitude()
    assert all(r.ok for r in proof.headroom(a * (1 - 1e-9)))
    assert not all(r.ok for r in proof.headroom(a * (1 + 1e-6)))


@pytest.mark.parametrize("amplitude", [0.0, -0.01, math.nan, math.inf])
def test_garbled_amplitude_is_refused(amplitude):
    with pytest.raises(PrbsError):
        proof.headroom(amplitude)


def test_garbled_corner_is_refused():
    with pytest.raises(PrbsError):
        proof.headroom(corners=())
    with pytest.raises(PrbsError):
        proof.headroom(corners=(proof.AmplifierCorner("nokit", 27.0, 10.0, 0.0),))


# ------------------------------------------------------------------------------------------ mismatch draw
def test_mismatched_bank_is_a_fixed_function_of_the_seed():
    a, b = proof.mismatched_bank(5), proof.mismatched_bank(5)
    assert a.gains == b.gains and a.offsets == b.offsets and a.weights == b.weights
    assert proof.mismatched_bank(6).gains != a.gains
    assert proof.SIGMA_C == pytest.approx(0.0047 / 14)
    for bad in (-1, 1.5, True):
        with pytest.raises(PrbsError):
            proof.mismatched_bank(bad)


# ------------------------------------------------------------------------------------------ compression
def test_a_nearly_linear_amplifier_changes_nothing():
    wide = (proof.AmplifierCorner("wide", 27.0, 14.0, 100.0),)
    (row,) = proof.compression_check(range(1, 6), corners=wide)
    assert row.worst_change_db < 1e-6 and row.flips == 0


def test_compression_at_the_chosen_tone_stays_inside_the_window_and_grows_toward_the_one_percent_point():
    seeds = range(1, 11)
    at_tone = proof.compression_check(seeds)
    ff = tuple(c for c in proof.SPINE_CORNERS if c.name == "ff")
    (at_limit,) = proof.compression_check(seeds, _amp_for_fraction(1.0, "ff"), ff)
    assert all(r.worst_change_db < AGREE_DB for r in at_tone)
    assert at_limit.worst_change_db > max(r.worst_change_db for r in at_tone)


def test_compression_check_refuses_no_seeds_and_a_bad_drive():
    with pytest.raises(PrbsError):
        proof.compression_check(())
    with pytest.raises(PrbsError):
        proof.compression_check((1,), drive=0.0)


def test_largest_amplitude_takes_the_tightest_corner_whatever_the_order():
    corners = tuple(proof.AmplifierCorner(n, 27.0, 14.0, r) for n, r in (("a", 0.030), ("b", 0.020), ("c", 0.028)))
    expected = min(proof.HEADROOM_FRACTION * 0.020, 0.020 - proof.OFFSET_SIGMAS * proof.SIGMA_OS_V) / FACTOR
    assert proof.largest_amplitude(corners) == pytest.approx(expected)
    assert proof.largest_amplitude(corners[::-1]) == pytest.approx(expected)
    assert proof.largest_amplitude(proof.SPINE_CORNERS[::-1]) == proof.largest_amplitude()
