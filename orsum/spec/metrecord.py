"""The committed record of met rows (cell, row, view) and the gate that holds it.

A row once met stays met: `check` fails (exit 1) when any recorded row is now missed, including when its
records are missing. `update` only adds rows newly met on a gating view (schematic, R+C extraction, or
the layout for area); it never removes an entry, so dropping one is a visible hand edit of the record.

    python3 -m orsum.spec.metrecord check  --results build/
    python3 -m orsum.spec.metrecord update --results build/

Exit 0: gate holds (update: record written); 1: a recorded row is missed; 2: an input is missing or garbled.
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from orsum.sim.results import BenchResult
from orsum.spec.check import (CELL_ROWS, INPUT_ERRORS, RESULT_GLOB, CellClaim, CheckError, check_cell, load)
from orsum.spec.specification import REPO_ROOT, Specification
from orsum.views.atomic import write_atomic

DEFAULT_RECORD = REPO_ROOT / "orsum" / "spec" / "met_rows.json"
ABOUT = ("Rows met at a gating view (cell, row, view), held by `python3 -m orsum.spec.metrecord check`. "
         "`update` only adds entries; removing one is a visible hand edit.")


@dataclass(frozen=True, order=True)
class MetEntry:
    cell: str
    row: str
    view: str


def read_record(path: Path | str, spec: Specification, claims: dict[str, CellClaim] | None = None
                ) -> list[MetEntry]:
    claims = CELL_ROWS if claims is None else claims
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"met-row record {path} is missing")
    text = path.read_text(encoding="utf-8")
    if not text.strip():
        raise CheckError(f"met-row record {path} is empty")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as exc:
        raise CheckError(f"met-row record {path} is garbled: {exc}") from exc
    if not isinstance(data, dict) or set(data) != {"about", "met"} or not isinstance(data["met"], list):
        raise CheckError(f"met-row record {path} must be an object with keys 'about' and 'met' (a list)")
    out: list[MetEntry] = []
    for e in data["met"]:
        if not isinstance(e, dict) or set(e) != {"cell", "row", "view"} or not all(
                isinstance(v, str) for v in e.values()):
            raise CheckError(f"met-row record {path}: entry {e!r} needs exactly string cell, row, view")
        entry = MetEntry(e["cell"], e["row"], e["view"])
        row = spec.row(entry.row)
        if not row.binding:
            raise CheckError(f"met-row record {path}: {entry} is a stretch row, which has no verdict")
        if entry.cell not in claims or entry.row not in claims[entry.cell].rows:
            raise CheckError(f"met-row record {path}: cell {entry.cell!r} does not claim row {entry.row}")
        views = ("layout",) if row.scope.layout else spec.signoff_views
        if entry.view not in views:
            raise CheckError(f"met-row record {path}: {entry}: view must be one of {views}")
        if entry in out:
            raise CheckError(f"met-row record {path}: {entry} twice")
        out.append(entry)
    return out


def met_now(spec: Specification, records: Sequence[BenchResult], cells: Sequence[str],
            claims: dict[str, CellClaim] | None = None) -> dict[MetEntry, str]:
    """Every (cell, binding row, gating view) -> 'met' or the reason it is not."""
    claims = CELL_ROWS if claims is None else claims
    out: dict[MetEntry, str] = {}
    for cell in cells:
        report = check_cell(spec, cell, records, claims)
        for r in report.rows:
            if not r.row.binding:
                continue
            for v in r.views:
                if v.gating:
                    out[MetEntry(cell, r.row.id, v.view)] = ("met" if v.met else
                                                             f"{v.status}: " + "; ".join(v.problems()))
    return out


def gate(spec: Specification, records: Sequence[BenchResult], entries: Sequence[MetEntry],
         claims: dict[str, CellClaim] | None = None) -> list[str]:
    """Failures: recorded rows that are not met now (an empty list means the gate holds)."""
    now = met_now(spec, records, sorted({e.cell for e in entries}), claims)
    return [f"MISSED {e.cell} {e.row} {e.view}: {now[e]}" for e in entries if now[e] != "met"]


def update(path: Path | str, spec: Specification, records: Sequence[BenchResult], entries: Sequence[MetEntry],
           claims: dict[str, CellClaim] | None = None) -> list[MetEntry]:
    """Add rows met now to the record (never removes one); returns the added entries."""
    claims = CELL_ROWS if claims is None else claims
    cells = sorted({r.cell for r in records if r.cell in claims})
    now = met_now(spec, records, cells, claims)
    added = sorted(e for e, state in now.items() if state == "met" and e not in entries)
    if added:
        keep = sorted(set(entries) | set(added))
        data = {"about": ABOUT, "met": [{"cell": e.cell, "row": e.row, "view": e.view} for e in keep]}
        write_atomic(Path(path), json.dumps(data, indent=1, ensure_ascii=False) + "\n")
    return added


def main(argv: Sequence[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m orsum.spec.metrecord", description=__doc__.split("\n\n")[0])
    ap.add_argument("action", choices=("check", "update"))
    ap.add_argument("--results", action="append", required=True, type=Path)
    ap.add_argument("--pattern", default=RESULT_GLOB)
    ap.add_argument("--spec", type=Path, default=None)
    ap.add_argument("--record", type=Path, default=DEFAULT_RECORD)
    args = ap.parse_args(argv)
    try:
        spec, records = load(args.spec, args.results, args.pattern)
        entries = read_record(args.record, spec)
        if args.action == "update":
            for e in update(args.record, spec, records, entries):
                print(f"added {e.cell} {e.row} {e.view}")
            entries = read_record(args.record, spec)
        missed = gate(spec, records, entries)
    except INPUT_ERRORS as exc:
        print(f"metrecord: cannot run: {exc}", file=sys.stderr)
        return 2
    for line in missed:
        print(line)
    print(f"met-row gate: {len(entries)} recorded, {len(missed)} missed")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
