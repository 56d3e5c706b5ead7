"""Netgen LVS wrapper: each term fails alone on a case built for it; the limits of the W/L tolerance
are tested on both sides; missing inputs, wrong cell names and black-boxed own cells fail.

Netgen runs in well under a second per case, so each case is one run, shared by its assertions.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from orsum.signoff.lvs import run_lvs

CASES = Path(__file__).parent / "cases" / "signoff"
SCH = CASES / "buf_sch.spice"
NETGEN_TERMS = ("final_match", "devices", "nets", "pins", "properties", "black_boxes")

pytestmark = pytest.mark.flow


@pytest.fixture(scope="module")
def run_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("lvs")


@pytest.fixture(scope="module")
def verdicts(run_dir):
    out = {}
    for lay in sorted(CASES.glob("buf_lay_*.spice")):
        name = lay.stem[len("buf_lay_"):]
        out[name] = run_lvs(lay, SCH, "buf", run_dir / name)
    return out


def only_failed(verdict, *expected):
    failed = set(verdict.failed_terms())
    assert not verdict.passed
    assert failed == set(expected), (failed, verdict.messages)


def test_match_passes_every_term(verdicts):
    v = verdicts["match"]
    assert v.passed, (v.terms, v.messages)
    for term in NETGEN_TERMS + ("port_order", "report", "exit_status"):
        assert term in v.terms
    assert v.report.is_file()


def test_device_missing_fails_devices(verdicts):
    v = verdicts["device_missing"]
    assert not v.passed
    assert v.terms["devices"] > 0
    assert v.terms["final_match"] is False


def test_net_changed_fails_nets_alone(verdicts):
    # Same device counts, one gate moved to another net: only the net term (and the final line) fail.
    only_failed(verdicts["net_changed"], "nets", "final_match")


@pytest.mark.parametrize("case", ["pin_missing", "pin_renamed"])
def test_pin_missing_or_renamed_fails_pins(verdicts, case):
    v = verdicts[case]
    # Devices and nets still match; the pin list (and so the port list) differs.
    only_failed(v, "pins", "final_match", "port_order")


def test_ports_swapped_passes_netgen_but_fails_port_order(verdicts):
    v = verdicts["ports_swapped"]
    for term in NETGEN_TERMS:
        assert v.terms[term] in (True, 0), (term, v.terms[term])
    only_failed(v, "port_order")


@pytest.mark.parametrize("case", ["w_past", "l_past"])
def test_property_just_past_tolerance_fails_alone(verdicts, case):
    only_failed(verdicts[case], "properties")


@pytest.mark.parametrize("case", ["w_inside", "l_inside"])
def test_property_just_inside_tolerance_passes(verdicts, case):
    v = verdicts[case]
    assert v.passed, (v.terms, v.messages)


# Netgen takes the W/L tolerance relative to the mean of the two values, |a - b| / ((a + b) / 2) <= 0.01,
# measured with Netgen 1.5.321 and the kit setup: against a schematic W = 4, 3.96019 fails and 3.96020
# passes, 4.04020 passes and 4.04021 fails, so the limits are 7.96/2.01 = 3.960199 and 8.04/1.99 = 4.040201
# (1 % of the nominal alone would put both at 3.96 and 4.04: then 3.960 would pass, not fail).
W4_PAST = ["w4_below_past", "w4_edge_below_past", "w4_edge_above_past"]
W4_INSIDE = ["w4_below_inside", "w4_above_inside", "w4_edge_below_inside", "w4_edge_above_inside"]


@pytest.mark.parametrize("case", W4_PAST)
def test_w4_just_past_tolerance_fails_alone(verdicts, case):
    only_failed(verdicts[case], "properties")


@pytest.mark.parametrize("case", W4_INSIDE)
def test_w4_just_inside_tolerance_passes(verdicts, case):
    v = verdicts[case]
    assert v.passed, (v.terms, v.messages)


@pytest.mark.parametrize("case,ok", [("w4_below_past", False), ("w4_edge_above_past", False),
                                     ("w4_below_inside", True), ("w4_above_inside", True)])
def test_w4_tolerance_is_the_same_with_sides_swapped(run_dir, case, ok):
    # The mean does not change when layout and schematic change places: neither does the verdict.
    v = run_lvs(SCH, CASES / f"buf_lay_{case}.spice", "buf", run_dir / f"swap_{case}")
    if ok:
        assert v.passed, (v.terms, v.messages)
    else:
        only_failed(v, "properties")


@pytest.mark.parametrize("case", ["w_past", "device_missing"])
def test_failure_does_not_depend_on_which_side_is_layout(run_dir, case):
    # Unequal inputs in the other order: the schematic as layout and the changed netlist as schematic.
    v = run_lvs(SCH, CASES / f"buf_lay_{case}.spice", "buf", run_dir / f"swap_{case}")
    assert not v.passed
    assert v.failed_terms()


def test_missing_layout_netlist_fails(run_dir):
    v = run_lvs(CASES / "no_such_netlist.spice", SCH, "buf", run_dir / "missing")
    assert not v.passed
    assert v.terms["layout_netlist"] != "ok"
    # Netgen itself exits 0 and writes no report: the report term must say so.
    assert v.terms["report"] != "ok"
    assert not v.report.exists()


def test_wrong_cell_name_fails(run_dir):
    v = run_lvs(CASES / "buf_lay_match.spice", SCH, "bufx", run_dir / "wrongcell")
    assert not v.passed
    assert v.terms["report"] != "ok"
    assert v.terms["final_match"] == "no report"


def test_same_file_on_both_sides_fails(run_dir):
    v = run_lvs(SCH, SCH, "buf", run_dir / "samefile")
    assert not v.passed
    assert v.terms["report"] != "ok"


def test_old_report_is_not_read_again(run_dir):
    # A passing run leaves a report; a following run on a missing file must not read it as its own.
    target = run_dir / "stale"
    assert run_lvs(CASES / "buf_lay_match.spice", SCH, "buf", target).passed
    v = run_lvs(CASES / "no_such_netlist.spice", SCH, "buf", target)
    assert not v.passed
    assert v.terms["report"] != "ok"


def test_own_cell_black_boxed_on_both_sides_fails(run_dir):
    # Netgen reports "Circuits match uniquely." here: only our black_boxes term stops it.
    v = run_lvs(CASES / "hbuf_bb_a.spice", CASES / "hbuf_bb_b.spice", "hbuf", run_dir / "bb_both")
    assert v.terms["final_match"] is True
    only_failed(v, "black_boxes")


def test_own_cell_black_boxed_on_one_side_fails(run_dir):
    v = run_lvs(CASES / "hbuf_bb_a.spice", CASES / "hbuf_sch.spice", "hbuf", run_dir / "bb_one")
    assert not v.passed
    assert v.terms["black_boxes"] == 1


def test_hierarchical_match_passes(run_dir, tmp_path):
    copy = tmp_path / "hbuf_lay.spice"
    copy.write_text((CASES / "hbuf_sch.spice").read_text())
    v = run_lvs(copy, CASES / "hbuf_sch.spice", "hbuf", run_dir / "hier")
    assert v.passed, (v.terms, v.messages)
