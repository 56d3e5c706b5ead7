"""Magic sign-off DRC of one GDS cell.

Command (tool facts, Magic DRC):
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tcl/drc.tcl </dev/null
with PDK_ROOT exported and HOME set. The script (tcl/drc.tcl) checks the GDS file exists, reads it,
checks the cell exists after the read (Magic makes an empty cell otherwise) and holds paint, sets
`drc style drc(full)` and confirms it, runs `drc check` + `drc catchup`, counts the boxes of
`drc listall why`, writes a report (rule -> count, boxes) and exits with its own status, because Magic
itself exits 0 even when a script fails.

Facts relied on: `gds read` of a bad file only prints "Error while reading cell" and leaves a partial
cell (seen on a truncated file), so the log is searched for it; a crash (negative return code or 128+N)
and a missing or unfinished report are failures.

Terms: tool_found, kit, input_gds, cell_in_gds (gdstk pre-check), exit_status (script status, 0 = clean),
gds_read_clean, cell_found, cell_has_shapes, style_full, report_complete, boxes (count, must be 0).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from orsum.pdk.sky130 import magicrc
from orsum.signoff.runner import (check_cell_name, gds_input_terms, locate_tool, magic_status, record,
                                  remove_old, run_tool, tool_env, verdict_path)
from orsum.signoff.verdict import SignoffError, Term, Verdict

TOOL = "magic-drc"
TCL_DIR = Path(__file__).resolve().parent / "tcl"

# Script statuses (tcl/common.tcl).
STATUS_TEXT = {0: "clean", 1: "violations", 2: "no GDS file", 3: "gds read failed", 4: "cell not found",
               5: "cell empty", 6: "style not drc(full)", 7: "output missing", 9: "Tcl error"}

_READ_ERROR_RE = re.compile(r"^Error while reading cell.*$", re.M)


@dataclass
class MagicDrcReport:
    cell: str
    style: str
    unit_um: float
    rules: dict[str, int] = field(default_factory=dict)
    boxes: dict[str, list[tuple[float, float, float, float]]] = field(default_factory=dict)
    total: int = 0


def parse_report(path: Path) -> MagicDrcReport:
    """Read the script's report; raise SignoffError if it is missing, unfinished or inconsistent."""
    path = Path(path)
    if not path.is_file():
        raise SignoffError(f"no Magic DRC report {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "orsum-magic-drc\t1":
        raise SignoffError(f"{path}: not a Magic DRC report of this project")
    if lines[-1] != "end":
        raise SignoffError(f"{path}: report unfinished (no end line)")
    head: dict[str, str] = {}
    rules: dict[str, int] = {}
    boxes: dict[str, list[tuple[float, float, float, float]]] = {}
    current: str | None = None
    total: int | None = None
    unit = None
    for number, line in enumerate(lines[1:-1], start=2):
        parts = line.split("\t")
        try:
            if parts[0] in ("cell", "style"):
                head[parts[0]] = parts[1]
            elif parts[0] == "unit_um":
                # Magic prints the unit in single precision (0.004999999888): round to 1e-9 um.
                unit = round(float(parts[1]), 9)
            elif parts[0] == "rule":
                current = parts[2]
                rules[current] = rules.get(current, 0) + int(parts[1])
                boxes.setdefault(current, [])
            elif parts[0] == "box" and current is not None and unit is not None:
                x1, y1, x2, y2 = (round(float(v) * unit, 6) for v in parts[1:5])
                boxes[current].append((x1, y1, x2, y2))
            elif parts[0] == "total":
                total = int(parts[1])
            else:
                raise ValueError("unknown line")
        except (IndexError, ValueError) as exc:
            raise SignoffError(f"{path}:{number}: cannot read line {line!r} ({exc})") from exc
    if total is None or unit is None or "cell" not in head or "style" not in head:
        raise SignoffError(f"{path}: header or total missing")
    counted = sum(len(b) for b in boxes.values())
    if counted != total or sum(rules.values()) != total:
        raise SignoffError(f"{path}: total {total} disagrees with {counted} box lines")
    return MagicDrcReport(cell=head["cell"], style=head["style"], unit_um=unit, rules=rules, boxes=boxes,
                          total=total)


def run_magic_drc(gds: Path | str, cell: str, run_dir: Path | str, always_run: bool = False,
                  hang_guard_s: float | None = None) -> Verdict:
    """DRC one cell of a GDS file with Magic; every failure to run is a failing term."""
    check_cell_name(cell)
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / f"{cell}.magic_drc.txt"
    log = run_dir / f"{cell}.magic_drc.log"
    remove_old(verdict_path(run_dir, TOOL, cell), report, log, Path(f"{report}.part"))

    terms: dict[str, Term] = {}
    messages: list[str] = []

    def done() -> Verdict:
        return record(Verdict.build(TOOL, cell, terms, messages, report), run_dir)

    exe, rc_path = locate_tool("magic", magicrc, terms, messages)
    input_ok = gds_input_terms(gds, cell, terms)
    if exe is None or rc_path is None or not (input_ok or always_run):
        terms["boxes"] = "not run"
        return done()

    env = tool_env(run_dir)
    env.update(ORSUM_TCL_DIR=str(TCL_DIR), ORSUM_GDS=str(gds), ORSUM_CELL=cell, ORSUM_REPORT=str(report))
    run = run_tool([exe, "-dnull", "-noconsole", "-rcfile", str(rc_path), str(TCL_DIR / "drc.tcl")],
                   cwd=run_dir, env=env, log=log, hang_guard_s=hang_guard_s)

    status, terms["exit_status"], script_messages = magic_status(run)
    messages.extend(script_messages)
    if status not in (None, 0, 1):
        messages.append(f"script status {status}: {STATUS_TEXT.get(status, 'unknown')}")

    read_errors = _READ_ERROR_RE.findall(run.output)
    terms["gds_read_clean"] = not read_errors and status != 3
    messages.extend(read_errors[:5])
    loaded = f"ORSUM_LOADED {cell}" in run.output.splitlines()
    reached = status in (0, 1)
    terms["cell_found"] = loaded or status == 5
    terms["cell_has_shapes"] = loaded
    terms["style_full"] = reached

    try:
        parsed = parse_report(report)
    except SignoffError as exc:
        terms["report_complete"] = False
        terms["boxes"] = "no readable report"
        messages.append(str(exc))
        return done()
    terms["report_complete"] = True
    if parsed.style != "drc(full)":
        terms["style_full"] = False
        messages.append(f"report style {parsed.style}")
    if parsed.cell != cell:
        terms["cell_found"] = False
        messages.append(f"report names cell {parsed.cell}")
    terms["boxes"] = parsed.total
    if reached and (parsed.total == 0) != (status == 0):
        terms["report_complete"] = False
        messages.append(f"script status {status} disagrees with {parsed.total} boxes")
    for rule, count in sorted(parsed.rules.items(), key=lambda kv: -kv[1]):
        messages.append(f"{count} x {rule}")
    return done()
