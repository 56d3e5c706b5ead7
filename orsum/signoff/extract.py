r"""Magic extraction of one GDS cell into SPICE: an LVS netlist, a C-only and an R+C parasitic netlist.

Command (tool facts, sections Magic DRC and Extraction and LVS):
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tcl/extract.tcl \
          </dev/null
with PDK_ROOT exported and HOME set; the script (tcl/extract.tcl) gives the exact Magic commands:
    lvs: extract all; ext2spice lvs; ext2spice -o FILE                     (hierarchical)
    c:   (flattened copy) extract all; ext2spice lvs; ext2spice cthresh 0; ext2spice -o FILE
    rc:  (flattened copy) extract do resistance; extract all; extresist all; ext2spice lvs;
         ext2spice cthresh 0; ext2spice extresist on; ext2spice -o FILE
Any crash is a failure (R extraction segfaults, return code 139 in a shell, on shorted ports).

Each netlist must hold `.subckt CELL` with the layout's ports (text on a pin purpose, or a label over a
pin rectangle, becomes a port: tool facts, Extraction and LVS), the same port order in every view, and
device lines that the combined sky130 library (section tt) accepts: the subcircuit exists, the node count
matches, every instance parameter is one the subcircuit declares (ngspice ignores a misspelt name
silently), and W/L of kit devices are plain numbers in micrometres (the library sets
`.option scale=1.0u`; Magic writes w=1 l=0.15); a W or L that is not a number fails the check.
Then ngspice loads each netlist with that library and solves an operating point (`load_check`), with
`.spiceinit` holding `set ngbehavior=hsa`, `set ng_nomodcheck`, `set num_threads=1` (tool facts, ngspice).

Terms: tool_found, kit, input_gds, cell_in_gds, exit_status, gds_read_clean, cell_found,
cell_has_shapes, and per view V: V_netlist, V_devices (count of bad device lines), V_negative_parasitics
(count), V_ngspice (with load_check=False it reads "not run" and the verdict fails: a passing
extraction has always been loaded in ngspice); ports_agree across views.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from orsum.pdk.sky130 import magicrc, model_library
from orsum.signoff.runner import (check_cell_name, find_tool, gds_input_terms, kit_path, locate_tool,
                                  magic_status, record, remove_old, run_tool, tool_env, verdict_path)
from orsum.signoff.spice import (Subckt, library_subckts, outside_subckts, parse_subckts, spice_number,
                                 subckt_instances)
from orsum.signoff.verdict import OK, SignoffError, Term, Verdict

TOOL = "magic-extract"
TCL_DIR = Path(__file__).resolve().parent / "tcl"
VIEWS = ("lvs", "c", "rc")
VIEW_SUFFIX = {"lvs": "lvs", "c": "pex_c", "rc": "pex_rc"}

# Instance parameters ngspice takes on any subcircuit call besides the declared ones.
GENERIC_PARAMS = frozenset({"m"})
# Plausible drawn sizes in micrometres; a value outside means a unit error (metres would be ~1e-6).
SIZE_RANGE_UM = (0.01, 10000.0)

_STAGE_RE = re.compile(r"^ORSUM_STAGE (\S+)$", re.M)
_READ_ERROR_RE = re.compile(r"^Error while reading cell.*$", re.M)

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


@dataclass(frozen=True)
class Extraction:
    cell: str
    ports: tuple[str, ...]
    netlists: dict[str, Path] = field(default_factory=dict)
    verdict: Verdict | None = None

    def netlist(self, view: str) -> Path:
        """The netlist of one view; SignoffError unless the whole extraction passed."""
        if self.verdict is None or not self.verdict.passed:
            raise SignoffError(f"extraction of {self.cell} did not pass: "
                               f"{self.verdict.summary() if self.verdict else 'no verdict'}")
        if view not in self.netlists:
            raise SignoffError(f"view {view!r} was not extracted for {self.cell}")
        return self.netlists[view]


def check_devices(subs: dict[str, Subckt], library: dict[str, Subckt]) -> list[str]:
    """Problems with the instance lines of a netlist, one text per bad line."""
    problems: list[str] = []
    for sub in subs.values():
        for inst in subckt_instances(sub):
            key = inst.model.lower()
            if key in subs:
                target = subs[key]
                allowed = target.params | GENERIC_PARAMS
                kit = False
            elif key in library:
                target = library[key]
                allowed = target.params | GENERIC_PARAMS
                kit = True
            else:
                problems.append(f"{sub.name}/{inst.name}: subcircuit {inst.model} is defined neither in "
                                f"the netlist nor in the model library")
                continue
            if len(inst.nodes) != len(target.ports):
                problems.append(f"{sub.name}/{inst.name}: {len(inst.nodes)} nodes, {inst.model} has "
                                f"{len(target.ports)} ports")
            unknown = sorted(set(inst.params) - allowed)
            if unknown:
                problems.append(f"{sub.name}/{inst.name}: {inst.model} has no parameter {unknown}")
            if kit:
                for name in ("w", "l"):
                    text = inst.params.get(name)
                    if text is None:
                        # A size the kit device declares but the line omits would take the model's
                        # default (1 um): a device drawn with no size read is a problem. Fixed-width
                        # resistors declare l only, so the rule follows the device's own declaration.
                        if name in target.params:
                            problems.append(f"{sub.name}/{inst.name}: {inst.model} is written without {name}")
                        continue
                    try:
                        value = spice_number(text)
                    except SignoffError:
                        # Magic writes plain numbers; a size this check cannot read (an expression,
                        # a garbled value) cannot be shown to be in um, so it is a problem, not a skip.
                        problems.append(f"{sub.name}/{inst.name}: {name}={text} is not a number, so its "
                                        f"unit cannot be checked")
                        continue
                    if not SIZE_RANGE_UM[0] <= value <= SIZE_RANGE_UM[1]:
                        problems.append(f"{sub.name}/{inst.name}: {name}={text} is not a size in um")
    return problems


def negative_parasitics(subs: dict[str, Subckt]) -> list[str]:
    bad: list[str] = []
    for sub in subs.values():
        for line in sub.body:
            if line[0] in "rRcC":
                tokens = line.split()
                if len(tokens) < 4:
                    bad.append(f"{sub.name}: short element line {line!r}")
                    continue
                try:
                    value = spice_number(tokens[3])
                except SignoffError:
                    bad.append(f"{sub.name}: value not a number in {line!r}")
                    continue
                if value < 0:
                    bad.append(f"{sub.name}: negative value in {line!r}")
    return bad


def check_netlist(path: Path, cell: str, library: dict[str, Subckt]
                  ) -> tuple[dict[str, Term], list[str], tuple[str, ...] | None]:
    """Terms of one written netlist (without the ngspice run) and its top-cell port order."""
    terms: dict[str, Term] = {}
    messages: list[str] = []
    if not path.is_file():
        return {"netlist": f"not written: {path}", "devices": "not checked",
                "negative_parasitics": "not checked"}, messages, None
    text = path.read_text(errors="replace")
    try:
        subs = parse_subckts(text, where=str(path))
    except SignoffError as exc:
        return {"netlist": str(exc), "devices": "not checked", "negative_parasitics": "not checked"}, \
            messages, None
    top = subs.get(cell.lower())
    outside = outside_subckts(text)
    if top is None:
        terms["netlist"] = f"no .subckt {cell} in {path}"
    elif not top.ports:
        terms["netlist"] = f".subckt {cell} has no ports"
    elif outside:
        terms["netlist"] = f"{len(outside)} element lines outside any .subckt, e.g. {outside[0]!r}"
    else:
        terms["netlist"] = OK
    problems = check_devices(subs, library)
    terms["devices"] = len(problems)
    messages.extend(problems[:20])
    negatives = negative_parasitics(subs)
    terms["negative_parasitics"] = len(negatives)
    messages.extend(negatives[:20])
    return terms, messages, (top.ports if top is not None else None)


def _renamed_top(text: str, cell: str, new: str) -> str | None:
    """The netlist with its top .subckt renamed (None if the name is not found exactly once)."""
    head = re.compile(rf"^(\.subckt\s+){re.escape(cell)}(?=\s)", re.M | re.I)
    if len(head.findall(text)) != 1:
        return None
    text = head.sub(rf"\g<1>{new}", text)
    return re.sub(rf"^(\.ends\s+){re.escape(cell)}\b", rf"\g<1>{new}", text, flags=re.M | re.I)


def ngspice_load(netlists: dict[str, Path], cell: str, ports: dict[str, tuple[str, ...]], work: Path,
                 hang_guard_s: float | None = None) -> dict[str, tuple[Term, list[str]]]:
    """Load netlists in ngspice with the combined library (tt) and solve an operating point.

    All views go into one ngspice process (the library load, ~5 s, dominates), each top subcircuit
    renamed CELL__VIEW; if that run does not pass for every view, each view is run alone so the
    failure is attributed to the view that has it.
    """
    exe = find_tool("ngspice")
    if exe is None:
        return {v: ("ngspice not found on PATH", []) for v in netlists}
    lib, kit = kit_path(model_library)
    if lib is None:
        return {v: (kit, []) for v in netlists}
    texts: dict[str, str] = {}
    for view, path in netlists.items():
        renamed = _renamed_top(path.read_text(errors="replace"), cell, f"{cell}__{view}")
        if renamed is None:
            return {v: (f"{path}: .subckt {cell} not found exactly once", []) for v in netlists}
        texts[view] = renamed
    # Subcircuits other than the tops must not collide between views (hierarchical LVS netlists
    # keep their subcells; the parasitic views are flat).
    others = [set(parse_subckts(t)) - {f"{cell}__{v}".lower()} for v, t in texts.items()]
    disjoint = sum(len(o) for o in others) == len(set().union(*others)) if others else True
    if len(texts) > 1 and disjoint:
        joint = _ngspice_deck(exe, lib, texts, cell, ports, work / "load_all", hang_guard_s)
        if all(term == OK for term, _ in joint.values()):
            return joint
    out: dict[str, tuple[Term, list[str]]] = {}
    for view, text in texts.items():
        out.update(_ngspice_deck(exe, lib, {view: text}, cell, ports, work / f"load_{view}", hang_guard_s))
    return out


def _ngspice_deck(exe: str, lib: Path, texts: dict[str, str], cell: str, ports: dict[str, tuple[str, ...]],
                  work: Path, hang_guard_s: float | None) -> dict[str, tuple[Term, list[str]]]:
    work.mkdir(parents=True, exist_ok=True)
    lines = [f"* load check of {cell}: views {' '.join(texts)}", f".lib {lib} tt"]
    probes: dict[str, str] = {}
    for view, text in texts.items():
        netlist = work / f"{cell}__{view}.spice"
        netlist.write_text(text)
        nodes = [f"p_{view}_{i}" for i in range(len(ports[view]))]
        probes[view] = nodes[0]
        lines.append(f".include {netlist}")
        lines.append(f"Xdut_{view} {' '.join(nodes)} {cell}__{view}")
        # Each port tied to ground through 1 Mohm so every port has a DC path.
        lines.extend(f"Rtie_{n} {n} 0 1meg" for n in nodes)
    lines += [".control", "op", "print " + " ".join(f"v({n})" for n in probes.values()),
              "echo ORSUM_LOAD_DONE", ".endc", ".end"]
    deck = work / "load.cir"
    deck.write_text("\n".join(lines) + "\n")
    (work / ".spiceinit").write_text(SPICEINIT)
    log = work / "load.log"
    run = run_tool([exe, "-b", str(deck)], cwd=work, env=tool_env(work), log=log, hang_guard_s=hang_guard_s)
    errors = [l for l in run.output.splitlines() if re.search(r"error|warning", l, re.I)]
    singular = sorted({m.group(1) for m in re.finditer(r"singular matrix:\s+check node (\S+)", run.output)})
    if singular:
        # Seen on a MIM without a substrate pin: the substrate node is reached only through capacitors.
        errors.insert(0, f"nodes without a DC path {singular}: a substrate or well node without a tap pin?")
    out: dict[str, tuple[Term, list[str]]] = {}
    for view, node in probes.items():
        if run.returncode is None:
            out[view] = (f"ngspice stopped by the hang guard (log {log})", errors[:10])
        elif run.returncode != 0:
            out[view] = (f"ngspice return code {run.returncode} (log {log})", errors[:10])
        elif errors:
            out[view] = (f"ngspice printed {len(errors)} error or warning lines (log {log})", errors[:10])
        elif "ORSUM_LOAD_DONE" not in run.output or not re.search(rf"^v\({node}\) = ", run.output, re.M):
            out[view] = (f"ngspice did not solve the operating point (log {log})", [])
        else:
            out[view] = (OK, [])
    return out


def extract(gds: Path | str, cell: str, run_dir: Path | str, views: tuple[str, ...] = VIEWS,
            load_check: bool = True, always_run: bool = False,
            hang_guard_s: float | None = None) -> Extraction:
    """Extract the given views of one GDS cell; the verdict says whether they can be used."""
    check_cell_name(cell)
    views = tuple(views)
    if not views or any(v not in VIEWS for v in views) or len(set(views)) != len(views):
        raise SignoffError(f"views {views}: choose from {VIEWS}")
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    outs = {v: run_dir / f"{cell}.{VIEW_SUFFIX[v]}.spice" for v in views}
    log = run_dir / f"{cell}.extract.log"
    remove_old(verdict_path(run_dir, TOOL, cell), log, *outs.values())

    terms: dict[str, Term] = {}
    messages: list[str] = []

    def done(ports: tuple[str, ...] = ()) -> Extraction:
        verdict = record(Verdict.build(TOOL, cell, terms, messages, log), run_dir)
        return Extraction(cell=cell, ports=ports, netlists=dict(outs), verdict=verdict)

    exe, rc_path = locate_tool("magic", magicrc, terms, messages)
    input_ok = gds_input_terms(gds, cell, terms)
    if exe is None or rc_path is None or not (input_ok or always_run):
        for v in views:
            terms[f"{v}_netlist"] = "not run"
        return done()

    env = tool_env(run_dir)
    env.update(ORSUM_TCL_DIR=str(TCL_DIR), ORSUM_GDS=str(gds), ORSUM_CELL=cell, ORSUM_VIEWS=" ".join(views))
    for v, path in outs.items():
        env[f"ORSUM_OUT_{v.upper()}"] = str(path)
    run = run_tool([exe, "-dnull", "-noconsole", "-rcfile", str(rc_path), str(TCL_DIR / "extract.tcl")],
                   cwd=run_dir, env=env, log=log, hang_guard_s=hang_guard_s)

    stages = _STAGE_RE.findall(run.output)
    status, terms["exit_status"], script_messages = magic_status(run, stages[-1] if stages else "load")
    messages.extend(script_messages)
    read_errors = _READ_ERROR_RE.findall(run.output)
    terms["gds_read_clean"] = not read_errors and status != 3
    messages.extend(read_errors[:5])
    loaded = f"ORSUM_LOADED {cell}" in run.output.splitlines()
    terms["cell_found"] = loaded or status == 5
    terms["cell_has_shapes"] = loaded

    try:
        library = library_subckts(model_library(), "tt")
    except Exception as exc:  # KitError or SignoffError: the check cannot run, so it fails
        library = {}
        messages.append(f"model library not readable: {exc}")
        terms["model_library"] = str(exc)

    port_lists: dict[str, tuple[str, ...]] = {}
    loadable: dict[str, Path] = {}
    for v, path in outs.items():
        view_terms, view_messages, ports = check_netlist(path, cell, library)
        for key, value in view_terms.items():
            terms[f"{v}_{key}"] = value
        messages.extend(f"{v}: {m}" for m in view_messages)
        if ports is not None:
            port_lists[v] = ports
        if not load_check:
            # An opted-out check is recorded as not run, so a verdict that passed always had it.
            terms[f"{v}_ngspice"] = "not run (load_check=False)"
        elif ports is None or view_terms["netlist"] != OK:
            terms[f"{v}_ngspice"] = "not run: no usable netlist"
        else:
            loadable[v] = path
    if loadable:
        for v, (term, load_messages) in ngspice_load(loadable, cell, port_lists, run_dir,
                                                     hang_guard_s=hang_guard_s).items():
            terms[f"{v}_ngspice"] = term
            messages.extend(f"{v} ngspice: {m}" for m in load_messages)
    distinct = {tuple(p) for p in port_lists.values()}
    terms["ports_agree"] = len(port_lists) == len(views) and len(distinct) == 1
    if len(distinct) > 1:
        messages.append(f"port orders differ between views: {port_lists}")
    ports = next(iter(distinct)) if len(distinct) == 1 else ()
    return done(ports)
