"""The judgement of the timing bench: logic edges from waveforms, and every check the frame-timing diagram
(orsum.cells.frame_timing) and the LFSR pattern (orsum.cells.lfsr) make of them. Pure functions on arrays,
so each check can be tested on made-up waveforms.

Edges are the crossings of half the supply, interpolated linearly between time points. The record
starts at `t0`, the rising CLK edge that begins slot 1 of frame 0 (the first after RESET is released);
edges before it (the RESET period, when the ring holds R7 and S7 keeps pulsing) are not judged.

Checks (each names what failed; a check that finds no edge where one must be fails, it is never skipped):
- phases: the S_n pulses in time order run S1, S2, ... S7, S1, ... (one-hot), every gap between one
  pulse's fall and the next one's rise positive; the least gap is reported (design target 100 ps);
- diagram: every edge of every output after the clock edge the diagram gives it and before that clock
  edge comes round again; the greatest delay from clock edge to output edge is reported (at f_CLK it
  stays below half a period on every view and corner judged so far; at the margin clock on the slow R+C
  extraction the frame flip-flops' outputs took up to 3.3 ns of a 2.86 ns half period);
- orderings, per frame, each an ordered list of edges (bank select, averaging, comparator, reset);
- pattern: per channel phase, the BIT at each sampling edge (S_n falling) equals the model's sequence for
  that phase, bit for bit, and BITB is its complement there;
- stability: no BIT or BITB edge within the setup/hold window of a sampling edge; least margins reported;
- break-before-make: BIT and BITB never high together; the least dead time between one's fall and the
  other's rise reported.
"""
from __future__ import annotations

from typing import Mapping, Sequence

import numpy as np

from orsum.benches.waveform import Edge, Verdict, WaveformError, greatest, least
from orsum.cells.frame_timing import LENGTH, PHASE_PORTS

# A waveform that cannot be judged (too short, no edges where the diagram needs some).
TimingCheckError = WaveformError


def pulses(sig_edges: Sequence[Edge], after: float) -> list[tuple[float, float]]:
    """(rise, fall) of every whole high pulse that rises at or after `after`."""
    out, rise = [], None
    for x, kind in sig_edges:
        if kind == "r" and x >= after:
            rise = x
        elif kind == "f" and rise is not None:
            out.append((rise, x))
            rise = None
    return out


# ---------------------------------------------------------------------------------------------- phases
def check_phases(sig: Mapping[str, list[Edge]], t0: float, frames: int, v: Verdict) -> list[tuple[int, float, float]]:
    """One-hot order and non-overlap of S1..S7 from t0 on; returns the pulses (phase, rise, fall) in order."""
    all_pulses = sorted((r, f, n) for n, name in enumerate(PHASE_PORTS, start=1) for r, f in pulses(sig[name], t0))
    need = frames * LENGTH
    if len(all_pulses) < need:
        raise TimingCheckError(f"{len(all_pulses)} sampling-phase pulses after the first slot, {need} needed")
    order = [n for _, _, n in all_pulses]
    expected = [(k % LENGTH) + 1 for k in range(len(order))]
    if order != expected:
        first = next(i for i, (a, b) in enumerate(zip(order, expected)) if a != b)
        v.fail(f"phases not one-hot in order: pulse {first} is S{order[first]}, S{expected[first]} expected")
    gaps = [all_pulses[i + 1][0] - all_pulses[i][1] for i in range(len(all_pulses) - 1)]
    v.figures["gap_min_s"] = least(gaps, "non-overlap gap")
    if v.figures["gap_min_s"] <= 0:
        i = int(np.argmin(gaps))
        v.fail(f"S{all_pulses[i][2]} and S{all_pulses[i + 1][2]} overlap by {-gaps[i] * 1e12:.0f} ps")
    widths = [f - r for r, f, _ in all_pulses]
    v.figures["phase_width_min_s"] = least(widths, "phase width")
    return [(n, r, f) for r, f, n in all_pulses]


# ---------------------------------------------------------------------------------------------- diagram
# signal -> (edge kind, clock edge kind "r"/"f", slot within the frame or None for every slot)
def clock_edges(t0: float, period: float, count: int) -> tuple[list[float], list[float]]:
    """Rising (slot starts) and falling (mid-slot) CLK edge times from t0 on."""
    rises = [t0 + k * period for k in range(count)]
    falls = [r + period / 2 for r in rises]
    return rises, falls


def after_its_edge(x: float, edge: float, period: float) -> bool:
    """An output edge belongs to a clock edge if it comes after it and before that clock edge comes round
    again (one period): the diagram's "which signal rises and falls on which clock edge"."""
    return edge <= x < edge + period


def first_after(sig_edges: Sequence[Edge], kind: str, after: float) -> float | None:
    for x, k in sig_edges:
        if k == kind and x >= after:
            return x
    return None


def check_ordered(name: str, events: Sequence[tuple[str, float | None]], v: Verdict) -> float | None:
    """An ordered list of (label, time) must be strictly increasing; returns its least step, or None (and
    a failure) when an edge is missing."""
    missing = [label for label, x in events if x is None]
    if missing:
        v.fail(f"{name}: no edge found for {', '.join(missing)}")
        return None
    steps = [events[i + 1][1] - events[i][1] for i in range(len(events) - 1)]
    worst = least(steps, name)
    if worst <= 0:
        i = int(np.argmin(steps))
        v.fail(f"{name}: {events[i + 1][0]} at {events[i + 1][1] * 1e9:.3f} ns is not after "
               f"{events[i][0]} at {events[i][1] * 1e9:.3f} ns")
    return worst


def frame_orderings(sig: Mapping[str, list[Edge]], t0: float, period: float, frames: int, v: Verdict) -> None:
    """The diagram's orderings in every frame f = 1 .. frames-1 (each needs the frame before and the start
    of the frame after recorded; frame 0 follows RESET).

    Frame f starts at the rising edge t0 + 7 f T; CLKv n of frame f is at t0 + (7 f + n - 1) T + T/2."""
    margins: dict[str, list[float]] = {"bank": [], "averaging": [], "comparator": [], "reset": []}
    delays: list[float] = []
    for f in range(1, frames):
        start = t0 + LENGTH * f * period
        prev_start = start - LENGTH * period
        clkv = lambda n, s=start: s + (n - 1) * period + period / 2           # noqa: E731
        # which bank samples in frame f: the select that is high in the middle of S1
        s1 = first_after(sig["S1"], "r", start)
        if s1 is None:
            v.fail(f"frame {f}: no S1 pulse")
            continue
        sela_high = _level_from(sig["SELA"], s1 + 1e-12)
        read, samp = ("B", "A") if sela_high else ("A", "B")
        s7_prev = first_after(sig["S7"], "f", prev_start + (LENGTH - 1) * period)
        sel_edges = [first_after(sig[f"SEL{b}"], "r" if b == samp else "f", s7_prev or start) for b in "AB"]
        s1_rise = first_after(sig["S1"], "r", start)
        # both selects toggle between the last sample of one frame and the first of the next
        margins["bank"] += [
            check_ordered(f"frame {f} bank select", [("S7 fall (last sample of the frame before)", s7_prev),
                                                     ("SELA/SELB toggle (the earlier)", _min_or_none(sel_edges))], v),
            check_ordered(f"frame {f} bank select", [("SELA/SELB toggle (the later)", _max_or_none(sel_edges)),
                                                     ("S1 rise", s1_rise)], v)]
        avg_other_fall = first_after(sig[f"AVG{samp}"], "f", prev_start)
        avg_read_rise = first_after(sig[f"AVG{read}"], "r", start)
        margins["averaging"].append(check_ordered(
            f"frame {f} averaging", [(f"AVG{samp} fall (frame before)", avg_other_fall),
                                     ("S7 fall (bank's last sample)", s7_prev),
                                     (f"AVG{read} rise", avg_read_rise)], v))
        cmp_rises = [x for x, k in sig["CMPCLK"] if k == "r" and start <= x < start + LENGTH * period]
        if len(cmp_rises) != 1:
            v.fail(f"frame {f}: {len(cmp_rises)} CMPCLK rises in the frame; one per frame (f_s = f_CLK / "
                   f"{LENGTH}) expected")
        cmp_rise = first_after(sig["CMPCLK"], "r", start)
        cmp_fall = first_after(sig["CMPCLK"], "f", start)
        rst_rise = first_after(sig[f"RST{read}"], "r", start)
        margins["comparator"].append(check_ordered(
            f"frame {f} comparator", [(f"AVG{read} rise", avg_read_rise), ("CMPCLK rise", cmp_rise),
                                      (f"RST{read} rise", rst_rise)], v))
        if cmp_fall is not None and rst_rise is not None and abs(cmp_fall - rst_rise) > period / 2:
            v.fail(f"frame {f}: CMPCLK falls {abs(cmp_fall - rst_rise) * 1e9:.2f} ns from RST{read}'s rise, "
                   "not on the same clock edge")
        rst_fall = first_after(sig[f"RST{read}"], "f", start)
        avg_read_fall = first_after(sig[f"AVG{read}"], "f", start)
        next_start = start + LENGTH * period
        sel_back = first_after(sig[f"SEL{read}"], "r", next_start)
        s1_next = first_after(sig["S1"], "r", next_start)
        margins["reset"].append(check_ordered(
            f"frame {f} reset", [(f"RST{read} rise", rst_rise), (f"RST{read} fall", rst_fall),
                                 (f"SEL{read} rise (next frame)", sel_back), ("S1 rise (next frame)", s1_next)], v))
        margins["reset"].append(check_ordered(
            f"frame {f} reset and averaging end", [(f"RST{read} rise", rst_rise), (f"AVG{read} fall", avg_read_fall),
                                                   (f"SEL{read} rise (next frame)", sel_back)], v))
        # the diagram's clock edges for the frame's own edges
        for label, x, edge in (("SELA/SELB toggle (the later)", _max_or_none(sel_edges), start),
                               (f"AVG{read} rise", avg_read_rise, clkv(1)), ("CMPCLK rise", cmp_rise, clkv(4)),
                               ("CMPCLK fall", cmp_fall, clkv(6)), (f"RST{read} rise", rst_rise, clkv(6)),
                               (f"RST{read} fall", rst_fall, clkv(7)), (f"AVG{read} fall", avg_read_fall, clkv(7))):
            if x is None or not after_its_edge(x, edge, period):
                where = "missing" if x is None else f"at {x * 1e9:.3f} ns"
                v.fail(f"frame {f}: {label} {where}, not within a period after its clock edge at "
                       f"{edge * 1e9:.3f} ns")
            else:
                delays.append(x - edge)
    if not margins["bank"]:
        raise TimingCheckError(f"{frames} frames recorded: no frame with both neighbours to judge")
    if delays:
        v.figures["edge_delay_max_s"] = greatest(delays, "delay from clock edge to output edge")
    for key, vals in margins.items():
        found = [x for x in vals if x is not None]
        if found:                    # a list with a missing edge has failed above; the figure is then left out
            v.figures[f"order_{key}_min_s"] = least(found, f"{key} ordering step")


def _min_or_none(xs: Sequence[float | None]) -> float | None:
    return None if any(x is None for x in xs) else min(xs)      # type: ignore[type-var]


def _max_or_none(xs: Sequence[float | None]) -> float | None:
    return None if any(x is None for x in xs) else max(xs)      # type: ignore[type-var]


# ---------------------------------------------------------------------------------------------- pattern
def check_pattern(phase: int, bit: Sequence[Edge], bitb: Sequence[Edge], sampling: Sequence[float],
                  expected: Sequence[int], initial_bit: bool, initial_bitb: bool, v: Verdict) -> None:
    """BIT at each sampling edge against the model's bits; BITB its complement there; margins."""
    if len(sampling) < len(expected):
        raise TimingCheckError(f"phase {phase}: {len(sampling)} sampling edges for {len(expected)} bits")
    got = []
    setup, hold = [], []
    bit_times = [x for x, _ in bit] + [x for x, _ in bitb]
    for ts in sampling[:len(expected)]:
        b = _level_from(bit, ts, initial_bit)
        bb = _level_from(bitb, ts, initial_bitb)
        if b == bb:
            v.fail(f"phase {phase}: BIT and BITB both {'high' if b else 'low'} at the sampling edge "
                   f"{ts * 1e9:.3f} ns")
        got.append(int(b))
        before = [ts - x for x in bit_times if x <= ts]
        after = [x - ts for x in bit_times if x > ts]
        if before:
            setup.append(min(before))
        if after:
            hold.append(min(after))
    mismatches = sum(int(a != b) for a, b in zip(got, expected))
    v.figures[f"pattern_mismatches_p{phase}"] = float(mismatches)
    if mismatches:
        v.fail(f"phase {phase}: bits {''.join(map(str, got))} at the sampling edges, the model's "
               f"{''.join(map(str, expected))} ({mismatches} differ)")
    v.figures[f"setup_min_p{phase}_s"] = least(setup, f"phase {phase} setup margin")
    v.figures[f"hold_min_p{phase}_s"] = least(hold, f"phase {phase} hold margin")


def _level_from(sig_edges: Sequence[Edge], at: float, initial: bool | None = None) -> bool:
    """The level at `at`: that of the last edge before it, else `initial`; with no edge before it and no
    initial level given, the level cannot be told."""
    level = initial
    for x, k in sig_edges:
        if x > at:
            break
        level = k == "r"
    if level is None:
        raise TimingCheckError(f"no edge before {at * 1e9:.3f} ns to tell the level")
    return level


def check_break_before_make(phase: int, bit: Sequence[Edge], bitb: Sequence[Edge], initial: tuple[bool, bool],
                            after: float, v: Verdict) -> None:
    """BIT and BITB never high together: from `after` on, each rise of one comes when the other is low,
    and the dead time from the other's last fall to the rise is reported."""
    dead = []
    for mine, other, other_initial, name in ((bit, bitb, initial[1], "BIT"), (bitb, bit, initial[0], "BITB")):
        for x, k in mine:
            if k != "r" or x < after:
                continue
            if _level_from(other, x, other_initial):
                v.fail(f"phase {phase}: {name} rises at {x * 1e9:.3f} ns while the other output is high")
                continue
            falls = [y for y, kk in other if kk == "f" and y <= x]
            if falls:
                dead.append(x - max(falls))
    v.figures[f"dead_time_min_p{phase}_s"] = least(dead, f"phase {phase} dead time")
