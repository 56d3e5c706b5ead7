"""Reading SPICE netlists for the sign-off checks: .subckt port lists and the kit's device definitions.

Rules of the format used here (as ngspice and Netgen read SPICE): a line starting with '+' continues
the previous one; a line starting with '*' is a comment; ' $' and ';' start an inline comment; names
are case-insensitive. A .subckt line is `.subckt NAME PORT... [PARAM=VALUE...]`; ports end at the
first token holding '=' or the keyword `params:`.

The kit's device subcircuits (combined library, section tt) declare their instance parameters on the
.subckt line and in `.param` lines of the body: `.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1` then
`.param l = 1 w = 1 nf = 1 ad = 0 ...`. ngspice ignores a misspelt instance parameter silently
(tool facts, ngspice), so names written by the extractor are checked against these lists.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass
from pathlib import Path

from orsum.signoff.verdict import SignoffError


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    params: frozenset[str]          # lower-case names declared on the .subckt line or in body .param
    body: tuple[str, ...]           # logical lines between .subckt and .ends


def logical_lines(text: str) -> list[str]:
    """Join continuation lines and drop comments."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        for mark in (" $", "\t$", ";"):
            cut = line.find(mark)
            if cut >= 0:
                line = line[:cut].rstrip()
        if line.lstrip().startswith("+"):
            if not out:
                raise SignoffError(f"continuation line without a line before it: {raw!r}")
            out[-1] = out[-1] + " " + line.lstrip()[1:].strip()
        elif line.strip():
            out.append(line.strip())
    return out


_ASSIGN = re.compile(r"([A-Za-z_][\w]*)\s*=")
_BRACES = re.compile(r"\{[^}]*\}|'[^']*'")


def _assigned_names(text: str) -> set[str]:
    # Expressions in braces or quotes may hold '=' (comparisons): remove them before looking for names.
    return {m.group(1).lower() for m in _ASSIGN.finditer(_BRACES.sub("", text))}


def _parse_subckt_head(line: str) -> tuple[str, tuple[str, ...], set[str]]:
    # Normalise 'a = 1' to 'a=1' so tokens split cleanly.
    norm = re.sub(r"\s*=\s*", "=", line)
    tokens = norm.split()
    if len(tokens) < 2:
        raise SignoffError(f".subckt line without a name: {line!r}")
    ports: list[str] = []
    params: set[str] = set()
    in_params = False
    for tok in tokens[2:]:
        if tok.lower() == "params:":
            in_params = True
            continue
        if "=" in tok or in_params:
            params |= _assigned_names(tok)
            in_params = True
            continue
        ports.append(tok)
    return tokens[1], tuple(ports), params


def parse_subckts(text: str, where: str = "netlist") -> dict[str, Subckt]:
    """Every .subckt of a netlist, keyed by lower-case name; a name defined twice is an error."""
    found: dict[str, Subckt] = {}
    current: tuple[str, tuple[str, ...], set[str]] | None = None
    body: list[str] = []
    for line in logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            if current is not None:
                # Nested definitions are not used by the kit or by Magic output: refuse rather than guess.
                raise SignoffError(f"{where}: nested .subckt at {line!r}")
            current = _parse_subckt_head(line)
            body = []
        elif low.startswith(".ends"):
            if current is None:
                raise SignoffError(f"{where}: .ends without .subckt")
            name, ports, params = current
            for b in body:
                if b.lower().startswith(".param"):
                    params |= _assigned_names(b[len(".param"):])
            key = name.lower()
            if key in found:
                raise SignoffError(f"{where}: .subckt {name} defined twice")
            found[key] = Subckt(name=name, ports=ports, params=frozenset(params), body=tuple(body))
            current = None
        elif current is not None:
            body.append(line)
    if current is not None:
        raise SignoffError(f"{where}: .subckt {current[0]} has no .ends")
    return found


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
        norm = re.sub(r"\s*=\s*", "=", line)
        tokens = norm.split()
        positional = [t for t in tokens[1:] if "=" not in t]
        params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
        if not positional:
            raise SignoffError(f"instance without a subcircuit name: {line!r}")
        out.append(Instance(name=tokens[0], nodes=tuple(positional[:-1]), model=positional[-1],
                            params={k.lower(): v for k, v in params.items()}))
    return out


_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


def spice_number(token: str) -> float:
    """A SPICE number with an optional scale suffix (0.00489f, 221.4, 1meg); SignoffError otherwise."""
    m = _NUMBER.match(token.strip())
    if not m:
        raise SignoffError(f"not a SPICE number: {token!r}")
    value = float(m.group(1))
    suffix = m.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix and suffix[0] in _SCALE:
        return value * _SCALE[suffix[0]]
    return value
