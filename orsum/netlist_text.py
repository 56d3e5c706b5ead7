"""The one reader of SPICE netlist text: logical lines, tokens, numbers and .subckt definitions, shared by
the ngspice runner, the benches and the sign-off checks (each turns NetlistError into its own error).

Rules of the format (as ngspice and Netgen read SPICE): a line starting with '+' continues the previous
one; a line starting with '*' is a comment; ';' and a '$' after white space start an inline comment;
names are case-insensitive. A .subckt line is `.subckt NAME PORT... [PARAM=VALUE...]`; ports end at the
first token holding '=' or the keyword `params:`. Parameters declared on that line are the instance
parameters of the subcircuit; `.param` lines of the body (the kit's devices declare w, l, nf there) are
kept apart, and a definition's `params` is the union of both.
"""
from __future__ import annotations

import re
from dataclasses import dataclass


class NetlistError(RuntimeError):
    """Netlist text that cannot be read: a stray continuation, an unterminated or nested .subckt, ..."""


def logical_lines(text: str) -> list[tuple[int, str]]:
    """Netlist lines with continuations joined and comments removed, numbered from 1 (first line)."""
    out: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = line.split(";", 1)[0]
        line = re.split(r"\s\$", line, maxsplit=1)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError(f"line {number}: continuation '+' without a line before it")
            prev_no, prev = out[-1]
            out[-1] = (prev_no, prev + " " + line[1:].strip())
        else:
            out.append((number, line))
    return out


def split_tokens(line: str) -> list[str]:
    """Tokens of a logical line: `W = 4` becomes `W=4`; {expressions} and 'expressions' stay one token."""
    line = re.sub(r"\s*=\s*", "=", line)
    line = re.sub(r"\{[^}]*\}|'[^']*'", lambda m: re.sub(r"\s+", "", m.group(0)), line)
    return line.split()


_ASSIGN = re.compile(r"([A-Za-z_][\w]*)\s*=")
_BRACES = re.compile(r"\{[^}]*\}|'[^']*'")


def _assigned_names(text: str) -> set[str]:
    # Expressions in braces or quotes may hold '=' (comparisons): remove them before looking for names.
    return {m.group(1).lower() for m in _ASSIGN.finditer(_BRACES.sub("", text))}


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    line_params: frozenset[str]     # lower-case names declared on the .subckt line (instance parameters)
    params: frozenset[str]          # line_params plus the names of the body's .param lines
    body: tuple[str, ...]           # logical lines between .subckt and .ends
    line: int                       # line number of the .subckt line


def _head(line: str, number: int, where: str) -> tuple[str, tuple[str, ...], set[str]]:
    tokens = split_tokens(line)
    if len(tokens) < 2:
        raise NetlistError(f"{where}:{number}: .subckt line without a name: {line!r}")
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
    """Every .subckt of a netlist, keyed by lower-case name; a name defined twice, a nested definition,
    an .ends without .subckt and a .subckt without .ends are errors."""
    found: dict[str, Subckt] = {}
    current: tuple[str, tuple[str, ...], set[str], int] | None = None
    body: list[str] = []
    for number, line in logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            if current is not None:
                # Nested definitions are not used by the kit or by Magic output: refuse rather than guess.
                raise NetlistError(f"{where}:{number}: nested .subckt at {line!r}")
            current = (*_head(line, number, where), number)
            body = []
        elif low.startswith(".ends"):
            if current is None:
                raise NetlistError(f"{where}:{number}: .ends without .subckt")
            name, ports, line_params, head_no = current
            params = set(line_params)
            for b in body:
                if b.lower().startswith(".param"):
                    params |= _assigned_names(b[len(".param"):])
            key = name.lower()
            if key in found:
                raise NetlistError(f"{where}:{head_no}: .subckt {name} defined twice")
            found[key] = Subckt(name=name, ports=ports, line_params=frozenset(line_params),
                                params=frozenset(params), body=tuple(body), line=head_no)
            current = None
        elif current is not None:
            body.append(line)
    if current is not None:
        raise NetlistError(f"{where}: .subckt {current[0]} has no .ends")
    return found


def outside_subckts(text: str) -> list[str]:
    """Element lines (not dot-commands) that stand outside every .subckt ... .ends block."""
    out: list[str] = []
    depth = 0
    for _, line in logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            depth += 1
        elif low.startswith(".ends"):
            depth -= 1
        elif depth == 0 and not line.startswith("."):
            out.append(line)
    return out


_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")
_SCALE = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(token: str) -> float:
    """A SPICE number with an optional scale suffix (0.00489f, 221.4, 1meg); NetlistError otherwise."""
    m = _NUMBER.match(token.strip())
    if not m:
        raise NetlistError(f"not a SPICE number: {token!r}")
    value = float(m.group(1))
    suffix = m.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix and suffix[0] in _SCALE:
        return value * _SCALE[suffix[0]]
    return value
