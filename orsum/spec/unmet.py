"""THE one list of what is not met (specification, section 8).

Every line starts with `UNMET`; a final line gives the count. It names:
- every binding row a cell claims that is not met on a gating view (schematic, R+C extraction, or the
  layout for area), with its worst and best figure and the run that made each, and each missing corner;
- every row that no built cell has measured yet (stretch rows included: they must be measured and printed);
- every slice row measured only on part of the slice (e.g. on the spine);
- every cell, bench, proof (section 5) and fault (section 7) of the inventory that the registry does not
  list as built.

    python3 -m orsum.spec.unmet --results build/ [--results DIR ...]

Exit 0 when the list could be computed (it may be non-empty); 2 when an input is missing or garbled
(specification, a result file, the registry, or a false 'built' claim).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path
from typing import Sequence

from orsum.sim.results import BenchResult
from orsum.spec.check import (CELL_ROWS, INPUT_ERRORS, RESULT_GLOB, CellClaim, CellReport, Measurement,
                              RowResult, check_all, find_result_files, load)
from orsum.spec.registry import Item, RegistryError, load_registry
from orsum.spec.specification import Specification, SpecRow

KIND_WORD = {"cells": "cell", "benches": "bench", "proofs": "proof", "faults": "fault"}


def _fig(row: SpecRow, m: Measurement | None, corner: str | None) -> str:
    if m is None:
        return "none"
    return f"{row.limit.display(m.value)} at {corner} [{m.run.label()}]"


def _head(row: SpecRow) -> str:
    return f"UNMET row {row.id} ({row.kind}, {row.limit.text})"


def row_lines(spec: Specification, reports: Sequence[CellReport],
              claims: dict[str, CellClaim] | None = None) -> list[str]:
    claims = CELL_ROWS if claims is None else claims
    lines: list[str] = []
    for row in spec.rows:
        results: list[RowResult] = [rep.row(row.id) for rep in reports if row.id in rep.claim.rows]
        measured = [r for r in results if r.measured]
        if not measured:
            who = ", ".join(c for c, cl in sorted(claims.items()) if row.id in cl.rows) or "no cell"
            lines.append(f"{_head(row)}: not measured by any built cell (claimed by: {who}; "
                         f"records with its figure: none)")
            continue
        if not row.binding:
            continue    # stretch: measured and printed in the datasheet, gates nothing
        for r in results:
            for v in r.views:
                if not v.gating or v.met:
                    continue
                lines.append(f"{_head(row)} cell {r.cell} view {v.view}: {v.status}; worst "
                             f"{_fig(row, v.worst, v.worst_corner)}; best {_fig(row, v.best, v.best_corner)}; "
                             + "; ".join(v.problems()))
        if all(r.partial for r in measured):
            state = ", ".join(f"{r.cell} {'met' if r.met else 'not met'}" for r in measured)
            lines.append(f"{_head(row)}: measured only on part of the channel slice ({state}); no whole-slice "
                         "cell has measured it")
    return lines


def inventory_lines(items: Sequence[Item]) -> list[str]:
    out = []
    for it in items:
        if it.built:
            continue
        title = it.title if len(it.title) <= 90 else it.title[:87] + "..."
        name = f"{it.id} \"{title}\"" if it.kind in ("proofs", "faults") else f"\"{it.id}\""
        out.append(f"UNMET {KIND_WORD[it.kind]} {name}: not built (registry lists nothing)")
    return out


def unmet_list(spec: Specification, records: Sequence[BenchResult], items: Sequence[Item],
               claims: dict[str, CellClaim] | None = None) -> tuple[list[str], list[str]]:
    """(UNMET lines, notes). Notes name cells whose records no claim table reads."""
    reports, unclaimed = check_all(spec, records, claims)
    lines = row_lines(spec, reports, claims) + inventory_lines(items)
    notes = [f"note: records of cell {c!r} are not judged: no row claim table for it" for c in unclaimed]
    return lines, notes


def render(lines: Sequence[str]) -> str:
    return "\n".join(list(lines) + [f"unmet total: {len(lines)}"]) + "\n"


def main(argv: Sequence[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m orsum.spec.unmet", description=__doc__.split("\n\n")[0])
    ap.add_argument("--results", action="append", required=True, type=Path,
                    help="folder searched recursively for result files, or one result file (repeatable)")
    ap.add_argument("--pattern", default=RESULT_GLOB, help=f"result file name pattern (default {RESULT_GLOB})")
    ap.add_argument("--spec", type=Path, default=None, help="specification (default docs/specification.md)")
    ap.add_argument("--registry", type=Path, default=None, help="registry (default orsum/spec/built.toml)")
    ap.add_argument("--repo", type=Path, default=None, help="repository root for registry claims")
    args = ap.parse_args(argv)
    try:
        spec, records = load(args.spec, args.results, args.pattern)
        items = load_registry(spec, args.registry, args.repo)
        lines, notes = unmet_list(spec, records, items, CELL_ROWS)
        n = len(find_result_files(args.results, args.pattern))
        notes.append(f"note: read {n} result files ({args.pattern}) under " + ", ".join(map(str, args.results)))
    except (*INPUT_ERRORS, RegistryError) as exc:
        print(f"unmet: cannot compute the list: {exc}", file=sys.stderr)
        return 2
    for n in notes:
        print(n, file=sys.stderr)
    sys.stdout.write(render(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
