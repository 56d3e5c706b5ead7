"""KLayout sign-off DRC of one GDS cell with the kit's sky130A_mr.drc deck.

Command (tool facts, KLayout DRC; options read from the deck, release 2024.2.11_01.09):
    klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=ABS.gds
            -rd report=ABS.lyrdb -rd top_cell=CELL -rd feol=1 -rd beol=1 -rd offgrid=1
            -rd floating_met=1 -rd thr=N
Deck options: feol, beol, offgrid, seal, floating_met ("1" or "true" turn a group on; all default off),
sram_exclude (default on), thr (threads, default 4), top_cell (passed to `source(input, top_cell)`).
With feol and beol off no rule runs and the report is empty: a vacuous pass (tool facts). Density rules
are in a separate deck and belong to a finished tile only; they are not run here.

Facts relied on, measured on this machine: the report is a .lyrdb XML file with one <category> per
rule the deck ran (an empty rule still gets its category) and one <item> per violation, whose
<category> names the rule in single quotes; a wrong top_cell or a missing input ends klayout with
return code 1 and no report. floating_met flags every met1..met5 shape that touches no via
(m1.x ... m5.x), so a clean test layout needs vias on its metal.

Pass requires: the gdstk pre-check, return code 0, a report that parses, names the cell as top cell,
shows the FEOL, BEOL, OFFGRID and floating-metal rule categories, and holds zero items.
"""
from __future__ import annotations

import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from orsum.pdk.sky130 import klayout_drc_deck
from orsum.signoff.runner import (check_cell_name, gds_input_terms, locate_tool, record, remove_old, run_tool,
                                  tool_env, verdict_path)
from orsum.signoff.verdict import SignoffError, Term, Verdict

TOOL = "klayout-drc"

# Rule categories whose presence shows a rule group ran (names as the deck outputs them).
PROBES = {
    "feol_ran": ("nwell.1", "difftap.3", "poly.1a", "licon.3", "npc.1", "capm.1"),
    "beol_ran": ("li.1", "ct.2", "m1.1", "m1.2", "via.2", "m2.2", "m3.2", "m4.2", "m5.1"),
    "offgrid_ran": ("diff_OFFGRID", "poly_OFFGRID", "m1_OFFGRID", "m2_OFFGRID"),
    "floating_met_ran": ("m1.x", "m2.x", "m3.x", "m4.x", "m5.x"),
}


@dataclass
class Lyrdb:
    top_cell: str
    categories: list[str]
    counts: dict[str, int] = field(default_factory=dict)   # rule -> items (with multiplicity)

    @property
    def total(self) -> int:
        return sum(self.counts.values())


def _unquote(name: str) -> str:
    name = name.strip()
    if len(name) >= 2 and name[0] == name[-1] == "'":
        return name[1:-1]
    return name


def _category_names(parent: ET.Element, prefix: str = "") -> list[str]:
    names: list[str] = []
    for cat in parent.findall("category"):
        name = prefix + (cat.findtext("name") or "").strip()
        if not name:
            raise SignoffError("category without a name")
        names.append(name)
        sub = cat.find("categories")
        if sub is not None:
            names.extend(_category_names(sub, prefix=name + "."))
    return names


def parse_lyrdb(path: Path) -> Lyrdb:
    """Read a KLayout report database; raise SignoffError if it is missing, garbled or incomplete."""
    path = Path(path)
    if not path.is_file():
        raise SignoffError(f"no KLayout report {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as exc:
        raise SignoffError(f"{path}: not readable XML ({exc})") from exc
    if root.tag != "report-database":
        raise SignoffError(f"{path}: root element {root.tag!r}, not report-database")
    cats_el = root.find("categories")
    items_el = root.find("items")
    if cats_el is None or items_el is None:
        raise SignoffError(f"{path}: categories or items section missing")
    categories = _category_names(cats_el)
    known = set(categories)
    counts: dict[str, int] = {}
    for item in items_el.findall("item"):
        cat = _unquote(item.findtext("category") or "")
        if cat not in known:
            raise SignoffError(f"{path}: item of unknown category {cat!r}")
        text = (item.findtext("multiplicity") or "1").strip()
        try:
            mult = int(text)
        except ValueError as exc:
            raise SignoffError(f"{path}: multiplicity {text!r}") from exc
        if mult < 1:
            raise SignoffError(f"{path}: multiplicity {mult}")
        counts[cat] = counts.get(cat, 0) + mult
    top = (root.findtext("top-cell") or "").strip()
    return Lyrdb(top_cell=top, categories=categories, counts=counts)


def judge_lyrdb(path: Path, cell: str) -> tuple[dict[str, Term], list[str]]:
    """Terms read from a report alone (also used on a copied or garbled report in tests)."""
    terms: dict[str, Term] = {}
    messages: list[str] = []
    try:
        db = parse_lyrdb(path)
    except SignoffError as exc:
        terms["report_parsed"] = False
        terms["violations"] = "no readable report"
        messages.append(str(exc))
        return terms, messages
    terms["report_parsed"] = True
    terms["top_cell_matches"] = db.top_cell == cell
    if db.top_cell != cell:
        messages.append(f"report top cell {db.top_cell!r}, expected {cell!r}")
    present = set(db.categories)
    for term, probes in PROBES.items():
        missing = [p for p in probes if p not in present]
        terms[term] = not missing
        if missing:
            messages.append(f"{term}: rule categories missing from report: {missing}")
    terms["violations"] = db.total
    for rule, count in sorted(db.counts.items(), key=lambda kv: -kv[1]):
        messages.append(f"{count} x {rule}")
    return terms, messages


def run_klayout_drc(gds: Path | str, cell: str, run_dir: Path | str, threads: int = 1,
                    always_run: bool = False, hang_guard_s: float | None = None) -> Verdict:
    """DRC one cell of a GDS file with KLayout; every failure to run is a failing term.

    The gdstk check of the input always counts; `always_run=True` runs KLayout even when that check
    failed, so a test can show that KLayout's own failure on a bad input also fails its terms.
    """
    check_cell_name(cell)
    if threads < 1:
        raise SignoffError(f"threads={threads}")
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / f"{cell}.klayout_drc.lyrdb"
    log = run_dir / f"{cell}.klayout_drc.log"
    remove_old(verdict_path(run_dir, TOOL, cell), report, log)

    terms: dict[str, Term] = {}
    messages: list[str] = []
    exe, deck = locate_tool("klayout", klayout_drc_deck, terms, messages)
    input_ok = gds_input_terms(gds, cell, terms)
    if exe is None or deck is None or not (input_ok or always_run):
        terms["violations"] = "not run"
        return record(Verdict.build(TOOL, cell, terms, messages, report), run_dir)

    argv = [exe, "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
            "-rd", f"top_cell={cell}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
            "-rd", "floating_met=1", "-rd", f"thr={threads}"]
    run = run_tool(argv, cwd=run_dir, env=tool_env(run_dir), log=log, hang_guard_s=hang_guard_s)
    if run.returncode is None:
        terms["exit_status"] = "stopped by the hang guard"
    elif run.crashed:
        terms["exit_status"] = f"klayout crashed (return code {run.returncode})"
    else:
        terms["exit_status"] = run.returncode
    if run.returncode != 0:
        messages.append(f"klayout return code {run.returncode}; log {log}")
    report_terms, report_messages = judge_lyrdb(report, cell)
    terms.update(report_terms)
    messages.extend(report_messages)
    return record(Verdict.build(TOOL, cell, terms, messages, report), run_dir)
