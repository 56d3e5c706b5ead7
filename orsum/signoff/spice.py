"""Reading SPICE netlists for the sign-off checks: .subckt port lists and the kit's device definitions.

The text is read by orsum.netlist_text (the project's one netlist reader); its errors become
SignoffError here. The kit's device subcircuits (combined library, section tt) declare their instance
parameters on the .subckt line and in `.param` lines of the body: `.subckt sky130_fd_pr__nfet_01v8 d g s b
mult=1` then `.param l = 1 w = 1 nf = 1 ad = 0 ...`. ngspice ignores a misspelt instance parameter
silently (tool facts, ngspice), so names written by the extractor are checked against these lists.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass
from pathlib import Path

from orsum import netlist_text
from orsum.netlist_text import NetlistError, Subckt
from orsum.signoff.verdict import SignoffError

__all__ = ["Subckt", "logical_lines", "outside_subckts", "parse_subckts", "subckt_ports", "spice_number",
           "library_subckts",
           "Instance", "subckt_instances"]


def logical_lines(text: str) -> list[str]:
    """The logical lines of a netlist (continuations joined, comments removed), without their numbers."""
    try:
        return [line for _, line in netlist_text.logical_lines(text)]
    except NetlistError as exc:
        raise SignoffError(str(exc)) from exc


def parse_subckts(text: str, where: str = "netlist") -> dict[str, Subckt]:
    """Every .subckt of a netlist, keyed by lower-case name (orsum.netlist_text.parse_subckts)."""
    try:
        return netlist_text.parse_subckts(text, where)
    except NetlistError as exc:
        raise SignoffError(str(exc)) from exc


def outside_subckts(text: str) -> list[str]:
    """Element lines outside every .subckt block (orsum.netlist_text.outside_subckts)."""
    try:
        return netlist_text.outside_subckts(text)
    except NetlistError as exc:
        raise SignoffError(str(exc)) from exc


def spice_number(token: str) -> float:
    try:
        return netlist_text.spice_number(token)
    except NetlistError as exc:
        raise SignoffError(str(exc)) from exc


def subckt_ports(path: Path | str, cell: str) -> tuple[str, ...]:
    """Port order of `.subckt cell` in a netlist file; SignoffError if the file or the cell is missing."""
    path = Path(path)
    if not path.is_file():
        raise SignoffError(f"no netlist file {path}")
    subs = parse_subckts(path.read_text(errors="replace"), where=str(path))
    sub = subs.get(cell.lower())
    if sub is None:
        raise SignoffError(f"{path}: no .subckt {cell} (found: {sorted(s.name for s in subs.values())[:10]})")
    if not sub.ports:
        raise SignoffError(f"{path}: .subckt {cell} has no ports")
    return sub.ports


def _lib_section_files(lib: Path, section: str) -> list[Path]:
    """Files a `.lib lib section` pulls in, following .include and .lib file references."""
    seen: list[Path] = []

    def visit_file(path: Path) -> None:
        if path in seen:
            return
        if not path.is_file():
            raise SignoffError(f"model file missing: {path}")
        seen.append(path)
        for line in logical_lines(path.read_text(errors="replace")):
            visit_line(line, path)

    def visit_line(line: str, origin: Path) -> None:
        low = line.lower()
        if low.startswith(".include") or low.startswith(".inc "):
            target = line.split(None, 1)[1].strip().strip("\"'")
            visit_file((origin.parent / target).resolve())
        elif low.startswith(".lib") and len(line.split()) == 3:
            _, target, sec = line.split()
            visit_section((origin.parent / target.strip("\"'")).resolve(), sec)

    def visit_section(path: Path, sec: str) -> None:
        if not path.is_file():
            raise SignoffError(f"model library missing: {path}")
        inside = False
        hit = False
        for line in logical_lines(path.read_text(errors="replace")):
            parts = line.split()
            low0 = parts[0].lower()
            if low0 == ".lib" and len(parts) == 2:
                inside = parts[1].lower() == sec.lower()
                hit = hit or inside
            elif low0 == ".endl":
                inside = False
            elif inside:
                visit_line(line, path)
        if not hit:
            raise SignoffError(f"{path}: no .lib section {sec}")

    visit_section(lib.resolve(), section)
    return seen


def library_subckts(lib: Path | str, section: str = "tt") -> dict[str, Subckt]:
    """Device subcircuits defined by a model library section, keyed by lower-case name."""
    return dict(_library_subckts(str(Path(lib).resolve()), section))


@functools.lru_cache(maxsize=4)
def _library_subckts(lib: str, section: str) -> dict[str, Subckt]:
    out: dict[str, Subckt] = {}
    for path in _lib_section_files(Path(lib), section):
        text = path.read_text(errors="replace")
        if ".subckt" not in text.lower():
            continue
        for key, sub in parse_subckts(text, where=str(path)).items():
            out.setdefault(key, sub)
    return out


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple[str, ...]
    model: str
    params: dict[str, str]


def subckt_instances(sub: Subckt) -> list[Instance]:
    """X lines of a subcircuit body: nodes, the subcircuit called, and its instance parameters."""
    out: list[Instance] = []
    for line in sub.body:
        if not line[0] in "xX":
            continue
        tokens = netlist_text.split_tokens(line)
        positional = [t for t in tokens[1:] if "=" not in t]
        params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
        if not positional:
            raise SignoffError(f"instance without a subcircuit name: {line!r}")
        out.append(Instance(name=tokens[0], nodes=tuple(positional[:-1]), model=positional[-1],
                            params={k.lower(): v for k, v in params.items()}))
    return out
