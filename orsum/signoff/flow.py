"""Sign-off of one generated cell: Magic DRC, KLayout DRC, Magic extraction (LVS, C, R+C), Netgen LVS,
and the layout figures (area from the prBoundary), each a gate.

  python3 -m orsum.signoff.flow --cell spine --build build/spine

Reads build/<cell>/<cell>.gds and build/<cell>/<cell>.spice (the generator's views), writes every report
under build/<cell>/signoff/, copies the extracted netlists to build/<cell>/<cell>.{lvs,pex_c,pex_rc}.spice
for the benches, writes the layout record build/<cell>/results/layout/layout-layout.result.json, and a
summary build/<cell>/signoff/summary.json. Exit status 1 when any gate fails, 2 when an input is missing;
the reason of every failed gate is printed.

The extracted netlists of an earlier run are deleted before anything runs, and the summary records the
SHA-256 of the GDS, the schematic and each extracted netlist: require_current_extraction() lets the
benches simulate an extraction only when the last sign-off passed every gate on the views as they are now.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Sequence

import gdstk

from orsum.pdk.layers import LAYERS
from orsum.sim.results import BenchResult, Run
from orsum.signoff.extract import extract
from orsum.signoff.klayout_drc import run_klayout_drc
from orsum.signoff.lvs import run_lvs
from orsum.signoff import parasitics
from orsum.signoff.magic_drc import run_magic_drc
from orsum.signoff.verdict import SignoffError, Verdict
from orsum.benches.common import source_commit
from orsum.views.atomic import write_atomic

GATES = ("magic_drc", "klayout_drc", "extract", "lvs", "layout")
EXTRACTED = {"lvs": "lvs", "c": "pex_c", "rc": "pex_rc"}          # extraction view -> netlist suffix


def sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def summary_path(build: Path) -> Path:
    return Path(build) / "signoff" / "summary.json"


def require_current_extraction(netlist: Path | str, cell: str) -> None:
    """Raise SignoffError unless `netlist` is an extracted netlist that the last sign-off of its build
    folder wrote, with every gate passed, from the GDS and schematic that are there now."""
    netlist = Path(netlist).resolve()
    build = netlist.parent
    path = summary_path(build)
    if not path.is_file():
        raise SignoffError(f"{netlist}: no sign-off summary {path}: run `make signoff` first")
    try:
        data = json.loads(path.read_text())
        failed = [g for g in GATES if not data[g]["passed"]]
        stamps = data["stamps"]
    except (json.JSONDecodeError, KeyError, TypeError) as exc:
        raise SignoffError(f"{path}: garbled sign-off summary ({exc})") from exc
    if failed:
        raise SignoffError(f"{netlist}: the last sign-off of {cell} failed {', '.join(failed)}; its extraction "
                           "is not simulated")
    for name in (f"{cell}.gds", f"{cell}.spice", netlist.name):
        now = build / name
        if name not in stamps:
            raise SignoffError(f"{netlist}: the last sign-off did not produce or read {name}")
        if not now.is_file() or sha256(now) != stamps[name]:
            raise SignoffError(f"{now} is not the file the last sign-off of {cell} read or wrote: run "
                               "`make signoff` again before the benches")


def boundary_area_mm2(gds: Path, cell: str) -> float:
    """Area of the cell's prBoundary (235/4): the specification's area row is the prBoundary's."""
    layer, datatype = LAYERS["prBoundary"].spec
    lib = gdstk.read_gds(str(gds))
    cells = [c for c in lib.top_level() if c.name == cell] or [c for c in lib.cells if c.name == cell]
    if not cells:
        raise SignoffError(f"{gds}: no cell {cell}")
    shapes = [p for p in cells[0].get_polygons(layer=layer, datatype=datatype)]
    if len(shapes) != 1:
        raise SignoffError(f"{gds}:{cell}: expected one prBoundary shape on {layer}/{datatype}, found {len(shapes)}")
    return abs(shapes[0].area()) * 1e-6   # um^2 -> mm^2


def _mirror_nets(cell: str) -> dict[str, str] | None:
    """The registered cell's P/N net mirror map; None for a cell the registry does not hold (test cells).
    Every registered cell defines one (tests/test_signoff_parasitics.py holds that)."""
    from orsum.cells.registry import CELLS, cell_class
    if cell not in CELLS:
        return None
    mirror = getattr(cell_class(cell)(), "mirror_nets", None)
    return None if mirror is None else dict(mirror)


def run(cell: str, build: Path, threads: int = 2, views: tuple[str, ...] = tuple(EXTRACTED)) -> dict[str, Verdict]:
    """Every gate on one cell. `views`: the extractions to make (default all three; the fault tests, which
    judge DRC and LVS only, ask for the LVS netlist alone, and the benches then refuse the build)."""
    if "lvs" not in views or any(v not in EXTRACTED for v in views):
        raise SignoffError(f"extraction views {views}: choose from {tuple(EXTRACTED)}, the LVS netlist always")
    gds, schematic = build / f"{cell}.gds", build / f"{cell}.spice"
    for path in (gds, schematic):
        if not path.is_file():
            raise FileNotFoundError(f"sign-off input missing: {path} (run `make views CELL={cell}` first)")
    out = build / "signoff"
    # An extraction of an earlier run must not outlive this one (the benches would simulate it).
    for suffix in EXTRACTED.values():
        (build / f"{cell}.{suffix}.spice").unlink(missing_ok=True)
    summary_path(build).unlink(missing_ok=True)
    with ThreadPoolExecutor(max_workers=max(1, threads)) as pool:
        magic = pool.submit(run_magic_drc, gds, cell, out / "magic_drc")
        klayout = pool.submit(run_klayout_drc, gds, cell, out / "klayout_drc")
        extraction = extract(gds, cell, out / "extract", views=views)
        verdicts = {"magic_drc": magic.result(), "klayout_drc": klayout.result(), "extract": extraction.verdict}
    if extraction.verdict.passed:
        for view in views:
            shutil.copyfile(extraction.netlist(view), build / f"{cell}.{EXTRACTED[view]}.spice")
        verdicts["lvs"] = run_lvs(build / f"{cell}.lvs.spice", schematic, cell, out / "lvs")
    else:
        verdicts["lvs"] = Verdict.build("netgen-lvs", cell, {"layout_netlist": "not extracted"},
                                        ["extraction failed, so LVS could not run"])
    record_path = build / "results" / "layout" / "layout-layout.result.json"
    record_path.unlink(missing_ok=True)              # a stale area record must not outlive a failed read
    try:
        area: float | None = boundary_area_mm2(gds, cell)
        verdicts["layout"] = Verdict.build("layout", cell, {"prBoundary": True}, [f"area {area:.6g} mm²"])
    except Exception as exc:                         # gdstk raises plain errors on a broken file
        area = None
        verdicts["layout"] = Verdict.build("layout", cell, {"prBoundary": f"not read: {exc}"})
    if area is not None:
        record = BenchResult(cell=cell, run=Run(bench="layout", corner="layout", models="-", temp_c=27.0, vdd=1.8,
                                                view="layout", seed=None, runs=1, commit=source_commit(),
                                                library="-"),
                             figures={"area_mm2": area}, units={"area_mm2": "mm²"})
        record.write(record_path)
    pairs_path = build / "results" / "layout" / f"{parasitics.BENCH}-layout.result.json"
    pairs_path.unlink(missing_ok=True)
    mirror = _mirror_nets(cell)
    if extraction.verdict.passed and mirror is not None and "c" in views:
        figs, pairing = parasitics.figures(build / f"{cell}.pex_c.spice", mirror)
        units = {k: "F" for k in figs}
        units["pairs"] = "; ".join(f"{a}={b}" for a, b in pairing)
        units["notes"] = ("capacitance between named nets of the C-only extraction (cthresh 0), each pair beside "
                          "its mirror image (P and N halves)")
        BenchResult(cell=cell, run=Run(bench=parasitics.BENCH, corner="layout", models="-", temp_c=27.0, vdd=1.8,
                                       view="layout", seed=None, runs=1, commit=source_commit(), library="-"),
                    figures=figs, units=units).write(pairs_path)
    summary: dict = {name: {"passed": v.passed, "failed_terms": v.failed_terms(), "report": str(v.report),
                            "messages": v.messages[:20]} for name, v in verdicts.items()}
    summary["area_mm2"] = area
    summary["extraction_views"] = list(views)
    summary["stamps"] = {p.name: sha256(p) for p in [gds, schematic] + [build / f"{cell}.{s}.spice" for s in
                                                                       EXTRACTED.values()] if p.is_file()}
    write_atomic(out / "summary.json", json.dumps(summary, indent=1, sort_keys=True) + "\n")
    return verdicts


def main(argv: Sequence[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m orsum.signoff.flow", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--build", required=True, type=Path)
    ap.add_argument("--threads", type=int, default=2)
    ap.add_argument("--views", default=",".join(EXTRACTED),
                    help="extractions to make, comma separated (default lvs,c,rc; lvs is always made)")
    args = ap.parse_args(argv)
    try:
        verdicts = run(args.cell, args.build, args.threads, tuple(v.strip() for v in args.views.split(",")))
    except (FileNotFoundError, SignoffError) as exc:
        print(f"signoff: {exc}")
        return 2
    for v in verdicts.values():
        print(v.summary())
        if not v.passed:
            for term in v.failed_terms():
                print(f"    {term}: {v.terms[term]}")
            for m in v.messages[:10]:
                print(f"    {m}")
    return 0 if all(v.passed for v in verdicts.values()) else 1


if __name__ == "__main__":
    raise SystemExit(main())
