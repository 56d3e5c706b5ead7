"""The dff bench: the register bit (orsum.cells.dff) characterised at one corner and one view (the
schematic or an extracted netlist) in one ngspice run, every figure judged here from the waveforms.

Fixture (bench elements only): ideal supply; CLK, R and the D stimulus from ideal sources with EDGE_S
ramps (0 to 100 %); D reaches the cell through an ideal selector, D = Dsrc + SEL (QN - Dsrc), so the same
instance is driven by the stimulus (SEL = 0) or is a divide-by-two with QN fed back to D (SEL = 1). Q and
QN each carry LOAD_F to VSS plus the D input of one more dff (same netlist, same CLK and R): a fan-out of
one per output. The bench clock is MARGIN_FACTOR x f_CLK (the specification's channel clock, section 2),
period T; every edge time below is the 50 % crossing.

One run holds these transients, each judged by a pure function of its arrays:
1. The sequence: RESET released, then D = 1, 0, 1, 1, 1, 0 at six rising edges (each D change a quarter
   period before its edge, CLK low). Clock-to-Q and clock-to-QN, rising and falling, from every edge where Q
   changes (the greatest of each kind is reported). Two R pulses while Q is high: one asserted and
   released while CLK is low, one asserted and released while CLK is high, D = 1 throughout, each inside
   a clock phase stretched to RESET_PHASE_PERIODS T (so that a slow flop is still measured, not only
   failed); R-to-Q and R-to-QN delays, and Q must stay low (below LOW of VDD) from the release to the next
   rising edge, where it takes D = 1 again. This matters because every register bit of the design comes
   out of reset at an arbitrary phase of the clock: a flop whose master kept the 1 it held at the last
   edge (the first cut of this cell, orsum.cells.dff) sets itself on a release while CLK is high, and the
   LFSRs and the frame-timing ring would start from a wrong state. Q and QN are checked at the rails
   (HIGH/LOW of VDD) before every edge and every R pulse.
2. Setup and hold, each for D rising and D falling, by a bisection of BISECTION_STEPS steps after its two
   end points (counts, not time): the stimulus sets Q to the opposite value A at a first edge, and at the
   second edge
   - setup: D changes from A to B a lead x before the edge; it passes when Q is B at the check time, the
     next rising edge one period later (Q took the new value within the period);
   - hold: D is B from long before the edge and goes back to A a lag x after it; it passes when Q is B
     at the check time (the value D had at the edge, the old one, was kept).
   x runs over +-T SEARCH_FRACTION; the passing end must pass and the failing end must fail, else the
   boundary lies outside the range and the run fails. The figure is the least passing x found (its
   resolution, the final bracket, is reported). ngspice steers the bisection with the same test (Q at the
   check time against VDD/2); here every step is judged again from its waveform and replayed, and a step
   that ngspice judged otherwise, or that ran at another x than the replay gives, fails the run. In this
   flop a hold test is the setup test of the same D transition seen from the other side, so hold comes
   out near minus that setup; they differ by the pull of the slave's earlier state on a late master (a few
   ps on the schematic, tens of ps on the slower R+C extraction), so both are measured. The clock-to-Q at
   the boundary (the push-out of the last passing step, up to a period by this definition) is reported
   beside each figure; the judged sum below uses the clock-to-Q of the sequence, where D settled a quarter
   period before the edge.
3. Divide-by-two (on the slow corner by default): QN fed back to D, DIVIDER_EDGES rising edges after
   RESET; it toggles correctly when Q before edge j is j mod 2 at every edge. Bisection on the period
   (geometric, DIVIDER_STEPS steps) between the bench period (must toggle) and DIVIDER_FAIL_PERIOD_S (must
   not); the greatest clock rate is the inverse of the least passing period.

Cost: one ngspice start-up (about 5 s of CPU, mostly the model library) and 53 transients (63 with the
divider), each about 0.2 s on the schematic and about five times that on an R+C extraction.

Judged checks (BenchError when any fails, after the record is written): every captured value right
(every level, transition and held-low window of the sequence, and the first capture of every bisection
step); the greatest clock-to-Q or clock-to-QN plus the greater setup time within half the bench period
(the flop launching into and capturing from a half-period path, as the frame-timing cell uses it between
its rising- and falling-edge flip-flops). Hold is reported with its margin against the least clock-to-Q
(a flop feeding a flop on the same clock), not judged.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np

from orsum.benches.common import BenchError, BenchOutcome, defined_subckt, source_commit
from orsum.benches.waveform import Verdict, WaveformError, edges, greatest, least
from orsum.cells.dff import PORTS
from orsum.pdk.sky130 import JUDGED_LIBRARY
from orsum.sim.corners import SimCorner, specification
from orsum.sim.ngspice import SimError, read_wrdata, run_deck
from orsum.sim.results import VIEWS, BenchResult, Run

BENCH = "dff"
CELL = "dff"
MARGIN_FACTOR = 1.25              # the bench clock: 1.25 x f_CLK
EDGE_S = 50e-12                   # ramp of every stimulus edge (as the timing bench's clock)
LOAD_F = 5e-15                    # on Q and on QN, besides one dff input each
HIGH, LOW = 0.9, 0.1              # settled logic levels, fractions of VDD
R_RELEASE_S = 0.25e-9             # first release of R (CLK low)
PROBE_FIRST_S = 0.5e-9            # start of the first rising CLK edge of a bisection step
SEARCH_FRACTION = 1 / 4           # setup/hold search range +-T/4
BISECTION_STEPS = 11              # after the two end points: T/2 / 2^11 = 1.4 ps at 175 MHz
DIVIDER_EDGES = 8
DIVIDER_STEPS = 8
DIVIDER_FAIL_PERIOD_S = 0.2e-9    # 5 GHz: the divider must fail here (the search's failing end)
TSTEP_S = 0.5e-9                  # output step (wrdata writes the solver's own points)
TMAX_S = 0.5e-9                   # largest solver step; ngspice picks finer ones on every edge
# Solver: reltol 1e-3 with trtol 1 against reltol 1e-4 with 10 ps steps on the schematic at the slow
# corner: clock-to-Q within 3.4 ps, setup and hold the same at the bisection's resolution, in 1/4 of the
# CPU time; reltol 1e-3 alone put clock-to-Q 19 ps off at the typical corner. On the R+C extraction at the
# typical corner it took half the CPU time of reltol 1e-4.
SOLVER_OPTIONS = "klu reltol=1e-3 trtol=1"
STIMULUS_TOL_S = 0.1e-12          # a stimulus edge in the data must sit this close to its plan
COLUMNS = ("time", "v(clk)", "v(d)", "v(r)", "v(q)", "v(qn)")
SEQUENCE_FILE = "sequence.txt"
D_SEQUENCE = (1, 0, 1, 1, 1, 0)   # D at the sequence's rising edges 0 .. 5
VIEWS_SIMULATED = tuple(v for v in VIEWS if v != "layout")


# Waveforms that cannot be judged: a missing edge, a stimulus off its plan, a search whose end points do
# not bracket its boundary, a bisection step that ran where the replay says it could not.
DffCheckError = WaveformError


# ---------------------------------------------------------------------------------------------- plans
def bench_period(f_clk_hz: float | None = None) -> float:
    """The bench clock's period: 1 / (MARGIN_FACTOR f_CLK), f_CLK from the specification (section 2)."""
    f = specification().operating_point.f_clk_Hz if f_clk_hz is None else f_clk_hz
    return 1.0 / (MARGIN_FACTOR * f)


@dataclass(frozen=True)
class Clock:
    period_s: float
    first_s: float                # start of the first rising ramp (the pulse source's delay)

    def edge(self, k: int) -> float:
        """50 % crossing of rising edge k (k = 0 the first)."""
        return self.first_s + EDGE_S / 2 + k * self.period_s

    def pulse(self, vdd: float) -> tuple[float, ...]:
        return (0.0, vdd, self.first_s, EDGE_S, EDGE_S, self.period_s / 2 - EDGE_S, self.period_s)


Pwl = tuple[tuple[float, float], ...]


def steps_pwl(initial: float, changes: Sequence[tuple[float, float]]) -> Pwl:
    """PWL points of a level that starts at `initial` and moves to each value at each 50 % time."""
    points = [(0.0, initial)]
    level = initial
    for t50, value in changes:
        points += [(t50 - EDGE_S / 2, level), (t50 + EDGE_S / 2, value)]
        level = value
    times = [t for t, _ in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise DffCheckError(f"stimulus times not increasing: {times}")
    return tuple(points)


@dataclass(frozen=True)
class Expect:
    label: str
    time_s: float
    high: bool                    # Q expected high (QN the complement)


@dataclass(frozen=True)
class Transition:
    edge: int
    time_s: float                 # the clock edge
    until_s: float                # next event: Q must cross once, and only once, before it
    rises: bool                   # Q rises


@dataclass(frozen=True)
class ResetPulse:
    label: str                    # clk_low | clk_high: the clock phase of assertion and release
    assert_s: float
    release_s: float
    next_edge_s: float


@dataclass(frozen=True)
class SequencePlan:
    rises: tuple[float, ...]      # CLK rising edges, the last one the record's end
    falls: tuple[float, ...]
    clk: Pwl
    d: Pwl
    r: Pwl
    expects: tuple[Expect, ...]
    transitions: tuple[Transition, ...]
    resets: tuple[ResetPulse, ...]
    stop_s: float


# The sequence's clock: high and low phases of T/2, except RESET_PHASE_PERIODS T of low after edge 2 and
# of high after edge 3, each holding an R pulse from one period into the phase to one period before its
# end: the reset checks do not depend on the flop being fast enough for the bench clock.
RESET_PHASE_PERIODS = 3


def sequence_plan(period: float, vdd: float) -> SequencePlan:
    T = period
    n = len(D_SEQUENCE)
    long = RESET_PHASE_PERIODS * T
    rises, falls = [T / 2 + EDGE_S / 2], []
    for k in range(n):
        falls.append(rises[k] + (long if k == 3 else T / 2))
        rises.append(falls[k] + (long if k == 2 else T / 2))
    d_changes, level = [], 0
    for k, value in enumerate(D_SEQUENCE):
        if value != level:
            d_changes.append((rises[k] - T / 4, vdd * value))
            level = value
    resets = (ResetPulse("clk_low", falls[2] + T, falls[2] + long - T, rises[3]),
              ResetPulse("clk_high", rises[3] + T, rises[3] + long - T, rises[4]))
    r_changes = [(R_RELEASE_S, 0.0)]
    for p in resets:
        r_changes += [(p.assert_s, vdd), (p.release_s, 0.0)]
    # Expected Q through the record: events in time order.
    events = sorted([(rises[k], "edge", k) for k in range(n)]
                    + [(p.assert_s, "reset", i) for i, p in enumerate(resets)])
    q = False
    expects, transitions = [Expect("after the release of RESET", rises[0] - T / 8, False)], []
    for i, (t, kind, k) in enumerate(events):
        until = events[i + 1][0] if i + 1 < len(events) else rises[n]
        expects.append(Expect(f"before edge {k}" if kind == "edge" else f"before R pulse ({resets[k].label})", t, q))
        if kind == "edge":
            new = bool(D_SEQUENCE[k])
            if new != q:
                transitions.append(Transition(k, t, until, new))
            q = new
        else:
            q = False
    expects.append(Expect(f"before edge {n}", rises[n], q))
    clk_changes = sorted([(x, vdd) for x in rises] + [(x, 0.0) for x in falls])
    return SequencePlan(rises=tuple(rises), falls=tuple(falls), clk=steps_pwl(0.0, clk_changes),
                        d=steps_pwl(0.0, d_changes), r=steps_pwl(vdd, r_changes), expects=tuple(expects),
                        transitions=tuple(transitions), resets=resets, stop_s=rises[n] + EDGE_S)


@dataclass(frozen=True)
class Probe:
    """One bisection: which D transition, setup (before the edge) or hold (after it)."""
    kind: str                     # setup | hold
    d_moves_to: int               # level D takes at the probed transition (rise: 1, fall: 0)

    @property
    def name(self) -> str:
        return f"{self.kind}_{'rise' if self.d_moves_to else 'fall'}"

    @property
    def expect_high(self) -> bool:
        """Q at the check time when the step passes: the new value (setup), the kept old value (hold)."""
        return bool(self.d_moves_to) if self.kind == "setup" else not self.d_moves_to

    @property
    def sign(self) -> int:
        """The probed transition sits at edge 1 + sign x (setup: x before the edge)."""
        return -1 if self.kind == "setup" else 1


PROBES = (Probe("setup", 1), Probe("setup", 0), Probe("hold", 1), Probe("hold", 0))


def probe_clock(period: float) -> Clock:
    return Clock(period, PROBE_FIRST_S)


def probe_points(probe: Probe, period: float, vdd: float) -> tuple[tuple[float, int, float], ...]:
    """D's PWL points as (constant, sign, volts): time = constant + sign x."""
    c = probe_clock(period)
    a = (1 - probe.d_moves_to) if probe.kind == "setup" else probe.d_moves_to     # Q's value before edge 1
    b = 1 - a
    pts: list[tuple[float, int, float]] = [(0.0, 0, vdd * a)]
    if probe.kind == "hold":           # D = B from a quarter period after edge 0
        t = c.edge(0) + period / 4
        pts += [(t - EDGE_S / 2, 0, vdd * a), (t + EDGE_S / 2, 0, vdd * b)]
    before = b if probe.kind == "hold" else a
    pts += [(c.edge(1) - EDGE_S / 2, probe.sign, vdd * before),
            (c.edge(1) + EDGE_S / 2, probe.sign, vdd * probe.d_moves_to)]
    return tuple(pts)


def probe_pwl(probe: Probe, period: float, vdd: float, x: float) -> Pwl:
    return tuple((c + s * x, v) for c, s, v in probe_points(probe, period, vdd))


def probe_check_time(period: float) -> float:
    """Q is judged at the next rising edge, a period after the probed one."""
    return probe_clock(period).edge(2)


def probe_stop(period: float) -> float:
    return probe_check_time(period) + EDGE_S


def probe_range(period: float) -> tuple[float, float]:
    """(passing end, failing end) of x."""
    return SEARCH_FRACTION * period, -SEARCH_FRACTION * period


def divider_clock(period: float) -> Clock:
    return Clock(period, PROBE_FIRST_S)


def divider_expected(edges: int = DIVIDER_EDGES) -> tuple[bool, ...]:
    """Q just before rising edge j = 0 .. edges: j mod 2 (Q starts at 0 from RESET and toggles)."""
    return tuple(bool(j % 2) for j in range(edges + 1))


def divider_stop(period: float) -> float:
    return divider_clock(period).edge(DIVIDER_EDGES) + EDGE_S


def reset_release_pwl(vdd: float) -> Pwl:
    return steps_pwl(vdd, [(R_RELEASE_S, 0.0)])


# --------------------------------------------------------------------------------------- waveforms


crossings = edges


def value_at(t: np.ndarray, v: np.ndarray, at: float) -> float:
    if not (t[0] <= at <= t[-1]):
        raise DffCheckError(f"time {at * 1e9:.4f} ns outside the record {t[0] * 1e9:.4f} .. {t[-1] * 1e9:.4f} ns")
    return float(np.interp(at, t, v))


def check_stimulus(t: np.ndarray, v: np.ndarray, planned: Sequence[float], kind: str, vdd: float,
                   what: str) -> None:
    """The `kind` crossings of a source in the data are exactly the planned ones (a mis-set source, or a
    record cut short, is not judged)."""
    got = [x for x, k in crossings(t, v, vdd / 2) if k == kind]
    if len(got) != len(planned) or any(abs(a - b) > STIMULUS_TOL_S for a, b in zip(got, planned)):
        raise DffCheckError(f"{what}: {'rising' if kind == 'r' else 'falling'} crossings at "
                            f"{[round(x * 1e9, 4) for x in got]} ns, planned {[round(x * 1e9, 4) for x in planned]} ns")


def pwl_crossings(pwl: Pwl, vdd: float, kind: str) -> list[float]:
    """50 % crossings of a PWL of full-swing steps."""
    out = []
    for (t0, v0), (t1, v1) in zip(pwl, pwl[1:]):
        if (v0 < vdd / 2 < v1 and kind == "r") or (v0 > vdd / 2 > v1 and kind == "f"):
            out.append(t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0))
    return out


def _level_ok(value: float, high: bool, vdd: float) -> bool:
    return value > HIGH * vdd if high else value < LOW * vdd


def judge_sequence(w: Mapping[str, np.ndarray], plan: SequencePlan, vdd: float, v: Verdict) -> None:
    """Levels, clock-to-Q/QN, R-to-Q/QN and the held-low windows of the sequence."""
    t = w["time"]
    check_stimulus(t, w["v(clk)"], plan.rises, "r", vdd, "sequence CLK")
    check_stimulus(t, w["v(clk)"], plan.falls, "f", vdd, "sequence CLK")
    check_stimulus(t, w["v(r)"], pwl_crossings(plan.r, vdd, "r"), "r", vdd, "sequence R")
    check_stimulus(t, w["v(r)"], pwl_crossings(plan.r, vdd, "f"), "f", vdd, "sequence R")
    for kind in ("r", "f"):
        check_stimulus(t, w["v(d)"], pwl_crossings(plan.d, vdd, kind), kind, vdd, "sequence D")
    q, qn = w["v(q)"], w["v(qn)"]
    for ex in plan.expects:
        vq, vqn = value_at(t, q, ex.time_s), value_at(t, qn, ex.time_s)
        if not (_level_ok(vq, ex.high, vdd) and _level_ok(vqn, not ex.high, vdd)):
            v.fail(f"{ex.label} ({ex.time_s * 1e9:.3f} ns): Q {vq:.3f} V, QN {vqn:.3f} V; Q "
                   f"{'high' if ex.high else 'low'} and QN the complement expected")
    q_edges, qn_edges = crossings(t, q, vdd / 2), crossings(t, qn, vdd / 2)
    delays: dict[str, list[float]] = {"t_cq_rise_s": [], "t_cq_fall_s": [], "t_cqn_rise_s": [], "t_cqn_fall_s": []}
    for tr in plan.transitions:
        for name, sig, rises in (("Q", q_edges, tr.rises), ("QN", qn_edges, not tr.rises)):
            inside = [(x, k) for x, k in sig if tr.time_s < x < tr.until_s]
            want = "r" if rises else "f"
            if [k for _, k in inside] != [want]:
                v.fail(f"edge {tr.edge}: {name} crossings {[(round(x * 1e9, 3), k) for x, k in inside]} before "
                       f"{tr.until_s * 1e9:.3f} ns, one {'rising' if rises else 'falling'} expected")
                continue
            key = f"t_c{'q' if name == 'Q' else 'qn'}_{'rise' if rises else 'fall'}_s"
            delays[key].append(inside[0][0] - tr.time_s)
    for key, vals in delays.items():
        v.figures[key] = greatest(vals, key)
    v.figures["t_cq_max_s"] = greatest([v.figures[k] for k in delays], "clock-to-output delay")
    v.figures["t_cq_min_s"] = least([x for vals in delays.values() for x in vals], "clock-to-output delay")
    rq, rqn = [], []
    for p in plan.resets:
        fall = [x for x, k in q_edges if p.assert_s < x < p.release_s]
        rise = [x for x, k in qn_edges if p.assert_s < x < p.release_s]
        if [k for x, k in q_edges if p.assert_s < x < p.release_s] != ["f"] or \
                [k for x, k in qn_edges if p.assert_s < x < p.release_s] != ["r"]:
            v.fail(f"R pulse ({p.label}): Q should fall once and QN rise once while R is high")
        else:
            v.figures[f"t_rq_{p.label}_s"] = fall[0] - p.assert_s
            v.figures[f"t_rqn_{p.label}_s"] = rise[0] - p.assert_s
            rq.append(fall[0] - p.assert_s)
            rqn.append(rise[0] - p.assert_s)
        window = (t >= p.release_s) & (t <= p.next_edge_s)
        peak = float(np.max(np.concatenate(([value_at(t, q, p.release_s), value_at(t, q, p.next_edge_s)], q[window]))))
        v.figures[f"q_peak_after_release_{p.label}_V"] = peak
        if peak >= LOW * vdd:
            v.fail(f"R released while CLK is {p.label[4:]}: Q rose to {peak:.3f} V before the next rising edge "
                   f"(it must stay below {LOW * vdd:.3f} V)")
    v.figures["t_rq_max_s"] = greatest(rq, "R-to-Q delay")
    v.figures["t_rqn_max_s"] = greatest(rqn, "R-to-QN delay")


@dataclass(frozen=True)
class ProbeStep:
    x: float
    passed: bool
    t_cq_s: float | None          # clock-to-Q of the probed edge when Q changed before the check


def judge_probe_step(w: Mapping[str, np.ndarray], probe: Probe, period: float, vdd: float, x: float,
                     v: Verdict, where: str) -> ProbeStep:
    """One bisection step: stimulus as planned, first capture right (a failure), then the verdict."""
    t, q = w["time"], w["v(q)"]
    clock = probe_clock(period)
    check_stimulus(t, w["v(clk)"], [clock.edge(k) for k in range(3)], "r", vdd, f"{where} CLK")
    check_stimulus(t, w["v(clk)"], [clock.edge(k) + period / 2 for k in range(2)], "f", vdd, f"{where} CLK")
    pwl = probe_pwl(probe, period, vdd, x)
    for kind in ("r", "f"):
        check_stimulus(t, w["v(d)"], pwl_crossings(pwl, vdd, kind), kind, vdd, f"{where} D")
    first = not probe.expect_high
    at_edge = value_at(t, q, clock.edge(1))
    if not _level_ok(at_edge, first, vdd):
        v.fail(f"{where}: Q {at_edge:.3f} V before the probed edge, {'high' if first else 'low'} expected "
               "(the first edge captured the wrong value)")
    check = probe_check_time(period)
    passed = (value_at(t, q, check) > vdd / 2) == probe.expect_high
    after = [xx for xx, k in crossings(t, q, vdd / 2) if clock.edge(1) < xx < check]
    t_cq = (after[0] - clock.edge(1)) if passed and after else None
    return ProbeStep(x=x, passed=passed, t_cq_s=t_cq)


def judge_divider_step(w: Mapping[str, np.ndarray], period: float, vdd: float, where: str) -> bool:
    """Q before each rising edge j is j mod 2."""
    t, q = w["time"], w["v(q)"]
    clock = divider_clock(period)
    check_stimulus(t, w["v(clk)"], [clock.edge(k) for k in range(DIVIDER_EDGES + 1)], "r", vdd, f"{where} CLK")
    got = tuple(value_at(t, q, clock.edge(j)) > vdd / 2 for j in range(DIVIDER_EDGES + 1))
    return got == divider_expected()


# --------------------------------------------------------------------------------------- bisection
@dataclass(frozen=True)
class Bisection:
    boundary: float               # the passing end of the final bracket: the least passing x found
    other: float                  # its failing end
    pass_index: int               # the step that ran at `boundary`

    @property
    def resolution(self) -> float:
        return abs(self.boundary - self.other)


def midpoint(a: float, b: float, geometric: bool) -> float:
    return math.sqrt(a * b) if geometric else (a + b) / 2


def replay_bisection(pass_end: float, fail_end: float, xs: Sequence[float], verdicts: Sequence[bool],
                     steered: Sequence[bool], geometric: bool = False, what: str = "bisection") -> Bisection:
    """Replay a bisection from its end points and this module's verdicts.

    xs: where each step ran (steps 0 and 1 the passing and failing ends); verdicts: this module's
    judgement of each step; steered: ngspice's. The end points must bracket the boundary, every step must
    run at the midpoint of the bracket the earlier verdicts leave, and ngspice must have judged each step
    alike; else DffCheckError."""
    if not (len(xs) == len(verdicts) == len(steered)) or len(xs) < 2:
        raise DffCheckError(f"{what}: {len(xs)} steps, {len(verdicts)} verdicts, {len(steered)} steered")
    for k, (mine, theirs) in enumerate(zip(verdicts, steered)):
        if bool(mine) != bool(theirs):
            raise DffCheckError(f"{what}: step {k} at {xs[k]:.6g} judged {'pass' if mine else 'fail'} from its "
                                f"waveform, {'pass' if theirs else 'fail'} by ngspice")
    good, bad, good_k = pass_end, fail_end, 0
    for k, x in enumerate(xs):
        want = good if k == 0 else bad if k == 1 else midpoint(good, bad, geometric)
        if abs(x - want) > 2e-5 * abs(want) + 1e-16:
            raise DffCheckError(f"{what}: step {k} ran at {x:.6g}, the bracket gives {want:.6g}")
        if k == 0 and not verdicts[0]:
            raise DffCheckError(f"{what}: fails at the passing end {pass_end:.6g} of its range")
        if k == 1 and verdicts[1]:
            raise DffCheckError(f"{what}: passes at the failing end {fail_end:.6g} of its range")
        if k >= 2:
            if verdicts[k]:
                good, good_k = want, k
            else:
                bad = want
    return Bisection(boundary=good, other=bad, pass_index=good_k)


# ------------------------------------------------------------------------------------------- deck
def _n(x: float) -> str:
    return f"{x:.9g}"


def _vec(values: Sequence[float | str]) -> str:
    return "[ " + " ".join(v if isinstance(v, str) else _n(v) for v in values) + " ]"


def _pwl_source(pwl: Pwl) -> str:
    return "pwl(" + " ".join(f"{_n(t)} {_n(v)}" for t, v in pwl) + ")"


def probe_file(name: str, k: int) -> str:
    return f"{name}_{k}.txt"


@dataclass(frozen=True)
class Deck:
    text: str
    expected: tuple[str, ...]                 # RESULT keys
    data_files: dict[str, tuple[str, ...]]    # wrdata file -> columns
    transients: int


def divider_default(corner: SimCorner) -> bool:
    """The divider runs at the slow corner (ss models) unless asked otherwise."""
    return corner.models == "ss"


def deck(netlist: Path, corner: SimCorner, view: str, period: float, divider: bool) -> Deck:
    vdd = corner.vdd
    vth = vdd / 2
    plan = sequence_plan(period, vdd)
    save = " ".join(COLUMNS[1:])
    lines = [
        f"* orsum bench {BENCH}: {CELL} ({view}) at {corner.name}, clock {1e-6 / period:g} MHz",
        corner.lib_line(),
        f".include {netlist}",
        f".temp {corner.temp_c:g}",
        f"VDD vdd 0 dc {vdd:g}",
        "VSS vss 0 dc 0",
        # CLK = VCLKS (the sequence's PWL) + VCLKP (the periodic clock of the later transients)
        f"VCLKS clk clkp {_pwl_source(plan.clk)}",
        # (its delay of 1 s keeps its corners out of the sequence: near-coincident breakpoints of two
        # sources stall the solver)
        f"VCLKP clkp 0 pulse(0 0 1 {_n(EDGE_S)} {_n(EDGE_S)} {_n(period / 2 - EDGE_S)} {_n(period)})",
        f"VR r 0 {_pwl_source(plan.r)}",
        f"VDSRC dsrc 0 {_pwl_source(plan.d)}",
        "VSEL sel 0 dc 0",
        # D: the stimulus (SEL = 0) or QN (SEL = 1, the divide-by-two), through an ideal bench element
        "BD d 0 v = v(dsrc) + v(sel) * (v(qn) - v(dsrc))",
        f"XDUT vdd vss clk d r q qn {CELL}",
        f"CLQ q vss {LOAD_F:g}",
        f"CLQN qn vss {LOAD_F:g}",
        f"XFQ vdd vss clk q r fq_q fq_qn {CELL}",
        f"XFQN vdd vss clk qn r fqn_q fqn_qn {CELL}",
        f".options {SOLVER_OPTIONS}",
        f".save {save}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    # Every control vector is made before the first analysis: one made later belongs to that analysis'
    # plot and is gone at the next one.
    n_var = 2
    lines += [f"let {name} = 0" for name in ("b_good", "b_fail", "b_x", "b_pass", "b_miss", "b_pw", "b_ts",
                                             "b_tc", *(f"b_t{i}" for i in range(n_var)))]
    lines += [f"tran {_n(TSTEP_S)} {_n(plan.stop_s)} 0 {_n(TMAX_S)}", f"wrdata {SEQUENCE_FILE} {save}"]
    expected: list[str] = []
    files: dict[str, tuple[str, ...]] = {SEQUENCE_FILE: COLUMNS}
    transients = 1

    pc = probe_clock(period)
    lines += ["alter @vclks[pwl] = [ 0 0 1 0 ]", f"alter @vclkp[pulse] = {_vec(pc.pulse(vdd))}",
              f"alter @vr[pwl] = {_vec([x for p in reset_release_pwl(vdd) for x in p])}"]
    for probe in PROBES:
        good, bad = probe_range(period)
        lines += [f"* {probe.name}: passes when Q is {'high' if probe.expect_high else 'low'} at the check",
                  f"let b_good = {_n(good)}", f"let b_fail = {_n(bad)}"]
        for k in range(BISECTION_STEPS + 2):
            x = "b_good" if k == 0 else "b_fail" if k == 1 else "(b_good + b_fail) / 2"
            lines.append(f"let b_x = {x}")
            vec: list[float | str] = []
            var = 0
            for c, s, level in probe_points(probe, period, vdd):
                if s == 0:
                    vec += [c, level]
                else:
                    lines.append(f"let b_t{var} = {_n(c)} {'+' if s > 0 else '-'} b_x")
                    vec += [f"$&b_t{var}", level]
                    var += 1
            lines += [f"alter @vdsrc[pwl] = {_vec(vec)}",
                      f"tran {_n(TSTEP_S)} {_n(probe_stop(period))} 0 {_n(TMAX_S)}",
                      f"meas tran b_q find v(q) at={_n(probe_check_time(period))}",
                      f"let b_pass = 1 - abs((b_q gt {_n(vth)}) - {int(probe.expect_high)})"]
            lines += _bisection_step(probe.name, k, save, expected, files)
            transients += 1
    if divider:
        lines += ["* divide-by-two: D = QN", "alter @vsel[dc] = 1",
                  f"let b_good = {_n(period)}", f"let b_fail = {_n(DIVIDER_FAIL_PERIOD_S)}"]
        first = divider_clock(period).first_s
        for k in range(DIVIDER_STEPS + 2):
            x = "b_good" if k == 0 else "b_fail" if k == 1 else "sqrt(b_good * b_fail)"
            lines += [f"let b_x = {x}",
                      f"let b_pw = b_x / 2 - {_n(EDGE_S)}",
                      f"alter @vclkp[pulse] = {_vec([0.0, vdd, first, EDGE_S, EDGE_S, '$&b_pw', '$&b_x'])}",
                      "let b_ts = b_x / 20",
                      f"let b_tc = {_n(first + EDGE_S / 2 + EDGE_S)} + {DIVIDER_EDGES} * b_x",
                      "tran $&b_ts $&b_tc",
                      "let b_miss = 0"]
            for j, high in enumerate(divider_expected()):
                lines += [f"let b_tc = {_n(first + EDGE_S / 2)} + {j} * b_x",
                          "meas tran b_q find v(q) at=$&b_tc",
                          f"let b_miss = b_miss + abs((b_q gt {_n(vth)}) - {int(high)})"]
            lines += ["let b_pass = 1 - (b_miss gt 0)"]
            lines += _bisection_step("divider", k, save, expected, files)
            transients += 1
    lines += [".endc", ".end"]
    return Deck(text="\n".join(lines) + "\n", expected=tuple(expected), data_files=files, transients=transients)


def _bisection_step(search: str, k: int, save: str, expected: list[str], files: dict) -> list[str]:
    """Control lines that close step k of a search once b_pass is set: move the bracket's good or failing
    end to b_x (the end points leave the bracket as it is when they behave; checked on replay), write the
    step's waveforms and print its x and verdict; the step's result keys and data file are recorded."""
    name = probe_file(search, k)
    expected += [f"{search}_x_{k}", f"{search}_pass_{k}"]
    files[name] = COLUMNS
    return ["let b_good = b_pass * b_x + (1 - b_pass) * b_good",
            "let b_fail = b_pass * b_fail + (1 - b_pass) * b_x",
            f"wrdata {name} {save}",
            f'echo "RESULT {search}_x_{k} $&b_x"',
            f'echo "RESULT {search}_pass_{k} $&b_pass"']


# -------------------------------------------------------------------------------------- judgement
def load_note() -> str:
    return (f"Q and QN each: {LOAD_F * 1e15:g} fF to VSS plus the D input of one more dff of the same netlist "
            "(same CLK and R): a fan-out of one")


def notes(period: float) -> str:
    return (f"clock {1e-6 / period:g} MHz ({MARGIN_FACTOR:g} x f_CLK); CLK, D and R from ideal sources with "
            f"{EDGE_S * 1e12:g} ps ramps; delays between 50 % crossings; setup/hold by bisection "
            f"({BISECTION_STEPS} steps over +-{SEARCH_FRACTION:g} T after both end points), a step passing when Q "
            f"is right at the next rising edge; levels judged at {HIGH:g}/{LOW:g} VDD")


def analyse(data: Mapping[str, Mapping[str, np.ndarray]], results: Mapping[str, float], vdd: float,
            period: float, divider: bool) -> Verdict:
    """Every figure and check of one run, from its data files and printed results."""
    v = Verdict()
    judge_sequence(_data(data, SEQUENCE_FILE), sequence_plan(period, vdd), vdd, v)
    resolution = []
    for probe in PROBES:
        steps = BISECTION_STEPS + 2
        xs = [_result(results, f"{probe.name}_x_{k}") for k in range(steps)]
        steered = [_flag(results, f"{probe.name}_pass_{k}") for k in range(steps)]
        judged = [judge_probe_step(_data(data, probe_file(probe.name, k)), probe, period, vdd, xs[k], v,
                                   f"{probe.name} step {k}") for k in range(steps)]
        good, bad = probe_range(period)
        b = replay_bisection(good, bad, xs, [s.passed for s in judged], steered, what=probe.name)
        v.figures[f"{probe.name}_s"] = b.boundary
        at = judged[b.pass_index].t_cq_s
        if at is None:
            raise DffCheckError(f"{probe.name}: the last passing step shows no Q edge after the probed edge")
        v.figures[f"t_cq_at_{probe.name}_s"] = at
        resolution.append(b.resolution)
    v.figures["setup_s"] = greatest([v.figures["setup_rise_s"], v.figures["setup_fall_s"]], "setup time")
    v.figures["hold_s"] = greatest([v.figures["hold_rise_s"], v.figures["hold_fall_s"]], "hold time")
    v.figures["bisection_resolution_s"] = greatest(resolution, "bisection resolution")
    v.figures["hold_margin_s"] = v.figures["t_cq_min_s"] - v.figures["hold_s"]
    if divider:
        steps = DIVIDER_STEPS + 2
        xs = [_result(results, f"divider_x_{k}") for k in range(steps)]
        steered = [_flag(results, f"divider_pass_{k}") for k in range(steps)]
        verdicts = [judge_divider_step(_data(data, probe_file("divider", k)), xs[k], vdd, f"divider step {k}")
                    for k in range(steps)]
        b = replay_bisection(period, DIVIDER_FAIL_PERIOD_S, xs, verdicts, steered, geometric=True, what="divider")
        v.figures["f_toggle_max_Hz"] = 1.0 / b.boundary
        v.figures["f_toggle_resolution_Hz"] = 1.0 / b.other - 1.0 / b.boundary
    judge_half_period(v, period)
    return v


def judge_half_period(v: Verdict, period: float) -> None:
    """Clock-to-output (the greatest of Q and QN, rising and falling) plus setup (the greater) within half the
    bench period."""
    total = v.figures["t_cq_max_s"] + v.figures["setup_s"]
    limit = period / 2
    v.figures["t_cq_plus_setup_s"] = total
    v.figures["half_period_s"] = limit
    v.figures["half_period_margin_s"] = limit - total
    if total > limit:
        v.fail(f"clock-to-Q {v.figures['t_cq_max_s'] * 1e12:.1f} ps + setup {v.figures['setup_s'] * 1e12:.1f} ps = "
               f"{total * 1e12:.1f} ps exceeds half the bench period, {limit * 1e12:.1f} ps")


def _data(data: Mapping[str, Mapping[str, np.ndarray]], name: str) -> Mapping[str, np.ndarray]:
    if name not in data:
        raise DffCheckError(f"no data file {name}")
    missing = [c for c in COLUMNS if c not in data[name]]
    if missing:
        raise DffCheckError(f"data file {name} lacks {missing}")
    return data[name]


def _result(results: Mapping[str, float], key: str) -> float:
    if key not in results:
        raise DffCheckError(f"no result {key}")
    return float(results[key])


def _flag(results: Mapping[str, float], key: str) -> bool:
    value = _result(results, key)
    if value not in (0.0, 1.0):
        raise DffCheckError(f"result {key} is {value:g}, not 0 or 1")
    return value == 1.0


def units_for(figures: Mapping[str, float]) -> dict[str, str]:
    def unit(key: str) -> str:
        for suffix, u in (("_s", "s"), ("_V", "V"), ("_Hz", "Hz"), ("_F", "F")):
            if key.endswith(suffix):
                return u
        return ""
    return {k: unit(k) for k in figures}


# -------------------------------------------------------------------------------------------- run
def run_folder(view: str, corner: SimCorner, out_dir: Path, run_dir: Path | None = None) -> Path:
    root = Path(run_dir) if run_dir is not None else Path(out_dir) / "runs"
    return root / view / f"{BENCH}-{corner.key}"


def result_path(view: str, corner: SimCorner, out_dir: Path) -> Path:
    return Path(out_dir) / view / f"{BENCH}-{corner.key}.result.json"


def check_netlist(netlist: Path) -> None:
    """The netlist exists, its path can be included, and it defines dff with the cell's port order."""
    if re.search(r"\s", str(netlist)):
        raise BenchError(f"netlist path {netlist} contains white space, which .include cannot take")
    sub = defined_subckt(netlist, CELL)
    if [p.upper() for p in sub.ports] != list(PORTS):
        raise BenchError(f"{netlist}: .subckt {CELL} ports {list(sub.ports)} differ from {list(PORTS)}")


def read_data(folder: Path, files: Mapping[str, Sequence[str]]) -> dict[str, dict[str, np.ndarray]]:
    """Every data file of a run, read strictly; a missing or garbled file raises BenchError."""
    try:
        return {name: read_wrdata(Path(folder) / name, cols, min_rows=10) for name, cols in files.items()}
    except SimError as exc:
        raise BenchError(f"{BENCH}: {exc}") from exc


def run(netlist: Path, view: str, corner: SimCorner, out_dir: Path, run_dir: Path | None = None, *,
        divider: bool | None = None, f_clk_hz: float | None = None) -> BenchOutcome:
    """Characterise the dff in `netlist` (view: schematic, extracted_rc, ...) at one corner in one ngspice
    run; write out_dir/<view>/dff-<corner key>.result.json; BenchError when a check fails (after the
    record is written) or when the run cannot be judged (no record)."""
    netlist = Path(netlist).resolve()
    if view not in VIEWS_SIMULATED:
        raise BenchError(f"view {view!r} is not a netlist view ({', '.join(VIEWS_SIMULATED)})")
    check_netlist(netlist)
    divider = divider_default(corner) if divider is None else divider
    period = bench_period(f_clk_hz)
    d = deck(netlist, corner, view, period, divider)
    folder = run_folder(view, corner, out_dir, run_dir)
    folder.mkdir(parents=True, exist_ok=True)
    for name in d.data_files:           # a file an earlier run left can never pass as this run's
        (folder / name).unlink(missing_ok=True)
    try:
        sim = run_deck(d.text, folder, expected=d.expected, netlists=[netlist])
    except SimError as exc:
        raise BenchError(f"{BENCH} ({view}, {corner.name}): {exc}") from exc
    data = read_data(folder, d.data_files)
    try:
        v = analyse(data, sim.results, corner.vdd, period, divider)
    except DffCheckError as exc:
        raise BenchError(f"{BENCH} ({view}, {corner.name}): {exc}") from exc
    v.figures["f_bench_Hz"] = 1.0 / period
    v.figures["load_F"] = LOAD_F
    v.figures["transients"] = float(d.transients)
    v.figures["checks_failed"] = float(len(v.failures))
    units = units_for(v.figures)
    units["load"] = load_note()
    units["notes"] = notes(period)
    rec = BenchResult(cell=CELL, run=Run(bench=BENCH, corner=corner.name, models=corner.models,
                                         temp_c=corner.temp_c, vdd=corner.vdd, view=view, seed=None, runs=1,
                                         commit=source_commit(), library=JUDGED_LIBRARY),
                      figures=v.figures, units=units)
    path = result_path(view, corner, out_dir)
    rec.write(path)
    path.with_suffix(".failures.txt").write_text("".join(f"{x}\n" for x in v.failures))
    if v.failures:
        raise BenchError(f"{BENCH} ({view}, {corner.name}): " + "; ".join(v.failures[:6])
                         + (f" (+{len(v.failures) - 6} more)" if len(v.failures) > 6 else ""))
    return BenchOutcome(result=rec, path=path, elapsed_s=sim.elapsed_s)
