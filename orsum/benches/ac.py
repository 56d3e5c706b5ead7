"""AC: differential gain at the specification's gain frequency (100 kHz) and the -3 dB bandwidth.

Figures: A_v_dB (|v(OUTP,OUTN)/v(INP,INN)| at the gain frequency), f_3dB_Hz (first frequency above the
gain frequency where the gain has fallen 3 dB below it), A_v_re and A_v_im (the complex gain there, so
a sense swap shows as a sign), A_v_phase_deg, A_v_peak_dB (largest gain above the gain frequency minus
A_v_dB: peaking). The sweep runs from the gain frequency to 10 GHz, 50 points per decade; a gain that
never falls 3 dB in that range makes `meas` fail and the bench fail.
"""
from __future__ import annotations

import math

from orsum.benches.common import BenchOutcome, BenchSetup, check_netlist, fixture, write_result
from orsum.sim.corners import SimCorner, conditions
from orsum.sim.ngspice import run_deck

BENCH = "ac"
POINTS_PER_DECADE = 50
F_STOP_HZ = 10e9
_KEYS = ("A_v_dB", "A_v_re", "A_v_im", "f_3dB_Hz", "A_v_max_dB")


def deck(setup: BenchSetup, corner: SimCorner) -> str:
    f0 = conditions(setup.spec_path).gain_Hz
    lines = fixture(setup, corner, BENCH, "Vd d 0 dc 0 ac 1")
    lines += [
        ".control",
        f"ac dec {POINTS_PER_DECADE} {f0:g} {F_STOP_HZ:g}",
        "let orsum_g = v(outp)-v(outn)",
        "let orsum_gdb = db(orsum_g)",
        "let orsum_gre = real(orsum_g)",
        "let orsum_gim = imag(orsum_g)",
        f"meas ac orsum_a find orsum_gdb at={f0:g}",
        f"meas ac orsum_re find orsum_gre at={f0:g}",
        f"meas ac orsum_im find orsum_gim at={f0:g}",
        "let orsum_tgt = orsum_a - 3",
        "meas ac orsum_f3 when orsum_gdb=$&orsum_tgt fall=1",
        "let orsum_max = vecmax(orsum_gdb)",
        'echo "RESULT A_v_dB $&orsum_a"',
        'echo "RESULT A_v_re $&orsum_re"',
        'echo "RESULT A_v_im $&orsum_im"',
        'echo "RESULT f_3dB_Hz $&orsum_f3"',
        'echo "RESULT A_v_max_dB $&orsum_max"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(setup: BenchSetup, corner: SimCorner) -> BenchOutcome:
    check_netlist(setup)
    sim = run_deck(deck(setup, corner), setup.run_folder(BENCH, corner), _KEYS, netlists=[setup.netlist])
    r = sim.results
    figures = {
        "A_v_dB": r["A_v_dB"],
        "f_3dB_Hz": r["f_3dB_Hz"],
        "A_v_re": r["A_v_re"],
        "A_v_im": r["A_v_im"],
        "A_v_phase_deg": math.degrees(math.atan2(r["A_v_im"], r["A_v_re"])),
        "A_v_peak_dB": r["A_v_max_dB"] - r["A_v_dB"],
    }
    f0 = conditions(setup.spec_path).gain_Hz
    units = {"A_v_dB": "dB", "f_3dB_Hz": "Hz", "A_v_re": "V/V", "A_v_im": "V/V", "A_v_phase_deg": "deg",
             "A_v_peak_dB": "dB",
             "notes": (f"differential gain v(OUTP,OUTN)/v(INP,INN) at {f0:g} Hz; f_3dB relative to it; "
                       "CLK held at VDD")}
    result, path = write_result(setup, BENCH, corner, corner.models, None, 1, figures, units)
    return BenchOutcome(result=result, path=path, elapsed_s=sim.elapsed_s)
