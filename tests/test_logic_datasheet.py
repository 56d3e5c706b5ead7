"""The logic cells' datasheets (frame_timing, lfsr_p0 .. lfsr_p6, dff) from a build tree of records: key lines,
the worst over the corners, and every record that cannot be read failing the command (no simulator runs)."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

from orsum.cells import frame_timing as ft_module
from orsum.cells.lfsr import LfsrCell, expected_bits
from orsum.sim.results import BenchResult
from orsum.spec import logic_datasheet as L
from orsum.spec.logic_datasheet import LogicDatasheetError, greatest, least

from cases.logic_datasheet import tree as T      # the case build tree (tests/cases/logic_datasheet/tree.py)

KEYS = ("typical", "slow_extreme", "fast_extreme")


@pytest.fixture(scope="module")
def base_tree(tmp_path_factory):
    return T.build_tree(tmp_path_factory.mktemp("base") / "build")


@pytest.fixture
def tree(base_tree, tmp_path):
    root = tmp_path / "build"
    shutil.copytree(base_tree, root)
    return root


def _tdir(root, view="schematic"):
    return T.timing_dir(root, view)


def _row(text, start):
    rows = [x for x in text.splitlines() if x.startswith(start)]
    assert len(rows) == 1, (start, rows)
    return rows[0]


def _fails(root, tmp_path, capsys, *needles, cells=("frame_timing",)):
    """The command exits 2, names the reason, and writes no datasheet."""
    out = tmp_path / "sheets"
    argv = ["--build-root", str(root), "--out", str(out)] + [a for c in cells for a in ("--cell", c)]
    assert L.main(argv) == 2
    err = capsys.readouterr().err
    assert err.startswith("logic_datasheet: cannot write: "), err
    for needle in needles:
        assert needle in err, (needle, err)
    assert not out.exists() or not any(out.iterdir())
    return err


# ------------------------------------------------------------------------------------------ rendered pages
def test_frame_timing_page_key_lines(tree):
    text = L.render(tree, "frame_timing")
    assert text.startswith("# Datasheet: frame_timing\n")
    assert ("The frame timing shared by every channel of a system: sampling phases, bank select, averaging/read "
            "enables, bank resets and the comparator clock, from CLK (f_CLK = 140 MHz) and RESET.") in text
    assert ("Status: every check of the timing bench passed in all 8 runs read; the C V f cross-check within its "
            "range everywhere; sign-off: every gate passed.") in text
    assert "| SELA | output | signal | 500 fF |" in text and "| CMPCLK | 100 |" in text and "| S4 | 200 |" in text
    from orsum.cells.frame_timing import FrameTimingCell
    devices = FrameTimingCell().instances()
    n = sum(1 for i in devices if i.device.polarity == "nfet")
    assert f"- Devices: {len(devices)} transistors ({n} nfet, {len(devices) - n} pfet" in text
    assert "- Area: 0.010933 mm² (the prBoundary), R1." in text
    # the real schematic records: least gap at the fast corner
    assert (_row(text, "| schematic | least gap |")
            == "| schematic | least gap | 4.742 ns | fast extreme, R4; above the design target of 100 ps "
               "(printed, not judged) |")
    assert (_row(text, "| schematic | least dead time |")
            == "| schematic | least dead time | 0.279 ns | fast extreme, R4 |")
    assert (_row(text, "| schematic | greatest I_frame_timing |")
            == "| schematic | greatest I_frame_timing | 172.19 µA | slow extreme, R3 |")
    assert _row(text, "| schematic | pattern mismatches, total |").endswith("| 0 | R2, R3, R4 |")
    # the margin run is its own row, at 175 MHz
    assert (_row(text, "| schematic | slow extreme (margin) |")
            == "| schematic | slow extreme (margin) | 175 | 4.280 | 1.356 | 1.088 | 2.542 | 11.552 | 1.145 | 2.364 | "
               "2.916 | 0.341 | 0 | 0 | 214.67 | 38.02 | 0.100 | R5 |")
    assert "| extracted_rc | typical | 140 | 4.394 |" in text
    # C V f: measured from the timing record, estimate and ratio from the cross-check record
    assert ("| schematic | typical | frame_timing | 169.78 | 130.60 | 1.300 | within | R2 | R10 |") in text
    assert _row(text, "| extracted_rc | greatest measured / estimated |").endswith(
        "| 1.350 | frame_timing, slow extreme, R14 |")
    # every figure's run is listed with Run.label()
    margin = BenchResult.read(_tdir(tree) / "timing-slow_extreme-margin.result.json")
    assert f"| R5 | frame_timing | {margin.run.label()} |" in text
    notrun = text.split("## What was not run")[1].split("## Runs")[0]
    assert "The C-only extraction (extracted_c) is not simulated for the timing cells" in notrun
    assert "The loads on the outputs are assumed" in notrun and "channel slice's extraction" in notrun
    assert "ran at the slow extreme corner only" in notrun
    assert str(tree) not in text and "/work/" not in text


def test_timing_diagram_is_the_docstring_table_verbatim(tree):
    text = L.render(tree, "frame_timing")
    doc = ft_module.__doc__
    table = [x[4:] for x in doc.split("\n\n")[3].splitlines()]
    assert table[0].startswith("signal     rises")
    block = text.split("```\n")[1].split("\n```")[0].splitlines()
    assert block == table
    assert "- S_n are one-hot and never overlap: S_n closes at CLK^ n+1" in text
    with pytest.raises(LogicDatasheetError, match="Timing diagram"):
        L.timing_diagram("A cell.\n\nNo diagram here.\n")
    with pytest.raises(LogicDatasheetError, match="indented table"):
        L.timing_diagram("Timing diagram (legend):\n\nsignal rises falls\n\nnotes\n")


def test_lfsr_page_phase_load_bits_and_figures(tree):
    for k in range(7):
        text = L.render(tree, f"lfsr_p{k}")
        cell = LfsrCell(phase=k)
        assert f"- RESET loads x1 x2 x3 = {' '.join(map(str, cell.load_bits))};" in text
        assert f"1 .. 14 after RESET (1: s = -1, the mixer swaps INP and INN): " \
               f"{' '.join(map(str, expected_bits(k, 14)))}." in text
        for i, (x, xn) in enumerate(cell.stage_nets(), start=1):
            assert f"| x{i} | {cell.load_bits[i - 1]} | {x} | {xn} |" in text
    text = L.render(tree, "lfsr_p3")
    assert "- RESET loads x1 x2 x3 = 0 1 1;" in text and "| x2 | 1 | QN2 | Q2 |" in text
    assert "| BIT | output | signal | 100 fF |" in text
    assert "- Area: 0.0016011 mm² (the prBoundary), R1." in text
    assert _row(text, "| schematic | least setup |") == "| schematic | least setup | 3.128 ns | slow extreme, R3 |"
    assert (_row(text, "| schematic | slow extreme (margin) |")
            == "| schematic | slow extreme (margin) | 175 | 2.413 | 2.920 | 0.344 | 0 | 37.98 | 0 | R5 |")
    assert "| schematic | typical | lfsr_p3 | 29.61 | 26.20 | 1.130 | within | R2 | R10 |" in text
    assert "| schematic | typical | lfsr_p4 |" not in text
    assert "Status: phase 3's BIT matched the model's sequence at every sampling edge in all 8 timing runs" in text


def test_dff_page_prints_every_figure_with_the_records_units(tree):
    text = L.render(tree, "dff")
    assert "- Devices: 28 transistors (14 nfet, 14 pfet; 28 at L = 0.15 µm)" in text
    assert "| D | input | signal | - |" in text and "- Area: 0.00034893 mm² (the prBoundary), R1." in text
    sch = text.split("### schematic")[1].split("### extracted_rc")[0]
    assert "| t_cq_max_s | 110 ps | 176 ps | 77 ps | 77 ps (fast extreme, R4) | 176 ps (slow extreme, R3) |" in sch
    assert "| hold_s | -40 ps | -64 ps | -28 ps | -64 ps (slow extreme, R3) | -28 ps (fast extreme, R4) |" in sch
    assert "| load_F | 5 fF | 5 fF | 5 fF |" in sch and "| checks_failed | 0 | 0 | 0 |" in sch
    assert "| run | R2 | R3 | R4 |  |  |" in sch
    # a figure one corner measures (the divide-by-two at the slow corner) is said not measured at the others
    assert ("| f_toggle_max_Hz | not measured at this corner | 3.04 GHz | not measured at this corner | "
            "3.04 GHz (slow extreme, R3) | 3.04 GHz (slow extreme, R3) |") in sch
    notrun = text.split("## What was not run")[1]
    assert "- f_toggle_max_Hz at schematic: measured at slow extreme only." in notrun
    assert "| dff | load | Q and QN each 5 fF to VSS |" in text
    assert "The dff bench's checks: every one passed in the 6 runs that count them." in text
    # other names and units render too: the dff bench's figure names are not fixed
    for view in ("schematic", "extracted_rc"):
        for key in KEYS:
            T.write_dff(tree, key, view, {"tau_resolve_s": (2e-11, "s"), "slope_V_per_s": (3e9, "V/s")})
    text = L.render(tree, "dff")
    assert "| tau_resolve_s | 20 ps | 32 ps | 14 ps |" in text
    assert "| slope_V_per_s | 3e+09 V/s | 3e+09 V/s | 3e+09 V/s |" in text
    assert "t_cq_max_s" not in text and "## Failed checks of the dff bench" not in text


def test_a_failed_dff_check_at_one_corner_is_listed(tree):
    T.write_dff(tree, "typical", "extracted_rc", {**T.DFF_FIGURES, "checks_failed": (1.0, "")},
                failures=["R released while CLK is high: Q at 1.2 V before the next edge"])
    text = L.render(tree, "dff")
    assert "The dff bench's checks: 1 failed (listed below)." in text
    assert "- R5 (extracted_rc, typical): R released while CLK is high: Q at 1.2 V before the next edge" in text
    assert text.count("R released while CLK is high") == 1


def test_text_depends_only_on_the_records(tree, tmp_path):
    first = {c: L.render(tree, c) for c in L.LOGIC_CELLS}
    again = tmp_path / "again"
    shutil.copytree(tree, again)                  # new files, new times, same records
    for c in L.LOGIC_CELLS:
        assert L.render(again, c) == first[c].replace(str(tree), str(again))
        assert str(tree) not in first[c]


def test_command_writes_the_chosen_cells(tree, tmp_path, capsys):
    out = tmp_path / "sheets"
    assert L.main(["--build-root", str(tree), "--out", str(out), "--cell", "frame_timing", "--cell", "lfsr_p2"]) == 0
    assert sorted(p.name for p in out.iterdir()) == ["frame_timing.md", "lfsr_p2.md"]
    assert (out / "frame_timing.md").read_text() == L.render(tree, "frame_timing")
    assert L.main(["--build-root", str(tree), "--out", str(tmp_path / "all")]) == 0
    assert sorted(p.name for p in (tmp_path / "all").iterdir()) == sorted(f"{c}.md" for c in L.LOGIC_CELLS)
    capsys.readouterr()
    _fails(tree, tmp_path / "x", capsys, "'amplifier' is not a logic cell", cells=("amplifier",))


# ----------------------------------------------------------------------------------- records that fail
@pytest.mark.parametrize("rel, cell", [
    ("frame_timing/results/schematic/timing-typical.result.json", "frame_timing"),
    ("frame_timing/results/extracted_rc/timing-slow_extreme-margin.result.json", "frame_timing"),
    ("frame_timing/results/extracted_rc/timing-fast_extreme.result.json", "lfsr_p5"),
    ("frame_timing/results/schematic/timing-typical.result.failures.txt", "frame_timing"),
    ("frame_timing/results/extracted_rc/timing_cv-typical.result.json", "frame_timing"),
    ("frame_timing/results/schematic/timing_cv-fast_extreme.result.json", "lfsr_p0"),
    ("dff/results/extracted_rc/dff-slow_extreme.result.json", "dff"),
    ("lfsr_p4/results/layout/layout-layout.result.json", "lfsr_p4"),
    ("frame_timing/signoff/summary.json", "frame_timing"),
])
def test_a_removed_record_fails(tree, tmp_path, capsys, rel, cell):
    (tree / rel).unlink()
    _fails(tree, tmp_path, capsys, "missing", str(tree / rel), cells=(cell,))


def test_one_removed_record_writes_no_page(tree, tmp_path, capsys):
    (tree / "dff/results/schematic/dff-typical.result.json").unlink()
    _fails(tree, tmp_path, capsys, "dff-typical.result.json", cells=L.LOGIC_CELLS)


@pytest.mark.parametrize("garble", ["truncated", "empty", "text figure", "figures a list", "no run"])
def test_a_garbled_record_fails(tree, tmp_path, capsys, garble):
    path = _tdir(tree) / "timing-slow_extreme.result.json"
    text = path.read_text()
    data = json.loads(text)
    if garble == "truncated":
        path.write_text(text[: len(text) // 2])
    elif garble == "empty":
        path.write_text("")
    elif garble == "text figure":
        data["figures"]["gap_min_s"] = "4.9e-9"
        path.write_text(json.dumps(data))
    elif garble == "figures a list":
        data["figures"] = [[1, 2, 3]]
        path.write_text(json.dumps(data))
    else:
        del data["run"]
        path.write_text(json.dumps(data))
    _fails(tree, tmp_path, capsys, str(path))


def test_a_garbled_signoff_summary_fails(tree, tmp_path, capsys):
    path = tree / "lfsr_p1" / "signoff" / "summary.json"
    data = json.loads(path.read_text())
    del data["lvs"]
    path.write_text(json.dumps(data))
    _fails(tree, tmp_path, capsys, "garbled sign-off summary", cells=("lfsr_p1",))
    path.write_text("{")
    _fails(tree, tmp_path, capsys, "garbled sign-off summary", cells=("lfsr_p1",))


@pytest.mark.parametrize("rel, other, cell", [
    ("frame_timing/results/schematic/timing-fast_extreme.result.json", "lfsr_p0", "frame_timing"),
    ("frame_timing/results/extracted_rc/timing_cv-typical.result.json", "dff", "lfsr_p2"),
    ("dff/results/schematic/dff-typical.result.json", "frame_timing", "dff"),
    ("lfsr_p1/results/layout/layout-layout.result.json", "lfsr_p2", "lfsr_p1"),
])
def test_a_record_naming_another_cell_fails(tree, tmp_path, capsys, rel, other, cell):
    T.edit_record(tree / rel, cell=other)
    _fails(tree, tmp_path, capsys, "a record of another run", f"cell {other!r}", cells=(cell,))


@pytest.mark.parametrize("change, needle", [
    ({"view": "extracted_rc"}, "view 'extracted_rc'"),
    ({"corner": "slow extreme"}, "corner 'slow extreme'"),
    ({"models": "ss"}, "models 'ss'"),
    ({"temp_c": 125.0}, "temp_c 125.0"),
    ({"vdd": 1.62}, "vdd 1.62"),
    ({"library": "libs.tech/ngspice/sky130.lib.spice"}, "library 'libs.tech/ngspice/sky130.lib.spice'"),
    ({"bench": "timing_margin"}, "bench 'timing_margin'"),
])
def test_a_record_of_another_view_corner_or_bench_fails(tree, tmp_path, capsys, change, needle):
    T.edit_record(_tdir(tree) / "timing-typical.result.json", **change)
    _fails(tree, tmp_path, capsys, "a record of another run", needle)


def test_the_margin_record_must_be_at_the_margin_clock(tree, tmp_path, capsys):
    path = _tdir(tree, "extracted_rc") / "timing-slow_extreme-margin.result.json"
    T.edit_record(path, figures={"f_clk_Hz": 140e6})
    _fails(tree, tmp_path, capsys, "f_clk_Hz is 140000000", str(path))


def test_a_figure_missing_or_in_another_unit_fails(tree, tmp_path, capsys):
    path = _tdir(tree) / "timing-typical.result.json"
    T.edit_record(path, drop=("order_reset_min_s",))
    _fails(tree, tmp_path, capsys, "missing figures ['order_reset_min_s']")
    T.edit_record(path, figures={"order_reset_min_s": 1e-9}, units={"I_lfsr_p3_A": "mA"})
    _fails(tree, tmp_path, capsys, "I_lfsr_p3_A in 'mA' (expected 'A')", cells=("lfsr_p3",))


@pytest.mark.parametrize("figures, needle", [
    ({"setup_min_s": 9e-9}, "setup_min_s is"),
    ({"hold_min_s": 1e-12}, "hold_min_s is"),
    ({"dead_time_min_s": 5e-10}, "dead_time_min_s is"),
    ({"I_lfsr_max_A": 1e-6}, "I_lfsr_max_A is"),           # the least LFSR current would pass a min/max swap
    ({"pattern_mismatches_p2": 0.5}, "pattern_mismatches_p2 is 0.5, not a count"),
    ({"checks_failed": 1.0}, "0 failures listed, the record counts 1"),
])
def test_restated_figures_must_agree(tree, tmp_path, capsys, figures, needle):
    T.edit_record(_tdir(tree) / "timing-fast_extreme.result.json", figures=figures)
    _fails(tree, tmp_path, capsys, needle)


def test_the_greatest_lfsr_current_is_not_the_least(tree, tmp_path, capsys):
    path = _tdir(tree) / "timing-typical.result.json"
    rec = BenchResult.read(path)
    T.edit_record(path, figures={"I_lfsr_max_A": min(rec.figures[f"I_lfsr_p{k}_A"] for k in range(7))})
    _fails(tree, tmp_path, capsys, "I_lfsr_max_A is")


def test_a_stale_cv_record_fails(tree, tmp_path, capsys):
    # the timing record rerun with another current, the cross-check record not
    path = _tdir(tree, "extracted_rc") / "timing-typical.result.json"
    T.edit_record(path, figures={"I_frame_timing_A": 2.5e-4})
    _fails(tree, tmp_path, capsys, "I_frame_timing_ratio is", "timing_cv-typical")
    T.write_cv(tree)
    cv = _tdir(tree, "extracted_rc") / "timing_cv-typical.result.json"
    rec = BenchResult.read(cv)
    ratios = [v for k, v in rec.figures.items() if k.endswith("_ratio")]
    T.edit_record(cv, figures={"ratio_min": max(ratios), "ratio_max": min(ratios)})
    _fails(tree, tmp_path, capsys, "ratio_min is")


def test_signoff_summary_of_another_layout_fails(tree, tmp_path, capsys):
    path = tree / "dff" / "signoff" / "summary.json"
    path.write_text(json.dumps(T.summary(0.0005)))
    _fails(tree, tmp_path, capsys, "not of the same sign-off", cells=("dff",))
    path.write_text(json.dumps(T.summary(None)))
    _fails(tree, tmp_path, capsys, "not of the same sign-off", cells=("dff",))


def test_dff_records_must_have_units_figures_and_their_failures_list(tree, tmp_path, capsys):
    path = tree / "dff/results/extracted_rc/dff-fast_extreme.result.json"
    data = json.loads(path.read_text())
    del data["units"]["t_cq_max_s"]
    path.write_text(json.dumps(data))
    _fails(tree, tmp_path, capsys, "figures ['t_cq_max_s'] have no unit entry", cells=("dff",))
    T.write_dff(tree, "fast_extreme", "extracted_rc", {})
    _fails(tree, tmp_path, capsys, "holds no figure", cells=("dff",))
    T.write_dff(tree, "fast_extreme", "extracted_rc")
    T.edit_record(path, figures={"checks_failed": 2.0})
    _fails(tree, tmp_path, capsys, "0 failures listed, the record counts 2", cells=("dff",))
    T.write_dff(tree, "fast_extreme", "extracted_rc")
    path.with_suffix(".failures.txt").unlink()
    _fails(tree, tmp_path, capsys, "missing failures list", cells=("dff",))


# ----------------------------------------------------------------------- worst over corners, both orders
def test_least_and_greatest_on_unequal_inputs_both_orders():
    items = [(3.0, "a"), (1.0, "b"), (2.0, "c")]
    for order in (items, list(reversed(items))):
        assert least(order, "x") == (1.0, "b")
        assert greatest(order, "x") == (3.0, "a")
    with pytest.raises(LogicDatasheetError):
        least([], "x")
    with pytest.raises(LogicDatasheetError):
        greatest([], "x")


@pytest.mark.parametrize("gaps, at", [((1e-9, 2e-9, 3e-9), "typical, R2"), ((3e-9, 2e-9, 1e-9), "fast extreme, R4")])
def test_least_gap_over_corners(tree, gaps, at):
    for key, gap in zip(KEYS, gaps):
        T.edit_timing(tree, "schematic", key, {"gap_min_s": gap})
    text = L.render(tree, "frame_timing")
    assert (_row(text, "| schematic | least gap |")
            == f"| schematic | least gap | 1.000 ns | {at}; above the design target of 100 ps (printed, not judged) |")


# each timing figure of the worst table and the record figure it is read from (the deck's least setup, hold
# and dead time are the least of the phases', so phase 0's is planted)
LEAST_FIGURES = [("least phase width", "phase_width_min_s"), ("least bank step", "order_bank_min_s"),
                 ("least averaging step", "order_averaging_min_s"),
                 ("least comparator step", "order_comparator_min_s"), ("least reset step", "order_reset_min_s"),
                 ("least setup", "setup_min_p0_s"), ("least hold", "hold_min_p0_s"),
                 ("least dead time", "dead_time_min_p0_s")]


@pytest.mark.parametrize("label, key", LEAST_FIGURES)
@pytest.mark.parametrize("values, at", [((1e-11, 2e-11, 3e-11), "typical, R6"),
                                        ((3e-11, 2e-11, 1e-11), "fast extreme, R8")])
def test_each_least_timing_figure_over_corners(tree, label, key, values, at):
    for corner_key, v in zip(KEYS, values):
        T.edit_timing(tree, "extracted_rc", corner_key, {key: v})
    text = L.render(tree, "frame_timing")
    assert _row(text, f"| extracted_rc | {label} |") == f"| extracted_rc | {label} | 0.010 ns | {at} |"
    assert "0.010 ns" not in _row(text, f"| schematic | {label} |")


@pytest.mark.parametrize("currents, at", [((1e-4, 2e-4, 3e-4), "fast extreme, R4"),
                                          ((3e-4, 2e-4, 1e-4), "typical, R2")])
def test_greatest_frame_timing_current_over_corners(tree, currents, at):
    for key, i in zip(KEYS, currents):
        T.edit_timing(tree, "schematic", key, {"I_frame_timing_A": i})
    text = L.render(tree, "frame_timing")
    assert (_row(text, "| schematic | greatest I_frame_timing |")
            == f"| schematic | greatest I_frame_timing | 300.00 µA | {at} |")


@pytest.mark.parametrize("currents, at", [((2e-5, 3e-5, 4e-5), "fast extreme, R4"),
                                          ((4e-5, 3e-5, 2e-5), "typical, R2")])
def test_greatest_lfsr_current_over_corners(tree, currents, at):
    for key, i in zip(KEYS, currents):
        T.edit_timing(tree, "schematic", key, {"I_lfsr_p5_A": i, **{f"I_lfsr_p{k}_A": i / 2 for k in range(5)}})
    ft = L.render(tree, "frame_timing")
    assert (_row(ft, "| schematic | greatest LFSR current |")
            == f"| schematic | greatest LFSR current | 40.00 µA | {at} |")
    p5 = L.render(tree, "lfsr_p5")
    assert _row(p5, "| schematic | greatest I_lfsr_p5 |") == f"| schematic | greatest I_lfsr_p5 | 40.00 µA | {at} |"


@pytest.mark.parametrize("label, part", [("least setup", "setup"), ("least hold", "hold"),
                                         ("least dead time", "dead_time")])
@pytest.mark.parametrize("values, at", [((1e-11, 2e-11, 3e-11), "typical, R2"),
                                        ((3e-11, 2e-11, 1e-11), "fast extreme, R4")])
def test_lfsr_least_margins_over_corners(tree, label, part, values, at):
    for key, v in zip(KEYS, values):
        T.edit_timing(tree, "schematic", key, {f"{part}_min_p6_s": v})
    text = L.render(tree, "lfsr_p6")
    assert _row(text, f"| schematic | {label} |") == f"| schematic | {label} | 0.010 ns | {at} |"
    # the phase's own figure, not the deck's least over the phases
    other = L.render(tree, "lfsr_p2")
    assert "| schematic | " + label + " | 0.010 ns" not in other


@pytest.mark.parametrize("ratios, lo, hi", [((0.8, 1.2, 1.6), "typical", "fast extreme"),
                                            ((1.6, 1.2, 0.8), "fast extreme", "typical")])
def test_cv_ratio_least_and_greatest_over_corners(tree, monkeypatch, ratios, lo, hi):
    for key, r in zip(KEYS, ratios):
        monkeypatch.setitem(T.CV_RATIOS, key, (r,) * 8)
    T.write_cv(tree)
    text = L.render(tree, "lfsr_p0")
    run = lambda name: f"R{10 + KEYS.index(name.replace(' ', '_'))}"      # noqa: E731  the schematic C V f runs
    assert _row(text, "| schematic | least measured / estimated |").endswith(f"| 0.800 | lfsr_p0, {lo}, {run(lo)} |")
    assert _row(text, "| schematic | greatest measured / estimated |").endswith(
        f"| 1.600 | lfsr_p0, {hi}, {run(hi)} |")


@pytest.mark.parametrize("scales", [(1.0, 2.0, 3.0), (3.0, 2.0, 1.0)])
def test_dff_least_and_greatest_over_corners(tree, scales):
    for key, s in zip(KEYS, scales):
        T.write_dff(tree, key, "schematic", {"t_cq_max_s": (1e-10 * s / T.DFF_CORNER_SCALE[key], "s")})
    text = L.render(tree, "dff").split("### extracted_rc")[0]
    lo, hi = KEYS[scales.index(1.0)], KEYS[scales.index(3.0)]
    name = lambda k: k.replace("_", " ")          # noqa: E731
    row = _row(text, "| t_cq_max_s |")
    assert row.endswith(f"| 100 ps ({name(lo)}, R{2 + KEYS.index(lo)}) | 300 ps ({name(hi)}, R{2 + KEYS.index(hi)}) |")


# ------------------------------------------------------------------ one item failing, the rest passing
@pytest.mark.parametrize("gap, shown, said", [(0.99e-10, "0.099", "NOT above"), (1.01e-10, "0.101", "above")])
def test_the_gap_against_its_target_at_one_corner(tree, gap, shown, said):
    T.edit_timing(tree, "extracted_rc", "slow_extreme", {"gap_min_s": gap})
    text = L.render(tree, "frame_timing")
    assert (_row(text, "| extracted_rc | least gap |")
            == f"| extracted_rc | least gap | {shown} ns | slow extreme, R7; {said} the design target of 100 ps "
               "(printed, not judged) |")
    assert "| schematic | least gap | 4.742 ns | fast extreme, R4; above" in text


def test_a_failed_check_at_one_corner_is_listed(tree):
    T.edit_timing(tree, "extracted_rc", "fast_extreme", {"pattern_mismatches_p4": 1.0},
                  failures=["phase 4: bits 1101 at the sampling edges, the model's 1100 (1 differ)"])
    ft = L.render(tree, "frame_timing")
    assert "Status: 1 failed check(s) of the timing bench (listed below) in the 8 runs read;" in ft
    assert ("- R8 (extracted_rc, fast extreme, 140 MHz): phase 4: bits 1101 at the sampling edges, the model's "
            "1100 (1 differ)") in ft
    assert _row(ft, "| extracted_rc | pattern mismatches, total |") == \
        "| extracted_rc | pattern mismatches, total | 1 | R6, R7, R8 |"
    assert _row(ft, "| extracted_rc | checks failed, total |").startswith("| extracted_rc | checks failed, total | 1 |")
    assert _row(ft, "| schematic | checks failed, total |").startswith("| schematic | checks failed, total | 0 |")
    p4 = L.render(tree, "lfsr_p4")
    assert "Status: phase 4's BIT MISSED the model's sequence at 1 sampling edge(s)" in p4
    assert "| 1 | " in _row(p4, "| extracted_rc | fast extreme | 140 |")
    p3 = L.render(tree, "lfsr_p3")
    assert "Status: phase 3's BIT matched the model's sequence" in p3 and "1 failed check(s) of the timing deck" in p3


def test_a_cv_ratio_outside_its_range_at_one_corner_is_said(tree, monkeypatch):
    monkeypatch.setitem(T.CV_RATIOS, "slow_extreme", (2.5, 1.2, 1.21, 1.22, 1.23, 1.24, 1.25, 1.26))
    T.write_cv(tree)
    text = L.render(tree, "frame_timing")
    assert "| schematic | slow extreme | frame_timing | 172.19 | 68.88 | 2.500 | OUTSIDE | R3 | R11 |" in text
    assert "the C V f cross-check OUTSIDE its range in 2 of 48 rows" in text
    assert text.count("| OUTSIDE |") == 2


@pytest.mark.parametrize("ratio, said", [(0.49, "OUTSIDE"), (0.51, "within"), (1.99, "within"), (2.01, "OUTSIDE")])
def test_the_cv_ratio_against_its_range(tree, monkeypatch, ratio, said):
    monkeypatch.setitem(T.CV_RATIOS, "fast_extreme", (1.25, 1.05, ratio, 1.07, 1.08, 1.09, 1.10, 1.11))
    T.write_cv(tree)
    text = L.render(tree, "lfsr_p1")
    assert _row(text, "| extracted_rc | fast extreme | lfsr_p1 |").endswith(f"| {ratio:.3f} | {said} | R8 | R15 |")
    assert _row(text, "| extracted_rc | typical | lfsr_p1 |").endswith("| 1.110 | within | R6 | R13 |")


@pytest.mark.parametrize("off, fails", [(1e-6, True), (1e-12, False)])
def test_a_cv_ratio_must_be_the_timing_current_over_the_estimate(tree, tmp_path, capsys, off, fails):
    cv = _tdir(tree) / "timing_cv-slow_extreme.result.json"
    ratio = BenchResult.read(cv).figures["I_lfsr_p6_ratio"]
    T.edit_record(cv, figures={"I_lfsr_p6_ratio": ratio * (1 + off)})
    if fails:
        _fails(tree, tmp_path, capsys, "I_lfsr_p6_ratio is", cells=("lfsr_p6",))
    else:
        assert "| schematic | slow extreme | lfsr_p6 |" in L.render(tree, "lfsr_p6")


def test_a_failed_signoff_gate_is_said(tree):
    path = tree / "frame_timing" / "signoff" / "summary.json"
    area = json.loads(path.read_text())["area_mm2"]
    path.write_text(json.dumps(T.summary(area, failed=("lvs",))))
    text = L.render(tree, "frame_timing")
    assert "sign-off: FAILED at lvs." in text
    assert "- Sign-off: magic_drc pass, klayout_drc pass, extract pass, lvs FAIL, layout pass: FAILED at lvs;" in text
