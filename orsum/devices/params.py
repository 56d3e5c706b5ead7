"""Parameter checks shared by the device dataclasses; every error names the offending field."""
from __future__ import annotations

import dataclasses
import math
from typing import Any, Mapping, TypeVar

from orsum.pdk.sky130 import GRID_UM

T = TypeVar("T")


class ParameterError(ValueError):
    """A device or cell parameter is invalid; the message starts with the field's name."""

    def __init__(self, owner: str, field: str, message: str):
        self.field = field
        super().__init__(f"{owner}.{field}: {message}")


def on_grid(value: float, grid: float = GRID_UM) -> bool:
    steps = value / grid
    return math.isfinite(steps) and abs(steps - round(steps)) < 1e-6


def require_grid(owner: str, field: str, value: float) -> None:
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ParameterError(owner, field, f"must be a finite number, got {value!r}")
    if not on_grid(value):
        raise ParameterError(owner, field, f"{value} um is off the {GRID_UM * 1000:.0f} nm grid")


def require_min(owner: str, field: str, value: float, minimum: float, what: str) -> None:
    if value < minimum - 1e-9:
        raise ParameterError(owner, field, f"{value} um is below the kit's minimum {what} {minimum} um")


def require_int(owner: str, field: str, value: Any, minimum: int = 1) -> None:
    if not isinstance(value, int) or isinstance(value, bool) or value < minimum:
        raise ParameterError(owner, field, f"must be an integer >= {minimum}, got {value!r}")


def from_mapping(cls: type[T], values: Mapping[str, Any]) -> T:
    """Build a dataclass from a mapping, rejecting unknown fields by name (a typo is never ignored)."""
    known = {f.name for f in dataclasses.fields(cls)}  # type: ignore[arg-type]
    for key in values:
        if key not in known:
            raise ParameterError(cls.__name__, key, f"unknown field (known: {', '.join(sorted(known))})")
    return cls(**values)
