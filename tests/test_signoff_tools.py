"""A tool that is missing, crashes, says nothing or never ends must fail its wrapper; the Verdict and
SPICE reading rules hold on crafted inputs. Nothing here runs a real EDA tool, so these tests are not
marked flow.
"""
from __future__ import annotations

import os
import stat
import time
from pathlib import Path

import gdstk
import pytest

from orsum.signoff import runner
from orsum.signoff.extract import extract
from orsum.signoff.klayout_drc import run_klayout_drc
from orsum.signoff.lvs import run_lvs
from orsum.signoff.magic_drc import run_magic_drc
from orsum.signoff.runner import run_tool
from orsum.signoff.spice import logical_lines, parse_subckts, spice_number, subckt_ports
from orsum.signoff.verdict import SignoffError, Verdict, term_passes

CASES = Path(__file__).parent / "cases" / "signoff"


@pytest.fixture
def tiny_gds(tmp_path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    c = lib.new_cell("tiny")
    c.add(gdstk.rectangle((0, 0), (2, 0.5), layer=68, datatype=20))
    path = tmp_path / "tiny.gds"
    lib.write_gds(str(path))
    return path


def _fake_tool(folder: Path, name: str, script: str) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)


# --- missing tools -----------------------------------------------------------------------------------

def _all_wrappers(gds: Path, run: Path):
    return {
        "magic_drc": run_magic_drc(gds, "tiny", run / "m"),
        "klayout_drc": run_klayout_drc(gds, "tiny", run / "k"),
        "extract": extract(gds, "tiny", run / "x").verdict,
        "lvs": run_lvs(CASES / "buf_lay_match.spice", CASES / "buf_sch.spice", "buf", run / "l"),
    }


def test_empty_path_fails_every_wrapper(tiny_gds, tmp_path, monkeypatch):
    empty = tmp_path / "empty_bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    for name, v in _all_wrappers(tiny_gds, tmp_path).items():
        assert not v.passed, name
        assert v.terms["tool_found"] is False, name


def test_unset_pdk_root_fails_every_wrapper(tiny_gds, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    for name, v in _all_wrappers(tiny_gds, tmp_path).items():
        assert not v.passed, name
        assert v.terms["kit"] != "ok", name


# --- tools that misbehave ----------------------------------------------------------------------------

def test_crashing_magic_fails(tiny_gds, tmp_path, monkeypatch):
    # Prints a clean status, then dies on SIGSEGV (as R extraction does on shorted ports).
    _fake_tool(tmp_path / "bin", "magic",
               'echo "ORSUM_LOADED tiny"\necho "ORSUM_STATUS 0 clean"\nkill -SEGV $$\n')
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    v = run_magic_drc(tiny_gds, "tiny", tmp_path / "m")
    assert not v.passed
    assert "crashed" in str(v.terms["exit_status"])
    e = extract(tiny_gds, "tiny", tmp_path / "x", load_check=False)
    assert not e.verdict.passed
    assert "crashed" in str(e.verdict.terms["exit_status"])


def test_silent_magic_fails(tiny_gds, tmp_path, monkeypatch):
    # Exits 0 and writes nothing: Magic's own behaviour after a script error with stdin closed.
    _fake_tool(tmp_path / "bin", "magic", "exit 0\n")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    v = run_magic_drc(tiny_gds, "tiny", tmp_path / "m")
    assert not v.passed
    assert v.terms["exit_status"] != 0 and v.terms["report_complete"] is False
    e = extract(tiny_gds, "tiny", tmp_path / "x", load_check=False)
    assert not e.verdict.passed


def test_klayout_without_report_fails(tiny_gds, tmp_path, monkeypatch):
    _fake_tool(tmp_path / "bin", "klayout", "exit 0\n")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    v = run_klayout_drc(tiny_gds, "tiny", tmp_path / "k")
    assert not v.passed
    assert v.terms["report_parsed"] is False


def test_netgen_without_report_fails(tmp_path, monkeypatch):
    _fake_tool(tmp_path / "bin", "netgen", "exit 0\n")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    v = run_lvs(CASES / "buf_lay_match.spice", CASES / "buf_sch.spice", "buf", tmp_path / "l")
    assert not v.passed
    assert v.terms["report"] != "ok" and v.terms["final_match"] == "no report"


# --- Verdict -----------------------------------------------------------------------------------------

def test_term_rules():
    assert term_passes(True) and not term_passes(False)
    assert term_passes(0) and not term_passes(1) and not term_passes(-1)
    assert term_passes("ok") and not term_passes("no report") and not term_passes("")
    with pytest.raises(SignoffError):
        term_passes(0.0)


def test_verdict_passes_only_when_every_term_passes():
    assert Verdict.build("t", "c", {"a": True, "b": 0, "c": "ok"}).passed
    for bad in ({"a": True, "b": 2}, {"a": False, "b": 0}, {"a": True, "c": "missing"}):
        assert not Verdict.build("t", "c", bad).passed
    # In both orders: the failing term first or last.
    assert not Verdict.build("t", "c", {"z": 1, "a": True}).passed
    assert not Verdict.build("t", "c", {"a": True, "z": 1}).passed


def test_empty_verdict_fails():
    v = Verdict.build("t", "c", {})
    assert not v.passed and v.messages


def test_verdict_refuses_a_pass_its_terms_deny():
    with pytest.raises(SignoffError):
        Verdict(tool="t", cell="c", passed=True, terms={"boxes": 3}, messages=[], report=Path())
    with pytest.raises(SignoffError):
        Verdict.build("t", "c", {"a": False}).require()


def test_verdict_json_round(tmp_path):
    v = Verdict.build("t", "c", {"a": True}, ["m"], tmp_path / "r.txt")
    path = v.write(tmp_path / "v.json")
    assert '"passed": true' in path.read_text()


# --- SPICE reading -----------------------------------------------------------------------------------

def test_subckt_ports_with_continuation_comments_and_params(tmp_path):
    net = tmp_path / "n.spice"
    net.write_text("* title\n.SUBCKT Cell a b\n+ c ; trailing comment\n+ d W=1 L = 2\nX1 a b c d x\n"
                   ".ends\n.subckt x p q r s\n.ends\n")
    assert subckt_ports(net, "cell") == ("a", "b", "c", "d")
    assert parse_subckts(net.read_text())["cell"].params == frozenset({"w", "l"})


def test_subckt_errors(tmp_path):
    net = tmp_path / "n.spice"
    net.write_text(".subckt a x\n.ends\n.subckt a y\n.ends\n")
    with pytest.raises(SignoffError):
        subckt_ports(net, "a")
    net.write_text(".subckt a x\nR1 x 0 1\n")
    with pytest.raises(SignoffError):
        subckt_ports(net, "a")
    with pytest.raises(SignoffError):
        subckt_ports(tmp_path / "absent.spice", "a")
    net.write_text(".subckt b x\n.ends\n")
    with pytest.raises(SignoffError):
        subckt_ports(net, "a")


def test_logical_lines_join_continuations():
    assert logical_lines("a 1\n+ 2\n* c\nb $ note\n") == ["a 1 2", "b"]
    with pytest.raises(SignoffError):
        logical_lines("+ 1\n")


@pytest.mark.parametrize("text,value", [("0.00489f", 4.89e-18), ("221.4", 221.4), ("1meg", 1e6),
                                        ("-0.5p", -0.5e-12), ("2u", 2e-6), ("1e-3", 1e-3), ("3k", 3e3)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_spice_number_rejects_words():
    with pytest.raises(SignoffError):
        spice_number("{w*2}")


# --- tools that never end: the hang guard ------------------------------------------------------------

def _hung_script(pidfile: Path) -> str:
    # A child that outlives a plain kill of the shell, then a loop that never ends.
    return f'sleep 1000 &\necho $! > "{pidfile}"\necho started\nwhile :; do sleep 1; done\n'


def _gone(pid: int, wait_s: float = 5.0) -> bool:
    end = time.monotonic() + wait_s
    while time.monotonic() < end:
        try:
            state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
        except (FileNotFoundError, ProcessLookupError):
            return True
        if state == "Z":
            return True
        time.sleep(0.05)
    return False


def test_hung_tool_is_stopped_with_its_children(tmp_path):
    _fake_tool(tmp_path / "bin", "hangs", _hung_script(tmp_path / "child.pid"))
    start = time.monotonic()
    run = run_tool([str(tmp_path / "bin" / "hangs")], cwd=tmp_path / "run", env=dict(os.environ),
                   log=tmp_path / "run" / "hangs.log", hang_guard_s=1.0)
    assert time.monotonic() - start < 10
    assert run.returncode is None and not run.crashed
    assert "started" in run.output                      # what it printed before the hang is kept
    assert "stopped by hang guard" in run.log.read_text()
    assert _gone(int((tmp_path / "child.pid").read_text()))


def test_tool_that_ends_in_time_is_not_stopped(tmp_path):
    _fake_tool(tmp_path / "bin", "quick", "echo done\nexit 0\n")
    run = run_tool([str(tmp_path / "bin" / "quick")], cwd=tmp_path / "run", env=dict(os.environ),
                   log=tmp_path / "run" / "quick.log", hang_guard_s=5.0)
    assert run.returncode == 0 and "done" in run.output


def test_default_hang_guard_and_bad_guards(tmp_path):
    # 20 min: a hung tool ends as a failure even when the caller (the sign-off flow) passes no guard.
    assert runner.DEFAULT_HANG_GUARD_S == 1200.0
    for bad in (0, -1.0):
        with pytest.raises(SignoffError):
            run_tool(["true"], cwd=tmp_path, env=dict(os.environ), log=tmp_path / "t.log", hang_guard_s=bad)


@pytest.fixture
def short_default_guard(monkeypatch):
    # The wrappers below get no hang_guard_s, as in the sign-off flow: the default guard must stop them.
    monkeypatch.setattr(runner, "DEFAULT_HANG_GUARD_S", 1.0)


def test_every_wrapper_fails_on_a_hung_tool(tiny_gds, tmp_path, monkeypatch, short_default_guard):
    for name in ("magic", "klayout", "netgen"):
        _fake_tool(tmp_path / "bin", name, _hung_script(tmp_path / f"{name}.pid"))
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    start = time.monotonic()
    verdicts = _all_wrappers(tiny_gds, tmp_path)
    assert time.monotonic() - start < 30
    for name, v in verdicts.items():
        assert not v.passed, name
        assert v.terms["exit_status"] == "stopped by the hang guard", (name, v.terms)


def test_hung_ngspice_fails_the_load_check(tiny_gds, tmp_path, monkeypatch, short_default_guard):
    # Magic 'extracts' a good netlist (the drawn nfet's, renamed); ngspice, which loads it, never ends.
    good = tmp_path / "tiny.lvs.spice"
    good.write_text(".subckt tiny S D G B\nX0 D G S B sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15\n"
                    ".ends\n")
    _fake_tool(tmp_path / "bin", "magic", 'echo "ORSUM_LOADED tiny"\n'
               f'cp "{good}" "$ORSUM_OUT_LVS"\necho "ORSUM_STATUS 0 extracted"\nexit 0\n')
    _fake_tool(tmp_path / "bin", "ngspice", _hung_script(tmp_path / "ngspice.pid"))
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    e = extract(tiny_gds, "tiny", tmp_path / "x", views=("lvs",))
    assert e.verdict.terms["lvs_netlist"] == "ok" and e.verdict.terms["exit_status"] == 0
    assert e.verdict.terms["lvs_ngspice"].startswith("ngspice stopped by the hang guard"), e.verdict.terms
    assert not e.verdict.passed


def test_outside_subckts_names_element_lines_between_blocks_only():
    from orsum.signoff.spice import outside_subckts
    text = "* title\nR9 a b 1\n.subckt c a b\nR1 a b 1\n.ends\n.param x=1\nC9 a 0 1f\n"
    assert outside_subckts(text) == ["R9 a b 1", "C9 a 0 1f"]
    assert outside_subckts(".subckt c a\nR1 a 0 1\n.ends\n") == []
