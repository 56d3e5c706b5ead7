"""A build tree for the logic datasheet tests: the records the logic cells' benches and sign-off write.

Taken from real runs (tests/cases/logic_datasheet/timing, layout): the schematic timing records at the three
corners and the margin run, and the layout record of each cell. Made up here, each marked commit "case0":
the R+C extraction's timing records (the schematic's with every time scaled by RC_TIME and every current by
RC_CURRENT), the C V f cross-check records, the dff records (the dff bench's figure names are not fixed: any
names must render) and the sign-off summaries (every gate passed, the layout record's area).
"""
from __future__ import annotations

import json
from pathlib import Path

from orsum.sim.results import BenchResult, Run

HERE = Path(__file__).parent
CORNERS = {"typical": ("typical", "tt", 27.0), "slow_extreme": ("slow extreme", "ss", 125.0),
           "fast_extreme": ("fast extreme", "ff", -40.0)}
JUDGED = "libs.tech/combined/sky130.lib.spice"
GATES = ("magic_drc", "klayout_drc", "extract", "lvs", "layout")
CELLS = ("dff", "frame_timing", *(f"lfsr_p{k}" for k in range(7)))
CV_BASES = ("I_frame_timing", *(f"I_lfsr_p{k}" for k in range(7)))
RC_TIME, RC_CURRENT = 0.9, 1.08
# measured / estimated per corner key, the frame timing first, then the LFSRs 0 .. 6
CV_RATIOS = {"typical": (1.30, 1.10, 1.11, 1.12, 1.13, 1.14, 1.15, 1.16),
             "slow_extreme": (1.35, 1.20, 1.21, 1.22, 1.23, 1.24, 1.25, 1.26),
             "fast_extreme": (1.25, 1.05, 1.06, 1.07, 1.08, 1.09, 1.10, 1.11)}
# Names in the manner of the dff bench (orsum.benches.dff); the divide-by-two's figure at the slow corner only.
DFF_FIGURES = {"t_cq_max_s": (1.10e-10, "s"), "setup_s": (6.0e-11, "s"), "hold_s": (-4.0e-11, "s"),
               "load_F": (5e-15, "F"), "checks_failed": (0.0, "")}
DFF_SLOW_ONLY = {"f_toggle_max_Hz": (1.9e9, "Hz")}
DFF_CORNER_SCALE = {"typical": 1.0, "slow_extreme": 1.6, "fast_extreme": 0.7}


def run(bench: str, key: str, view: str, commit: str = "case0") -> Run:
    name, models, temp = CORNERS[key]
    return Run(bench=bench, corner=name, models=models, temp_c=temp, vdd=1.8, view=view, seed=None, runs=1,
               commit=commit, library=JUDGED)


def timing_dir(root: Path, view: str) -> Path:
    return root / "frame_timing" / "results" / view


def write_timing(root: Path, view: str, name: str, rec: BenchResult, failures: list[str] | None = None) -> Path:
    """A timing record and its failures list, as the timing bench writes them."""
    path = rec.write(timing_dir(root, view) / name)
    path.with_suffix(".failures.txt").write_text("".join(f"{x}\n" for x in failures or []))
    return path


def extracted(rec: BenchResult) -> BenchResult:
    figs = {}
    for k, v in rec.figures.items():
        figs[k] = v * RC_TIME if k.endswith("_s") and k != "gap_target_s" else v * RC_CURRENT if k.endswith("_A") else v
    r = rec.run
    return BenchResult(cell=rec.cell, run=Run(**{**r.__dict__, "view": "extracted_rc", "commit": "case0"}),
                       figures=figs, units=dict(rec.units))


def cv_record(timing: BenchResult, key: str, view: str) -> BenchResult:
    figures = {}
    for base, ratio in zip(CV_BASES, CV_RATIOS[key]):
        est = timing.figures[f"{base}_A"] / ratio
        figures[f"{base}_est_A"] = est
        figures[f"{base}_ratio"] = timing.figures[f"{base}_A"] / est
    ratios = [v for k, v in figures.items() if k.endswith("_ratio")]
    figures["ratio_min"], figures["ratio_max"] = min(ratios), max(ratios)
    return BenchResult(cell="frame_timing", run=run("timing_cv", key, view), figures=figures,
                       units={k: "A" if k.endswith("_A") else "" for k in figures})


def write_cv(root: Path) -> None:
    """The C V f records of every view and corner, from the timing records now in the tree."""
    for view in ("schematic", "extracted_rc"):
        for key in CORNERS:
            timing = BenchResult.read(timing_dir(root, view) / f"timing-{key}.result.json")
            cv_record(timing, key, view).write(timing_dir(root, view) / f"timing_cv-{key}.result.json")


def dff_record(key: str, view: str, figures: dict[str, tuple[float, str]] | None = None) -> BenchResult:
    """Times and rates scaled per corner and view; counts and the load as given."""
    figs = figures if figures is not None else {**DFF_FIGURES, **(DFF_SLOW_ONLY if key == "slow_extreme" else {})}
    scale = DFF_CORNER_SCALE[key] * (1.0 if view == "schematic" else 1.2)
    return BenchResult(cell="dff", run=run("dff", key, view),
                       figures={k: v * scale if u in ("s", "Hz") else v for k, (v, u) in figs.items()},
                       units={**{k: u for k, (_, u) in figs.items()}, "load": "Q and QN each 5 fF to VSS"})


def write_dff(root: Path, key: str, view: str, figures: dict[str, tuple[float, str]] | None = None,
              failures: list[str] | None = None) -> Path:
    """A dff record and its failures list, as the dff bench writes them."""
    rec = dff_record(key, view, figures)
    path = rec.write(root / "dff" / "results" / view / f"dff-{key}.result.json")
    path.with_suffix(".failures.txt").write_text("".join(f"{x}\n" for x in failures or []))
    return path


def summary(area: float | None, failed: tuple[str, ...] = ()) -> dict:
    out: dict = {g: {"passed": g not in failed, "failed_terms": [], "messages": [], "report": f"signoff/{g}"}
                 for g in GATES}
    out["area_mm2"] = area
    out["stamps"] = {}
    return out


def build_tree(root: Path) -> Path:
    """Every record the logic datasheets read, under `root` (a build root)."""
    root = Path(root)
    for src in sorted((HERE / "timing").glob("timing-*.result.json")):
        rec = BenchResult.read(src)
        write_timing(root, "schematic", src.name, rec)
        write_timing(root, "extracted_rc", src.name, extracted(rec))
    write_cv(root)
    for view in ("schematic", "extracted_rc"):
        for key in CORNERS:
            write_dff(root, key, view)
    for cell in CELLS:
        layout = BenchResult.read(HERE / "layout" / f"{cell}.result.json")
        layout.write(root / cell / "results" / "layout" / "layout-layout.result.json")
        path = root / cell / "signoff" / "summary.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(summary(layout.figures["area_mm2"]), indent=1, sort_keys=True) + "\n")
    return root


def edit_timing(root: Path, view: str, key: str, figures: dict[str, float], failures: list[str] | None = None,
                **run_changes) -> Path:
    """Change figures (and run fields) of one timing record in the tree, keeping its own sums in step, and
    rewrite the C V f record of that corner so it stays the record of the same currents."""
    name = f"timing-{key}.result.json"
    rec = BenchResult.read(timing_dir(root, view) / name)
    figs = {**rec.figures, **figures}
    for part in ("setup", "hold", "dead_time"):
        figs[f"{part}_min_s"] = min(figs[f"{part}_min_p{k}_s"] for k in range(7))
    figs["I_lfsr_max_A"] = max(figs[f"I_lfsr_p{k}_A"] for k in range(7))
    if failures is not None:
        figs["checks_failed"] = float(len(failures))
    new = BenchResult(cell=rec.cell, run=Run(**{**rec.run.__dict__, **run_changes}), figures=figs,
                      units=dict(rec.units))
    path = write_timing(root, view, name, new, failures)
    if not key.endswith("-margin") and not run_changes:
        cv_record(new, key, view).write(timing_dir(root, view) / f"timing_cv-{key}.result.json")
    return path


def edit_record(path: Path, figures: dict[str, float] | None = None, units: dict[str, str] | None = None,
                drop: tuple[str, ...] = (), cell: str | None = None, **run_changes) -> Path:
    """Rewrite one record of the tree as given (nothing kept in step)."""
    rec = BenchResult.read(path)
    figs = {k: v for k, v in {**rec.figures, **(figures or {})}.items() if k not in drop}
    new = BenchResult(cell=cell or rec.cell, run=Run(**{**rec.run.__dict__, **run_changes}), figures=figs,
                      units={**rec.units, **(units or {})})
    return new.write(path)
