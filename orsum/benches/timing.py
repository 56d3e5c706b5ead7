"""The timing bench: the shared frame-timing cell and the seven channel LFSRs (phases 0 .. 6) in one deck, as
they sit in a system, clocked at f_CLK with RESET released while CLK is low; every check of
orsum.benches.timing_checks on the result, at every corner of the specification (section 4), on the
schematic and on the R+C extraction of every cell, and again at 1.25 f_CLK at the slow corner (margin).

Fixture (bench elements only): an ideal supply per cell (VDDF for the frame timing, VDDL0 .. VDDL6 for the
LFSRs, so each current is measured alone), CLK from an ideal pulse source (50 ps edges), RESET from an
ideal source, high until 1.25 periods (CLK low) and released in 50 ps; on every output the load the
drivers are sized for (orsum.cells.frame_timing.LOADS_ASSUMED_F, orsum.cells.lfsr.LOAD_ASSUMED_F) to VSS.
The record runs FRAMES whole frames from t0 = 1.5 periods, the first rising edge after the release, and
the first slot and a half of the next.

Figures (per view, corner and clock): the least non-overlap gap of S1..S7, the least step of each ordered
list of the diagram, the pattern mismatches and least setup/hold margins of each phase's BIT at the
sampling edges, the least break-before-make dead time, and the supply currents averaged over whole
frames 1 .. FRAMES-1 (frame 0 starts from RESET): the frame timing's, each LFSR's and the greatest LFSR's.
The schematic run also writes the rising transitions per frame of every net of the cells (their
activity) for the C V f cross-check (orsum.benches.switched_cap).
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np

from orsum.benches.common import BenchError, BenchOutcome, source_commit
from orsum.benches.timing_checks import (TimingCheckError, Verdict, check_break_before_make, check_pattern,
                                         check_phases, frame_orderings)
from orsum.benches.waveform import edges, greatest
from orsum.cells.frame_timing import LENGTH, LOADS_ASSUMED_F, PORTS as FT_PORTS, FrameTimingCell
from orsum.cells.lfsr import LOAD_ASSUMED_F, PHASES, LfsrCell, expected_bits
from orsum.pdk.sky130 import JUDGED_LIBRARY
from orsum.sim.corners import SimCorner, specification
from orsum.sim.ngspice import run_deck
from orsum.sim.results import BenchResult, Run

BENCH = "timing"
F_CLK_HZ = specification().operating_point.f_clk_Hz     # the specification's f_CLK (section 2)
MARGIN_FACTOR = 1.25               # the margin run's clock, at the slow corner
FRAMES = 3                         # whole frames recorded from t0 (frame 0 starts from RESET)
EXTRA_SLOTS = 1.5                  # and the start of the next frame, whose S1 and select edges frame 2's
                                   # orderings need
EDGE_S = 50e-12
TSTEP_S = 0.2e-9                   # output step; ngspice picks its own steps below it
WAVE_FILE = "timing.txt"
ACTIVITY_FILE = "activity.json"
GAP_TARGET_S = 100e-12             # design target of the least gap (the issue's), printed, not judged
FT_OUTPUTS = FT_PORTS[4:]


@dataclass(frozen=True)
class TimingSetup:
    frame_netlist: Path            # defines frame_timing
    lfsr_netlists: tuple[Path, ...]    # defines lfsr_p0 .. lfsr_p6, in phase order
    view: str
    out_dir: Path                  # records: <out_dir>/<view>/<bench>-<corner key>[-margin].result.json
    run_dir: Path | None = None

    def __post_init__(self) -> None:
        if len(self.lfsr_netlists) != len(PHASES):
            raise BenchError(f"{len(self.lfsr_netlists)} LFSR netlists for {len(PHASES)} phases")

    def tag(self, f_clk: float) -> str:
        return "" if f_clk == F_CLK_HZ else "-margin"

    def run_folder(self, corner: SimCorner, f_clk: float) -> Path:
        root = Path(self.run_dir) if self.run_dir is not None else self.out_dir / "runs"
        return root / self.view / f"{BENCH}-{corner.key}{self.tag(f_clk)}"

    def result_path(self, corner: SimCorner, f_clk: float) -> Path:
        return self.out_dir / self.view / f"{BENCH}-{corner.key}{self.tag(f_clk)}.result.json"

    def netlists(self) -> list[Path]:
        return [self.frame_netlist, *self.lfsr_netlists]


def t0(f_clk: float) -> float:
    return 1.5 / f_clk


def stop_time(f_clk: float) -> float:
    return t0(f_clk) + (FRAMES * LENGTH + EXTRA_SLOTS) / f_clk


def internal_nets(instances) -> list[str]:
    nets = sorted({n for inst in instances for n in inst.nets})
    return [n for n in nets if n not in ("VDD", "VSS")]


def activity_nodes() -> dict[str, dict[str, str]]:
    """For each cell instance of the deck, its nets and their bench nodes: xft.<net> and xl<k>.<net> inside,
    the bench's own names for the ports."""
    out: dict[str, dict[str, str]] = {"frame_timing": {}, **{f"lfsr_p{k}": {} for k in PHASES}}
    ft_ports = {p: p.lower() for p in FT_PORTS}
    for net in internal_nets(FrameTimingCell().instances()):
        out["frame_timing"][net] = ft_ports.get(net, f"xft.{net.lower()}")
    for k in PHASES:
        ports = {"CLK": "clk", "RESET": "reset", "BIT": f"bit{k}", "BITB": f"bitb{k}"}
        for net in internal_nets(LfsrCell(phase=k).instances()):
            out[f"lfsr_p{k}"][net] = ports.get(net, f"xl{k}.{net.lower()}")
    return out


def activity_columns(exclude: Sequence[str]) -> list[str]:
    return sorted({f"v({n})" for nets in activity_nodes().values() for n in nets.values()} - set(exclude))


def deck(setup: TimingSetup, corner: SimCorner, f_clk: float, with_activity: bool) -> tuple[str, list[str]]:
    T = 1.0 / f_clk
    vdd = corner.vdd
    lines = [f"* orsum bench {BENCH}: frame_timing and lfsr_p0..p6 ({setup.view}) at {corner.name}, "
             f"f_CLK {f_clk / 1e6:g} MHz",
             corner.lib_line(),
             *(f".include {p}" for p in setup.netlists()),
             f".temp {corner.temp_c:g}",
             f"VDDF vddf 0 dc {vdd:g}",
             *(f"VDDL{k} vddl{k} 0 dc {vdd:g}" for k in PHASES),
             "VSS vss 0 dc 0",
             f"VCLK clk 0 pulse(0 {vdd:g} {T / 2:.6g} {EDGE_S:g} {EDGE_S:g} {T / 2 - EDGE_S:.6g} {T:.6g})",
             f"VRST reset 0 pwl(0 {vdd:g} {1.25 * T:.6g} {vdd:g} {1.25 * T + EDGE_S:.6g} 0)",
             "XFT vddf vss clk reset " + " ".join(p.lower() for p in FT_OUTPUTS) + " frame_timing"]
    lines += [f"CL{p} {p.lower()} vss {LOADS_ASSUMED_F[p]:g}" for p in FT_OUTPUTS]
    for k in PHASES:
        lines += [f"XL{k} vddl{k} vss clk reset bit{k} bitb{k} lfsr_p{k}",
                  f"CLB{k} bit{k} vss {LOAD_ASSUMED_F:g}", f"CLBB{k} bitb{k} vss {LOAD_ASSUMED_F:g}"]
    columns = ["v(clk)", "v(reset)", *(f"v({p.lower()})" for p in FT_OUTPUTS),
               *(f"v(bit{k})" for k in PHASES), *(f"v(bitb{k})" for k in PHASES),
               "i(vddf)", *(f"i(vddl{k})" for k in PHASES)]
    save = list(columns)
    activity_cols: list[str] = []
    if with_activity:
        activity_cols = activity_columns(columns)
        save += activity_cols
    lines += [
        ".options klu",
        f".save {' '.join(save)}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {TSTEP_S:g} {stop_time(f_clk):.6g}",
        f"wrdata {WAVE_FILE} {' '.join(columns)}",
        *([f"wrdata activity.txt {' '.join(activity_cols)}"] if activity_cols else []),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["time", *columns]


def frame_average(t: np.ndarray, i: np.ndarray, start: float, stop: float) -> float:
    """Average of i over [start, stop] by the trapezoidal rule on the solver's own time points."""
    if not (t[0] <= start < stop <= t[-1]):
        raise BenchError(f"averaging window {start:.3g}..{stop:.3g} s outside the record {t[0]:.3g}..{t[-1]:.3g} s")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, t, i), grid) / (stop - start))


def judge(w: dict[str, np.ndarray], vdd: float, f_clk: float) -> Verdict:
    """Every timing check on one run's waveforms (bench column names)."""
    T = 1.0 / f_clk
    start = t0(f_clk)
    t = w["time"]
    th = vdd / 2
    sig = {p: edges(t, w[f"v({p.lower()})"], th) for p in FT_OUTPUTS}
    v = Verdict()
    phases = check_phases(sig, start, FRAMES, v)
    frame_orderings(sig, start, T, FRAMES, v)
    sampling = [fall for _, _, fall in phases]
    for k in PHASES:
        bit = edges(t, w[f"v(bit{k})"], th)
        bitb = edges(t, w[f"v(bitb{k})"], th)
        initial = (bool(w[f"v(bit{k})"][0] > th), bool(w[f"v(bitb{k})"][0] > th))
        check_pattern(k, bit, bitb, sampling, expected_bits(k, len(sampling)), initial[0], initial[1], v)
        check_break_before_make(k, bit, bitb, initial, start, v)
    for name in ("setup", "hold", "dead_time"):
        keys = [f"{name}_min_p{k}_s" for k in PHASES]
        v.figures[f"{name}_min_s"] = min(v.figures[key] for key in keys)
    # currents over whole frames 1 .. FRAMES-1 (a supply source's current is negative when it delivers)
    a, b = start + LENGTH * T, start + FRAMES * LENGTH * T
    v.figures["I_frame_timing_A"] = -frame_average(t, w["i(vddf)"], a, b)
    for k in PHASES:
        v.figures[f"I_lfsr_p{k}_A"] = -frame_average(t, w[f"i(vddl{k})"], a, b)
    v.figures["I_lfsr_max_A"] = greatest([v.figures[f"I_lfsr_p{k}_A"] for k in PHASES], "LFSR current")
    v.figures["frames_averaged"] = float(FRAMES - 1)
    return v


def activity(t: np.ndarray, data: dict[str, np.ndarray], vdd: float, f_clk: float) -> dict[str, dict[str, float]]:
    """Rising transitions per frame of every net of each cell (by the cell's net names), over frames
    1 .. FRAMES-1."""
    T = 1.0 / f_clk
    a, b = t0(f_clk) + LENGTH * T, t0(f_clk) + FRAMES * LENGTH * T
    out: dict[str, dict[str, float]] = {}
    for cell, nets in activity_nodes().items():
        per = {}
        for net, node in nets.items():
            col = data.get(f"v({node})")
            if col is None:
                raise BenchError(f"activity: node {node} ({cell} net {net}) was not recorded")
            rises = [x for x, k in edges(t, col, vdd / 2) if k == "r" and a <= x < b]
            per[net] = len(rises) / (FRAMES - 1)
        out[cell] = per
    return out


def activity_path(setup: "TimingSetup", corner: SimCorner, f_clk: float) -> Path:
    return setup.result_path(corner, f_clk).with_name(f"activity-{corner.key}{setup.tag(f_clk)}.json")


def run(setup: TimingSetup, corner: SimCorner, f_clk: float = F_CLK_HZ) -> BenchOutcome:
    with_activity = setup.view == "schematic"
    text, columns = deck(setup, corner, f_clk, with_activity)
    folder = setup.run_folder(corner, f_clk)
    data_files = {WAVE_FILE: columns}
    if with_activity:
        data_files["activity.txt"] = ["time", *activity_columns(columns)]
    sim = run_deck(text, folder, netlists=setup.netlists(), data_files=data_files, min_rows=100)
    w = sim.data[WAVE_FILE]
    try:
        v = judge(w, corner.vdd, f_clk)
    except TimingCheckError as exc:
        raise BenchError(f"{BENCH} ({setup.view}, {corner.name}, {f_clk / 1e6:g} MHz): {exc}") from exc
    if with_activity:
        merged = {**sim.data["activity.txt"], **{k: w[k] for k in w if k.startswith("v(")}}
        act = activity(w["time"], merged, corner.vdd, f_clk)
        path = activity_path(setup, corner, f_clk)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(act, indent=1, sort_keys=True) + "\n")
    v.figures["f_clk_Hz"] = f_clk
    v.figures["checks_failed"] = float(len(v.failures))
    v.figures["gap_target_s"] = GAP_TARGET_S
    units = {k: ("s" if k.endswith("_s") else "A" if k.endswith("_A") else "Hz" if k.endswith("_Hz") else "")
             for k in v.figures}
    units["load"] = (f"outputs loaded as assumed: S_n {LOADS_ASSUMED_F['S1'] * 1e15:g} fF, SELx/AVGx/RSTx "
                     f"{LOADS_ASSUMED_F['SELA'] * 1e15:g} fF, CMPCLK {LOADS_ASSUMED_F['CMPCLK'] * 1e15:g} fF, "
                     f"BIT/BITB {LOAD_ASSUMED_F * 1e15:g} fF, each to VSS")
    rec = BenchResult(cell="frame_timing",
                      run=Run(bench=BENCH if f_clk == F_CLK_HZ else f"{BENCH}_margin", corner=corner.name,
                              models=corner.models, temp_c=corner.temp_c, vdd=corner.vdd, view=setup.view,
                              seed=None, runs=1, commit=source_commit(), library=JUDGED_LIBRARY),
                      figures=v.figures, units=units)
    path = setup.result_path(corner, f_clk)
    rec.write(path)
    (path.with_suffix(".failures.txt")).write_text("".join(f"{x}\n" for x in v.failures))
    if v.failures:
        raise BenchError(f"{BENCH} ({setup.view}, {corner.name}, {f_clk / 1e6:g} MHz): "
                         + "; ".join(v.failures[:6]) + (f" (+{len(v.failures) - 6} more)" if len(v.failures) > 6 else ""))
    return BenchOutcome(result=rec, path=path, elapsed_s=sim.elapsed_s)
