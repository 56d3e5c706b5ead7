"""The dff bench: its plans, the judgement of every transient on made-up waveforms, the bisection replay,
the half-period check, the data reading and the deck; one test marked flow runs the real bench at the
typical corner on the schematic (ngspice).

Made-up waveforms are piecewise linear: an ideal flop built from the bench's own plans, whose delays the
tests choose, so each figure has a known value and each fault a known place.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest

from orsum.benches import dff
from orsum.benches.common import BenchError
from orsum.cells.dff import DffCell
from orsum.sim.corners import corner
from orsum.sim.results import BenchResult

VDD = 1.8
T = 1 / (1.25 * 140e6)            # the bench period at 1.25 x the specification's 140 MHz (section 2)
RAMP = 50e-12                     # the made-up flop's output ramp


# ------------------------------------------------------------------------------------ made-up waves
def pwl_wave(points, grid):
    t = np.array([p[0] for p in points])
    v = np.array([p[1] for p in points])
    return np.interp(grid, t, v)


def output_pwl(initial: bool, moves, stop: float):
    """A full-swing output that starts at `initial` and moves to each level at each start time (RAMP long)."""
    pts = [(0.0, VDD * initial)]
    level = initial
    for t0, high in sorted(moves):
        pts += [(t0, VDD * level), (t0 + RAMP, VDD * high)]
        level = high
    pts.append((stop, VDD * level))
    return pts


def waves(stop: float, clk, d, r, q, qn=None):
    """The bench's columns on one grid holding every corner of every PWL."""
    qn = qn if qn is not None else [(t, VDD - v) for t, v in q]
    corners_ = sorted({t for pts in (clk, d, r, q, qn) for t, _ in pts if t <= stop} | {stop})
    grid = np.array(corners_)
    return {"time": grid, "v(clk)": pwl_wave(clk, grid), "v(d)": pwl_wave(d, grid), "v(r)": pwl_wave(r, grid),
            "v(q)": pwl_wave(q, grid), "v(qn)": pwl_wave(qn, grid)}


def sequence_waves(plan, cq=None, rq=None, cqn=None, rqn=None, skip_edges=(), extra_q=()):
    """The made-up flop through the sequence. cq: edge -> clock-to-Q (start of the ramp, so the 50 %
    crossing is that plus RAMP/2); rq: reset label -> R-to-Q; skip_edges: edges where Q does not move;
    extra_q: (start, level) moves of Q added (faults). QN mirrors Q with its own delays."""
    cq = cq or {}
    rq = rq or {}
    cqn = cqn or {}
    rqn = rqn or {}
    q_moves, qn_moves = [], []
    for tr in plan.transitions:
        if tr.edge in skip_edges:
            continue
        q_moves.append((tr.time_s + cq.get(tr.edge, 200e-12), tr.rises))
        qn_moves.append((tr.time_s + cqn.get(tr.edge, 180e-12), not tr.rises))
    for p in plan.resets:
        q_moves.append((p.assert_s + rq.get(p.label, 150e-12), False))
        qn_moves.append((p.assert_s + rqn.get(p.label, 90e-12), True))
    q_moves += list(extra_q)
    return waves(plan.stop_s, plan.clk, plan.d, plan.r, output_pwl(False, q_moves, plan.stop_s),
                 output_pwl(True, qn_moves, plan.stop_s))


def probe_waves(probe, x, passes: bool, first_right: bool = True, t_cq: float = 200e-12):
    """One bisection step of the made-up flop: Q = A after edge 0, then B after edge 1 when it passes."""
    c = dff.probe_clock(T)
    stop = dff.probe_stop(T)
    clk = dff.steps_pwl(0.0, [(c.edge(0), VDD), (c.edge(0) + T / 2, 0.0), (c.edge(1), VDD),
                              (c.edge(1) + T / 2, 0.0), (c.edge(2), VDD)])
    a = not probe.expect_high
    moves = []
    if a and first_right:
        moves.append((c.edge(0) + t_cq, True))
    if not a and not first_right:
        moves.append((c.edge(0) + t_cq, True))
    if passes:
        moves.append((c.edge(1) + t_cq, not a))
    q = output_pwl(False, moves, stop)
    return waves(stop, clk, dff.probe_pwl(probe, T, VDD, x), dff.reset_release_pwl(VDD), q)


def divider_waves(period: float, toggles: bool, t_cq: float = 200e-12):
    c = dff.divider_clock(period)
    stop = dff.divider_stop(period)
    changes = []
    for k in range(dff.DIVIDER_EDGES + 1):
        changes += [(c.edge(k), VDD)] + ([(c.edge(k) + period / 2, 0.0)] if k < dff.DIVIDER_EDGES else [])
    clk = dff.steps_pwl(0.0, changes)
    level, moves = False, []
    for k in range(dff.DIVIDER_EDGES):
        if toggles or k < 3:           # a divider that fails stops toggling after three edges
            level = not level
            moves.append((c.edge(k) + t_cq, level))
    q = output_pwl(False, moves, stop)
    return waves(stop, clk, [(0.0, 0.0)], dff.reset_release_pwl(VDD), q)


def bisect_like_ngspice(pass_end, fail_end, passes, steps, geometric=False):
    """The steps ngspice runs: both end points, then midpoints of the bracket by `passes`."""
    xs, good, bad = [pass_end, fail_end], pass_end, fail_end
    for _ in range(steps):
        m = dff.midpoint(good, bad, geometric)
        xs.append(m)
        if passes(m):
            good = m
        else:
            bad = m
    return xs


# --------------------------------------------------------------------------------------------- plans
def test_bench_period_is_the_margin_clock_of_the_specification():
    assert dff.bench_period() == pytest.approx(T, rel=1e-12)


def test_sequence_plan_edges_and_resets_sit_in_their_clock_phases():
    plan = dff.sequence_plan(T, VDD)
    assert len(plan.rises) == len(dff.D_SEQUENCE) + 1 and len(plan.falls) == len(dff.D_SEQUENCE)
    low_after_2 = (plan.falls[2], plan.rises[3])
    high_after_3 = (plan.rises[3], plan.falls[3])
    a, b = plan.resets
    assert a.label == "clk_low" and low_after_2[0] < a.assert_s < a.release_s < low_after_2[1]
    assert b.label == "clk_high" and high_after_3[0] < b.assert_s < b.release_s < high_after_3[1]
    # Q: rises at 0, falls at 1, rises at 2, reset, rises at 3, reset, rises at 4, falls at 5
    assert [(tr.edge, tr.rises) for tr in plan.transitions] == [(0, True), (1, False), (2, True), (3, True),
                                                                (4, True), (5, False)]
    assert plan.expects[-1].high is False and plan.stop_s > plan.rises[-1]


@pytest.mark.parametrize("probe", dff.PROBES, ids=lambda p: p.name)
def test_probe_stimulus_puts_the_probed_transition_at_x(probe):
    c = dff.probe_clock(T)
    for x in (0.3e-9, -0.2e-9):
        pwl = dff.probe_pwl(probe, T, VDD, x)
        kind = "r" if probe.d_moves_to else "f"
        last = dff.pwl_crossings(pwl, VDD, kind)[-1]
        assert last == pytest.approx(c.edge(1) + probe.sign * x, abs=1e-18)
    # setup: D = A until the edge, hold: D = B at the edge; Q = A before it either way
    assert probe.expect_high == (probe.d_moves_to == 1 if probe.kind == "setup" else probe.d_moves_to == 0)


# ---------------------------------------------------------------------------------------- sequence
def judged_sequence(**kw):
    plan = dff.sequence_plan(T, VDD)
    v = dff.Verdict()
    dff.judge_sequence(sequence_waves(plan, **kw), plan, VDD, v)
    return v


def test_sequence_of_a_right_flop_passes_with_its_delays():
    v = judged_sequence(cq={0: 200e-12, 1: 260e-12, 2: 200e-12, 3: 200e-12, 4: 200e-12, 5: 240e-12},
                        rq={"clk_low": 150e-12, "clk_high": 130e-12})
    assert v.failures == []
    half = RAMP / 2
    assert v.figures["t_cq_rise_s"] == pytest.approx(200e-12 + half, abs=1e-15)
    assert v.figures["t_cq_fall_s"] == pytest.approx(260e-12 + half, abs=1e-15)
    assert v.figures["t_cqn_rise_s"] == pytest.approx(180e-12 + half, abs=1e-15)
    assert v.figures["t_cq_max_s"] == pytest.approx(260e-12 + half, abs=1e-15)
    assert v.figures["t_cq_min_s"] == pytest.approx(180e-12 + half, abs=1e-15)
    assert v.figures["t_rq_clk_low_s"] == pytest.approx(150e-12 + half, abs=1e-15)
    assert v.figures["t_rq_max_s"] == pytest.approx(150e-12 + half, abs=1e-15)
    assert v.figures["q_peak_after_release_clk_high_V"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("order", ["first_slower", "second_slower"])
def test_greatest_clock_to_q_of_each_kind_in_both_orders(order):
    slow, fast = 330e-12, 210e-12
    cq = {0: slow, 2: fast} if order == "first_slower" else {0: fast, 2: slow}
    cq.update({1: 250e-12, 5: 270e-12})
    v = judged_sequence(cq=cq)
    assert v.failures == []
    assert v.figures["t_cq_rise_s"] == pytest.approx(slow + RAMP / 2, abs=1e-15)
    assert v.figures["t_cq_fall_s"] == pytest.approx(270e-12 + RAMP / 2, abs=1e-15)
    assert v.figures["t_cq_max_s"] == pytest.approx(slow + RAMP / 2, abs=1e-15)


@pytest.mark.parametrize("order", ["low_slower", "high_slower"])
def test_greatest_reset_delay_in_both_orders(order):
    slow, fast = (400e-12, 120e-12) if order == "low_slower" else (120e-12, 400e-12)
    rq = {"clk_low": slow, "clk_high": fast}
    qn_low, qn_high = (70e-12, 110e-12) if order == "low_slower" else (110e-12, 70e-12)
    rqn = {"clk_low": qn_low, "clk_high": qn_high}
    v = judged_sequence(rq=rq, rqn=rqn)
    assert v.failures == []
    assert v.figures["t_rq_max_s"] == pytest.approx(400e-12 + RAMP / 2, abs=1e-15)
    assert v.figures["t_rqn_max_s"] == pytest.approx(110e-12 + RAMP / 2, abs=1e-15)


@pytest.mark.parametrize("order", ["early_smallest", "late_smallest"])
def test_least_clock_to_output_in_both_orders(order):
    cq = {0: 150e-12, 4: 300e-12} if order == "early_smallest" else {0: 300e-12, 4: 150e-12}
    cqn = {k: 250e-12 for k in range(6)}
    v = judged_sequence(cq=cq, cqn=cqn)
    assert v.figures["t_cq_min_s"] == pytest.approx(150e-12 + RAMP / 2, abs=1e-15)


def test_wrong_capture_after_reset_fails():
    v = judged_sequence(skip_edges=(3,))          # Q stays low at edge 3 although D = 1
    assert any("edge 3" in f for f in v.failures)
    assert any("before R pulse (clk_high)" in f for f in v.failures)


def test_capture_of_the_wrong_value_fails():
    plan = dff.sequence_plan(T, VDD)
    # Q falls at edge 2 (a 0 captured where D = 1): a stray move right after the edge's own rise
    v = judged_sequence(extra_q=[(plan.rises[2] + 0.5e-9, False)])
    assert v.failures


@pytest.mark.parametrize("label", ["clk_low", "clk_high"])
@pytest.mark.parametrize("peak_fraction,fails", [(dff.LOW * 0.99, False), (dff.LOW * 1.01, True), (0.9, True)])
def test_q_after_the_release_must_stay_low_until_the_next_edge(label, peak_fraction, fails):
    plan = dff.sequence_plan(T, VDD)
    p = next(r for r in plan.resets if r.label == label)
    v = dff.Verdict()
    w = sequence_waves(plan)
    # a bump of Q between the release and the next rising edge (the flop setting itself on the release)
    mid = (p.release_s + p.next_edge_s) / 2
    w["time"] = np.sort(np.concatenate((w["time"], [mid - 1e-10, mid, mid + 1e-10])))
    fresh = sequence_waves(plan)
    for key in ("v(clk)", "v(d)", "v(r)", "v(q)", "v(qn)"):
        w[key] = np.interp(w["time"], fresh["time"], fresh[key])
    w["v(q)"][np.searchsorted(w["time"], mid)] = peak_fraction * VDD
    dff.judge_sequence(w, plan, VDD, v)
    assert v.figures[f"q_peak_after_release_{label}_V"] == pytest.approx(peak_fraction * VDD)
    assert bool(v.failures) == fails


@pytest.mark.parametrize("shift", [0.2e-12, -0.2e-12])
def test_a_clock_off_its_plan_is_not_judged(shift):
    plan = dff.sequence_plan(T, VDD)
    w = sequence_waves(plan)
    w["time"] = w["time"] + shift
    with pytest.raises(dff.DffCheckError, match="sequence CLK"):
        dff.judge_sequence(w, plan, VDD, dff.Verdict())


def test_crossings_are_interpolated_and_marked():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.8, 1.8, 0.0])
    assert dff.crossings(t, v, 0.9) == [(0.5, "r"), (2.5, "f")]
    with pytest.raises(dff.DffCheckError):
        dff.crossings(np.array([0.0, 0.0, 1.0]), np.array([0.0, 1.0, 2.0]), 0.5)


# ------------------------------------------------------------------------------------------- probes
@pytest.mark.parametrize("probe", dff.PROBES, ids=lambda p: p.name)
@pytest.mark.parametrize("passes", [True, False])
def test_probe_step_verdict(probe, passes):
    v = dff.Verdict()
    step = dff.judge_probe_step(probe_waves(probe, 0.1e-9, passes), probe, T, VDD, 0.1e-9, v, "step")
    assert step.passed is passes and v.failures == []
    assert (step.t_cq_s is not None) is passes
    if passes:
        assert step.t_cq_s == pytest.approx(200e-12 + RAMP / 2, abs=1e-15)


@pytest.mark.parametrize("probe", dff.PROBES, ids=lambda p: p.name)
def test_probe_step_with_a_wrong_first_capture_fails(probe):
    v = dff.Verdict()
    dff.judge_probe_step(probe_waves(probe, 0.1e-9, True, first_right=False), probe, T, VDD, 0.1e-9, v, "step")
    assert v.failures and "first edge captured the wrong value" in v.failures[0]


def test_probe_step_at_another_x_than_its_data_is_not_judged():
    probe = dff.PROBES[0]
    with pytest.raises(dff.DffCheckError, match="D"):
        dff.judge_probe_step(probe_waves(probe, 0.1e-9, True), probe, T, VDD, 0.1e-9 + 1e-12, dff.Verdict(), "s")


@pytest.mark.parametrize("toggles", [True, False])
def test_divider_step_verdict(toggles):
    assert dff.judge_divider_step(divider_waves(1e-9, toggles), 1e-9, VDD, "d") is toggles


# ---------------------------------------------------------------------------------------- bisection
@pytest.mark.parametrize("pass_end,fail_end", [(1e-9, -1e-9), (-1e-9, 1e-9)], ids=["pass_high", "pass_low"])
@pytest.mark.parametrize("boundary", [0.123e-9, -0.377e-9])
def test_bisection_picks_the_passing_side_of_the_boundary(pass_end, fail_end, boundary):
    passes = (lambda x: x >= boundary) if pass_end > fail_end else (lambda x: x <= boundary)
    xs = bisect_like_ngspice(pass_end, fail_end, passes, 11)
    verdicts = [passes(x) for x in xs]
    b = dff.replay_bisection(pass_end, fail_end, xs, verdicts, verdicts)
    assert passes(b.boundary) and not passes(b.other)
    assert b.resolution == pytest.approx(2e-9 / 2 ** 11, rel=1e-9)
    assert abs(b.boundary - boundary) <= b.resolution
    assert xs[b.pass_index] == b.boundary


def test_bisection_geometric():
    passes = (lambda p: p >= 0.7e-9)
    xs = bisect_like_ngspice(5e-9, 0.2e-9, passes, 8, geometric=True)
    v = [passes(x) for x in xs]
    b = dff.replay_bisection(5e-9, 0.2e-9, xs, v, v, geometric=True)
    assert b.boundary >= 0.7e-9 > b.other and b.boundary / b.other == pytest.approx((5 / 0.2) ** (1 / 256))


def test_bisection_fails_when_ngspice_judged_a_step_otherwise():
    passes = (lambda x: x >= 0.1e-9)
    xs = bisect_like_ngspice(1e-9, -1e-9, passes, 6)
    v = [passes(x) for x in xs]
    steered = list(v)
    steered[4] = not steered[4]
    with pytest.raises(dff.DffCheckError, match="step 4"):
        dff.replay_bisection(1e-9, -1e-9, xs, v, steered)


def test_bisection_fails_on_a_step_off_the_bracket():
    passes = (lambda x: x >= 0.1e-9)
    xs = bisect_like_ngspice(1e-9, -1e-9, passes, 6)
    xs[5] += 1e-13
    v = [passes(x) for x in xs]
    with pytest.raises(dff.DffCheckError, match="step 5 ran at"):
        dff.replay_bisection(1e-9, -1e-9, xs, v, v)


@pytest.mark.parametrize("boundary,match", [(2e-9, "fails at the passing end"), (-2e-9, "passes at the failing end")])
def test_bisection_fails_when_the_range_does_not_bracket_the_boundary(boundary, match):
    passes = (lambda x: x >= boundary)
    xs = bisect_like_ngspice(1e-9, -1e-9, passes, 4)
    v = [passes(x) for x in xs]
    with pytest.raises(dff.DffCheckError, match=match):
        dff.replay_bisection(1e-9, -1e-9, xs, v, v)


# ----------------------------------------------------------------------------------- whole analysis
BOUNDS = {"setup_rise": 0.05e-9, "setup_fall": -0.02e-9, "hold_rise": 0.03e-9, "hold_fall": -0.04e-9}


def made_up_run(bounds=None, divider_min_period=None):
    """Data and printed results of a whole run of the made-up flop: the boundary of each probe as given."""
    bounds = dict(BOUNDS, **(bounds or {}))
    plan = dff.sequence_plan(T, VDD)
    data = {dff.SEQUENCE_FILE: sequence_waves(plan)}
    results = {}
    for probe in dff.PROBES:
        good, bad = dff.probe_range(T)
        passes = (lambda x, b=bounds[probe.name]: x >= b)
        xs = bisect_like_ngspice(good, bad, passes, dff.BISECTION_STEPS)
        for k, x in enumerate(xs):
            data[dff.probe_file(probe.name, k)] = probe_waves(probe, x, passes(x))
            results[f"{probe.name}_x_{k}"] = x
            results[f"{probe.name}_pass_{k}"] = float(passes(x))
    if divider_min_period is not None:
        passes = (lambda p: p >= divider_min_period)
        xs = bisect_like_ngspice(T, dff.DIVIDER_FAIL_PERIOD_S, passes, dff.DIVIDER_STEPS, geometric=True)
        for k, x in enumerate(xs):
            data[dff.probe_file("divider", k)] = divider_waves(x, passes(x), t_cq=min(200e-12, x / 4))
            results[f"divider_x_{k}"] = x
            results[f"divider_pass_{k}"] = float(passes(x))
    return data, results


def test_analysis_of_a_whole_made_up_run():
    data, results = made_up_run(divider_min_period=0.6e-9)
    v = dff.analyse(data, results, VDD, T, divider=True)
    assert v.failures == []
    res = v.figures["bisection_resolution_s"]
    assert res == pytest.approx(T / 2 / 2 ** dff.BISECTION_STEPS)
    for name, b in BOUNDS.items():
        assert b <= v.figures[f"{name}_s"] <= b + res
    assert v.figures["setup_s"] == v.figures["setup_rise_s"]
    assert v.figures["t_cq_plus_setup_s"] == pytest.approx(v.figures["t_cq_max_s"] + v.figures["setup_s"])
    assert v.figures["half_period_s"] == pytest.approx(T / 2)
    assert 1 / 0.6e-9 >= v.figures["f_toggle_max_Hz"] > 1 / 0.6e-9 / 1.02
    assert v.figures["hold_margin_s"] == pytest.approx(v.figures["t_cq_min_s"] - v.figures["hold_s"])


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("rise_greater", [True, False])
def test_greater_of_rise_and_fall_in_both_orders(kind, rise_greater):
    hi, lo = 0.08e-9, -0.03e-9
    bounds = {f"{kind}_rise": hi if rise_greater else lo, f"{kind}_fall": lo if rise_greater else hi}
    data, results = made_up_run(bounds)
    v = dff.analyse(data, results, VDD, T, divider=False)
    assert hi <= v.figures[f"{kind}_s"] <= hi + v.figures["bisection_resolution_s"]


def test_analysis_fails_on_a_step_judged_otherwise_by_ngspice():
    data, results = made_up_run()
    results["hold_fall_pass_6"] = 1.0 - results["hold_fall_pass_6"]
    with pytest.raises(dff.DffCheckError, match="hold_fall: step 6"):
        dff.analyse(data, results, VDD, T, divider=False)


@pytest.mark.parametrize("spoil", ["missing_file", "missing_result", "flag_not_0_or_1"])
def test_analysis_of_incomplete_input_raises(spoil):
    data, results = made_up_run()
    if spoil == "missing_file":
        del data[dff.probe_file("setup_fall", 3)]
    elif spoil == "missing_result":
        del results["setup_rise_x_7"]
    else:
        results["hold_rise_pass_2"] = 0.5
    with pytest.raises(dff.DffCheckError):
        dff.analyse(data, results, VDD, T, divider=False)


@pytest.mark.parametrize("excess,fails", [(-1e-15, False), (1e-15, True), (0.5e-9, True), (-0.5e-9, False)])
def test_half_period_check_at_its_limit(excess, fails):
    v = dff.Verdict(figures={"t_cq_max_s": 0.3e-9, "setup_s": T / 2 - 0.3e-9 + excess})
    dff.judge_half_period(v, T)
    assert bool(v.failures) == fails
    assert v.figures["half_period_margin_s"] == pytest.approx(-excess, abs=1e-18)


def test_half_period_check_counts_a_negative_setup():
    v = dff.Verdict(figures={"t_cq_max_s": T / 2 + 10e-12, "setup_s": -20e-12})
    dff.judge_half_period(v, T)
    assert v.failures == []


# ----------------------------------------------------------------------------------- files and deck
def write_columns(path: Path, rows):
    path.write_text(" ".join(dff.COLUMNS) + "\n" + "".join(" ".join(f"{x:.8e}" for x in r) + "\n" for r in rows))


def test_read_data_reads_good_files(tmp_path):
    rows = [[i * 1e-10] + [0.0] * 5 for i in range(12)]
    write_columns(tmp_path / "a.txt", rows)
    got = dff.read_data(tmp_path, {"a.txt": dff.COLUMNS})
    assert got["a.txt"]["time"][-1] == pytest.approx(11e-10)


@pytest.mark.parametrize("spoil", ["missing", "garbled_row", "wrong_header", "empty", "too_short"])
def test_read_data_raises_on_a_bad_file(tmp_path, spoil):
    rows = [[i * 1e-10] + [0.0] * 5 for i in range(12)]
    path = tmp_path / "a.txt"
    if spoil != "missing":
        write_columns(path, rows)
    if spoil == "garbled_row":
        path.write_text(path.read_text().replace("0.00000000e+00", "nan-ish", 1))
    elif spoil == "wrong_header":
        path.write_text(path.read_text().replace("v(qn)", "v(q2)"))
    elif spoil == "empty":
        path.write_text("")
    elif spoil == "too_short":
        write_columns(path, rows[:5])
    with pytest.raises(BenchError):
        dff.read_data(tmp_path, {"a.txt": dff.COLUMNS})


def schematic(tmp_path: Path) -> Path:
    path = tmp_path / "dff.spice"
    path.write_text(DffCell().spice() + "\n")
    return path


def deck_text(tmp_path, divider=True):
    d = dff.deck(schematic(tmp_path), corner("typical"), "schematic", T, divider=divider)
    return d, d.text.splitlines()


def test_deck_loads_q_and_qn_with_5_fF_and_one_dff_input_each(tmp_path):
    d, lines = deck_text(tmp_path)
    assert "CLQ q vss 5e-15" in lines and "CLQN qn vss 5e-15" in lines
    assert "XFQ vdd vss clk q r fq_q fq_qn dff" in lines
    assert "XFQN vdd vss clk qn r fqn_q fqn_qn dff" in lines
    assert "XDUT vdd vss clk d r q qn dff" in lines
    assert "5 fF" in dff.load_note() and "fan-out of one" in dff.load_note()


def test_deck_names_every_result_and_file(tmp_path):
    d, lines = deck_text(tmp_path)
    steps = len(dff.PROBES) * (dff.BISECTION_STEPS + 2) + dff.DIVIDER_STEPS + 2
    assert d.transients == 1 + steps == sum(ln.startswith("tran ") for ln in lines)
    assert len(d.expected) == 2 * steps and len(set(d.expected)) == len(d.expected)
    for key in d.expected:
        assert sum(f'"RESULT {key} ' in ln for ln in lines) == 1, key
    for name in d.data_files:
        assert sum(ln.startswith(f"wrdata {name} ") for ln in lines) == 1, name
    d2, lines2 = deck_text(tmp_path, divider=False)
    assert not any("divider" in k for k in d2.expected) and "alter @vsel[dc] = 1" not in lines2


def test_every_control_vector_is_made_before_the_first_analysis(tmp_path):
    # a vector made after an analysis belongs to that analysis' plot and is gone at the next one
    _, lines = deck_text(tmp_path)
    first = next(i for i, ln in enumerate(lines) if ln.startswith("tran "))
    before = {m.group(1) for ln in lines[:first] for m in [re.match(r"let (b_\w+) =", ln)] if m}
    after = {m.group(1) for ln in lines[first:] for m in [re.match(r"let (b_\w+) =", ln)] if m}
    assert after and after <= before


def test_run_refuses_a_netlist_with_other_ports(tmp_path):
    text = DffCell().spice().replace(".subckt dff VDD VSS CLK D R Q QN", ".subckt dff VDD VSS CLK R D Q QN")
    bad = tmp_path / "swapped.spice"
    bad.write_text(text + "\n")
    with pytest.raises(BenchError, match="ports"):
        dff.run(bad, "schematic", corner("typical"), tmp_path / "out")


def test_run_refuses_a_missing_netlist_and_a_layout_view(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        dff.run(tmp_path / "none.spice", "schematic", corner("typical"), tmp_path / "out")
    with pytest.raises(BenchError, match="not a netlist view"):
        dff.run(schematic(tmp_path), "layout", corner("typical"), tmp_path / "out")


# --------------------------------------------------------------------------------------------- flow
@pytest.mark.flow
def test_real_bench_at_typical_on_the_schematic(tmp_path):
    c = corner("typical")
    out = dff.run(schematic(tmp_path), "schematic", c, tmp_path / "results")
    assert out.path == tmp_path / "results" / "schematic" / "dff-typical.result.json"
    rec = BenchResult.read(out.path)
    rec.require("t_cq_rise_s", "t_cq_fall_s", "t_cqn_rise_s", "t_cqn_fall_s", "t_cq_max_s", "t_rq_max_s",
                "setup_rise_s", "setup_fall_s", "hold_rise_s", "hold_fall_s", "setup_s", "hold_s",
                "t_cq_plus_setup_s", "half_period_s", "q_peak_after_release_clk_low_V",
                "q_peak_after_release_clk_high_V", "checks_failed", "transients")
    f = rec.figures
    assert rec.cell == "dff" and rec.run.bench == "dff" and rec.run.view == "schematic" and rec.run.models == "tt"
    assert f["checks_failed"] == 0 and "fan-out of one" in rec.units["load"]
    assert 0 < f["t_cq_min_s"] <= f["t_cq_max_s"] < f["half_period_s"]
    assert f["bisection_resolution_s"] < 2e-12 and "f_toggle_max_Hz" not in f
    assert (out.path.parent.parent / "runs" / "schematic" / "dff-typical" / "deck.cir").is_file()
