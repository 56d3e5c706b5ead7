"""ngspice runner: one run folder per run, one batch process, strict reading of what the deck prints.

A run passes only if ngspice exits 0, no output line trips an error pattern (ERROR_PATTERNS; the only
lines let through are ngspice's echoes of the deck's own title), every expected result key is printed exactly once as a finite number and every
expected data file is written and readable. Anything else raises SimError: a failure never becomes a
pass, a zero or a skipped figure.

Results: the deck prints each figure on its own line as `RESULT <key> <number>` (ngspice's
`echo "RESULT key $&vector"`, six significant digits). Bulk data (waveforms, sweeps) the deck writes
with `wrdata` (`set wr_singlescale`, `set wr_vecnames`) and read_wrdata() reads it strictly.

Limits are counts, never seconds: the runner writes ngspice's iteration limits into every deck
(SimLimits) and benches loop a fixed number of runs. Nothing is judged by elapsed time; the elapsed
time is only recorded.

Instance parameters: ngspice ignores an unknown instance parameter of a subcircuit device and exits 0
(tool facts, ngspice), so every netlist handed to the runner and the deck itself are checked here first:
each parameter of a kit device must be one of KNOWN_PARAMS, and each parameter of an instance of a
subcircuit defined in the checked text must be one that subcircuit declares.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Mapping, Sequence

import numpy as np

from orsum.netlist_text import NetlistError, logical_lines, parse_subckts, split_tokens
from orsum.pdk.sky130 import MIM, NFET, PFET


class SimError(RuntimeError):
    """An ngspice run failed, printed an error, or did not print every expected result."""


# ------------------------------------------------------------------------------ instance parameters
# Design parameters the project writes (W, L, nf, m, mult for MOSFETs; W, L, m for MIM), plus the
# source/drain geometry Magic's ext2spice writes on extracted MOSFETs. Every name except `m` (ngspice's
# own instance multiplier) is a parameter of the kit subcircuit in the combined library; a test reads
# the kit files to prove it.
_MOS_PARAMS = frozenset({"w", "l", "nf", "m", "mult",
                         "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd"})
# Kit poly resistors (the specification allows them where needed): the generic high-sheet-resistance
# device takes W and L; its fixed-width variants (as Magic names them) take L only.
_RES_HIGH_PO = "sky130_fd_pr__res_high_po"
KNOWN_PARAMS: Mapping[str, frozenset[str]] = {
    NFET.lower(): _MOS_PARAMS,
    PFET.lower(): _MOS_PARAMS,
    MIM.lower(): frozenset({"w", "l", "m"}),
    _RES_HIGH_PO: frozenset({"w", "l", "m", "mult"}),
    **{f"{_RES_HIGH_PO}_{w}": frozenset({"l", "m", "mult"}) for w in ("0p35", "0p69", "1p41", "2p85", "5p73")},
}
# Plain R and C elements (benches, parasitic extraction): ngspice's own instance parameters.
_RC_PARAMS = frozenset({"r", "c", "m", "temp", "dtemp", "tc1", "tc2", "scale", "w", "l", "ic", "noisy", "ac"})

_PARAM = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(.+)$")


def check_instance_parameters(text: str, source: str = "netlist",
                              subckt_params: Mapping[str, frozenset[str]] | None = None,
                              has_title: bool = False) -> dict[str, frozenset[str]]:
    """Raise SimError on an instance parameter that is not known; return the subcircuits defined here.

    subckt_params: parameters of subcircuits defined in other files checked before this one.
    has_title: the text is a deck, whose first line is its title (never an element).
    """
    defined: dict[str, frozenset[str]] = dict(subckt_params or {})
    try:
        if has_title:       # a deck's first line is its title, which the reader must not take as an element
            text = "*" + text
        lines = logical_lines(text)
        # Every .subckt and the instance parameters its line declares (ngspice's `m` is always known).
        for key, sub in parse_subckts(text, where=source).items():
            defined[key] = frozenset(sub.line_params | {"m"})
    except NetlistError as exc:
        raise SimError(str(exc)) from exc
    in_control = False
    for number, line in lines:
        low = line.lower()
        if low.startswith(".control"):
            in_control = True
            continue
        if low.startswith(".endc"):
            in_control = False
            continue
        if in_control or low.startswith("."):
            continue
        toks = split_tokens(low)
        kind = toks[0][0]
        if kind == "x":
            names = [t for t in toks[1:] if "=" not in t]
            params = [t for t in toks[1:] if "=" in t]
            if not names:
                raise SimError(f"{source}:{number}: instance {toks[0]} names no subcircuit")
            model = names[-1]
            if model in KNOWN_PARAMS:
                known = KNOWN_PARAMS[model]
            elif model in defined:
                known = defined[model]
            elif model.startswith("sky130_fd_pr__"):
                raise SimError(f"{source}:{number}: {toks[0]} uses kit device {model}, whose instance "
                               f"parameters this runner does not list (known devices: "
                               f"{', '.join(sorted(KNOWN_PARAMS))})")
            else:
                raise SimError(f"{source}:{number}: {toks[0]} instantiates {model}, which is neither a "
                               "known kit device nor a subcircuit defined in the checked netlists")
            _require_known(source, number, toks[0], model, params, known)
        elif kind == "m":
            raise SimError(f"{source}:{number}: bare MOSFET element {toks[0]}: kit MOSFETs are "
                           "subcircuits (X lines); an M line cannot be parameter-checked")
        elif kind in "rc":
            params = [t for t in toks[3:] if "=" in t]
            _require_known(source, number, toks[0], kind.upper(), params, _RC_PARAMS)
    return {k: v for k, v in defined.items()}


def _require_known(source: str, number: int, inst: str, model: str, params: Iterable[str],
                   known: frozenset[str]) -> None:
    for token in params:
        m = _PARAM.match(token)
        if not m:
            raise SimError(f"{source}:{number}: {inst}: unreadable parameter {token!r}")
        if m.group(1) not in known:
            raise SimError(f"{source}:{number}: {inst} ({model}): unknown instance parameter "
                           f"{m.group(1)!r} (known: {', '.join(sorted(known))}); ngspice would ignore it")


# ---------------------------------------------------------------------------------- output scanning
# A line trips the error scan if it contains any of these (case-insensitive): ngspice writes
# "Error: ...", "ERROR, ..." and "... failed!" for failed meas, unknown vectors, missing .lib sections
# and aborted analyses; "timestep too small" and "aborted" for a transient that gave up; "not available",
# "no data saved", "no simulations run" and "invalid" for an analysis whose vectors were not kept.
ERROR_PATTERNS: tuple[re.Pattern[str], ...] = tuple(re.compile(p, re.I) for p in (
    r"error", r"failed", r"timestep too small", r"aborted", r"no such vector", r"no such variable",
    r"unknown (subckt|model|parameter)", r"could not find", r"can't find", r"cannot find",
    r"not available", r"no data saved", r"no simulations? run", r"invalid",
))
# Benign lines that contain a pattern above: only ngspice's echo of the deck's own title, which it prints
# when it loads the deck ("Circuit: <title>") and on every `reset` ("Reset re-loads circuit <title>").
# The benches' titles name the cell, which may contain such a word (a cell called error_amp), so the
# echo of exactly this deck's title is accepted, nothing looser. No other line that trips a pattern is
# accepted: none was seen in the benches' runs on this machine.
BENIGN_TITLE_ECHOES = ("Circuit: {title}", "Reset re-loads circuit {title}")


def scan_errors(stdout: str, stderr: str, title: str | None = None) -> list[str]:
    """Every output line that trips an error pattern and is not an echo of the deck title."""
    benign = {form.format(title=title.strip()) for form in BENIGN_TITLE_ECHOES} if title else set()
    bad: list[str] = []
    for stream in (stdout, stderr):
        for raw in stream.replace("\r", "\n").splitlines():
            line = raw.strip()
            if not line or line in benign:
                continue
            if any(p.search(line) for p in ERROR_PATTERNS):
                bad.append(line)
    return bad


# ------------------------------------------------------------------------------------------ results
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_RESULT = re.compile(rf"^RESULT ([A-Za-z_][A-Za-z0-9_]*) ({_NUMBER})$")


def parse_results(stdout: str, expected: Iterable[str]) -> dict[str, float]:
    """Read `RESULT key value` lines strictly: every expected key exactly once, finite, nothing else."""
    expected = list(expected)
    found: dict[str, float] = {}
    for raw in stdout.replace("\r", "\n").splitlines():
        line = raw.strip().strip('"')
        if not line.startswith("RESULT"):
            continue
        m = _RESULT.match(line)
        if not m:
            raise SimError(f"garbled result line {raw.strip()!r} (expected 'RESULT <key> <number>')")
        key, value = m.group(1), float(m.group(2))
        if not math.isfinite(value):
            raise SimError(f"result {key} is not finite: {m.group(2)}")
        if key in found:
            raise SimError(f"result {key} printed twice")
        found[key] = value
    missing = [k for k in expected if k not in found]
    if missing:
        raise SimError(f"missing result keys {missing}")
    extra = [k for k in found if k not in expected]
    if extra:
        raise SimError(f"unexpected result keys {extra}")
    return found


def read_wrdata(path: Path, columns: Sequence[str], min_rows: int = 1) -> dict[str, np.ndarray]:
    """Read a file written by `wrdata` with wr_singlescale and wr_vecnames: a header naming the scale and
    every vector, then rows of numbers. The header must list exactly `columns` (scale first)."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"data file {path} was not written")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if not lines:
        raise SimError(f"data file {path} is empty")
    header = lines[0].split()
    if [h.lower() for h in header] != [c.lower() for c in columns]:
        raise SimError(f"data file {path}: header {header} is not {list(columns)}")
    rows: list[list[float]] = []
    number = re.compile(rf"^{_NUMBER}$")
    for i, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(columns) or not all(number.match(p) for p in parts):
            raise SimError(f"data file {path}:{i}: garbled row {ln!r}")
        rows.append([float(p) for p in parts])
    if len(rows) < min_rows:
        raise SimError(f"data file {path}: {len(rows)} rows, fewer than {min_rows}")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise SimError(f"data file {path}: non-finite values")
    return {c: data[:, i] for i, c in enumerate(columns)}


# ---------------------------------------------------------------------------------------------- run
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
# ngspice prints this when .spiceinit's `set ngbehavior=hsa` was read; its absence means the deck ran
# without the settings sky130 needs (nf > 1 would be wrong), so the run fails.
_HSA_NOTE = "Compatibility modes selected: hs a"


@dataclass(frozen=True)
class SimLimits:
    """Count limits written into every deck (ngspice options): DC iterations, DC-sweep iterations,
    transient iterations per time point, gmin and source steps.

    gminsteps = 1 is ngspice's own default and selects its dynamic gmin stepping; a count above 1 selects
    the fixed SPICE3 ladder instead, which failed on the amplifier cell at ff/-40 C (and on its comparator
    load's bistable latch) where the dynamic stepping converges."""
    itl1: int = 200
    itl2: int = 100
    itl4: int = 20
    gminsteps: int = 1
    srcsteps: int = 20

    def option_line(self) -> str:
        return (f".options itl1={self.itl1} itl2={self.itl2} itl4={self.itl4} "
                f"gminsteps={self.gminsteps} srcsteps={self.srcsteps}")


@dataclass(frozen=True)
class SimRun:
    folder: Path
    deck: Path
    rc: int
    stdout: str
    stderr: str
    results: dict[str, float]
    data: dict[str, dict[str, np.ndarray]] = field(default_factory=dict)
    elapsed_s: float = 0.0          # recorded only; never used to judge a run


def ngspice_executable() -> str:
    exe = shutil.which("ngspice")
    if exe is None:
        raise SimError("ngspice not found on PATH (a missing simulator is a failure)")
    return exe


def run_deck(deck: str, folder: Path | str, expected: Iterable[str] = (),
             netlists: Sequence[Path | str] = (), data_files: Mapping[str, Sequence[str]] | None = None,
             limits: SimLimits = SimLimits(), min_rows: int = 1) -> SimRun:
    """Run one deck in its own folder and return its results; raise SimError on any failure.

    deck: the deck text; its first line is the title (a '*' comment) and the runner puts the count
      limits right after it.
    netlists: files the deck includes; their instance parameters are checked before the run.
    data_files: file name (written by the deck's wrdata, relative to the folder) -> expected columns.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SimError("deck must start with a '*' title line")
    if not any(ln.strip().lower() == ".end" for ln in lines):
        raise SimError("deck has no .end line")

    # Parameter names: included netlists first (their subcircuits may be used by the deck), then the deck.
    defined: dict[str, frozenset[str]] = {}
    for path in netlists:
        path = Path(path)
        if not path.is_file():
            raise SimError(f"netlist {path} does not exist")
        defined.update(check_instance_parameters(path.read_text(), str(path), defined))
    check_instance_parameters(deck, "deck.cir", defined, has_title=True)

    text = "\n".join([lines[0], limits.option_line(), *lines[1:]]) + "\n"
    deck_path = folder / "deck.cir"
    data_files = dict(data_files or {})
    # Remove what an earlier run in this folder left, so a stale file can never pass as this run's.
    for name in ("stdout.txt", "stderr.txt", "rc.txt", *data_files):
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path.write_text(text)

    exe = ngspice_executable()
    env = dict(os.environ)
    env.setdefault("HOME", str(folder))
    start = time.monotonic()
    try:
        proc = subprocess.run([exe, "-b", deck_path.name], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, env=env, errors="replace")
    except OSError as exc:
        raise SimError(f"ngspice could not be started: {exc}") from exc
    elapsed = time.monotonic() - start
    (folder / "stdout.txt").write_text(proc.stdout)
    (folder / "stderr.txt").write_text(proc.stderr)
    (folder / "rc.txt").write_text(f"{proc.returncode}\n")

    where = f"ngspice run in {folder}"
    bad = scan_errors(proc.stdout, proc.stderr, lines[0])
    if proc.returncode != 0:
        detail = "; ".join(bad[:5]) or (proc.stderr.strip().splitlines() or ["no message"])[-1]
        raise SimError(f"{where}: exit code {proc.returncode}: {detail}")
    if bad:
        raise SimError(f"{where}: error lines in the output: {'; '.join(bad[:5])}")
    if _HSA_NOTE not in proc.stdout + proc.stderr:
        raise SimError(f"{where}: .spiceinit was not read (no '{_HSA_NOTE}' note)")
    try:
        results = parse_results(proc.stdout, expected)
        data = {name: read_wrdata(folder / name, cols, min_rows) for name, cols in data_files.items()}
    except SimError as exc:
        raise SimError(f"{where}: {exc}") from exc
    return SimRun(folder=folder, deck=deck_path, rc=proc.returncode, stdout=proc.stdout, stderr=proc.stderr,
                  results=results, data=data, elapsed_s=elapsed)
