"""Noise: differential input-referred noise density at the specification's noise frequency (10 MHz).

`.noise v(outp,outn) Vd` refers the output noise to the one differential source Vd (unit drive; the
balun puts v(INP)-v(INN) = v(d)), so inoise is the density at the differential input.
Figures: v_n_V_per_rtHz (inoise), v_n_out_V_per_rtHz (onoise, differential output), A_v_noise_Hz
(|gain| at the noise frequency from an .ac in the same run).
Own check: onoise/inoise must equal the .ac gain at that frequency (within 1e-3); a drive that is not
unit, or a source that is not the one the gain is measured from, fails here.
"""
from __future__ import annotations

from orsum.benches.common import BenchError, BenchOutcome, BenchSetup, check_netlist, fixture, write_result
from orsum.sim.corners import SimCorner, conditions
from orsum.sim.ngspice import run_deck

BENCH = "noise"
_KEYS = ("v_n_V_per_rtHz", "v_n_out_V_per_rtHz", "A_v_noise_Hz")
REFERRAL_TOLERANCE = 1e-3


def deck(setup: BenchSetup, corner: SimCorner) -> str:
    f = conditions(setup.spec_path).noise_Hz
    # With a .save line ngspice keeps only the named vectors, the noise spectra included.
    lines = fixture(setup, corner, BENCH, "Vd d 0 dc 0 ac 1",
                    save=("v(outp)", "v(outn)", "inoise_spectrum", "onoise_spectrum"))
    lines += [
        ".control",
        f"ac lin 1 {f:g} {f:g}",
        "let orsum_h = mag(v(outp)-v(outn))",
        'echo "RESULT A_v_noise_Hz $&orsum_h"',
        f"noise v(outp,outn) vd lin 1 {f:g} {f:g}",
        "let orsum_vin = inoise_spectrum",
        "let orsum_von = onoise_spectrum",
        'echo "RESULT v_n_V_per_rtHz $&orsum_vin"',
        'echo "RESULT v_n_out_V_per_rtHz $&orsum_von"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_referral(r: dict[str, float]) -> None:
    """onoise / inoise must be the .ac gain at the noise frequency within REFERRAL_TOLERANCE (relative)."""
    if not (r["v_n_V_per_rtHz"] > 0 and r["A_v_noise_Hz"] > 0):
        raise BenchError(f"noise bench: non-positive density or gain {r}")
    ratio = r["v_n_out_V_per_rtHz"] / r["v_n_V_per_rtHz"] / r["A_v_noise_Hz"]
    if not abs(ratio - 1) <= REFERRAL_TOLERANCE:
        raise BenchError(f"noise bench: onoise/inoise is {ratio:.6f} times the .ac gain at the noise "
                         "frequency; the noise is not referred to the differential input")


def run(setup: BenchSetup, corner: SimCorner) -> BenchOutcome:
    check_netlist(setup)
    sim = run_deck(deck(setup, corner), setup.run_folder(BENCH, corner), _KEYS, netlists=setup.netlists())
    r = sim.results
    check_referral(r)
    f = conditions(setup.spec_path).noise_Hz
    figures = dict(r)
    units = {"v_n_V_per_rtHz": "V/√Hz", "v_n_out_V_per_rtHz": "V/√Hz", "A_v_noise_Hz": "V/V",
             "notes": (f"density at {f:g} Hz, .noise of v(OUTP,OUTN) referred to the differential input "
                       "source")}
    result, path = write_result(setup, BENCH, corner, corner.models, None, 1, figures, units)
    return BenchOutcome(result=result, path=path, elapsed_s=sim.elapsed_s)
