"""The one unmet list and its command."""
from __future__ import annotations

import dataclasses
import subprocess
import sys
from pathlib import Path

import pytest

from orsum.spec import unmet
from orsum.spec.registry import load_registry
from orsum.spec.specification import REPO_ROOT, load_specification

from cases.spec import records as R      # the case records (tests/cases/spec/records.py)

SPEC = load_specification()
# The cases judge the list's logic on a registry with nothing built; the committed registry is read by
# test_module_entry_point_runs.
ITEMS = [dataclasses.replace(i, built_by=()) for i in load_registry(SPEC)]
N_BUILT = sum(1 for i in load_registry(SPEC) if i.built)
N_INVENTORY = sum(len(x) for x in (SPEC.inventory.cells, SPEC.inventory.benches, SPEC.inventory.proofs,
                                   SPEC.inventory.faults))


def lines_for(recs):
    lines, _ = unmet.unmet_list(SPEC, recs, ITEMS)
    return lines


def test_nothing_measured_lists_every_row_and_item():
    lines = lines_for([])
    assert all(line.startswith("UNMET ") for line in lines)
    for row in SPEC.rows:
        assert any(line.startswith(f"UNMET row {row.id} (") and "not measured" in line for line in lines), row.id
    for cell in SPEC.inventory.cells:
        assert f'UNMET cell "{cell}": not built' in "\n".join(lines)
    for fid in SPEC.inventory.faults:
        assert any(line.startswith(f"UNMET fault {fid} ") for line in lines)
    for pid in SPEC.inventory.proofs:
        assert any(line.startswith(f"UNMET proof {pid} ") for line in lines)
    assert len(lines) == len(SPEC.rows) + N_INVENTORY


def test_passing_spine_keeps_partial_slice_rows_and_stretch_rows():
    lines = [x for x in lines_for(R.spine_records()) if x.startswith("UNMET row")]
    rows = sorted({x.split()[2] for x in lines})
    # spine meets everything, but I_slice, σ_os and area are slice rows measured on part of the slice,
    # A_v, f_3dB and v_n come from a first-cut amplifier with a stand-in comparator load (all partial),
    # and the comparator's stretch rows are not measured by any cell
    assert rows == sorted(["A_v", "f_3dB", "v_n", "I_slice", "σ_os", "area", "σ_os,cmp", "v_n,cmp"])
    assert all("measured only on part of the channel slice" in x for x in lines
               if x.split()[2] in ("A_v", "f_3dB", "v_n", "I_slice", "σ_os", "area"))


def test_failing_row_line_names_worst_and_best_with_runs():
    vals = {"typical": 21.0, "slow extreme": 19.5, "fast extreme": 23.0}
    recs = R.spine_records({("ac", c, "extracted_rc"): {"A_v_dB": vals[c]} for c in R.CORNERS})
    lines = [x for x in lines_for(recs) if x.startswith("UNMET row A_v ") and " view " in x]
    assert len(lines) == 1
    line = lines[0]
    assert "cell spine view extracted_rc: FAIL" in line
    assert "worst 19.5 dB at slow extreme [bench=ac corner=slow extreme (ss, 125 C)" in line
    assert "best 23 dB at fast extreme [bench=ac corner=fast extreme (ff, -40 C)" in line
    assert "commit=case0" in line


def test_missing_corner_is_listed_not_passed():
    recs = R.spine_records(drop={("frames", "fast extreme", "schematic")})
    lines = [x for x in lines_for(recs) if x.startswith("UNMET row I_slice ") and "view schematic" in x]
    assert len(lines) == 1 and "fast extreme: no frames record" in lines[0]


def test_c_only_extraction_failure_is_not_listed():
    recs = R.with_value("A_v", 10.0, views=("extracted_c",))
    # only the partial-row line (the spine's amplifier is a first cut), no failure line of the C-only view
    lines = [x for x in lines_for(recs) if x.startswith("UNMET row A_v")]
    assert len(lines) == 1 and "measured only on part of the channel slice (spine met)" in lines[0]


def test_render_count_line():
    text = unmet.render(["UNMET a", "UNMET b"])
    assert text.splitlines() == ["UNMET a", "UNMET b", "unmet total: 2"]


# ------------------------------------------------------------------------------------------- command
def _write(folder: Path, recs):
    folder.mkdir(parents=True, exist_ok=True)
    for i, rec in enumerate(recs):
        rec.write(folder / f"{i:02d}.result.json")


def test_command_prints_list_and_exits_zero(tmp_path, capsys):
    _write(tmp_path / "build", R.spine_records())
    assert unmet.main(["--results", str(tmp_path / "build")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert all(x.startswith("UNMET ") for x in out[:-1])
    assert out[-1] == f"unmet total: {len(out) - 1}"


@pytest.mark.parametrize("damage", ("truncated", "empty", "garbled"))
def test_command_fails_on_damaged_record(tmp_path, capsys, damage):
    _write(tmp_path / "build", R.spine_records())
    victim = sorted((tmp_path / "build").glob("*.result.json"))[0]
    text = victim.read_text()
    victim.write_text({"truncated": text[:40], "empty": "", "garbled": "{nonsense"}[damage])
    assert unmet.main(["--results", str(tmp_path / "build")]) == 2
    assert "cannot compute the list" in capsys.readouterr().err


def test_command_fails_on_missing_results_folder(tmp_path, capsys):
    assert unmet.main(["--results", str(tmp_path / "absent")]) == 2


def test_command_fails_on_garbled_specification(tmp_path):
    spec = tmp_path / "spec.md"
    spec.write_text((REPO_ROOT / "docs" / "specification.md").read_text().replace("## 4.", "## 4x"))
    (tmp_path / "build").mkdir()
    assert unmet.main(["--results", str(tmp_path / "build"), "--spec", str(spec)]) == 2


def test_command_fails_on_wrong_kit_record(tmp_path):
    recs = R.spine_records() + [R.record("noise", "typical", "schematic", R.PASSING["noise"], models="nokit")]
    _write(tmp_path / "build", recs)
    assert unmet.main(["--results", str(tmp_path / "build")]) == 2


def test_command_fails_on_false_built_claim(tmp_path):
    reg = tmp_path / "built.toml"
    text = (REPO_ROOT / "orsum" / "spec" / "built.toml").read_text()
    false = text.replace('"channel slice" = []', '"channel slice" = ["orsum/cells/slice_that_is_not_there.py"]')
    assert false != text
    reg.write_text(false)
    (tmp_path / "build").mkdir()
    assert unmet.main(["--results", str(tmp_path / "build"), "--registry", str(reg)]) == 2


def test_module_entry_point_runs(tmp_path):
    (tmp_path / "build").mkdir()
    proc = subprocess.run([sys.executable, "-m", "orsum.spec.unmet", "--results", str(tmp_path / "build")],
                          cwd=REPO_ROOT, capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.splitlines()[-1] == f"unmet total: {len(SPEC.rows) + N_INVENTORY - N_BUILT}"
    proc = subprocess.run([sys.executable, "-m", "orsum.spec.unmet", "--results", str(tmp_path / "nothing")],
                          cwd=REPO_ROOT, capture_output=True, text=True, timeout=120)
    assert proc.returncode != 0
