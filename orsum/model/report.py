"""The model report: `make model` runs `python3 -m orsum.model.report --out build/docs/model-report.md
--plots build/docs/model`; `make publish` copies it and its plots into docs/.

Writes the eq. 3.4 recomputation, the eq. 3.10 comparison, the condition numbers, the bit -> +-1 map and
its check, the LFSR's direction, the errata and the line-power convention (A Discrete-Time Technique for
Linearity Enhancement of Wideband Receivers, sections 2.1, 3.1, 3.2, 6.1 and Appendix A), the proof's test
tone with its headroom and the agreement check's detection score (specification, section 5 items 4 and 5),
with two PNG plots. Every number comes
from fixed seeds and counts; the text holds no time stamp, so the same sources give the same report. The
run names the git commit of the sources (`git rev-parse HEAD`, '+dirty' when `git status --porcelain`
lists a change under the source paths: the report's own outputs and other generated views are left out
of that test, or writing the report would make the next run's text differ).
"""
from __future__ import annotations

import argparse
import io
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from orsum.model import detection as det
from orsum.model import errata as errata_mod
from orsum.model import montecarlo as mc
from orsum.model import proof
from orsum.model import theory
from orsum.model.agreement import AGREE_DB, MIN_SPURS, WINDOW_RANGE_DB
from orsum.model.detection import DetectionScore
from orsum.model.channel import ChannelBank
from orsum.model.planner import HARMONICS, check_length, collisions, family_lines, plan_tone
from orsum.model.numfmt import fmt
from orsum.model.prbs import PrbsError, lfsr_for
from orsum.model.spectrum import line_powers, tone
from orsum.model.spurs import Stimulus, predicted_powers
from orsum.views.atomic import write_atomic

TITLE = "A Discrete-Time Technique for Linearity Enhancement of Wideband Receivers"
COMMAND = "make model (python3 -m orsum.model.report --out build/docs/model-report.md --plots build/docs/model), copied to docs/ by make publish"
SOURCE_PATHS = ("orsum", "pyproject.toml")
REPORT_LENGTHS = (7, 15)
PLAN_FRAMES = 16
SPECTRUM = {"length": 7, "frames": PLAN_FRAMES, "seed": 7, "sigma_dc": 1e-3, "sigma_g": 1e-2}
PLOT_EQ34 = "eq34-offset-spurs.png"
PLOT_SPECTRUM = "spectrum-n7.png"
SECTIONS = ("## Run", "## Line-power convention", "## Bit to +-1 map", "## LFSR direction", "## Tone plans",
            "## Offset spurs: eq. 3.3 against the exact lines", "## Eq. 3.4 recomputation",
            "## Gain images: eq. 3.8 against the exact lines", "## Eq. 3.10 against Monte Carlo",
            "## Condition numbers", "## Errata", "## Reconstructed spectrum", "## Proof tone",
            "## Agreement check: detection score", "## Not covered")


class ReportError(PrbsError):
    """The report cannot be written as asked (no git commit, unusable output path, missing plot tool)."""


def git_run(repo: Path | str) -> str:
    """HEAD's commit, with '+dirty' when a source path has uncommitted changes."""
    repo = Path(repo)
    try:
        head = subprocess.run(["git", "-C", str(repo), "rev-parse", "HEAD"], capture_output=True, text=True,
                              check=False, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise ReportError(f"cannot run git in {repo}: {exc}") from exc
    commit = head.stdout.strip()
    if head.returncode != 0 or len(commit) != 40:
        raise ReportError(f"no git commit for {repo}: {head.stderr.strip() or head.stdout.strip()}")
    status = subprocess.run(["git", "-C", str(repo), "status", "--porcelain", "--", *SOURCE_PATHS],
                            capture_output=True, text=True, check=False, timeout=60)
    if status.returncode != 0:
        raise ReportError(f"git status failed in {repo}: {status.stderr.strip()}")
    return commit + ("+dirty" if status.stdout.strip() else "")


def _db(x: float) -> float:
    return 10 * math.log10(x)


def _table(head: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + ["| " + " | ".join(r) + " |" for r in rows]


# sections ------------------------------------------------------------------------------------------------------
def convention_section() -> list[str]:
    n, m, b0 = 7, PLAN_FRAMES, plan_tone(7, PLAN_FRAMES).tone_bin
    p = line_powers(tone(b0, m, n, 1.0), n)
    d = line_powers(np.full(n * m, 0.5), n)
    big_l = n * m
    ok = math.isclose(p[b0], 0.25) and math.isclose(p[big_l - b0], 0.25) and math.isclose(d[0], 0.25)
    return [
        "X = FFT(x)/L over a coherent record of L = M N samples (M whole frames, rectangular window); the line "
        "power is the TWO-SIDED |X[b]|^2 at bin b (frequency b f_CLK/L; bin L - b is -b). A cosine of amplitude "
        "A puts A^2/4 on each side; offset lines sit at bins k M (k f_CLK/N), gain images of a tone on bin b0 "
        "at +-b0 + k M. dB figures are 10 log10 of these powers, 'dB re sigma^2' divides by sigma^2 first. "
        "Eq. 3.3 and 3.4 of the document hold in this convention (next sections).",
        "",
        f"Check: a cosine of amplitude 1 on bin {b0} of an N = {n}, M = {m} record gives {p[b0]:.6f} on bin "
        f"{b0} and {p[big_l - b0]:.6f} on bin {big_l - b0}; a constant 0.5 gives {d[0]:.6f} at DC: "
        f"{'as the convention states' if ok else 'NOT as the convention states'}.",
    ]


def bitmap_section() -> list[str]:
    out = ["The bit -> +-1 map is s = 1 - 2b (bit 0 -> +1, bit 1 -> -1), from the project's LFSR (Appendix A, "
           "eq. A.3 and Table A.1 polynomials). Checks per length: the map itself, the counts of eq. A.2 "
           "((N-1)/2 of +1, (N+1)/2 of -1, sum -1) and the periodic autocorrelation (N at shift 0, -1 "
           "elsewhere; eq. A.2 divides it by N).", ""]
    rows = []
    for n in REPORT_LENGTHS:
        lf = lfsr_for(n)
        b = lf.bits()
        s = lf.sequence()
        mapped = np.array_equal(s, 1.0 - 2.0 * b)
        ac = np.array([s @ np.roll(s, t) for t in range(n)])
        ok = (mapped and s.sum() == -1 and (s > 0).sum() == (n - 1) // 2 and ac[0] == n and np.all(ac[1:] == -1))
        rows.append([str(n), lf.polynomial, "".join(map(str, b)), "".join("+" if v > 0 else "-" for v in s),
                     f"{s.sum():.0f}", f"{(s > 0).sum()} / {(s < 0).sum()}",
                     f"{ac[0]:.0f}; {sorted(set(ac[1:].tolist()))}", "pass" if ok else "FAIL"])
    out += _table(["N", "polynomial", "bits (one period)", "s", "sum", "+1 / -1", "autocorrelation 0; others",
                   "check"], rows)
    return out


def plan_section() -> list[str]:
    out = ["The planner (orsum.model.planner) picks the test tone's bin b0 between f_CLK/N and f_CLK/2 so that "
           "the tone, the offset lines, the gain images and HD2-HD5 with their images all sit on bins of their "
           "own (checked by brute force on the bins); tie-break: widest spacing between families, then b0 "
           "coprime to L, then nearest the band centre, then the smaller b0. Positive-frequency bins below.", ""]
    rows = []
    for n in REPORT_LENGTHS:
        p = plan_tone(n, PLAN_FRAMES)
        rows.append([str(n), str(p.frames), str(p.record_length), str(p.tone_bin),
                     f"{p.tone_bin / p.record_length:.5f}", f"{p.band[0]} .. {p.band[1]}", str(p.min_separation),
                     " ".join(map(str, p.positive("offset"))), " ".join(map(str, p.positive("gain_image")))]
                    + [" ".join(map(str, p.positive(f"hd{h}"))) for h in HARMONICS])
    out += _table(["N", "M", "L", "b0", "f0/f_CLK", "band (bins)", "min spacing", "offset", "gain images"]
                  + [f"HD{h}" for h in HARMONICS], rows)
    return out


def eq33_section() -> list[str]:
    out = ["Expected two-sided power of the offset lines for iid offsets of sigma: eq. 3.3 (DC N sigma^2, every "
           "k != 0 N sigma^2/(N+1)) against the exact value sigma^2 sum_i |X_k(d = e_i)|^2 from the line "
           "amplitudes of orsum.model.spurs (sigma = 1, M = 4).", ""]
    rows = []
    for n in REPORT_LENGTHS:
        th = theory.offset_spur_theory(n)
        ex = theory.offset_line_variances_exact(n, 4)
        dev = max(abs(ex[0] - th.dc) / th.dc, float(np.max(np.abs(ex[1:] - th.line))) / th.line)
        rows.append([str(n), f"{th.dc:.6f}", f"{ex[0]:.6f}", f"{th.line:.6f}",
                     f"{ex[1:].min():.6f} .. {ex[1:].max():.6f}", f"{dev:.1e}"])
    out += _table(["N", "eq. 3.3 DC", "exact DC", "eq. 3.3 k != 0", "exact k = 1 .. N-1", "largest rel. diff."],
                  rows)
    return out


@dataclass(frozen=True)
class Runs:
    commit: str
    eq34: tuple
    eq310: tuple
    detection: DetectionScore | None = None
    sweep: tuple = ()                    # (amplitude, fault-free Tally) rows
    compression: tuple = ()              # (label, amplitude, drive, CompressionRow) rows


def eq34_section(runs: Runs, plot_link: str) -> list[str]:
    out = ["Monte Carlo of section 3.1 (orsum.model.montecarlo.offset_spur_mc): per trial N iid Gaussian "
           "offsets of sigma = 1, zero input, M = "
           f"{mc.FRAMES_EQ34} whole frames through ChannelBank.reconstruct, spectrum.line_powers; the lines at "
           "k f_CLK/N, k = 1 .. (N-1)/2, are read on the positive-frequency bins k M (the mirror bins L - k M "
           "carry the conjugate line, equal power, checked every trial). Figure = mean over trials and lines. "
           "Interval: exact 95 % chi-square interval (each line power is exponential and the lines of a trial "
           "are independent, derivation in the module); the normal approximation on the per-trial means "
           "beside it. Trial counts are fixed above the smallest count whose exact interval is inside "
           "+-0.2 dB.", ""]
    rows = []
    for r in runs.eq34:
        lo, hi = r.interval_db
        nlo, nhi = r.interval_normal_db
        alo, ahi = (_db(v / r.sigma ** 2) for v in r.interval)
        rows.append([str(r.length), str(r.trials), str(mc.minimum_trials(r.length)), str(r.per_line.size),
                     fmt(r.mean_db, ".3f"), fmt(r.theory_db, ".3f"), f"{r.ratio:.4f}",
                     f"{fmt(alo, '.3f')} .. {fmt(ahi, '.3f')}", f"{fmt(lo, '+.3f')} / {fmt(hi, '+.3f')}",
                     f"{fmt(nlo, '+.3f')} / {fmt(nhi, '+.3f')}",
                     "yes" if r.inside else "NO", "yes" if r.theory_in_interval else "no",
                     f"{r.line_cv:.3f}", f"{r.max_line_correlation:.3f}", str(r.seed)])
    out += _table(["N", "trials", "min. trials", "lines", "figure (dB re sigma^2)", "eq. 3.4 (dB)",
                   "ratio to N/(N+1)", "exact 95 % (dB re sigma^2)", "exact 95 % (dB re figure)",
                   "normal 95 % (dB re figure)", "inside +-0.2 dB",
                   "eq. 3.4 inside interval", "line CV (exp.: 1)", "max line corr.", "seed"], rows)
    out += ["", f"Run: commit {runs.commit}; seeds as in the table; numpy default_rng(seed).", "",
            f"![eq. 3.4 recomputation]({plot_link})", "",
            "Figure: per-trial mean offset-spur power and running mean against eq. 3.4. Run: "
            "orsum.model.montecarlo.offset_spur_mc, "
            + "; ".join(f"N = {r.length}, seed {r.seed}, {r.trials} trials" for r in runs.eq34)
            + f"; commit {runs.commit}."]
    return out


def eq38_section() -> list[str]:
    out = ["Section 3.2, eq. 3.8 gives every gain image of a unit tone the variance sigma_G^2/(N+1) and the line "
           "at f_BB (below f_CLK/N) sigma_G^2. The exact variances from orsum.model.spurs (the images are linear "
           "in the gain errors) for the planned tones, in those units (eq. 3.8: 1 each):", ""]
    rows = []
    for n in REPORT_LENGTHS:
        p = plan_tone(n, PLAN_FRAMES)
        c = theory.gain_image_check(n, PLAN_FRAMES, p.tone_bin)
        rows.append([str(n), str(p.tone_bin), str(len(c.in_band)), f"{np.mean(c.in_band):.3f}",
                     f"{min(c.in_band):.3f} .. {max(c.in_band):.3f}",
                     ", ".join(f"{v:.3f}" for v in c.below_band), f"{c.alias_bin}: {c.alias:.3f}"])
    out += _table(["N", "b0", "in-band images", "mean (x sigma_G^2/(N+1))", "range", "other images below f_CLK/N",
                   "f_BB line: bin, x sigma_G^2"], rows)
    return out


def eq310_section(runs: Runs) -> list[str]:
    out = ["Monte Carlo of section 3.2 (orsum.model.montecarlo.sfdr_gain_mc): gains 1 + xi, xi iid "
           "N(0, sigma_G^2), offsets zero, the planned tone (M = "
           f"{mc.FRAMES_EQ310}) through ChannelBank.reconstruct. SFDR = tone line / largest gain image, "
           "positive-frequency side. 'In band' takes the images between f_CLK/N and f_CLK/2, the range eq. 3.10 "
           "assumes; 'all' includes the lines below f_CLK/N (the f_BB line of eq. 3.8). The average is the mean "
           "of SFDR in dB (the document states and plots SFDR in dB; the dB values are light-tailed, the linear "
           "ratio is not); median and 10 log10 of the linear mean beside it. Difference = Monte Carlo mean - "
           "eq. 3.10. A report, not a gate. The images are linear in xi and the runs share one seed, so the two "
           "sigma_G of one N differ by 20 dB up to the tone line's own change.", ""]
    rows = []
    for r in runs.eq310:
        lo, hi = r.interval_db
        rows.append([str(r.length), f"{100 * r.sigma_g:g} %", str(r.plan.tone_bin), str(r.trials), str(r.seed),
                     fmt(r.theory_db, ".2f"), fmt(r.mean_db, ".2f"), f"{fmt(lo, '.2f')} .. {fmt(hi, '.2f')}",
                     fmt(r.difference_db, "+.2f"), fmt(r.median_db, ".2f"), fmt(r.linear_mean_db, ".2f"),
                     fmt(r.mean_all_db, ".2f"), fmt(r.mean_all_db - r.theory_db, "+.2f")])
    out += _table(["N", "sigma_G", "b0", "trials", "seed", "eq. 3.10 (dB)", "MC mean in band (dB)", "95 % (normal)",
                   "difference (dB)", "median (dB)", "linear mean (dB)", "MC mean all images (dB)",
                   "all - eq. 3.10 (dB)"], rows)
    out += ["", f"Run: commit {runs.commit}."]
    return out


def condition_section() -> list[str]:
    out = ["cond(P) against sqrt(N + 1) (S S^T = (N + 1) I - J: singular values 1 and sqrt(N + 1)); numpy's "
           "2-norm cond and the eigenvalue-magnitude ratio that section 2.1.2 defines (equal here: P is "
           "circulant, hence normal). Table A.1 polynomials.", ""]
    rows = [[str(r.length), f"{r.closed_form:.6f}", f"{r.numpy_cond:.6f}", f"{r.eigen_ratio:.6f}",
             f"{r.rel_error:.1e}"] for r in theory.condition_table()]
    out += _table(["N", "sqrt(N+1)", "numpy cond(P)", "abs(lambda) max/min", "rel. diff."], rows)
    return out


def errata_section() -> list[str]:
    out = ["Where the document's printed matrix or formulas disagree with what the project's PRBS and matrix code "
           "compute (orsum.model.errata). Each finding says only what the computation shows."]
    for e in errata_mod.all_errata():
        out += ["", f"### ({e.key}) {e.title}: {e.where}", "", f"Printed: {e.printed}.", ""]
        out += _table(["quantity", "computed"], [[q, v] for q, v in e.facts])
        out += ["", f"Finding: {e.finding}"]
    return out


def spectrum_run() -> tuple[ChannelBank, Stimulus, np.ndarray, float]:
    """The example record: offsets and gain mismatch, planned tone; returns the bank, stimulus, line powers
    from ChannelBank.reconstruct and the largest difference to spurs.predicted_powers."""
    cfg = SPECTRUM
    n, m = cfg["length"], cfg["frames"]
    plan = plan_tone(n, m)
    rng = np.random.default_rng(cfg["seed"])
    bank = ChannelBank(n, tuple(1 + cfg["sigma_g"] * rng.standard_normal(n)),
                       tuple(cfg["sigma_dc"] * rng.standard_normal(n)))
    stim = Stimulus(m, plan.tone_bin, 1.0)
    p = line_powers(bank.reconstruct(tone(plan.tone_bin, m, n)), n)
    return bank, stim, p, float(np.max(np.abs(p - predicted_powers(bank, stim))))


def spectrum_section(commit: str, plot_link: str) -> list[str]:
    cfg = SPECTRUM
    _, stim, p, diff = spectrum_run()
    return [f"One reconstructed record, N = {cfg['length']}, M = {cfg['frames']}, tone amplitude 1 on bin "
            f"{stim.tone_bin}, offsets sigma_DC = {cfg['sigma_dc']:g} and gains sigma_G = {cfg['sigma_g']:g} drawn "
            f"with seed {cfg['seed']} (offsets after gains); largest difference between the record's line powers "
            f"and orsum.model.spurs.predicted_powers: {diff:.1e}.", "",
            f"![reconstructed spectrum]({plot_link})", "",
            f"Figure: two-sided line powers, offset lines and gain images labelled, HD2-HD5 bins (empty in this "
            f"linear model) marked. Run: orsum.model.report.spectrum_run, N = {cfg['length']}, seed {cfg['seed']}, "
            f"1 trial; commit {commit}."]


def printed_row_facts(printed=errata_mod.PRINTED_EQ_2_2) -> tuple[str, tuple[str, ...], tuple[int, ...]]:
    """Row 1 of the printed eq. 2.2 as bits (s = 1 - 2b), the recurrences they obey, and the delays that make
    the time reverse of the project's sequence of that length equal to it."""
    row = np.sign(np.asarray(printed, dtype=float)[0])
    n = len(row)
    lf = lfsr_for(n)
    bits = ((1 - row) / 2).astype(int)
    recs = tuple(errata_mod.recurrence_polynomial(t, lf.stages) for t in errata_mod.recurrences(bits, lf.stages))
    return "".join(map(str, bits)), recs, tuple(errata_mod.delays(row, lf.sequence()[::-1]))


def lfsr_section() -> list[str]:
    bits, recs, lags = printed_row_facts()
    row_text = (f"Row 1 of the example matrix of section 2.1.1, eq. 2.2, read with s = 1 - 2b, is {bits}: its bits "
                f"obey {' and '.join(recs) or 'no recurrence of degree 3'} read as a recurrence "
                "(x^3 + x + 1: a[n+3] = a[n+1] xor a[n]), and it is "
                + (f"the time reverse of the project's sequence (delayed by {lags[0]})" if lags
                   else "NOT the time reverse of the project's sequence") + ".")
    out = ["Two readings of one polynomial give two sequences, each the other's time reverse, both maximal. "
           "The project's register follows Appendix A, eq. A.3 and Table A.1 of the document: stages x1 .. xn, "
           "the XOR takes stage i wherever the polynomial has x^i, x1 takes the XOR, the register shifts "
           "x1 -> x2 -> ... -> xn and xn is the output (orsum.model.prbs). " + row_text, ""]
    rows = []
    for n in REPORT_LENGTHS:
        lf = lfsr_for(n)
        bits = lf.bits()
        deg = lf.stages
        own = [errata_mod.recurrence_polynomial(t, deg) for t in errata_mod.recurrences(bits, deg)]
        rev = bits[::-1]
        rev_rec = [errata_mod.recurrence_polynomial(t, deg) for t in errata_mod.recurrences(rev, deg)]
        periods = [len({tuple(np.roll(b, k)) for k in range(n)}) for b in (bits, rev)]
        rows.append([str(n), lf.polynomial, " xor ".join(f"x{t}" for t in sorted(lf.taps)),
                     "".join(map(str, bits)), ", ".join(own) or "none", "".join(map(str, rev)),
                     ", ".join(rev_rec) or "none",
                     " / ".join(str(p) for p in periods) + (" (maximal)" if periods == [n, n] else " (NOT maximal)")])
    out += _table(["N", "polynomial", "eq. A.3 feedback into x1", "project bits (seed 1, one period)",
                   "recurrence they obey", "time reverse", "recurrence it obeys", "periods"], rows)
    out += ["", "The project uses the eq. A.3 reading. Reason: Appendix A states how a characteristic polynomial "
            "sets the taps of the shift register, which is the circuit the transistor-level LFSR realises; "
            "eq. 2.2 is an example matrix with misprinted entries (erratum (a) below), not a rule for building "
            "the register. Both sequences are maximal with the same two-valued autocorrelation, so the spur "
            "laws hold for either, but they are different sequences: P, P^-1 and every predicted spur change "
            "with the choice. The transistor-level LFSR must therefore emit exactly the model's sequence "
            "(channel i: the same sequence delayed by i samples, its register loaded with "
            "Lfsr.state_for_shift(i)); a test will hold the cell's simulated output bits against "
            "orsum.model.prbs when that cell is built."]
    return out


def proof_tone_section(runs: Runs) -> list[str]:
    n, m, b0 = proof.PROOF_LENGTH, proof.TONE_FRAMES, proof.TONE_BIN
    big_l = n * m
    f = proof.amplifier_input_factor(n, m, b0)
    planner_bin = plan_tone(n, m).tone_bin
    chosen = proof.choose_tone_bin(n, m)
    out = [f"Constants in orsum.model.proof (its docstring gives the reasons in full). Tone: bin {b0} of a "
           f"{m}-frame record (L = {big_l}; bin {b0} k on {m} k frames), f0 = {b0}/{big_l} f_CLK = "
           f"{fmt(proof.tone_frequency_hz() / 1e6, '.2f')} MHz at f_CLK = {fmt(proof.F_CLK_HZ / 1e6, 'g')} MHz; "
           f"amplitude {fmt(1e3 * proof.TONE_AMPLITUDE_V, 'g')} mV (differential peak at the receiver input). "
           f"The rule that picks the bin (orsum.model.proof.choose_tone_bin) gives {chosen}"
           f"{'' if chosen == b0 else ' (NOT the constant)'}.", "",
           "Frequency: each channel's amplifier sees the frame average (1/N) sum_n s_i[n] x[n], so a tone of "
           "amplitude A reaches it with A |H_i|; the factor below is the largest |H_i| over the channels. Among "
           f"the in-band bins that keep every line family apart (the planner's rule, M = {m}), bin {b0} has the "
           f"smallest factor, so the largest tone fits the amplifier's linear range; the planner's own pick "
           f"(widest spacing) is bin {planner_bin}.", ""]
    rows = []
    for b in range(m + 1, (big_l + 1) // 2):
        if collisions(family_lines(n, m, b)):
            continue
        note = "; ".join(x for x, ok in (("chosen", b == b0), ("planner's pick", b == planner_bin)) if ok)
        rows.append([str(b), fmt(b / big_l, ".4f"), fmt(b * proof.F_CLK_HZ / big_l / 1e6, ".2f"),
                     fmt(proof.amplifier_input_factor(n, m, b), ".3f"), note])
    out += _table(["bin", "f0/f_CLK", "f0 (MHz)", "amplifier input factor", ""], rows)
    out += ["", "Amplitude: the baseband amplifier must stay linear (its harmonics would be lines the model does "
            "not predict; its compression changes each channel's gain by its own |H_i|). Measured on the present "
            "amplifier (the spine: resistively loaded NMOS pair, sky130A, combined library, DC sweep of the "
            "differential input with the 0.5 pF load): small-signal gain and the input range over which the "
            "static gain stays within 1 % of it. Rule: the tone's peak at the amplifier input stays within "
            f"{fmt(proof.HEADROOM_FRACTION, 'g')} of each corner's range, and the peak plus "
            f"{fmt(proof.OFFSET_SIGMAS, 'g')} offset sigmas ({fmt(1e3 * proof.SIGMA_OS_V, 'g')} mV each) within "
            "the whole range.", ""]
    hrows = proof.headroom()
    corners = {c.name: c for c in proof.SPINE_CORNERS}
    out += _table(["corner", "temp (C)", "gain", "1 % range (mV)", "tone peak at amplifier (mV)", "share of range",
                   f"peak + {fmt(proof.OFFSET_SIGMAS, 'g')} sigma offset (mV)", "rule met"],
                  [[r.corner, fmt(corners[r.corner].temp_c, "g"), fmt(corners[r.corner].gain, "g"),
                    fmt(1e3 * r.linear_range_v, "g"), fmt(1e3 * r.peak_v, ".2f"),
                    fmt(100 * r.peak_fraction, ".0f") + " %", fmt(1e3 * r.with_offset_v, ".2f"),
                    "yes" if r.ok else "no"] for r in hrows])
    t = proof.tightest(hrows)
    out += ["", f"Amplifier input factor at bin {b0}: {fmt(f, '.3f')}. Tightest corner: {t.corner}. Largest "
            f"amplitude the rule allows: {fmt(1e3 * proof.largest_amplitude(), '.1f')} mV; the constant is "
            f"{fmt(1e3 * proof.TONE_AMPLITUDE_V, 'g')} mV.", "",
            "Compression estimate (orsum.model.proof.compression_check): each channel's amplifier replaced by a "
            "cubic u - c u^3 fitted to the corner's 1 % point, acting on the frame average plus the channel's "
            "offset; offsets measured at zero input and gains with an in-phase PRBS of the stated drive, as "
            "section 5 item 3 of the specification has them measured; fault-free banks of the score's seeds. "
            "'Worst change' is the largest move of a compared spur's difference against the linear model.", ""]
    out += _table(["case", "corner", "tone amplitude (mV)", "gain-test drive (mV)", "seeds", "worst change (dB)",
                   "verdicts changed"],
                  [[label, r.corner, fmt(1e3 * a, ".1f"), fmt(1e3 * d, ".1f"), str(r.cases),
                    fmt(r.worst_change_db, ".2f"), str(r.flips)] for label, a, d, r in runs.compression])
    out += ["", "The gain-test drive matters as much as the tone: the measured gain carries the compression at "
            "that drive and each channel's offset moves it, so the proof should measure the gains with a small "
            f"in-phase PRBS (the estimate assumes {fmt(1e3 * proof.GAIN_TEST_DRIVE_V, 'g')} mV).", "",
            "These figures bound the first-cut amplifier only. It will be redesigned (a later issue), and the "
            "channel slice's own measured linear range (the issue of the channel slice) will bound the tone "
            "again; the constants and this section change with it."]
    return out


PASS_SHARE = 0.95


def smallest_passing(sweep) -> float | None:
    """The smallest swept amplitude whose fault-free banks pass in at least PASS_SHARE of the cases."""
    ok = [a for a, t in sweep if t.cases and t.passed >= PASS_SHARE * t.cases]
    return min(ok) if ok else None


def detection_section(runs: Runs) -> list[str]:
    s = runs.detection
    if s is None:
        raise ReportError("no detection score to report")
    out = [f"The check (orsum.model.agreement, specification section 5 item 4, edition 2): a spur is an offset "
           f"line k f_CLK/N (k = 1 .. (N-1)/2) or an image of the tone; DC and the tone are never spurs; a line "
           f"and its mirror are one spur, its power the sum of both sides (the spectrum must be a real record's: "
           f"the two sides equal to rounding). Spurs within {fmt(WINDOW_RANGE_DB, 'g')} dB of the model's "
           f"largest spur, in either spectrum, must agree within {fmt(AGREE_DB, 'g')} dB, at least "
           f"{MIN_SPURS} are compared, and any line in that range at a bin of no spur family (a harmonic, a "
           f"leak) fails the check.", "",
           f"Score (orsum.model.detection): seeds {s.seeds[0]} .. {s.seeds[-1]} ({len(s.seeds)} banks), every "
           f"channel and every slot ({s.channels} x {s.slots}); tone bin {s.tone_bin} of {s.frames} frames, "
           f"{fmt(1e3 * s.amplitude, 'g')} mV. Mismatch per bank: offsets sigma {fmt(1e3 * s.sigma_os, 'g')} mV, "
           f"gains sigma {fmt(100 * s.sigma_g, 'g')} %, capacitor weights sigma {fmt(100 * s.sigma_c, '.3f')} % "
           "(reasons in orsum.model.proof). The model is fed the offsets and gains measured on each bank; the "
           "measured spectrum is the bank's reconstructed record. 'Undecided': failed only for fewer than "
           f"{MIN_SPURS} spurs in range. A score, printed, not a gate.", ""]
    rows = [["no fault", str(s.fault_free.cases), str(s.fault_free.passed), str(s.fault_free.caught),
             str(s.fault_free.undecided), f"false alarms: {s.fault_free.failed}"]]
    for t in s.faults:
        rows.append([f"capacitor at {fmt(100 * t.fraction, 'g')} %", str(t.cases), str(t.passed), str(t.caught),
                     str(t.undecided), f"missed: {t.missed}"])
    out += _table(["case", "cases", "passed", "caught (disagreement or unpredicted line)", "undecided", "score"],
                  rows)
    if s.missed_cases:
        out += ["", "Missed cases (fraction, seed, channel, slot): "
                + "; ".join(f"{fmt(f, 'g')}, {a}, {b}, {c}" for f, a, b, c in s.missed_cases) + "."]
    ff = next(c for c in proof.SPINE_CORNERS if c.name == proof.tightest(proof.headroom()).corner)
    factor = proof.amplifier_input_factor(proof.PROOF_LENGTH, proof.TONE_FRAMES, proof.TONE_BIN)
    out += ["", f"Fault-free banks of the same seeds at other amplitudes (same bin), against the tightest corner "
            f"({ff.name}, 1 % range {fmt(1e3 * ff.linear_range_v, 'g')} mV):", ""]
    out += _table(["tone amplitude (mV)", "peak at amplifier (mV)", "share of the 1 % range", "passed", "caught",
                   "undecided"],
                  [[fmt(1e3 * a, "g"), fmt(1e3 * a * factor, ".1f"), fmt(100 * a * factor / ff.linear_range_v, ".0f")
                    + " %", str(t.passed), str(t.caught), str(t.undecided)] for a, t in runs.sweep])
    enough = smallest_passing(runs.sweep)
    need = (f"the smallest swept amplitude at which at least {fmt(100 * PASS_SHARE, 'g')} % of the fault-free "
            f"banks pass is {fmt(1e3 * enough, 'g')} mV, a peak of {fmt(1e3 * enough * factor, '.0f')} mV at the "
            "amplifier" if enough is not None
            else f"no swept amplitude lets {fmt(100 * PASS_SHARE, 'g')} % of the fault-free banks pass")
    out += ["", f"Reading: the offset lines do not grow with the tone and the gain images do, so at the amplitude "
            f"the present amplifier allows, {s.fault_free.undecided} of {s.fault_free.cases} fault-free banks "
            f"leave fewer than {MIN_SPURS} spurs in range and the proof cannot pass on them; {need}. The proof "
            "needs a wider linear range than the first-cut amplifier has (or smaller offsets)."]
    return out


def not_covered_section() -> list[str]:
    return ["- Timing skew (section 3.3, eq. 6.8) and the non-linear channel (section 2.2.1) are not modelled; the "
            "planner only keeps bins free for HD2-HD5, and the amplifier's compression enters only the cubic "
            "estimate of the proof-tone section.",
            "- Noise is not modelled: the detection score's spectra are noiseless.",
            "- The eq. 3.10 comparison and the detection score are reports, not gates; eq. 3.4's is held to the "
            "+-0.2 dB interval."]


# plots ----------------------------------------------------------------------------------------------------------
def _pyplot():
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as exc:                      # a missing plot tool fails the report, never skips it
        raise ReportError(f"matplotlib is needed for the report's plots: {exc}") from exc
    return plt


def _png(fig) -> bytes:
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=80, metadata={"Software": None})
    return buf.getvalue()


def plot_eq34(runs: Runs) -> bytes:
    if not runs.eq34:
        raise ReportError("no eq. 3.4 run to plot")
    plt = _pyplot()
    fig, axes = plt.subplots(len(runs.eq34), 1, figsize=(7.5, 2.6 * len(runs.eq34)), squeeze=False)
    for ax, r in zip(axes[:, 0], runs.eq34):
        idx = np.arange(1, r.trials + 1)
        per = r.per_trial / r.sigma ** 2
        ax.plot(idx, 10 * np.log10(per), ".", ms=2, color="0.6", label="per-trial mean over the lines")
        ax.plot(idx, 10 * np.log10(np.cumsum(per) / idx), "-", color="C0", lw=1.2, label="running mean")
        ax.axhline(r.theory_db, color="C3", ls="--", lw=1, label="eq. 3.4: N/(N+1)")
        lo, hi = r.interval
        err = [[r.mean_db - _db(lo / r.sigma ** 2)], [_db(hi / r.sigma ** 2) - r.mean_db]]
        ax.errorbar([r.trials], [r.mean_db], yerr=err, fmt="o", color="C0", ms=3, capsize=3, label="95 % interval")
        ax.set_ylim(r.theory_db - 12, r.theory_db + 6)
        ax.set_xlabel("trial")
        ax.set_ylabel("dB re sigma^2")
        ax.set_title(f"N = {r.length}: offset spurs at k f_CLK/N, {r.trials} trials, seed {r.seed}", fontsize=9)
        ax.legend(fontsize=7, loc="lower right", ncol=2)
    fig.text(0.01, 0.005, f"run: orsum.model.montecarlo.offset_spur_mc, commit {runs.commit}", fontsize=6)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    data = _png(fig)
    plt.close(fig)
    return data


def plot_spectrum(commit: str) -> bytes:
    plt = _pyplot()
    cfg = SPECTRUM
    n, m = cfg["length"], cfg["frames"]
    plan = plan_tone(n, m)
    _, _, p, _ = spectrum_run()
    big_l = n * m
    floor = -200.0
    db = np.maximum(10 * np.log10(np.maximum(p, 1e-30)), floor)
    fig, ax = plt.subplots(figsize=(7.5, 3.8))
    ax.axvspan(1 / n, 0.5, color="0.93", label="band f_CLK/N .. f_CLK/2")
    styles = {"signal": ("k", "tone"), "offset": ("C0", "offset lines k f_CLK/N"),
              "gain_image": ("C3", "gain images +-b0 + k M")}
    for fam, (color, label) in styles.items():
        bins = np.array(plan.positive(fam))
        ax.vlines(bins / big_l, floor, db[bins], color=color, lw=1.5, label=label)
        ax.plot(bins / big_l, db[bins], "o", color=color, ms=3)
    for k in range(0, n // 2 + 1):
        ax.annotate(f"k={k}", (k * m / big_l, db[k * m]), textcoords="offset points", xytext=(2, 4),
                    fontsize=6, color="C0")
    for b in plan.positive("gain_image"):
        # the positive-frequency line written exactly as s b0 + k M (no wrap), e.g. b0-2M, -b0+3M
        s, k = next((s, k) for k in range(-n, n + 1) for s in (1, -1) if s * plan.tone_bin + k * m == b)
        ax.annotate(f"{'' if s > 0 else '-'}b0{k:+d}M", (b / big_l, db[b]), textcoords="offset points",
                    xytext=(2, -9), fontsize=6, color="C3")
    hd = sorted({b for h in HARMONICS for b in plan.positive(f"hd{h}")})
    ax.plot(np.array(hd) / big_l, np.full(len(hd), floor + 8), "|", color="0.5", ms=6,
            label="HD2-HD5 bins (empty here)")
    ax.set_xlim(0, 0.5)
    top = float(np.max(db))
    ax.set_ylim(max(floor, float(np.min(db[list(plan.positive("gain_image")) + list(plan.positive("offset"))])) - 20),
                top + 8)
    hd_y = ax.get_ylim()[0] + 3
    ax.lines[-1].set_ydata(np.full(len(hd), hd_y))
    ax.set_xlabel("f / f_CLK")
    ax.set_ylabel("two-sided line power (dB)")
    ax.set_title(f"Reconstructed record, N = {n}, M = {m}, b0 = {plan.tone_bin}: sigma_DC = {cfg['sigma_dc']:g}, "
                 f"sigma_G = {cfg['sigma_g']:g}, seed {cfg['seed']}", fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    fig.text(0.01, 0.005, f"run: orsum.model.report.spectrum_run, commit {commit}", fontsize=6)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    data = _png(fig)
    plt.close(fig)
    return data


# assembly --------------------------------------------------------------------------------------------------------
def compression_runs(seeds=det.SCORE_SEEDS) -> tuple:
    """(label, amplitude, drive, row): every corner at the proof tone; the tightest corner at its 1 % point
    and with the gain measured at the tone's own peak drive."""
    factor = proof.amplifier_input_factor(proof.PROOF_LENGTH, proof.TONE_FRAMES, proof.TONE_BIN)
    a, d = proof.TONE_AMPLITUDE_V, proof.GAIN_TEST_DRIVE_V
    out = [("proof tone", a, d, r) for r in proof.compression_check(seeds, a, drive=d)]
    tight = next(c for c in proof.SPINE_CORNERS if c.name == proof.tightest(proof.headroom()).corner)
    at_limit = tight.linear_range_v / factor
    out += [("tone at the 1 % point", at_limit, d, r) for r in proof.compression_check(seeds, at_limit, (tight,), d)]
    out += [("gain test at the tone's peak", a, a * factor, r)
            for r in proof.compression_check(seeds, a, (tight,), a * factor)]
    return tuple(out)


def compute_runs(commit: str, lengths=REPORT_LENGTHS, sigmas_g=mc.SIGMAS_G) -> Runs:
    lengths = tuple(check_length(n) for n in lengths)
    if not lengths:
        raise ReportError("no PRBS length to report")
    eq34 = tuple(mc.offset_spur_mc(n) for n in lengths)
    for r in eq34:
        if not r.inside:
            raise ReportError(f"eq. 3.4 run for N = {r.length}: the 95 % interval is not inside +-0.2 dB "
                              f"({r.interval_db}, {r.interval_normal_db})")
    eq310 = tuple(mc.sfdr_gain_mc(n, s) for n in lengths for s in sigmas_g)
    return Runs(commit, eq34, eq310, det.detection_score(), det.amplitude_sweep(), compression_runs())


def render(runs: Runs, eq34_link: str, spectrum_link: str) -> str:
    body = {
        "## Run": [f"Commit of the sources: {runs.commit}. Generated by `{COMMAND}`; do not edit by hand. Source "
                   f"document: {TITLE}. Fixed seeds and counts throughout (numpy default_rng(seed)). '+dirty' "
                   f"would mean uncommitted changes under {' or '.join(SOURCE_PATHS)} when the report was written."],
        "## Line-power convention": convention_section(),
        "## Bit to +-1 map": bitmap_section(),
        "## Tone plans": plan_section(),
        "## Offset spurs: eq. 3.3 against the exact lines": eq33_section(),
        "## Eq. 3.4 recomputation": eq34_section(runs, eq34_link),
        "## Gain images: eq. 3.8 against the exact lines": eq38_section(),
        "## Eq. 3.10 against Monte Carlo": eq310_section(runs),
        "## Condition numbers": condition_section(),
        "## Errata": errata_section(),
        "## Reconstructed spectrum": spectrum_section(runs.commit, spectrum_link),
        "## Not covered": not_covered_section(),
        # after the errata, so a garbled printed value stops the report before any score is read
        "## LFSR direction": lfsr_section(),
        "## Proof tone": proof_tone_section(runs),
        "## Agreement check: detection score": detection_section(runs),
    }
    lines = ["# Model report: the PRBS receiver in numpy", ""]
    for head in SECTIONS:
        lines += [head, ""] + body[head] + [""]
    return "\n".join(lines).rstrip("\n") + "\n"


def write_report(out: Path | str, plots: Path | str, repo: Path | str | None = None) -> tuple[Path, Path, Path]:
    """Compute everything, render the text and both plots, then write the three files atomically."""
    out, plots = Path(out), Path(plots)
    if out.exists() and out.is_dir():
        raise ReportError(f"--out {out} is a directory, a file is needed")
    if plots.exists() and not plots.is_dir():
        raise ReportError(f"--plots {plots} is not a directory")
    repo = Path(repo) if repo is not None else Path(__file__).resolve().parents[2]
    commit = git_run(repo)
    runs = compute_runs(commit)
    rel = Path(os.path.relpath(plots.resolve(), out.resolve().parent))
    text = render(runs, (rel / PLOT_EQ34).as_posix(), (rel / PLOT_SPECTRUM).as_posix())
    eq34_png, spec_png = plot_eq34(runs), plot_spectrum(commit)
    return (write_atomic(plots / PLOT_EQ34, eq34_png), write_atomic(plots / PLOT_SPECTRUM, spec_png),
            write_atomic(out, text))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Write the numpy model report and its plots.")
    ap.add_argument("--out", required=True, help="report file (markdown)")
    ap.add_argument("--plots", required=True, help="folder for the PNG plots")
    ap.add_argument("--repo", default=None, help="git checkout whose commit names the run (default: this one)")
    args = ap.parse_args(argv)
    try:
        paths = write_report(args.out, args.plots, args.repo)
    except PrbsError as exc:
        print(f"model report: {exc}", file=sys.stderr)
        return 2
    for p in paths:
        print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
