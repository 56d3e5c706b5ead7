"""The specification, read from its markdown text into typed frozen dataclasses.

Every limit, corner, extraction rule and operating-point value the checks use comes from here, parsed
from docs/specification.md (the byte copy of the Orsum PRBS receiver channel specification); nothing in
this module restates a number of the specification. A missing section, a table line that does not parse,
an unknown unit or an unknown operating-point item raises SpecError: a specification that cannot be read
is never replaced by defaults.

Units are converted to SI when parsed: mA -> A, MHz/kHz -> Hz, nV/sqrt(Hz) -> V/sqrt(Hz), mV -> V, pF -> F.
dB stays dB and area stays mm^2 (the layout bench writes area_mm2). Each Limit keeps the unit it was
written in (`unit_text`) so datasheets print values the way the specification states them.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

REPO_ROOT = Path(__file__).resolve().parents[2]
DEFAULT_SPEC = REPO_ROOT / "docs" / "specification.md"

# Unit as written -> (unit of the parsed value, scale). Decimal scales so that "1.5 mA" parses to the
# same float as the literal 1.5e-3 (a limit must compare exactly with a figure at the limit).
UNITS: dict[str, tuple[str, Decimal]] = {
    "A": ("A", Decimal(1)), "mA": ("A", Decimal("1e-3")), "µA": ("A", Decimal("1e-6")),
    "uA": ("A", Decimal("1e-6")),
    "dB": ("dB", Decimal(1)),
    "Hz": ("Hz", Decimal(1)), "kHz": ("Hz", Decimal("1e3")), "MHz": ("Hz", Decimal("1e6")),
    "GHz": ("Hz", Decimal("1e9")),
    "V/√Hz": ("V/√Hz", Decimal(1)), "µV/√Hz": ("V/√Hz", Decimal("1e-6")),
    "nV/√Hz": ("V/√Hz", Decimal("1e-9")),
    "V": ("V", Decimal(1)), "mV": ("V", Decimal("1e-3")), "µV": ("V", Decimal("1e-6")),
    "mm²": ("mm²", Decimal(1)),   # kept in mm^2, not m^2
    "F": ("F", Decimal(1)), "pF": ("F", Decimal("1e-12")), "fF": ("F", Decimal("1e-15")),
}

SENSE_LE = "≤"
SENSE_GE = "≥"
SENSE_MEASURED = "measured and printed"


class SpecError(RuntimeError):
    """The specification text cannot be read into the values the checks need."""


def _number(text: str, where: str) -> Decimal:
    try:
        return Decimal(text.replace("−", "-").strip())
    except InvalidOperation as exc:
        raise SpecError(f"{where}: {text!r} is not a number") from exc


def quantity(number: str, unit: str, where: str) -> tuple[float, str]:
    """A number with its written unit, converted (see module docstring) -> (value, unit of value)."""
    if unit not in UNITS:
        raise SpecError(f"{where}: unknown unit {unit!r} (known: {', '.join(UNITS)})")
    si_unit, scale = UNITS[unit]
    return float(_number(number, where) * scale), si_unit


# ----------------------------------------------------------------------------------------- dataclasses
@dataclass(frozen=True)
class OperatingPoint:
    process: str
    vdd_V: float
    vss_V: float
    prbs_n: int                 # first release
    prbs_polynomial: str
    prbs_n_next: int
    prbs_polynomial_next: str
    channels_in_proof_system: int
    f_clk_Hz: float             # for prbs_n
    f_s_Hz: float               # baseband rate per channel, f_clk / N
    load_F: float               # amplifier load per output to VSS (plus the comparator input)
    comparator_clock_Hz: float
    frame: str
    input: str
    frame_timing: str


@dataclass(frozen=True)
class Limit:
    sense: str                  # "≤", "≥" or "measured and printed"
    value: float | None         # in `unit` (None for measured-and-printed rows)
    unit: str | None            # unit of `value` after conversion (A, dB, Hz, V/√Hz, V, mm²)
    unit_text: str | None       # unit as written in the specification (mA, MHz, nV/√Hz, ...)
    at_Hz: float | None         # frequency named in the limit ("at 10 MHz"), else None
    text: str                   # the limit cell as written

    @property
    def scale(self) -> float:
        """Factor from the written unit to `unit` (e.g. 1e-3 for mA)."""
        if self.unit_text is None:
            return 1.0
        return float(UNITS[self.unit_text][1])

    def passes(self, value: float) -> bool:
        if self.sense == SENSE_LE:
            return value <= self.value  # type: ignore[operator]
        if self.sense == SENSE_GE:
            return value >= self.value  # type: ignore[operator]
        raise SpecError(f"limit {self.text!r} has no pass/fail sense")

    def worse(self, a: float, b: float) -> bool:
        """True when a is strictly worse than b under this limit (larger for ≤ rows, smaller for ≥)."""
        if self.sense == SENSE_LE:
            return a > b
        if self.sense == SENSE_GE:
            return a < b
        raise SpecError(f"limit {self.text!r} has no worst sense")

    def display(self, value: float) -> str:
        unit = self.unit_text or self.unit or ""
        return f"{value / self.scale:.6g} {unit}".strip()


@dataclass(frozen=True)
class Scope:
    """Where a row is judged, read from its conditions column."""
    every_corner: bool          # all corners of section 4 are required
    monte_carlo: bool           # judged on the *_mm model sections with a fixed seed and run count
    fixed_seed: bool
    layout: bool                # judged on the laid-out slice, corner-free
    at_Hz: float | None         # frequency named in the conditions ("at 100 kHz"), else None


@dataclass(frozen=True)
class SpecRow:
    id: str
    quantity: str
    limit: Limit
    kind: str                   # binding | stretch
    conditions: str
    scope: Scope

    @property
    def binding(self) -> bool:
        return self.kind == "binding"


@dataclass(frozen=True)
class Corner:
    name: str                   # typical | slow extreme | fast extreme
    models: str                 # tt | ss | ff
    temp_c: float
    vdd_V: float


@dataclass(frozen=True)
class ModelLibraries:
    """Section 4's model libraries, as paths inside the kit (sky130A/...)."""
    judged: str                 # every figure is judged on this library (the combined one)
    beside: str                 # the Monte Carlo rows are also run on this one, printed beside
    beside_rows: tuple[str, ...]  # rows run on `beside` too (σ_os, σ_os,cmp); gates nothing

    def tag(self, library: str) -> str:
        """Short name of a library: the folder under libs.tech (combined, ngspice)."""
        if library not in (self.judged, self.beside):
            raise SpecError(f"model library {library!r} is neither {self.judged} nor {self.beside}")
        return Path(library).parts[1]


@dataclass(frozen=True)
class MonteCarlo:
    section_suffix: str         # "_mm": the kit's local-mismatch sections
    short_runs_min: int         # short form (CI)
    full_runs_min: int          # full form
    fixed_seed: bool
    upper_confidence: float     # e.g. 0.95: the sigma's upper confidence bound is reported


@dataclass(frozen=True)
class Extraction:
    tool: str                   # Magic
    coupling_cthresh: float     # 0: every coupling capacitance kept
    resistance: bool            # extresist
    interconnect: str           # nominal
    paired_corners: tuple[str, ...]   # corner names each paired with the extraction
    gating_views: tuple[str, ...]     # views on which binding rows must be met
    reported_views: tuple[str, ...]   # views reported beside, gating nothing


@dataclass(frozen=True)
class Fault:
    id: str                     # F1..F5, D1, D2
    name: str
    planted_as: str
    caught_by: str


@dataclass(frozen=True)
class Proof:
    id: str                     # "5.1" .. "5.5"
    text: str


@dataclass(frozen=True)
class Inventory:
    cells: tuple[str, ...]
    benches: tuple[str, ...]
    proofs: tuple[str, ...]     # proof ids
    faults: tuple[str, ...]     # fault ids
    cell_note: str              # remark on cells ("each laid out and signed off; ...")


@dataclass(frozen=True)
class Specification:
    edition: str
    operating_point: OperatingPoint
    rows: tuple[SpecRow, ...]
    corners: tuple[Corner, ...]
    models: ModelLibraries
    monte_carlo: MonteCarlo
    extraction: Extraction
    proofs: tuple[Proof, ...]
    faults: tuple[Fault, ...]
    inventory: Inventory
    signoff_views: tuple[str, ...]   # schematic + gating extraction views

    def row(self, row_id: str) -> SpecRow:
        for row in self.rows:
            if row.id == row_id:
                return row
        raise SpecError(f"no row {row_id!r} in the specification table")

    def corner(self, name_or_models: str) -> Corner:
        for corner in self.corners:
            if name_or_models in (corner.name, corner.models):
                return corner
        raise SpecError(f"no corner {name_or_models!r} in section 4 "
                        f"(known: {', '.join(c.name + ' / ' + c.models for c in self.corners)})")

    def model_sections(self) -> tuple[str, ...]:
        plain = tuple(c.models for c in self.corners)
        return plain + tuple(m + self.monte_carlo.section_suffix for m in plain)


# -------------------------------------------------------------------------------------------- markdown
def _sections(text: str) -> dict[str, tuple[str, list[str]]]:
    """'## N. Title' sections -> {N: (title, lines)}."""
    out: dict[str, tuple[str, list[str]]] = {}
    current: str | None = None
    for line in text.splitlines():
        m = re.match(r"^##\s+(\d+)\.\s+(.+?)\s*$", line)
        if m:
            if m.group(1) in out:
                raise SpecError(f"section {m.group(1)} appears twice")
            current = m.group(1)
            out[current] = (m.group(2), [])
        elif line.startswith("## "):
            raise SpecError(f"unparsed section heading {line!r}")
        elif current is not None:
            out[current][1].append(line)
    return out


def _table(lines: list[str], header: tuple[str, ...], where: str) -> list[tuple[str, ...]]:
    """The one table of a section: header must match; every '|' line must have the header's columns."""
    rows: list[tuple[str, ...]] = []
    state = "before"        # before -> header -> separator -> body -> after
    for line in lines:
        is_row = line.lstrip().startswith("|")
        if not is_row:
            if state in ("header", "separator"):
                raise SpecError(f"{where}: table ends before its body: {line!r}")
            if state == "body":
                state = "after"
            continue
        if state == "after":
            raise SpecError(f"{where}: second table or stray table line {line!r}")
        stripped = line.strip()
        if not stripped.endswith("|"):
            raise SpecError(f"{where}: unparsed table line {line!r}")
        cells = tuple(c.strip() for c in stripped[1:-1].split("|"))
        if state == "before":
            if cells != header:
                raise SpecError(f"{where}: table header {cells} is not {header}")
            state = "header"
        elif state == "header":
            if len(cells) != len(header) or not all(re.fullmatch(r":?-{3,}:?", c) for c in cells):
                raise SpecError(f"{where}: unparsed table separator {line!r}")
            state = "separator"
        else:
            if len(cells) != len(header) or any(not c for c in cells):
                raise SpecError(f"{where}: unparsed table line {line!r} "
                                f"(expected {len(header)} non-empty columns)")
            rows.append(cells)
            state = "body"
    if not rows:
        raise SpecError(f"{where}: no table rows")
    return rows


def _bullets(lines: list[str]) -> list[str]:
    """'- ' bullets with their indented continuation lines, joined by single spaces."""
    items: list[str] = []
    for line in lines:
        if line.startswith("- "):
            items.append(line[2:].strip())
        elif items and line.startswith("  ") and line.strip():
            items[-1] += " " + line.strip()
    return items


def _search(pattern: str, text: str, where: str, flags: int = 0) -> re.Match[str]:
    m = re.search(pattern, text, flags)
    if not m:
        raise SpecError(f"{where}: cannot read {pattern!r} from {text!r}")
    return m


# ------------------------------------------------------------------------------------------- section 2
_OP_ITEMS = ("process, supply", "PRBS", "channels in the proof system", "channel clock f_CLK", "frame",
             "amplifier load", "comparator clock", "input", "frame timing")


def _operating_point(lines: list[str]) -> OperatingPoint:
    where = "section 2"
    table = _table(lines, ("item", "value"), where)
    items: dict[str, str] = {}
    for item, value in table:
        if item not in _OP_ITEMS:
            raise SpecError(f"{where}: unknown operating-point item {item!r}")
        if item in items:
            raise SpecError(f"{where}: item {item!r} twice")
        items[item] = value
    missing = [i for i in _OP_ITEMS if i not in items]
    if missing:
        raise SpecError(f"{where}: missing items {missing}")

    ps = items["process, supply"]
    process = _search(r"^(\w+),", ps, where).group(1)
    vdd, unit = quantity(_search(r"VDD = ([\d.]+) V\b", ps, where).group(1), "V", where)
    vss, _ = quantity(_search(r"VSS = ([\d.]+) V\b", ps, where).group(1), "V", where)

    prbs = items["PRBS"]
    first = _search(r"N = (\d+) \(([^)]*)\) for the first release", prbs, where)
    nxt = _search(r"N = (\d+) \(([^)]*)\) next", prbs, where)
    n = int(first.group(1))

    channels = int(_search(r"^(\d+)\b", items["channels in the proof system"], where).group(1))

    clk = items["channel clock f_CLK"]
    m = _search(r"([\d.]+) (MHz|kHz|GHz) for N = (\d+)", clk, where)
    f_clk, _ = quantity(m.group(1), m.group(2), where)
    if int(m.group(3)) != n:
        raise SpecError(f"{where}: f_CLK is given for N = {m.group(3)}, first release has N = {n}")
    m = _search(r"f_s = f_CLK/N = ([\d.]+) (MHz|kHz)", clk, where)
    f_s, _ = quantity(m.group(1), m.group(2), where)
    if abs(f_clk - n * f_s) > 1e-9 * f_clk:
        raise SpecError(f"{where}: f_CLK {f_clk} Hz is not N x f_s = {n} x {f_s} Hz")

    m = _search(r"^([\d.]+) (pF|fF) from each output to VSS", items["amplifier load"], where)
    load, _ = quantity(m.group(1), m.group(2), where)

    m = _search(r"^f_s \(([\d.]+) (MHz|kHz)\)", items["comparator clock"], where)
    f_cmp, _ = quantity(m.group(1), m.group(2), where)
    if f_cmp != f_s:
        raise SpecError(f"{where}: comparator clock {f_cmp} Hz is said to be f_s but f_s is {f_s} Hz")

    return OperatingPoint(process=process, vdd_V=vdd, vss_V=vss, prbs_n=n, prbs_polynomial=first.group(2),
                          prbs_n_next=int(nxt.group(1)), prbs_polynomial_next=nxt.group(2),
                          channels_in_proof_system=channels, f_clk_Hz=f_clk, f_s_Hz=f_s, load_F=load,
                          comparator_clock_Hz=f_cmp, frame=items["frame"], input=items["input"],
                          frame_timing=items["frame timing"])


# ------------------------------------------------------------------------------------------- section 3
_LIMIT = re.compile(r"^(≤|≥)\s*([0-9]+(?:\.[0-9]+)?)\s+(\S+?)(?:\s+at\s+([0-9]+(?:\.[0-9]+)?)\s+(\S+))?$")


def _limit(text: str, where: str) -> Limit:
    if text == SENSE_MEASURED:
        return Limit(sense=SENSE_MEASURED, value=None, unit=None, unit_text=None, at_Hz=None, text=text)
    m = _LIMIT.match(text)
    if not m:
        raise SpecError(f"{where}: unparsed limit {text!r}")
    value, unit = quantity(m.group(2), m.group(3), where)
    at_hz = None
    if m.group(4):
        at_hz, at_unit = quantity(m.group(4), m.group(5), where)
        if at_unit != "Hz":
            raise SpecError(f"{where}: limit {text!r} is 'at' something other than a frequency")
    return Limit(sense=m.group(1), value=value, unit=unit, unit_text=m.group(3), at_Hz=at_hz, text=text)


def _scope(row_id: str, kind: str, conditions: str, where: str) -> Scope:
    c = conditions
    every = "every corner" in c
    mc = "Monte Carlo" in c
    layout = "as laid out" in c
    if mc and "tt (tt_mm) and the two extreme corners" in c:
        every = True
    seed = "fixed seed" in c
    at_hz = None
    m = re.search(r"\bat ([0-9.]+) (kHz|MHz|Hz)\b", c)
    if m:
        at_hz, _ = quantity(m.group(1), m.group(2), where)
    if kind == "binding" and not (every or layout):
        raise SpecError(f"{where}: row {row_id}: cannot tell from its conditions {c!r} where it is "
                        "judged (every corner, the Monte Carlo corners, or as laid out)")
    if every and layout:
        raise SpecError(f"{where}: row {row_id}: conditions name both corners and the layout")
    return Scope(every_corner=every, monte_carlo=mc, fixed_seed=seed, layout=layout, at_Hz=at_hz)


def _rows(lines: list[str]) -> tuple[SpecRow, ...]:
    where = "section 3"
    out: list[SpecRow] = []
    for row_id, qty, limit, kind, cond in _table(lines, ("row", "quantity", "limit", "kind", "conditions"),
                                                 where):
        w = f"{where}, row {row_id}"
        if kind not in ("binding", "stretch"):
            raise SpecError(f"{w}: kind {kind!r} is neither binding nor stretch")
        lim = _limit(limit, w)
        if kind == "binding" and lim.sense == SENSE_MEASURED:
            raise SpecError(f"{w}: a binding row needs a limit")
        if any(r.id == row_id for r in out):
            raise SpecError(f"{w}: row id twice")
        out.append(SpecRow(id=row_id, quantity=qty, limit=lim, kind=kind, conditions=cond,
                           scope=_scope(row_id, kind, cond, w)))
    return tuple(out)


# ------------------------------------------------------------------------------------------- section 4
def _models(text: str, where: str) -> ModelLibraries:
    judged = _search(r"^Models: the kit's combined model library \((libs\.tech/[\w./]+\.lib\.spice)\b", text,
                     where).group(1)
    m = _search(r"The offset Monte Carlo rows \(([^)]*)\) are also run on the kit's original micro-binned "
                r"library \((libs\.tech/[\w./]+\.lib\.spice)\)", text, where)
    _search(r"printed beside and gate nothing", text, where)
    _search(r"A datasheet names the library of every figure", text, where)
    rows = tuple(r.strip() for r in m.group(1).split(", "))      # "σ_os,cmp" holds a comma of its own
    if judged == m.group(2):
        raise SpecError(f"{where}: the judged and the beside model library are the same file")
    return ModelLibraries(judged=judged, beside=m.group(2), beside_rows=rows)


def _corners(lines: list[str]) -> tuple[tuple[Corner, ...], ModelLibraries, MonteCarlo, Extraction]:
    where = "section 4"
    corners: list[Corner] = []
    for name, models, temp, supply in _table(lines, ("corner", "models", "temperature", "supply"), where):
        if not re.fullmatch(r"[a-z]+", models):
            raise SpecError(f"{where}: unparsed models {models!r}")
        t = _search(r"^([−-]?[\d.]+) °C$", temp, where).group(1)
        s = _search(r"^([\d.]+) V$", supply, where).group(1)
        corners.append(Corner(name=name, models=models, temp_c=float(_number(t, where)),
                              vdd_V=float(_number(s, where))))
    if len({c.name for c in corners}) != len(corners) or len({c.models for c in corners}) != len(corners):
        raise SpecError(f"{where}: corner names or model sections repeat")

    bullets = _bullets(lines)
    mc_text = [b for b in bullets if b.startswith("Monte Carlo")]
    ex_text = [b for b in bullets if b.startswith("Extraction")]
    model_text = [b for b in bullets if b.startswith("Models")]
    if len(mc_text) != 1 or len(ex_text) != 1 or len(model_text) != 1:
        raise SpecError(f"{where}: expected one Models, one Monte Carlo and one Extraction item, got {bullets}")
    models = _models(model_text[0], where)
    mc_t, ex_t = mc_text[0], ex_text[0]
    suffix = _search(r"the kit's \*(_\w+) sections", mc_t, where).group(1)
    short = int(_search(r"short form in CI at least (\d+) runs", mc_t, where).group(1))
    full = int(_search(r"full form at least (\d+)", mc_t, where).group(1))
    conf = float(_search(r"its ([\d.]+) % upper confidence bound", mc_t, where).group(1)) / 100.0
    mc = MonteCarlo(section_suffix=suffix, short_runs_min=short, full_runs_min=full,
                    fixed_seed="fixed seeds" in mc_t, upper_confidence=conf)

    tool = _search(r"^Extraction: (\w+),", ex_t, where).group(1)
    cthresh = float(_search(r"\(cthresh ([\d.]+)\)", ex_t, where).group(1))
    resistance = _search(r"resistance \((extresist)\)", ex_t, where) is not None
    interconnect = _search(r"(\w+) interconnect", ex_t, where).group(1)
    _search(r"paired with every process corner above", ex_t, where)
    _search(r"The C-only extraction is reported beside it", ex_t, where)
    ex = Extraction(tool=tool, coupling_cthresh=cthresh, resistance=resistance, interconnect=interconnect,
                    paired_corners=tuple(c.name for c in corners), gating_views=("extracted_rc",),
                    reported_views=("extracted_c",))
    return tuple(corners), models, mc, ex


# ------------------------------------------------------------------------------------- sections 5, 7, 9
def _proofs(lines: list[str]) -> tuple[Proof, ...]:
    items: list[list[str]] = []
    numbers: list[int] = []
    for line in lines:
        m = re.match(r"^(\d+)\.\s+(.*)$", line)
        if m:
            numbers.append(int(m.group(1)))
            items.append([m.group(2).strip()])
        elif items and line.startswith("   ") and line.strip():
            items[-1].append(line.strip())
    if not items or numbers != list(range(1, len(numbers) + 1)):
        raise SpecError(f"section 5: numbered items {numbers} are not 1..n")
    return tuple(Proof(id=f"5.{n}", text=" ".join(t)) for n, t in zip(numbers, items))


def _faults(lines: list[str]) -> tuple[Fault, ...]:
    where = "section 7"
    out: list[Fault] = []
    for fault, planted, caught in _table(lines, ("fault", "planted in a copy as", "must be caught by"), where):
        m = re.match(r"^([FD]\d+)\s+(.+)$", fault)
        if not m:
            raise SpecError(f"{where}: unparsed fault {fault!r}")
        if any(f.id == m.group(1) for f in out):
            raise SpecError(f"{where}: fault {m.group(1)} twice")
        out.append(Fault(id=m.group(1), name=m.group(2), planted_as=planted, caught_by=caught))
    return tuple(out)


def _split_top(text: str) -> list[str]:
    """Split on commas outside parentheses."""
    parts, depth, cur = [], 0, ""
    for ch in text:
        depth += ch == "("
        depth -= ch == ")"
        if depth < 0:
            raise SpecError(f"section 9: unbalanced parentheses in {text!r}")
        if ch == "," and depth == 0:
            parts.append(cur.strip())
            cur = ""
        else:
            cur += ch
    if depth:
        raise SpecError(f"section 9: unbalanced parentheses in {text!r}")
    parts.append(cur.strip())
    return [p for p in parts if p]


def _inventory(lines: list[str], proofs: tuple[Proof, ...], faults: tuple[Fault, ...]) -> Inventory:
    where = "section 9"
    text = " ".join(line.strip() for line in lines if line.strip())
    m = _search(r"Cells: (.+?)\. Benches: (.+?)\. Proofs: (.+?)\. Faults: (.+?)\.$", text, where)
    cells: list[str] = []
    note = ""
    for part in _split_top(m.group(1)):
        pm = re.fullmatch(r"(.+?)\s*\((.+)\)", part)
        name = pm.group(1) if pm else part
        if pm and ";" in pm.group(2):     # the remark on every cell rides on the last one
            note = pm.group(2)
        cells.append(name)
    benches = _split_top(m.group(2))
    pm = _search(r"^section 5 items (\d+)[–-](\d+)$", m.group(3), where)
    proof_ids = tuple(f"5.{i}" for i in range(int(pm.group(1)), int(pm.group(2)) + 1))
    known = {p.id for p in proofs}
    if not set(proof_ids) <= known:
        raise SpecError(f"{where}: proofs {proof_ids} not all in section 5 ({sorted(known)})")
    if m.group(4) != "section 7":
        raise SpecError(f"{where}: faults are {m.group(4)!r}, expected 'section 7'")
    if len(set(cells)) != len(cells) or len(set(benches)) != len(benches):
        raise SpecError(f"{where}: an inventory item repeats")
    return Inventory(cells=tuple(cells), benches=tuple(benches), proofs=proof_ids,
                     faults=tuple(f.id for f in faults), cell_note=note)


# ----------------------------------------------------------------------------------------------- entry
_REQUIRED = {"2": "Operating point", "3": "Specification table", "4": "Corners, Monte Carlo and extraction",
             "5": "Proof of agreement", "7": "Faults the checks must catch", "9": "Inventory"}


def parse_specification(text: str) -> Specification:
    sections = _sections(text)
    for number, title in _REQUIRED.items():
        if number not in sections:
            raise SpecError(f"section {number} ({title}) is missing")
        if not sections[number][0].startswith(title):
            raise SpecError(f"section {number} is titled {sections[number][0]!r}, expected {title!r}")
    edition = _search(r"^Edition (\w+)\.", text, "preamble", re.M).group(1)
    corners, models, mc, ex = _corners(sections["4"][1])
    proofs = _proofs(sections["5"][1])
    faults = _faults(sections["7"][1])
    rows = _rows(sections["3"][1])
    for r in models.beside_rows:
        if r not in {row.id for row in rows} or not any(row.id == r and row.scope.monte_carlo for row in rows):
            raise SpecError(f"section 4: {r!r} is run on the micro-binned library but is not a Monte Carlo row")
    sec3 = " ".join(sections["3"][1])
    _search(r"Every binding row is met at schematic level and again after parasitic extraction", sec3,
            "section 3")
    return Specification(edition=edition, operating_point=_operating_point(sections["2"][1]), rows=rows,
                         corners=corners, models=models, monte_carlo=mc, extraction=ex, proofs=proofs, faults=faults,
                         inventory=_inventory(sections["9"][1], proofs, faults),
                         signoff_views=("schematic",) + ex.gating_views)


def load_specification(path: Path | str | None = None) -> Specification:
    path = Path(path) if path is not None else DEFAULT_SPEC
    if not path.is_file():
        raise SpecError(f"specification not found at {path}")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as exc:
        raise SpecError(f"specification {path} is not UTF-8: {exc}") from exc
    return parse_specification(text)
