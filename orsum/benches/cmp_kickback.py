"""Comparator kickback: the disturbance the clocked comparator puts on the amplifier outputs it decides on.

The comparator is driven by the amplifier cell (its netlist passed in by the caller): the amplifier's
input at its own input common mode (orsum.cells.registry, or the caller's value) with a DC differential
input INPUT_V through the ideal balun of one source Vd, the specification's load from each amplifier
output to VSS (section 2: 0.5 pF, plus the comparator input, which here is the comparator itself), the
comparator's INP and INN on the amplifier's OUTP and OUTN, OUTPUT_LOAD_F on the comparator outputs and
the clock at f_s from its first edge, half a period after the start (the DC operating point is the
amplifier settled with the comparator in reset).

After SETTLE_PERIODS periods, each clock edge of MEASURE_PERIODS periods (rising: evaluation starts;
falling: reset) is taken with the amplifier outputs' value at the moment the edge starts as the settled
reference; over the time until the next edge starts, the largest deviation from it of the differential
v(OUTP_amp) - v(OUTN_amp) and of the common mode (v(OUTP_amp) + v(OUTN_amp)) / 2 is the disturbance of
that edge. Figures (reported, no limit): kick_diff_rise_V, kick_cm_rise_V, kick_diff_fall_V,
kick_cm_fall_V (each the largest over the measured edges of its kind), kick_diff_V and kick_cm_V (the
larger of rise and fall), residual_diff_V and residual_cm_V (the largest deviation left when the next
edge starts: what the next decision sees), drift_diff_V (change of the differential reference from the
first to the last measured rising edge: whether the amplifier had settled), v_in_diff_V (the
amplifier's differential output before the first measured edge).
"""
from __future__ import annotations

from pathlib import Path
from typing import Sequence

import numpy as np

from orsum.benches.cmp_common import (BENCH_KICKBACK, OUTPUT_LOAD_F, QUIET, TMAX_S, Clock, clock, clock_note,
                                      write_record)
from orsum.benches.common import NETS, BenchError, BenchOutcome, BenchSetup, check_netlist, defined_subckt
from orsum.cells.registry import input_common_mode_V
from orsum.sim.corners import SimCorner, conditions
from orsum.sim.ngspice import run_deck

BENCH = BENCH_KICKBACK
DRIVER_ROLES = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN")
# Bench nets of the driver's ports: its outputs are the comparator's inputs.
DRIVER_NETS = {"VDD": "vdd", "VSS": "vss", "INP": "ainp", "INN": "ainn", "OUTP": "inp", "OUTN": "inn"}
INPUT_V = 1e-3
SETTLE_PERIODS = 3
MEASURE_PERIODS = 3
TSTEP_S = 10e-12
WAVE_FILE = "kick.dat"
WAVE_COLUMNS = ("time", "v(inp)", "v(inn)")


def check_driver(netlist: Path, cell: str, ports: Sequence[str]) -> None:
    if sorted(p.upper() for p in ports) != sorted(DRIVER_ROLES):
        raise BenchError(f"driver ports {list(ports)} must be exactly {', '.join(DRIVER_ROLES)} in some order")
    sub = defined_subckt(Path(netlist), cell)
    if [p.upper() for p in sub.ports] != [p.upper() for p in ports]:
        raise BenchError(f"{netlist}: .subckt {cell} ports {list(sub.ports)} differ from {list(ports)}")


def kick_clock(setup: BenchSetup, corner: SimCorner) -> Clock:
    period = clock(setup, corner, delay_s=0.0).period_s
    return clock(setup, corner, delay_s=period / 2)


def deck(setup: BenchSetup, corner: SimCorner, driver_netlist: Path, driver_cell: str,
         driver_ports: Sequence[str], driver_cm_V: float, input_V: float = INPUT_V) -> str:
    clk = kick_clock(setup, corner)
    load = conditions(setup.spec_path).load_F
    dut = " ".join(NETS[p.upper()] for p in setup.ports)
    amp = " ".join(DRIVER_NETS[p.upper()] for p in driver_ports)
    t_end = clk.period_end(SETTLE_PERIODS + MEASURE_PERIODS - 1)
    lines = [
        f"* orsum bench {BENCH}: {setup.cell} ({setup.view}) at {corner.name}",
        f"* driven by the {driver_cell} cell",
        corner.lib_line(),
        f".include {setup.netlist}",
        f".include {Path(driver_netlist).resolve()}",
        f".temp {corner.temp_c:g}",
        *QUIET,
        f"VDD vdd 0 dc {corner.vdd:g}",
        "VSS vss 0 dc 0",
        clk.line(),
        f"Vcm acm 0 dc {driver_cm_V:g}",
        f"Vd d 0 dc {input_V:g}",
        "Einp ainp acm d 0 0.5",
        "Einn ainn acm d 0 -0.5",
        f"XAMP {amp} {driver_cell}",
        f"CLOADAP inp vss {load:g}",
        f"CLOADAN inn vss {load:g}",
        f"XDUT {dut} {setup.cell}",
        f"CLOADP outp vss {OUTPUT_LOAD_F:g}",
        f"CLOADN outn vss {OUTPUT_LOAD_F:g}",
        ".save v(inp) v(inn)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {TSTEP_S:g} {t_end:.12g} 0 {TMAX_S:g}",
        f"wrdata {WAVE_FILE} v(inp) v(inn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def edges(clk: Clock) -> list[tuple[str, float, float]]:
    """(kind, start, start of the next edge) of every measured edge."""
    out = []
    for k in range(SETTLE_PERIODS, SETTLE_PERIODS + MEASURE_PERIODS):
        rise = clk.delay_s + k * clk.period_s
        fall = clk.fall_start(k)
        out.append(("rise", rise, fall))
        out.append(("fall", fall, clk.period_end(k)))
    return out


def disturbances(data: dict[str, np.ndarray], clk: Clock) -> dict[str, float]:
    t = data["time"]
    diff = data["v(inp)"] - data["v(inn)"]
    cm = (data["v(inp)"] + data["v(inn)"]) / 2
    if t[-1] < clk.period_end(SETTLE_PERIODS + MEASURE_PERIODS - 1) * (1 - 1e-9):
        raise BenchError("the transient does not cover the measured periods")
    peak = {(kind, sig): 0.0 for kind in ("rise", "fall") for sig in ("diff", "cm")}
    residual = {"diff": 0.0, "cm": 0.0}
    refs = []
    for kind, t0, t1 in edges(clk):
        m = (t >= t0) & (t <= t1)
        if np.count_nonzero(m) < 2:
            raise BenchError(f"no time points between {t0:g} s and {t1:g} s")
        for sig, v in (("diff", diff), ("cm", cm)):
            ref = float(np.interp(t0, t, v))
            dev = np.abs(v[m] - ref)
            peak[(kind, sig)] = max(peak[(kind, sig)], float(np.max(dev)))
            residual[sig] = max(residual[sig], abs(float(np.interp(t1, t, v)) - ref))
            if sig == "diff" and kind == "rise":
                refs.append(ref)
    return {
        "kick_diff_rise_V": peak[("rise", "diff")],
        "kick_cm_rise_V": peak[("rise", "cm")],
        "kick_diff_fall_V": peak[("fall", "diff")],
        "kick_cm_fall_V": peak[("fall", "cm")],
        "kick_diff_V": max(peak[("rise", "diff")], peak[("fall", "diff")]),
        "kick_cm_V": max(peak[("rise", "cm")], peak[("fall", "cm")]),
        "residual_diff_V": residual["diff"],
        "residual_cm_V": residual["cm"],
        "drift_diff_V": refs[-1] - refs[0],
        "v_in_diff_V": refs[0],
    }


def run(setup: BenchSetup, corner: SimCorner, driver_netlist: Path, driver_cell: str = "amplifier",
        driver_ports: Sequence[str] = DRIVER_ROLES, driver_input_cm_V: float | None = None,
        input_V: float = INPUT_V) -> BenchOutcome:
    check_netlist(setup)
    driver_netlist = Path(driver_netlist).resolve()
    check_driver(driver_netlist, driver_cell, driver_ports)
    if driver_input_cm_V is None:
        try:
            driver_input_cm_V = input_common_mode_V(driver_cell)
        except KeyError as exc:
            raise BenchError(f"no input common mode for driver {driver_cell!r}: {exc}") from exc
    clk = kick_clock(setup, corner)
    sim = run_deck(deck(setup, corner, driver_netlist, driver_cell, driver_ports, driver_input_cm_V, input_V),
                   setup.run_folder(BENCH, corner), (), netlists=[setup.netlist, driver_netlist],
                   data_files={WAVE_FILE: WAVE_COLUMNS}, min_rows=2)
    figures = disturbances(sim.data[WAVE_FILE], clk)
    units = {k: "V" for k in figures}
    load = conditions(setup.spec_path).load_F
    units["notes"] = (f"comparator on the outputs of {driver_cell} ({driver_netlist.name}), its input at "
                      f"{driver_input_cm_V:g} V common mode with {input_V:g} V differential, {load:g} F from each "
                      f"amplifier output to VSS; disturbance of the amplifier outputs at each clock edge over "
                      f"{MEASURE_PERIODS} periods after {SETTLE_PERIODS}, from the value when the edge starts; "
                      f"{clock_note(clk)}; comparator outputs {OUTPUT_LOAD_F:g} F to VSS")
    result, path = write_record(setup, BENCH, corner, corner.models, None, 1, figures, units)
    return BenchOutcome(result=result, path=path, elapsed_s=sim.elapsed_s)
