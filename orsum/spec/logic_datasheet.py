"""Markdown datasheets of the digital timing cells (dff, frame_timing, lfsr_p0 .. lfsr_p6) from their bench and
sign-off records.

No row of the specification's table (sections 3 and 4) names these cells, so nothing here is judged against a
limit of the specification: each datasheet states what the cell is (its module's docstring), its ports,
devices, area and sign-off, the loads it was simulated with, every figure its benches recorded per view and
corner with the run that made it, the worst over the corners, and what was not run.

    python3 -m orsum.spec.logic_datasheet --build-root build --out build/docs/datasheets [--cell frame_timing ...]

Reading rules (a broken one is an error: exit 2 with the reason, and no datasheet is written):
- every record a page prints is read, never left blank: the timing record of each view (schematic, R+C
  extraction) at each corner of the specification (section 4) and the margin record (1.25 f_CLK, slow
  corner) of each view; the C V f cross-check record of each view and corner; the dff record of each view
  and corner; the layout record and the sign-off summary of the cell. Missing, empty or garbled: error;
- a record must be of the cell, bench, view and corner its file name says (that corner's models,
  temperature and supply, on the judged model library), and hold every figure the page prints in the unit
  the page prints it in; the timing record's clock must be the one its file name says;
- figures that restate others must agree, or the records are not of one run: setup_min_s, hold_min_s and
  dead_time_min_s the least of the phases', I_lfsr_max_A the greatest LFSR current, checks_failed the lines
  of the run's failures list, each C V f ratio the timing record's current over the estimate, ratio_min and
  ratio_max the least and greatest ratio, the sign-off summary's area the layout record's;
- a dff record holds at least one figure, each with a unit entry (a figure a corner does not measure, such
  as one the bench runs at the slow corner only, is printed as not measured there, and listed under what was
  not run); where it counts checks_failed, its failures list must hold as many lines;
- the text depends only on the records and the cells' sources (no clock time, fixed order), so a
  regenerated datasheet differs only where a figure changed.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import textwrap
from collections import Counter
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Mapping, Sequence, TypeVar

from orsum.benches import dff as dff_bench, switched_cap
from orsum.benches.timing import BENCH as TIMING_BENCH, F_CLK_HZ, MARGIN_FACTOR, TimingSetup
from orsum.benches.timing_suite import CV_BENCH, MARGIN_CORNER, VIEWS
from orsum.cells import dff as dff_module, frame_timing as ft_module, lfsr as lfsr_module
from orsum.cells.logic import count_by_polarity
from orsum.pdk.sky130 import JUDGED_LIBRARY
from orsum.signoff.flow import GATES
from orsum.sim.corners import CornerError, SimCorner, corner as corner_named, corners as spec_corners
from orsum.sim.results import BenchResult, ResultError
from orsum.spec.specification import SpecError
from orsum.views.atomic import write_atomic

ORDERINGS = ("bank", "averaging", "comparator", "reset")     # orsum.benches.timing_checks.frame_orderings
BITS_SHOWN = 14

PHASES = lfsr_module.PHASES
LFSR_CELLS = tuple(f"lfsr_p{k}" for k in PHASES)
LOGIC_CELLS = ("dff", "frame_timing", *LFSR_CELLS)
CV_CELLS = (("frame_timing", "I_frame_timing"), *((f"lfsr_p{k}", f"I_lfsr_p{k}") for k in PHASES))


class LogicDatasheetError(RuntimeError):
    """A record or input a datasheet cannot be written from; the datasheet is not written."""


# ------------------------------------------------------------------------------------------------ reading
def _timing_units() -> dict[str, str]:
    out = {k: "s" for k in ("gap_min_s", "gap_target_s", "phase_width_min_s", "setup_min_s", "hold_min_s",
                            "dead_time_min_s", *(f"order_{o}_min_s" for o in ORDERINGS))}
    for k in PHASES:
        out.update({f"pattern_mismatches_p{k}": "", f"setup_min_p{k}_s": "s", f"hold_min_p{k}_s": "s",
                    f"dead_time_min_p{k}_s": "s", f"I_lfsr_p{k}_A": "A"})
    out.update({"I_frame_timing_A": "A", "I_lfsr_max_A": "A", "frames_averaged": "", "f_clk_Hz": "Hz",
                "checks_failed": ""})
    return out


TIMING_UNITS = _timing_units()
CV_UNITS = {**{f"{base}_est_A": "A" for _, base in CV_CELLS}, **{f"{base}_ratio": "" for _, base in CV_CELLS},
            "ratio_min": "", "ratio_max": ""}


@dataclass(frozen=True)
class Signoff:
    gates: tuple[tuple[str, bool], ...]          # (gate, passed) in the flow's order
    area_mm2: float | None

    @property
    def failed(self) -> list[str]:
        return [g for g, ok in self.gates if not ok]


@dataclass(frozen=True)
class TimingRun:
    """One timing record: the frame timing and the seven LFSRs in one deck at one view, corner and clock."""
    view: str
    corner: SimCorner
    margin: bool
    record: BenchResult
    failures: tuple[str, ...]

    def fig(self, key: str) -> float:
        return self.record.figures[key]

    @property
    def where(self) -> str:
        return f"{self.view}, {self.corner.name}, {self.fig('f_clk_Hz') / 1e6:g} MHz"


@dataclass(frozen=True)
class CvRow:
    view: str
    corner: SimCorner
    cell: str
    measured_A: float
    estimated_A: float
    ratio: float
    measured: BenchResult          # the timing record the measured current comes from
    check: BenchResult             # the C V f record

    @property
    def within(self) -> bool:
        lo, hi = switched_cap.RATIO_LIMITS
        return lo <= self.ratio <= hi


def read_record(path: Path, cell: str, bench: str, view: str, corner: SimCorner | None) -> BenchResult:
    """The record at `path`, which must be of `cell`, `bench`, `view` and `corner` (None: the layout)."""
    try:
        rec = BenchResult.read(path)
    except (ResultError, ValueError, OSError) as exc:
        text = str(exc) if isinstance(exc, ResultError) else f"garbled result file {path}: {exc}"
        raise LogicDatasheetError(text if str(path) in text else f"{path}: {text}") from exc
    run = rec.run
    want: dict[str, object] = {"cell": cell, "bench": bench, "view": view}
    got: dict[str, object] = {"cell": rec.cell, "bench": run.bench, "view": run.view}
    if corner is None:
        want.update(corner="layout", library="-")
        got.update(corner=run.corner, library=run.library)
    else:
        want.update(corner=corner.name, models=corner.models, temp_c=corner.temp_c, vdd=corner.vdd,
                    library=JUDGED_LIBRARY)
        got.update(corner=run.corner, models=run.models, temp_c=run.temp_c, vdd=run.vdd, library=run.library)
    wrong = [f"{k} {got[k]!r} (expected {want[k]!r})" for k in want if got[k] != want[k]]
    if wrong:
        raise LogicDatasheetError(f"{path}: a record of another run: {', '.join(wrong)}")
    bad_units = sorted(k for k, u in rec.units.items() if not isinstance(u, str))
    if bad_units:
        raise LogicDatasheetError(f"garbled result file {path}: units of {bad_units} are not text")
    return rec


def need(rec: BenchResult, path: Path, units: Mapping[str, str]) -> None:
    """Every figure of `units` in the record, each in that unit."""
    missing = [k for k in units if k not in rec.figures]
    if missing:
        raise LogicDatasheetError(f"{path}: missing figures {missing}")
    wrong = [f"{k} in {rec.units.get(k)!r} (expected {u!r})" for k, u in units.items() if rec.units.get(k) != u]
    if wrong:
        raise LogicDatasheetError(f"{path}: {'; '.join(wrong)}")


def _agree(path: Path, what: str, value: float, expected: float) -> None:
    if not math.isclose(value, expected, rel_tol=1e-9, abs_tol=0.0):
        raise LogicDatasheetError(f"{path}: {what} is {value:.9g}, its parts give {expected:.9g}: the figures "
                                  "are not of one run")


def _count(path: Path, key: str, value: float) -> int:
    if value < 0 or value != int(value):
        raise LogicDatasheetError(f"{path}: {key} is {value!r}, not a count")
    return int(value)


def results_dir(build_root: Path, cell: str, view: str) -> Path:
    return Path(build_root) / cell / "results" / view


def timing_path(build_root: Path, view: str, c: SimCorner, margin: bool) -> Path:
    """Where the timing suite has the timing bench write its record (orsum.benches.timing_suite)."""
    setup = TimingSetup(Path("-"), tuple(Path("-") for _ in PHASES), view,
                        Path(build_root) / "frame_timing" / "results")
    return setup.result_path(c, F_CLK_HZ * MARGIN_FACTOR if margin else F_CLK_HZ)


def failures_list(path: Path, checks_failed: float) -> tuple[str, ...]:
    """The failures a bench wrote beside its record, as many as the record counts."""
    fpath = path.with_suffix(".failures.txt")
    if not fpath.is_file():
        raise LogicDatasheetError(f"missing failures list {fpath} of {path}")
    failures = tuple(x for x in fpath.read_text().splitlines() if x.strip())
    if len(failures) != _count(path, "checks_failed", checks_failed):
        raise LogicDatasheetError(f"{fpath}: {len(failures)} failures listed, the record counts "
                                  f"{checks_failed:g}: not of one run")
    return failures


def read_timing(build_root: Path, view: str, c: SimCorner, margin: bool) -> TimingRun:
    path = timing_path(build_root, view, c, margin)
    rec = read_record(path, "frame_timing", f"{TIMING_BENCH}_margin" if margin else TIMING_BENCH, view, c)
    need(rec, path, TIMING_UNITS)
    f = rec.figures
    _agree(path, "f_clk_Hz", f["f_clk_Hz"], F_CLK_HZ * (MARGIN_FACTOR if margin else 1.0))
    for name in ("setup", "hold", "dead_time"):
        _agree(path, f"{name}_min_s", f[f"{name}_min_s"], min(f[f"{name}_min_p{k}_s"] for k in PHASES))
    _agree(path, "I_lfsr_max_A", f["I_lfsr_max_A"], max(f[f"I_lfsr_p{k}_A"] for k in PHASES))
    for key in ("checks_failed", "frames_averaged", *(f"pattern_mismatches_p{k}" for k in PHASES)):
        _count(path, key, f[key])
    return TimingRun(view=view, corner=c, margin=margin, record=rec,
                     failures=failures_list(path, f["checks_failed"]))


def margin_corner() -> SimCorner:
    return corner_named(MARGIN_CORNER)


def read_timing_all(build_root: Path) -> list[TimingRun]:
    """Per view: the corners of the specification at f_CLK, then the margin run."""
    out = []
    for view in VIEWS:
        out += [read_timing(build_root, view, c, False) for c in spec_corners()]
        out.append(read_timing(build_root, view, margin_corner(), True))
    return out


def read_cv(build_root: Path, timing: Sequence[TimingRun]) -> list[CvRow]:
    """The C V f cross-check of every view and corner, each ratio held to the timing record's current."""
    measured = {(t.view, t.corner.name): t for t in timing if not t.margin}
    out = []
    for view in VIEWS:
        for c in spec_corners():
            path = results_dir(build_root, "frame_timing", view) / f"{CV_BENCH}-{c.key}.result.json"
            rec = read_record(path, "frame_timing", CV_BENCH, view, c)
            need(rec, path, CV_UNITS)
            t = measured[(view, c.name)]
            ratios = []
            for cell, base in CV_CELLS:
                est, ratio, meas = rec.figures[f"{base}_est_A"], rec.figures[f"{base}_ratio"], t.fig(f"{base}_A")
                if est <= 0:
                    raise LogicDatasheetError(f"{path}: {base}_est_A is {est!r}: no estimate")
                _agree(path, f"{base}_ratio", ratio, meas / est)
                ratios.append(ratio)
                out.append(CvRow(view, c, cell, meas, est, ratio, t.record, rec))
            _agree(path, "ratio_min", rec.figures["ratio_min"], min(ratios))
            _agree(path, "ratio_max", rec.figures["ratio_max"], max(ratios))
    return out


@dataclass(frozen=True)
class DffRun:
    view: str
    corner: SimCorner
    record: BenchResult
    failures: tuple[str, ...]        # empty when the record counts no checks_failed


def read_dff(build_root: Path) -> list[DffRun]:
    """The dff record of every view and corner, where the timing suite has the dff bench write it."""
    out = []
    for view in VIEWS:
        for c in spec_corners():
            path = dff_bench.result_path(view, c, Path(build_root) / "dff" / "results")
            rec = read_record(path, dff_bench.CELL, dff_bench.BENCH, view, c)
            if not rec.figures:
                raise LogicDatasheetError(f"{path}: the record holds no figure")
            no_unit = [k for k in rec.figures if k not in rec.units]
            if no_unit:
                raise LogicDatasheetError(f"{path}: figures {no_unit} have no unit entry")
            failures = failures_list(path, rec.figures["checks_failed"]) if "checks_failed" in rec.figures else ()
            out.append(DffRun(view, c, rec, failures))
    return out


def read_layout(build_root: Path, cell: str) -> BenchResult:
    path = Path(build_root) / cell / "results" / "layout" / "layout-layout.result.json"
    rec = read_record(path, cell, "layout", "layout", None)
    need(rec, path, {"area_mm2": "mm²"})
    return rec


def read_signoff(build_root: Path, cell: str, layout: BenchResult) -> Signoff:
    path = Path(build_root) / cell / "signoff" / "summary.json"
    if not path.is_file():
        raise LogicDatasheetError(f"missing sign-off summary {path}")
    try:
        data = json.loads(path.read_text())
        gates = tuple((g, data[g]["passed"]) for g in GATES)
        area = data["area_mm2"]
    except (ValueError, KeyError, TypeError) as exc:
        raise LogicDatasheetError(f"garbled sign-off summary {path}: {exc!r}") from exc
    if any(not isinstance(ok, bool) for _, ok in gates):
        raise LogicDatasheetError(f"garbled sign-off summary {path}: a gate's 'passed' is not true or false")
    if area is not None and (not isinstance(area, (int, float)) or isinstance(area, bool)):
        raise LogicDatasheetError(f"garbled sign-off summary {path}: area_mm2 is {area!r}")
    if area is None or not math.isclose(area, layout.figures["area_mm2"], rel_tol=1e-9):
        raise LogicDatasheetError(f"{path}: area {area!r} mm², the layout record {layout.figures['area_mm2']!r} mm²: "
                                  "not of the same sign-off")
    return Signoff(gates=gates, area_mm2=float(area))


def unread(build_root: Path, cell: str, read: Sequence[BenchResult]) -> list[str]:
    """Records under <cell>/results/ that the page does not read (named view/file)."""
    names = {(b.cell, b.run.bench, b.run.view, b.run.corner) for b in read}
    root = Path(build_root) / cell / "results"
    out = []
    for path in sorted(root.glob("*/*.result.json")) if root.is_dir() else []:
        try:
            b = BenchResult.read(path)
            key = (b.cell, b.run.bench, b.run.view, b.run.corner)
        except (ResultError, ValueError, OSError):
            key = None
        if key is None or key not in names or b.run.view != path.parent.name:
            out.append(f"{path.parent.name}/{path.name}")
    return out


# ------------------------------------------------------------------------------------------- worst values
T = TypeVar("T")


def least(items: Sequence[tuple[float, T]], what: str) -> tuple[float, T]:
    """The smallest value and what it belongs to (the first of equal ones)."""
    if not items:
        raise LogicDatasheetError(f"no values for the least {what}")
    return min(items, key=lambda it: it[0])


def greatest(items: Sequence[tuple[float, T]], what: str) -> tuple[float, T]:
    """The largest value and what it belongs to (the first of equal ones)."""
    if not items:
        raise LogicDatasheetError(f"no values for the greatest {what}")
    return max(items, key=lambda it: it[0])


# ------------------------------------------------------------------------------------------------ text
SI_UNITS = ("s", "A", "V", "Hz", "F", "W", "Ω")
PREFIXES = {-18: "a", -15: "f", -12: "p", -9: "n", -6: "µ", -3: "m", 0: "", 3: "k", 6: "M", 9: "G"}


def eng(value: float, unit: str) -> str:
    """A figure in its record's unit, with an SI prefix for the SI units."""
    if unit not in SI_UNITS:
        return f"{value:.4g}" + (f" {unit}" if unit else "")
    if value == 0:
        return f"0 {unit}"
    exp = min(max(int(math.floor(math.log10(abs(value)) / 3)) * 3, min(PREFIXES)), max(PREFIXES))
    return f"{value / 10 ** exp:.4g} {PREFIXES[exp]}{unit}"


def ns(x: float) -> str:
    return f"{x * 1e9:.3f}"


def ua(x: float) -> str:
    return f"{x * 1e6:.2f}"


def table(header: Sequence[str], rows: Sequence[Sequence[str]]) -> list[str]:
    esc = [[cell.replace("|", "\\|") for cell in row] for row in rows]
    return (["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
            + ["| " + " | ".join(row) + " |" for row in esc])


def first_paragraph(doc: str | None) -> str:
    if not doc or not doc.strip():
        raise LogicDatasheetError("a cell module has no docstring to say what the cell is")
    return " ".join(doc.strip().split("\n\n")[0].split())


def timing_diagram(doc: str | None) -> tuple[str, str, str]:
    """(legend, table, notes) of the timing diagram in the frame-timing module's docstring, verbatim."""
    paras = (doc or "").split("\n\n")
    at = next((i for i, p in enumerate(paras) if p.startswith("Timing diagram")), None)
    if at is None or at + 2 >= len(paras):
        raise LogicDatasheetError("orsum.cells.frame_timing's docstring has no 'Timing diagram' paragraph "
                                  "followed by its table and notes")
    legend, body, notes = paras[at], paras[at + 1], paras[at + 2]
    lines = body.splitlines()
    if not lines or not all(x.startswith("    ") for x in lines) or lines[0].split()[0] != "signal":
        raise LogicDatasheetError("orsum.cells.frame_timing's timing diagram is not an indented table whose "
                                  "header starts with 'signal'")
    return " ".join(legend.split()), textwrap.dedent(body), notes


class RunIds:
    """Short ids (R1, R2, ...) for the runs a page cites, listed with Run.label() under "Runs"."""

    def __init__(self, records: Sequence[BenchResult]):
        self._ids: dict[tuple, str] = {}
        self._recs: list[BenchResult] = []
        for rec in records:
            key = (rec.cell, rec.run)
            if key not in self._ids:
                self._ids[key] = f"R{len(self._ids) + 1}"
                self._recs.append(rec)

    def __call__(self, rec: BenchResult) -> str:
        return self._ids[(rec.cell, rec.run)]

    def section(self) -> list[str]:
        out = ["", "## Runs", "", "Every figure above names one of these runs (bench, corner, model section and "
               "temperature, view, model library, seed, simulator runs, commit of the sources).", ""]
        return out + table(("run", "record of", "what ran"), [(self(b), b.cell, b.run.label()) for b in self._recs])


def ports_section(cell, loads: Mapping[str, float]) -> list[str]:
    rows = []
    for p in cell.PORTS:
        direction, use = cell.PORT_KINDS[p]
        rows.append((p, direction.lower(), use.lower(), f"{loads[p] * 1e15:g} fF" if p in loads else "-"))
    return ["## Ports", ""] + table(("port", "direction", "use", "load assumed (to VSS)"), rows)


def layout_section(cell, layout: BenchResult, signoff: Signoff, ids: RunIds) -> list[str]:
    instances = cell.instances()
    n = count_by_polarity(instances)
    lengths = Counter(inst.device.l_um for inst in instances)
    by_length = ", ".join(f"{lengths[l]} at L = {l:g} µm" for l in sorted(lengths))
    gates = ", ".join(f"{g} {'pass' if ok else 'FAIL'}" for g, ok in signoff.gates)
    return ["", "## Devices, area and sign-off", "",
            f"- Devices: {n['nfet'] + n['pfet']} transistors ({n['nfet']} nfet, {n['pfet']} pfet; {by_length}), "
            "from the cell's dataclass, which draws both the schematic and the layout.",
            f"- Area: {layout.figures['area_mm2']:.5g} mm² (the prBoundary), {ids(layout)}.",
            f"- Sign-off: {gates}" + ("." if not signoff.failed else
                                      f": FAILED at {', '.join(signoff.failed)}; the extracted figures below "
                                      "are of a layout that did not pass.")]


def signoff_said(signoff: Signoff) -> str:
    return "every gate passed." if not signoff.failed else f"FAILED at {', '.join(signoff.failed)}."


def header(cell: str, what: str) -> list[str]:
    return [f"# Datasheet: {cell}", "",
            "Generated by `python3 -m orsum.spec.logic_datasheet` from the bench and sign-off records. A logic "
            "cell: no row of the specification's table (sections 3 and 4) names it, so no figure here is judged "
            "against a limit of the specification. Regenerate rather than edit.", "", what, ""]


def conditions(records: Sequence[BenchResult], figures: set[str] | None = None) -> list[str]:
    """Text entries of the records' units that are not figures (the load, notes), distinct."""
    texts = sorted({(b.run.bench, k, v) for b in records for k, v in b.units.items()
                    if k not in b.figures and v})
    if not texts:
        return []
    return ["", "## Bench conditions (as the records state them)", ""] + table(
        ("bench", "entry", "text"), [(bench, k, v) for bench, k, v in texts])


def failures_section(timing: Sequence[TimingRun], ids: RunIds) -> list[str]:
    lines = [f"- {ids(t.record)} ({t.where}): {x}" for t in timing for x in t.failures]
    out = ["", "## Failed checks of the timing bench", ""]
    return out + (lines or ["None: checks_failed is 0 in every timing record read and every failures list is "
                            "empty."])


def _corner_label(t: TimingRun) -> str:
    return t.corner.name + (" (margin)" if t.margin else "")


def _clock(t: TimingRun) -> str:
    return f"{t.fig('f_clk_Hz') / 1e6:g}"


def _at(t: TimingRun, ids: RunIds) -> str:
    return f"{t.corner.name}, {ids(t.record)}"


# ------------------------------------------------------------------------------------------- frame timing
FT_COLUMNS = (("least gap (ns)", "gap_min_s"), ("least phase width (ns)", "phase_width_min_s"),
              *((f"least {o} step (ns)", f"order_{o}_min_s") for o in ORDERINGS),
              ("least setup (ns)", "setup_min_s"), ("least hold (ns)", "hold_min_s"),
              ("least dead time (ns)", "dead_time_min_s"))


def mismatches(t: TimingRun) -> int:
    return sum(int(t.fig(f"pattern_mismatches_p{k}")) for k in PHASES)


def frame_timing_worst(timing: Sequence[TimingRun], ids: RunIds) -> list[list[str]]:
    """Per view, over the corners at f_CLK: the least of each margin, the greatest currents, the totals."""
    rows = []
    for view in VIEWS:
        runs = [t for t in timing if t.view == view and not t.margin]
        for label, key in FT_COLUMNS:
            v, t = least([(t.fig(key), t) for t in runs], key)
            note = ""
            if key == "gap_min_s":
                target = t.fig("gap_target_s")
                note = (f"; {'above' if v > target else 'NOT above'} the design target of {eng(target, 's')} "
                        "(printed, not judged)")
            rows.append([view, label.replace(" (ns)", ""), f"{ns(v)} ns", _at(t, ids) + note])
        for label, key in (("I_frame_timing", "I_frame_timing_A"), ("greatest LFSR current", "I_lfsr_max_A")):
            v, t = greatest([(t.fig(key), t) for t in runs], key)
            rows.append([view, f"greatest {label}" if label.startswith("I_") else label, f"{ua(v)} µA",
                         _at(t, ids)])
        rows.append([view, "pattern mismatches, total", str(sum(mismatches(t) for t in runs)),
                     ", ".join(ids(t.record) for t in runs)])
        rows.append([view, "checks failed, total", str(sum(int(t.fig("checks_failed")) for t in runs)),
                     ", ".join(ids(t.record) for t in runs)])
    return rows


def cv_worst(cv: Sequence[CvRow], ids: RunIds, cells: Sequence[str]) -> list[list[str]]:
    rows = []
    for view in VIEWS:
        items = [(r.ratio, r) for r in cv if r.view == view and r.cell in cells]
        for name, pick in (("least", least), ("greatest", greatest)):
            v, r = pick(items, "C V f ratio")
            rows.append([view, f"{name} measured / estimated", f"{v:.3f}",
                         f"{r.cell}, {r.corner.name}, {ids(r.check)}"])
    return rows


def cv_section(cv: Sequence[CvRow], ids: RunIds, cells: Sequence[str]) -> list[str]:
    lo, hi = switched_cap.RATIO_LIMITS
    out = ["", "## C V f cross-check of the supply current", "",
           "The current measured in the timing run (averaged over whole frames) against VDD f_frame sum C_net "
           "n_rise (orsum.benches.switched_cap): the devices' capacitance from the kit's model cards, the assumed "
           "loads, and for the extracted view the capacitance of the R+C netlist the run simulated (each net with "
           "its resistor-network subnodes); rising transitions per frame counted in the schematic run of the same "
           f"corner. Held within {lo:g} .. {hi:g} (short-circuit current and the Miller doubling are left out of "
           "the estimate). The R+C netlist holds about twice the C-only extraction's capacitance on these nets: "
           "Magic's extresist also moves each coupling capacitance to the substrate while keeping the coupling "
           "capacitor (Magic issue 550), so the extracted_rc figures here are pessimistic.", ""]
    rows = [[r.view, r.corner.name, r.cell, ua(r.measured_A), ua(r.estimated_A), f"{r.ratio:.3f}",
             "within" if r.within else "OUTSIDE", ids(r.measured), ids(r.check)]
            for r in cv if r.cell in cells]
    out += table(("view", "corner", "cell", "measured (µA)", "estimated (µA)", "measured / estimated",
                  f"{lo:g} .. {hi:g}", "measured in", "estimated in"), rows)
    out += ["", "Least and greatest ratio over the corners:", ""]
    return out + table(("view", "figure", "value", "at"), cv_worst(cv, ids, cells))


def not_run_timing(timing: Sequence[TimingRun], ids: RunIds, extra: Sequence[str]) -> list[str]:
    m = margin_corner()
    by_frames: dict[int, list[str]] = {}
    for t in timing:
        by_frames.setdefault(int(t.fig("frames_averaged")), []).append(ids(t.record))
    frames = "; ".join(f"{n} frame{'s' if n != 1 else ''} in {', '.join(runs)}"
                       for n, runs in sorted(by_frames.items()))
    return ["", "## What was not run", "",
            "- The C-only extraction (extracted_c) is not simulated for the timing cells.",
            f"- The margin run at {MARGIN_FACTOR:g} f_CLK ({MARGIN_FACTOR * F_CLK_HZ / 1e6:g} MHz) ran at the "
            f"{m.name} corner only, not at the others.",
            "- The loads on the outputs are assumed (the table above), not extracted: they are to be checked against "
            "the channel slice's extraction.",
            "- No Monte Carlo (local mismatch) run of the timing cells; CLK and RESET come from ideal sources "
            "(50 ps edges) in the bench, not from a clock distribution.",
            f"- Currents are averages over whole frames after the one that starts from RESET, which is left out "
            f"({frames}).",
            *extra]


def _timing_table(timing: Sequence[TimingRun], ids: RunIds, columns: Sequence[tuple[str, str]],
                  extra: Sequence[tuple[str, Callable[[TimingRun], str]]]) -> list[str]:
    rows = []
    for t in timing:
        rows.append([t.view, _corner_label(t), _clock(t), *(ns(t.fig(k)) for _, k in columns),
                     *(fn(t) for _, fn in extra), ids(t.record)])
    return table(("view", "corner", "f_CLK (MHz)", *(h for h, _ in columns), *(h for h, _ in extra), "run"), rows)


def _unread_lines(build_root: Path, cells: Sequence[str], read: Sequence[BenchResult]) -> list[str]:
    out = []
    for cell in cells:
        names = unread(build_root, cell, read)
        if names:
            out.append(f"- Records of {cell} present but not read by this page: {', '.join(names)}.")
    return out


def render_frame_timing(build_root: Path) -> str:
    cell = ft_module.FrameTimingCell()
    legend, diagram, notes = timing_diagram(ft_module.__doc__)
    timing = read_timing_all(build_root)
    cv = read_cv(build_root, timing)
    layout = read_layout(build_root, "frame_timing")
    signoff = read_signoff(build_root, "frame_timing", layout)
    ids = RunIds([layout, *(t.record for t in timing), *(r.check for r in cv)])
    failed = sum(len(t.failures) for t in timing)
    outside = [r for r in cv if not r.within]
    status = ("every check of the timing bench passed in all " if not failed else
              f"{failed} failed check(s) of the timing bench (listed below) in the ") + f"{len(timing)} runs read"
    status += ("; the C V f cross-check within its range everywhere" if not outside else
               f"; the C V f cross-check OUTSIDE its range in {len(outside)} of {len(cv)} rows")
    status += "; sign-off: " + signoff_said(signoff)
    out = header("frame_timing", first_paragraph(ft_module.__doc__))
    out += [f"Status: {status}", ""]
    out += ports_section(cell, ft_module.LOADS_ASSUMED_F)
    out += layout_section(cell, layout, signoff, ids)
    out += ["", "## Timing diagram", "", "From the cell's source (orsum.cells.frame_timing), verbatim:", "",
            legend, "", "```", diagram.rstrip("\n"), "```", "", notes]
    out += ["", "## Loads assumed per output", "",
            "What the output drivers are sized for and the timing bench puts on each output (to VSS); assumed, "
            "to be checked against the channel slice's extraction.", ""]
    out += table(("output", "load (fF)"), [(p, f"{ft_module.LOADS_ASSUMED_F[p] * 1e15:g}")
                                          for p in cell.PORTS if p in ft_module.LOADS_ASSUMED_F])
    out += ["", "## Worst over the corners (at f_CLK)", "",
            f"Per view, over the corners of the specification (section 4) at {F_CLK_HZ / 1e6:g} MHz; the margin "
            "run is in the table below.", ""]
    out += table(("view", "figure", "value", "at"), frame_timing_worst(timing, ids))
    out += ["", "## Timing per view and corner", "",
            "Least non-overlap gap of S1..S7, least sampling-phase width, least step of each ordered list of the "
            "diagram (bank select, averaging, comparator, reset), least setup and hold margin of the seven BIT "
            "outputs at the sampling edges (S_n falling), least break-before-make dead time of BIT/BITB, the "
            "pattern mismatches of the seven phases together, and the supply currents. The margin run is the "
            "row marked (margin).", ""]
    out += _timing_table(timing, ids, FT_COLUMNS,
                         (("pattern mismatches", lambda t: str(mismatches(t))),
                          ("checks failed", lambda t: f"{t.fig('checks_failed'):g}"),
                          ("I_frame_timing (µA)", lambda t: ua(t.fig("I_frame_timing_A"))),
                          ("greatest LFSR current (µA)", lambda t: ua(t.fig("I_lfsr_max_A"))),
                          ("gap target (ns)", lambda t: ns(t.fig("gap_target_s")))))
    out += cv_section(cv, ids, [c for c, _ in CV_CELLS])
    out += failures_section(timing, ids)
    out += conditions([t.record for t in timing])
    out += not_run_timing(timing, ids, _unread_lines(build_root, ["frame_timing"],
                                                [layout, *(t.record for t in timing), *(r.check for r in cv)]))
    out += ids.section()
    return "\n".join(out) + "\n"


# -------------------------------------------------------------------------------------------------- LFSR
def lfsr_worst(timing: Sequence[TimingRun], phase: int, ids: RunIds) -> list[list[str]]:
    rows = []
    for view in VIEWS:
        runs = [t for t in timing if t.view == view and not t.margin]
        for label, name in (("least setup", "setup"), ("least hold", "hold"), ("least dead time", "dead_time")):
            v, t = least([(t.fig(f"{name}_min_p{phase}_s"), t) for t in runs], label)
            rows.append([view, label, f"{ns(v)} ns", _at(t, ids)])
        v, t = greatest([(t.fig(f"I_lfsr_p{phase}_A"), t) for t in runs], "LFSR current")
        rows.append([view, f"greatest I_lfsr_p{phase}", f"{ua(v)} µA", _at(t, ids)])
        rows.append([view, "pattern mismatches, total",
                     str(sum(int(t.fig(f"pattern_mismatches_p{phase}")) for t in runs)),
                     ", ".join(ids(t.record) for t in runs)])
    return rows


def render_lfsr(build_root: Path, phase: int) -> str:
    name = f"lfsr_p{phase}"
    cell = lfsr_module.LfsrCell(phase=phase)
    timing = read_timing_all(build_root)
    cv = read_cv(build_root, timing)
    layout = read_layout(build_root, name)
    signoff = read_signoff(build_root, name, layout)
    ids = RunIds([layout, *(t.record for t in timing), *(r.check for r in cv if r.cell == name)])
    loads = {"BIT": lfsr_module.LOAD_ASSUMED_F, "BITB": lfsr_module.LOAD_ASSUMED_F}
    bits = lfsr_module.expected_bits(phase, BITS_SHOWN)
    mism = sum(int(t.fig(f"pattern_mismatches_p{phase}")) for t in timing)
    failed = sum(len(t.failures) for t in timing)
    out = header(name, first_paragraph(lfsr_module.__doc__))
    pattern = ("matched the model's sequence at every sampling edge in all " if not mism else
               f"MISSED the model's sequence at {mism} sampling edge(s) (the table below) in the ")
    out += [f"Status: phase {phase}'s BIT {pattern}{len(timing)} timing runs read; "
            + ("every check of the timing deck passed" if not failed else
               f"{failed} failed check(s) of the timing deck (frame timing and the seven LFSRs), listed below")
            + "; sign-off: " + signoff_said(signoff),
            ""]
    out += ["## Phase and load", "",
            f"- Channel phase: {phase} (the model's sequence delayed by {phase} slots: row {phase} of S).",
            f"- RESET loads x1 x2 x3 = {' '.join(map(str, cell.load_bits))}; the first falling CLK edge after RESET "
            "advances the register once.",
            f"- Bits expected on BIT in slots 1 .. {BITS_SHOWN} after RESET (1: s = -1, the mixer swaps INP and "
            f"INN): {' '.join(map(str, bits))}.",
            f"- Load assumed on each output: {lfsr_module.LOAD_ASSUMED_F * 1e15:g} fF to VSS (four mixer switches "
            "and wiring), to be checked against the channel slice's extraction.", ""]
    out += ["Which flip-flop output carries each stage (every register bit is the dff, reset to 0; a stage "
            "loaded with 1 is taken from QN):", ""]
    out += table(("stage", "loaded at RESET", "carried by", "complement on"),
                 [(f"x{i}", str(b), x, xn) for i, (b, (x, xn)) in
                  enumerate(zip(cell.load_bits, cell.stage_nets()), start=1)])
    out += [""] + ports_section(cell, loads)
    out += layout_section(cell, layout, signoff, ids)
    out += ["", "## Worst over the corners (at f_CLK)", "",
            f"Per view, over the corners of the specification (section 4) at {F_CLK_HZ / 1e6:g} MHz, from the "
            "timing bench, which runs the frame timing and all seven LFSRs in one deck.", ""]
    out += table(("view", "figure", "value", "at"), lfsr_worst(timing, phase, ids))
    out += ["", f"## Phase {phase} per view and corner", "",
            "BIT against the model's bits at each sampling edge (S_n falling), the least setup and hold margin "
            "of BIT/BITB edges around those edges, the least break-before-make dead time, this LFSR's supply "
            "current, and the checks failed in the whole deck. The margin run is the row marked (margin).", ""]
    out += _timing_table(timing, ids, (("least setup (ns)", f"setup_min_p{phase}_s"),
                                       ("least hold (ns)", f"hold_min_p{phase}_s"),
                                       ("least dead time (ns)", f"dead_time_min_p{phase}_s")),
                         (("pattern mismatches", lambda t: f"{t.fig(f'pattern_mismatches_p{phase}'):g}"),
                          (f"I_lfsr_p{phase} (µA)", lambda t: ua(t.fig(f"I_lfsr_p{phase}_A"))),
                          ("checks failed (deck)", lambda t: f"{t.fig('checks_failed'):g}")))
    out += cv_section(cv, ids, [name])
    out += failures_section(timing, ids)
    out += conditions([t.record for t in timing])
    out += not_run_timing(timing, ids, _unread_lines(build_root, [name], [layout]))
    out += ids.section()
    return "\n".join(out) + "\n"


# --------------------------------------------------------------------------------------------------- dff
def dff_range(runs: Sequence[DffRun], view: str, key: str, ids: RunIds) -> tuple[str, str]:
    """The least and greatest of one figure over the corners of a view that measured it."""
    items = [(r.record.figures[key], r) for r in runs if r.view == view and key in r.record.figures]
    lo, rlo = least(items, key)
    hi, rhi = greatest(items, key)
    unit = rlo.record.units[key]
    return (f"{eng(lo, unit)} ({rlo.corner.name}, {ids(rlo.record)})",
            f"{eng(hi, unit)} ({rhi.corner.name}, {ids(rhi.record)})")


NOT_MEASURED = "not measured at this corner"


def render_dff(build_root: Path) -> str:
    cell = dff_module.DffCell()
    runs = read_dff(build_root)
    layout = read_layout(build_root, "dff")
    signoff = read_signoff(build_root, "dff", layout)
    ids = RunIds([layout, *(r.record for r in runs)])
    failed = [(r, x) for r in runs for x in r.failures]
    counted = [r for r in runs if "checks_failed" in r.record.figures]
    out = header("dff", first_paragraph(dff_module.__doc__))
    if not counted:
        checks = ""
    elif not failed:
        checks = f" The dff bench's checks: every one passed in the {len(counted)} runs that count them."
    else:
        checks = f" The dff bench's checks: {len(failed)} failed (listed below)."
    out += ["Status: sign-off: " + signoff_said(signoff) + checks
            + " Every figure is printed as its record holds it, in the record's unit.", ""]
    out += ports_section(cell, {})
    out += layout_section(cell, layout, signoff, ids)
    out += ["", "## dff bench per view and corner", "",
            "Every figure of the dff records, per corner of the specification (section 4), with the least and "
            "greatest over the corners that measured it.", ""]
    corners = list(spec_corners())
    partial: list[str] = []
    for view in VIEWS:
        by = {r.corner.name: r.record for r in runs if r.view == view}
        keys = sorted({k for b in by.values() for k in b.figures})
        rows = []
        for key in keys:
            lo, hi = dff_range(runs, view, key, ids)
            have = [c.name for c in corners if key in by[c.name].figures]
            if len(have) < len(corners):
                partial.append(f"- {key} at {view}: measured at {', '.join(have)} only.")
            rows.append([key, *(eng(by[c.name].figures[key], by[c.name].units[key]) if key in by[c.name].figures
                                else NOT_MEASURED for c in corners), lo, hi])
        rows.append(["run", *(ids(by[c.name]) for c in corners), "", ""])
        out += [f"### {view}", ""]
        out += table(("figure", *(c.name for c in corners), "least", "greatest"), rows) + [""]
    out.pop()
    if counted:
        out += ["", "## Failed checks of the dff bench", ""]
        out += [f"- {ids(r.record)} ({r.view}, {r.corner.name}): {x}" for r, x in failed] or [
            "None: checks_failed is 0 in every dff record read and every failures list is empty."]
    out += conditions([r.record for r in runs])
    out += ["", "## What was not run", "",
            "- The C-only extraction (extracted_c) is not simulated for the timing cells, the dff among them.",
            "- No Monte Carlo (local mismatch) run of the dff.",
            *partial,
            *_unread_lines(build_root, ["dff"], [layout, *(r.record for r in runs)])]
    out += ids.section()
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------------------------- command
def render(build_root: Path, cell: str) -> str:
    if cell == "frame_timing":
        return render_frame_timing(build_root)
    if cell == "dff":
        return render_dff(build_root)
    if cell in LFSR_CELLS:
        return render_lfsr(build_root, int(cell.removeprefix("lfsr_p")))
    raise LogicDatasheetError(f"{cell!r} is not a logic cell (known: {', '.join(LOGIC_CELLS)})")


def write_datasheets(build_root: Path, out: Path, cells: Sequence[str]) -> list[Path]:
    """Every page rendered before any is written: one broken record writes none."""
    texts = {Path(out) / f"{c}.md": render(build_root, c) for c in cells}
    return [write_atomic(p, t) for p, t in texts.items()]


def main(argv: Sequence[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m orsum.spec.logic_datasheet", description=__doc__.split("\n\n")[0])
    ap.add_argument("--build-root", required=True, type=Path)
    ap.add_argument("--out", required=True, type=Path)
    ap.add_argument("--cell", action="append", default=None,
                    help=f"cell to write (repeatable; default every logic cell: {', '.join(LOGIC_CELLS)})")
    args = ap.parse_args(argv)
    try:
        paths = write_datasheets(args.build_root, args.out, args.cell or list(LOGIC_CELLS))
    except (LogicDatasheetError, CornerError, SpecError) as exc:
        print(f"logic_datasheet: cannot write: {exc}", file=sys.stderr)
        return 2
    for p in paths:
        print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
