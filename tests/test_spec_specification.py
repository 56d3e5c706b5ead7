"""The specification parser: values equal the specification's, a garbled specification fails."""
from __future__ import annotations

import pytest

from orsum.spec import check
from orsum.spec.specification import (DEFAULT_SPEC, REPO_ROOT, SpecError, load_specification,
                                      parse_specification)

from cases.spec import records as R      # the case records (tests/cases/spec/records.py)

TEXT = DEFAULT_SPEC.read_text(encoding="utf-8")
SHARED = REPO_ROOT.parent / "shared" / "spec" / "channel-specification.md"


def test_copy_is_byte_identical_to_shared_specification():
    # CI runs in a clone beside ../shared; without the shared specification this check cannot run: fail.
    assert SHARED.is_file(), f"shared specification not found at {SHARED}"
    assert DEFAULT_SPEC.read_bytes() == SHARED.read_bytes()


def test_operating_point_equals_specification():
    op = load_specification().operating_point
    assert op.process == "sky130A"
    assert op.vdd_V == 1.8 and op.vss_V == 0.0
    assert op.prbs_n == 7 and op.prbs_polynomial == "x³ + x + 1"
    assert op.prbs_n_next == 15 and op.prbs_polynomial_next == "x⁴ + x³ + 1"
    assert op.channels_in_proof_system == 7
    assert op.f_clk_Hz == 140e6 and op.f_s_Hz == 20e6 and op.comparator_clock_Hz == 20e6
    assert op.load_F == 0.5e-12


def test_limits_equal_specification():
    spec = load_specification()
    want = {  # (sense, value in parsed unit, parsed unit, written unit, kind)
        "I_slice": ("≤", 1.5e-3, "A", "mA", "binding"),
        "A_v": ("≥", 20.0, "dB", "dB", "binding"),
        "f_3dB": ("≥", 20e6, "Hz", "MHz", "binding"),
        "v_n": ("≤", 15e-9, "V/√Hz", "nV/√Hz", "binding"),
        "σ_os": ("≤", 3e-3, "V", "mV", "binding"),
        "area": ("≤", 0.02, "mm²", "mm²", "binding"),
        "σ_os,cmp": ("measured and printed", None, None, None, "stretch"),
        "v_n,cmp": ("measured and printed", None, None, None, "stretch"),
    }
    got = {r.id: (r.limit.sense, r.limit.value, r.limit.unit, r.limit.unit_text, r.kind) for r in spec.rows}
    assert got == want
    assert spec.row("v_n").limit.at_Hz == 10e6
    assert spec.row("A_v").scope.at_Hz == 100e3
    for rid in ("I_slice", "A_v", "f_3dB", "v_n"):
        s = spec.row(rid).scope
        assert s.every_corner and not s.monte_carlo and not s.layout
    s = spec.row("σ_os").scope
    assert s.every_corner and s.monte_carlo and s.fixed_seed and not s.layout
    s = spec.row("area").scope
    assert s.layout and not s.every_corner


def test_corners_mc_and_extraction_equal_specification():
    spec = load_specification()
    assert [(c.name, c.models, c.temp_c, c.vdd_V) for c in spec.corners] == [
        (name, m, t, 1.8) for name, (m, t) in R.CORNERS.items()]
    assert R.CORNERS == {"typical": ("tt", 27.0), "slow extreme": ("ss", 125.0), "fast extreme": ("ff", -40.0)}
    mc = spec.monte_carlo
    assert (mc.section_suffix, mc.short_runs_min, mc.full_runs_min, mc.fixed_seed, mc.upper_confidence) == (
        "_mm", 50, 200, True, 0.95)
    assert spec.model_sections() == ("tt", "ss", "ff", "tt_mm", "ss_mm", "ff_mm")
    ex = spec.extraction
    assert ex.tool == "Magic" and ex.coupling_cthresh == 0.0 and ex.resistance and ex.interconnect == "nominal"
    # every process corner paired with the nominal-interconnect extraction, R+C gating, C-only beside
    assert ex.paired_corners == ("typical", "slow extreme", "fast extreme")
    assert ex.gating_views == ("extracted_rc",) and ex.reported_views == ("extracted_c",)
    assert spec.signoff_views == ("schematic", "extracted_rc")


def test_faults_proofs_inventory_equal_specification():
    spec = load_specification()
    assert [f.id for f in spec.faults] == ["F1", "F2", "F3", "F4", "F5", "D1", "D2"]
    assert spec.faults[0].caught_by == "specification check"
    assert [p.id for p in spec.proofs] == ["5.1", "5.2", "5.3", "5.4", "5.5"]
    inv = spec.inventory
    assert inv.cells == ("mixer/sampling switch network with its drivers", "averaging capacitor banks", "LFSR",
                         "frame timing", "baseband amplifier with bias", "StrongARM comparator", "channel slice")
    assert inv.benches == ("operating point/current", "AC gain and bandwidth", "noise", "offset Monte Carlo",
                           "transient cross-checks", "comparator offset and noise", "7-channel system")
    assert inv.proofs == ("5.1", "5.2", "5.3", "5.4", "5.5")
    assert inv.faults == ("F1", "F2", "F3", "F4", "F5", "D1", "D2")


def test_checks_use_the_parsed_limits_and_units():
    spec = load_specification()
    check.check_tables(spec)
    for row in spec.rows:
        fm = check.ROW_FIGURES[row.id]
        if row.limit.unit is not None:
            assert fm.unit == row.limit.unit


def test_check_reads_limit_from_specification_text():
    # the same 24 dB record passes at the specification's ≥ 20 dB and fails when the text says ≥ 25 dB,
    # so the check holds figures against the parsed text, not a number of its own
    recs = R.spine_records()
    spec = load_specification()
    assert check.check_cell(spec, "spine", recs).row("A_v").met
    harder = parse_specification(TEXT.replace("| ≥ 20 dB |", "| ≥ 25 dB |"))
    assert not check.check_cell(harder, "spine", recs).row("A_v").met


# ----------------------------------------------------------------------------------- garbled specification
SECTIONS = {"2": "## 2. Operating point", "3": "## 3. Specification table (channel slice at 1.8 V)",
            "4": "## 4. Corners, Monte Carlo and extraction", "5": "## 5. Proof of agreement",
            "7": "## 7. Faults the checks must catch (fixed list, run on every design)",
            "9": "## 9. Inventory (what \"built\" means)"}


@pytest.mark.parametrize("number", sorted(SECTIONS))
def test_missing_section_fails(number):
    heading = SECTIONS[number]
    assert heading in TEXT
    with pytest.raises(SpecError, match=f"section {number}"):
        parse_specification(TEXT.replace(heading, "Removed heading"))


GARBLE = {
    "row lost a column": ("| A_v | baseband amplifier differential voltage gain | ≥ 20 dB | binding |",
                          "| A_v | baseband amplifier differential voltage gain | ≥ 20 dB |"),
    "unparsed limit": ("| ≤ 1.5 mA |", "| at most 1.5 mA |"),
    "unknown unit": ("| ≤ 3 mV |", "| ≤ 3 mVolt |"),
    "unknown kind": ("| ≥ 20 MHz | binding |", "| ≥ 20 MHz | binding-ish |"),
    "unreadable conditions": ("| whole slice as laid out |", "| somewhere |"),
    "row without a line end": ("| v_n | baseband amplifier input-referred noise density | ≤ 15 nV/√Hz at 10 MHz | "
                               "binding | every corner |",
                               "| v_n | baseband amplifier input-referred noise density | ≤ 15 nV/√Hz at 10 MHz | "
                               "binding | every corner"),
    "stray table line": ("\nEvery binding row is met", "\n| stray |\nEvery binding row is met"),
    "unknown operating-point item": ("| amplifier load |", "| amplifier burden |"),
    "unreadable supply": ("VDD = 1.8 V", "VDD = one point eight"),
    "f_CLK not N x f_s": ("140 MHz for N = 7", "150 MHz for N = 7"),
    "unreadable temperature": ("| 125 °C |", "| hot |"),
    "corner table lost a column": ("| fast extreme | ff | −40 °C | 1.8 V |", "| fast extreme | ff | −40 °C |"),
    "MC run count unreadable": ("at least 50 runs", "some runs"),
    "extraction pairing unreadable": ("paired with every process corner above", "paired with some corners"),
    "C-only extraction not stated": ("The C-only extraction is reported beside it",
                                     "The C-only extraction is ignored"),
    "unparsed fault": ("| F4 spacing cut |", "| spacing cut |"),
    "inventory unreadable": ("Proofs: section 5 items 1–5.", "Proofs: some."),
    "schematic and extraction rule gone": ("Every binding row is met at schematic level", "Rows are met"),
    "duplicate row": ("| area | channel slice", "| A_v | channel slice"),
}


@pytest.mark.parametrize("name", sorted(GARBLE))
def test_garbled_specification_fails(name):
    old, new = GARBLE[name]
    assert TEXT.count(old) == 1, name
    with pytest.raises(SpecError):
        parse_specification(TEXT.replace(old, new))


def test_empty_and_missing_specification_fail(tmp_path):
    with pytest.raises(SpecError):
        parse_specification("")
    with pytest.raises(SpecError, match="not found"):
        load_specification(tmp_path / "nothing.md")
    bad = tmp_path / "latin1.md"
    bad.write_bytes(TEXT.encode("utf-8")[:200] + b"\xff\xfe")
    with pytest.raises(SpecError):
        load_specification(bad)


def test_truncated_specification_fails():
    with pytest.raises(SpecError):
        parse_specification(TEXT[: len(TEXT) // 2])


def test_limit_conversion_is_exact_at_the_limit():
    spec = load_specification()
    assert spec.row("I_slice").limit.value == 1.5e-3
    assert spec.row("v_n").limit.value == 15e-9
    assert spec.row("σ_os").limit.value == 3e-3
