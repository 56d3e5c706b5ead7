"""The project's design targets (orsum.spec.targets): worst per view, both senses, both orders."""
from __future__ import annotations

import dataclasses

import pytest

from orsum.pdk.sky130 import BESIDE_LIBRARY, JUDGED_LIBRARY
from orsum.sim.results import BenchResult, Run
from orsum.spec.targets import TARGETS, Target, judge


def rec(bench: str, corner: str, view: str, figures: dict, library: str = JUDGED_LIBRARY) -> BenchResult:
    run = Run(bench=bench, corner=corner, models="tt", temp_c=27.0, vdd=1.8, view=view, seed=None, runs=1,
              commit="c", library=library)
    return BenchResult(cell="amplifier", run=run, figures=figures, units={})


def _target(label: str) -> Target:
    (t,) = [t for t in TARGETS["amplifier"] if t.label == label]
    return t


@pytest.mark.parametrize("order", [1, -1])
def test_min_target_takes_the_least_and_max_target_the_greatest(order):
    recs = [rec("ac", "typical", "schematic", {"A_v_dB": 22.0, "C_in_side_F": 0.4e-12}),
            rec("ac", "slow extreme", "schematic", {"A_v_dB": 20.5, "C_in_side_F": 0.7e-12})][::order]
    got = {r.target.label: r for r in judge("amplifier", recs, ("schematic",))}
    assert got["A_v"].worst == 20.5 and got["A_v"].corner == "slow extreme" and got["A_v"].status == "MISSED"
    cin = got["input capacitance per side"]
    assert cin.worst == 0.7e-12 and cin.corner == "slow extreme" and cin.status == "MISSED"


@pytest.mark.parametrize("label,just_in,just_out", [
    ("A_v", 21.0, 20.999), ("f_3dB", 30e6, 29.99e6), ("v_n at 10 MHz", 5e-9, 5.001e-9),
    ("supply current", 0.6e-3, 0.6001e-3), ("input capacitance per side", 0.6e-12, 0.6001e-12),
    ("σ_os upper bound (amplifier alone)", 2e-3, 2.0001e-3)])
def test_each_target_at_and_just_past_its_value(label, just_in, just_out):
    t = _target(label)
    assert t.met(just_in) and not t.met(just_out)


def test_a_view_without_records_is_not_measured_and_the_other_library_is_not_read():
    recs = [rec("noise", "typical", "schematic", {"v_n_V_per_rtHz": 1e-9}, library=BESIDE_LIBRARY)]
    got = [r for r in judge("amplifier", recs, ("schematic", "extracted_rc")) if r.target.bench == "noise"]
    assert [r.status for r in got] == ["not measured", "not measured"]


def test_sense_must_be_named():
    with pytest.raises(ValueError):
        dataclasses.replace(_target("A_v"), sense="at least")
