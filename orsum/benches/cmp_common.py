"""What the comparator benches share: the clocked fixture, the bisection of the decision threshold, records.

The fixture (one for every comparator bench, so they measure the same circuit):
- VDD from an ideal source at the corner's supply, VSS at 0 V;
- the clock `VCLK` at the specification's comparator clock f_s (section 2: the baseband rate f_CLK/N,
  read from the parsed specification), 50 % duty at the 50 % points, EDGE_S rise and fall times; CLK
  low resets, CLK high evaluates. Its DC value is 0 (the reset state the transients start from) unless a
  bench asks for CLK high at DC (the noise bench's .noise bias);
- the differential input from ONE source `Vd` (node d) through a balun of two ideal VCVS,
  INP = CM + d/2 and INN = CM - d/2, CM from an ideal source at setup.input_cm_V (the suite passes the
  amplifier's measured output common mode; nothing here invents one);
- OUTPUT_LOAD_F from each output to VSS: the gate load of the next stage.
Ideal elements are bench elements only, never inside the cell.

Records carry no `load` entry (that entry names the amplifier load, specification section 2); the
fixture is stated in each record's notes instead.
"""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from orsum.benches.common import NETS, BenchError, BenchSetup, source_commit
from orsum.netlist_text import NetlistError, parse_subckts, split_tokens
from orsum.pdk.sky130 import JUDGED_LIBRARY
from orsum.sim.corners import SimCorner, specification
from orsum.sim.results import BenchResult, ResultError, Run

BENCH_DECIDE = "cmp_decide"
BENCH_MC = "cmp_mc"
BENCH_NOISE = "cmp_noise"
BENCH_KICKBACK = "cmp_kickback"

OUTPUT_LOAD_F = 10e-15      # from each output to VSS: the next stage's gate load
EDGE_S = 100e-12            # clock rise and fall time (0 to 100 %)
# Largest solver step: the clock edge. A 1 ns bound moved one bisection threshold by 73 uV at ss/125 C
# against 100 ps and 20 ps, which agreed with each other (measured on the first comparator netlist).
TMAX_S = EDGE_S
CLEAN_FRACTION = 0.1        # a clean output is within this fraction of VDD from a rail
# A single decision (bisection step, noisy decision) runs from the reset state (the DC operating point
# with CLK low) through one rising clock edge and stops as soon as one regeneration node has fallen below
# CLEAN_FRACTION * VDD (ngspice `stop when`; those nodes sit at VDD in reset, so the rule cannot fire
# before the evaluation, whatever state the output latch came out of the operating point in). The other
# node must then be above VDD / 2 (the latch has committed), else the step fails. A step that has not
# committed READ_AFTER_EDGE_S after the 50 % point of the clock edge fails too: 20 ns, within the 25 ns
# evaluation half period the comparator has at f_s (5 ns was too short for a bisection step a few uV from
# the threshold on the R+C extraction at ss/125 C, where the latch regenerates about three times slower).
READ_AFTER_EDGE_S = 20e-9
RESET_S = 0.2e-9            # reset phase before the first rising edge of a single-decision transient
# Internal nodes of the cell the benches probe, as the comparator's netlist names them (each view must
# keep these net names): the integration nodes (drains of the input pair) and the regeneration nodes
# (the cross-coupled latch); XP falls when v(INP) > v(INN), which sets OUTP high.
INTEGRATION_NODES = ("dp", "dn")
LATCH_NODES = ("xp", "xn")
# noinit: no initial-solution table per transient (hundreds of transients per deck; the table lists every
# node name, which the runner's error scan would read).
QUIET = (".option noinit",)


def probe(node: str) -> str:
    """ngspice vector of an internal node of the cell instance."""
    return f"v(xdut.{node})"


def decision_stops(vdd: float) -> list[str]:
    low = CLEAN_FRACTION * vdd
    return [f"stop when {probe(n)} < {low:g}" for n in LATCH_NODES]


def clock_Hz(setup: BenchSetup) -> float:
    """The comparator clock f_s of the specification (section 2), as parsed."""
    return specification(setup.spec_path).operating_point.comparator_clock_Hz


@dataclass(frozen=True)
class Clock:
    """A PULSE clock: low until delay_s, then rising edges every period_s, 50 % duty at the 50 % points."""
    period_s: float
    vdd: float
    delay_s: float
    edge_s: float = EDGE_S

    def __post_init__(self) -> None:
        if not (self.period_s > 4 * self.edge_s and self.delay_s >= 0 and self.vdd > 0):
            raise BenchError(f"clock: period {self.period_s:g} s, delay {self.delay_s:g} s, edge "
                             f"{self.edge_s:g} s, high level {self.vdd:g} V cannot make a 50 % clock")

    @property
    def pulse_width_s(self) -> float:
        # Width at the top of the pulse; with equal edges the width between the 50 % points is period/2.
        return self.period_s / 2 - self.edge_s

    def line(self, dc_high: bool = False) -> str:
        dc = self.vdd if dc_high else 0.0
        return (f"VCLK clk 0 dc {dc:g} pulse(0 {self.vdd:g} {self.delay_s:.12g} {self.edge_s:g} {self.edge_s:g} "
                f"{self.pulse_width_s:.12g} {self.period_s:.12g})")

    def rise_mid(self, k: int) -> float:
        """50 % point of rising edge k (k = 0 the first)."""
        return self.delay_s + k * self.period_s + self.edge_s / 2

    def fall_start(self, k: int) -> float:
        """Start of the falling edge after rising edge k: the end of evaluation k."""
        return self.delay_s + k * self.period_s + self.edge_s + self.pulse_width_s

    def period_end(self, k: int) -> float:
        """Start of rising edge k + 1: the end of period k (evaluation, then reset with the output held)."""
        return self.delay_s + (k + 1) * self.period_s


def clock(setup: BenchSetup, corner: SimCorner, delay_s: float) -> Clock:
    """The comparator clock at the corner's supply, first rising edge starting at delay_s."""
    return Clock(period_s=1.0 / clock_Hz(setup), vdd=corner.vdd, delay_s=delay_s)


def check_view(setup: BenchSetup) -> None:
    if setup.view not in ("schematic", "extracted_rc", "extracted_c"):
        raise BenchError(f"comparator benches run on circuit views, not {setup.view!r}")


def fixture(setup: BenchSetup, corner: SimCorner, bench: str, sources: Sequence[str], clk: Clock,
            monte_carlo: bool = False, save: Sequence[str] = ("v(outp)", "v(outn)"),
            options: Sequence[str] = (), library: str = JUDGED_LIBRARY, clock_dc_high: bool = False,
            extra: Sequence[str] = ()) -> list[str]:
    """Deck lines from the title to the .save line; the bench appends its .control block.

    sources: the element line of `Vd` from node d, optionally followed by source lines in series below it.
    extra: further bench elements (after the output loads).
    """
    sources = list(sources)
    if not sources or not re.match(r"^Vd d ", sources[0]):
        raise BenchError(f"input source must start with 'Vd d <node> ...', got {sources!r}")
    check_view(setup)
    dut = " ".join(NETS[p.upper()] for p in setup.ports)
    return [
        f"* orsum bench {bench}: {setup.cell} ({setup.view}) at {corner.name}",
        corner.lib_line(monte_carlo=monte_carlo, library=library),
        f".include {setup.netlist}",
        f".temp {corner.temp_c:g}",
        *options,
        f"VDD vdd 0 dc {corner.vdd:g}",
        "VSS vss 0 dc 0",
        clk.line(dc_high=clock_dc_high),
        f"Vcm cm 0 dc {setup.input_cm_V:g}",
        *sources,
        "Einp inp cm d 0 0.5",
        "Einn inn cm d 0 -0.5",
        f"XDUT {dut} {setup.cell}",
        f"CLOADP outp vss {OUTPUT_LOAD_F:g}",
        f"CLOADN outn vss {OUTPUT_LOAD_F:g}",
        *extra,
        f".save {' '.join(save)}",
    ]


def clock_note(clk: Clock) -> str:
    return f"clock {1 / clk.period_s:g} Hz, 50 % duty, {clk.edge_s:g} s edges (CLK high evaluates)"


def fixture_note(setup: BenchSetup, clk: Clock) -> str:
    return (f"{clock_note(clk)}; input common mode {setup.input_cm_V:g} V, differential input through an "
            f"ideal balun; {OUTPUT_LOAD_F:g} F from each output to VSS")


def is_clean(v_outp: float, v_outn: float, vdd: float) -> bool:
    """Both outputs within CLEAN_FRACTION of a rail, on opposite rails."""
    band = CLEAN_FRACTION * vdd
    return (v_outp >= vdd - band and v_outn <= band) or (v_outn >= vdd - band and v_outp <= band)


def internal_nodes_present(setup: BenchSetup, nodes: Sequence[str]) -> None:
    """The cell's netlist names each node inside its .subckt (benches that probe internal nodes need it)."""
    try:
        sub = parse_subckts(setup.netlist.read_text(), where=str(setup.netlist)).get(setup.cell.lower())
    except NetlistError as exc:
        raise BenchError(str(exc)) from exc
    if sub is None:
        raise BenchError(f"{setup.netlist}: no definition of .subckt {setup.cell}")
    names = {tok.lower() for line in sub.body for tok in split_tokens(line)[1:] if "=" not in tok}
    missing = [n for n in nodes if n.lower() not in names]
    if missing:
        raise BenchError(f"{setup.netlist}: .subckt {setup.cell} has no internal node(s) {missing}; this bench "
                         "probes them (a view must keep those net names)")


# --------------------------------------------------------------------------------------------- bisection
@dataclass(frozen=True)
class Bisection:
    """Bisection of the decision threshold over a fixed number of steps.

    The search interval is [-span - h/2, span - h/2], h = 2 span / 2^steps the final bracket width: the
    half-bin shift keeps every midpoint off zero (a tied input is decided by the solver, not the circuit).
    Decision 1 (OUTP high) at x puts the threshold at or below x (hi = x), decision 0 above it (lo = x).
    The threshold is the middle of the final bracket. A bracket end that never moved means the threshold
    lies in the outermost bin or beyond the span: the run fails, never clips.
    """
    span_V: float
    steps: int

    def __post_init__(self) -> None:
        if not (self.span_V > 0 and math.isfinite(self.span_V) and self.steps >= 2):
            raise BenchError(f"bisection needs a positive span and at least 2 steps, got {self.span_V}, "
                             f"{self.steps}")

    @property
    def resolution_V(self) -> float:
        return 2 * self.span_V / 2 ** self.steps

    def start(self) -> tuple[float, float]:
        h = self.resolution_V
        return -self.span_V - h / 2, self.span_V - h / 2

    def replay(self, decisions: Sequence[bool]) -> tuple[list[float], float, float]:
        """The inputs tried and the final bracket (lo, hi) for a sequence of decisions."""
        if len(decisions) != self.steps:
            raise BenchError(f"bisection: {len(decisions)} decisions for {self.steps} steps")
        lo, hi = self.start()
        xs = []
        for d in decisions:
            x = (lo + hi) / 2
            xs.append(x)
            if d:
                hi = x
            else:
                lo = x
        return xs, lo, hi

    def threshold(self, decisions: Sequence[bool], what: str = "bisection") -> float:
        _, lo, hi = self.replay(decisions)
        lo0, hi0 = self.start()
        if lo == lo0:
            raise BenchError(f"{what}: every decision was 1: the threshold lies below {lo0 + self.resolution_V:g} V, "
                             f"outside the span +-{self.span_V:g} V")
        if hi == hi0:
            raise BenchError(f"{what}: every decision was 0: the threshold lies above {hi0 - self.resolution_V:g} V, "
                             f"outside the span +-{self.span_V:g} V")
        return (lo + hi) / 2

    def control(self, set_input: str, run_step: Sequence[str], index: str = "orsum_k") -> list[str]:
        """ngspice control lines of one bisection. set_input puts vector orsum_x on the input (e.g.
        `alter vd dc = $&orsum_x`); run_step runs the single-decision transient (with decision_stops set
        before). Each step prints `RESULT xp_<i>` and `RESULT xn_<i>`, the regeneration nodes at the end of
        the transient, i = the value of vector `index` (a step counter the caller keeps unique over the
        deck). Vectors used: orsum_lo, orsum_hi, orsum_x, orsum_n, orsum_xp, orsum_xn, orsum_s, which must
        exist before the first analysis (ngspice's constant plot)."""
        lo, hi = self.start()
        return [
            f"let orsum_lo = {lo:.15g}",
            f"let orsum_hi = {hi:.15g}",
            "let orsum_s = 0",
            f"dowhile orsum_s < {self.steps}",
            "  let orsum_x = (orsum_lo + orsum_hi)/2",
            f"  {set_input}",
            *(f"  {line}" for line in run_step),
            "  let orsum_n = length(time) - 1",
            f"  let orsum_xp = {probe(LATCH_NODES[0])}[orsum_n]",
            f"  let orsum_xn = {probe(LATCH_NODES[1])}[orsum_n]",
            "  if orsum_xp < orsum_xn",
            "    let orsum_hi = orsum_x",
            "  else",
            "    let orsum_lo = orsum_x",
            "  end",
            f'  echo "RESULT xp_$&{index} $&orsum_xp"',
            f'  echo "RESULT xn_$&{index} $&orsum_xn"',
            "  destroy all",
            "  let orsum_s = orsum_s + 1",
            f"  let {index} = {index} + 1",
            "end",
        ]

    @staticmethod
    def vectors(index: str = "orsum_k") -> list[str]:
        return [f"let {v} = 0" for v in ("orsum_lo", "orsum_hi", "orsum_x", "orsum_n", "orsum_xp", "orsum_xn",
                                         "orsum_s", index)]


# The nominal comparator's threshold (decision and noise benches): a symmetric cell sits within a few tens
# of uV of zero; +-10 mV in 12 steps resolves 4.9 uV.
NOMINAL_BISECTION = Bisection(10e-3, 12)


def committed(v_xp: float, v_xn: float, vdd: float) -> bool:
    """One regeneration node at or below CLEAN_FRACTION * VDD, the other at or above VDD / 2."""
    low, high = min(v_xp, v_xn), max(v_xp, v_xn)
    return low <= CLEAN_FRACTION * vdd and high >= vdd / 2


def read_decisions(results: dict[str, float], first: int, count: int, vdd: float, what: str) -> list[bool]:
    """Decisions (True: OUTP side, XP fell) of printed steps first .. first+count-1; a step whose latch
    had not committed when it was read fails."""
    out = []
    for i in range(first, first + count):
        xp, xn = results[f"xp_{i}"], results[f"xn_{i}"]
        if not committed(xp, xn, vdd):
            raise BenchError(f"{what}, step {i - first}: latch nodes XP {xp:g} V, XN {xn:g} V: no committed "
                             f"decision (one at most {CLEAN_FRACTION:g} VDD, the other at least VDD/2) by the "
                             "read time")
        out.append(xp < xn)
    return out


def step_keys(first: int, count: int) -> list[str]:
    return [f"{k}_{i}" for i in range(first, first + count) for k in ("xp", "xn")]


# ------------------------------------------------------------------------------------------------ records
def write_record(setup: BenchSetup, bench: str, corner: SimCorner, models: str, seed: int | None, runs: int,
                 figures: dict[str, float], units: dict[str, str], library: str = JUDGED_LIBRARY
                 ) -> tuple[BenchResult, Path]:
    """Write one record; every figure needs a unit and the record needs notes."""
    missing = [k for k in figures if k not in units]
    if missing or "notes" not in units:
        raise BenchError(f"{bench}: figures without a unit {missing}" + ("" if "notes" in units else ", no notes"))
    run = Run(bench=bench, corner=corner.name, models=models, temp_c=corner.temp_c, vdd=corner.vdd,
              view=setup.view, seed=seed, runs=runs, commit=source_commit(), library=library)
    result = BenchResult(cell=setup.cell, run=run, figures=dict(figures), units=dict(units))
    path = setup.result_path(bench, corner, library)
    result.write(path)
    return result, path


def read_record(setup: BenchSetup, bench: str, corner: SimCorner, models: str, keys: Sequence[str]
                ) -> BenchResult:
    """The record of another bench of the same cell, view and corner, newer than the netlist, holding keys."""
    path = setup.result_path(bench, corner)
    try:
        rec = BenchResult.read(path)
        rec.require(*keys)
    except ResultError as exc:
        raise BenchError(f"{bench} record needed: {exc}") from exc
    if (rec.cell, rec.run.bench, rec.run.view, rec.run.corner, rec.run.models) != (
            setup.cell, bench, setup.view, corner.name, models):
        raise BenchError(f"{path}: record is for {rec.cell} {rec.run.label()}, not "
                         f"{setup.cell}/{bench}/{setup.view}/{corner.name}")
    if os.path.getmtime(path) < os.path.getmtime(setup.netlist):
        raise BenchError(f"{path} is older than {setup.netlist}: run the {bench} bench first")
    return rec
