"""Netgen LVS of a layout netlist against a schematic netlist, with a verdict per term.

Command (tool facts, Extraction and LVS):
    netgen -batch lvs "layout.spice cell" "schematic.spice cell"
           $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl report.out -json
run in the run folder; the JSON report is written beside report.out with the suffix .json.

Facts relied on (tool facts, re-measured here with Netgen 1.5.321):
- Netgen exits 0 and writes no report on a missing file or a wrong cell name, and refuses ("Cannot
  compare!") when both netlists are the same file: old reports are deleted first and a missing report
  fails.
- "Netlists match uniquely." alone is not a pass: it appears with failed pin matching, and property
  errors follow a final "Circuits match uniquely.". The pass needs the last "Final result:" to be
  "Circuits match uniquely.", no "Property errors were found.", no "**Mismatch**", no
  "(no matching pin)", and a JSON report without bad nets, bad elements or property errors and with
  equal pin lists.
- The kit setup sets a relative tolerance of 0.01 on W and L of MOSFETs and MIM caps: L=0.15 fails at
  0.1516, W=1 passes at 1.0099 and fails at 1.0101.
- Netgen matches top-level pins by name, case-insensitively: two ports swapped on a .subckt line pass
  Netgen. The port_order term compares the .subckt port lists of both files (case-insensitively).
- A subcircuit called but not defined becomes a black box that Netgen matches by pin count only; when
  both sides black-box the same own cell, Netgen reports a unique match. Kit devices (sky130_fd_pr__*)
  are black boxes by design; any other black box fails the black_boxes term.

Terms: tool_found, kit, layout_netlist, schematic_netlist, report, final_match, devices, nets, pins,
properties (counts of problems; the JSON part of pins counts each differing pin), port_order,
black_boxes (count of own cells black-boxed), unattributed_marks (mismatch marks outside the summary
and pin tables).
"""
from __future__ import annotations

import json
import re
from pathlib import Path

from orsum.pdk.sky130 import netgen_setup
from orsum.signoff.runner import (check_cell_name, locate_tool, record, remove_old, run_tool, tool_env,
                                  verdict_path)
from orsum.signoff.spice import subckt_ports
from orsum.signoff.verdict import OK, SignoffError, Term, Verdict

TOOL = "netgen-lvs"
KIT_DEVICE_PREFIX = "sky130_fd_pr__"
MATCH = "Circuits match uniquely."
# Sections Netgen's JSON report holds for the top comparison (seen in every run, matching or not).
TOP_SECTIONS = ("devices", "nets", "pins")

_BLACK_BOX_RES = (
    re.compile(r"Circuit 1 cell (\S+) and Circuit 2 cell (\S+) are black boxes"),
    re.compile(r"cell (\S+) is a placeholder, treated as a black box"),
    re.compile(r"Circuit [12] cell (\S+) is a black box"),
    re.compile(r"Call to undefined subcircuit (\S+)"),
)


def _table_marks(text: str) -> dict[str, int]:
    """Count '**Mismatch**' marks by the table they sit in (summary rows: devices or nets; pin rows)."""
    marks = {"devices": 0, "nets": 0, "pins": 0, "unattributed": 0}
    table: str | None = None
    dashes = 0
    for line in text.splitlines():
        if line.startswith("Subcircuit summary:"):
            table, dashes = "summary", 0
            continue
        if line.startswith("Subcircuit pins:"):
            table, dashes = "pins", 0
            continue
        if table is not None and line.startswith("-----"):
            dashes += 1
            if dashes >= 2:
                table = None
            continue
        n = line.count("**Mismatch**")
        if not n:
            continue
        if table == "pins":
            marks["pins"] += n
        elif table == "summary":
            marks["nets" if "Number of nets" in line else "devices"] += n
        else:
            marks["unattributed"] += n
    return marks


def _pin_differences(lists: object) -> int:
    """Pins that differ between the two JSON pin lists of one comparison.

    Netgen writes the two lists side by side, a matched pin at the same position and
    "(no matching pin)" opposite a pin without a partner, so each position that differs
    (case-insensitively) is one pin, and so is each pin past the end of the shorter list. A value that
    is not two lists counts as one difference, never as none."""
    if not isinstance(lists, list) or len(lists) != 2 or not all(isinstance(side, list) for side in lists):
        return 1
    first, second = ([str(x).lower() for x in side] for side in lists)
    return sum(a != b for a, b in zip(first, second)) + abs(len(first) - len(second))


def judge_netgen(report_out: Path, report_json: Path, cell: str, schematic_cell: str,
                 tool_output: str = "") -> tuple[dict[str, Term], list[str]]:
    """Terms read from Netgen's two reports (and its console output, for black boxes)."""
    terms: dict[str, Term] = {}
    messages: list[str] = []
    if not report_out.is_file() or not report_json.is_file():
        missing = [str(p) for p in (report_out, report_json) if not p.is_file()]
        terms["report"] = f"Netgen wrote no report {missing} (missing file, wrong cell or same file?)"
        for key in ("final_match", "devices", "nets", "pins", "properties", "black_boxes"):
            terms[key] = "no report"
        return terms, messages
    text = report_out.read_text(errors="replace")
    try:
        data = json.loads(report_json.read_text(errors="replace"))
        if not isinstance(data, list) or not all(isinstance(e, dict) for e in data):
            raise ValueError("top level is not a list of objects")
    except ValueError as exc:
        terms["report"] = f"JSON report unreadable: {exc}"
        data = None
    want = [cell.lower(), schematic_cell.lower()]
    entries = [e for e in (data or []) if "name" in e]
    if data is not None:
        tops = [e for e in entries if [str(n).lower() for n in e.get("name", [])] == want]
        if not tops:
            terms["report"] = f"JSON report has no comparison of {cell} with {schematic_cell}"
        elif any(key not in tops[-1] for key in TOP_SECTIONS):
            # Netgen writes every one of these for the top comparison; without them the JSON checks
            # below would have nothing to find, which is not a pass.
            missing = [key for key in TOP_SECTIONS if key not in tops[-1]]
            terms["report"] = f"JSON comparison of {cell} with {schematic_cell} lacks {missing}"
        else:
            terms["report"] = OK

    finals = [l.strip() for l in text.splitlines() if l.startswith("Final result:")]
    final = finals[-1][len("Final result:"):].strip() if finals else ""
    terms["final_match"] = final == MATCH
    messages.append(f"final result: {final or '(none)'}")

    marks = _table_marks(text)
    devices = marks["devices"]
    nets = marks["nets"]
    pins = marks["pins"] + text.count("(no matching pin)") + text.count("(no pin, node is")
    if "failed pin matching" in final:
        pins += 1
    properties = text.count("Property errors were found.") + text.count("with property errors")
    for entry in (data or []):
        name = "/".join(str(n) for n in entry.get("name", ["(device)"]))
        if "devices" in entry:
            sides = entry["devices"]
            if len(sides) != 2 or sorted(map(tuple, sides[0])) != sorted(map(tuple, sides[1])):
                devices += 1
                messages.append(f"{name}: device counts differ {sides}")
        bad_el = entry.get("badelements") or []
        devices += len(bad_el)
        if "nets" in entry and (len(entry["nets"]) != 2 or entry["nets"][0] != entry["nets"][1]):
            nets += 1
            messages.append(f"{name}: net counts differ {entry['nets']}")
        bad_nets = entry.get("badnets") or []
        nets += len(bad_nets)
        if "pins" in entry:
            differ = _pin_differences(entry["pins"])
            pins += differ
            if differ:
                messages.append(f"{name}: {differ} pins differ {entry['pins']}")
        props = entry.get("properties") or []
        properties += len(props)
        for prop in props[:5]:
            messages.append(f"{name}: property error {prop}")
    terms["devices"] = devices
    terms["nets"] = nets
    terms["pins"] = pins
    terms["properties"] = properties

    boxes: set[str] = set()
    for source in (text, tool_output):
        for rx in _BLACK_BOX_RES:
            for m in rx.finditer(source):
                boxes.update(g for g in m.groups() if g)
    own = sorted(b for b in boxes if not b.startswith(KIT_DEVICE_PREFIX))
    terms["black_boxes"] = len(own)
    if own:
        messages.append(f"own cells treated as black boxes (not compared): {own}")
    terms["unattributed_marks"] = marks["unattributed"]
    return terms, messages


def _ports_term(path: Path, cell: str) -> tuple[str, tuple[str, ...] | None]:
    try:
        return OK, subckt_ports(path, cell)
    except SignoffError as exc:
        return str(exc), None


def run_lvs(layout: Path | str, schematic: Path | str, cell: str, run_dir: Path | str,
            schematic_cell: str | None = None, hang_guard_s: float | None = None) -> Verdict:
    """Compare `.subckt cell` of the layout netlist with `.subckt schematic_cell` of the schematic."""
    check_cell_name(cell)
    schematic_cell = schematic_cell or cell
    check_cell_name(schematic_cell)
    layout = Path(layout).resolve()
    schematic = Path(schematic).resolve()
    for p in (layout, schematic):
        if any(c.isspace() for c in str(p)):
            raise SignoffError(f"netlist path {p} holds white space, which Netgen's argument splits on")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / f"{cell}.lvs.out"
    report_json = report.with_suffix(".json")
    log = run_dir / f"{cell}.lvs.log"
    remove_old(verdict_path(run_dir, TOOL, cell), report, report_json, log)

    terms: dict[str, Term] = {}
    messages: list[str] = []
    exe, setup = locate_tool("netgen", netgen_setup, terms, messages)
    terms["layout_netlist"], lay_ports = _ports_term(layout, cell)
    terms["schematic_netlist"], sch_ports = _ports_term(schematic, schematic_cell)
    if layout == schematic:
        terms["schematic_netlist"] = "layout and schematic are the same file (Netgen cannot compare)"
    if lay_ports is not None and sch_ports is not None:
        same = [p.lower() for p in lay_ports] == [p.lower() for p in sch_ports]
        terms["port_order"] = same
        if not same:
            messages.append(f"port order differs: layout {' '.join(lay_ports)} / "
                            f"schematic {' '.join(sch_ports)}")
    else:
        terms["port_order"] = "not checked: a .subckt line is missing"
    if exe is None or setup is None:
        terms["report"] = "not run"
        return record(Verdict.build(TOOL, cell, terms, messages, report), run_dir)

    argv = [exe, "-batch", "lvs", f"{layout} {cell}", f"{schematic} {schematic_cell}", str(setup),
            str(report), "-json"]
    run = run_tool(argv, cwd=run_dir, env=tool_env(run_dir), log=log, hang_guard_s=hang_guard_s)
    terms["exit_status"] = run.returncode if run.returncode is not None else "stopped by the hang guard"
    report_terms, report_messages = judge_netgen(report, report_json, cell, schematic_cell, run.output)
    terms.update(report_terms)
    messages.extend(report_messages)
    return record(Verdict.build(TOOL, cell, terms, messages, report), run_dir)
