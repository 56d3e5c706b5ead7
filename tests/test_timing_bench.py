"""The timing bench as the suite runs it: its runs cover every corner of the specification on the schematic
and the R+C extraction, plus the margin run; the main build's records pass; the pattern test fails on a
copy whose LFSR has one XOR tap moved (tests/faults/PATTERN_lfsr_xor_tap_moved.patch); and the deck
drives what the cells assume."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from orsum.benches import timing, timing_suite
from orsum.cells.frame_timing import LOADS_ASSUMED_F
from orsum.cells.lfsr import LOAD_ASSUMED_F, PHASES, LfsrCell, expected_bits, load_state
from orsum.model.prbs import lfsr_for
from orsum.model.matrix import sign_matrix
from orsum.sim.corners import corners
from orsum.sim.results import BenchResult

REPO = Path(__file__).resolve().parents[1]
MAIN = REPO / "build"


def test_expected_bits_are_the_rows_of_the_models_matrix():
    s = sign_matrix(7)
    for k in PHASES:
        bits = expected_bits(k, 14)
        assert [1 - 2 * b for b in bits[:7]] == list(s[k]) and bits[7:] == bits[:7]


def test_each_phase_loads_the_state_one_step_before_its_first_bit():
    lfsr = lfsr_for(7)
    states = {load_state(k) for k in PHASES}
    assert len(states) == 7                      # seven different phases, seven different loads
    for k in PHASES:
        _, after_one = lfsr.step(load_state(k))
        assert int(lfsr.bits(1, state=after_one)[0]) == expected_bits(k, 1)[0]
        cell = LfsrCell(phase=k)
        assert sum(b << i for i, b in enumerate(cell.load_bits)) == load_state(k)


def test_the_suite_runs_every_corner_on_both_views_and_the_margin_at_the_slow_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(timing_suite, "netlist", lambda root, cell, view: tmp_path / f"{cell}-{view}.spice")
    monkeypatch.chdir(tmp_path)
    tmp_path = Path(".")                      # a relative build root, as the Makefile gives it
    got = timing_suite.tasks(tmp_path, timing_suite.VIEWS, corners())
    runs = sorted((t.view, t.corner.name, t.f_clk) for t in got if t.bench == "timing")
    spec = [c for c in corners()]
    want = sorted([(v, c.name, timing.F_CLK_HZ) for v in ("schematic", "extracted_rc") for c in spec]
                  + [(v, c.name, 1.25 * timing.F_CLK_HZ) for v in ("schematic", "extracted_rc") for c in spec
                     if c.models == "ss"])
    assert runs == want
    assert [c.temp_c for c in spec if c.models == "ss"] == [125.0]
    dff_runs = sorted((t.view, t.corner.name) for t in got if t.bench == "dff")
    assert dff_runs == sorted((v, c.name) for v in ("schematic", "extracted_rc") for c in spec)
    # the extracted runs start first
    assert all(t.view != "schematic" for t in got[:len(got) // 2])
    assert all(t.setup.out_dir.is_absolute() for t in got if t.bench == "timing")


def test_the_deck_loads_every_output_as_the_cells_assume(tmp_path):
    setup = timing.TimingSetup(tmp_path / "ft.spice", tuple(tmp_path / f"l{k}.spice" for k in PHASES),
                               "schematic", tmp_path)
    c = corners()[0]
    text, columns = timing.deck(setup, c, timing.F_CLK_HZ, with_activity=False)
    for port, cap in LOADS_ASSUMED_F.items():
        assert f"CL{port} {port.lower()} vss {cap:g}" in text
    for k in PHASES:
        assert f"CLB{k} bit{k} vss {LOAD_ASSUMED_F:g}" in text and f"CLBB{k} bitb{k} vss {LOAD_ASSUMED_F:g}" in text
    assert "pulse(0 1.8" in text and f"{1 / timing.F_CLK_HZ:.6g})" in text


def test_clock_length_and_polynomial_are_the_specifications():
    from orsum.cells import frame_timing, lfsr
    from orsum.sim.corners import specification
    op = specification().operating_point
    assert timing.F_CLK_HZ == op.f_clk_Hz == 140e6
    assert frame_timing.LENGTH == lfsr.LENGTH == op.prbs_n == 7
    assert lfsr_for(lfsr.LENGTH).polynomial.replace(" ", "") == op.prbs_polynomial.replace(" ", "").replace("³", "^3")
    # the comparator clock: one rising edge per frame of N clock periods (f_s = f_CLK / N)
    assert op.comparator_clock_Hz == pytest.approx(op.f_clk_Hz / frame_timing.LENGTH)
    assert timing.MARGIN_FACTOR == 1.25


@pytest.mark.flow
def test_the_main_builds_timing_records_pass_on_both_views():
    for view in ("schematic", "extracted_rc"):
        for c in corners():
            names = [f"timing-{c.key}"] + ([f"timing-{c.key}-margin"] if c.models == "ss" else [])
            for name in names:
                rec = BenchResult.read(MAIN / "frame_timing" / "results" / view / f"{name}.result.json")
                assert rec.figures["checks_failed"] == 0, (view, name)
                assert all(rec.figures[f"pattern_mismatches_p{k}"] == 0 for k in PHASES)
                assert rec.figures["gap_min_s"] > 0


@pytest.mark.flow
def test_one_xor_tap_moved_fails_the_pattern_test(tmp_path):
    root = tmp_path / "src"
    shutil.copytree(REPO / "orsum", root / "orsum", ignore=shutil.ignore_patterns("__pycache__"))
    (root / "docs").mkdir()
    shutil.copyfile(REPO / "docs" / "specification.md", root / "docs" / "specification.md")
    patch = REPO / "tests" / "faults" / "PATTERN_lfsr_xor_tap_moved.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    proc = subprocess.run(["git", "apply", str(patch)], cwd=root, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    script = (
        "import sys\n"
        "from pathlib import Path\n"
        "import orsum\n"
        f"assert Path(orsum.__file__).resolve().is_relative_to(Path({str(root)!r}).resolve())\n"
        "from orsum.cells.registry import cell_by_name\n"
        "from orsum.benches.timing import TimingSetup, run\n"
        "from orsum.benches.common import BenchError\n"
        "from orsum.sim.corners import corner\n"
        f"out = Path({str(tmp_path / 'run')!r}); out.mkdir()\n"
        "for n in ['frame_timing'] + [f'lfsr_p{k}' for k in range(7)]:\n"
        "    (out / f'{n}.spice').write_text(cell_by_name(n).spice())\n"
        "s = TimingSetup(out / 'frame_timing.spice', tuple(out / f'lfsr_p{k}.spice' for k in range(7)), 'schematic', out)\n"
        "try:\n"
        "    run(s, corner('tt'))\n"
        "except BenchError as exc:\n"
        "    print('CAUGHT', exc)\n"
        "    sys.exit(0)\n"
        "sys.exit('the pattern test passed on the moved tap')\n"
    )
    env = dict(os.environ, PYTHONPATH=str(root))
    proc = subprocess.run([sys.executable, "-c", script], cwd=root, env=env, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "CAUGHT" in proc.stdout and "differ" in proc.stdout
    failures = (tmp_path / "run" / "schematic" / "timing-typical.result.failures.txt").read_text()
    assert sum(f"phase {k}:" in failures for k in PHASES) >= 6     # the sequence differs in (nearly) every phase
