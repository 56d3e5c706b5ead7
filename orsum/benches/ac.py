"""AC: differential gain at the specification's gain frequency (100 kHz) and the -3 dB bandwidth.

Figures: A_v_dB (|v(OUTP,OUTN)/v(INP,INN)| at the gain frequency), f_3dB_Hz (first frequency above the
gain frequency where the gain has fallen 3 dB below it), A_v_re and A_v_im (the complex gain there, so
a sense swap shows as a sign), A_v_phase_deg, A_v_peak_dB (largest gain above the gain frequency minus
A_v_dB: peaking). The sweep runs from the gain frequency to 10 GHz, 50 points per decade; a gain that
never falls 3 dB in that range makes `meas` fail and the bench fail.

With the comparator cell as the load (orsum.benches.common), the same sweep runs again with the load's
static clock at the other level (A_v_dB_other_clk, f_3dB_Hz_other_clk): the figures are judged at the
stated level (LOAD_CLOCK_HIGH), and the bench fails if the other level loads the amplifier more (a lower
bandwidth by more than OTHER_LEVEL_TOL), so the statement is checked at every corner and view.

Input capacitance per side (C_in_p_F, C_in_n_F, and C_in_side_F the larger): at CIN_HZ, from the
imaginary part of the current each balun half delivers under the differential drive (each side at half
the drive), so it includes the Miller multiplication a differential signal sees; this is the capacitance
that shares charge with the capacitor banks in the slice.
"""
from __future__ import annotations

import math

from orsum.benches.common import (LOAD_CLOCK_HIGH, BenchError, BenchOutcome, BenchSetup, check_netlist, fixture,
                                  write_result)
from orsum.sim.corners import SimCorner, conditions
from orsum.sim.ngspice import run_deck

BENCH = "ac"
POINTS_PER_DECADE = 50
F_STOP_HZ = 10e9
_KEYS = ("A_v_dB", "A_v_re", "A_v_im", "f_3dB_Hz", "A_v_max_dB", "C_in_p_F", "C_in_n_F")
_OTHER_KEYS = ("A_v_dB_other_clk", "f_3dB_Hz_other_clk")
CIN_HZ = 1e6
OTHER_LEVEL_TOL = 1e-3     # relative: a bandwidth difference below this is interpolation, not loading


def deck(setup: BenchSetup, corner: SimCorner) -> str:
    f0 = conditions(setup.spec_path).gain_Hz
    lines = fixture(setup, corner, BENCH, "Vd d 0 dc 0 ac 1",
                    save=("v(outp)", "v(outn)", "i(einp)", "i(einn)"))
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
        f"ac lin 1 {CIN_HZ:g} {CIN_HZ:g}",
        # each balun half drives its side with half of the unit differential drive (+0.5 / -0.5)
        f"let orsum_cp = -imag(i(einp))/({math.pi:.12g}*{CIN_HZ:g})",
        f"let orsum_cn = imag(i(einn))/({math.pi:.12g}*{CIN_HZ:g})",
        'echo "RESULT C_in_p_F $&orsum_cp"',
        'echo "RESULT C_in_n_F $&orsum_cn"',
        *(_other_level(setup, corner) if setup.load_netlist is not None else []),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _other_level(setup: BenchSetup, corner: SimCorner) -> list[str]:
    f0 = conditions(setup.spec_path).gain_Hz
    other = 0.0 if LOAD_CLOCK_HIGH else corner.vdd
    return [
        f"alter vclkl dc = {other:g}",
        f"ac dec {POINTS_PER_DECADE} {f0:g} {F_STOP_HZ:g}",
        "let orsum_g2 = db(v(outp)-v(outn))",
        f"meas ac orsum_a2 find orsum_g2 at={f0:g}",
        "let orsum_tgt2 = orsum_a2 - 3",
        "meas ac orsum_f32 when orsum_g2=$&orsum_tgt2 fall=1",
        'echo "RESULT A_v_dB_other_clk $&orsum_a2"',
        'echo "RESULT f_3dB_Hz_other_clk $&orsum_f32"',
    ]


def check_load_level(f3_stated: float, f3_other: float) -> None:
    """The stated static clock level of the load comparator must be the one that loads the amplifier more."""
    if f3_other < f3_stated * (1 - OTHER_LEVEL_TOL):
        level, other = ("VDD", "VSS") if LOAD_CLOCK_HIGH else ("VSS", "VDD")
        raise BenchError(f"the load comparator's clock at {other} loads the amplifier more (f_3dB {f3_other:g} Hz) "
                         f"than the stated level {level} ({f3_stated:g} Hz)")


def run(setup: BenchSetup, corner: SimCorner) -> BenchOutcome:
    check_netlist(setup)
    keys = _KEYS + (_OTHER_KEYS if setup.load_netlist is not None else ())
    sim = run_deck(deck(setup, corner), setup.run_folder(BENCH, corner), keys, netlists=setup.netlists())
    r = sim.results
    figures = {
        "A_v_dB": r["A_v_dB"],
        "f_3dB_Hz": r["f_3dB_Hz"],
        "A_v_re": r["A_v_re"],
        "A_v_im": r["A_v_im"],
        "A_v_phase_deg": math.degrees(math.atan2(r["A_v_im"], r["A_v_re"])),
        "A_v_peak_dB": r["A_v_max_dB"] - r["A_v_dB"],
        "C_in_p_F": r["C_in_p_F"],
        "C_in_n_F": r["C_in_n_F"],
        "C_in_side_F": max(r["C_in_p_F"], r["C_in_n_F"]),
    }
    if setup.load_netlist is not None:
        figures.update({k: r[k] for k in _OTHER_KEYS})
    f0 = conditions(setup.spec_path).gain_Hz
    units = {"A_v_dB": "dB", "f_3dB_Hz": "Hz", "A_v_re": "V/V", "A_v_im": "V/V", "A_v_phase_deg": "deg",
             "A_v_peak_dB": "dB", "C_in_p_F": "F", "C_in_n_F": "F", "C_in_side_F": "F", "A_v_dB_other_clk": "dB", "f_3dB_Hz_other_clk": "Hz",
             "notes": (f"differential gain v(OUTP,OUTN)/v(INP,INN) at {f0:g} Hz; f_3dB relative to it"
                       + ("; CLK held at VDD" if setup.has_clock else "")
                       + f"; C_in per side at {CIN_HZ:g} Hz from the balun currents under differential drive"
                       + ("; *_other_clk: the load comparator's clock at the other level"
                          if setup.load_netlist is not None else ""))}
    units = {k: v for k, v in units.items() if k in figures or k == "notes"}
    result, path = write_result(setup, BENCH, corner, corner.models, None, 1, figures, units)
    if setup.load_netlist is not None:
        check_load_level(figures["f_3dB_Hz"], figures["f_3dB_Hz_other_clk"])
    return BenchOutcome(result=result, path=path, elapsed_s=sim.elapsed_s)
