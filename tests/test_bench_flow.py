"""Benches on the provisional spine netlist (placeholder sizes: only the presence and consistency of the
figures is asserted here, never their values against the specification) and on a hand-written stand-in
for an R+C extracted view."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

from orsum.benches import ac, mc, noise, op, tran
from orsum.benches.common import BenchError, BenchSetup, check_netlist, fixture
from orsum.benches.suite import SuiteOptions, main, run_suite
from orsum.pdk.sky130 import BESIDE_LIBRARY, JUDGED_LIBRARY
from orsum.sim.corners import corner
from orsum.sim.ngspice import SimError
from orsum.sim.results import BenchResult, ResultError
from orsum.spec.check import ROW_FIGURES, UNIT_SPELLINGS

CASES = Path(__file__).parent / "cases" / "sim"
PROVISIONAL = CASES / "spine_provisional.spice"
EXTRACTED = CASES / "spine_extracted_like.spice"
PORTS = ("VDD", "VSS", "INP", "INN", "CLK", "OUTP", "OUTN")

FIGURES = {
    "op": ("I_supply_A", "V_outp_V", "V_outn_V", "V_out_cm_V", "V_out_diff_V", "V_in_cm_V"),
    "ac": ("A_v_dB", "f_3dB_Hz", "A_v_re", "A_v_im", "A_v_phase_deg", "A_v_peak_dB"),
    "noise": ("v_n_V_per_rtHz", "v_n_out_V_per_rtHz", "A_v_noise_Hz"),
    "mc": ("sigma_os_V", "sigma_os_upper95_V", "sigma_os_upper95_1s_V", "mean_os_V", "max_abs_os_V", "A_v_mc_mean", "runs"),
    "frames": ("I_frames_A", "I_op_A", "xcheck_failures"),
    "tran": ("A_v_tran_dB", "A_v_tran_re", "I_tran_A", "v_n_tran_V_per_rtHz", "v_n_out_tran_V_per_rtHz",
             "A_v_ac_dB", "I_op_A", "v_n_noise_V_per_rtHz", "xcheck_failures"),
}


def setup_for(tmp: Path, netlist: Path = PROVISIONAL, view: str = "schematic", **kw) -> BenchSetup:
    return BenchSetup(netlist=netlist, cell="spine", ports=kw.pop("ports", PORTS), out_dir=tmp / "results",
                      view=view, **kw)


@pytest.fixture(scope="module")
def typical_suite(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("suite")
    s = setup_for(tmp)
    done = run_suite(s, [corner("typical")], SuiteOptions(jobs=1))
    return s, {bench: out for bench, out in done}


@pytest.mark.flow
def test_every_bench_writes_every_figure_at_typical(typical_suite):
    s, outs = typical_suite
    assert list(outs) == ["op", "frames", "ac", "noise", "mc", "mc_beside", "tran"]
    for bench, keys in FIGURES.items():
        rec = BenchResult.read(s.result_path(bench, corner("typical")))
        rec.require(*keys)
        assert rec.cell == "spine" and rec.run.view == "schematic" and rec.run.corner == "typical"
        assert rec.run.models == ("tt_mm" if bench == "mc" else "tt") and rec.run.temp_c == 27.0
        assert rec.run.vdd == 1.8 and rec.run.library == JUDGED_LIBRARY
        assert "placeholder" in rec.units["load"] and rec.units["notes"]
        assert s.result_path(bench, corner("typical")).name.endswith("result.json")
    # the offset Monte Carlo once more on the micro-binned library, beside the judged one (section 4)
    beside = outs["mc_beside"].result
    assert beside.run.bench == "mc" and beside.run.library == BESIDE_LIBRARY and beside.run.models == "tt_mm"
    assert outs["mc_beside"].path.name == "mc-typical-ngspice.result.json"
    beside.require(*FIGURES["mc"])
    assert beside.figures["sigma_os_V"] != outs["mc"].result.figures["sigma_os_V"]


@pytest.mark.flow
def test_records_fit_the_specification_check(typical_suite):
    s, _ = typical_suite
    for row, fm in ROW_FIGURES.items():
        path = s.result_path(fm.bench, corner("typical"))
        if fm.bench.startswith("cmp_") or fm.bench not in FIGURES:
            continue                         # comparator and layout rows: other benches
        rec = BenchResult.read(path)
        rec.require(fm.key, *fm.beside)
        assert rec.units[fm.key] in UNIT_SPELLINGS[fm.unit], (row, rec.units[fm.key])
    rec = BenchResult.read(s.result_path("mc", corner("typical")))
    assert rec.run.seed == mc.DEFAULT_SEED and rec.run.runs == 50 and rec.figures["runs"] == 50


@pytest.mark.flow
def test_figures_are_consistent(typical_suite):
    _, outs = typical_suite
    f = {b: o.result.figures for b, o in outs.items()}
    assert f["op"]["I_supply_A"] > 0
    assert f["op"]["V_out_cm_V"] == pytest.approx((f["op"]["V_outp_V"] + f["op"]["V_outn_V"]) / 2, rel=1e-5)
    assert f["ac"]["f_3dB_Hz"] > 100e3
    assert f["mc"]["sigma_os_upper95_V"] > f["mc"]["sigma_os_V"] > 0
    assert f["tran"]["xcheck_failures"] == 0
    assert [c.passed for c in outs["tran"].checks] == [True] * 5
    # The MC mean gain and the .ac gain are of the same circuit at the same point.
    assert f["mc"]["A_v_mc_mean"] == pytest.approx(f["ac"]["A_v_re"], rel=0.05)


def _draws(setup: BenchSetup, n: int) -> list[str]:
    stdout = (setup.run_folder("mc", corner("typical")) / "stdout.txt").read_text()
    lines = [ln for ln in stdout.splitlines() if ln.startswith("RESULT ")]
    assert len(lines) == 3 * n
    return lines


@pytest.mark.flow
def test_monte_carlo_is_reproducible_and_seeded(typical_suite, tmp_path):
    """Same seed: a new process repeats the draws exactly (the first 5 of the 50-run suite); another seed
    gives other draws; the draws differ from run to run (mismatch is on)."""
    s, outs = typical_suite
    c = corner("typical")
    same = setup_for(tmp_path / "same")
    mc.run(same, c, runs=5, seed=mc.DEFAULT_SEED)
    assert _draws(same, 5) == _draws(s, 50)[:15]
    other = setup_for(tmp_path / "other")
    mc.run(other, c, runs=5, seed=mc.DEFAULT_SEED + 1)
    assert _draws(other, 5) != _draws(same, 5)
    offsets = [float(ln.split()[2]) for ln in _draws(s, 50) if ln.startswith("RESULT x_")]
    assert len(set(offsets)) == 50


@pytest.mark.flow
def test_extracted_view_runs(typical_suite, tmp_path):
    s_sch, outs = typical_suite
    s = setup_for(tmp_path, EXTRACTED, view="extracted_rc")
    c = corner("typical")
    for bench in (op, ac, noise):
        out = bench.run(s, c)
        out.result.require(*FIGURES[bench.BENCH])
        assert out.path == tmp_path / "results" / "extracted_rc" / f"{bench.BENCH}-typical.result.json"
    # The stand-in's wires are small: the extracted figures stay near the schematic ones.
    ex = BenchResult.read(s.result_path("ac", c)).figures
    assert ex["A_v_dB"] == pytest.approx(outs["ac"].result.figures["A_v_dB"], abs=0.5)


def test_port_order_must_match_the_netlist(tmp_path):
    check_netlist(setup_for(tmp_path))
    swapped = ("VDD", "VSS", "INP", "INN", "CLK", "OUTN", "OUTP")
    with pytest.raises(BenchError, match="differ from the expected order"):
        check_netlist(setup_for(tmp_path, ports=swapped))
    moved = tmp_path / "swapped.spice"
    text = PROVISIONAL.read_text()
    line = ".subckt spine VDD VSS INP INN CLK OUTP OUTN"
    assert line in text
    moved.write_text(text.replace(line, ".subckt spine VDD VSS INP INN CLK OUTN OUTP"))
    with pytest.raises(BenchError, match="differ"):
        check_netlist(setup_for(tmp_path, moved))


@pytest.mark.parametrize("ports,match", [
    (("VDD", "VSS", "INP", "INN", "CLK", "OUTP"), "each once"),           # an output missing
    (("VDD", "VSS", "INP", "INN", "CLK", "OUTP", "OUTP"), "each once"),   # a port twice
    (("VDD", "VSS", "INP", "INN", "CLK", "OUTP", "OUT"), "each once"),    # an unknown port
    (("VDD", "VSS", "INP", "CLK", "OUTP", "OUTN"), "each once"),          # an input missing
])
def test_bad_port_lists_raise(tmp_path, ports, match):
    with pytest.raises(BenchError, match=match):
        setup_for(tmp_path, ports=ports)


def test_a_port_list_without_clk_is_an_amplifier_cell(tmp_path):
    # CLK is the one optional role: an amplifier cell has none, and its fixture writes no clock source.
    setup = setup_for(tmp_path, ports=("VDD", "VSS", "INP", "INN", "OUTP", "OUTN"))
    assert not setup.has_clock


def test_missing_netlist_or_cell_raises(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        check_netlist(setup_for(tmp_path, tmp_path / "absent.spice"))
    other = tmp_path / "other.spice"
    other.write_text(PROVISIONAL.read_text().replace(".subckt spine", ".subckt other", 1))
    with pytest.raises(BenchError, match="no definition of .subckt spine"):
        check_netlist(setup_for(tmp_path, other))
    with pytest.raises(BenchError, match="unknown view"):
        setup_for(tmp_path, view="nokit")


def test_deck_wiring(tmp_path):
    """The fixture: ports mapped by name, one differential source through the balun, the load of
    section 2 and the placeholder comparator gates, the kit library at the corner's section."""
    s = setup_for(tmp_path, ports=PORTS)
    lines = fixture(s, corner("fast_extreme"), "op", "Vd d 0 dc 0", monte_carlo=True)
    text = "\n".join(lines)
    assert "XDUT vdd vss inp inn clk outp outn spine" in lines
    assert lines[1].endswith(" ff_mm") and ".temp -40" in lines
    assert "Einp inp cm d 0 0.5" in lines and "Einn inn cm d 0 -0.5" in lines
    assert "CLOADP outp vss 5e-13" in lines and "CLOADN outn vss 5e-13" in lines
    assert "XCMPP vss outp vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15" in text
    assert "VCLK clk 0 dc 1.8" in lines
    with pytest.raises(BenchError):
        fixture(s, corner("typical"), "op", "Vx d 0 dc 0")


def test_tran_needs_fresh_references(tmp_path):
    s = setup_for(tmp_path)
    with pytest.raises(ResultError, match="missing result file"):
        tran.read_references(s, corner("typical"))


@pytest.mark.flow
def test_tran_refuses_stale_or_foreign_references(typical_suite, tmp_path):
    s_sch, _ = typical_suite
    c = corner("typical")
    s = setup_for(tmp_path)
    for bench in ("op", "ac", "noise"):
        dst = s.result_path(bench, c)
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(s_sch.result_path(bench, c), dst)
    tran.read_references(s, c)                               # copies are newer than the netlist
    data = json.loads(s.result_path("ac", c).read_text())
    data["run"]["corner"] = "slow extreme"
    s.result_path("ac", c).write_text(json.dumps(data))
    with pytest.raises(BenchError, match="not spine/schematic/typical"):
        tran.read_references(s, c)


@pytest.mark.flow
def test_wrong_library_section_fails_the_bench(tmp_path, monkeypatch):
    from orsum.sim.corners import SimCorner
    nokit = SimCorner(name="typical", models="nokit", mc_models="nokit_mm", temp_c=27.0, vdd=1.8)
    with pytest.raises(SimError, match="nokit"):
        op.run(setup_for(tmp_path), nokit)
    assert not setup_for(tmp_path).result_path("op", nokit).exists()


def test_suite_command_line_reports_failure(tmp_path, capsys):
    code = main(["--netlist", str(tmp_path / "absent.spice"), "--cell", "spine", "--ports", ",".join(PORTS),
                 "--out", str(tmp_path / "out"), "--benches", "op", "--corners", "typical"])
    assert code == 1
    assert "does not exist" in capsys.readouterr().err
    code = main(["--netlist", str(PROVISIONAL), "--cell", "spine", "--ports", ",".join(PORTS),
                 "--out", str(tmp_path / "out"), "--benches", "op,nosuch", "--corners", "typical"])
    assert code == 1


def test_every_deck_names_library_temperature_saves_and_seeds(tmp_path):
    s = setup_for(tmp_path)
    c = corner("slow_extreme")
    decks = {"op": op.deck(s, c), "ac": ac.deck(s, c), "noise": noise.deck(s, c),
             "mc": mc.deck(s, c, 50, 7), "tran": tran.deck(s, c, 9e-9, 11)}
    for bench, text in decks.items():
        lines = text.splitlines()
        section = "ss_mm" if bench == "mc" else "ss"
        assert lines[1].startswith(".lib ") and lines[1].endswith(f"combined/sky130.lib.spice {section}")
        assert ".temp 125" in lines
        assert sum(ln.startswith(".save ") for ln in lines) == 1
        assert ".option seed" not in text            # would repeat one draw on every mc run
    mc_lines = decks["mc"].splitlines()
    assert mc_lines.index("setseed 7") < mc_lines.index("dowhile orsum_run < 50") < mc_lines.index("  reset")
    tr = decks["tran"].splitlines()
    assert tr.index("setseed 11") < tr.index("reset") < next(i for i, ln in enumerate(tr) if ln.startswith("tran "))
    sigma = 9e-9 / (2 * tran.NT_S) ** 0.5
    assert f"trrandom(2 {tran.NT_S:g} 0 {sigma:.9e} 0)" in decks["tran"]


def test_run_corners_runs_all_and_names_each_failure():
    from orsum.benches.common import run_corners
    cs = [corner("typical"), corner("slow_extreme"), corner("fast_extreme")]
    seen = []

    def task(c):
        seen.append(c.key)
        if c.key != "typical":
            raise SimError(f"boom {c.key}")
        return c.key

    with pytest.raises(BenchError) as err:
        run_corners(task, cs, jobs=2)
    assert sorted(seen) == ["fast_extreme", "slow_extreme", "typical"]
    assert "slow extreme: boom slow_extreme" in str(err.value) and "fast extreme" in str(err.value)
    assert run_corners(lambda c: c.key, cs, jobs=2) == ["typical", "slow_extreme", "fast_extreme"]
    with pytest.raises(BenchError, match="jobs"):
        run_corners(task, cs, jobs=0)


@pytest.mark.flow
def test_tran_noise_is_reproducible(typical_suite, tmp_path):
    """trrandom with `setseed` then `reset`: a new process with the same seed repeats the waveform."""
    s, outs = typical_suite
    c = corner("typical")
    refs = {b: outs[b].result for b in ("op", "ac", "noise")}
    again = tran.run(setup_for(tmp_path), c, refs=refs, seed=tran.DEFAULT_SEED)
    keys = ("A_v_tran_dB", "I_tran_A", "v_n_tran_V_per_rtHz")
    assert {k: again.result.figures[k] for k in keys} == {k: outs["tran"].result.figures[k] for k in keys}


def test_input_common_mode_has_one_definition(tmp_path):
    from orsum.cells.registry import input_common_mode_V
    from orsum.cells.spine import INPUT_COMMON_MODE_V, SpineCell
    assert setup_for(tmp_path).input_cm_V == input_common_mode_V("spine") == SpineCell().input_common_mode_V \
        == INPUT_COMMON_MODE_V
    assert f"input common mode {INPUT_COMMON_MODE_V} V" in SpineCell().spice()
    with pytest.raises(BenchError, match="no input common mode for cell 'nokit'"):
        BenchSetup(netlist=PROVISIONAL, cell="nokit", ports=PORTS, out_dir=tmp_path)
