"""Supply current averaged over whole frames with the sampling clock running (the I_slice row's condition).

The specification's I_slice is "average over whole frames" with the switch drivers at f_CLK (sections 2
and 3). Here CLK is a 0/VDD square wave at f_CLK (N x f_s, 140 MHz for N = 7) with a 50 % duty and 50 ps
edges, the input is at its common mode with zero differential signal, and the VDD current is averaged
over FRAMES whole frames (N clock periods each) after SETTLE_FRAMES frames. The clock source belongs to
the bench; in the spine it drives the switch gates directly, so its charge is not drawn from VDD: the
spine has no switch driver, and the record says so.

Figure: I_frames_A. Cross-check: it must agree with the .op supply current of the same netlist and corner
within CURRENT_MAX_RATIO (the amplifier's current is static; a clock that leaked into VDD, a swapped
supply sense or a current off by a factor 2 fails).
"""
from __future__ import annotations

import numpy as np

from orsum.benches import op as op_bench
from orsum.benches.common import BenchError, BenchOutcome, BenchSetup, check_netlist, fixture, write_result
from orsum.benches.crosscheck import compare
from orsum.sim.corners import SimCorner, specification
from orsum.sim.ngspice import SimError, run_deck
from orsum.sim.results import BenchResult

BENCH = "frames"
SETTLE_FRAMES = 2
FRAMES = 4
EDGE_S = 50e-12
STEPS_PER_PERIOD = 100
CURRENT_MAX_RATIO = 1.05
TRAN_FILE = "frames.dat"
TRAN_COLUMNS = ("time", "i(vdd)")


def clock(setup: BenchSetup) -> tuple[float, int]:
    op = specification(setup.spec_path).operating_point
    return op.f_clk_Hz, op.prbs_n


def deck(setup: BenchSetup, corner: SimCorner) -> str:
    f_clk, n = clock(setup)
    period = 1.0 / f_clk
    high = period / 2 - EDGE_S
    stop = (SETTLE_FRAMES + FRAMES) * n * period
    step = period / STEPS_PER_PERIOD
    lines = fixture(setup, corner, BENCH, "Vd d 0 dc 0", save=("i(vdd)",), options=(".option klu",
                                                                                    ".option noinit"))
    clk = [i for i, line in enumerate(lines) if line.startswith("VCLK ")]
    if len(clk) != 1:
        raise BenchError("bench fixture has no single VCLK line to drive with the clock")
    lines[clk[0]] = (f"VCLK clk 0 pulse(0 {corner.vdd:g} 0 {EDGE_S:g} {EDGE_S:g} {high:.6e} {period:.6e})")
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        "linearize i(vdd)",
        f"wrdata {TRAN_FILE} i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def average_current(data: dict[str, np.ndarray], t0: float, t1: float) -> float:
    """Mean supply current over [t0, t1) of a uniformly resampled record (whole frames only)."""
    time_s = data["time"]
    half_step = float(np.median(np.diff(time_s))) / 2 if len(time_s) > 1 else 0.0
    sel = (time_s >= t0 - half_step) & (time_s < t1 - half_step)
    if np.count_nonzero(sel) < 10 or time_s[-1] < t1 - half_step:
        raise SimError(f"frames record does not cover {t0:g} s to {t1:g} s")
    return float(np.mean(-data["i(vdd)"][sel]))


def run(setup: BenchSetup, corner: SimCorner) -> BenchOutcome:
    check_netlist(setup)
    op_path = setup.result_path(op_bench.BENCH, corner)
    op_rec = BenchResult.read(op_path)
    if (op_rec.cell, op_rec.run.view, op_rec.run.corner) != (setup.cell, setup.view, corner.name):
        raise BenchError(f"{op_path}: not the op record of {setup.cell}/{setup.view}/{corner.name}")
    op_rec.require("I_supply_A")
    f_clk, n = clock(setup)
    frame = n / f_clk
    folder = setup.run_folder(BENCH, corner)
    sim = run_deck(deck(setup, corner), folder, (), netlists=setup.netlists(),
                   data_files={TRAN_FILE: TRAN_COLUMNS}, min_rows=2)
    t0, t1 = SETTLE_FRAMES * frame, (SETTLE_FRAMES + FRAMES) * frame
    i_frames = average_current(sim.data[TRAN_FILE], t0, t1)
    check = compare("I_frames vs op", i_frames, op_rec.figures["I_supply_A"], CURRENT_MAX_RATIO)
    figures = {"I_frames_A": i_frames, "I_op_A": op_rec.figures["I_supply_A"],
               "xcheck_failures": float(not check.passed)}
    units = {"I_frames_A": "A", "I_op_A": "A", "xcheck_failures": "1", "checks": check.line(),
             "notes": (f"CLK 0/{corner.vdd:g} V square wave at {f_clk:g} Hz, {FRAMES} whole frames of {n} "
                       f"periods after {SETTLE_FRAMES}; zero differential input; the spine has no switch "
                       "driver, so the clock's gate charge is drawn from the bench's clock source, not VDD")}
    result, path = write_result(setup, BENCH, corner, corner.models, None, 1, figures, units)
    if not check.passed:
        raise BenchError(f"frames current cross-check failed at {corner.name} ({path}): {check.line()}")
    return BenchOutcome(result=result, path=path, elapsed_s=sim.elapsed_s, checks=(check,))
