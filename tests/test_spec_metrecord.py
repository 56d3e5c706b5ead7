"""The committed record of met rows and its gate: a recorded row now missed fails."""
from __future__ import annotations

import json

import pytest

from orsum.spec import metrecord
from orsum.spec.check import CheckError
from orsum.spec.metrecord import DEFAULT_RECORD, MetEntry, gate, read_record, update
from orsum.spec.specification import load_specification

from cases.spec import records as R      # the case records (tests/cases/spec/records.py)

SPEC = load_specification()


def _record(tmp_path, entries):
    path = tmp_path / "met.json"
    path.write_text(json.dumps({"about": "test", "met": entries}, ensure_ascii=False))
    return path


def test_committed_record_reads():
    read_record(DEFAULT_RECORD, SPEC)


def test_gate_holds_when_recorded_rows_are_met(tmp_path):
    path = _record(tmp_path, [{"cell": "spine", "row": "A_v", "view": "schematic"},
                              {"cell": "spine", "row": "area", "view": "layout"}])
    assert gate(SPEC, R.spine_records(), read_record(path, SPEC)) == []


def test_gate_fails_when_recorded_row_is_missed(tmp_path):
    path = _record(tmp_path, [{"cell": "spine", "row": "A_v", "view": "extracted_rc"}])
    entries = read_record(path, SPEC)
    missed = gate(SPEC, R.with_value("A_v", 19.99, corners=("fast extreme",), views=("extracted_rc",)), entries)
    assert len(missed) == 1 and missed[0].startswith("MISSED spine A_v extracted_rc: FAIL")


def test_gate_fails_when_records_are_missing(tmp_path):
    path = _record(tmp_path, [{"cell": "spine", "row": "v_n", "view": "schematic"}])
    assert gate(SPEC, [], read_record(path, SPEC)) == ["MISSED spine v_n schematic: not measured: "
                                                       "typical: no noise record; slow extreme: no noise record; "
                                                       "fast extreme: no noise record"]


def test_update_only_adds(tmp_path):
    path = _record(tmp_path, [{"cell": "spine", "row": "A_v", "view": "schematic"}])
    recs = R.with_value("I_slice", 1.6e-3, views=("schematic",))    # I_slice missed at schematic
    added = update(path, SPEC, recs, read_record(path, SPEC))
    now = read_record(path, SPEC)
    assert MetEntry("spine", "A_v", "schematic") in now
    assert MetEntry("spine", "I_slice", "extracted_rc") in added
    assert MetEntry("spine", "I_slice", "schematic") not in now
    assert MetEntry("spine", "area", "layout") in now
    assert not any(e.view == "extracted_c" for e in now)
    # a later run that misses A_v (and now meets I_slice at schematic): update adds I_slice, keeps A_v,
    # and the gate fails on A_v
    worse = R.with_value("A_v", 19.0)
    assert update(path, SPEC, worse, read_record(path, SPEC)) == [MetEntry("spine", "I_slice", "schematic")]
    assert MetEntry("spine", "A_v", "schematic") in read_record(path, SPEC)
    before = path.read_text()
    assert update(path, SPEC, worse, read_record(path, SPEC)) == []
    assert path.read_text() == before
    assert any(m.startswith("MISSED spine A_v schematic") for m in gate(SPEC, worse, read_record(path, SPEC)))


BAD = {
    "unknown row": [{"cell": "spine", "row": "gain", "view": "schematic"}],
    "stretch row": [{"cell": "spine", "row": "v_n,cmp", "view": "schematic"}],
    "reported-beside view": [{"cell": "spine", "row": "A_v", "view": "extracted_c"}],
    "area at schematic": [{"cell": "spine", "row": "area", "view": "schematic"}],
    "unclaimed cell": [{"cell": "nocell", "row": "A_v", "view": "schematic"}],
    "extra key": [{"cell": "spine", "row": "A_v", "view": "schematic", "note": "x"}],
    "duplicate": [{"cell": "spine", "row": "A_v", "view": "schematic"}] * 2,
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_record_entry_fails(tmp_path, name):
    with pytest.raises(Exception) as info:
        read_record(_record(tmp_path, BAD[name]), SPEC)
    assert info.type.__name__ in ("CheckError", "SpecError")


@pytest.mark.parametrize("text", ("", "{", "[]", '{"met": []}'))
def test_garbled_record_file_fails(tmp_path, text):
    path = tmp_path / "met.json"
    path.write_text(text)
    with pytest.raises(CheckError):
        read_record(path, SPEC)


def test_missing_record_file_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        read_record(tmp_path / "none.json", SPEC)


def test_command_exit_codes(tmp_path, capsys):
    build = tmp_path / "build"
    for i, rec in enumerate(R.with_value("A_v", 19.0)):
        rec.write(build / f"{i:02d}.result.json")
    path = _record(tmp_path, [{"cell": "spine", "row": "A_v", "view": "schematic"}])
    assert metrecord.main(["check", "--results", str(build), "--record", str(path)]) == 1
    assert "MISSED spine A_v schematic" in capsys.readouterr().out
    ok = _record(tmp_path, [{"cell": "spine", "row": "f_3dB", "view": "schematic"}])
    assert metrecord.main(["check", "--results", str(build), "--record", str(ok)]) == 0
    assert metrecord.main(["update", "--results", str(build), "--record", str(ok)]) == 0
    assert MetEntry("spine", "v_n", "extracted_rc") in read_record(ok, SPEC)
    (build / "00.result.json").write_text("{")
    assert metrecord.main(["check", "--results", str(build), "--record", str(ok)]) == 2
