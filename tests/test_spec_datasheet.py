"""The per-cell datasheet: limits, worst values with their runs, verdicts, per-corner table."""
from __future__ import annotations

from orsum.spec import datasheet
from orsum.spec.check import check_cell
from orsum.spec.specification import load_specification

from cases.spec import records as R      # the case records (tests/cases/spec/records.py)

SPEC = load_specification()


def _render(recs):
    return datasheet.render(SPEC, check_cell(SPEC, "spine", recs))


def _row_lines(text, row_id):
    return [x for x in text.splitlines() if x.startswith(f"| {row_id} |") or x.startswith(f"| {row_id} (")]


def test_datasheet_rows_runs_and_verdicts():
    recs = R.spine_records({("ac", "slow extreme", "extracted_rc"): {"A_v_dB": 19.5}},
                           drop={("noise", "fast extreme", "extracted_rc")})
    text = _render(recs)
    assert text.startswith("# Datasheet: spine\n")
    assert "Verdict: 2 of 6 binding rows not met: A_v, v_n." in text
    assert "the spine is only part of it" in text and "stand-in comparator load" in text
    rows = "\n".join(x for x in text.split("## Rows")[1].split("## Per corner")[0].splitlines())
    lib = R.JUDGED
    assert ("| A_v (partial) | binding | ≥ 20 dB (at 100 kHz, amplifier load of section 2, every corner) | "
            f"schematic | 24 dB | ac | typical | tt | {lib} | 27 °C | - | 1 | case0 | pass |") in rows
    assert f"| extracted_rc | 19.5 dB | ac | slow extreme | ss | {lib} | 125 °C | - | 1 | case0 | FAIL |" in rows
    assert ("| σ_os (partial) | binding |" in rows
            and f"2 mV (sigma_os_V 1.7 mV) | mc | typical | tt_mm | {lib} |" in rows)
    per = text.split("## Per corner")[1]
    assert "| A_v | extracted_rc | 24 dB pass | 19.5 dB FAIL | 24 dB pass |  |" in per
    assert "| v_n | extracted_rc | 10 nV/√Hz pass | 10 nV/√Hz pass | not measured |  |" in per
    assert "| area | layout |  |  |  | 0.015 mm² pass |" in per
    notrun = text.split("## What was not run")[1].split("##")[0]
    assert "v_n (noise: v_n_V_per_rtHz) at extracted_rc: fast extreme" in notrun
    assert "- A_v at extracted_rc: slow extreme: 19.5 dB misses ≥ 20 dB" in text


def test_datasheet_without_records_says_not_measured():
    text = _render([])
    assert "Nothing: no record of this cell was found." in text
    assert "Verdict: 6 of 6 binding rows not met" in text
    for row in ("A_v", "f_3dB", "v_n", "I_slice"):
        assert all(x.endswith("| not measured |") or "not measured (reported beside)" in x
                   for x in _row_lines(text.split("## Per corner")[0], row)), row


def test_datasheet_is_deterministic_and_order_free():
    recs = R.spine_records()
    assert _render(recs) == _render(list(reversed(recs)))


def test_datasheet_command_writes_file(tmp_path, capsys):
    build = tmp_path / "build"
    for i, rec in enumerate(R.spine_records()):
        rec.write(build / f"{i:02d}.result.json")
    out = tmp_path / "sheets"
    assert datasheet.main(["--results", str(build), "--out", str(out)]) == 0
    text = (out / "spine.md").read_text()
    assert ("Verdict: every binding row met (A_v, f_3dB, v_n, σ_os, I_slice, area only as part of the channel "
            "slice).") in text
    (build / "03.result.json").write_text("")
    assert datasheet.main(["--results", str(build), "--out", str(out)]) == 2
