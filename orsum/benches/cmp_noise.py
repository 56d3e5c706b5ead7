"""Comparator input-referred noise v_n,cmp: an analytic sigma from .noise and a transient-noise probit.

One ngspice process per corner, in this order (`setseed` then `reset` first, so every random draw of the
run is reproducible; tool facts, ngspice):

1. Integration time T_int: one evaluation from the reset state at a differential input of T_INT_INPUT_V,
   solver step at most T_INT_TMAX_S: the time from the 50 % point of the rising clock edge to the moment
   the common mode of the integration nodes (DP, DN: the drains of the input pair) has fallen from VDD to
   VDD / 2, the same 50 % reference as the clock. By then the cross-coupled NMOS have a gate drive of
   VDD / 2, well above threshold, and regeneration has taken over from the input pair.
2. Density at the integration-phase bias: `.op` and `.noise` with CLK held at VDD (the DC value of the
   clock source), the inputs at the common mode, and the integration nodes held at their reset level
   through R_HOLD_OHM from each to VDD. Those two resistors are bench elements on the cell's internal
   nodes (the cell is not changed) and noiseless (`noisy=0`); during the transients they are R_OPEN_OHM.
   So the input pair carries the current it draws at the start of integration, saturated, with the
   latch off, and v(DP, DN) is its differential output. `.noise v(DP,DN) Vd` at the noise bandwidth
   f_nb = 1 / (2 T_int) gives the input-referred density e_n (white there: the sky130 flicker corner of
   this pair is near 100 MHz, f_nb several GHz; the flicker part below f_nb is in neither sigma below).
   Own check as the amplifier's noise bench: onoise / inoise equals the .ac gain to v(DP, DN) within
   REFERRAL_TOLERANCE. sigma_analytic_V = e_n sqrt(f_nb) = e_n / sqrt(2 T_int): white noise seen through a
   boxcar integration of length T_int.
3. Threshold mu0 of the nominal comparator by bisection (NOMINAL_BISECTION) of the DC input, noise off.
4. Levels mu0 + sigma_analytic z, z in LEVELS_Z (about +-2 sigma, none on the threshold itself).
   Spread check, noise off: a clocked sequence at f_s through the levels in SPREAD_ORDER (each level
   twice, each at least once right after the opposite decision), read at the end of each period; every
   output must be clean and the decisions at each level all equal and on the side of mu0 the level is;
   else BenchError: a spread here would mean the solver, not the circuit, decides.
5. Noisy decisions: a `trrandom(2 NT_S TD sigma 0)` source in series with Vd, sigma = e_n / sqrt(2 NT_S)
   (a held Gaussian sequence of step NT has the one-sided density sigma sqrt(2 NT) at low frequency; tool
   facts, ngspice), DECISIONS_PER_LEVEL single decisions per level, each from the reset state through
   one clock edge, read when the latch has committed (cmp_common). The noise starts 1.5 NT_S before the
   clock edge so that no noise step coincides with an edge of the clock.
   NT_S = 20 ps is a third to a fifth of T_int (63-96 ps over the corners on the first netlist); with the
   steps at a fixed phase to the clock, the variance a window w(t) collects from a held sequence,
   sum_j (integral of w over step j)^2, is below its white value NT integral(w^2) (Cauchy-Schwarz) by a
   second-order amount for a window much longer than NT. Measured at tt with 1000 decisions (standard
   error 30 uV): sigma_probit 598 uV with NT = 10 ps, 596 uV with 20 ps, 536 uV with 40 ps. Each noisy
   decision costs about 25 ms of CPU (the source's breakpoints force about four solver steps per NT);
   the 500 decisions are most of this bench's cost.
6. Probit fit by maximum likelihood (probit_fit, numpy only): P(decision 1 | x) = Phi((x - mu) / sigma)
   -> sigma_probit_V, mu_probit_V and their standard errors from the Fisher information.

Figures: v_n_rms_V is sigma_probit_V, the "transient noise, fixed seed" of the specification's row
v_n,cmp (section 3); sigma_analytic_V, v_n_density_V_per_rtHz, f_noise_Hz (= f_nb), T_int_s, mu_probit_V,
threshold_V (mu0), the level inputs and counts, the standard errors, the noise source's step and sigma.

Analytic form (probit=False): steps 1 to 3 only, recording sigma_analytic_V, the density, T_int and the
threshold without v_n_rms_V. The suite runs it on the R+C extraction, where 500 noisy decisions took about
ten CPU-minutes a corner (2,500 extracted resistors), more than the CI budget holds for a stretch row; the
full form runs on the schematic and the C-only extraction.

Cross-checks (recorded in the record; a failed one fails the bench after the record is written):
- sigma_probit vs sigma_analytic, symmetric ratio (orsum.benches.crosscheck.compare) at most MAX_RATIO =
  1.4: the probit's relative standard error with these counts is 7.2 % (Fisher information at the
  design levels, 100 decisions each), 3 of them 22 %; the boxcar model of step 1 against the comparator's
  real window, and the noise step, allow 15 % more (measured on the first netlist with NT = 10 ps and
  1000 decisions a corner: sigma_analytic / sigma_probit 1.08 to 1.11); 1.22 x 1.15 = 1.40. A factor of
  2 either way fails.
- mu_probit vs mu0: |mu_probit - mu0| at most MU_SE_FACTOR standard errors of mu_probit plus the
  bisection's resolution (a level set about -mu0, or a sense swapped between the two, fails).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Sequence

import numpy as np

from orsum.benches.cmp_common import (BENCH_NOISE, INTEGRATION_NODES, LATCH_NODES, NOMINAL_BISECTION,
                                      QUIET, READ_AFTER_EDGE_S, RESET_S, TMAX_S, Bisection, Clock, clock,
                                      decision_stops, fixture, fixture_note, internal_nodes_present, is_clean,
                                      probe, read_decisions, step_keys, write_record)
from orsum.benches.common import BenchError, BenchOutcome, BenchSetup, check_netlist
from orsum.benches.crosscheck import CrossCheck, compare
from orsum.sim.corners import SimCorner
from orsum.sim.ngspice import run_deck

BENCH = BENCH_NOISE
DEFAULT_SEED = 4242
NT_S = 20e-12                   # trrandom step; EDGE_S is a whole number of steps (see noise_delay)
R_HOLD_OHM = 100.0              # holds DP, DN within ~15 mV of VDD at the pair's integration current
R_OPEN_OHM = 1e15
T_INT_INPUT_V = 1e-3
T_INT_TMAX_S = 0.5e-12          # about 1 % of T_int
T_INT_AFTER_EDGE_S = 2e-9       # the integration nodes fall to VDD / 2 within ~0.1 ns (schematic)
LEVELS_Z = (-1.9, -0.9, 0.1, 1.1, 2.1)
DECISIONS_PER_LEVEL = 100
SPREAD_ORDER = (2, 0, 2, 4, 1, 3, 0, 4, 3, 1)
MAX_RATIO = 1.4
MU_SE_FACTOR = 4.0
REFERRAL_TOLERANCE = 1e-3
TSTEP_S = 10e-12
SEQ_FILE = "spread.dat"
SEQ_COLUMNS = ("time", "v(outp)", "v(outn)")
_FIXED_KEYS = ("T_int_s", "v_n_density_V_per_rtHz", "v_n_out_density_V_per_rtHz", "gain_int", "V_int_bias_V",
               "threshold_V")


def noise_delay(clk: Clock, nt: float = NT_S) -> float:
    """Start of the noise: 1.5 steps before the first clock edge starts (edges then fall mid-step)."""
    ratio = clk.edge_s / nt
    if abs(ratio - round(ratio)) > 1e-9 or clk.delay_s < 1.5 * nt:
        raise BenchError(f"noise step {nt:g} s must divide the clock edge {clk.edge_s:g} s and fit 1.5 times "
                         f"before the first edge at {clk.delay_s:g} s")
    return clk.delay_s - 1.5 * nt


def level_keys() -> list[str]:
    return [f"level_{i}" for i in range(len(LEVELS_Z))]


def keys(bisection: Bisection = NOMINAL_BISECTION, per_level: int = DECISIONS_PER_LEVEL,
         probit: bool = True) -> list[str]:
    if not probit:
        return [*_FIXED_KEYS, *step_keys(0, bisection.steps)]
    return [*_FIXED_KEYS, *level_keys(), *step_keys(0, bisection.steps + per_level * len(LEVELS_Z))]


def spread_times(clk: Clock, order: Sequence[int] = SPREAD_ORDER) -> tuple[list[tuple[float, int]], list[float]]:
    """PWL corners (time, level index) of the spread sequence and the read time of each period."""
    change = 0.5e-9
    points: list[tuple[float, int]] = [(0.0, order[0])]
    for k in range(1, len(order)):
        t_mid = clk.rise_mid(k) - clk.period_s / 4           # middle of the reset half before edge k
        points += [(t_mid - change / 2, order[k - 1]), (t_mid + change / 2, order[k])]
    reads = [clk.period_end(k) - clk.edge_s for k in range(len(order))]
    return points, reads


def deck(setup: BenchSetup, corner: SimCorner, seed: int, bisection: Bisection = NOMINAL_BISECTION,
         per_level: int = DECISIONS_PER_LEVEL, probit: bool = True) -> str:
    vdd = corner.vdd
    clk = clock(setup, corner, delay_s=RESET_S)
    td = noise_delay(clk)
    t_single = clk.rise_mid(0) + READ_AFTER_EDGE_S
    dp, dn = (probe(n) for n in INTEGRATION_NODES)
    sources = [f"Vd d nz dc 0 ac 1 pwl(0 {T_INT_INPUT_V:g} 1 {T_INT_INPUT_V:g})",
               "Vnz nz 0 dc 0 trrandom(2 1 0 0 0)"]
    holds = [f"RH{n.upper()} xdut.{n} vdd {R_OPEN_OHM:g} noisy=0" for n in INTEGRATION_NODES]
    save = ["v(clk)", "v(outp)", "v(outn)", *(probe(n) for n in INTEGRATION_NODES + LATCH_NODES),
            "inoise_spectrum", "onoise_spectrum"]
    lines = fixture(setup, corner, BENCH, sources, clk, save=save, options=QUIET, clock_dc_high=True,
                    extra=holds)
    nlev = len(LEVELS_Z)
    points, _ = spread_times(clk)
    seq_pwl = " ".join(f"{t:.12g} $&orsum_l{i}" for t, i in points)
    t_seq = clk.period_end(len(SPREAD_ORDER) - 1)
    single = f"tran {TSTEP_S:g} {t_single:.12g} 0 {TMAX_S:g}"
    ctl = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"setseed {seed}",
        *(f"let {v} = 0" for v in ("orsum_tint", "orsum_fnb", "orsum_g", "orsum_en", "orsum_eo", "orsum_vb",
                                   "orsum_mu0", "orsum_sa", "orsum_sig", "orsum_j",
                                   *(f"orsum_l{i}" for i in range(nlev)))),
        *Bisection.vectors("orsum_k"),
        "reset",
        # 1. integration time
        f"tran {T_INT_TMAX_S:g} {clk.rise_mid(0) + T_INT_AFTER_EDGE_S:.12g} 0 {T_INT_TMAX_S:g}",
        f"let orsum_dcm = ({dp}+{dn})/2",
        f"meas tran orsum_tc when v(clk)={vdd / 2:g} rise=1",
        f"meas tran orsum_te when orsum_dcm={vdd / 2:g} fall=1",
        "let orsum_tint = orsum_te - orsum_tc",
        'echo "RESULT T_int_s $&orsum_tint"',
        "destroy all",
        # 2. density at the integration-phase bias
        *(f"alter rh{n} r = {R_HOLD_OHM:g}" for n in INTEGRATION_NODES),
        "op",
        f"let orsum_vb = ({dp}+{dn})/2",
        'echo "RESULT V_int_bias_V $&orsum_vb"',
        "let orsum_fnb = 1/(2*orsum_tint)",
        "ac lin 1 $&orsum_fnb $&orsum_fnb",
        f"let orsum_g = mag({dp}-{dn})",
        'echo "RESULT gain_int $&orsum_g"',
        f"noise v(xdut.{INTEGRATION_NODES[0]},xdut.{INTEGRATION_NODES[1]}) vd lin 1 $&orsum_fnb $&orsum_fnb",
        "let orsum_en = inoise_spectrum",
        "let orsum_eo = onoise_spectrum",
        'echo "RESULT v_n_density_V_per_rtHz $&orsum_en"',
        'echo "RESULT v_n_out_density_V_per_rtHz $&orsum_eo"',
        "destroy all",
        *(f"alter rh{n} r = {R_OPEN_OHM:g}" for n in INTEGRATION_NODES),
        # 3. threshold of the nominal comparator, noise off
        *decision_stops(vdd),
        *bisection.control("alter @vd[pwl] = [ 0 $&orsum_x 1 $&orsum_x ]", [single]),
        "let orsum_mu0 = (orsum_lo + orsum_hi)/2",
        'echo "RESULT threshold_V $&orsum_mu0"',
    ]
    if not probit:
        return "\n".join(lines + ctl + [".endc", ".end"]) + "\n"
    ctl += [
        # 4. levels, and the spread check: a clocked sequence, noise off
        "let orsum_sa = orsum_en/sqrt(2*orsum_tint)",
    ]
    for i, z in enumerate(LEVELS_Z):
        ctl += [f"let orsum_l{i} = orsum_mu0 + orsum_sa*({z:g})", f'echo "RESULT level_{i} $&orsum_l{i}"']
    ctl += [
        "delete all",
        f"alter @vd[pwl] = [ {seq_pwl} ]",
        f"tran {TSTEP_S:g} {t_seq:.12g} 0 {TMAX_S:g}",
        f"wrdata {SEQ_FILE} v(outp) v(outn)",
        "destroy all",
        # 5. noisy decisions
        *decision_stops(vdd),
        f"let orsum_sig = orsum_en/sqrt({2 * NT_S:g})",
        f"alter @vnz[trrandom] = [ 2 {NT_S:g} {td:.12g} $&orsum_sig 0 ]",
    ]
    for i in range(nlev):
        ctl += [
            f"alter @vd[pwl] = [ 0 $&orsum_l{i} 1 $&orsum_l{i} ]",
            "let orsum_j = 0",
            f"dowhile orsum_j < {per_level}",
            f"  {single}",
            "  let orsum_n = length(time) - 1",
            f"  let orsum_xp = {probe(LATCH_NODES[0])}[orsum_n]",
            f"  let orsum_xn = {probe(LATCH_NODES[1])}[orsum_n]",
            '  echo "RESULT xp_$&orsum_k $&orsum_xp"',
            '  echo "RESULT xn_$&orsum_k $&orsum_xn"',
            "  destroy all",
            "  let orsum_j = orsum_j + 1",
            "  let orsum_k = orsum_k + 1",
            "end",
        ]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def _analytic_record(setup: BenchSetup, corner: SimCorner, seed: int, r: dict[str, float], mu0: float, clk: Clock,
                     elapsed_s: float) -> BenchOutcome:
    """The analytic form's record: sigma_analytic and what it is made of; no probit, no v_n_rms_V."""
    figures = {
        "sigma_analytic_V": r["v_n_density_V_per_rtHz"] / math.sqrt(2 * r["T_int_s"]),
        "threshold_V": mu0,
        "v_n_density_V_per_rtHz": r["v_n_density_V_per_rtHz"],
        "f_noise_Hz": 1 / (2 * r["T_int_s"]),
        "T_int_s": r["T_int_s"],
        "V_int_bias_V": r["V_int_bias_V"],
    }
    units = {k: ("V" if k.endswith("_V") else "1") for k in figures}
    units.update({"v_n_density_V_per_rtHz": "V/√Hz", "f_noise_Hz": "Hz", "T_int_s": "s"})
    units["notes"] = ("analytic form only (no transient-noise probit, so no v_n_rms_V on this view): "
                      "sigma_analytic = density / sqrt(2 T_int), density by .noise at f = 1/(2 T_int) with CLK "
                      f"high and the integration nodes held at VDD through {R_HOLD_OHM:g} ohm (noiseless); T_int: "
                      f"clock 50 % to the integration nodes' common mode at VDD/2; {fixture_note(setup, clk)}")
    result, path = write_record(setup, BENCH, corner, corner.models, seed, 1, figures, units)
    return BenchOutcome(result=result, path=path, elapsed_s=elapsed_s)


# ------------------------------------------------------------------------------------------------ probit
def _phi_cdf(z: np.ndarray) -> np.ndarray:
    return np.array([0.5 * math.erfc(-v / math.sqrt(2.0)) for v in np.ravel(z)]).reshape(np.shape(z))


def _phi_pdf(z: np.ndarray) -> np.ndarray:
    return np.exp(-0.5 * np.asarray(z) ** 2) / math.sqrt(2.0 * math.pi)


@dataclass(frozen=True)
class ProbitFit:
    mu: float           # input at which P(decision 1) = 1/2
    sigma: float        # input-referred noise sigma
    se_mu: float        # standard errors from the Fisher information at the estimate
    se_sigma: float


PROBIT_ITERATIONS = 200
PROBIT_HALVINGS = 40


def _loglik(design: np.ndarray, beta: np.ndarray, k: np.ndarray, n: np.ndarray) -> float:
    p = np.clip(_phi_cdf(design @ beta), 1e-300, 1.0)
    q = np.clip(_phi_cdf(-(design @ beta)), 1e-300, 1.0)
    return float(np.sum(k * np.log(p) + (n - k) * np.log(q)))


def probit_fit(levels: Sequence[float], ones: Sequence[float], totals: Sequence[float]) -> ProbitFit:
    """Maximum-likelihood probit P(1 | x) = Phi((x - mu) / sigma) by Fisher scoring on a + b x (x scaled),
    from a = b = 0, each step halved until the likelihood does not fall.

    Counts that put every level at 0 % or 100 % (the data separate, sigma -> 0), a fit that does not
    converge in PROBIT_ITERATIONS, a singular information matrix, or a falling curve (b <= 0: a sense swap)
    raise BenchError."""
    x = np.asarray(levels, dtype=float)
    k = np.asarray(ones, dtype=float)
    n = np.asarray(totals, dtype=float)
    if not (x.shape == k.shape == n.shape and x.size >= 2 and np.all(n > 0) and np.all((k >= 0) & (k <= n))):
        raise BenchError(f"probit: levels {list(x)}, ones {list(k)}, totals {list(n)} are not counts per level")
    if np.all((k == 0) | (k == n)):
        raise BenchError(f"probit: every level is all 0 or all 1 (ones {list(k)} of {list(n)}): the counts "
                         "carry no spread to fit")
    centre, scale = float(np.mean(x)), float(np.std(x))
    if scale <= 0:
        raise BenchError("probit: the levels are all equal")
    design = np.column_stack([np.ones_like(x), (x - centre) / scale])

    def information(beta: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        eta = design @ beta
        p = np.clip(_phi_cdf(eta), 1e-15, 1 - 1e-15)
        d = _phi_pdf(eta)
        w = n * d * d / (p * (1 - p))
        return design.T @ (design * w[:, None]), design.T @ (d * (k - n * p) / (p * (1 - p)))

    beta = np.zeros(2)
    ll = _loglik(design, beta, k, n)
    try:
        for _ in range(PROBIT_ITERATIONS):
            info, score = information(beta)
            step = np.linalg.solve(info, score)
            for _ in range(PROBIT_HALVINGS):
                trial = beta + step
                ll_trial = _loglik(design, trial, k, n)
                if ll_trial >= ll:
                    break
                step = step / 2
            beta, ll = trial, ll_trial
            if np.max(np.abs(step)) < 1e-12 * max(1.0, float(np.max(np.abs(beta)))):
                break
        else:
            raise BenchError(f"probit: no convergence in {PROBIT_ITERATIONS} iterations (ones {list(k)} of "
                             f"{list(n)})")
        cov = np.linalg.inv(information(beta)[0])
    except np.linalg.LinAlgError as exc:
        raise BenchError(f"probit: singular information (ones {list(k)} of {list(n)}): {exc}") from exc
    a, b = float(beta[0]), float(beta[1])
    if not b > 0:
        raise BenchError(f"probit: the fraction of ones falls with the input (slope {b:g}): sense swapped")
    sigma = scale / b
    mu = centre - a * scale / b
    se_sigma = scale / b ** 2 * math.sqrt(cov[1, 1])
    var_mu = scale ** 2 * (cov[0, 0] / b ** 2 + a ** 2 * cov[1, 1] / b ** 4 - 2 * a * cov[0, 1] / b ** 3)
    return ProbitFit(mu=mu, sigma=sigma, se_mu=math.sqrt(max(var_mu, 0.0)), se_sigma=se_sigma)


# ---------------------------------------------------------------------------------------------- analysis
def check_referral(r: dict[str, float]) -> None:
    """onoise / inoise must be the .ac gain to the integration nodes within REFERRAL_TOLERANCE."""
    if not (r["v_n_density_V_per_rtHz"] > 0 and r["gain_int"] > 0 and r["T_int_s"] > 0):
        raise BenchError(f"noise bench: non-positive density, gain or integration time {r}")
    ratio = r["v_n_out_density_V_per_rtHz"] / r["v_n_density_V_per_rtHz"] / r["gain_int"]
    if not abs(ratio - 1) <= REFERRAL_TOLERANCE:
        raise BenchError(f"noise bench: onoise/inoise is {ratio:.6f} times the .ac gain; the noise is not "
                         "referred to the differential input")


def spread_decisions(data: dict[str, np.ndarray], reads: Sequence[float], vdd: float) -> list[bool]:
    """Decisions of the clocked sequence, read at the end of each period; an output that is not clean fails."""
    t = data["time"]
    out = []
    for k, tr in enumerate(reads):
        if not (t[0] <= tr <= t[-1]):
            raise BenchError(f"spread sequence: read time {tr:g} s outside the transient")
        vp, vn = float(np.interp(tr, t, data["v(outp)"])), float(np.interp(tr, t, data["v(outn)"]))
        if not is_clean(vp, vn, vdd):
            raise BenchError(f"spread sequence, period {k}: OUTP {vp:g} V, OUTN {vn:g} V are not clean levels")
        out.append(vp > vn)
    return out


def check_spread(order: Sequence[int], decisions: Sequence[bool], expected: Sequence[bool]) -> None:
    """Noise off: all decisions at a level equal, and on the side of the threshold the level is."""
    for level in sorted(set(order)):
        seen = {d for o, d in zip(order, decisions) if o == level}
        if len(seen) != 1:
            raise BenchError(f"spread check: with the noise off, level {level} was decided both ways: the "
                             "solver, not the circuit, decides")
        if seen != {expected[level]}:
            raise BenchError(f"spread check: level {level} decided {int(seen.pop())} with the noise off, but "
                             f"it lies on the {'upper' if expected[level] else 'lower'} side of the threshold")


def counts(results: dict[str, float], first: int, per_level: int, nlev: int, vdd: float) -> list[int]:
    ones = []
    for i in range(nlev):
        dec = read_decisions(results, first + i * per_level, per_level, vdd, f"noisy decisions, level {i}")
        ones.append(sum(dec))
    return ones


def mu_check(fit: ProbitFit, mu0: float, resolution: float) -> tuple[bool, float]:
    tol = MU_SE_FACTOR * fit.se_mu + resolution
    return abs(fit.mu - mu0) <= tol, tol


def run(setup: BenchSetup, corner: SimCorner, seed: int = DEFAULT_SEED, per_level: int = DECISIONS_PER_LEVEL,
        bisection: Bisection = NOMINAL_BISECTION, probit: bool = True) -> BenchOutcome:
    check_netlist(setup)
    internal_nodes_present(setup, INTEGRATION_NODES + LATCH_NODES)
    clk = clock(setup, corner, delay_s=RESET_S)
    folder = setup.run_folder(BENCH, corner)
    sim = run_deck(deck(setup, corner, seed, bisection, per_level, probit), folder,
                   keys(bisection, per_level, probit), netlists=[setup.netlist],
                   data_files={SEQ_FILE: SEQ_COLUMNS} if probit else None, min_rows=2)
    r = sim.results
    check_referral(r)
    vdd = corner.vdd
    mu0 = bisection.threshold(read_decisions(r, 0, bisection.steps, vdd, "threshold bisection"),
                              "threshold bisection")
    if abs(mu0 - r["threshold_V"]) > 1e-5 * abs(mu0) + 1e-9:
        raise BenchError(f"threshold: ngspice's bisection ended at {r['threshold_V']:g} V, its decisions "
                         f"replay to {mu0:g} V")
    if not probit:
        return _analytic_record(setup, corner, seed, r, mu0, clk, sim.elapsed_s)
    levels = [r[k] for k in level_keys()]
    sigma_a = r["v_n_density_V_per_rtHz"] / math.sqrt(2 * r["T_int_s"])
    nearest = min(abs(v - mu0) for v in levels)
    if nearest < 4 * bisection.resolution_V:
        raise BenchError(f"a level lies {nearest:g} V from the threshold, within 4 bisection steps "
                         f"({bisection.resolution_V:g} V): its noise-free decision is not defined")
    _, reads = spread_times(clk)
    seq = spread_decisions(sim.data[SEQ_FILE], reads, vdd)
    check_spread(SPREAD_ORDER, seq, [v > mu0 for v in levels])
    ones = counts(r, bisection.steps, per_level, len(levels), vdd)
    fit = probit_fit(levels, ones, [per_level] * len(levels))
    checks: list[CrossCheck] = [compare("sigma probit vs analytic", fit.sigma, sigma_a, MAX_RATIO)]
    mu_ok, mu_tol = mu_check(fit, mu0, bisection.resolution_V)
    failures = [c.line() for c in checks if not c.passed]
    if not mu_ok:
        failures.append(f"FAIL mu probit vs threshold: {fit.mu:.6g} V vs {mu0:.6g} V, allowed {mu_tol:.3g} V")
    figures: dict[str, float] = {
        "v_n_rms_V": fit.sigma,
        "sigma_probit_V": fit.sigma,
        "sigma_probit_se_V": fit.se_sigma,
        "sigma_analytic_V": sigma_a,
        "mu_probit_V": fit.mu,
        "mu_probit_se_V": fit.se_mu,
        "threshold_V": mu0,
        "v_n_density_V_per_rtHz": r["v_n_density_V_per_rtHz"],
        "f_noise_Hz": 1 / (2 * r["T_int_s"]),
        "T_int_s": r["T_int_s"],
        "V_int_bias_V": r["V_int_bias_V"],
        "noise_step_s": NT_S,
        "trrandom_sigma_V": r["v_n_density_V_per_rtHz"] / math.sqrt(2 * NT_S),
        "decisions_noisy": float(per_level * len(levels)),
        "xcheck_failures": float(len(failures)),
    }
    for i, (v, k) in enumerate(zip(levels, ones)):
        figures[f"level_{i}_V"] = v
        figures[f"ones_level_{i}"] = float(k)
    units = {k: ("V" if k.endswith("_V") else "1") for k in figures}
    units.update({"v_n_density_V_per_rtHz": "V/√Hz", "f_noise_Hz": "Hz", "T_int_s": "s", "noise_step_s": "s"})
    units["checks"] = " | ".join([c.line() for c in checks] + [
        f"{'pass' if mu_ok else 'FAIL'} mu probit vs threshold: measured {fit.mu:.6g}, reference {mu0:.6g}, "
        f"allowed difference {mu_tol:.3g}"])
    units["notes"] = (f"v_n_rms_V = sigma_probit_V: probit fit to {per_level} noisy decisions at each of "
                      f"{len(levels)} levels (threshold + sigma_analytic x {', '.join(f'{z:g}' for z in LEVELS_Z)}),"
                      f" trrandom step {NT_S:g} s sized from the .noise density, setseed {seed}; sigma_analytic ="
                      f" density / sqrt(2 T_int), density by .noise at f = 1/(2 T_int) with CLK high and the "
                      f"integration nodes held at VDD through {R_HOLD_OHM:g} ohm (noiseless); T_int: clock 50 % "
                      f"to the integration nodes' common mode at VDD/2; cross-check ratio {MAX_RATIO:g}; flicker "
                      f"noise below the noise bandwidth is in neither sigma; {fixture_note(setup, clk)}")
    result, path = write_record(setup, BENCH, corner, corner.models, seed, 1, figures, units)
    if failures:
        raise BenchError(f"comparator noise cross-checks failed at {corner.name} ({path}): " + "; ".join(failures))
    return BenchOutcome(result=result, path=path, elapsed_s=sim.elapsed_s, checks=tuple(checks))
