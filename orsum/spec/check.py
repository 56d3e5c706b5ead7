"""Holds bench figures against the specification table, per cell, per view, at every corner.

Rules (specification, sections 3 and 4):
- a row is judged on the worst value over the corners of section 4 (largest for ≤ rows, smallest for
  ≥ rows), separately per view;
- a row is met at a view only if EVERY required corner has a record with the figure and every value
  passes; a missing record, corner or figure is a failure, never a pass;
- a binding row is met when it is met on the schematic AND on the R+C extraction (paired with every
  corner); the C-only extraction is reported beside it and gates nothing; area is judged on the layout;
- Monte Carlo rows need the kit's *_mm sections, a seed and at least the short-form run count;
- stretch rows are printed and gate nothing;
- every figure is judged on the combined model library (section 4); the Monte Carlo rows' records on the
  micro-binned library are gathered per corner beside the judged ones, printed and never judged;
- a judged figure must carry its unit in the record.
A record that contradicts its corner (other models, temperature or supply), names a model section that is
not one of sky130A's corner sections (e.g. `nokit`), names a model library the specification does not,
or puts a mapped bench at the wrong view raises CheckError: such a record cannot be judged and the check
does not run.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Sequence

from orsum.sim.results import BenchResult, ResultError, Run
from orsum.spec.specification import (SENSE_MEASURED, Corner, Specification, SpecError, SpecRow,
                                      load_specification)

RESULT_GLOB = "*result.json"
CIRCUIT_VIEWS = ("schematic", "extracted_rc", "extracted_c")
LAYOUT_VIEWS = ("layout",)
NO_MODELS = ("-", "", "none")          # a layout record names no model section


class CheckError(RuntimeError):
    """Records or tables the check cannot judge; the check fails (never passes) when this is raised."""


@dataclass(frozen=True)
class FigureMap:
    """Which bench figure a row is judged on."""
    bench: str
    key: str
    unit: str                              # unit of the figure, equal to the parsed limit's unit
    beside: tuple[str, ...] = ()           # figures printed next to it (e.g. the plain sigma)


# Row -> bench figure. σ_os,cmp and v_n,cmp are the comparator's benches (orsum.benches.cmp_mc, cmp_noise).
ROW_FIGURES: dict[str, FigureMap] = {
    "I_slice": FigureMap("frames", "I_frames_A", "A", beside=("I_op_A",)),
    "A_v": FigureMap("ac", "A_v_dB", "dB"),
    "f_3dB": FigureMap("ac", "f_3dB_Hz", "Hz"),
    "v_n": FigureMap("noise", "v_n_V_per_rtHz", "V/√Hz"),
    "σ_os": FigureMap("mc", "sigma_os_upper95_V", "V", beside=("sigma_os_V", "sigma_os_upper95_1s_V")),
    "area": FigureMap("layout", "area_mm2", "mm²"),
    "σ_os,cmp": FigureMap("cmp_mc", "sigma_os_upper95_V", "V", beside=("sigma_os_V", "sigma_os_upper95_1s_V")),
    "v_n,cmp": FigureMap("cmp_noise", "v_n_rms_V", "V"),
}

# Spellings a record's `units` entry may use for each figure unit; anything else is an error.
UNIT_SPELLINGS: dict[str, tuple[str, ...]] = {
    "A": ("A",), "dB": ("dB",), "Hz": ("Hz",), "V": ("V",),
    "V/√Hz": ("V/√Hz", "V/sqrt(Hz)", "V/rtHz", "V/Hz^0.5", "V/sqrt Hz"),
    "mm²": ("mm²", "mm2", "mm^2"),
}


@dataclass(frozen=True)
class CellClaim:
    rows: tuple[str, ...]
    partial_rows: tuple[str, ...] = ()     # slice rows the cell measures on only part of the slice
    note: str = ""


# The rows each cell claims. The spine is part of the channel slice: its I_slice, σ_os and area figures do
# not show that the whole slice meets those rows, and its A_v, f_3dB and v_n come from a first-cut
# amplifier loaded by a stand-in for the comparator (specification, section 2), so the unmet list keeps
# every one of them until the slice and the amplifier cell with the real comparator load are measured.
CELL_ROWS: dict[str, CellClaim] = {
    "amplifier": CellClaim(
        rows=("A_v", "f_3dB", "v_n"),
        note="the baseband amplifier cell with its bias, loaded as section 2 states: 0.5 pF from each output "
             "to VSS plus the comparator cell's own netlist of the same view (its clock static at the level "
             "that loads more, named in each record). Its own σ_os is measured and printed; the σ_os row is "
             "the channel slice's."),
    "comparator": CellClaim(
        rows=("σ_os,cmp", "v_n,cmp"),
        note="the StrongARM comparator cell; its rows are stretch rows: measured, printed, gating nothing."),
    "spine": CellClaim(
        rows=("A_v", "f_3dB", "v_n", "σ_os", "I_slice", "area"),
        partial_rows=("A_v", "f_3dB", "v_n", "I_slice", "σ_os", "area"),
        note="I_slice, σ_os and area are rows of the full channel slice, and the spine is only part of it; "
             "A_v, f_3dB and v_n are measured on the spine's first-cut amplifier with a stand-in comparator "
             "load (a pair of nfet_01v8 gates, named in each record's notes), not on the amplifier cell "
             "loaded by the StrongARM comparator's own netlist. Every figure here is therefore partial and "
             "does not show that the slice meets its row."),
}


# ---------------------------------------------------------------------------------------------- records
def find_result_files(paths: Sequence[Path | str], pattern: str = RESULT_GLOB) -> list[Path]:
    """Result files under each path (a folder is searched recursively for `pattern`; a file is taken)."""
    files: list[Path] = []
    for p in map(Path, paths):
        if p.is_file():
            files.append(p)
        elif p.is_dir():
            files.extend(sorted(q for q in p.rglob(pattern) if q.is_file()))
        else:
            raise CheckError(f"results path {p} does not exist")
    return files


def load_results(paths: Sequence[Path | str], pattern: str = RESULT_GLOB) -> list[BenchResult]:
    """Read every result file; one missing, empty, truncated or garbled file raises ResultError."""
    return [BenchResult.read(f) for f in find_result_files(paths, pattern)]


@dataclass(frozen=True)
class Measurement:
    value: float
    run: Run
    beside: tuple[tuple[str, float], ...] = ()


@dataclass(frozen=True)
class CornerResult:
    corner: str                   # corner name, or "layout" for corner-free rows
    status: str                   # pass | FAIL | missing | printed
    worst: Measurement | None
    measurements: tuple[Measurement, ...]
    reason: str = ""


@dataclass(frozen=True)
class ViewResult:
    view: str
    gating: bool
    corners: tuple[CornerResult, ...]
    met: bool | None              # None for stretch rows
    worst: Measurement | None     # worst over every corner (binding rows)
    worst_corner: str | None
    best: Measurement | None
    best_corner: str | None
    beside: tuple[CornerResult, ...] = ()   # the same figure on the micro-binned library, never judged

    @property
    def measured(self) -> bool:
        return any(c.measurements for c in self.corners)

    @property
    def status(self) -> str:
        if self.met is None:
            return "printed" if self.measured else "not measured"
        if self.met:
            return "pass"
        return "FAIL" if self.measured else "not measured"

    def problems(self) -> list[str]:
        return [f"{c.corner}: {c.reason}" for c in self.corners if c.status in ("FAIL", "missing")]


@dataclass(frozen=True)
class RowResult:
    cell: str
    row: SpecRow
    figure: FigureMap
    partial: bool
    views: tuple[ViewResult, ...]

    @property
    def met(self) -> bool | None:
        """Binding: met on every gating view. Stretch: None (printed, gates nothing)."""
        if not self.row.binding:
            return None
        return all(v.met for v in self.views if v.gating)

    @property
    def measured(self) -> bool:
        return any(v.measured for v in self.views)

    def view(self, name: str) -> ViewResult:
        for v in self.views:
            if v.view == name:
                return v
        raise KeyError(name)


@dataclass(frozen=True)
class CellReport:
    cell: str
    claim: CellClaim
    rows: tuple[RowResult, ...]
    records: tuple[BenchResult, ...]          # every record of this cell
    unused: tuple[BenchResult, ...] = field(default=())   # records no claimed row reads

    @property
    def met(self) -> bool:
        """Every binding row the cell claims is met (stretch rows never change this)."""
        return all(r.met for r in self.rows if r.row.binding)

    def row(self, row_id: str) -> RowResult:
        for r in self.rows:
            if r.row.id == row_id:
                return r
        raise KeyError(row_id)


# ------------------------------------------------------------------------------------------ validation
def check_tables(spec: Specification, claims: dict[str, CellClaim] | None = None) -> None:
    """Every row has a figure whose unit is the limit's unit; every claimed row exists."""
    claims = CELL_ROWS if claims is None else claims
    for row in spec.rows:
        if row.id not in ROW_FIGURES:
            raise CheckError(f"row {row.id} of the specification has no bench figure mapped to it")
        fm = ROW_FIGURES[row.id]
        if row.limit.unit is not None and row.limit.unit != fm.unit:
            raise CheckError(f"row {row.id}: figure {fm.key} is in {fm.unit}, limit in {row.limit.unit}")
    for extra in set(ROW_FIGURES) - {r.id for r in spec.rows}:
        raise CheckError(f"figure table names row {extra!r}, which the specification does not have")
    for cell, claim in claims.items():
        for r in claim.rows + claim.partial_rows:
            spec.row(r)
        if not set(claim.partial_rows) <= set(claim.rows):
            raise CheckError(f"cell {cell}: partial rows must be among its claimed rows")


def _record_corner(spec: Specification, row: SpecRow, rec: BenchResult) -> Corner | None:
    """The section-4 corner a record belongs to (None for layout rows); contradictions raise."""
    run = rec.run
    where = f"{rec.cell}/{run.bench}/{run.corner}/{run.view}"
    sections = spec.model_sections()
    if row.scope.layout:
        if run.models not in NO_MODELS and run.models not in sections:
            raise CheckError(f"{where}: models {run.models!r} is not a {spec.operating_point.process} model "
                             f"section of the specification's corners ({', '.join(sections)})")
        return None
    if run.models not in sections:
        raise CheckError(f"{where}: models {run.models!r} is not a {spec.operating_point.process} model "
                         f"section of the specification's corners ({', '.join(sections)}); a result from "
                         "another kit or corner cannot be judged")
    try:
        corner = spec.corner(run.corner)
    except SpecError as exc:
        raise CheckError(f"{where}: {exc}") from exc
    want = corner.models + (spec.monte_carlo.section_suffix if row.scope.monte_carlo else "")
    if run.models != want:
        raise CheckError(f"{where}: row {row.id} at corner {corner.name} needs models {want!r}, "
                         f"record has {run.models!r}")
    if not math.isclose(run.temp_c, corner.temp_c, abs_tol=1e-9):
        raise CheckError(f"{where}: corner {corner.name} is at {corner.temp_c:g} °C, record at {run.temp_c:g} °C")
    if not math.isclose(run.vdd, corner.vdd_V, abs_tol=1e-9):
        raise CheckError(f"{where}: corner {corner.name} is at {corner.vdd_V:g} V, record at {run.vdd:g} V")
    return corner


def _check_units(rec: BenchResult, key: str, unit: str) -> None:
    where = f"{rec.cell}/{rec.run.bench}/{rec.run.corner}/{rec.run.view}"
    if key not in rec.units:
        raise CheckError(f"{where}: figure {key} has no unit in the record; the check expects {unit}")
    if rec.units[key] not in UNIT_SPELLINGS.get(unit, (unit,)):
        raise CheckError(f"{where}: figure {key} is in {rec.units[key]!r}, the check expects {unit}")


def _split_by_library(spec: Specification, row: SpecRow, recs: Sequence[BenchResult]
                      ) -> tuple[list[BenchResult], list[BenchResult]]:
    """(judged, beside): records on the combined library, and the Monte Carlo rows' records on the
    micro-binned library; any other library, or a beside record of another row, cannot be judged."""
    libs = spec.models
    judged, beside = [], []
    for rec in recs:
        lib = rec.run.library
        where = f"{rec.cell}/{rec.run.bench}/{rec.run.corner}/{rec.run.view}"
        if row.scope.layout:
            if lib not in NO_MODELS:
                raise CheckError(f"{where}: a layout record names model library {lib!r}")
            judged.append(rec)
        elif lib == libs.judged:
            judged.append(rec)
        elif lib == libs.beside and row.id in libs.beside_rows:
            beside.append(rec)
        else:
            allowed = libs.judged + (f" or {libs.beside}" if row.id in libs.beside_rows else "")
            raise CheckError(f"{where}: row {row.id} is judged on model library {allowed} (specification, "
                             f"section 4); the record names {lib!r}")
    return judged, beside


# ------------------------------------------------------------------------------------------------ check
def _extreme(row: SpecRow, items: Iterable[tuple[str, Measurement]], worst: bool
             ) -> tuple[str | None, Measurement | None]:
    chosen: tuple[str | None, Measurement | None] = (None, None)
    for corner, m in items:
        if chosen[1] is None:
            chosen = (corner, m)
        elif worst and row.limit.worse(m.value, chosen[1].value):
            chosen = (corner, m)
        elif not worst and row.limit.worse(chosen[1].value, m.value):
            chosen = (corner, m)
    return chosen


def _printed_corner(spec: Specification, row: SpecRow, label: str, recs: list[BenchResult],
                    fm: FigureMap) -> CornerResult:
    """A corner's records printed without a verdict (the micro-binned library's figures)."""
    ms, reasons = [], []
    for rec in recs:
        if fm.key not in rec.figures:
            reasons.append(f"record {rec.run.label()} lacks figure {fm.key}")
            continue
        _check_units(rec, fm.key, fm.unit)
        ms.append(Measurement(float(rec.figures[fm.key]), rec.run,
                              tuple((k, rec.figures[k]) for k in fm.beside if k in rec.figures)))
    return CornerResult(label, "printed" if ms else "missing", None, tuple(ms), "; ".join(reasons))


def _judge_corner(spec: Specification, row: SpecRow, label: str, recs: list[BenchResult],
                  fm: FigureMap) -> CornerResult:
    stretch = row.limit.sense == SENSE_MEASURED
    if not recs:
        return CornerResult(label, "missing", None, (), f"no {fm.bench} record")
    ms: list[Measurement] = []
    reasons: list[str] = []
    for rec in recs:
        if fm.key not in rec.figures:
            reasons.append(f"record {rec.run.label()} lacks figure {fm.key}")
            continue
        _check_units(rec, fm.key, fm.unit)
        beside = tuple((k, rec.figures[k]) for k in fm.beside if k in rec.figures)
        ms.append(Measurement(float(rec.figures[fm.key]), rec.run, beside))
        if row.scope.fixed_seed and rec.run.seed is None:
            reasons.append(f"record {rec.run.label()} has no seed (the row needs a fixed seed)")
        if row.scope.monte_carlo and rec.run.runs < spec.monte_carlo.short_runs_min:
            reasons.append(f"record {rec.run.label()} has {rec.run.runs} Monte Carlo runs, fewer than the "
                           f"short form's {spec.monte_carlo.short_runs_min}")
    if stretch:
        return CornerResult(label, "printed" if ms else "missing", None, tuple(ms), "; ".join(reasons))
    _, worst = _extreme(row, ((label, m) for m in ms), worst=True)
    if worst is not None and not row.limit.passes(worst.value):
        reasons.insert(0, f"{row.limit.display(worst.value)} misses {row.limit.text}")
    if not ms:
        return CornerResult(label, "missing", None, (), "; ".join(reasons))
    return CornerResult(label, "FAIL" if reasons else "pass", worst, tuple(ms), "; ".join(reasons))


def check_row(spec: Specification, cell: str, row: SpecRow, records: Sequence[BenchResult],
              partial: bool = False) -> RowResult:
    fm = ROW_FIGURES[row.id]
    mine = [r for r in records if r.cell == cell and r.run.bench == fm.bench]
    allowed = LAYOUT_VIEWS if row.scope.layout else CIRCUIT_VIEWS
    for rec in mine:
        if rec.run.view not in allowed:
            raise CheckError(f"{cell}/{fm.bench}/{rec.run.corner}: bench {fm.bench} (row {row.id}) cannot be "
                             f"at view {rec.run.view!r}; it belongs to {', '.join(allowed)}")
    gating = set(LAYOUT_VIEWS) if row.scope.layout else set(spec.signoff_views)
    judged_recs, beside_recs = _split_by_library(spec, row, mine)
    views: list[ViewResult] = []
    for view in allowed:
        by_corner: dict[str, list[BenchResult]] = {}
        for rec in (r for r in judged_recs if r.run.view == view):
            corner = _record_corner(spec, row, rec)
            by_corner.setdefault(corner.name if corner else "layout", []).append(rec)
        beside_by_corner: dict[str, list[BenchResult]] = {}
        for rec in (r for r in beside_recs if r.run.view == view):
            beside_by_corner.setdefault(_record_corner(spec, row, rec).name, []).append(rec)
        beside = tuple(_printed_corner(spec, row, c.name, beside_by_corner[c.name], fm)
                       for c in spec.corners if c.name in beside_by_corner)
        if row.scope.layout:
            labels = ["layout"]
        elif row.scope.every_corner:
            labels = [c.name for c in spec.corners]
        else:   # stretch rows without a corner rule: print whatever corners were run
            labels = [c.name for c in spec.corners if c.name in by_corner]
        corners = tuple(_judge_corner(spec, row, lb, by_corner.get(lb, []), fm) for lb in labels)
        if row.binding:
            met: bool | None = bool(corners) and all(c.status == "pass" for c in corners)
            pairs = [(c.corner, c.worst) for c in corners if c.worst is not None]
            wc, wm = _extreme(row, pairs, worst=True)
            bc, bm = _extreme(row, pairs, worst=False)
        else:
            met, wc, wm, bc, bm = None, None, None, None, None
        views.append(ViewResult(view=view, gating=view in gating, corners=corners, met=met, worst=wm,
                                worst_corner=wc, best=bm, best_corner=bc, beside=beside))
    return RowResult(cell=cell, row=row, figure=fm, partial=partial, views=tuple(views))


def _record_key(rec: BenchResult) -> tuple:
    run = rec.run
    return (run.bench, run.view, run.corner, run.models, run.library, run.temp_c, run.vdd,
            -1 if run.seed is None else run.seed, run.runs, run.commit, sorted(rec.figures.items()))


def check_cell(spec: Specification, cell: str, records: Sequence[BenchResult],
               claims: dict[str, CellClaim] | None = None) -> CellReport:
    claims = CELL_ROWS if claims is None else claims
    check_tables(spec, claims)
    if cell not in claims:
        raise CheckError(f"cell {cell!r} has no row claim table (known: {', '.join(sorted(claims))})")
    claim = claims[cell]
    # sorted so that a tie between runs names the same run whatever order the files were read in
    mine = tuple(sorted((r for r in records if r.cell == cell), key=_record_key))
    rows = tuple(check_row(spec, cell, spec.row(rid), mine, partial=rid in claim.partial_rows)
                 for rid in claim.rows)
    used = {(ROW_FIGURES[rid].bench) for rid in claim.rows}
    unused = tuple(r for r in mine if r.run.bench not in used)
    return CellReport(cell=cell, claim=claim, rows=rows, records=mine, unused=unused)


def check_all(spec: Specification, records: Sequence[BenchResult],
              claims: dict[str, CellClaim] | None = None) -> tuple[list[CellReport], list[str]]:
    """Reports for every cell with records and a claim table; names of cells with records but no claim."""
    claims = CELL_ROWS if claims is None else claims
    cells = sorted({r.cell for r in records})
    reports = [check_cell(spec, c, records, claims) for c in cells if c in claims]
    unclaimed = [c for c in cells if c not in claims]
    return reports, unclaimed


def load(spec_path: Path | str | None, results: Sequence[Path | str], pattern: str = RESULT_GLOB
         ) -> tuple[Specification, list[BenchResult]]:
    """Specification plus records; any unreadable input raises (SpecError, ResultError, CheckError)."""
    spec = load_specification(spec_path)
    return spec, load_results(results, pattern)


INPUT_ERRORS = (SpecError, ResultError, CheckError)
