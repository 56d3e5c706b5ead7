"""Extracted capacitance between named nets, and the P/N counterparts side by side.

A differential cell drawn mirror-symmetric should show equal capacitance on each net and its mirror
(INP/INN, OUTP/OUTN, ...). This reads the C-only extraction (Magic, cthresh 0: every coupling capacitor is
an element `C<n> <net> <net> <value>`), sums the capacitance of each unordered pair of nets, and pairs
every pair of named nets with its mirror image under the cell's net mirror map. Nets that Magic names
itself (names with '#' or '/') are summed into no pair and left out.

The result is a layout-view record (bench `pex_pairs`) that the datasheet prints beside the rows: the
figure C_<a>__<b>_F is the capacitance between nets a and b; a pair and its mirror appear as two figures.
"""
from __future__ import annotations

from pathlib import Path
from typing import Mapping

from orsum.netlist_text import logical_lines, spice_number, split_tokens
from orsum.signoff.verdict import SignoffError

BENCH = "pex_pairs"


def _named(net: str) -> bool:
    return "#" not in net and "/" not in net


def pair_capacitance(text: str, where: str = "netlist") -> dict[tuple[str, str], float]:
    """Total capacitance (F) of every unordered pair of named nets (sorted names) in an extracted netlist."""
    totals: dict[tuple[str, str], float] = {}
    for number, line in logical_lines(text):
        tokens = split_tokens(line)
        if not tokens or not tokens[0][:1].upper() == "C":
            continue
        if len(tokens) < 4:
            raise SignoffError(f"{where}:{number}: capacitor line with fewer than 4 fields: {line!r}")
        a, b = tokens[1].upper(), tokens[2].upper()
        try:
            value = spice_number(tokens[3])
        except Exception as exc:
            raise SignoffError(f"{where}:{number}: unparsed capacitance {tokens[3]!r}") from exc
        if a == b or not (_named(a) and _named(b)):
            continue
        key = tuple(sorted((a, b)))
        totals[key] = totals.get(key, 0.0) + value   # type: ignore[index]
    return totals


def mirror_pairs(totals: Mapping[tuple[str, str], float], mirror: Mapping[str, str]
                 ) -> list[tuple[tuple[str, str], float, tuple[str, str], float]]:
    """(pair, C, mirror pair, C_mirror) for every pair that is not its own mirror, each pair once.
    A mirror pair with no capacitor in the netlist has 0 F (Magic writes nothing below cthresh)."""
    sym = {k.upper(): v.upper() for k, v in mirror.items()}
    sym.update({v: k for k, v in list(sym.items())})
    seen: set[tuple[str, str]] = set()
    out = []
    for pair in sorted(totals):
        if pair in seen:
            continue
        image = tuple(sorted(sym.get(n, n) for n in pair))
        if image == pair:
            continue
        seen |= {pair, image}                              # type: ignore[arg-type]
        out.append((pair, totals[pair], image, totals.get(image, 0.0)))   # type: ignore[arg-type]
    return out


def figures(netlist: Path, mirror: Mapping[str, str]) -> tuple[dict[str, float], list[tuple[str, str]]]:
    """The record's figures and the pairing of its keys (each pair's key, its mirror's key)."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SignoffError(f"extracted netlist {netlist} is missing")
    totals = pair_capacitance(netlist.read_text(), str(netlist))
    if not totals:
        raise SignoffError(f"{netlist}: no capacitance between named nets (not a C extraction?)")
    out: dict[str, float] = {}
    pairing = []
    for (a, b), c, (ma, mb), mc in mirror_pairs(totals, mirror):
        out[f"C_{a}__{b}_F"] = c
        out[f"C_{ma}__{mb}_F"] = mc
        pairing.append((f"C_{a}__{b}_F", f"C_{ma}__{mb}_F"))
    return out, pairing
