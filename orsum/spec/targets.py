"""Design targets of the project's own cells: figures the design aims at with margin, beyond the
specification's limits. They are printed in a cell's datasheet with the worst measured figure per view and
gate nothing; a target missed is printed as missed with its figure. The specification's limits live in
the specification alone (orsum.spec.specification); nothing here eases or replaces one.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Sequence

from orsum.pdk.sky130 import JUDGED_LIBRARY
from orsum.sim.results import BenchResult


@dataclass(frozen=True)
class Target:
    label: str
    bench: str
    key: str
    sense: str          # "min": the figure must be at least value; "max": at most value
    value: float
    unit: str           # display unit
    scale: float        # figure (SI) -> display unit
    why: str = ""

    def __post_init__(self) -> None:
        if self.sense not in ("min", "max"):
            raise ValueError(f"target {self.label}: sense must be 'min' or 'max', got {self.sense!r}")

    def met(self, value: float) -> bool:
        return value >= self.value if self.sense == "min" else value <= self.value

    def worst(self, values: Sequence[float]) -> float:
        """The least value for a 'min' target, the greatest for a 'max' target."""
        if not values:
            raise ValueError(f"target {self.label}: no values")
        return min(values) if self.sense == "min" else max(values)

    def text(self) -> str:
        return f"{'≥' if self.sense == 'min' else '≤'} {self.value * self.scale:g} {self.unit}"


# The amplifier's targets: at the worst corner after R+C extraction, with the comparator's own netlist as
# the load (the issue that introduced the amplifier cell set them for margin over the specification).
TARGETS: dict[str, tuple[Target, ...]] = {
    "amplifier": (
        Target("A_v", "ac", "A_v_dB", "min", 21.0, "dB", 1.0, "1 dB over the specification's 20 dB"),
        Target("f_3dB", "ac", "f_3dB_Hz", "min", 30e6, "MHz", 1e-6, "1.5x the specification's 20 MHz"),
        Target("v_n at 10 MHz", "noise", "v_n_V_per_rtHz", "max", 5e-9, "nV/√Hz", 1e9,
               "a third of the specification's 15 nV/√Hz, leaving room for the sampling switches"),
        Target("σ_os upper bound (amplifier alone)", "mc", "sigma_os_upper95_V", "max", 2e-3, "mV", 1e3,
               "two thirds of the slice's 3 mV, leaving room for the switches and capacitors"),
        Target("supply current", "op", "I_supply_A", "max", 0.6e-3, "mA", 1e3,
               "the amplifier's share of the slice's 1.5 mA"),
        Target("input capacitance per side", "ac", "C_in_side_F", "max", 0.6e-12, "pF", 1e12,
               "it shares charge with the capacitor bank's N sampling capacitors"),
    ),
}


@dataclass(frozen=True)
class TargetResult:
    target: Target
    view: str
    worst: float | None           # None: no record of the target's bench at this view
    corner: str | None
    record: BenchResult | None

    @property
    def status(self) -> str:
        if self.worst is None:
            return "not measured"
        return "met" if self.target.met(self.worst) else "MISSED"


def judge(cell: str, records: Sequence[BenchResult], views: Sequence[str]) -> list[TargetResult]:
    """Each target's worst figure per view over every corner's judged-library record of its bench."""
    out = []
    for t in TARGETS.get(cell, ()):
        for view in views:
            recs = [r for r in records if r.cell == cell and r.run.bench == t.bench and r.run.view == view
                    and t.key in r.figures and r.run.library == JUDGED_LIBRARY]
            if not recs:
                out.append(TargetResult(t, view, None, None, None))
                continue
            value = t.worst([r.figures[t.key] for r in recs])
            rec = next(r for r in recs if r.figures[t.key] == value)
            out.append(TargetResult(t, view, value, rec.run.corner, rec))
    return out
