"""Run the digital timing cells' benches: the dff bench on the dff, and the timing bench (frame timing and the
seven LFSRs in one deck) at every corner on the schematic and on the R+C extraction, plus the margin run
at 1.25 f_CLK at the slow corner on both; then the C V f cross-check of the supply currents.

  python3 -m orsum.benches.timing_suite --build-root build [--jobs 2] [--corners typical,...] [--views ...]

Reads each cell's views from <build-root>/<cell>/ (an extraction only when the last sign-off of that cell
passed on the views as they are); writes records under <build-root>/frame_timing/results/<view>/ and
<build-root>/dff/results/<view>/. Each (bench, view, corner, clock) is one task, at most --jobs at once,
the extracted ones first. Exits 1 if any task or check failed, naming each.
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from orsum.benches import dff as dff_bench
from orsum.benches import switched_cap
from orsum.benches.common import BenchError, run_corners, source_commit
from orsum.benches.suite import VIEW_SUFFIX
from orsum.benches.timing import F_CLK_HZ, MARGIN_FACTOR, TimingSetup, activity_path, run as run_timing
from orsum.cells.frame_timing import LENGTH, LOADS_ASSUMED_F, FrameTimingCell
from orsum.cells.lfsr import LOAD_ASSUMED_F, PHASES, LfsrCell
from orsum.pdk.sky130 import JUDGED_LIBRARY
from orsum.signoff.flow import require_current_extraction
from orsum.signoff.verdict import SignoffError
from orsum.sim.corners import SimCorner, corner, corners
from orsum.sim.ngspice import SimError
from orsum.sim.results import BenchResult, ResultError, Run

VIEWS = ("schematic", "extracted_rc")
MARGIN_CORNER = "ss"                 # model section of the corner the margin run uses (the slow extreme)
LFSR_CELLS = tuple(f"lfsr_p{k}" for k in PHASES)
CV_BENCH = "timing_cv"


def netlist(build_root: Path, cell: str, view: str) -> Path:
    # absolute: each deck runs in its own run folder
    path = (Path(build_root) / cell / f"{cell}{VIEW_SUFFIX[view]}").resolve()
    if not path.is_file():
        raise BenchError(f"{cell}: no {view} netlist {path} (views and sign-off must run first)")
    if view.startswith("extracted"):
        require_current_extraction(path, cell)
    return path


def timing_setup(build_root: Path, view: str) -> TimingSetup:
    return TimingSetup(frame_netlist=netlist(build_root, "frame_timing", view),
                       lfsr_netlists=tuple(netlist(build_root, c, view) for c in LFSR_CELLS), view=view,
                       out_dir=(Path(build_root) / "frame_timing" / "results").resolve())


@dataclass(frozen=True)
class Task:
    """One bench run: the timing bench (setup, corner, clock) or the dff bench (netlist, view, corner)."""
    bench: str
    view: str
    corner: SimCorner
    f_clk: float
    setup: TimingSetup | None = None
    netlist: Path | None = None
    out_dir: Path | None = None

    @property
    def name(self) -> str:                  # how run_corners names a failed task
        return f"{self.bench} {self.view} {self.corner.name} {self.f_clk / 1e6:g} MHz"


def tasks(build_root: Path, views: Sequence[str], chosen: Sequence[SimCorner]) -> list[Task]:
    out = []
    for view in views:
        setup = timing_setup(build_root, view)
        for c in chosen:
            out.append(Task("timing", view, c, F_CLK_HZ, setup=setup))
            if c.models == MARGIN_CORNER:
                out.append(Task("timing", view, c, MARGIN_FACTOR * F_CLK_HZ, setup=setup))
        for c in chosen:
            out.append(Task("dff", view, c, MARGIN_FACTOR * F_CLK_HZ, netlist=netlist(build_root, "dff", view),
                            out_dir=(Path(build_root) / "dff" / "results").resolve()))
    # the extracted runs cost the most: start them first
    out.sort(key=lambda t: 0 if t.view != "schematic" else 1)
    return out


def run_task(task: Task):
    if task.bench == "timing":
        return run_timing(task.setup, task.corner, task.f_clk)
    return dff_bench.run(task.netlist, task.view, task.corner, task.out_dir)


def cv_check(build_root: Path, view: str, c: SimCorner) -> BenchResult:
    """Measured currents of one view and corner against VDD f sum C n_rise (orsum.benches.switched_cap)."""
    results = Path(build_root) / "frame_timing" / "results"
    setup_sch = TimingSetup(Path("-"), tuple(Path("-") for _ in PHASES), "schematic", results)
    act_path = activity_path(setup_sch, c, F_CLK_HZ)
    if not act_path.is_file():
        raise BenchError(f"no activity record {act_path}: the schematic timing run of {c.name} must run first")
    act = json.loads(act_path.read_text())
    measured = BenchResult.read(results / view / f"timing-{c.key}.result.json")
    f_frame = F_CLK_HZ / LENGTH
    figures: dict[str, float] = {}
    failures = []
    cells = {"frame_timing": (FrameTimingCell(), {p: LOADS_ASSUMED_F[p] for p in LOADS_ASSUMED_F}, "I_frame_timing_A")}
    for k in PHASES:
        cells[f"lfsr_p{k}"] = (LfsrCell(phase=k), {"BIT": LOAD_ASSUMED_F, "BITB": LOAD_ASSUMED_F}, f"I_lfsr_p{k}_A")
    for name, (cell, loads, key) in cells.items():
        cap = switched_cap.device_capacitance(cell.instances())
        for net, c_load in loads.items():
            cap[net] = cap.get(net, 0.0) + c_load
        if view != "schematic":
            pex = Path(build_root) / name / f"{name}{VIEW_SUFFIX[view]}"      # the netlist simulated
            require_current_extraction(pex, name)
            for net, cw in switched_cap.wiring_capacitance(pex.read_text(), str(pex)).items():
                cap[net] = cap.get(net, 0.0) + cw
        if name not in act:
            raise BenchError(f"{act_path}: no activity of {name}")
        est = switched_cap.estimated_current(act[name], cap, c.vdd, f_frame)
        if not est > 0:
            raise BenchError(f"C V f cross-check ({view}, {c.name}): {name}: estimate {est!r} A from "
                             f"{len(act[name])} nets' activity (no switching counted)")
        meas = measured.figures[key]
        figures[f"{key[:-2]}_est_A"] = est
        figures[f"{key[:-2]}_ratio"] = meas / est
        if not switched_cap.within(meas, est):
            failures.append(f"{name}: measured {meas * 1e6:.1f} uA against C V f {est * 1e6:.1f} uA "
                            f"(ratio outside {switched_cap.RATIO_LIMITS})")
    ratios = [v for k, v in figures.items() if k.endswith("_ratio")]
    figures["ratio_min"], figures["ratio_max"] = min(ratios), max(ratios)
    rec = BenchResult(cell="frame_timing",
                      run=Run(bench=CV_BENCH, corner=c.name, models=c.models, temp_c=c.temp_c, vdd=c.vdd, view=view,
                              seed=None, runs=1, commit=source_commit(), library=JUDGED_LIBRARY),
                      figures=figures, units={k: "A" if k.endswith("_A") else "" for k in figures})
    rec.write(results / view / f"{CV_BENCH}-{c.key}.result.json")
    if failures:
        raise BenchError(f"C V f cross-check ({view}, {c.name}): " + "; ".join(failures))
    return rec


def main(argv: Sequence[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m orsum.benches.timing_suite", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--build-root", required=True, type=Path)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--corners", default=None)
    ap.add_argument("--views", default=",".join(VIEWS))
    a = ap.parse_args(argv)
    try:
        chosen = list(corners()) if a.corners is None else [corner(x) for x in a.corners.split(",")]
        views = [v.strip() for v in a.views.split(",")]
        bad = [v for v in views if v not in VIEWS]
        if bad:
            raise BenchError(f"views {bad}: the timing benches run on {VIEWS}")
        done = run_corners(run_task, tasks(a.build_root, views, chosen), a.jobs)
        checks = [cv_check(a.build_root, v, c) for v in views for c in chosen] if "schematic" in views else []
    except (BenchError, SimError, ResultError, SignoffError, RuntimeError) as exc:
        print(f"FAIL: {exc}", file=sys.stderr)
        return 1
    for out in done:
        run = out.result.run
        print(f"{run.bench:13s} {run.view:12s} {run.corner:13s} {out.elapsed_s:7.2f} s  {out.path}")
    for rec in checks:
        print(f"{CV_BENCH:13s} {rec.run.view:12s} {rec.run.corner:13s} measured/estimated "
              f"{rec.figures['ratio_min']:.2f} .. {rec.figures['ratio_max']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
