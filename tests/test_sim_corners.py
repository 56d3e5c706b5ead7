"""Simulation corners come from the specification (section 4), with the kit's combined library."""
from __future__ import annotations

import pytest

from orsum.pdk.sky130 import model_library
from orsum.sim.corners import CornerError, conditions, corner, corners, mc_runs
from orsum.spec.specification import load_specification


def test_corners_are_the_specification_corners():
    spec = load_specification()
    got = corners()
    assert [(c.name, c.models, c.temp_c, c.vdd) for c in got] == \
        [(c.name, c.models, c.temp_c, c.vdd_V) for c in spec.corners]
    assert [c.mc_models for c in got] == [c.models + spec.monte_carlo.section_suffix for c in spec.corners]


def test_corner_table_as_written_in_section_4():
    # Typical tt 27 C, slow extreme ss 125 C, fast extreme ff -40 C, all at 1.8 V, Monte Carlo on *_mm.
    got = {c.key: (c.models, c.mc_models, c.temp_c, c.vdd) for c in corners()}
    assert got == {"typical": ("tt", "tt_mm", 27.0, 1.8), "slow_extreme": ("ss", "ss_mm", 125.0, 1.8),
                   "fast_extreme": ("ff", "ff_mm", -40.0, 1.8)}


@pytest.mark.parametrize("which", ["typical", "tt", "tt_mm"])
def test_corner_lookup(which):
    assert corner(which).name == "typical"


@pytest.mark.parametrize("which", ["nokit", "sf", "", "Typical"])
def test_unknown_corner_raises(which):
    with pytest.raises(CornerError):
        corner(which)


def test_lib_line_uses_combined_library():
    c = corner("slow_extreme")
    assert c.lib_line() == f".lib {model_library()} ss"
    assert c.lib_line(monte_carlo=True) == f".lib {model_library()} ss_mm"
    assert "combined" in str(model_library())


def test_monte_carlo_counts_and_conditions():
    assert mc_runs("short") == 50 and mc_runs("full") == 200
    with pytest.raises(CornerError):
        mc_runs("medium")
    cond = conditions()
    assert (cond.load_F, cond.gain_Hz, cond.noise_Hz, cond.upper_confidence) == (0.5e-12, 100e3, 10e6, 0.95)
