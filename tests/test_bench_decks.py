"""The ngspice decks the benches wrote in the main build, held against the specification.

Every cell x view x bench x corner run folder of the main build (`make run` writes it before the tests)
must hold the deck the bench ran, the .spiceinit it ran with and its record. Each deck is read here with
plain regular expressions, not with the project's netlist reader, and compared with:
- the model library (specification, section 4: the combined library for every deck; the micro-binned
  library for the offset Monte Carlo run beside, bench mc_beside) and the model section of the corner
  (tt/ss/ff, tt_mm/ss_mm/ff_mm for both Monte Carlo benches);
- the corner's temperature and supply (section 4);
- the clock: a square wave of period 1/f_CLK in the frames bench (section 2), held at VDD elsewhere;
- the amplifier load of section 2 from each output to VSS;
- the gain frequency of the A_v row (ac bench) and the noise frequency of the v_n row (noise bench);
- the Monte Carlo run count (at least the short form of section 4, and the record's) and the seed
  (the record's, and the bench's default);
- one ngspice thread (`set num_threads=1`, in the run folder's .spiceinit or the deck).
The record's corner, model section, temperature, supply and library are held against the specification
too. Expected values come from the parsed specification and from the values pinned below as the
specification writes them, and the two are held equal, so a parser error cannot hide a bench error.

The negative cases start from decks, records and a .spiceinit copied from a bench run into
tests/cases/benches/ (kit and build folders renamed) and change one value just past what is allowed.
"""
from __future__ import annotations

import json
import os
import re
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import pytest

from orsum.benches import cmp_common
from orsum.benches import cmp_mc as cmp_mc_bench
from orsum.benches import cmp_noise as cmp_noise_bench
from orsum.benches import mc as mc_bench
from orsum.benches import tran as tran_bench
from orsum.benches.suite import CELL_BENCHES, ORDER, view_benches
from orsum.cells.registry import CELLS, cell_class
from orsum.spec.specification import Specification, load_specification

REPO = Path(__file__).resolve().parents[1]
# The main build: <root>/<cell>/results/... (the Makefile's BUILD). Point this at another build's root
# (a folder of <cell>/results) to read that build instead.
BUILD_ROOT = REPO / "build"
CASES = REPO / "tests" / "cases" / "benches"
CASE_KIT = Path("/kit")            # kit root written into the case decks in place of the real one

VIEWS = ("schematic", "extracted_rc", "extracted_c")
NETLIST = {"schematic": "{cell}.spice", "extracted_rc": "{cell}.pex_rc.spice",
           "extracted_c": "{cell}.pex_c.spice"}


# ------------------------------------------------------------------------------------------ expectations
@dataclass(frozen=True)
class CornerExpect:
    key: str            # file-name form of the name
    name: str
    models: str
    mc_models: str
    temp_c: float
    vdd_V: float


@dataclass(frozen=True)
class Expected:
    corners: tuple[CornerExpect, ...]
    judged_library: str
    beside_library: str
    load_F: float
    f_clk_Hz: float
    f_cmp_Hz: float           # the comparator's clock (section 2: f_s)
    gain_Hz: float
    noise_Hz: float
    mc_runs_min: int

    def corner(self, key: str) -> CornerExpect:
        found = [c for c in self.corners if c.key == key]
        assert len(found) == 1, f"no single corner {key!r} in {self.corners}"
        return found[0]


# The specification as written (sections 2, 3 and 4), pinned here apart from its parser.
LITERAL = Expected(
    corners=(CornerExpect("typical", "typical", "tt", "tt_mm", 27.0, 1.8),
             CornerExpect("slow_extreme", "slow extreme", "ss", "ss_mm", 125.0, 1.8),
             CornerExpect("fast_extreme", "fast extreme", "ff", "ff_mm", -40.0, 1.8)),
    judged_library="libs.tech/combined/sky130.lib.spice",
    beside_library="libs.tech/ngspice/sky130.lib.spice",
    load_F=0.5e-12, f_clk_Hz=140e6, f_cmp_Hz=20e6, gain_Hz=100e3, noise_Hz=10e6, mc_runs_min=50)
CORNER_KEYS = tuple(c.key for c in LITERAL.corners)


def from_spec(spec: Specification) -> Expected:
    suffix = spec.monte_carlo.section_suffix
    corners = tuple(CornerExpect(re.sub(r"\s+", "_", c.name), c.name, c.models, c.models + suffix, c.temp_c,
                                 c.vdd_V) for c in spec.corners)
    return Expected(corners=corners, judged_library=spec.models.judged, beside_library=spec.models.beside,
                    load_F=spec.operating_point.load_F, f_clk_Hz=spec.operating_point.f_clk_Hz,
                    f_cmp_Hz=spec.operating_point.comparator_clock_Hz,
                    gain_Hz=spec.row("A_v").scope.at_Hz, noise_Hz=spec.row("v_n").limit.at_Hz,
                    mc_runs_min=spec.monte_carlo.short_runs_min)


@lru_cache(maxsize=1)
def spec_expected() -> Expected:
    return from_spec(load_specification())


@dataclass(frozen=True)
class BenchKind:
    title: str              # bench name in the deck title and the record (mc_beside runs as mc)
    tag: str                # file-name tag of the library run beside
    beside: bool            # on the micro-binned library (else the combined one)
    monte_carlo: bool       # *_mm model sections
    clocked: bool           # CLK a square wave at f_CLK (else held at VDD)
    seed: int | None        # default seed of a bench that draws


BENCHES = {
    "op": BenchKind("op", "", False, False, False, None),
    "frames": BenchKind("frames", "", False, False, True, None),
    "ac": BenchKind("ac", "", False, False, False, None),
    "noise": BenchKind("noise", "", False, False, False, None),
    "mc": BenchKind("mc", "", False, True, False, mc_bench.DEFAULT_SEED),
    "mc_beside": BenchKind("mc", "-ngspice", True, True, False, mc_bench.DEFAULT_SEED),
    "tran": BenchKind("tran", "", False, False, False, tran_bench.DEFAULT_SEED),
    # the comparator's benches: clocked at the comparator clock f_s (section 2)
    "cmp_noise": BenchKind("cmp_noise", "", False, False, True, cmp_noise_bench.DEFAULT_SEED),
    "cmp_decide": BenchKind("cmp_decide", "", False, False, True, None),
    "cmp_mc": BenchKind("cmp_mc", "", False, True, True, cmp_mc_bench.DEFAULT_SEED),
    "cmp_mc_beside": BenchKind("cmp_mc", "-ngspice", True, True, True, cmp_mc_bench.DEFAULT_SEED),
    "cmp_kickback": BenchKind("cmp_kickback", "", False, False, True, None),
}


def comparator_bench(run: "RunId") -> bool:
    return run.bench.startswith("cmp_")


@dataclass(frozen=True)
class RunId:
    cell: str
    view: str
    bench: str              # key of BENCHES
    corner: str             # corner key

    @property
    def kind(self) -> BenchKind:
        return BENCHES[self.bench]

    @property
    def name(self) -> str:
        return f"{self.kind.title}-{self.corner}{self.kind.tag}"

    def folder(self, root: Path) -> Path:
        return root / self.cell / "results" / "runs" / self.view / self.name

    def record(self, root: Path) -> Path:
        return root / self.cell / "results" / self.view / f"{self.name}.result.json"

    def label(self) -> str:
        return f"{self.cell}/{self.view}/{self.bench}/{self.corner}"


def cells_in(root: Path) -> tuple[str, ...]:
    """The registry's cells and every cell folder of the build: a folder holding bench results or the
    cell's own schematic (build/ also holds reports, e.g. build/docs, which are no cell)."""
    found = set(CELLS)
    if root.is_dir():
        found |= {d.name for d in root.iterdir()
                  if d.is_dir() and ((d / "results").is_dir() or (d / f"{d.name}.spice").is_file())}
    return tuple(sorted(found))


def benches_of(cell: str) -> tuple[str, ...]:
    """The cell's benches as the suite runs them; a cell folder the registry does not know is held to the
    amplifier benches' full list (ORDER)."""
    return CELL_BENCHES.get(cell, ORDER)


def clocked_cell(cell: str) -> bool:
    """The cell has a CLK port (the spine; a cell the registry does not know is taken to have one)."""
    return cell not in CELLS or "CLK" in cell_class(cell)().ports


def every_run(root: Path) -> list[RunId]:
    return [RunId(cell, view, bench, key) for cell in cells_in(root) for view in VIEWS for bench in benches_of(cell)
            if cell not in CELLS or bench in view_benches(cell, view) for key in CORNER_KEYS]


# ------------------------------------------------------------------------------------------ deck reading
class DeckError(AssertionError):
    """A value in a deck cannot be read."""


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
# Letters after the scale are a unit (5pF, 1.8V); a bare trailing 'e' is an exponent cut short.
_SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?:(?!e)[a-z]+)?", re.I)


def number(token: str) -> float:
    """A SPICE number with an optional scale suffix (0.5p, 5e-13, 1meg)."""
    m = _SPICE_NUMBER.fullmatch(token.strip())
    if not m:
        raise DeckError(f"unparsed number {token!r}")
    return float(m.group(1)) * _SCALE.get((m.group(2) or "").lower(), 1.0)


def same(a: float, b: float, rel: float = 1e-9) -> bool:
    return abs(a - b) <= rel * max(abs(a), abs(b))


@dataclass(frozen=True)
class Deck:
    title: str
    lines: tuple[str, ...]      # logical lines: continuations joined, comments and blank lines dropped

    @classmethod
    def parse(cls, text: str) -> "Deck":
        raw = text.splitlines()
        if not raw or not raw[0].startswith("*"):
            raise DeckError("deck has no '*' title line")
        lines: list[str] = []
        for line in raw[1:]:
            s = line.strip()
            if not s or s.startswith("*"):
                continue
            if s.startswith("+") and lines:
                lines[-1] += " " + s[1:].strip()
            else:
                lines.append(s)
        return cls(title=raw[0], lines=tuple(lines))

    @property
    def elements(self) -> tuple[str, ...]:
        """The circuit: lines before the .control block."""
        lower = [line.lower() for line in self.lines]
        return self.lines[:lower.index(".control")] if ".control" in lower else self.lines

    def matching(self, pattern: str, elements: bool = False) -> list[re.Match[str]]:
        rx = re.compile(pattern, re.I)
        return [m for m in (rx.fullmatch(line) for line in (self.elements if elements else self.lines)) if m]

    def one(self, pattern: str, what: str, elements: bool = False) -> re.Match[str]:
        found = self.matching(pattern, elements)
        if len(found) != 1:
            raise DeckError(f"{what}: {len(found)} lines of the form {pattern!r}, need exactly one")
        return found[0]


# ------------------------------------------------------------------------------------------ the checks
# Each check returns its problems (empty when the deck holds the specification's value).
def check_identity(deck: Deck, run: RunId, corner: CornerExpect) -> list[str]:
    problems = []
    m = re.fullmatch(r"\*\s*orsum bench (\S+): (\S+) \((\S+)\) at (.+?)\s*", deck.title)
    if not m:
        problems.append(f"identity: unparsed title {deck.title!r}")
    elif m.groups() != (run.kind.title, run.cell, run.view, corner.name):
        problems.append(f"identity: title names {m.groups()}, the folder is "
                        f"{(run.kind.title, run.cell, run.view, corner.name)}")
    incs = deck.matching(r"\.include\s+(\S+)")
    if not incs:
        return problems + ["identity: no .include of the cell's netlist"]
    want = NETLIST[run.view].format(cell=run.cell)
    if Path(incs[0].group(1)).name != want:
        problems.append(f"identity: the deck includes {incs[0].group(1)}, the {run.view} netlist is {want}")
    # A cell loaded by the comparator includes the comparator's netlist of the same view, and nothing else.
    loads = [NETLIST[run.view].format(cell="comparator")] if not clocked_cell(run.cell) else []
    if run.bench == "cmp_kickback":          # the amplifier drives the comparator: its netlist of the same view
        loads = [NETLIST[run.view].format(cell="amplifier")]
    if [Path(m.group(1)).name for m in incs[1:]] != loads:
        problems.append(f"identity: further includes {[m.group(1) for m in incs[1:]]}, expected {loads}")
    return problems


def check_models(deck: Deck, run: RunId, corner: CornerExpect, exp: Expected, kit_root: Path | None) -> list[str]:
    libs = deck.matching(r"\.lib\b.*")
    if not libs:
        return ["library: no .lib line"]
    if len(libs) > 1:
        return [f"library: {len(libs)} .lib lines: {[m.group(0) for m in libs]}"]
    m = re.fullmatch(r"\.lib\s+(\S+)\s+(\S+)", libs[0].group(0), re.I)
    if not m:
        return [f"library: unparsed .lib line {libs[0].group(0)!r}"]
    path, section = m.groups()
    problems = []
    library = exp.beside_library if run.kind.beside else exp.judged_library
    if not path.endswith("/sky130A/" + library):
        problems.append(f"library: {path} is not the kit's {library}")
    elif kit_root is not None and Path(path) != kit_root / "sky130A" / library:
        problems.append(f"library: {path} is not under the kit root {kit_root}")
    want = corner.mc_models if run.kind.monte_carlo else corner.models
    if section != want:
        problems.append(f"section: .lib section {section}, the {corner.name} corner needs {want}")
    return problems


def check_temperature(deck: Deck, corner: CornerExpect) -> list[str]:
    problems = []
    temps = deck.matching(r"\.temp\b.*")
    if len(temps) != 1:
        return [f"temperature: {len(temps)} .temp lines, need exactly one"]
    m = re.fullmatch(r"\.temp\s+(\S+)", temps[0].group(0), re.I)
    if not m:
        return [f"temperature: unparsed {temps[0].group(0)!r}"]
    if not same(number(m.group(1)), corner.temp_c):
        problems.append(f"temperature: .temp {m.group(1)}, the {corner.name} corner is {corner.temp_c:g} C")
    for other in deck.matching(r"(\.options?|option|set)\b.*\btemp\s*=.*"):
        problems.append(f"temperature: a second temperature setting {other.group(0)!r}")
    return problems


def check_supply(deck: Deck, corner: CornerExpect) -> list[str]:
    problems = []
    m = deck.one(r"vdd\s+(\S+)\s+(\S+)\s+dc\s+(\S+)", "supply: the VDD source", elements=True)
    if m.group(1).lower() != "vdd" or m.group(2) != "0":
        problems.append(f"supply: VDD connects {m.group(1)} and {m.group(2)}, not vdd and 0")
    if not same(number(m.group(3)), corner.vdd_V):
        problems.append(f"supply: VDD {m.group(3)} V, the {corner.name} corner is {corner.vdd_V:g} V")
    for other in deck.matching(r"(v\S*)\s+(\S+)\s+(\S+)\b.*", elements=True):
        if other.group(1).lower() != "vdd" and "vdd" in (other.group(2).lower(), other.group(3).lower()):
            problems.append(f"supply: a second source on vdd {other.group(0)!r}")
    for alter in deck.matching(r"alter\s+@?(vdd|vclk)\b.*"):
        problems.append(f"supply: the control block alters a supply or clock source: {alter.group(0)!r}")
    return problems


def check_clock(deck: Deck, run: RunId, corner: CornerExpect, exp: Expected) -> list[str]:
    if not clocked_cell(run.cell):
        # An amplifier cell has no clock; its load comparator's clock is held static at VDD (the level the
        # ac bench shows loads the amplifier more).
        problems = [f"clock: a CLK source in the deck of a cell without a clock: {m.group(0)!r}"
                    for m in deck.matching(r"vclk\s+clk\b.*", elements=True)]
        want = corner.vdd_V
        for m in deck.matching(r"vclkl\s+(\S+)\s+(\S+)\s+(.+)", elements=True):
            held = re.fullmatch(r"dc\s+(\S+)", m.group(3).strip(), re.I)
            if (m.group(1).lower(), m.group(2)) != ("clkl", "0") or not held or not same(number(held.group(1)), want):
                problems.append(f"clock: the load comparator's clock is {m.group(0)!r}, not held at {want:g} V")
        return problems
    m = deck.one(r"vclk\s+clk\s+0\s+(.+)", "clock: the VCLK source", elements=True)
    spec = m.group(1).strip()
    f_clock = exp.f_clk_Hz
    if comparator_bench(run):
        # the comparator's clock runs at f_s; its DC value is the reset level (0), except in cmp_noise,
        # whose .noise is biased in the integration phase (CLK high at DC)
        f_clock = exp.f_cmp_Hz
        dc = re.match(r"dc\s+(\S+)\s+", spec, re.I)
        want_dc = corner.vdd_V if run.bench == "cmp_noise" else 0.0
        if not dc or not same(number(dc.group(1)), want_dc):
            return [f"clock: the DC value of {spec!r} is not {want_dc:g} V"]
        spec = spec[dc.end():]
    if not run.kind.clocked:
        held = re.fullmatch(r"dc\s+(\S+)", spec, re.I)
        if not held:
            return [f"clock: CLK is {spec!r}, not held at VDD"]
        if not same(number(held.group(1)), corner.vdd_V):
            return [f"clock: CLK held at {held.group(1)} V, not VDD = {corner.vdd_V:g} V"]
        return []
    pulse = re.fullmatch(r"pulse\s*\(([^)]*)\)", spec, re.I)
    if not pulse:
        return [f"clock: CLK is {spec!r}, not a pulse source"]
    args = [number(t) for t in pulse.group(1).split()]
    if len(args) != 7:
        return [f"clock: pulse has {len(args)} arguments, not V1 V2 TD TR TF PW PER"]
    problems = []
    if args[0] != 0.0 or not same(args[1], corner.vdd_V):
        problems.append(f"clock: levels {args[0]:g} to {args[1]:g} V, not 0 to {corner.vdd_V:g} V")
    # The period is printed to 7 significant digits.
    if not same(args[6], 1.0 / f_clock, rel=1e-6):
        name = "f_s" if comparator_bench(run) else "f_CLK"
        problems.append(f"clock: period {args[6]:.7g} s is not 1/{name} = {1.0 / f_clock:.7g} s")
    return problems


def check_comparator_load(deck: Deck, run: RunId, exp: Expected) -> list[str]:
    """The comparator's outputs carry the bench's stated next-stage load; in the kickback bench the
    amplifier's outputs (the comparator's inputs) carry the specification's amplifier load."""
    want = {("cloadp", "outp"): cmp_common.OUTPUT_LOAD_F, ("cloadn", "outn"): cmp_common.OUTPUT_LOAD_F}
    if run.bench == "cmp_kickback":
        want.update({("cloadap", "inp"): exp.load_F, ("cloadan", "inn"): exp.load_F})
    got = {(c.group(1).lower(), c.group(2).lower()): c for c in
           deck.matching(r"(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)", elements=True)}
    problems = []
    for key, value in want.items():
        c = got.pop(key, None)
        if c is None:
            problems.append(f"load: no capacitor {key[0].upper()} from {key[1]} to vss")
        elif c.group(3).lower() != "vss" or not same(number(c.group(4)), value):
            problems.append(f"load: {c.group(0)!r} is not {value:g} F to vss")
    problems += [f"load: an unexpected capacitor {c.group(0)!r}" for c in got.values()]
    return problems


def check_load(deck: Deck, exp: Expected, run: RunId | None = None) -> list[str]:
    if run is not None and comparator_bench(run):
        return check_comparator_load(deck, run, exp)
    caps = deck.matching(r"(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)", elements=True)
    got = {}
    problems = []
    if run is not None and not clocked_cell(run.cell):
        # the amplifier cell is loaded by the comparator cell's own netlist, with its inputs on the outputs
        xl = deck.matching(r"(xload)\s+(.*)\s+(\S+)", elements=True)
        if len(xl) != 1 or xl[0].group(3).lower() != "comparator":
            problems.append("load: no single comparator instance XLOAD on the outputs")
        elif not {"outp", "outn"} <= set(xl[0].group(2).lower().split()):
            problems.append(f"load: the comparator {xl[0].group(0)!r} is not on outp and outn")
        if deck.matching(r"xcmp[pn]\s.*", elements=True):
            problems.append("load: the stand-in gate pair is in the deck of a cell loaded by the comparator")
    for c in caps:
        nodes = frozenset((c.group(2).lower(), c.group(3).lower()))
        if nodes not in (frozenset(("outp", "vss")), frozenset(("outn", "vss"))):
            problems.append(f"load: capacitor {c.group(0)!r} is not from an output to VSS")
            continue
        out = sorted(nodes - {"vss"})[0]
        if out in got:
            problems.append(f"load: a second capacitor on {out}: {c.group(0)!r}")
            continue
        got[out] = c
    for out, name in (("outp", "CLOADP"), ("outn", "CLOADN")):
        if out not in got:
            problems.append(f"load: no capacitor from {out} to vss")
            continue
        c = got[out]
        if c.group(1).upper() != name:
            problems.append(f"load: the load on {out} is {c.group(1)}, not {name}")
        if not same(number(c.group(4)), exp.load_F):
            problems.append(f"load: {c.group(1)} is {c.group(4)} F, the specification's load is {exp.load_F:g} F")
    return problems


def _meas_frequency(deck: Deck, result: str) -> tuple[str, float]:
    var = deck.one(rf'echo\s+"RESULT {result} \$&(\w+)"', f"gain frequency: the {result} line").group(1)
    m = deck.one(rf"meas\s+ac\s+{var}\s+find\s+\S+\s+at=(\S+)", f"gain frequency: the meas of {var}")
    return var, number(m.group(1))


def check_gain_frequency(deck: Deck, exp: Expected) -> list[str]:
    problems = []
    for result in ("A_v_dB", "A_v_re", "A_v_im"):
        var, f = _meas_frequency(deck, result)
        if not same(f, exp.gain_Hz):
            problems.append(f"gain frequency: {result} ({var}) is measured at {f:g} Hz, the A_v row's "
                            f"frequency is {exp.gain_Hz:g} Hz")
    # The gain sweeps (dec or oct: one per load clock level); a single-point lin sweep is the input
    # capacitance's, at its own frequency.
    sweeps = deck.matching(r"ac\s+(dec|oct)\s+(\d+)\s+(\S+)\s+(\S+)")
    if not sweeps:
        return problems + ["gain frequency: no .ac dec or oct sweep"]
    for sweep in sweeps:
        lo, hi = number(sweep.group(3)), number(sweep.group(4))
        if not (lo <= exp.gain_Hz * (1 + 1e-9) and exp.gain_Hz <= hi * (1 + 1e-9)):
            problems.append(f"gain frequency: the sweep {lo:g} to {hi:g} Hz does not hold {exp.gain_Hz:g} Hz")
    return problems


def check_noise_frequency(deck: Deck, exp: Expected) -> list[str]:
    problems = []
    sweep = r"\s+(dec|oct|lin)\s+(\d+)\s+(\S+)\s+(\S+)"
    for what, pattern in (("the .noise analysis", r"noise\s+v\(\s*outp\s*,\s*outn\s*\)\s+vd" + sweep),
                          ("the .ac of the referral gain", r"ac" + sweep)):
        m = deck.one(pattern, f"noise frequency: {what}")
        points, lo, hi = int(m.group(2)), number(m.group(3)), number(m.group(4))
        if points != 1 or not same(lo, exp.noise_Hz) or not same(hi, exp.noise_Hz):
            problems.append(f"noise frequency: {what} runs {points} point(s) {lo:g} to {hi:g} Hz, the v_n row "
                            f"is at {exp.noise_Hz:g} Hz")
    return problems


def check_draws(deck: Deck, run: RunId, record: dict, exp: Expected) -> list[str]:
    """Run count and seed of the Monte Carlo benches, the seed of the transient, no draws elsewhere."""
    problems = []
    rec_run = record["run"]
    seeds = deck.matching(r"setseed\b.*")
    if run.kind.seed is None:
        if seeds:
            problems.append(f"seed: a bench that draws nothing sets {seeds[0].group(0)!r}")
        if rec_run.get("seed") is not None:
            problems.append(f"seed: the record says seed {rec_run.get('seed')!r} for a bench that draws nothing")
        return problems
    m = deck.one(r"setseed\s+(\d+)", "seed: setseed")
    seed = int(m.group(1))
    if seed != rec_run.get("seed"):
        problems.append(f"seed: the deck sets seed {seed}, the record says {rec_run.get('seed')!r}")
    elif seed != run.kind.seed:
        problems.append(f"seed: the deck sets seed {seed}, the bench's default is {run.kind.seed}")
    if not run.kind.monte_carlo:
        return problems
    deck.one(r"let\s+orsum_run\s*=\s*0", "runs: the loop counter's start")
    deck.one(r"let\s+orsum_run\s*=\s*orsum_run\s*\+\s*1", "runs: the loop counter's step")
    runs = int(deck.one(r"dowhile\s+orsum_run\s*<\s*(\d+)", "runs: the loop").group(1))
    if runs < exp.mc_runs_min:
        problems.append(f"runs: {runs} Monte Carlo runs, the short form needs at least {exp.mc_runs_min}")
    if runs != rec_run.get("runs"):
        problems.append(f"runs: the deck loops {runs} runs, the record says {rec_run.get('runs')!r}")
    if runs != record.get("figures", {}).get("runs"):
        problems.append(f"runs: the deck loops {runs} runs, the record's figure says "
                        f"{record.get('figures', {}).get('runs')!r}")
    return problems


def check_threads(text: str, spiceinit: str | None) -> list[str]:
    """ngspice reads .spiceinit from the run folder it starts in; the deck may set it too."""
    settings, problems = [], []
    for source, body in ((".spiceinit", spiceinit or ""), ("deck", text)):
        for line in body.splitlines():
            if "num_threads" not in line.lower():
                continue
            m = re.fullmatch(r"\s*set\s+num_threads\s*=\s*(\S+)\s*", line, re.I)
            if not m:
                problems.append(f"threads: unparsed {source} line {line.strip()!r}")
            else:
                settings.append((source, m.group(1)))
    if not settings and not problems:
        problems.append("threads: neither the .spiceinit nor the deck sets num_threads=1")
    problems += [f"threads: the {src} sets num_threads={v}" for src, v in settings if v != "1"]
    return problems


def check_record(record: dict, run: RunId, corner: CornerExpect, exp: Expected) -> list[str]:
    rec = record["run"]
    library = exp.beside_library if run.kind.beside else exp.judged_library
    want = {"bench": run.kind.title, "view": run.view, "corner": corner.name,
            "models": corner.mc_models if run.kind.monte_carlo else corner.models, "library": library}
    problems = [f"record: {k} is {rec.get(k, '(missing)')!r}, expected {v!r}"
                for k, v in want.items() if rec.get(k, "(missing)") != v]
    if record.get("cell") != run.cell:
        problems.append(f"record: cell {record.get('cell')!r}, not {run.cell!r}")
    for key, value in (("temp_c", corner.temp_c), ("vdd", corner.vdd_V)):
        if not isinstance(rec.get(key), (int, float)) or not same(float(rec[key]), value):
            problems.append(f"record: {key} is {rec.get(key, '(missing)')!r}, the {corner.name} corner is {value:g}")
    return problems


def check_deck(text: str, spiceinit: str | None, record: dict, run: RunId, exp: Expected,
               kit_root: Path | None) -> list[str]:
    """Every problem of one run folder's deck, .spiceinit and record."""
    corner = exp.corner(run.corner)
    deck = Deck.parse(text)
    checks = [("identity", lambda: check_identity(deck, run, corner)),
              ("library", lambda: check_models(deck, run, corner, exp, kit_root)),
              ("temperature", lambda: check_temperature(deck, corner)),
              ("supply", lambda: check_supply(deck, corner)),
              ("clock", lambda: check_clock(deck, run, corner, exp)),
              ("load", lambda: check_load(deck, exp, run)),
              ("draws", lambda: check_draws(deck, run, record, exp)),
              ("threads", lambda: check_threads(text, spiceinit)),
              ("record", lambda: check_record(record, run, corner, exp))]
    if run.bench == "ac":
        checks.append(("gain frequency", lambda: check_gain_frequency(deck, exp)))
    if run.bench == "noise":
        checks.append(("noise frequency", lambda: check_noise_frequency(deck, exp)))
    problems: list[str] = []
    for name, check in checks:
        try:
            problems += check()
        except DeckError as exc:
            # A value that cannot be read fails its check; messages without their check's name get it.
            msg = str(exc)
            problems.append(msg if re.match(r"[a-z ]+: ", msg) else f"{name}: {msg}")
    return problems


def _read_text(path: Path, what: str) -> str:
    if not path.is_file():
        raise DeckError(f"{what} {path} is missing or not a file")
    try:
        text = path.read_bytes().decode("utf-8")
    except (OSError, UnicodeDecodeError) as exc:
        raise DeckError(f"{what} {path} cannot be read: {exc}") from exc
    if not text.strip():
        raise DeckError(f"{what} {path} is empty")
    return text


def check_run(root: Path, run: RunId, exp: Expected, kit_root: Path | None) -> list[str]:
    """Every problem of one run of a build; a missing or unreadable deck or record is one."""
    folder = run.folder(root)
    try:
        text = _read_text(folder / "deck.cir", "deck")
        record = json.loads(_read_text(run.record(root), "record"))
        if not isinstance(record, dict) or not isinstance(record.get("run"), dict):
            raise DeckError(f"record {run.record(root)} has no run")
        init = folder / ".spiceinit"
        spiceinit = _read_text(init, ".spiceinit") if init.exists() else None
        return check_deck(text, spiceinit, record, run, exp, kit_root)
    except (DeckError, json.JSONDecodeError) as exc:
        return [f"{type(exc).__name__}: {exc}"]


def check_build(root: Path, exp: Expected, kit_root: Path | None) -> list[str]:
    return [f"{run.label()}: {p}" for run in every_run(root) for p in check_run(root, run, exp, kit_root)]


def main_kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: the decks' model library cannot be located"
    return Path(root)


# ------------------------------------------------------------------------------------ the main build
def test_specification_states_the_pinned_values():
    assert spec_expected() == LITERAL


def test_benches_and_views_are_the_suites():
    assert ORDER == ("op", "frames", "ac", "noise", "mc", "mc_beside", "tran")
    assert set(BENCHES) == {b for benches in CELL_BENCHES.values() for b in benches} | set(ORDER)
    spec = load_specification()
    assert VIEWS == spec.signoff_views + spec.extraction.reported_views


def test_main_build_holds_every_registered_cell():
    assert BUILD_ROOT.is_dir(), f"no main build at {BUILD_ROOT}: `make run` writes it"
    missing = [c for c in CELLS if not (BUILD_ROOT / c / "results").is_dir()]
    assert not missing, f"cells without results in the main build: {missing}"


@pytest.mark.parametrize("run", every_run(BUILD_ROOT), ids=lambda r: f"{r.cell}-{r.view}-{r.bench}-{r.corner}")
def test_deck_of_the_main_build(run):
    problems = check_run(BUILD_ROOT, run, spec_expected(), main_kit_root())
    problems += [p for p in check_run(BUILD_ROOT, run, LITERAL, main_kit_root()) if p not in problems]
    assert not problems, f"{run.label()}:\n" + "\n".join(problems)


# ------------------------------------------------------------------------------ planted build folders
CASE_BENCH = {b: f"{BENCHES[b].title}-typical{BENCHES[b].tag}" for b in BENCHES}


def case_dir(cell: str) -> Path:
    """The typical schematic cases of a cell's benches: the spine's at the top of the case folder, another
    cell's in its own sub-folder (a cell without one is given the spine's, which its checks then reject)."""
    own = CASES / cell
    return own if own.is_dir() else CASES


def case_files(run: RunId) -> tuple[str, str]:
    """Deck and record text of the run, from the typical schematic case of its bench."""
    corner = LITERAL.corner(run.corner)
    typical = LITERAL.corner("typical")
    assert corner.vdd_V == typical.vdd_V, "the case decks hold the typical supply only"
    folder = case_dir(run.cell)
    case_cell = folder.name if folder != CASES else "spine"
    deck = (folder / f"{CASE_BENCH[run.bench]}.cir").read_text()
    section = corner.mc_models if run.kind.monte_carlo else corner.models
    subs = [(rf"(?m)^(\* orsum bench \S+ ){case_cell} \(schematic\) at typical$",
             rf"\g<1>{run.cell} ({run.view}) at {corner.name}"),
            (r"(?m)^(\.lib \S+) tt(_mm)?$", rf"\1 {section}"),
            (r"(?m)^\.temp 27$", f".temp {corner.temp_c:g}"),
            (rf"(?m)^(\.include \S+/){case_cell}\.spice$", r"\g<1>" + NETLIST[run.view].format(cell=case_cell))]
    for pattern, new in subs:
        deck, n = re.subn(pattern, new, deck)
        assert n == 1, f"case deck {CASE_BENCH[run.bench]}: {pattern!r} matched {n} times"
    # the partner cell's netlist (the amplifier's comparator load; the amplifier driving the comparator in
    # the kickback bench), where the case includes one: the same view's
    partner = {"amplifier": "comparator", "comparator": "amplifier"}.get(case_cell)
    if partner:
        deck = re.sub(rf"(?m)^(\.include \S+/){partner}\.spice$",
                      r"\g<1>" + NETLIST[run.view].format(cell=partner), deck)
    record = json.loads((folder / f"{CASE_BENCH[run.bench]}.result.json").read_text())
    record["run"].update(corner=corner.name, models=section, temp_c=corner.temp_c, view=run.view)
    record["cell"] = run.cell
    return deck, json.dumps(record, indent=1, sort_keys=True) + "\n"


def plant(root: Path, run: RunId, deck: str, record: str, spiceinit: str | None) -> None:
    folder = run.folder(root)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.cir").write_text(deck)
    if spiceinit is not None:
        (folder / ".spiceinit").write_text(spiceinit)
    run.record(root).parent.mkdir(parents=True, exist_ok=True)
    run.record(root).write_text(record)


def changed(text: str, old: str, new: str) -> str:
    assert text.count(old) == 1, f"{old!r} occurs {text.count(old)} times"
    return text.replace(old, new)


SPICEINIT_CASE = (CASES / "spiceinit.txt").read_text()


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_case_decks_pass(cell):
    # Every bench's case at every corner and view passes: the rejections below come from the one change.
    assert case_dir(cell) == CASES or case_dir(cell).name == cell
    for view in VIEWS:
        for bench in view_benches(cell, view):
            for key in CORNER_KEYS:
                run = RunId(cell, view, bench, key)
                deck, record = case_files(run)
                assert check_deck(deck, SPICEINIT_CASE, json.loads(record), run, LITERAL, CASE_KIT) == [], run


def test_planted_full_build_passes_and_one_bad_deck_is_named(tmp_path):
    for run in every_run(tmp_path):
        plant(tmp_path, run, *case_files(run), SPICEINIT_CASE)
    assert check_build(tmp_path, LITERAL, CASE_KIT) == []
    # One deck of the planted build off by one degree: exactly that one is named.
    bad = RunId("spine", "extracted_c", "mc", "slow_extreme")
    deck = (bad.folder(tmp_path) / "deck.cir").read_text()
    (bad.folder(tmp_path) / "deck.cir").write_text(changed(deck, ".temp 125\n", ".temp 126\n"))
    problems = check_build(tmp_path, LITERAL, CASE_KIT)
    assert len(problems) == 1 and problems[0].startswith("spine/extracted_c/mc/slow_extreme: temperature"), problems


# Each case: bench, corner key, the pattern of the one problem expected, then the edits (file, old, new).
LIB_C = "/kit/sky130A/libs.tech/combined/sky130.lib.spice"
RUNS_49 = (("deck", "orsum_run < 50\n", "orsum_run < 49\n"), ("record", '"runs": 50,', '"runs": 49,'),
           ("record", '"runs": 50.0', '"runs": 49.0'))
SEED_2 = ("deck", "setseed 20250101\n", "setseed 20250102\n")
MUTATIONS = [
    # model library
    ("op", "typical", r"^library: .* is not the kit's libs\.tech/combined",
     ("deck", "/libs.tech/combined/", "/libs.tech/ngspice/")),
    ("mc", "fast_extreme", r"^library: .* is not the kit's libs\.tech/combined",
     ("deck", "/libs.tech/combined/", "/libs.tech/ngspice/")),
    ("mc_beside", "typical", r"^library: .* is not the kit's libs\.tech/ngspice",
     ("deck", "/libs.tech/ngspice/", "/libs.tech/combined/")),
    ("noise", "typical", r"^library: .* is not the kit's", ("deck", "/kit/sky130A/", "/kit/nokit/")),
    ("ac", "typical", r"^library: .* is not under the kit root", ("deck", "/kit/sky130A/", "/elsewhere/sky130A/")),
    ("op", "typical", r"^library: no \.lib line$", ("deck", f".lib {LIB_C} tt\n", "")),
    ("frames", "typical", r"^library: 2 \.lib lines", ("deck", ".temp 27\n", f".lib {LIB_C} ff\n.temp 27\n")),
    # model section
    ("mc", "slow_extreme", r"^section: .lib section ss, .* needs ss_mm$", ("deck", " ss_mm\n", " ss\n")),
    ("mc_beside", "fast_extreme", r"^section: .lib section ff, .* needs ff_mm$", ("deck", " ff_mm\n", " ff\n")),
    ("op", "slow_extreme", r"^section: .lib section ss_mm, .* needs ss$", ("deck", " ss\n", " ss_mm\n")),
    ("ac", "fast_extreme", r"^section: .lib section tt, .* needs ff$", ("deck", " ff\n", " tt\n")),
    # temperature, each side of each corner
    ("op", "slow_extreme", r"^temperature: \.temp 126, ", ("deck", ".temp 125\n", ".temp 126\n")),
    ("tran", "slow_extreme", r"^temperature: \.temp 124, ", ("deck", ".temp 125\n", ".temp 124\n")),
    ("mc", "fast_extreme", r"^temperature: \.temp -41, ", ("deck", ".temp -40\n", ".temp -41\n")),
    ("noise", "fast_extreme", r"^temperature: \.temp -39, ", ("deck", ".temp -40\n", ".temp -39\n")),
    ("frames", "typical", r"^temperature: \.temp 28, ", ("deck", ".temp 27\n", ".temp 28\n")),
    ("mc_beside", "typical", r"^temperature: \.temp 26, ", ("deck", ".temp 27\n", ".temp 26\n")),
    ("ac", "typical", r"^temperature: 0 \.temp lines", ("deck", ".temp 27\n", "")),
    ("frames", "typical", r"^temperature: a second temperature setting",
     ("deck", ".option klu\n", ".option klu temp=27\n")),
    # supply, each side
    ("op", "typical", r"^supply: VDD 1\.81 V", ("deck", "VDD vdd 0 dc 1.8\n", "VDD vdd 0 dc 1.81\n")),
    ("mc", "slow_extreme", r"^supply: VDD 1\.79 V", ("deck", "VDD vdd 0 dc 1.8\n", "VDD vdd 0 dc 1.79\n")),
    ("op", "typical", r"^supply: the control block alters", ("deck", ".control\n", ".control\nalter vdd dc = 1.9\n")),
    ("ac", "typical", r"^supply: a second source on vdd",
     ("deck", "Vcm cm 0 dc 0.9\n", "Vcm cm 0 dc 0.9\nVx vdd 0 dc 1.8\n")),
    # clock: f_CLK in the frames bench (each side of 1/140 MHz), held at VDD elsewhere
    ("frames", "typical", r"^clock: period 7\.142866e-09 s is not 1/f_CLK",
     ("deck", " 7.142857e-09)", " 7.142866e-09)")),
    ("frames", "fast_extreme", r"^clock: period 7\.142848e-09 s is not 1/f_CLK",
     ("deck", " 7.142857e-09)", " 7.142848e-09)")),
    ("frames", "typical", r"^clock: levels 0 to 1\.81 V", ("deck", "pulse(0 1.8 ", "pulse(0 1.81 ")),
    ("frames", "typical", r"^clock: CLK is 'dc 1.8', not a pulse source",
     ("deck", "VCLK clk 0 pulse(0 1.8 0 5e-11 5e-11 3.521429e-09 7.142857e-09)", "VCLK clk 0 dc 1.8")),
    ("ac", "typical", r"^clock: CLK held at 1\.79 V", ("deck", "VCLK clk 0 dc 1.8\n", "VCLK clk 0 dc 1.79\n")),
    # amplifier load, each side of 0.5 pF, each output
    ("op", "typical", r"^load: CLOADP is 0\.51p F", ("deck", "CLOADP outp vss 5e-13\n", "CLOADP outp vss 0.51p\n")),
    ("tran", "fast_extreme", r"^load: CLOADN is 0\.49p F",
     ("deck", "CLOADN outn vss 5e-13\n", "CLOADN outn vss 0.49p\n")),
    ("mc", "typical", r"^load: no capacitor from outn to vss$", ("deck", "CLOADN outn vss 5e-13\n", "")),
    ("noise", "typical", r"^load: capacitor 'CX outp vdd 5e-13' is not from an output to VSS$",
     ("deck", "CLOADN outn vss 5e-13\n", "CLOADN outn vss 5e-13\nCX outp vdd 5e-13\n")),
    ("frames", "typical", r"^load: a second capacitor on outp",
     ("deck", "CLOADN outn vss 5e-13\n", "CLOADN outn vss 5e-13\nCX outp vss 1e-15\n")),
    # gain frequency of the A_v row (ac bench), each side of 100 kHz
    ("ac", "typical", r"^gain frequency: A_v_dB \(orsum_a\) is measured at 100001 Hz",
     ("deck", "find orsum_gdb at=100000\n", "find orsum_gdb at=100001\n")),
    ("ac", "slow_extreme", r"^gain frequency: A_v_dB \(orsum_a\) is measured at 99999 Hz",
     ("deck", "find orsum_gdb at=100000\n", "find orsum_gdb at=99999\n")),
    ("ac", "typical", r"^gain frequency: A_v_re",
     ("deck", "find orsum_gre at=100000\n", "find orsum_gre at=100001\n")),
    ("ac", "typical", r"^gain frequency: the sweep 100001", ("deck", "ac dec 50 100000 ", "ac dec 50 100001 ")),
    # noise frequency of the v_n row (noise bench), each side of 10 MHz
    ("noise", "typical", r"^noise frequency: the \.noise analysis runs 1 point\(s\) 1\.00001e\+07",
     ("deck", "vd lin 1 1e+07 1e+07\n", "vd lin 1 1.00001e+07 1.00001e+07\n")),
    ("noise", "fast_extreme", r"^noise frequency: the \.noise analysis runs 1 point\(s\) 9\.9999e\+06",
     ("deck", "vd lin 1 1e+07 1e+07\n", "vd lin 1 9.9999e+06 9.9999e+06\n")),
    ("noise", "typical", r"^noise frequency: the \.ac of the referral gain",
     ("deck", "ac lin 1 1e+07 1e+07\n", "ac lin 1 1.00001e+07 1.00001e+07\n")),
    # Monte Carlo run count: below the short form (deck and record agree), and deck against record
    ("mc", "typical", r"^runs: 49 Monte Carlo runs, the short form needs at least 50$", *RUNS_49),
    ("mc_beside", "slow_extreme", r"^runs: 49 Monte Carlo runs, the short form needs at least 50$", *RUNS_49),
    ("mc", "typical", r"^runs: the deck loops 51 runs, the record says 50$",
     ("deck", "orsum_run < 50\n", "orsum_run < 51\n"), ("record", '"runs": 50.0', '"runs": 51.0')),
    ("mc", "typical", r"^runs: the deck loops 50 runs, the record says 51$",
     ("record", '"runs": 50,', '"runs": 51,')),
    ("mc_beside", "typical", r"^runs: the deck loops 50 runs, the record's figure says 51",
     ("record", '"runs": 50.0', '"runs": 51.0')),
    # seeds: deck against record, and against the bench's default
    ("mc", "typical", r"^seed: the deck sets seed 20250102, the record says 20250101$", SEED_2),
    ("mc_beside", "typical", r"^seed: the deck sets seed 20250101, the record says 20250102$",
     ("record", '"seed": 20250101', '"seed": 20250102')),
    ("mc", "fast_extreme", r"^seed: the deck sets seed 20250102, the bench's default is 20250101$",
     SEED_2, ("record", '"seed": 20250101', '"seed": 20250102')),
    ("mc", "typical", r"^seed: setseed: 0 lines", ("deck", "setseed 20250101\n", "")),
    ("tran", "typical", r"^seed: the deck sets seed 1235, the record says 1234$",
     ("deck", "setseed 1234\n", "setseed 1235\n")),
    ("op", "typical", r"^seed: a bench that draws nothing sets", ("deck", ".control\n", ".control\nsetseed 1\n")),
    # one ngspice thread
    ("op", "typical", r"^threads: the \.spiceinit sets num_threads=2$",
     ("spiceinit", "num_threads=1", "num_threads=2")),
    ("mc", "typical", r"^threads: neither the \.spiceinit nor the deck", ("spiceinit", "set num_threads=1\n", "")),
    ("tran", "typical", r"^threads: the deck sets num_threads=2$",
     ("deck", ".control\n", ".control\nset num_threads=2\n")),
    ("ac", "typical", r"^threads: unparsed \.spiceinit line",
     ("spiceinit", "set num_threads=1\n", "set num_threads = 1 4\n")),
    # the record
    ("op", "typical", r"^record: library is '\(missing\)'",
     ("record", ' "library": "libs.tech/combined/sky130.lib.spice",\n', "")),
    ("mc_beside", "typical", r"^record: library is 'libs\.tech/combined",
     ("record", '"libs.tech/ngspice/', '"libs.tech/combined/')),
    ("mc", "slow_extreme", r"^record: models is 'ss'", ("record", '"models": "ss_mm"', '"models": "ss"')),
    ("noise", "slow_extreme", r"^record: temp_c is 126\.0", ("record", '"temp_c": 125.0', '"temp_c": 126.0')),
    ("frames", "typical", r"^record: vdd is 1\.81", ("record", '"vdd": 1.8', '"vdd": 1.81')),
    # identity: the deck in the folder is this view's and this corner's
    ("op", "typical", r"^identity: the deck includes .*spine\.pex_c\.spice",
     ("deck", "/spine.spice\n", "/spine.pex_c.spice\n")),
    ("ac", "typical", r"^identity: title names", ("deck", "(schematic) at typical", "(extracted_rc) at typical")),
]


@pytest.mark.parametrize("bench,key,pattern,edits", [(m[0], m[1], m[2], m[3:]) for m in MUTATIONS],
                         ids=[f"{m[0]}-{m[1]}-{i}" for i, m in enumerate(MUTATIONS)])
def test_one_changed_value_is_rejected(tmp_path, bench, key, pattern, edits):
    run = RunId("spine", "schematic", bench, key)
    files = dict(zip(("deck", "record"), case_files(run)), spiceinit=SPICEINIT_CASE)
    for where, old, new in edits:
        files[where] = changed(files[where], old, new)
    plant(tmp_path, run, files["deck"], files["record"], files["spiceinit"])
    problems = check_run(tmp_path, run, LITERAL, CASE_KIT)
    assert len(problems) == 1 and re.search(pattern, problems[0]), problems


def test_extracted_rc_deck_including_the_c_only_netlist_is_rejected(tmp_path):
    run = RunId("spine", "extracted_rc", "noise", "typical")
    deck, record = case_files(run)
    plant(tmp_path, run, changed(deck, "/spine.pex_rc.spice\n", "/spine.pex_c.spice\n"), record, SPICEINIT_CASE)
    assert check_run(tmp_path, run, LITERAL, CASE_KIT) == [
        "identity: the deck includes /build/spine/spine.pex_c.spice, the extracted_rc netlist is spine.pex_rc.spice"]


def _remove_deck(run: RunId, root: Path) -> None:
    (run.folder(root) / "deck.cir").unlink()


def _deck_is_a_folder(run: RunId, root: Path) -> None:
    _remove_deck(run, root)
    (run.folder(root) / "deck.cir").mkdir()


def _deck_not_utf8(run: RunId, root: Path) -> None:
    (run.folder(root) / "deck.cir").write_bytes(b"* orsum bench op\n.temp \xff\xfe27\n")


def _deck_empty(run: RunId, root: Path) -> None:
    (run.folder(root) / "deck.cir").write_text("")


def _deck_no_title(run: RunId, root: Path) -> None:
    path = run.folder(root) / "deck.cir"
    path.write_text(path.read_text().split("\n", 1)[1])


def _deck_garbled_temp(run: RunId, root: Path) -> None:
    path = run.folder(root) / "deck.cir"
    path.write_text(changed(path.read_text(), ".temp 27\n", ".temp {tc}\n"))


def _record_missing(run: RunId, root: Path) -> None:
    run.record(root).unlink()


def _record_garbled(run: RunId, root: Path) -> None:
    run.record(root).write_text('{"cell": "spine", "run": ')


def _record_without_run(run: RunId, root: Path) -> None:
    run.record(root).write_text('{"cell": "spine"}\n')


def _spiceinit_missing(run: RunId, root: Path) -> None:
    (run.folder(root) / ".spiceinit").unlink()


@pytest.mark.parametrize("spoil,pattern", [
    (_remove_deck, r"deck .* is missing or not a file$"),
    (_deck_is_a_folder, r"deck .* is missing or not a file$"),
    (_deck_not_utf8, r"deck .* cannot be read"),
    (_deck_empty, r"deck .* is empty"),
    (_deck_no_title, r"deck has no '\*' title line"),
    (_deck_garbled_temp, r"^temperature: unparsed number '\{tc\}'"),
    (_record_missing, r"record .* is missing or not a file$"),
    (_record_garbled, r"^JSONDecodeError"),
    (_record_without_run, r"record .* has no run"),
    (_spiceinit_missing, r"^threads: neither the \.spiceinit nor the deck"),
], ids=lambda x: getattr(x, "__name__", "pattern"))
def test_missing_or_unreadable_file_fails(tmp_path, spoil, pattern):
    run = RunId("spine", "schematic", "op", "typical")
    plant(tmp_path, run, *case_files(run), SPICEINIT_CASE)
    assert check_run(tmp_path, run, LITERAL, CASE_KIT) == []
    spoil(run, tmp_path)
    problems = check_run(tmp_path, run, LITERAL, CASE_KIT)
    assert len(problems) == 1 and re.search(pattern, problems[0]), problems


def test_build_without_a_cell_folder_names_every_missing_run(tmp_path):
    problems = check_build(tmp_path, LITERAL, CASE_KIT)
    assert len(problems) == sum(len(view_benches(c, v)) for c in CELLS for v in VIEWS) * len(CORNER_KEYS)
    assert all(re.search(r"deck .* is missing or not a file$", p) for p in problems)


def test_a_cell_folder_of_the_build_is_held_to_every_run(tmp_path):
    # A cell found in the build but not in the registry must have every run too.
    run = RunId("nocell", "schematic", "op", "typical")
    plant(tmp_path, run, "* orsum bench op: nocell (schematic) at typical\n", "{}", SPICEINIT_CASE)
    assert "nocell" in cells_in(tmp_path)
    problems = [p for p in check_build(tmp_path, LITERAL, CASE_KIT) if p.startswith("nocell/")]
    assert len(problems) == len(VIEWS) * len(ORDER) * len(CORNER_KEYS)


def test_an_expectation_off_by_a_unit_fails_a_good_deck():
    # The comparison with the pinned values catches a parser that read 140 MHz as 140 kHz, and a deck
    # written from such a reading fails against the pinned values.
    assert replace(LITERAL, f_clk_Hz=140e3) != LITERAL
    run = RunId("spine", "schematic", "frames", "typical")
    deck, record = case_files(run)
    problems = check_deck(deck, SPICEINIT_CASE, json.loads(record), run, replace(LITERAL, f_clk_Hz=140e3), CASE_KIT)
    assert len(problems) == 1 and problems[0].startswith("clock: period"), problems


@pytest.mark.parametrize("token,value", [("5e-13", 0.5e-12), ("0.5p", 0.5e-12), ("0.5pF", 0.5e-12),
                                         ("100k", 1e5), ("10meg", 1e7), ("1e+07", 1e7), ("-40", -40.0),
                                         ("7.142857e-09", 7.142857e-9), ("1.8", 1.8)])
def test_spice_numbers(token, value):
    assert same(number(token), value)


@pytest.mark.parametrize("token", ["", "p", "1.8.0", "{vdd}", "1e", "0x10"])
def test_unparsed_spice_number_raises(token):
    with pytest.raises(DeckError):
        number(token)


def test_a_report_folder_of_the_build_is_no_cell(tmp_path):
    (tmp_path / "docs" / "datasheets").mkdir(parents=True)
    (tmp_path / "amp" / "results").mkdir(parents=True)
    (tmp_path / "cmp").mkdir()
    (tmp_path / "cmp" / "cmp.spice").write_text(".subckt cmp a\n.ends\n")
    found = cells_in(tmp_path)
    assert "docs" not in found and {"amp", "cmp"} <= set(found)
