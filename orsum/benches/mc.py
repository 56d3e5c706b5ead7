"""Monte Carlo offset: input-referred offset over local-mismatch draws (the kit's *_mm sections).

One ngspice process per corner loops over a fixed number of runs: `setseed <seed>` once, then per run
`reset` (a fresh mismatch draw; tool facts, ngspice: reproducible for a given seed), a 3-point DC sweep
of the differential input (-1, 0, +1 mV) for the differential gain A of that draw, then a fixed number of
chord steps x <- x - v(OUTP,OUTN)(x)/A from x = -v(OUTP,OUTN)(0)/A that find the input x0 nulling the
output. The input-referred offset is vos = -x0 (the output is A (v_in + vos)); the first step is the
output offset at zero input divided by the gain of the same run, the later steps correct for the
amplifier's curvature. The last step must be below 1 uV or the run fails.

Figures: sigma_os_V (sample sigma); sigma_os_upper95_V, the judged bound: the upper end of the two-sided
interval at the specification's confidence (chi-square quantile at (1 - 0.95) / 2 = 0.025), the more
cautious reading of "its 95 % upper confidence bound" (specification, section 4); sigma_os_upper95_1s_V,
the one-sided 95 % bound (quantile at 0.05), printed beside; mean_os_V, max_abs_os_V, A_v_mc_mean (mean
linear gain), runs.

Model library: the judged runs use the combined library; the specification (section 4) also runs the
offset Monte Carlo on the micro-binned library, whose records carry that library and gate nothing.
"""
from __future__ import annotations

import math
from typing import Sequence

from orsum.benches.common import BenchError, BenchOutcome, BenchSetup, check_netlist, fixture, write_result
from orsum.pdk.sky130 import JUDGED_LIBRARY
from orsum.stats import offset_figures
from orsum.sim.corners import SimCorner, conditions
from orsum.sim.ngspice import run_deck

BENCH = "mc"
DEFAULT_SEED = 20250101
SWEEP_V = 1e-3          # DC sweep half-span for the gain of each draw
CHORD_STEPS = 3         # fixed count of null-search steps per run
SETTLED_V = 1e-6        # the last step must be smaller than this


def keys(runs: int) -> list[str]:
    return [f"{k}_{i}" for i in range(runs) for k in ("x", "a", "dx")]


def deck(setup: BenchSetup, corner: SimCorner, runs: int, seed: int, library: str = JUDGED_LIBRARY) -> str:
    if runs < 2:
        raise BenchError(f"Monte Carlo needs at least 2 runs, got {runs}")
    lines = fixture(setup, corner, BENCH, "Vd d 0 dc 0", monte_carlo=True, library=library)
    # Loop vectors are made before any analysis, in ngspice's constant plot, so they survive `destroy all`;
    # their orsum_ prefix keeps them apart from node names.
    lines += [
        ".control",
        f"setseed {seed}",
        "let orsum_run = 0",
        "let orsum_a = 0",
        "let orsum_x = 0",
        "let orsum_dx = 0",
        "let orsum_it = 0",
        f"dowhile orsum_run < {runs}",
        "  reset",
        f"  dc vd {-SWEEP_V:g} {SWEEP_V:g} {SWEEP_V:g}",
        "  let orsum_vo = v(outp)-v(outn)",
        f"  let orsum_a = (orsum_vo[2]-orsum_vo[0])/{2 * SWEEP_V:g}",
        "  let orsum_x = -orsum_vo[1]/orsum_a",
        "  let orsum_it = 0",
        f"  dowhile orsum_it < {CHORD_STEPS}",
        "    alter vd dc = $&orsum_x",
        "    op",
        "    let orsum_dx = -(v(outp)-v(outn))/orsum_a",
        "    let orsum_x = orsum_x + orsum_dx",
        "    let orsum_it = orsum_it + 1",
        "  end",
        '  echo "RESULT x_$&orsum_run $&orsum_x"',
        '  echo "RESULT a_$&orsum_run $&orsum_a"',
        '  echo "RESULT dx_$&orsum_run $&orsum_dx"',
        "  destroy all",
        "  let orsum_run = orsum_run + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def summarise(offsets: Sequence[float], gains: Sequence[float], confidence: float) -> dict[str, float]:
    """The record's figures from per-run input offsets (V) and gains (V/V)."""
    if len(offsets) != len(gains) or len(offsets) < 2:
        raise BenchError(f"{len(offsets)} offsets and {len(gains)} gains: need two or more of each, paired")
    return {**offset_figures(offsets, confidence), "A_v_mc_mean": math.fsum(gains) / len(gains)}


def offsets_and_gains(results: dict[str, float], runs: int) -> tuple[list[float], list[float]]:
    """Per-run input offsets (V) and gains from the printed results; a run whose null search did not
    settle (last step above SETTLED_V, either sign) or whose gain is zero fails the bench."""
    offsets, gains = [], []
    for i in range(runs):
        if not abs(results[f"dx_{i}"]) < SETTLED_V:
            raise BenchError(f"Monte Carlo run {i}: offset search did not settle (last step "
                             f"{results[f'dx_{i}']:g} V, must be below {SETTLED_V:g} V)")
        if results[f"a_{i}"] == 0:
            raise BenchError(f"Monte Carlo run {i}: zero differential gain")
        offsets.append(-results[f"x_{i}"])
        gains.append(results[f"a_{i}"])
    return offsets, gains


def run(setup: BenchSetup, corner: SimCorner, runs: int | None = None, seed: int = DEFAULT_SEED,
        library: str = JUDGED_LIBRARY) -> BenchOutcome:
    check_netlist(setup)
    cond = conditions(setup.spec_path)
    runs = cond.mc_short_runs if runs is None else runs
    sim = run_deck(deck(setup, corner, runs, seed, library), setup.run_folder(BENCH, corner, library),
                   keys(runs), netlists=setup.netlists())
    offsets, gains = offsets_and_gains(sim.results, runs)
    figures = summarise(offsets, gains, cond.upper_confidence)
    units = {"sigma_os_V": "V", "sigma_os_upper95_V": "V", "sigma_os_upper95_1s_V": "V", "mean_os_V": "V",
             "max_abs_os_V": "V", "A_v_mc_mean": "V/V", "runs": "1",
             "notes": (f"local mismatch ({corner.mc_models}, {library}), setseed {seed}, {runs} runs; offset = "
                       "input nulling v(OUTP,OUTN), sign as v_out = A (v_in + v_os); sigma_os_upper95_V: upper "
                       f"end of the two-sided {cond.upper_confidence:g} interval (chi-square); "
                       f"sigma_os_upper95_1s_V: one-sided {cond.upper_confidence:g} bound")}
    result, path = write_result(setup, BENCH, corner, corner.mc_models, seed, runs, figures, units, library)
    return BenchOutcome(result=result, path=path, elapsed_s=sim.elapsed_s)
