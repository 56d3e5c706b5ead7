"""Run the benches on one or more views of a cell: per (view, corner) in order op, frames, ac, noise, mc,
mc_beside, tran (frames needs op; tran needs op, ac and noise; mc_beside is the offset Monte Carlo on the
micro-binned model library, printed beside and gating nothing, specification section 4); the (view, corner) tasks in parallel, at most `jobs` at once
(so at most `jobs` ngspice processes), the costliest views first.

Command line:
  python3 -m orsum.benches.suite --cell spine --out build/spine/results \
      --view schematic --netlist build/spine/spine.spice [--view extracted_rc --netlist ... ]
Options: --benches op,frames,ac,noise,mc,mc_beside,tran  --corners typical,slow_extreme,...  --jobs 2  --mc-form short|full
  --mc-runs N  --mc-seed N  --tran-seed N  --input-cm V (default: the cell's)  --cmp-w 4 --cmp-l 0.15
Prints one line per (bench, corner) with the ngspice wall time, and exits 1 if any bench failed.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from orsum.benches import ac, frames, mc, noise, op, tran
from orsum.benches.common import BenchError, BenchOutcome, BenchSetup, run_corners
from orsum.pdk.sky130 import BESIDE_LIBRARY
from orsum.sim.corners import SimCorner, corner, corners, mc_runs
from orsum.sim.ngspice import SimError
from orsum.sim.results import ResultError
from orsum.signoff.spice import subckt_ports
from orsum.signoff.flow import require_current_extraction
from orsum.signoff.verdict import SignoffError

ORDER = ("op", "frames", "ac", "noise", "mc", "mc_beside", "tran")


@dataclass(frozen=True)
class SuiteOptions:
    benches: tuple[str, ...] = ORDER
    jobs: int = 2
    mc_runs: int | None = None          # None: the specification's short form
    mc_seed: int = mc.DEFAULT_SEED
    tran_seed: int = tran.DEFAULT_SEED


def run_corner(setup: BenchSetup, c: SimCorner, opts: SuiteOptions) -> list[tuple[str, BenchOutcome]]:
    unknown = [b for b in opts.benches if b not in ORDER]
    if unknown:
        raise BenchError(f"unknown benches {unknown} (known: {', '.join(ORDER)})")
    done: list[tuple[str, BenchOutcome]] = []
    for bench in ORDER:
        if bench not in opts.benches:
            continue
        if bench == "op":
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
    ap.add_argument("--benches", default=",".join(ORDER))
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
            setups.append(BenchSetup(netlist=netlist, cell=a.cell, ports=ports, out_dir=a.out, view=view,
                                     run_dir=a.run_dir, input_cm_V=a.input_cm, cmp_load_w_um=a.cmp_w,
                                     cmp_load_l_um=a.cmp_l, spec_path=a.spec))
        chosen = None if a.corners is None else [corner(x, a.spec) for x in a.corners.split(",")]
        runs = a.mc_runs if a.mc_runs is not None else mc_runs(a.mc_form, a.spec)
        opts = SuiteOptions(benches=tuple(b.strip() for b in a.benches.split(",")), jobs=a.jobs,
                            mc_runs=runs, mc_seed=a.mc_seed, tran_seed=a.tran_seed)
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
