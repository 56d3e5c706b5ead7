"""Bench records for the specification-check tests, built in memory (no simulator runs).

The corner table below is this file's own reading of the specification, section 4; the tests that
compare parsed values with the specification hold it to the same numbers.
"""
from __future__ import annotations

from orsum.sim.results import BenchResult, Run

JUDGED = "libs.tech/combined/sky130.lib.spice"
BESIDE = "libs.tech/ngspice/sky130.lib.spice"
# Unit of every figure these cases write (a judged figure without a unit fails the check).
UNITS = {"I_frames_A": "A", "I_op_A": "A", "A_v_dB": "dB", "f_3dB_Hz": "Hz", "v_n_V_per_rtHz": "V/√Hz",
         "sigma_os_upper95_V": "V", "sigma_os_V": "V", "sigma_os_upper95_1s_V": "V", "area_mm2": "mm²",
         "v_n_rms_V": "V"}

CORNERS = {"typical": ("tt", 27.0), "slow extreme": ("ss", 125.0), "fast extreme": ("ff", -40.0)}
CIRCUIT_VIEWS = ("schematic", "extracted_rc", "extracted_c")

# Figures comfortably inside every binding limit.
PASSING = {
    "frames": {"I_frames_A": 1.2e-3, "I_op_A": 1.2e-3},
    "ac": {"A_v_dB": 24.0, "f_3dB_Hz": 35e6},
    "noise": {"v_n_V_per_rtHz": 10e-9},
    "mc": {"sigma_os_upper95_V": 2.0e-3, "sigma_os_V": 1.7e-3},
}
LAYOUT = {"area_mm2": 0.015}

# row -> (bench, figure)
ROWS = {"I_slice": ("frames", "I_frames_A"), "A_v": ("ac", "A_v_dB"), "f_3dB": ("ac", "f_3dB_Hz"),
        "v_n": ("noise", "v_n_V_per_rtHz"), "σ_os": ("mc", "sigma_os_upper95_V"), "area": ("layout", "area_mm2")}


def record(bench: str, corner: str, view: str, figures: dict[str, float], cell: str = "spine",
           models: str | None = None, temp_c: float | None = None, vdd: float = 1.8,
           seed: int | None = None, runs: int | None = None, commit: str = "case0",
           library: str = JUDGED) -> BenchResult:
    base, temp = CORNERS.get(corner, ("tt", 27.0))
    mc = bench in ("mc", "cmp_mc")
    if models is None:
        models = base + ("_mm" if mc else "")
    if seed is None and mc:
        seed = 1
    if runs is None:
        runs = 50 if mc else 1
    run = Run(bench=bench, corner=corner, models=models, temp_c=temp if temp_c is None else temp_c, vdd=vdd,
              view=view, seed=seed, runs=runs, commit=commit, library=library)
    return BenchResult(cell=cell, run=run, figures=dict(figures), units={k: UNITS[k] for k in figures if k in UNITS})


def layout_record(area_mm2: float = LAYOUT["area_mm2"], cell: str = "spine") -> BenchResult:
    run = Run(bench="layout", corner="typical", models="-", temp_c=27.0, vdd=1.8, view="layout", seed=None,
              runs=1, commit="case0", library="-")
    return BenchResult(cell=cell, run=run, figures={"area_mm2": area_mm2}, units={"area_mm2": "mm²"})


def spine_records(set_figure: dict[tuple[str, str, str], dict[str, float]] | None = None,
                  drop: set[tuple[str, str, str]] | None = None, area_mm2: float | None = None
                  ) -> list[BenchResult]:
    """A full, passing record set for 'spine'. set_figure[(bench, corner, view)] overrides figures;
    drop removes (bench, corner, view) records."""
    set_figure = set_figure or {}
    drop = drop or set()
    out = []
    for bench, figs in PASSING.items():
        for corner in CORNERS:
            for view in CIRCUIT_VIEWS:
                key = (bench, corner, view)
                if key in drop:
                    continue
                out.append(record(bench, corner, view, {**figs, **set_figure.get(key, {})}))
    out.append(layout_record(LAYOUT["area_mm2"] if area_mm2 is None else area_mm2))
    return out


def with_value(row: str, value: float, corners=tuple(CORNERS), views=CIRCUIT_VIEWS) -> list[BenchResult]:
    """Passing set with one row's figure set to value at the given corners and views."""
    bench, key = ROWS[row]
    if bench == "layout":
        return spine_records(area_mm2=value)
    return spine_records({(bench, c, v): {key: value} for c in corners for v in views})
