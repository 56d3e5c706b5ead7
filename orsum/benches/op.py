"""Operating point: supply current and output voltages at VDD, CLK held high, zero differential input.

Figures: I_supply_A (current delivered by the VDD source, positive), V_outp_V, V_outn_V, V_out_cm_V,
V_out_diff_V, V_in_cm_V (the input common mode the bench applied).
A second operating point at +1 mV differential input checks the balun (v(INP)-v(INN) = 1 mV at the stated
common mode), so a wrongly wired input drive fails here rather than skewing every other bench.
"""
from __future__ import annotations

from orsum.benches.common import BenchError, BenchOutcome, BenchSetup, check_netlist, fixture, write_result
from orsum.sim.corners import SimCorner
from orsum.sim.ngspice import run_deck

BENCH = "op"
FIGURES = ("I_supply_A", "V_outp_V", "V_outn_V", "V_out_cm_V", "V_out_diff_V")
_CHECK = ("balun_vid_V", "balun_vic_V")
BALUN_TEST_V = 1e-3


def deck(setup: BenchSetup, corner: SimCorner) -> str:
    lines = fixture(setup, corner, BENCH, "Vd d 0 dc 0",
                    save=("v(outp)", "v(outn)", "v(inp)", "v(inn)", "i(vdd)"))
    lines += [
        ".control",
        "op",
        "let orsum_isup = -i(vdd)",
        "let orsum_vop = v(outp)",
        "let orsum_von = v(outn)",
        "let orsum_vcm = (v(outp)+v(outn))/2",
        "let orsum_vdf = v(outp)-v(outn)",
        'echo "RESULT I_supply_A $&orsum_isup"',
        'echo "RESULT V_outp_V $&orsum_vop"',
        'echo "RESULT V_outn_V $&orsum_von"',
        'echo "RESULT V_out_cm_V $&orsum_vcm"',
        'echo "RESULT V_out_diff_V $&orsum_vdf"',
        f"alter vd dc = {BALUN_TEST_V:g}",
        "op",
        "let orsum_vid = v(inp)-v(inn)",
        "let orsum_vic = (v(inp)+v(inn))/2",
        'echo "RESULT balun_vid_V $&orsum_vid"',
        'echo "RESULT balun_vic_V $&orsum_vic"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(setup: BenchSetup, corner: SimCorner) -> BenchOutcome:
    check_netlist(setup)
    sim = run_deck(deck(setup, corner), setup.run_folder(BENCH, corner), FIGURES + _CHECK,
                   netlists=setup.netlists())
    r = sim.results
    # Six significant digits are printed: allow 1e-5 relative plus 1 nV.
    if abs(r["balun_vid_V"] - BALUN_TEST_V) > 1e-5 * BALUN_TEST_V + 1e-9:
        raise BenchError(f"balun: v(INP)-v(INN) = {r['balun_vid_V']:g} V for {BALUN_TEST_V:g} V drive")
    if abs(r["balun_vic_V"] - setup.input_cm_V) > 1e-5 * setup.input_cm_V + 1e-9:
        raise BenchError(f"balun: input common mode {r['balun_vic_V']:g} V, set {setup.input_cm_V:g} V")
    figures = {k: r[k] for k in FIGURES}
    figures["V_in_cm_V"] = setup.input_cm_V
    units = {k: ("A" if k.endswith("_A") else "V") for k in figures}
    units["notes"] = (("CLK held at VDD (switches on), " if setup.has_clock else "")
                      + "zero differential input; I_supply_A is the current delivered by the VDD source")
    result, path = write_result(setup, BENCH, corner, corner.models, None, 1, figures, units)
    return BenchOutcome(result=result, path=path, elapsed_s=sim.elapsed_s)
