"""Comparator offset Monte Carlo: the decision threshold over local-mismatch draws (the kit's *_mm sections).

One ngspice process per corner loops over a fixed number of runs: `setseed <seed>` once, then per run
`mc_source` (a fresh mismatch draw; tool facts, ngspice: reproducible for a given seed; it gave the same
draws as `reset` here at about half the cost, 60 ms a run) and a bisection of
the DC differential input (BISECTION: STEPS steps over +-SPAN_V, cmp_common.Bisection), each step a
short transient from the reset state (CLK low, the DC operating point) through one rising clock edge,
stopped as soon as the latch has committed (cmp_common: a regeneration node below 10 % of VDD, the other
above VDD / 2; a step not committed READ_AFTER_EDGE_S after the edge fails the run: an undecided step is
never read as a decision). The threshold is the middle of the
final bracket (resolution 2 SPAN_V / 2^STEPS); a run whose threshold lies outside the span fails the
bench rather than clipping. The input-referred offset is v_os = -threshold (the sign convention of the
amplifier's Monte Carlo: the decision is the sign of v_in + v_os).

Figures as the amplifier's Monte Carlo (orsum.benches.mc): sigma_os_V (sample sigma);
sigma_os_upper95_V, the upper end of the two-sided interval at the specification's confidence
(chi-square quantile at (1 - 0.95) / 2), the key judged/printed for the row sigma_os,cmp;
sigma_os_upper95_1s_V, the one-sided bound, printed beside; mean_os_V, max_abs_os_V, runs; plus
bisection_span_V and bisection_resolution_V.

Model library: JUDGED_LIBRARY by default; the specification (section 4) also runs the offset Monte Carlo
on the micro-binned library (BESIDE_LIBRARY), whose record is tagged with that library and gates nothing.
"""
from __future__ import annotations

from typing import Sequence

from orsum.benches.cmp_common import (BENCH_MC, LATCH_NODES, QUIET, READ_AFTER_EDGE_S, RESET_S, TMAX_S, Bisection,
                                      clock, decision_stops, fixture, fixture_note, internal_nodes_present,
                                      probe, read_decisions, step_keys, write_record)
from orsum.benches.common import BenchError, BenchOutcome, BenchSetup, check_netlist
from orsum.pdk.sky130 import JUDGED_LIBRARY
from orsum.sim.corners import SimCorner, conditions
from orsum.sim.ngspice import run_deck
from orsum.stats import offset_figures

BENCH = BENCH_MC
DEFAULT_SEED = 20250303
SPAN_V = 40e-3          # about 9 sigma of the first netlist's offset (4.5 mV)
# Resolution 80 mV / 2^9 = 156 uV: the threshold's quantisation error (uniform, sd 45 uV) adds 1e-4 of the
# offset variance at sigma 4.5 mV (0.005 % of sigma, against the 10 % standard error of 50 runs); each
# further step costs a transient per run.
STEPS = 9
BISECTION = Bisection(SPAN_V, STEPS)
TSTEP_S = 10e-12


def deck(setup: BenchSetup, corner: SimCorner, runs: int, seed: int, library: str = JUDGED_LIBRARY,
         bisection: Bisection = BISECTION) -> str:
    if runs < 2:
        raise BenchError(f"Monte Carlo needs at least 2 runs, got {runs}")
    clk = clock(setup, corner, delay_s=RESET_S)
    t_stop = clk.rise_mid(0) + READ_AFTER_EDGE_S
    lines = fixture(setup, corner, BENCH, ["Vd d 0 dc 0"], clk, monte_carlo=True, library=library,
                    save=[probe(n) for n in LATCH_NODES], options=QUIET)
    # Loop vectors are made before any analysis, in ngspice's constant plot, so they survive `destroy all`.
    lines += [
        ".control",
        f"setseed {seed}",
        "let orsum_run = 0",
        *Bisection.vectors("orsum_k"),
        *decision_stops(corner.vdd),
        f"dowhile orsum_run < {runs}",
        "  mc_source",
        *(f"  {line}" for line in bisection.control("alter vd dc = $&orsum_x",
                                                     [f"tran {TSTEP_S:g} {t_stop:.12g} 0 {TMAX_S:g}"])),
        "  let orsum_run = orsum_run + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def keys(runs: int, steps: int = STEPS) -> list[str]:
    return step_keys(0, runs * steps)


def offsets(results: dict[str, float], runs: int, vdd: float, bisection: Bisection = BISECTION) -> list[float]:
    """Per-run input-referred offsets (V, v_os = -threshold) from the printed decisions."""
    out = []
    for r in range(runs):
        what = f"Monte Carlo run {r}"
        decisions = read_decisions(results, r * bisection.steps, bisection.steps, vdd, what)
        out.append(-bisection.threshold(decisions, what))
    return out


def summarise(offsets_V: Sequence[float], confidence: float) -> dict[str, float]:
    """The record's figures from per-run offsets (V)."""
    if len(offsets_V) < 2:
        raise BenchError(f"{len(offsets_V)} offsets: need two or more")
    return offset_figures(offsets_V, confidence)


def run(setup: BenchSetup, corner: SimCorner, runs: int | None = None, seed: int = DEFAULT_SEED,
        library: str = JUDGED_LIBRARY) -> BenchOutcome:
    check_netlist(setup)
    internal_nodes_present(setup, LATCH_NODES)
    cond = conditions(setup.spec_path)
    runs = cond.mc_short_runs if runs is None else runs
    sim = run_deck(deck(setup, corner, runs, seed, library), setup.run_folder(BENCH, corner, library),
                   keys(runs), netlists=[setup.netlist])
    figures = summarise(offsets(sim.results, runs, corner.vdd), cond.upper_confidence)
    figures["bisection_span_V"] = SPAN_V
    figures["bisection_resolution_V"] = BISECTION.resolution_V
    units = {k: "V" for k in figures}
    units["runs"] = "1"
    clk = clock(setup, corner, delay_s=RESET_S)
    units["notes"] = (f"local mismatch ({corner.mc_models}, {library}), setseed {seed}, {runs} runs; offset = "
                      f"-(decision threshold), by bisection of the DC input over {STEPS} steps on "
                      f"+-{SPAN_V:g} V, each step one clocked decision from the reset state, read "
                      "when the latch has committed; sigma_os_upper95_V: upper end of the "
                      f"two-sided {cond.upper_confidence:g} interval (chi-square); sigma_os_upper95_1s_V: "
                      f"one-sided {cond.upper_confidence:g} bound; {fixture_note(setup, clk)}")
    result, path = write_record(setup, BENCH, corner, corner.mc_models, seed, runs, figures, units, library)
    return BenchOutcome(result=result, path=path, elapsed_s=sim.elapsed_s)
