"""The ngspice runner: every way a run can go wrong must raise SimError, never pass."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from orsum.pdk.sky130 import MIM, NFET, PFET, model_library
from orsum.sim import ngspice
from orsum.sim.ngspice import (KNOWN_PARAMS, SPICEINIT, SimError, check_instance_parameters, parse_results,
                               read_wrdata, run_deck, scan_errors)

CASES = Path(__file__).parent / "cases" / "sim"
PROVISIONAL = CASES / "spine_provisional.spice"
EXTRACTED = CASES / "spine_extracted_like.spice"


def small_deck(control: list[str], title: str = "* runner test") -> str:
    """A deck without the kit (fast): a divider, then the given control lines."""
    return "\n".join([title, "V1 a 0 dc 1", "R1 a b 1k", "R2 b 0 1k", ".control", *control, ".endc",
                      ".end"]) + "\n"


# ------------------------------------------------------------------------------------------ good runs
def test_good_run_reads_results_and_writes_spiceinit(tmp_path):
    sim = run_deck(small_deck(["op", 'echo "RESULT vb $&v(b)"', "let x = 2.5e-3",
                               'echo "RESULT x $&x"']), tmp_path / "run", ["vb", "x"])
    assert sim.results == {"vb": 0.5, "x": 2.5e-3}
    assert sim.rc == 0
    assert (tmp_path / "run" / ".spiceinit").read_text() == SPICEINIT
    for line in ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"):
        assert line in SPICEINIT.splitlines()
    deck = (tmp_path / "run" / "deck.cir").read_text().splitlines()
    assert deck[1].startswith(".options itl1=")          # count limits right after the title


def test_spiceinit_not_read_fails(tmp_path, monkeypatch):
    # Without `set ngbehavior=hsa` ngspice prints no compatibility note: the run must fail.
    monkeypatch.setattr(ngspice, "SPICEINIT", "set num_threads=1\n")
    with pytest.raises(SimError, match="spiceinit was not read"):
        run_deck(small_deck(["op", 'echo "RESULT vb $&v(b)"']), tmp_path, ["vb"])


# ---------------------------------------------------------------------------------------- bad runs
@pytest.mark.flow
def test_wrong_library_section_fails_with_clear_error(tmp_path):
    deck = "\n".join(["* nokit section", f".lib {model_library()} nokit", "V1 a 0 dc 1", "R1 a 0 1k",
                      ".control", "op", 'echo "RESULT va $&v(a)"', ".endc", ".end"])
    with pytest.raises(SimError) as err:
        run_deck(deck, tmp_path, ["va"])
    msg = str(err.value)
    assert "exit code 1" in msg and "nokit" in msg and "not found" in msg


def test_failed_meas_fails(tmp_path):
    # ngspice exits 0 after a failed meas; the 'failed' line must fail the run.
    deck = small_deck(["op", 'echo "RESULT vb $&v(b)"', "dc v1 0 1 0.1",
                       "meas dc never when v(b)=5"])
    with pytest.raises(SimError, match="failed"):
        run_deck(deck, tmp_path, ["vb"])


def test_error_line_with_exit_zero_fails(tmp_path):
    deck = small_deck(["op", 'echo "RESULT vb $&v(b)"', "setplot nosuchplot"])
    with pytest.raises(SimError, match="error lines"):
        run_deck(deck, tmp_path, ["vb"])


def test_missing_result_key_fails(tmp_path):
    with pytest.raises(SimError, match=r"missing result keys \['other'\]"):
        run_deck(small_deck(["op", 'echo "RESULT vb $&v(b)"']), tmp_path, ["vb", "other"])


def test_garbled_number_from_ngspice_fails(tmp_path):
    with pytest.raises(SimError, match="garbled result line"):
        run_deck(small_deck(["op", 'echo "RESULT vb 1.2.3"']), tmp_path, ["vb"])


def test_missing_vector_fails(tmp_path):
    # `$&nosuch` prints an error and an empty value: both must fail.
    with pytest.raises(SimError):
        run_deck(small_deck(["op", 'echo "RESULT vb $&nosuch"']), tmp_path, ["vb"])


def test_missing_executable_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimError, match="ngspice not found"):
        run_deck(small_deck(["op"]), tmp_path / "run", [])


def test_stale_data_file_is_not_taken(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "out.dat").write_text(" time v(b)\n 0 1\n")
    with pytest.raises(SimError, match="was not written"):
        run_deck(small_deck(["op"]), folder, [], data_files={"out.dat": ("time", "v(b)")})


def test_data_file_written_and_read(tmp_path):
    deck = small_deck(["set wr_singlescale", "set wr_vecnames", "dc v1 0 1 0.5", "wrdata out.dat v(b)"])
    sim = run_deck(deck, tmp_path, [], data_files={"out.dat": ("v-sweep", "v(b)")})
    assert list(sim.data["out.dat"]["v(b)"]) == [0.0, 0.25, 0.5]


def test_deck_needs_title_and_end(tmp_path):
    with pytest.raises(SimError, match="title"):
        run_deck("V1 a 0 1\n.end\n", tmp_path, [])
    with pytest.raises(SimError, match=r"\.end"):
        run_deck("* t\nV1 a 0 1\n", tmp_path, [])


# -------------------------------------------------------------------------------------- strict parse
@pytest.mark.parametrize("line", ["RESULT x nan", "RESULT x inf", "RESULT x -inf", "RESULT x 1.2.3",
                                  "RESULT x 1e", "RESULT x", "RESULT x 1 2", "RESULT x abc",
                                  "RESULT 1x 2", "RESULT x 1,5", '"RESULT x 0 1 2"', "RESULTx 1"])
def test_garbled_result_lines(line):
    with pytest.raises(SimError):
        parse_results(f"noise\n{line}\n", ["x"])


@pytest.mark.parametrize("text,value", [("RESULT x 7.42654E-05", 7.42654e-05), ("RESULT x -0.0025", -0.0025),
                                        ("RESULT x 3", 3.0), ("RESULT x .5", 0.5), ("RESULT x 1.23457E-300", 1.23457e-300)])
def test_result_numbers(text, value):
    assert parse_results(text, ["x"]) == {"x": value}


def test_duplicate_and_unexpected_keys():
    with pytest.raises(SimError, match="twice"):
        parse_results("RESULT x 1\nRESULT x 1\n", ["x"])
    with pytest.raises(SimError, match="unexpected"):
        parse_results("RESULT x 1\nRESULT y 1\n", ["x"])


def test_read_wrdata_strict(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" time v(a) \n 0.0 1.0 \n 1e-9 2.0 \n")
    assert list(read_wrdata(good, ("time", "v(a)"))["v(a)"]) == [1.0, 2.0]
    for name, text in {"header": " time v(b)\n 0 1\n", "row": " time v(a)\n 0 x\n",
                       "short": " time v(a)\n 0\n", "empty": "", "nan": " time v(a)\n 0 nan\n"}.items():
        path = tmp_path / f"{name}.dat"
        path.write_text(text)
        with pytest.raises(SimError):
            read_wrdata(path, ("time", "v(a)"))
    with pytest.raises(SimError, match="was not written"):
        read_wrdata(tmp_path / "absent.dat", ("time", "v(a)"))


# -------------------------------------------------------------------------------------- error scan
TITLE = "* orsum bench op: error_amp (schematic) at typical"


@pytest.mark.parametrize("line", [
    "Error: no such vector v(x)",
    "ERROR, library file /x/sky130.lib.spice, section definition nokit not found",
    "ERROR: fatal error in ngspice, exit(1)",
    " meas ac foo when v(a)=5 failed!",
    "Error: measure  foo  when(WHEN) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-22",
    "tran simulation(s) aborted",
    "Warning from checkvalid: vector inoise_spectrum is not available or has zero length.",
    "Error: no data saved for Noise analysis; analysis not run",
    "Error: RHS \"inoise_spectrum\" invalid",
    "Circuit: * orsum bench op: error_amp (schematic) at typical plus error",   # not this deck's title
    "Circuit: * orsum bench op: error_amp (schematic) at slow extreme",         # another deck's title
    "Reset re-loads circuit * orsum bench op: error_amp (schematic) at typical!",
])
def test_error_lines_trip(line):
    assert scan_errors(line + "\n", "", TITLE) == [line.strip()]
    assert scan_errors("", line + "\n", TITLE) == [line.strip()]


@pytest.mark.parametrize("line", [
    "Circuit: * orsum bench op: error_amp (schematic) at typical",
    "Reset re-loads circuit * orsum bench op: error_amp (schematic) at typical",
    "Note: Simulation executed from .control section",
    "option SCALE: Scale is set to 1e-06 for instance and model parameters",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "Using SPARSE 1.3 as Direct Linear Solver",
    " Reference value :  1.00000e+05\r Reference value :  2.00000e+05",
])
def test_benign_lines_pass(line):
    assert scan_errors(line + "\n", "", TITLE) == []


def test_title_echo_is_benign_only_for_its_own_deck():
    echo = "Circuit: " + TITLE
    assert scan_errors(echo, "", None) == [echo]


def test_cell_named_error_runs(tmp_path):
    sim = run_deck(small_deck(["op", 'echo "RESULT vb $&v(b)"', "reset", "op"], title=TITLE), tmp_path, ["vb"])
    assert "Reset re-loads circuit " + TITLE in sim.stdout


# ------------------------------------------------------------------------------ instance parameters
def test_provisional_and_extracted_netlists_pass_parameter_check():
    for path in (PROVISIONAL, EXTRACTED):
        defined = check_instance_parameters(path.read_text(), str(path))
        assert "spine" in defined


@pytest.mark.parametrize("line", [
    f"X1 d g s b {NFET} Wdth=2 L=0.15",
    f"X1 d g s b {PFET} W=2 Lenght=0.15",
    f"X1 d g s b {NFET} W=2 L=0.15\n+ nfing=2",
    f"X1 a b {MIM} W=10 L=10 MF=2",
    f"X1 a b {MIM} W=10 L=10 nf=2",
    "R1 a b 1k tcc=1",
    "C1 a b 1p mm=2",
    "Xsub a b mycell wrong=1",
])
def test_misspelt_instance_parameter_raises(line):
    text = ".subckt mycell a b w=1\nR1 a b 1k\n.ends\n" + ".subckt top a b g d s\n" + line + "\n.ends\n"
    with pytest.raises(SimError, match="unknown instance parameter"):
        check_instance_parameters(text, "case.spice")


@pytest.mark.parametrize("line", [
    f"X1 d g s b {NFET} W = 2 L = 0.15 nf = 2 m = 2 mult = 2",
    f"X1 d g s b {NFET} w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.1 nrs=0.1 sa=0 sb=0 sd=0",
    f"X1 d g s b {NFET} W={{2 * 2}} L=0.15 ; Wdth=2 after a comment",
    f"X1 d g s b {NFET} W=2\n+ L=0.15",
    f"X1 a b {MIM} W=10 L=10 m=2",
    "X1 a b c sky130_fd_pr__res_high_po W=0.69 L=17",
    "X1 a b c sky130_fd_pr__res_high_po_0p69 l=17",
    "Xsub a b mycell w=2",
    "R1 a b 12.5",
    "C1 a b 0.9f",
])
def test_known_instance_parameters_pass(line):
    text = ".subckt mycell a b w=1\nR1 a b 1k\n.ends\n" + ".subckt top a b c g d s\n" + line + "\n.ends\n"
    check_instance_parameters(text, "case.spice")


@pytest.mark.parametrize("line,match", [
    ("X1 d g s b sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15", "does not list"),
    ("X1 a b nosuchcell", "neither a known kit device"),
    ("M1 d g s b nmos W=1u L=1u", "bare MOSFET"),
    ("X1 a b", "neither"),
])
def test_uncheckable_instances_raise(line, match):
    with pytest.raises(SimError, match=match):
        check_instance_parameters(f".subckt top a b d g s\n{line}\n.ends\n", "case.spice")


def test_runner_checks_netlist_before_running(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(PROVISIONAL.read_text().replace("W=8 L=0.15 nf=2", "Wdth=8 L=0.15 nf=2", 1))
    deck = small_deck(["op"]).replace("R2 b 0 1k", f"R2 b 0 1k\n.include {bad}")
    with pytest.raises(SimError, match="'wdth'"):
        run_deck(deck, tmp_path / "run", [], netlists=[bad])
    assert not (tmp_path / "run" / "stdout.txt").exists()      # ngspice never ran
    with pytest.raises(SimError, match="does not exist"):
        run_deck(deck, tmp_path / "run", [], netlists=[tmp_path / "absent.spice"])


def test_runner_checks_the_deck_itself(tmp_path):
    deck = small_deck(["op"]).replace("R2 b 0 1k", f"R2 b 0 1k\nX9 b b 0 0 {NFET} W=1 L=0.15 Wdth=3")
    with pytest.raises(SimError, match="'wdth'"):
        run_deck(deck, tmp_path, [])


@pytest.mark.flow
def test_ngspice_ignores_misspelt_parameter(tmp_path):
    """Why the check exists (tool facts, ngspice): ngspice runs a misspelt parameter with exit 0."""
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    deck = "\n".join(["* misspelt", f".lib {model_library()} tt", "V1 d 0 1.8", "V2 g 0 1.8",
                      f"X1 d g 0 0 {NFET} Wdth=2 L=0.15", ".control", "op", "print i(v1)", ".endc", ".end"])
    (tmp_path / "d.cir").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "d.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert proc.returncode == 0
    assert "i(v1)" in proc.stdout


def _kit_subckt_params(name: str) -> set[str]:
    """Parameter names of a kit subcircuit: its .subckt line, continuations and the .param block after."""
    root = model_library().parent
    for path in sorted(root.rglob("*.spice")):
        lines = path.read_text(errors="replace").splitlines()
        for i, line in enumerate(lines):
            toks = line.split()
            if len(toks) > 1 and toks[0].lower() == ".subckt" and toks[1].lower() == name:
                names: set[str] = set()
                for follow in lines[i:]:
                    s = follow.strip()
                    if not s or s.startswith("*"):
                        continue
                    if not (s.lower().startswith((".subckt", ".param", "+"))):
                        break
                    s = re.sub(r"\s*=\s*", "=", s)
                    names |= {m.lower() for m in re.findall(r"([A-Za-z_]\w*)=", s)}
                return names
    raise AssertionError(f"kit subcircuit {name} not found under {root}")


@pytest.mark.parametrize("device", sorted(KNOWN_PARAMS))
def test_known_parameters_are_kit_parameters(device):
    kit = _kit_subckt_params(device)
    assert KNOWN_PARAMS[device] - {"m"} <= kit, KNOWN_PARAMS[device] - {"m"} - kit
