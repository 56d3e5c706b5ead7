"""The model report: `python3 -m orsum.model.report --out docs/model-report.md --plots docs/model`.

Writes the eq. 3.4 recomputation, the eq. 3.10 comparison, the condition numbers, the bit -> +-1 map and
its check, the errata and the line-power convention (A Discrete-Time Technique for Linearity Enhancement of
Wideband Receivers, sections 2.1, 3.1, 3.2, 6.1 and Appendix A), with two PNG plots. Every number comes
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

from orsum.model import errata as errata_mod
from orsum.model import montecarlo as mc
from orsum.model import theory
from orsum.model.channel import ChannelBank
from orsum.model.planner import HARMONICS, check_length, plan_tone
from orsum.model.prbs import PrbsError, lfsr_for
from orsum.model.spectrum import line_powers, tone
from orsum.model.spurs import Stimulus, predicted_powers
from orsum.views.atomic import write_atomic

TITLE = "A Discrete-Time Technique for Linearity Enhancement of Wideband Receivers"
COMMAND = "python3 -m orsum.model.report --out docs/model-report.md --plots docs/model"
SOURCE_PATHS = ("orsum", "pyproject.toml")
REPORT_LENGTHS = (7, 15)
PLAN_FRAMES = 16
SPECTRUM = {"length": 7, "frames": PLAN_FRAMES, "seed": 7, "sigma_dc": 1e-3, "sigma_g": 1e-2}
PLOT_EQ34 = "eq34-offset-spurs.png"
PLOT_SPECTRUM = "spectrum-n7.png"
SECTIONS = ("## Run", "## Line-power convention", "## Bit to +-1 map", "## Tone plans",
            "## Offset spurs: eq. 3.3 against the exact lines", "## Eq. 3.4 recomputation",
            "## Gain images: eq. 3.8 against the exact lines", "## Eq. 3.10 against Monte Carlo",
            "## Condition numbers", "## Errata", "## Reconstructed spectrum", "## Not covered")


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
                     f"{r.mean_db:.3f}", f"{r.theory_db:.3f}", f"{r.ratio:.4f}", f"{alo:.3f} .. {ahi:.3f}",
                     f"{lo:+.3f} / {hi:+.3f}", f"{nlo:+.3f} / {nhi:+.3f}",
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
                     f"{r.theory_db:.2f}", f"{r.mean_db:.2f}", f"{lo:.2f} .. {hi:.2f}", f"{r.difference_db:+.2f}",
                     f"{r.median_db:.2f}", f"{r.linear_mean_db:.2f}", f"{r.mean_all_db:.2f}",
                     f"{r.mean_all_db - r.theory_db:+.2f}"])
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


def not_covered_section() -> list[str]:
    return ["- Timing skew (section 3.3, eq. 6.8) and the non-linear channel (section 2.2.1) are not modelled; the "
            "planner only keeps bins free for HD2-HD5.",
            "- The eq. 3.10 comparison is a report, not a gate; eq. 3.4's is held to the +-0.2 dB interval."]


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
    return Runs(commit, eq34, eq310)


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
