"""Run the benches on one or more views of a cell: per (view, corner), the cell's benches (CELL_BENCHES) in
the order of ORDER (frames needs op; tran needs op, ac and noise; mc_beside is the offset Monte Carlo on
the micro-binned model library, printed beside and gating nothing, specification section 4); the (view,
corner) tasks in parallel, at most `jobs` at once (so at most `jobs` ngspice processes), the costliest
views first.

A cell's partner (PARTNERS) is another cell of the same build: the amplifier is loaded by the comparator's
own netlist of the same view (schematic, R+C or C-only extraction: --build-root names where the partner's
views are); the comparator's input common mode is the amplifier's measured output common mode (its op
record of the same view and corner), and the amplifier drives it in the kickback bench. A partner view
that is missing, or an extraction that its last sign-off did not pass, fails the run.

Command line:
  python3 -m orsum.benches.suite --cell spine --out build/spine/results \
      --view schematic --netlist build/spine/spine.spice [--view extracted_rc --netlist ... ]
Options: --benches op,ac,...  --corners typical,slow_extreme,...  --jobs 2  --mc-form short|full
  --mc-runs N  --mc-seed N  --tran-seed N  --input-cm V (default: the cell's)  --cmp-w 4 --cmp-l 0.15
  --build-root build (where the partner cell's views and results are)
Prints one line per (bench, corner) with the ngspice wall time, and exits 1 if any bench failed.
"""
from __future__ import annotations

import argparse
import dataclasses
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from orsum.benches import ac, cmp_decide, cmp_kickback, cmp_mc, cmp_noise, frames, mc, noise, op, tran
from orsum.benches.common import BenchError, BenchOutcome, BenchSetup, run_corners
from orsum.pdk.sky130 import BESIDE_LIBRARY
from orsum.sim.corners import SimCorner, corner, corners, mc_runs
from orsum.sim.ngspice import SimError
from orsum.sim.results import BenchResult, ResultError
from orsum.signoff.spice import subckt_ports
from orsum.signoff.flow import require_current_extraction
from orsum.signoff.verdict import SignoffError

ORDER = ("op", "frames", "ac", "noise", "mc", "mc_beside", "tran")
# Each cell's benches (the keys are the registry's cells; a test holds them equal).
CELL_BENCHES: dict[str, tuple[str, ...]] = {
    "spine": ORDER,
    "amplifier": ("op", "ac", "noise", "mc", "mc_beside", "tran"),
    "comparator": ("cmp_noise", "cmp_decide", "cmp_mc", "cmp_mc_beside", "cmp_kickback"),
    # The logic cells have no bench of this suite: orsum.benches.timing_suite runs theirs (the dff bench,
    # and the frame timing with the seven LFSRs in one deck).
    "dff": (), "frame_timing": (), **{f"lfsr_p{k}": () for k in range(7)},
}
# Benches a cell does not run at a view, each for its cost against a figure that gates nothing:
# - the amplifier's offset Monte Carlo off the schematic: its σ_os is measured and printed (the σ_os row is
#   the channel slice's), a DC figure that parasitic capacitance cannot change; on the R+C extraction
#   (11,000 resistors) every operating point needed gmin stepping and 50 runs took about 11 CPU-minutes a
#   corner. The extracted output offset at zero input (op bench) shows the layout's own imbalance;
# - the amplifier's transient cross-check on the R+C extraction: with KLU its cost depended on the element
#   order Magic happened to write (one extraction ran in 2 CPU-minutes a corner, another of the same layout
#   not in 25), without KLU about 10 CPU-minutes a corner. It runs on the schematic and the C-only
#   extraction, against the .ac and .noise of the same view;
# - the comparator's offset Monte Carlo (both libraries) and its kickback bench on the R+C extraction
#   (2,500 resistors): about 4.5 and 2 CPU-minutes a corner. Both run on the schematic and on the C-only
#   extraction, which holds every extracted capacitance (what a clocked comparator's offset and kickback
#   depend on) but not the resistance.
# On the R+C extraction the comparator's noise bench runs in its analytic form (orsum.benches.cmp_noise);
# its decision bench (signs, clean levels, decision time, current) runs there in full.
NOT_ON_VIEW: dict[tuple[str, str], tuple[str, ...]] = {
    ("amplifier", "extracted_rc"): ("mc", "mc_beside", "tran"),
    ("amplifier", "extracted_c"): ("mc", "mc_beside"),
    ("comparator", "extracted_rc"): ("cmp_mc", "cmp_mc_beside", "cmp_kickback"),
}
ANALYTIC_NOISE_VIEWS = ("extracted_rc",)


def view_benches(cell: str, view: str) -> tuple[str, ...]:
    """The benches a cell runs at a view (CELL_BENCHES less NOT_ON_VIEW)."""
    skip = NOT_ON_VIEW.get((cell, view), ())
    return tuple(b for b in CELL_BENCHES.get(cell, ORDER) if b not in skip)


# The cell whose views a cell's benches also read (see the module docstring).
PARTNERS: dict[str, str] = {"amplifier": "comparator", "comparator": "amplifier"}
# File suffix of each view's netlist in a cell's build folder (as the sign-off writes them).
VIEW_SUFFIX = {"schematic": ".spice", "extracted_rc": ".pex_rc.spice", "extracted_c": ".pex_c.spice"}


def partner_netlist(build_root: Path, cell: str, view: str) -> Path:
    """The partner cell's netlist of a view; an extraction must be the one its last passing sign-off wrote."""
    partner = PARTNERS[cell]
    path = Path(build_root) / partner / f"{partner}{VIEW_SUFFIX[view]}"
    if not path.is_file():
        raise BenchError(f"{cell}: the {partner} cell's {view} netlist {path} does not exist (views and "
                         f"sign-off of {partner} must run first)")
    if view.startswith("extracted"):
        require_current_extraction(path, partner)
    return path


@dataclass(frozen=True)
class SuiteOptions:
    benches: tuple[str, ...] | None = None   # None: every bench of the cell
    jobs: int = 2
    mc_runs: int | None = None          # None: the specification's short form
    mc_seed: int = mc.DEFAULT_SEED
    tran_seed: int = tran.DEFAULT_SEED
    build_root: Path | None = None       # where the partner cell's views and records are (PARTNERS)


def amplifier_output_cm(build_root: Path | None, view: str, c: SimCorner) -> float:
    """The amplifier's measured output common mode at a view and corner (its op record): the comparator's
    input common mode. A missing or garbled record fails the run."""
    if build_root is None:
        raise BenchError("the comparator's input common mode is the amplifier's output common mode: give --build-root")
    path = Path(build_root) / "amplifier" / "results" / view / f"{op.BENCH}-{c.key}.result.json"
    rec = BenchResult.read(path)
    rec.require("V_out_cm_V")
    if (rec.cell, rec.run.view, rec.run.corner) != ("amplifier", view, c.name):
        raise BenchError(f"{path}: record is for {rec.run.label()}, not amplifier/{view}/{c.name}")
    return float(rec.figures["V_out_cm_V"])


def run_corner(setup: BenchSetup, c: SimCorner, opts: SuiteOptions) -> list[tuple[str, BenchOutcome]]:
    own = view_benches(setup.cell, setup.view)
    chosen = own if opts.benches is None else opts.benches
    unknown = [b for b in chosen if b not in own]
    if unknown:
        raise BenchError(f"benches {unknown} are not benches of cell {setup.cell} at view {setup.view} (its "
                         f"benches there: {', '.join(own)})")
    done: list[tuple[str, BenchOutcome]] = []
    if setup.cell == "comparator":
        setup = dataclasses.replace(setup, input_cm_V=amplifier_output_cm(opts.build_root, setup.view, c))
    for bench in own:
        if bench not in chosen:
            continue
        if bench == "cmp_noise":
            out = cmp_noise.run(setup, c, probit=setup.view not in ANALYTIC_NOISE_VIEWS)
        elif bench == "cmp_decide":
            out = cmp_decide.run(setup, c)
        elif bench == "cmp_mc":
            out = cmp_mc.run(setup, c, runs=opts.mc_runs)
        elif bench == "cmp_mc_beside":
            out = cmp_mc.run(setup, c, runs=opts.mc_runs, library=BESIDE_LIBRARY)
        elif bench == "cmp_kickback":
            if opts.build_root is None:
                raise BenchError("the kickback bench drives the comparator with the amplifier: give --build-root")
            out = cmp_kickback.run(setup, c, driver_netlist=partner_netlist(opts.build_root, setup.cell, setup.view))
        elif bench == "op":
            out = op.run(setup, c)
        elif bench == "frames":
            out = frames.run(setup, c)
        elif bench == "ac":
            out = ac.run(setup, c)
        elif bench == "noise":
            out = noise.run(setup, c)
        elif bench == "mc":
            out = mc.run(setup, c, runs=opts.mc_runs, seed=opts.mc_seed)
        elif bench == "mc_beside":
            out = mc.run(setup, c, runs=opts.mc_runs, seed=opts.mc_seed, library=BESIDE_LIBRARY)
        else:
            out = tran.run(setup, c, seed=opts.tran_seed)
        done.append((bench, out))
    return done


def run_suite(setup: BenchSetup, chosen: Sequence[SimCorner] | None = None,
              opts: SuiteOptions = SuiteOptions()) -> list[tuple[str, BenchOutcome]]:
    return run_suites([setup], chosen, opts)


# Relative cost of one corner's benches per view (measured: the R+C extraction about 3x the schematic);
# the costliest tasks start first so that the last one to finish is a short one.
VIEW_COST = {"extracted_rc": 3, "extracted_c": 2, "schematic": 1}


def run_suites(setups: Sequence[BenchSetup], chosen: Sequence[SimCorner] | None = None,
               opts: SuiteOptions = SuiteOptions()) -> list[tuple[str, BenchOutcome]]:
    """Every (view, corner) pair as one task, at most opts.jobs at once, costliest first."""
    tasks = [(s, c) for s in setups for c in (corners(s.spec_path) if chosen is None else chosen)]
    tasks.sort(key=lambda t: -VIEW_COST.get(t[0].view, 1))
    per_task = run_corners(lambda t: run_corner(t[0], t[1], opts), tasks, opts.jobs)
    return [item for items in per_task for item in items]


def main(argv: Sequence[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m orsum.benches.suite", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", required=True, type=Path, action="append",
                    help="repeatable, paired in order with --view: every (view, corner) is one task")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--ports", default=None,
                    help="port order, comma separated; default: the netlist's own .subckt line, so the "
                         "bench connects by port name and port order is left to LVS to judge")
    ap.add_argument("--view", action="append", default=None, help="repeatable; default schematic")
    ap.add_argument("--out", required=True, type=Path)
    ap.add_argument("--run-dir", type=Path, default=None)
    ap.add_argument("--benches", default=None, help="comma separated; default: every bench of the cell")
    ap.add_argument("--build-root", type=Path, default=None,
                    help="folder holding the partner cell's build folder (needed by the amplifier and comparator)")
    ap.add_argument("--corners", default=None, help="corner names, keys or model sections; default all")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--mc-form", choices=("short", "full"), default="short")
    ap.add_argument("--mc-runs", type=int, default=None, help="overrides --mc-form")
    ap.add_argument("--mc-seed", type=int, default=mc.DEFAULT_SEED)
    ap.add_argument("--tran-seed", type=int, default=tran.DEFAULT_SEED)
    ap.add_argument("--input-cm", type=float, default=None,
                    help="input common mode in V; default: the cell's own (orsum.cells.registry)")
    ap.add_argument("--cmp-w", type=float, default=4.0)
    ap.add_argument("--cmp-l", type=float, default=0.15)
    ap.add_argument("--spec", type=Path, default=None)
    a = ap.parse_args(argv)
    try:
        views = a.view or ["schematic"]
        if len(views) != len(a.netlist):
            raise BenchError(f"{len(a.netlist)} --netlist for {len(views)} --view: give one view per netlist")
        setups = []
        for netlist, view in zip(a.netlist, views):
            if view.startswith("extracted"):
                require_current_extraction(netlist, a.cell)
            ports = (tuple(p.strip() for p in a.ports.split(",")) if a.ports is not None
                     else subckt_ports(netlist, a.cell))
            load = None
            if a.cell in PARTNERS and PARTNERS[a.cell] == "comparator":
                if a.build_root is None:
                    raise BenchError(f"cell {a.cell} is loaded by the comparator cell: give --build-root")
                load = partner_netlist(a.build_root, a.cell, view)
            setups.append(BenchSetup(netlist=netlist, cell=a.cell, ports=ports, out_dir=a.out, view=view,
                                     run_dir=a.run_dir, input_cm_V=a.input_cm, cmp_load_w_um=a.cmp_w,
                                     cmp_load_l_um=a.cmp_l, spec_path=a.spec, load_netlist=load))
        chosen = None if a.corners is None else [corner(x, a.spec) for x in a.corners.split(",")]
        runs = a.mc_runs if a.mc_runs is not None else mc_runs(a.mc_form, a.spec)
        opts = SuiteOptions(benches=None if a.benches is None else tuple(b.strip() for b in a.benches.split(",")),
                            jobs=a.jobs, mc_runs=runs, mc_seed=a.mc_seed, tran_seed=a.tran_seed,
                            build_root=a.build_root)
        done = run_suites(setups, chosen, opts)
    except (BenchError, SimError, ResultError, SignoffError, RuntimeError) as exc:
        print(f"FAIL: {exc}", file=sys.stderr)
        return 1
    for bench, out in done:
        run = out.result.run
        print(f"{bench:6s} {run.view:12s} {run.corner:13s} {run.models:6s} {out.elapsed_s:7.2f} s  {out.path}")
        for check in out.checks:
            print(f"       {check.line()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
