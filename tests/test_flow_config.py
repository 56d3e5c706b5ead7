"""The flow's own settings equal the specification's: which views the benches run at every corner, how the
extraction is made, and the conditions the benches apply (load, frequencies, clock, Monte Carlo counts)."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from orsum.benches import frames
from orsum.benches.suite import ORDER
from orsum.sim.corners import conditions, corners
from orsum.spec.specification import load_specification

REPO = Path(__file__).resolve().parents[1]


def makefile_bench_views() -> list[str]:
    text = (REPO / "Makefile").read_text()
    m = re.search(r"^benches:\n(?:\t.*\n)+", text, re.M)
    assert m, "Makefile has no benches target"
    return re.findall(r"--view (schematic|extracted_rc|extracted_c) --netlist", m.group(0))


def test_benches_run_every_view_the_specification_judges_or_reports():
    spec = load_specification()
    want = list(spec.signoff_views) + list(spec.extraction.reported_views)
    assert sorted(makefile_bench_views()) == sorted(want) == ["extracted_c", "extracted_rc", "schematic"]


def test_benches_run_at_every_corner_of_the_specification():
    spec = load_specification()
    got = [(c.name, c.models, c.mc_models, c.temp_c, c.vdd) for c in corners()]
    assert got == [(c.name, c.models, c.models + "_mm", c.temp_c, c.vdd_V) for c in spec.corners]
    assert got == [("typical", "tt", "tt_mm", 27.0, 1.8), ("slow extreme", "ss", "ss_mm", 125.0, 1.8),
                   ("fast extreme", "ff", "ff_mm", -40.0, 1.8)]
    assert ORDER == ("op", "frames", "ac", "noise", "mc", "mc_beside", "tran")


def test_bench_conditions_equal_the_specification():
    c = conditions()
    assert (c.load_F, c.gain_Hz, c.noise_Hz, c.mc_short_runs, c.mc_full_runs, c.upper_confidence) == (
        0.5e-12, 100e3, 10e6, 50, 200, 0.95)
    setup_clock = load_specification().operating_point
    assert (setup_clock.f_clk_Hz, setup_clock.prbs_n) == (140e6, 7)
    assert frames.FRAMES >= 1 and frames.SETTLE_FRAMES >= 1


def test_extraction_is_coupling_c_and_extresist_as_the_specification_says():
    ex = load_specification().extraction
    assert ex.coupling_cthresh == 0.0 and ex.resistance
    tcl = (REPO / "orsum" / "signoff" / "tcl" / "extract.tcl").read_text()
    rc = tcl[tcl.index('puts "ORSUM_STAGE rc"'):]
    c_only = tcl[tcl.index('puts "ORSUM_STAGE c"'):tcl.index('puts "ORSUM_STAGE rc"')]
    for line in ("extract do resistance", "extresist all", "ext2spice cthresh 0", "ext2spice extresist on"):
        assert line in rc, line
    assert "ext2spice cthresh 0" in c_only and "extresist" not in c_only


# ------------------------------------------------------------------------------------------ Makefile
def _make(*args: str, cwd: Path = REPO) -> subprocess.CompletedProcess:
    return subprocess.run(["make", "--no-print-directory", *args], cwd=cwd, capture_output=True, text=True)


def test_make_knows_every_registered_cell():
    from orsum.cells.registry import CELLS
    text = (REPO / "Makefile").read_text()
    def names(var: str) -> list[str]:
        (line,) = [x for x in text.splitlines() if x.startswith(var + " ") or x.startswith(var + ":")]
        return line.split(":=")[1].split()
    assert names("ALL_CELLS") == ["$(ANALOG_CELLS)", "$(LOGIC_CELLS)"]
    analog, logic = names("ANALOG_CELLS"), names("LOGIC_CELLS")
    assert sorted(analog + logic) == sorted(CELLS) and not set(analog) & set(logic)
    # the logic cells are the cells without P/N halves
    from orsum.cells.registry import cell_class
    assert sorted(logic) == sorted(c for c in CELLS if not cell_class(c).HAS_HALVES)


def test_make_views_takes_cell_and_an_unknown_cell_fails(tmp_path):
    dry = _make("-n", "views", "CELL=spine")
    assert dry.returncode == 0 and "--cell $c" in dry.stdout and "for c in spine;" in dry.stdout
    bad = _make("views", "CELL=nokit", f"BUILD={tmp_path}")
    assert bad.returncode != 0 and "unknown cell 'nokit'" in bad.stderr
    assert not (tmp_path / "spine").exists()


def test_make_jobs_defaults_to_the_core_count():
    dry = _make("-n", "benches")
    assert f"--jobs {len(os.sched_getaffinity(0))} " in dry.stdout
    assert "--jobs 3 " in _make("-n", "benches", "JOBS=3").stdout


def test_make_reads_only_the_built_cells_results():
    dry = _make("-n", "unmet")
    assert "--results build/spine/results" in dry.stdout and "--results build " not in dry.stdout + " "
