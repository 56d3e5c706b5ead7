"""The timing bench's judgement (orsum.benches.timing_checks, orsum.benches.timing.judge) on made-up waveforms:
an ideal set drawn from the frame-timing diagram passes, and each check fails on its own planted error,
on each side of its limit."""
from __future__ import annotations

import numpy as np
import pytest

from orsum.benches import timing
from orsum.benches.timing_checks import (TimingCheckError, check_break_before_make, check_ordered, check_pattern, check_phases, frame_orderings)
from orsum.benches.waveform import Verdict, edges, least, greatest
from orsum.cells.frame_timing import LENGTH, PHASE_PORTS
from orsum.cells.lfsr import PHASES, expected_bits

VDD = 1.8
F = timing.F_CLK_HZ
T = 1 / F
DT = 10e-12


def square(t: np.ndarray, intervals, edge: float = 20e-12) -> np.ndarray:
    """A 0/VDD waveform high on each (rise, fall) interval, with linear edges of `edge`."""
    v = np.zeros_like(t)
    for r, f in intervals:
        v = np.maximum(v, np.clip((t - r) / edge + 0.5, 0, 1) * np.clip((f - t) / edge + 0.5, 0, 1))
    return v * VDD


def ideal(delay: float = 0.3e-9, d: float = 0.3e-9, bit_delay: float = 0.6e-9, dead: float = 0.3e-9,
          sel_delay: float | None = None, cmp_slots=(4, 6), overlap_phase: int | None = None, stretch: float = 0.0,
          frame_delay: float | None = None, bit_delays: dict[int, float] | None = None,
          lfsr_currents: dict[int, float] | None = None, extra_cmp: bool = False,
          wrong_bit: tuple[int, int] | None = None) -> dict[str, np.ndarray]:
    """Waveforms of the diagram: slot n of frame f starts at t0 + (7 f + n - 1) T; S_n high from its CLKv
    + d to the next CLK^ + delay; frame signals change delay after their CLKv."""
    t0 = timing.t0(F)
    stop = timing.stop_time(F)
    t = np.arange(0, stop, DT)
    w: dict[str, np.ndarray] = {"time": t}
    slots = int((stop - t0) / T) + 1
    clkv = lambda k: t0 + k * T + T / 2          # noqa: E731  (k: slot count from t0)
    clk_up = lambda k: t0 + k * T                # noqa: E731
    w["v(clk)"] = square(t, [(clk_up(k) - T, clk_up(k) - T / 2) for k in range(slots + 1)])
    w["v(reset)"] = square(t, [(-1, 1.25 * T)])
    for n, name in enumerate(PHASE_PORTS, start=1):
        iv = []
        for k in range(slots):
            if k % LENGTH == n - 1:
                fall = clk_up(k + 1) + delay + (stretch if overlap_phase == n else 0)
                iv.append((clkv(k) + d, fall))
        w[f"v({name.lower()})"] = square(t, iv)
    sd = delay + 0.2e-9 if sel_delay is None else sel_delay
    fd = delay if frame_delay is None else frame_delay
    sela, selb, avga, avgb, rsta, rstb, cmp_ = [], [], [], [], [], [], []
    frames = slots // LENGTH + 1
    for f in range(frames):
        base = f * LENGTH
        a_samples = f % 2 == 0
        (sela if a_samples else selb).append((clk_up(base) + sd, clk_up(base + LENGTH) + sd))
        read_avg, read_rst = (avgb, rstb) if a_samples else (avga, rsta)
        read_avg.append((clkv(base) + fd, clkv(base + 6) + fd))
        read_rst.append((clkv(base + 5) + fd, clkv(base + 6) + fd))
        cmp_.append((clkv(base + cmp_slots[0] - 1) + fd, clkv(base + cmp_slots[1] - 1) + fd))
        if extra_cmp:
            cmp_.append((clkv(base + 1) + fd, clkv(base + 2) + fd))
    selb.insert(0, (-1, clk_up(0) + sd))
    for name, iv in (("sela", sela), ("selb", selb), ("avga", avga), ("avgb", avgb), ("rsta", rsta),
                     ("rstb", rstb), ("cmpclk", cmp_)):
        w[f"v({name})"] = square(t, iv)
    for k in PHASES:
        bits = expected_bits(k, slots + 2)
        if wrong_bit is not None and wrong_bit[0] == k:
            bits[wrong_bit[1]] ^= 1
        # bit for slot n (n = 0 ..) settles bit_delay after the CLKv of slot n
        bd = (bit_delays or {}).get(k, bit_delay)
        hi, lo = [], []
        for j, b in enumerate(bits[:slots]):
            start, end = clkv(j) + bd, clkv(j + 1) + bd
            if j == 0:
                start = -1
            (hi if b else lo).append((start + (dead if j else 0), end))
        w[f"v(bit{k})"] = square(t, hi)
        w[f"v(bitb{k})"] = square(t, lo)
    w["i(vddf)"] = -np.full_like(t, 100e-6)
    for k in PHASES:
        w[f"i(vddl{k})"] = -np.full_like(t, (lfsr_currents or {}).get(k, 100e-6))
    return w


def test_edges_are_interpolated_both_ways():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.8, 1.8, 0.0])
    assert edges(t, v, 0.9) == [(0.5, "r"), (2.5, "f")]
    with pytest.raises(TimingCheckError):
        edges(t, v[:3], 0.9)


def test_ideal_diagram_passes_every_check():
    v = timing.judge(ideal(), VDD, F)
    assert v.passed, v.failures
    assert v.figures["gap_min_s"] == pytest.approx(T / 2, abs=2 * DT)
    assert v.figures["I_frame_timing_A"] == pytest.approx(100e-6, rel=1e-6)
    assert all(v.figures[f"pattern_mismatches_p{k}"] == 0 for k in PHASES)


def test_overlapping_phases_fail_and_the_gap_is_negative():
    # S3 held 10 ps past S4's rise fails; held to 10 ps before it passes with a 10 ps least gap
    reach = T / 2 + 0.3e-9 - 0.3e-9
    v = timing.judge(ideal(overlap_phase=3, stretch=reach + 10e-12), VDD, F)
    assert not v.passed and v.figures["gap_min_s"] == pytest.approx(-10e-12, abs=2e-12)
    assert any("overlap" in f for f in v.failures)
    ok = timing.judge(ideal(overlap_phase=3, stretch=reach - 10e-12), VDD, F)
    assert not any("overlap" in f for f in ok.failures) and ok.figures["gap_min_s"] == pytest.approx(10e-12, abs=2e-12)


def test_select_toggling_before_the_last_phase_closes_fails_the_bank_ordering():
    # S7 closes 0.3 ns after CLK^ 1: a select 10 ps before it fails, 10 ps after it passes
    early = timing.judge(ideal(sel_delay=0.3e-9 - 10e-12), VDD, F)
    assert any("bank select" in f for f in early.failures)
    late = timing.judge(ideal(sel_delay=0.3e-9 + 10e-12), VDD, F)
    assert late.passed, late.failures
    assert 0 < late.figures["order_bank_min_s"] < 20e-12


def test_select_toggling_after_the_first_phase_opens_fails():
    # S1 opens at CLKv 1 + 0.3 ns; the select 10 ps later fails (and leaves its half period)
    v = timing.judge(ideal(sel_delay=T / 2 + 0.3e-9 + 10e-12), VDD, F)
    assert any("bank select" in f for f in v.failures)


def test_comparator_clock_after_the_reset_fails():
    v = timing.judge(ideal(cmp_slots=(7, 8)), VDD, F)
    assert not v.passed


def test_one_wrong_bit_of_one_phase_fails_the_pattern_only_for_that_phase():
    v = timing.judge(ideal(wrong_bit=(4, 9)), VDD, F)
    assert v.figures["pattern_mismatches_p4"] == 1
    assert all(v.figures[f"pattern_mismatches_p{k}"] == 0 for k in PHASES if k != 4)
    assert any("phase 4" in f for f in v.failures)


def test_pattern_refuses_bit_and_complement_equal_at_a_sampling_edge():
    v = Verdict()
    bit = [(1.0, "r"), (3.0, "f")]
    check_pattern(0, bit, bit, [2.0], [1], False, False, v)
    assert any("both high" in f for f in v.failures)


def test_break_before_make_overlap_fails_and_dead_time_is_the_least():
    v = Verdict()
    bit = [(1.0, "r"), (3.0, "f"), (5.0, "r")]
    bitb = [(0.5, "f"), (3.2, "r"), (4.9, "f")]
    check_break_before_make(0, bit, bitb, (False, True), 0.0, v)
    assert v.passed and v.figures["dead_time_min_p0_s"] == pytest.approx(0.1)
    v2 = Verdict()
    check_break_before_make(0, bit, [(0.5, "f"), (2.9, "r"), (4.9, "f")], (False, True), 0.0, v2)
    assert any("while the other output is high" in f for f in v2.failures)


def test_ordered_list_missing_edge_and_wrong_order_fail():
    v = Verdict()
    assert check_ordered("x", [("a", 1.0), ("b", 2.0), ("c", 2.5)], v) == pytest.approx(0.5)
    assert v.passed
    check_ordered("y", [("a", 1.0), ("b", None)], v)
    check_ordered("z", [("a", 2.0), ("b", 1.0)], v)
    assert len(v.failures) == 2


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_least_and_greatest_on_unequal_inputs(values):
    assert least(values, "x") == 1.0 and greatest(values, "x") == 3.0
    assert least(list(reversed(values)), "x") == 1.0 and greatest(list(reversed(values)), "x") == 3.0


def test_least_of_nothing_is_an_error_not_a_zero():
    with pytest.raises(TimingCheckError):
        least([], "gap")


def test_too_short_a_record_cannot_be_judged():
    w = ideal()
    cut = w["time"] < timing.t0(F) + 10 * T
    short = {k: a[cut] for k, a in w.items()}
    with pytest.raises(TimingCheckError):
        timing.judge(short, VDD, F)


def test_phase_gap_least_is_the_smaller_of_two_unequal_gaps_in_either_order():
    # two runs of pulses; the gap after S2 is the small one, then the gap after S5
    for small_after in (2, 5):
        sig = {}
        for n, name in enumerate(PHASE_PORTS, start=1):
            pulses_ = []
            for f in range(3):
                r = f * 7 + n
                fall = r + 0.5 + (0.4 if n == small_after else 0.0)
                pulses_ += [(float(r), "r"), (fall, "f")]
            sig[name] = pulses_
        v = Verdict()
        check_phases(sig, 0.5, 3, v)
        assert v.figures["gap_min_s"] == pytest.approx(0.1)


def test_frame_average_is_a_time_average_over_the_window():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    i = np.array([0.0, 2.0, 2.0, 0.0])
    assert timing.frame_average(t, i, 1.0, 3.0) == pytest.approx(2.0)
    assert timing.frame_average(t, i, 0.0, 4.0) == pytest.approx(1.5)
    with pytest.raises(Exception):
        timing.frame_average(t, i, 0.0, 5.0)


def test_an_output_edge_belongs_to_its_clock_edge_for_one_period():
    # frame flip-flop outputs 0.1 ns past half a period still belong to their falling edge ...
    slow = timing.judge(ideal(frame_delay=T / 2 + 0.1e-9), VDD, F)
    assert slow.passed, slow.failures
    assert slow.figures["edge_delay_max_s"] == pytest.approx(T / 2 + 0.1e-9, abs=2 * DT)
    # ... and a period and 10 ps after it they belong to none
    late = timing.judge(ideal(frame_delay=T + 10e-12), VDD, F)
    assert any("not within a period after its clock edge" in f for f in late.failures)


def test_greatest_edge_delay_is_the_slowest_output():
    fast = timing.judge(ideal(frame_delay=0.2e-9, sel_delay=0.9e-9), VDD, F)
    slow = timing.judge(ideal(frame_delay=0.9e-9, sel_delay=0.5e-9), VDD, F)
    assert fast.figures["edge_delay_max_s"] == pytest.approx(0.9e-9, abs=2 * DT)
    assert slow.figures["edge_delay_max_s"] == pytest.approx(0.9e-9, abs=2 * DT)


@pytest.mark.parametrize("slow,fast", [(2, 5), (5, 2)])
def test_least_setup_margin_is_the_latest_phase_in_either_order(slow, fast):
    v = timing.judge(ideal(bit_delays={slow: 1.2e-9, fast: 0.4e-9}), VDD, F)
    assert v.passed, v.failures
    # the bit's last edge is bit_delay plus the dead time (0.3 ns) after CLKv; the sampling edge is half a
    # period plus 0.3 ns after CLKv
    assert v.figures["setup_min_s"] == pytest.approx(T / 2 + 0.3e-9 - 1.2e-9 - 0.3e-9, abs=2 * DT)
    assert v.figures[f"setup_min_p{slow}_s"] < v.figures[f"setup_min_p{fast}_s"]


@pytest.mark.parametrize("high,low", [(1, 6), (6, 1)])
def test_greatest_lfsr_current_in_either_order(high, low):
    v = timing.judge(ideal(lfsr_currents={high: 180e-6, low: 20e-6}), VDD, F)
    assert v.figures["I_lfsr_max_A"] == pytest.approx(180e-6)
    assert v.figures[f"I_lfsr_p{low}_A"] == pytest.approx(20e-6)


def test_two_comparator_clocks_in_a_frame_fail():
    v = timing.judge(ideal(extra_cmp=True), VDD, F)
    assert any("2 CMPCLK rises in the frame" in f for f in v.failures)
