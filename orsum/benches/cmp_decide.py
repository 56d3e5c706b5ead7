"""Comparator decisions: a slow ramp decided once per clock period, against the bisection threshold.

One ngspice process per corner:
1. The threshold v_th of the nominal comparator by bisection (NOMINAL_BISECTION) of a constant input,
   single decisions from the reset state (cmp_common; never a tied zero input: no midpoint is zero).
2. One clocked transient at f_s: a differential ramp from -RAMP_V to +RAMP_V around the common mode,
   RAMP_DECISIONS decisions (one per period, the ramp passing RAMP_V * (2k/(N-1) - 1) at the 50 % point of
   clock edge k), then ALTERNATE_PERIODS periods at v_th - OVERDRIVE_V, v_th + OVERDRIVE_V, ... (one
   mV of overdrive from the threshold, the input stepped in the middle of each reset half).
   Every period is read at its end, EDGE_S before the next clock edge starts (the SR latch then holds the
   decision through the reset half): both outputs clean (within 10 % of opposite rails) or BenchError.
   The input each decision saw is measured: v(INP) - v(INN) at the edge's 50 % point, which must equal
   the planned value within INPUT_TOL (so the input is measured, not assumed: a ramp of the wrong scale
   or a balun of the wrong gain fails here).

Figures:
- v_th_bisect_V, v_th_ramp_V: the two thresholds; v_th_ramp_V is the middle between the last input
  decided 0 and the first input after which every ramp decision is 1. Cross-check: they agree within
  RAMP_TOL_V = one ramp step (0.244 mV): the ramp locates the threshold within half a step, the bisection
  within 2.5 uV, and the other half step allows for the clocked sequence's history (kickback, memory),
  which the single decisions from reset do not have. A swapped sense gives a ramp that starts with 1s
  and fails; a threshold moved by a quarter of the ramp's half-span fails.
- decisions_wrong: decisions whose input lies more than 4 sigma_n from v_th (sigma_n: sigma_analytic_V
  of the cmp_noise record of the same cell, view and corner, which must exist and be newer than the
  netlist) and whose sign is not that of v - v_th. Must be 0, else BenchError (after the record is
  written). decisions_judged counts those more than 4 sigma_n out.
- t_decide_s: from the 50 % point of the rising clock edge to the later of the two outputs' 50 %
  crossings, for a decision that flips the outputs at OVERDRIVE_V from v_th; the larger over the
  ALTERNATE_PERIODS flips (t_decide_up_s: OUTP rising, t_decide_down_s: OUTN rising, each the larger of
  its kind). Measured at every corner; the specification's issue judges the slow extreme.
- I_cmp_A: the mean current delivered by the VDD source over the alternating periods (whole periods,
  the output latch flips every period: the most a decision costs); I_cmp_ramp_A the same over the ramp's
  whole periods (one flip in all).
"""
from __future__ import annotations

import math
from typing import Sequence

import numpy as np

from orsum.benches.cmp_common import (BENCH_DECIDE, BENCH_NOISE, LATCH_NODES, NOMINAL_BISECTION, QUIET,
                                      READ_AFTER_EDGE_S, RESET_S, TMAX_S, Bisection, Clock, clock,
                                      decision_stops, fixture, fixture_note, internal_nodes_present, is_clean,
                                      probe, read_decisions, read_record, step_keys, write_record)
from orsum.benches.common import BenchError, BenchOutcome, BenchSetup, check_netlist
from orsum.sim.corners import SimCorner
from orsum.sim.ngspice import run_deck

BENCH = BENCH_DECIDE
RAMP_V = 5e-3
RAMP_DECISIONS = 42             # even: no ramp input is exactly zero (a tied input is decided by the solver)
OVERDRIVE_V = 1e-3
ALTERNATE_PERIODS = 4           # v_th - 1 mV, + 1 mV, - 1 mV, + 1 mV
NOISE_SIGMAS = 4.0
INPUT_TOL_REL = 1e-3            # measured input vs planned: 0.1 % of the planned value plus 1 uV
INPUT_TOL_ABS = 1e-6
TSTEP_S = 10e-12
STEP_CHANGE_S = 0.5e-9          # duration of an input step in the middle of a reset half
WAVE_FILE = "decide.dat"
WAVE_COLUMNS = ("time", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "i(vdd)")


def ramp_step_V() -> float:
    return 2 * RAMP_V / (RAMP_DECISIONS - 1)


RAMP_TOL_V = ramp_step_V()


def planned_inputs(v_th: float) -> list[float]:
    """The input at each decision: the ramp, then the alternating overdrives around v_th."""
    ramp = [-RAMP_V + k * ramp_step_V() for k in range(RAMP_DECISIONS)]
    alt = [v_th + (OVERDRIVE_V if k % 2 else -OVERDRIVE_V) for k in range(ALTERNATE_PERIODS)]
    return ramp + alt


def pwl_points(clk: Clock) -> list[tuple[float, str]]:
    """PWL corners of the input: the ramp (time, value) as numbers, then the alternating steps, whose
    values are ngspice vectors of the threshold (orsum_lo_in, orsum_hi_in) set in the control block."""
    step = ramp_step_V()
    t_first = clk.rise_mid(0)
    slope = step / clk.period_s
    t_ramp_end = clk.rise_mid(RAMP_DECISIONS) - clk.period_s / 4        # middle of the last ramp period's reset half
    pts: list[tuple[float, str]] = [(0.0, f"{-RAMP_V - slope * t_first:.15g}"),
                                    (t_ramp_end - STEP_CHANGE_S / 2,
                                     f"{-RAMP_V + slope * (t_ramp_end - STEP_CHANGE_S / 2 - t_first):.15g}")]
    for j in range(ALTERNATE_PERIODS):
        value = "$&orsum_hi_in" if j % 2 else "$&orsum_lo_in"
        t_change = clk.rise_mid(RAMP_DECISIONS + j) - clk.period_s / 4
        if j > 0:
            prev = "$&orsum_lo_in" if j % 2 else "$&orsum_hi_in"
            pts.append((t_change - STEP_CHANGE_S / 2, prev))
        pts.append((t_change + STEP_CHANGE_S / 2, value))
    return pts


def periods() -> int:
    return RAMP_DECISIONS + ALTERNATE_PERIODS


def deck(setup: BenchSetup, corner: SimCorner, bisection: Bisection = NOMINAL_BISECTION) -> str:
    clk = clock(setup, corner, delay_s=RESET_S)
    t_single = clk.rise_mid(0) + READ_AFTER_EDGE_S
    save = ["v(outp)", "v(outn)", "v(inp)", "v(inn)", "i(vdd)", *(probe(n) for n in LATCH_NODES)]
    lines = fixture(setup, corner, BENCH, ["Vd d 0 dc 0 pwl(0 0 1 0)"], clk, save=save, options=QUIET)
    pwl = " ".join(f"{t:.12g} {v}" for t, v in pwl_points(clk))
    t_end = clk.period_end(periods() - 1)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "let orsum_th = 0",
        "let orsum_lo_in = 0",
        "let orsum_hi_in = 0",
        *Bisection.vectors("orsum_k"),
        *decision_stops(corner.vdd),
        *bisection.control("alter @vd[pwl] = [ 0 $&orsum_x 1 $&orsum_x ]",
                           [f"tran {TSTEP_S:g} {t_single:.12g} 0 {TMAX_S:g}"]),
        "let orsum_th = (orsum_lo + orsum_hi)/2",
        'echo "RESULT threshold_V $&orsum_th"',
        f"let orsum_lo_in = orsum_th - {OVERDRIVE_V:g}",
        f"let orsum_hi_in = orsum_th + {OVERDRIVE_V:g}",
        "delete all",
        f"alter @vd[pwl] = [ {pwl} ]",
        f"tran {TSTEP_S:g} {t_end:.12g} 0 {TMAX_S:g}",
        f"wrdata {WAVE_FILE} v(outp) v(outn) v(inp) v(inn) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def keys(bisection: Bisection = NOMINAL_BISECTION) -> list[str]:
    return ["threshold_V", *step_keys(0, bisection.steps)]


# ---------------------------------------------------------------------------------------------- analysis
def sample(t: np.ndarray, v: np.ndarray, at: float) -> float:
    if not (t[0] <= at <= t[-1]):
        raise BenchError(f"sample time {at:g} s outside the transient ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(at, t, v))


def crossing(t: np.ndarray, v: np.ndarray, level: float, start: float, stop: float) -> float:
    """First time in [start, stop] where v crosses level (either way), linearly interpolated."""
    m = (t >= start) & (t <= stop)
    tt, vv = t[m], v[m]
    s = np.sign(vv - level)
    idx = np.nonzero(s[1:] != s[:-1])[0]
    if len(idx) == 0:
        raise BenchError(f"no crossing of {level:g} V between {start:g} s and {stop:g} s")
    i = int(idx[0])
    return float(tt[i] + (level - vv[i]) * (tt[i + 1] - tt[i]) / (vv[i + 1] - vv[i]))


def read_periods(data: dict[str, np.ndarray], clk: Clock, vdd: float, count: int
                 ) -> tuple[list[bool], list[float]]:
    """Decision of each period (read EDGE_S before the next edge starts, outputs clean) and the input each
    decision saw (v(INP) - v(INN) at the 50 % point of its clock edge)."""
    t = data["time"]
    decisions, inputs = [], []
    for k in range(count):
        tr = clk.period_end(k) - clk.edge_s
        vp, vn = sample(t, data["v(outp)"], tr), sample(t, data["v(outn)"], tr)
        if not is_clean(vp, vn, vdd):
            raise BenchError(f"period {k}: OUTP {vp:g} V, OUTN {vn:g} V at the end of the period are not "
                             "clean complementary levels (within 10 % of opposite rails)")
        decisions.append(vp > vn)
        te = clk.rise_mid(k)
        inputs.append(sample(t, data["v(inp)"], te) - sample(t, data["v(inn)"], te))
    return decisions, inputs


def check_inputs(measured: Sequence[float], planned: Sequence[float]) -> None:
    for k, (m, p) in enumerate(zip(measured, planned)):
        if abs(m - p) > INPUT_TOL_REL * abs(p) + INPUT_TOL_ABS:
            raise BenchError(f"decision {k}: the input was {m:.6g} V, the ramp plans {p:.6g} V")


def ramp_threshold(inputs: Sequence[float], decisions: Sequence[bool]) -> float:
    """Middle between the last 0 and the first input after which every decision is 1 (inputs rising)."""
    if any(b <= a for a, b in zip(inputs, inputs[1:])):
        raise BenchError("ramp inputs do not rise")
    if not decisions[-1]:
        raise BenchError("the ramp ends with a 0 decision: no switching point (sense swapped or threshold "
                         "above the ramp)")
    j = len(decisions) - 1
    while j > 0 and decisions[j - 1]:
        j -= 1
    if j == 0:
        raise BenchError("the ramp starts with a 1 decision: no switching point (sense swapped or threshold "
                         "below the ramp)")
    return (inputs[j - 1] + inputs[j]) / 2


def ramp_agrees(v_ramp: float, v_th: float) -> bool:
    return abs(v_ramp - v_th) <= RAMP_TOL_V


def wrong_decisions(inputs: Sequence[float], decisions: Sequence[bool], v_th: float, sigma_n: float
                    ) -> tuple[int, int]:
    """(judged, wrong): inputs more than NOISE_SIGMAS sigma_n from v_th, and those decided against their side."""
    judged = wrong = 0
    for v, d in zip(inputs, decisions):
        if abs(v - v_th) > NOISE_SIGMAS * sigma_n:
            judged += 1
            wrong += int(d != (v > v_th))
    return judged, wrong


def decide_times(data: dict[str, np.ndarray], clk: Clock, vdd: float, first: int, count: int,
                 decisions: Sequence[bool]) -> tuple[float, float]:
    """Largest decision time of the flips up (to 1) and down (to 0) among periods first .. first+count-1:
    clock 50 % to the later of the two outputs' 50 % crossings."""
    t = data["time"]
    up: list[float] = []
    down: list[float] = []
    for k in range(first, first + count):
        if decisions[k] == decisions[k - 1]:
            raise BenchError(f"period {k}: the decision did not flip at {OVERDRIVE_V:g} V overdrive")
        t0 = clk.rise_mid(k)
        t1 = clk.period_end(k)
        later = max(crossing(t, data["v(outp)"], vdd / 2, t0, t1), crossing(t, data["v(outn)"], vdd / 2, t0, t1))
        (up if decisions[k] else down).append(later - t0)
    if not up or not down:
        raise BenchError("the alternating periods need flips both ways")
    return max(up), max(down)


def mean_current(data: dict[str, np.ndarray], start: float, stop: float) -> float:
    t = data["time"]
    i = -data["i(vdd)"]
    if not (t[0] <= start < stop <= t[-1]):
        raise BenchError(f"current window {start:g}-{stop:g} s outside the transient")
    m = (t > start) & (t < stop)
    tt = np.concatenate([[start], t[m], [stop]])
    ii = np.concatenate([[np.interp(start, t, i)], i[m], [np.interp(stop, t, i)]])
    return float(np.sum((ii[1:] + ii[:-1]) / 2 * np.diff(tt)) / (stop - start))


def run(setup: BenchSetup, corner: SimCorner, bisection: Bisection = NOMINAL_BISECTION) -> BenchOutcome:
    check_netlist(setup)
    internal_nodes_present(setup, LATCH_NODES)
    noise = read_record(setup, BENCH_NOISE, corner, corner.models, ("sigma_analytic_V",))
    sigma_n = noise.figures["sigma_analytic_V"]
    if not (math.isfinite(sigma_n) and sigma_n > 0):
        raise BenchError(f"cmp_noise record: sigma_analytic_V {sigma_n!r} is not a positive number")
    clk = clock(setup, corner, delay_s=RESET_S)
    vdd = corner.vdd
    sim = run_deck(deck(setup, corner, bisection), setup.run_folder(BENCH, corner), keys(bisection),
                   netlists=[setup.netlist], data_files={WAVE_FILE: WAVE_COLUMNS}, min_rows=2)
    r = sim.results
    v_th = bisection.threshold(read_decisions(r, 0, bisection.steps, vdd, "threshold bisection"),
                               "threshold bisection")
    if abs(v_th - r["threshold_V"]) > 1e-5 * abs(v_th) + 1e-9:
        raise BenchError(f"threshold: ngspice's bisection ended at {r['threshold_V']:g} V, its decisions "
                         f"replay to {v_th:g} V")
    data = sim.data[WAVE_FILE]
    n = periods()
    decisions, inputs = read_periods(data, clk, vdd, n)
    check_inputs(inputs, planned_inputs(v_th))
    v_ramp = ramp_threshold(inputs[:RAMP_DECISIONS], decisions[:RAMP_DECISIONS])
    judged, wrong = wrong_decisions(inputs, decisions, v_th, sigma_n)
    t_up, t_down = decide_times(data, clk, vdd, RAMP_DECISIONS, ALTERNATE_PERIODS, decisions)
    i_alt = mean_current(data, clk.period_end(RAMP_DECISIONS - 1), clk.period_end(n - 1))
    i_ramp = mean_current(data, clk.period_end(0), clk.period_end(RAMP_DECISIONS - 1))
    agree = ramp_agrees(v_ramp, v_th)
    figures = {
        "v_th_bisect_V": v_th,
        "v_th_ramp_V": v_ramp,
        "v_th_difference_V": v_ramp - v_th,
        "decisions": float(n),
        "decisions_judged": float(judged),
        "decisions_wrong": float(wrong),
        "sigma_n_V": sigma_n,
        "t_decide_s": max(t_up, t_down),
        "t_decide_up_s": t_up,
        "t_decide_down_s": t_down,
        "I_cmp_A": i_alt,
        "I_cmp_ramp_A": i_ramp,
    }
    units = {k: ("V" if k.endswith("_V") else "s" if k.endswith("_s") else "A" if k.endswith("_A") else "1")
             for k in figures}
    units["checks"] = (f"{'pass' if agree else 'FAIL'} ramp threshold vs bisection: {v_ramp:.6g} V vs "
                       f"{v_th:.6g} V, allowed difference {RAMP_TOL_V:g} V | "
                       f"{'pass' if wrong == 0 else 'FAIL'} decisions: {wrong} wrong of {judged} judged "
                       f"(inputs beyond {NOISE_SIGMAS:g} sigma_n of the threshold)")
    units["notes"] = (f"ramp +-{RAMP_V:g} V in {RAMP_DECISIONS} decisions, then {ALTERNATE_PERIODS} decisions "
                      f"alternating at {OVERDRIVE_V:g} V from the bisection threshold; outputs read at the end "
                      f"of each period; t_decide: clock 50 % to the later output 50 % crossing of a flipping "
                      f"decision; I_cmp_A: VDD current over the alternating whole periods; sigma_n from the "
                      f"cmp_noise record (sigma_analytic_V); {fixture_note(setup, clk)}")
    result, path = write_record(setup, BENCH, corner, corner.models, None, 1, figures, units)
    problems = []
    if not agree:
        problems.append(f"ramp threshold {v_ramp:.6g} V and bisection threshold {v_th:.6g} V differ by more "
                        f"than {RAMP_TOL_V:g} V")
    if wrong:
        problems.append(f"{wrong} wrong decisions of {judged} judged")
    if problems:
        raise BenchError(f"comparator decisions at {corner.name} ({path}): " + "; ".join(problems))
    return BenchOutcome(result=result, path=path, elapsed_s=sim.elapsed_s)
