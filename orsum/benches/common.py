"""What every bench shares: the setup, the test fixture around the cell, result records, parallel corners.

The fixture (one for all benches, so the benches measure the same circuit):
- VDD and CLK from ideal sources at the corner's supply (CLK held high: the sampling switches on);
- a differential input from ONE source `Vd` (node d) through a balun of two ideal VCVS,
  INP = CM + d/2 and INN = CM - d/2, CM from an ideal source at the bench's input common mode. Ideal
  elements are bench elements only, never inside the cell. One source means .noise (unit drive of the
  named source) and .ac see the full differential gain v(OUTP,OUTN)/v(d);
- the amplifier load of the specification (section 2): the stated capacitance from each output to VSS,
  plus the comparator input. With a load netlist (the `comparator` cell's own netlist of the same view:
  schematic, R+C or C-only extraction) that is the comparator itself, inputs on OUTP/OUTN, on its own
  supply source so that the amplifier's current is measured alone, its clock held static at
  LOAD_CLOCK_HIGH (the level that loads the amplifier more; the ac bench measures both levels on every run
  and fails if the other one loads more). Without one (the spine) it is a stand-in pair of nfet_01v8 gates (W, L
  parameters of the setup) with drain, source and body on VSS, and every record says so in its notes.
- CLK (a port of the spine only) from an ideal source at the corner's supply: the sampling switches on.
"""
from __future__ import annotations

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Sequence

from orsum.pdk.sky130 import JUDGED_LIBRARY, NFET
from orsum.sim.corners import SimCorner, conditions
from orsum.cells.registry import input_common_mode_V
from orsum.netlist_text import NetlistError, parse_subckts
from orsum.sim.ngspice import SimError
from orsum.sim.results import VIEWS, BenchResult, Run

ROLES = ("VDD", "VSS", "INP", "INN", "CLK", "OUTP", "OUTN")
OPTIONAL_ROLES = ("CLK",)               # an amplifier cell has no clock
# Bench net of each port role (lower case: ngspice folds names).
NETS = {"VDD": "vdd", "VSS": "vss", "INP": "inp", "INN": "inn", "CLK": "clk", "OUTP": "outp", "OUTN": "outn"}
REPO_ROOT = Path(__file__).resolve().parents[2]

LOAD_NOTE = ("load: {c:g} F from each output to VSS (specification section 2) plus the comparator input, "
             "modelled by a placeholder pair of nfet_01v8 gates W={w:g} L={l:g} um (drain, source, body on "
             "VSS) until the comparator exists")
CMP_LOAD_NOTE = ("load: {c:g} F from each output to VSS (specification section 2) plus the {cell} cell's own "
                 "netlist ({view}) with its INP on OUTP and its INN on OUTN, on its own supply, its CLK held at "
                 "{level} (the level that loads the amplifier more, checked by the ac bench)")
# The comparator's static clock level for every amplifier bench: high (evaluation: tail on, input pair
# conducting, so its gate capacitance to the channel is the larger one). The ac bench measures both levels.
LOAD_CLOCK_HIGH = True
# Bench nets of the load comparator's ports (its inputs are the amplifier's outputs).
LOAD_NETS = {"VDD": "vddl", "VSS": "vss", "INP": "outp", "INN": "outn", "CLK": "clkl", "OUTP": "ldoutp",
             "OUTN": "ldoutn"}


class BenchError(RuntimeError):
    """A bench cannot run (bad setup, netlist/port mismatch, missing reference) or its own check failed."""


@dataclass(frozen=True)
class BenchSetup:
    netlist: Path                    # SPICE file defining the cell (schematic or extracted)
    cell: str
    ports: tuple[str, ...]           # port order of the cell's .subckt line
    out_dir: Path                    # results: <out_dir>/<view>/<bench>-<corner key>.result.json
    view: str = "schematic"
    run_dir: Path | None = None      # run folders: <run_dir>/<view>/<bench>-<corner key>/ (default out_dir/runs)
    input_cm_V: float | None = None  # input common mode; None: the cell's own (orsum.cells.registry)
    cmp_load_w_um: float = 4.0       # placeholder comparator input device (when no load netlist)
    cmp_load_l_um: float = 0.15
    load_netlist: Path | None = None  # the comparator cell's netlist of the same view: the real load
    load_cell: str = "comparator"
    spec_path: Path | None = None    # None: the project's copy of the specification

    def __post_init__(self) -> None:
        object.__setattr__(self, "netlist", Path(self.netlist).resolve())
        object.__setattr__(self, "out_dir", Path(self.out_dir))
        object.__setattr__(self, "ports", tuple(self.ports))
        if self.input_cm_V is None:
            try:
                object.__setattr__(self, "input_cm_V", input_common_mode_V(self.cell))
            except KeyError as exc:
                raise BenchError(f"no input common mode for cell {self.cell!r}: {exc}") from exc
        if self.view not in VIEWS:
            raise BenchError(f"unknown view {self.view!r} (known: {', '.join(VIEWS)})")
        if re.search(r"\s", str(self.netlist)):
            raise BenchError(f"netlist path {self.netlist} contains white space, which .include cannot take")
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", self.cell):
            raise BenchError(f"cell name {self.cell!r} is not a SPICE subcircuit name")
        upper = [p.upper() for p in self.ports]
        required = [r for r in ROLES if r not in OPTIONAL_ROLES]
        if len(set(upper)) != len(upper) or not set(required) <= set(upper) or not set(upper) <= set(ROLES):
            raise BenchError(f"ports {list(self.ports)} must be {', '.join(required)} (and optionally "
                             f"{', '.join(OPTIONAL_ROLES)}) in some order, each once")
        if self.load_netlist is not None:
            object.__setattr__(self, "load_netlist", Path(self.load_netlist).resolve())
            if re.search(r"\s", str(self.load_netlist)):
                raise BenchError(f"load netlist path {self.load_netlist} contains white space")

    def runs_root(self) -> Path:
        return Path(self.run_dir) if self.run_dir is not None else self.out_dir / "runs"

    def run_folder(self, bench: str, corner: SimCorner, library: str = JUDGED_LIBRARY) -> Path:
        tag = "" if library == JUDGED_LIBRARY else "-" + Path(library).parts[1]
        return self.runs_root() / self.view / f"{bench}-{corner.key}{tag}"

    def result_path(self, bench: str, corner: SimCorner, library: str = JUDGED_LIBRARY) -> Path:
        # The specification check collects files named *result.json; a run on the other model library
        # (printed beside, section 4) carries the library's folder name.
        tag = "" if library == JUDGED_LIBRARY else "-" + Path(library).parts[1]
        return self.out_dir / self.view / f"{bench}-{corner.key}{tag}.result.json"

    def netlists(self) -> list[Path]:
        """Every netlist the bench includes (the cell's, and the load comparator's if any): the runner
        checks each one's instance parameters."""
        return [self.netlist] + ([self.load_netlist] if self.load_netlist is not None else [])

    @property
    def has_clock(self) -> bool:
        return "CLK" in (p.upper() for p in self.ports)

    def load_note(self) -> str:
        c = conditions(self.spec_path).load_F
        if self.load_netlist is not None:
            return CMP_LOAD_NOTE.format(c=c, cell=self.load_cell, view=self.view,
                                        level="VDD" if LOAD_CLOCK_HIGH else "VSS")
        return LOAD_NOTE.format(c=c, w=self.cmp_load_w_um, l=self.cmp_load_l_um)


def defined_subckt(netlist: Path, cell: str):
    """The .subckt definition of `cell` in a netlist file; a missing file, a garbled netlist or a missing
    definition raises BenchError."""
    if not netlist.is_file():
        raise BenchError(f"netlist {netlist} does not exist")
    try:
        sub = parse_subckts(netlist.read_text(), where=str(netlist)).get(cell.lower())
    except NetlistError as exc:
        raise BenchError(str(exc)) from exc
    if sub is None:
        raise BenchError(f"{netlist}: no definition of .subckt {cell}")
    return sub


def load_ports(setup: BenchSetup) -> tuple[str, ...]:
    """The load comparator's port order, read from its netlist (it must define the load cell with exactly
    the roles of LOAD_NETS)."""
    assert setup.load_netlist is not None
    ports = tuple(p.upper() for p in defined_subckt(setup.load_netlist, setup.load_cell).ports)
    if sorted(ports) != sorted(LOAD_NETS):
        raise BenchError(f"{setup.load_netlist}: .subckt {setup.load_cell} ports {list(sub.ports)} are not "
                         f"{', '.join(LOAD_NETS)}")
    return ports


def load_lines(setup: BenchSetup, corner: SimCorner) -> list[str]:
    """The amplifier's load after the output capacitors: the comparator (or the stand-in gate pair)."""
    if setup.load_netlist is None:
        return [f"XCMPP vss outp vss vss {NFET} W={setup.cmp_load_w_um:g} L={setup.cmp_load_l_um:g}",
                f"XCMPN vss outn vss vss {NFET} W={setup.cmp_load_w_um:g} L={setup.cmp_load_l_um:g}"]
    nets = " ".join(LOAD_NETS[p] for p in load_ports(setup))
    level = corner.vdd if LOAD_CLOCK_HIGH else 0.0
    # The comparator's hold latch is bistable at any clock level: a nodeset on its outputs picks one state
    # (OUTP low), so that Newton starts beside a solution instead of ngspice falling back on stepping.
    return [f".include {setup.load_netlist}",
            f"VDDL vddl 0 dc {corner.vdd:g}",
            f"VCLKL clkl 0 dc {level:g}",
            f"XLOAD {nets} {setup.load_cell}",
            f".nodeset v({LOAD_NETS['OUTP']})=0 v({LOAD_NETS['OUTN']})={corner.vdd:g}"]


def check_netlist(setup: BenchSetup) -> None:
    """The netlist exists and defines the cell with exactly the given port order."""
    sub = defined_subckt(setup.netlist, setup.cell)
    if [p.upper() for p in sub.ports] != [p.upper() for p in setup.ports]:
        raise BenchError(f"{setup.netlist}:{sub.line}: .subckt {setup.cell} ports {list(sub.ports)} differ "
                         f"from the expected order {list(setup.ports)}")


def fixture(setup: BenchSetup, corner: SimCorner, bench: str, input_source: str | Sequence[str],
            monte_carlo: bool = False, save: Sequence[str] = ("v(outp)", "v(outn)"),
            options: Sequence[str] = (), library: str = JUDGED_LIBRARY) -> list[str]:
    """Deck lines from the title to the .save line; the bench appends its .control block.

    input_source: the element line of `Vd` from node d (its dc/ac/tran specification), optionally followed
    by further source lines in series below it (the transient bench's noise source).
    """
    sources = [input_source] if isinstance(input_source, str) else list(input_source)
    if not sources or not re.match(r"^Vd d ", sources[0]):
        raise BenchError(f"input source must start with 'Vd d <node> ...', got {sources!r}")
    cond = conditions(setup.spec_path)
    dut = " ".join(NETS[p.upper()] for p in setup.ports)
    lines = [
        f"* orsum bench {bench}: {setup.cell} ({setup.view}) at {corner.name}",
        corner.lib_line(monte_carlo=monte_carlo, library=library),
        f".include {setup.netlist}",
        f".temp {corner.temp_c:g}",
        *options,
        f"VDD vdd 0 dc {corner.vdd:g}",
        "VSS vss 0 dc 0",
        *([f"VCLK clk 0 dc {corner.vdd:g}"] if setup.has_clock else []),
        f"Vcm cm 0 dc {setup.input_cm_V:g}",
        *sources,
        "Einp inp cm d 0 0.5",
        "Einn inn cm d 0 -0.5",
        f"XDUT {dut} {setup.cell}",
        f"CLOADP outp vss {cond.load_F:g}",
        f"CLOADN outn vss {cond.load_F:g}",
        *load_lines(setup, corner),
        f".save {' '.join(save)}",
    ]
    return lines


def source_commit() -> str:
    """git commit of the sources, '+dirty' when the tree has changes; read-only git calls."""
    try:
        head = subprocess.run(["git", "-C", str(REPO_ROOT), "rev-parse", "--verify", "-q", "HEAD"],
                              capture_output=True, text=True)
        status = subprocess.run(["git", "--no-optional-locks", "-C", str(REPO_ROOT), "status", "--porcelain"],
                                capture_output=True, text=True)
    except OSError:
        return "unknown"
    commit = head.stdout.strip() if head.returncode == 0 and head.stdout.strip() else "no-commit"
    dirty = status.returncode != 0 or bool(status.stdout.strip())
    return commit + ("+dirty" if dirty else "")


@dataclass(frozen=True)
class BenchOutcome:
    result: BenchResult
    path: Path
    elapsed_s: float                                   # ngspice wall time, recorded for reports only
    checks: tuple = field(default_factory=tuple)       # cross-check outcomes (tran bench)


def write_result(setup: BenchSetup, bench: str, corner: SimCorner, models: str, seed: int | None, runs: int,
                 figures: dict[str, float], units: dict[str, str], library: str = JUDGED_LIBRARY
                 ) -> tuple[BenchResult, Path]:
    run = Run(bench=bench, corner=corner.name, models=models, temp_c=corner.temp_c, vdd=corner.vdd,
              view=setup.view, seed=seed, runs=runs, commit=source_commit(), library=library)
    # Every record names the amplifier load it was measured with (the datasheet prints it).
    result = BenchResult(cell=setup.cell, run=run, figures=dict(figures), units={**units, "load": setup.load_note()})
    path = setup.result_path(bench, corner, library)
    result.write(path)
    return result, path


def run_corners(task: Callable, corners: Sequence, jobs: int = 2) -> list:
    """Run task(item) for every item (a corner, or a (setup, corner) pair), at most `jobs` at once (each task
    runs its ngspice processes one after another). Every task runs to its end; if any failed, raise one
    error naming each failure."""
    if jobs < 1:
        raise BenchError(f"jobs must be at least 1, got {jobs}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(task, c) for c in corners]
        outcomes, errors = [], []
        for c, f in zip(corners, futures):
            try:
                outcomes.append(f.result())
            except (SimError, BenchError, RuntimeError) as exc:
                errors.append(f"{_task_label(c)}: {exc}")
    if errors:
        raise BenchError("corner runs failed: " + " | ".join(errors))
    return outcomes


def _task_label(item) -> str:
    if isinstance(item, tuple):
        return " ".join(_task_label(x) for x in item)
    if isinstance(item, BenchSetup):
        return item.view
    return getattr(item, "name", str(item))
