"""The one record every bench writes and the specification check reads.

A record names the run that made it (bench, corner, seed, commit, view), so each datasheet figure can
say where it came from. Reading a record that is missing, empty, truncated or lacks a key is an error.
"""
from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Any

from orsum.views.atomic import write_atomic

VIEWS = ("schematic", "extracted_rc", "extracted_c", "layout")


class ResultError(RuntimeError):
    """A bench result cannot be read or is incomplete; never treated as a pass or a zero."""


@dataclass(frozen=True)
class Run:
    bench: str
    corner: str          # corner name of the specification (typical, slow extreme, fast extreme)
    models: str          # model section used (tt, ss, ff, tt_mm, ...)
    temp_c: float
    vdd: float
    view: str            # schematic | extracted_rc | extracted_c | layout
    seed: int | None     # Monte Carlo / noise seed, None when the bench draws nothing
    runs: int            # number of simulator runs behind the figures (Monte Carlo count)
    commit: str          # git commit of the sources (with '+dirty' when the tree had changes)
    library: str         # model library inside the kit (libs.tech/...), "-" for a layout record

    def label(self) -> str:
        seed = "-" if self.seed is None else str(self.seed)
        return (f"bench={self.bench} corner={self.corner} ({self.models}, {self.temp_c:g} C) "
                f"view={self.view} library={self.library} seed={seed} runs={self.runs} commit={self.commit}")


@dataclass(frozen=True)
class BenchResult:
    cell: str
    run: Run
    figures: dict[str, float] = field(default_factory=dict)
    units: dict[str, str] = field(default_factory=dict)

    def __post_init__(self) -> None:
        if self.run.view not in VIEWS:
            raise ResultError(f"unknown view {self.run.view!r}")
        for key, value in self.figures.items():
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ResultError(f"{self.cell}/{self.run.bench}/{self.run.corner}: figure {key} is {value!r}")

    def require(self, *keys: str) -> None:
        missing = [k for k in keys if k not in self.figures]
        if missing:
            raise ResultError(f"{self.cell}/{self.run.bench}/{self.run.corner}/{self.run.view}: "
                              f"missing figures {missing}")

    def to_json(self) -> str:
        return json.dumps(asdict(self), indent=1, sort_keys=True)

    def write(self, path: Path) -> Path:
        return write_atomic(path, self.to_json() + "\n")

    @classmethod
    def read(cls, path: Path) -> "BenchResult":
        path = Path(path)
        if not path.is_file():
            raise ResultError(f"missing result file {path}")
        text = path.read_text()
        if not text.strip():
            raise ResultError(f"empty result file {path}")
        try:
            data: dict[str, Any] = json.loads(text)
            run = Run(**data["run"])
            return cls(cell=data["cell"], run=run, figures=dict(data["figures"]), units=dict(data["units"]))
        except (json.JSONDecodeError, KeyError, TypeError) as exc:
            raise ResultError(f"garbled result file {path}: {exc}") from exc
