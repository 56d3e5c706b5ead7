"""Transient cross-checks: independent transient simulations held against .op, .ac and .noise.

One ngspice process per corner. The input is a sine at the specification's gain frequency f0 (100 kHz,
amplitude AMPLITUDE_V differential) in series with a reproducible white noise source
`trrandom(2 NT 0 SIGMA 0)` (`setseed` then `reset`; tool facts, ngspice) whose density is the .noise
input-referred density v_n of the same netlist and corner: SIGMA = v_n / sqrt(2 NT) (a held Gaussian
sequence of step NT has the one-sided density sigma sqrt(2 NT) at low frequency, falling as
sinc^2(f NT)). A plain transient has no device noise, so the output noise is the injected noise through
the amplifier. The same run first computes |H(f)| by .ac over the noise band.

After SETTLE_S (the amplifier settles in tens of ns; the fit's constant term takes any residual offset),
MEASURE_PERIODS whole periods are resampled on a uniform 1 ns grid and:
- A_v_tran_dB: a least-squares fit of sin, cos and a constant at f0 to v(OUTP,OUTN); amplitude over
  input amplitude. Signed in-phase gain A_v_tran_re. Checked against the .ac A_v_dB within
  GAIN_TOL_DB, with the sign of the .ac gain's real part.
- I_tran_A: the mean of the VDD source current over the whole periods, checked against the .op
  I_supply_A within CURRENT_MAX_RATIO.
- C_in_tran_F: the input capacitance of the INP side, from a least-squares fit of the INP balun half's
  current at f0: the sine v(INP) = CM + (a/2) sin(w t) draws i = C (a/2) w cos(w t); checked against the
  .ac C_in_p_F within CIN_MAX_RATIO (and its sign: a current of the other sense fails).
- v_n_tran_V_per_rtHz: the fit residual's one-sided PSD (Hann window) summed over the band
  [f_n/2, 3 f_n/2] around the noise frequency f_n, divided by the sum of |H(f)|^2 sinc^2(f NT) over the
  same bins, square-rooted: the input density the transient shows. Checked against v_n within
  NOISE_MAX_RATIO. v_n_out_tran_V_per_rtHz = v_n_tran |H(f_n)| is checked against the .noise output
  density (so a .noise figure not referred with the .ac gain fails too).

Tolerances (each catches a factor of 2 and a sign swap; the ratio test is symmetric):
- gain 0.5 dB: without the noise source the two analyses agree to about 0.01 %; the injected noise adds
  a random error to the fitted amplitude of about v_n |A| / sqrt(T_meas) / (|A| amplitude), 0.1 % for
  v_n = 15 nV/sqrt(Hz) and 2 mV, so 0.5 dB (6 %) is wide of both and far below 6 dB.
- current 2 %: CLK is held high, so the circuit is static apart from the small input; the averages over
  whole periods agreed with .op to a few parts in 1e6 on the provisional spine.
- input capacitance 5 %: the fit at 100 kHz and the .ac at 1 MHz agreed within 0.3 % on the spine
  schematic at tt (seed 1234; the injected noise adds little to the fitted quadrature current), so 5 %
  is wide of both, while a factor of 2 (one side's capacitance counted for both) fails.
- noise density 20 %: the band holds about 100 bins of 1/T_meas; with the Hann window's 1.5-bin
  bandwidth the PSD estimate has about 12 % relative sigma, 6 % in density (measured at tt with seeds
  1, 2, 3, 4, 5 and 1234: 0.935 to 1.070 of v_n on the spine schematic, 0.912 to 1.053 on the amplifier
  schematic with the comparator load), so 20 % is over 3 sigma wide, while a factor 2 (100 %) and the
  one-/two-sided slip sqrt(2) (41 %) fail.
"""
from __future__ import annotations

import math
import os

import numpy as np

from orsum.benches import ac as ac_bench
from orsum.benches import noise as noise_bench
from orsum.benches import op as op_bench
from orsum.benches.common import BenchError, BenchOutcome, BenchSetup, check_netlist, fixture, write_result
from orsum.benches.crosscheck import CrossCheck, compare, db_ratio
from orsum.sim.corners import SimCorner, conditions
from orsum.sim.ngspice import SimError, run_deck
from orsum.sim.results import BenchResult

BENCH = "tran"
DEFAULT_SEED = 1234
AMPLITUDE_V = 2e-3          # differential sine amplitude at f0
SETTLE_S = 1e-6
# One period (10 us): the step NT_S sets the solver's step, so the record length sets the cost (the
# amplifier's R+C extraction took 4 CPU-minutes a corner for 20 us); 10 us keeps ~100 noise bins in the band.
MEASURE_PERIODS = 1
TSTEP_S = 1e-9              # resampling grid
NT_S = 5e-9                 # trrandom step: <= 1/(10 f_max) for the band top 1.5 f_n = 15 MHz
TMAX_S = NT_S / 2           # largest solver step
AC_POINTS = 101             # |H(f)| points across the noise band
BAND = (0.5, 1.5)           # noise band, as multiples of the noise frequency
GAIN_TOL_DB = 0.5
CIN_MAX_RATIO = 1.05
CURRENT_MAX_RATIO = 1.02
NOISE_MAX_RATIO = 1.2
TRAN_FILE = "tran.dat"
AC_FILE = "hband.dat"
TRAN_COLUMNS = ("time", "v(outp)", "v(outn)", "i(vdd)", "i(einp)")
AC_COLUMNS = ("frequency", "orsum_hm")


def read_references(setup: BenchSetup, corner: SimCorner) -> dict[str, BenchResult]:
    """The op, ac and noise records of the same cell, view and corner, newer than the netlist."""
    refs: dict[str, BenchResult] = {}
    for bench in (op_bench.BENCH, ac_bench.BENCH, noise_bench.BENCH):
        path = setup.result_path(bench, corner)
        rec = BenchResult.read(path)
        if (rec.cell, rec.run.view, rec.run.corner, rec.run.models) != (setup.cell, setup.view, corner.name,
                                                                        corner.models):
            raise BenchError(f"{path}: record is for {rec.run.label()}, not {setup.cell}/{setup.view}/{corner.name}")
        if os.path.getmtime(path) < os.path.getmtime(setup.netlist):
            raise BenchError(f"{path} is older than {setup.netlist}: run the {bench} bench first")
        refs[bench] = rec
    refs[op_bench.BENCH].require("I_supply_A")
    refs[ac_bench.BENCH].require("A_v_dB", "A_v_re", "A_v_im", "C_in_p_F")
    refs[noise_bench.BENCH].require("v_n_V_per_rtHz", "v_n_out_V_per_rtHz")
    return refs


def timing(setup: BenchSetup) -> dict[str, float]:
    cond = conditions(setup.spec_path)
    period = 1.0 / cond.gain_Hz
    t0 = SETTLE_S
    t1 = t0 + MEASURE_PERIODS * period
    return {"f0": cond.gain_Hz, "fn": cond.noise_Hz, "t0": t0, "t1": t1}


def deck(setup: BenchSetup, corner: SimCorner, v_n: float, seed: int) -> str:
    t = timing(setup)
    sigma = v_n / math.sqrt(2 * NT_S)
    f_lo, f_hi = BAND[0] * t["fn"], BAND[1] * t["fn"]
    sources = [f"Vd d nz dc 0 ac 1 sin(0 {AMPLITUDE_V:g} {t['f0']:g})",
               f"Vnz nz 0 dc 0 trrandom(2 {NT_S:g} 0 {sigma:.9e} 0)"]
    # klu: the faster sparse solver (tool facts, transient cost); noinit: no initial-solution table in the
    # output (it lists every node name, which the error scan would read).
    lines = fixture(setup, corner, BENCH, sources, save=("v(outp)", "v(outn)", "i(vdd)", "i(einp)"),
                    options=(".option klu", ".option noinit"))
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin {AC_POINTS} {f_lo:g} {f_hi:g}",
        "let orsum_hm = mag(v(outp)-v(outn))",
        f"wrdata {AC_FILE} orsum_hm",
        f"setseed {seed}",
        "reset",
        f"tran {TSTEP_S:g} {t['t1']:g} 0 {TMAX_S:g}",
        "linearize v(outp) v(outn) i(vdd) i(einp)",
        f"wrdata {TRAN_FILE} v(outp) v(outn) i(vdd) i(einp)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def analyse(data: dict[str, np.ndarray], hband: dict[str, np.ndarray], t0: float, t1: float, f0: float,
            fn: float, amplitude: float = AMPLITUDE_V, nt: float = NT_S) -> dict[str, float]:
    """Figures from the resampled transient and the band |H(f)|; raises SimError on a malformed record."""
    time_s = data["time"]
    step = np.diff(time_s)
    if len(step) == 0 or not np.allclose(step, TSTEP_S, rtol=1e-6, atol=1e-15):
        raise SimError("transient data is not on the uniform resampling grid")
    n = int(round((t1 - t0) / TSTEP_S))
    start = int(round(t0 / TSTEP_S))
    if abs(time_s[start] - t0) > TSTEP_S * 1e-3 or start + n > len(time_s):
        raise SimError(f"transient data does not cover {t0:g} s to {t1:g} s")
    sl = slice(start, start + n)            # n samples: whole periods, end point excluded
    t = time_s[sl]
    vd = data["v(outp)"][sl] - data["v(outn)"][sl]
    i_supply = -data["i(vdd)"][sl]
    # ngspice's branch current of the balun half flows into its + node from the circuit: the current the
    # source delivers into INP is its negative
    i_inp = -data["i(einp)"][sl]

    w = 2 * math.pi * f0
    basis = np.column_stack([np.sin(w * t), np.cos(w * t), np.ones_like(t)])
    coef, *_ = np.linalg.lstsq(basis, vd, rcond=None)
    a_in, a_q = float(coef[0]) / amplitude, float(coef[1]) / amplitude
    gain = math.hypot(a_in, a_q)

    icoef, *_ = np.linalg.lstsq(basis, i_inp, rcond=None)
    c_in = float(icoef[1]) / (amplitude / 2 * w)
    resid = vd - basis @ coef
    win = np.hanning(n)
    spec = np.fft.rfft(resid * win)
    freq = np.fft.rfftfreq(n, TSTEP_S)
    psd = 2.0 * np.abs(spec) ** 2 * TSTEP_S / np.sum(win ** 2)      # one-sided, V^2/Hz
    band = (freq >= BAND[0] * fn) & (freq <= BAND[1] * fn)
    f_h, h = hband["frequency"], hband["orsum_hm"]
    if f_h[0] > freq[band][0] * (1 + 1e-9) or f_h[-1] < freq[band][-1] * (1 - 1e-9):
        raise SimError("the .ac band does not cover the noise band")
    h2 = np.interp(freq[band], f_h, h) ** 2 * np.sinc(freq[band] * nt) ** 2
    v_n = math.sqrt(float(np.sum(psd[band])) / float(np.sum(h2)))
    h_fn = float(np.interp(fn, f_h, h))
    return {
        "A_v_tran_dB": 20 * math.log10(gain),
        "A_v_tran_re": float(a_in),
        "A_v_tran_im": float(a_q),
        "I_tran_A": float(np.mean(i_supply)),
        "v_n_tran_V_per_rtHz": v_n,
        "v_n_out_tran_V_per_rtHz": v_n * h_fn,
        "noise_bins": float(np.count_nonzero(band)),
        "C_in_tran_F": c_in,
    }


def checks(fig: dict[str, float], refs: dict[str, BenchResult]) -> list[CrossCheck]:
    op_f, ac_f, nz_f = (refs[b].figures for b in (op_bench.BENCH, ac_bench.BENCH, noise_bench.BENCH))
    re_ac, im_ac = ac_f["A_v_re"], ac_f["A_v_im"]
    if abs(re_ac) < abs(im_ac):
        raise BenchError(f"ac gain phase at the gain frequency is {math.degrees(math.atan2(im_ac, re_ac)):.1f} "
                         "deg: its sign is undefined, the gain cross-check cannot be decided")
    # Signed gain magnitudes: the sign of the in-phase part carries the sense (OUTP/OUTN order).
    g_tran = math.copysign(10 ** (fig["A_v_tran_dB"] / 20), fig["A_v_tran_re"])
    g_ac = math.copysign(10 ** (ac_f["A_v_dB"] / 20), re_ac)
    return [
        compare("A_v tran vs ac", g_tran, g_ac, db_ratio(GAIN_TOL_DB)),
        compare("I_supply tran vs op", fig["I_tran_A"], op_f["I_supply_A"], CURRENT_MAX_RATIO),
        compare("C_in tran vs ac", fig["C_in_tran_F"], ac_f["C_in_p_F"], CIN_MAX_RATIO),
        compare("v_n tran vs noise", fig["v_n_tran_V_per_rtHz"], nz_f["v_n_V_per_rtHz"], NOISE_MAX_RATIO),
        compare("v_n_out tran vs noise", fig["v_n_out_tran_V_per_rtHz"], nz_f["v_n_out_V_per_rtHz"],
                NOISE_MAX_RATIO),
    ]


def run(setup: BenchSetup, corner: SimCorner, refs: dict[str, BenchResult] | None = None,
        seed: int = DEFAULT_SEED) -> BenchOutcome:
    """Run the transient, write its record (with every check's verdict) and raise if a check failed."""
    check_netlist(setup)
    refs = read_references(setup, corner) if refs is None else refs
    v_n = refs[noise_bench.BENCH].figures["v_n_V_per_rtHz"]
    if not v_n > 0:
        raise BenchError(f"noise reference density {v_n!r} is not positive")
    t = timing(setup)
    folder = setup.run_folder(BENCH, corner)
    sim = run_deck(deck(setup, corner, v_n, seed), folder, (), netlists=setup.netlists(),
                   data_files={TRAN_FILE: TRAN_COLUMNS, AC_FILE: AC_COLUMNS}, min_rows=2)
    fig = analyse(sim.data[TRAN_FILE], sim.data[AC_FILE], t["t0"], t["t1"], t["f0"], t["fn"])
    results = checks(fig, refs)
    failures = [c for c in results if not c.passed]
    figures = dict(fig)
    figures.update({
        "A_v_ac_dB": refs[ac_bench.BENCH].figures["A_v_dB"],
        "I_op_A": refs[op_bench.BENCH].figures["I_supply_A"],
        "v_n_noise_V_per_rtHz": v_n,
        "v_n_out_noise_V_per_rtHz": refs[noise_bench.BENCH].figures["v_n_out_V_per_rtHz"],
        "xcheck_failures": float(len(failures)),
    })
    units = {k: "dB" for k in ("A_v_tran_dB", "A_v_ac_dB")}
    units.update({"A_v_tran_re": "V/V", "A_v_tran_im": "V/V", "I_tran_A": "A", "I_op_A": "A",
                  "v_n_tran_V_per_rtHz": "V/√Hz", "v_n_out_tran_V_per_rtHz": "V/√Hz",
                  "v_n_noise_V_per_rtHz": "V/√Hz", "v_n_out_noise_V_per_rtHz": "V/√Hz", "noise_bins": "1",
                  "xcheck_failures": "1", "C_in_tran_F": "F"})
    units["checks"] = " | ".join(c.line() for c in results)
    units["notes"] = (f"sine {AMPLITUDE_V:g} V at {t['f0']:g} Hz plus trrandom step {NT_S:g} s sized from "
                      f"v_n, setseed {seed}; {MEASURE_PERIODS} whole periods after {SETTLE_S:g} s; noise "
                      f"band {BAND[0] * t['fn']:g}-{BAND[1] * t['fn']:g} Hz; tolerances: gain "
                      f"{GAIN_TOL_DB:g} dB and sign, current ratio {CURRENT_MAX_RATIO:g}, noise density "
                      f"ratio {NOISE_MAX_RATIO:g}, input capacitance ratio {CIN_MAX_RATIO:g}")
    result, path = write_result(setup, BENCH, corner, corner.models, seed, 1, figures, units)
    if failures:
        raise BenchError(f"transient cross-checks failed at {corner.name} ({path}): "
                         + "; ".join(c.line() for c in failures))
    return BenchOutcome(result=result, path=path, elapsed_s=sim.elapsed_s, checks=tuple(results))
