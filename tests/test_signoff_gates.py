"""Gates of the sign-off wrappers on reports kept in tests/cases/signoff and on stand-in tools: each
planted case fails on the term it was built for while every other term passes, next to an unchanged
copy that passes; a report that is missing, cut short or garbled fails.

The kept reports are real tool output (Netgen 1.5.321 on buf_lay_match.spice; Magic drc(full) and
KLayout sky130A_mr.drc on the `clean` and `m1space_fail` cells of test_signoff_drc, KLayout's generator
line shortened to the kit-relative deck path; Magic's LVS extraction of the nfet of test_signoff_extract),
changed by hand where a file name says so. No real EDA tool runs here, so these tests are not marked
flow; the wrappers still look up the kit's files, so the kit must be there.
"""
from __future__ import annotations

import json
import os
import xml.etree.ElementTree as ET
from pathlib import Path

import gdstk
import pytest

from flowtools import stand_in_tool
from orsum.pdk.sky130 import model_library
from orsum.signoff.extract import check_devices, check_netlist, extract
from orsum.signoff.klayout_drc import PROBES, judge_lyrdb, run_klayout_drc
from orsum.signoff.lvs import judge_netgen
from orsum.signoff.magic_drc import STATUS_TEXT, run_magic_drc
from orsum.signoff.spice import library_subckts, parse_subckts
from orsum.signoff.verdict import Verdict, term_passes

CASES = Path(__file__).parent / "cases" / "signoff"
# A clean KLayout report kept from a real run of the kit deck (its lyrdb format is XML): the stand-in
# klayout copies it to the report path the wrapper asks for.
KLAYOUT_CLEAN = "klayout_clean_report.xml"


def failed(terms: dict) -> set[str]:
    return {k for k, v in terms.items() if not term_passes(v)}


@pytest.fixture
def on_path(tmp_path, monkeypatch):
    """Folder put first on PATH: stand-in tools written there replace the real ones."""
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return folder


@pytest.fixture
def gds(tmp_path):
    """A GDS with the cells the kept reports name, each holding a shape (the wrappers' pre-check)."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in ("clean", "m1space_fail", "nfet"):
        lib.new_cell(name).add(gdstk.rectangle((0, 0), (2, 0.5), layer=68, datatype=20))
    path = tmp_path / "cells.gds"
    lib.write_gds(str(path))
    return path


# --- Netgen LVS: judge_netgen on kept reports ---------------------------------------------------------

NETGEN_OUT = CASES / "netgen_buf_match.out"
NETGEN_JSON = CASES / "netgen_buf_match.json"


def judge(out: Path = NETGEN_OUT, js: Path = NETGEN_JSON) -> tuple[dict, list[str]]:
    return judge_netgen(out, js, "buf", "buf")


def test_kept_netgen_match_passes_every_term():
    terms, messages = judge()
    assert not failed(terms), (terms, messages)
    assert terms["pins"] == 0 and terms["unattributed_marks"] == 0


def test_netgen_mark_outside_the_tables_fails_alone():
    # One '**Mismatch**' outside the summary and pin tables; the final line still reads a match and the
    # JSON is the matching run's: only unattributed_marks can stop it.
    terms, messages = judge(out=CASES / "netgen_buf_unattributed.out")
    assert failed(terms) == {"unattributed_marks"}, (terms, messages)
    assert terms["unattributed_marks"] == 1
    assert terms["final_match"] is True
    assert not Verdict.build("netgen-lvs", "buf", terms, messages).passed


def _pins_json(tmp_path: Path, first: list[str], second: list[str]) -> Path:
    data = json.loads(NETGEN_JSON.read_text())
    data[-1]["pins"] = [first, second]
    path = tmp_path / "pins.json"
    path.write_text(json.dumps(data))
    return path


def test_netgen_json_pin_lists_two_pins_differ_counts_two(tmp_path):
    # The report text is the matching run's (no pin marks), so the pins term comes from the JSON alone:
    # Netgen's form for two renamed pins (Z, W in the layout for Y, VSS in the schematic).
    terms, messages = judge(js=CASES / "netgen_buf_pins_two.json")
    assert failed(terms) == {"pins"}, (terms, messages)
    assert terms["pins"] == 2
    # The other order of the two lists counts the same.
    lists = json.loads((CASES / "netgen_buf_pins_two.json").read_text())[-1]["pins"]
    swapped, _ = judge(js=_pins_json(tmp_path, lists[1], lists[0]))
    assert swapped["pins"] == 2


@pytest.mark.parametrize("first,second,count", [
    (["A", "Y", "VDD", "VSS"], ["a", "y", "vdd", "vss"], 0),                   # names are case-blind
    (["A", "Z", "VDD", "VSS"], ["A", "(no matching pin)", "VDD", "VSS"], 1),
    (["A", "Y", "VDD"], ["A", "Y", "VDD", "VSS"], 1),                          # one list shorter
    (["A", "Y", "VDD", "VSS"], ["A", "Y"], 2),
])
def test_netgen_json_pin_count_is_per_pin(tmp_path, first, second, count):
    terms, _ = judge(js=_pins_json(tmp_path, first, second))
    assert terms["pins"] == count
    # Both orders of the two lists.
    assert judge(js=_pins_json(tmp_path, second, first))[0]["pins"] == count


def test_netgen_json_pins_not_two_lists_fails(tmp_path):
    data = json.loads(NETGEN_JSON.read_text())
    data[-1]["pins"] = ["A", "Y", "VDD", "VSS"]
    path = tmp_path / "flat.json"
    path.write_text(json.dumps(data))
    terms, _ = judge(js=path)
    assert failed(terms) == {"pins"} and terms["pins"] == 1


def test_netgen_truncated_text_report_fails(tmp_path):
    text = NETGEN_OUT.read_text()
    cut = tmp_path / "cut.out"
    cut.write_text(text[: len(text) // 2])
    terms, messages = judge(out=cut)
    assert terms["final_match"] is False
    assert not Verdict.build("netgen-lvs", "buf", terms, messages).passed


@pytest.mark.parametrize("garble", ["half", "not_a_list", "empty_list", "other_cell", "no_pins_section"])
def test_netgen_garbled_json_fails(tmp_path, garble):
    text = NETGEN_JSON.read_text()
    data = json.loads(text)
    bad = {
        "half": text[: len(text) // 2],
        "not_a_list": json.dumps({"name": ["buf", "buf"]}),
        "empty_list": "[]",
        "other_cell": json.dumps(data[:-1] + [{**data[-1], "name": ["bufx", "bufx"]}]),
        "no_pins_section": json.dumps(data[:-1] + [{k: v for k, v in data[-1].items() if k != "pins"}]),
    }[garble]
    path = tmp_path / "garbled.json"
    path.write_text(bad)
    terms, messages = judge(js=path)
    assert terms["report"] != "ok", garble
    assert failed(terms) == {"report"}, (garble, terms)
    assert not Verdict.build("netgen-lvs", "buf", terms, messages).passed


def test_netgen_missing_json_alone_fails(tmp_path):
    terms, _ = judge(js=tmp_path / "absent.json")
    assert terms["report"] != "ok"
    assert terms["final_match"] == "no report"


# --- Magic DRC: stand-in magic writing a kept report --------------------------------------------------

def stand_in_magic(folder: Path, report: Path | None, status: int, loaded: bool = True) -> None:
    """A magic that prints what drc.tcl prints, copies `report` to ORSUM_REPORT and exits with `status`."""
    lines = ['echo "ORSUM_LOADED $ORSUM_CELL"'] if loaded else []
    if report is not None:
        lines.append(f"cp '{report}' \"$ORSUM_REPORT\"")
    lines += [f'echo "ORSUM_STATUS {status} {STATUS_TEXT[status]}"', f"exit {status}"]
    stand_in_tool(folder, "magic", "\n".join(lines) + "\n")


def edited_report(tmp_path: Path, source: Path, old: str, new: str) -> Path:
    text = source.read_text()
    assert text.count(old) == 1, (source, old)
    path = tmp_path / f"edited_{source.name}"
    path.write_text(text.replace(old, new))
    return path


def test_kept_magic_report_with_matching_status_passes(on_path, gds, tmp_path):
    # The unchanged pair (clean report, status 0) passes, so each case below fails on what it changes.
    stand_in_magic(on_path, CASES / "magic_drc_clean.txt", 0)
    v = run_magic_drc(gds, "clean", tmp_path / "run")
    assert v.passed, (v.terms, v.messages)


def test_magic_clean_status_with_boxes_in_report_fails(on_path, gds, tmp_path):
    stand_in_magic(on_path, CASES / "magic_drc_m1space_fail.txt", 0)
    v = run_magic_drc(gds, "m1space_fail", tmp_path / "run")
    assert failed(v.terms) == {"boxes", "report_complete"}, (v.terms, v.messages)
    assert v.terms["boxes"] == 2
    assert any("disagrees with 2 boxes" in m for m in v.messages)


def test_magic_violation_status_without_boxes_fails(on_path, gds, tmp_path):
    stand_in_magic(on_path, CASES / "magic_drc_clean.txt", 1)
    v = run_magic_drc(gds, "clean", tmp_path / "run")
    assert failed(v.terms) == {"exit_status", "report_complete"}, (v.terms, v.messages)
    assert v.terms["boxes"] == 0
    assert any("disagrees with 0 boxes" in m for m in v.messages)


@pytest.mark.parametrize("with_report", [True, False])
def test_magic_status_7_output_missing_fails(on_path, gds, tmp_path, with_report):
    # Status 7 of the scripts' protocol (tcl/common.tcl): an expected output file was not written. Even
    # with a complete clean report on disk the script's own word is a failure.
    stand_in_magic(on_path, CASES / "magic_drc_clean.txt" if with_report else None, 7)
    v = run_magic_drc(gds, "clean", tmp_path / "run")
    assert not v.passed
    assert v.terms["exit_status"] == 7
    assert v.terms["style_full"] is False
    assert "script status 7: output missing" in v.messages
    if not with_report:
        assert v.terms["report_complete"] is False


def test_magic_report_naming_another_cell_fails_alone(on_path, gds, tmp_path):
    report = edited_report(tmp_path, CASES / "magic_drc_clean.txt", "cell\tclean\n", "cell\tother\n")
    stand_in_magic(on_path, report, 0)
    v = run_magic_drc(gds, "clean", tmp_path / "run")
    assert failed(v.terms) == {"cell_found"}, (v.terms, v.messages)
    assert "report names cell other" in v.messages


def test_magic_report_of_another_style_fails_alone(on_path, gds, tmp_path):
    report = edited_report(tmp_path, CASES / "magic_drc_clean.txt", "style\tdrc(full)\n", "style\tdrc(fast)\n")
    stand_in_magic(on_path, report, 0)
    v = run_magic_drc(gds, "clean", tmp_path / "run")
    assert failed(v.terms) == {"style_full"}, (v.terms, v.messages)


@pytest.mark.parametrize("garble", [("total\t2\nend\n", "total\t2\n"),                 # no end line
                                    ("total\t2\nend\n", ""),                           # cut before total
                                    ("box\t0\t99\t400\t100\n", "box\t0\t99\n"),        # short box line
                                    ("orsum-magic-drc\t1\n", "")])                    # no header
def test_magic_truncated_or_garbled_report_fails(on_path, gds, tmp_path, garble):
    report = edited_report(tmp_path, CASES / "magic_drc_m1space_fail.txt", *garble)
    stand_in_magic(on_path, report, 1)
    v = run_magic_drc(gds, "m1space_fail", tmp_path / "run")
    assert not v.passed
    assert v.terms["report_complete"] is False
    assert v.terms["boxes"] == "no readable report"


# --- KLayout: a report whose off-grid or floating-metal rules did not run ----------------------------

def lyrdb_without(tmp_path: Path, drop) -> Path:
    """The kept clean report with every rule category whose name `drop` accepts removed."""
    tree = ET.parse(CASES / KLAYOUT_CLEAN)
    cats = tree.getroot().find("categories")
    removed = [c for c in cats.findall("category") if drop(c.findtext("name"))]
    assert removed
    for cat in removed:
        cats.remove(cat)
    path = tmp_path / "report.lyrdb"
    tree.write(path, encoding="utf-8", xml_declaration=True)
    return path


def stand_in_klayout(folder: Path, report: Path) -> None:
    """A klayout that copies `report` to the path given as `-rd report=...` and exits 0."""
    stand_in_tool(folder, "klayout",
                  f'for a in "$@"; do case "$a" in report=*) cp \'{report}\' "${{a#report=}}";; esac; done\n'
                  "exit 0\n")


def test_kept_klayout_report_passes(on_path, gds, tmp_path):
    stand_in_klayout(on_path, CASES / KLAYOUT_CLEAN)
    v = run_klayout_drc(gds, "clean", tmp_path / "run")
    assert v.passed, (v.terms, v.messages)


def test_klayout_offgrid_not_run_fails_alone(on_path, gds, tmp_path):
    # As the deck writes it with offgrid off: no *_OFFGRID and no *_angle categories, nothing else missing.
    stand_in_klayout(on_path, lyrdb_without(tmp_path, lambda n: n.endswith(("_OFFGRID", "_angle"))))
    v = run_klayout_drc(gds, "clean", tmp_path / "run")
    assert failed(v.terms) == {"offgrid_ran"}, (v.terms, v.messages)
    assert v.terms["violations"] == 0


def test_klayout_floating_metal_not_run_fails_alone(on_path, gds, tmp_path):
    stand_in_klayout(on_path, lyrdb_without(tmp_path, lambda n: n in PROBES["floating_met_ran"]))
    v = run_klayout_drc(gds, "clean", tmp_path / "run")
    assert failed(v.terms) == {"floating_met_ran"}, (v.terms, v.messages)
    assert v.terms["violations"] == 0


@pytest.mark.parametrize("term,probe", [(t, p) for t in ("offgrid_ran", "floating_met_ran") for p in PROBES[t]])
def test_klayout_one_probe_missing_fails_its_term(tmp_path, term, probe):
    terms, messages = judge_lyrdb(lyrdb_without(tmp_path, lambda n: n == probe), "clean")
    assert failed(terms) == {term}, (terms, messages)


# --- Extraction: W or L the device check cannot read ------------------------------------------------

@pytest.fixture(scope="module")
def library():
    return library_subckts(model_library(), "tt")


def test_kept_extracted_nfet_passes_the_device_check(library):
    terms, messages, ports = check_netlist(CASES / "ext_nfet_lvs.spice", "nfet", library)
    assert not failed(terms), (terms, messages)
    assert ports == ("S", "D", "G", "B")


@pytest.mark.parametrize("case,param", [("ext_nfet_w_unparsed", "w"), ("ext_nfet_l_unparsed", "l")])
def test_unparseable_w_or_l_fails_alone(library, case, param):
    terms, messages, _ = check_netlist(CASES / f"{case}.spice", "nfet", library)
    assert failed(terms) == {"devices"}, (terms, messages)
    assert terms["devices"] == 1
    assert any(f" {param}=" in m and "is not a number" in m for m in messages), messages


def test_check_devices_reads_w_and_l_apart(library):
    # Both unreadable on one line: two problems, one per parameter.
    subs = parse_subckts(".subckt nfet S D G B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1,0 l={lmin}\n.ends\n")
    problems = check_devices(subs, library)
    assert len(problems) == 2
    assert any("w=1,0" in p for p in problems) and any("l={lmin}" in p for p in problems)


@pytest.mark.parametrize("line,missing", [
    ("X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.5 w=1", "l"),
    ("X0 D G S B sky130_fd_pr__nfet_01v8 l=0.15", "w"),
    ("X0 D G sky130_fd_pr__cap_mim_m3_1 l=10", "w"),
])
def test_a_kit_device_written_without_its_size_fails(library, line, missing):
    ports = "S D G B" if "nfet" in line else "D G"
    subs = parse_subckts(f".subckt c {ports}\n{line}\n.ends\n")
    problems = check_devices(subs, library)
    assert len(problems) == 1 and f"written without {missing}" in problems[0], problems


def test_a_fixed_width_resistor_needs_only_its_length(library):
    ok = parse_subckts(".subckt r A B S\nX0 A B S sky130_fd_pr__res_high_po_0p69 l=17\n.ends\n")
    assert check_devices(ok, library) == []
    bad = parse_subckts(".subckt r A B S\nX0 A B S sky130_fd_pr__res_high_po_0p69 m=1\n.ends\n")
    assert [p for p in check_devices(bad, library) if "written without l" in p]


def test_truncated_extracted_netlist_fails(library):
    terms, _, ports = check_netlist(CASES / "ext_nfet_truncated.spice", "nfet", library)
    assert terms["netlist"] != "ok" and terms["devices"] == "not checked"
    assert ports is None


def stand_in_extracting_magic(folder: Path, netlist: Path) -> None:
    """A magic that 'extracts' by copying `netlist` to ORSUM_OUT_LVS and ends with status 0."""
    stand_in_tool(folder, "magic",
                  'echo "ORSUM_LOADED $ORSUM_CELL"\n'
                  f"cp '{netlist}' \"$ORSUM_OUT_LVS\"\n"
                  'echo "ORSUM_STATUS 0 extracted"\nexit 0\n')


@pytest.mark.parametrize("case", ["ext_nfet_w_unparsed", "ext_nfet_l_unparsed"])
def test_extraction_with_unparseable_size_fails(on_path, gds, tmp_path, case):
    stand_in_extracting_magic(on_path, CASES / f"{case}.spice")
    e = extract(gds, "nfet", tmp_path / "run", views=("lvs",), load_check=False)
    assert e.verdict.terms["lvs_devices"] == 1
    assert e.verdict.terms["lvs_netlist"] == "ok"
    assert not e.verdict.passed
