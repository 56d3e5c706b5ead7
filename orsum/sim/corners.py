"""Simulation corners and Monte Carlo settings, read from the specification (section 4).

Nothing is restated here: corner names, model sections, temperatures, supply, the Monte Carlo section
suffix and run counts, and the bench conditions (amplifier load of section 2, the frequencies named in
the rows of section 3) all come from orsum.spec.specification, which parses the specification's copy.
A specification that cannot be read raises; there is no fallback table.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from orsum.pdk.sky130 import JUDGED_LIBRARY, model_library
from orsum.spec.specification import Specification, load_specification


class CornerError(RuntimeError):
    """A corner or Monte Carlo form the specification does not define."""


@dataclass(frozen=True)
class SimCorner:
    name: str           # the specification's corner name: typical, slow extreme, fast extreme
    models: str         # model section of the combined library: tt, ss, ff
    mc_models: str      # local-mismatch section: tt_mm, ss_mm, ff_mm
    temp_c: float
    vdd: float

    @property
    def key(self) -> str:
        """File-name form of the name: typical, slow_extreme, fast_extreme."""
        return re.sub(r"[^a-z0-9]+", "_", self.name.lower()).strip("_")

    def lib_line(self, monte_carlo: bool = False, library: str = JUDGED_LIBRARY) -> str:
        """`.lib` line of this corner from a model library of the kit (path inside sky130A/)."""
        return f".lib {model_library(library)} {self.mc_models if monte_carlo else self.models}"


@dataclass(frozen=True)
class Conditions:
    """Bench conditions the specification states (sections 2 and 3)."""
    load_F: float           # amplifier load from each output to VSS (section 2)
    gain_Hz: float          # frequency of the A_v row (section 3)
    noise_Hz: float         # frequency of the v_n limit (section 3)
    mc_short_runs: int      # Monte Carlo short form (CI), at least
    mc_full_runs: int       # Monte Carlo full form, at least
    upper_confidence: float  # the sigma's upper confidence bound (e.g. 0.95)


@lru_cache(maxsize=4)
def _spec(path: str | None) -> Specification:
    return load_specification(path)


def specification(path: Path | str | None = None) -> Specification:
    return _spec(None if path is None else str(path))


def corners(spec_path: Path | str | None = None) -> tuple[SimCorner, ...]:
    spec = specification(spec_path)
    suffix = spec.monte_carlo.section_suffix
    return tuple(SimCorner(name=c.name, models=c.models, mc_models=c.models + suffix, temp_c=c.temp_c,
                           vdd=c.vdd_V) for c in spec.corners)


def corner(which: str, spec_path: Path | str | None = None) -> SimCorner:
    """A corner by its name, file-name key or model section (plain or Monte Carlo)."""
    for c in corners(spec_path):
        if which in (c.name, c.key, c.models, c.mc_models):
            return c
    known = ", ".join(f"{c.name} ({c.models})" for c in corners(spec_path))
    raise CornerError(f"no corner {which!r} in the specification (known: {known})")


def conditions(spec_path: Path | str | None = None) -> Conditions:
    spec = specification(spec_path)
    a_v = spec.row("A_v").scope.at_Hz
    v_n = spec.row("v_n").limit.at_Hz
    if a_v is None or v_n is None:
        raise CornerError("the specification's A_v or v_n row names no frequency")
    mc = spec.monte_carlo
    return Conditions(load_F=spec.operating_point.load_F, gain_Hz=a_v, noise_Hz=v_n,
                      mc_short_runs=mc.short_runs_min, mc_full_runs=mc.full_runs_min,
                      upper_confidence=mc.upper_confidence)


def mc_runs(form: str = "short", spec_path: Path | str | None = None) -> int:
    cond = conditions(spec_path)
    if form == "short":
        return cond.mc_short_runs
    if form == "full":
        return cond.mc_full_runs
    raise CornerError(f"Monte Carlo form {form!r} is neither 'short' nor 'full'")
