"""The clocked supply-current bench (orsum.benches.frames): whole-frame averaging and its cross-check."""
from __future__ import annotations

import numpy as np
import pytest

from orsum.benches import frames
from orsum.benches.crosscheck import compare
from orsum.sim.ngspice import SimError


def record(t_end: float, step: float, current) -> dict[str, np.ndarray]:
    t = np.arange(0.0, t_end + step / 2, step)
    return {"time": t, "i(vdd)": -np.asarray(current(t), dtype=float)}


def test_average_is_over_whole_frames_only():
    # 1 mA before t0, 2 mA inside [t0, t1): only the inside counts.
    data = record(3e-7, 1e-10, lambda t: np.where(t < 1e-7, 1e-3, 2e-3))
    assert frames.average_current(data, 1e-7, 3e-7) == pytest.approx(2e-3, rel=1e-9)


def test_average_of_a_clocked_ripple_is_its_mean():
    f = 140e6
    data = record(3e-7, 1 / f / 100, lambda t: 1e-3 + 0.5e-3 * np.sin(2 * np.pi * f * t))
    assert frames.average_current(data, 1e-7, 1e-7 + 28 / f) == pytest.approx(1e-3, rel=1e-3)


def test_supply_sense_is_current_delivered_by_vdd():
    # ngspice reports i(vdd) negative when VDD delivers current; the figure must come out positive.
    data = record(2e-7, 1e-10, lambda t: np.full_like(t, 1e-3))
    assert frames.average_current(data, 0.5e-7, 1.5e-7) > 0


@pytest.mark.parametrize("t_end", [1.5e-7, 2.5e-7])
def test_short_record_fails(t_end):
    data = record(t_end, 1e-10, lambda t: np.full_like(t, 1e-3))
    with pytest.raises(SimError):
        frames.average_current(data, 1e-7, 3e-7)


@pytest.mark.parametrize("measured,ok", [(1.0e-3, True), (1.049e-3, True), (0.953e-3, True),
                                         (1.051e-3, False), (0.951e-3, False), (2e-3, False), (0.5e-3, False),
                                         (-1e-3, False)])
def test_crosscheck_tolerance_both_sides(measured, ok):
    assert compare("I", measured, 1e-3, frames.CURRENT_MAX_RATIO).passed == ok
    assert compare("I", 1e-3, measured, frames.CURRENT_MAX_RATIO).passed == ok
