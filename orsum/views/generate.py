"""`make views CELL=<name>`: write a cell's SPICE, GDS and LEF views from its one dataclass.

Every view is rendered in memory first and only then moved into place (atomically, one by one), so a
generator error leaves the previous views untouched and never a half-written file.

  python3 -m orsum.views.generate --cell spine --out build/spine
"""
from __future__ import annotations

import argparse
import os
import tempfile
from pathlib import Path
from typing import Sequence

from orsum.cells.registry import cell_by_name, layout_by_name
from orsum.views.atomic import write_all_atomic
from orsum.views.lef import LefPin, write_lef


def render(cell_name: str) -> dict[str, str | bytes]:
    """All views of a cell as file name -> contents (nothing is written here)."""
    cell = cell_by_name(cell_name)
    drawn = layout_by_name(cell_name)(cell)
    if tuple(drawn.ports) != tuple(cell.ports):
        raise ValueError(f"{cell.name}: layout port order {drawn.ports} differs from the schematic's {cell.ports}")
    # Move the boundary's lower-left corner to 0,0 so the GDS structure, the LEF macro and a placer share one
    # origin (LEF ORIGIN 0 0, FOREIGN at 0 0).
    dx, dy = -drawn.boundary[0], -drawn.boundary[1]
    for polygon in drawn.cell.polygons:
        polygon.translate(dx, dy)
    for label in drawn.cell.labels:
        label.origin = (label.origin[0] + dx, label.origin[1] + dy)
    pins = [LefPin(port, *cell.port_kinds[port], shapes=tuple((layer, _shift(r, dx, dy)) for layer, r in drawn.pins[port]))
            for port in cell.ports]
    obstructions = sorted((layer, _shift(r, dx, dy)) for layer, r in drawn.obstructions.items())
    lef = write_lef(cell.name, _shift(drawn.boundary, dx, dy), pins, obstructions)
    return {f"{cell.name}.spice": cell.spice(), f"{cell.name}.gds": _gds_bytes(drawn.library()),
            f"{cell.name}.lef": lef}


def _shift(r, dx: float, dy: float) -> tuple[float, float, float, float]:
    # Round to the 5 nm grid's nanometre digits so a shift never adds float noise to the LEF.
    return tuple(round(v + d, 6) for v, d in zip(r, (dx, dy, dx, dy)))  # type: ignore[return-value]


def _gds_bytes(library) -> bytes:
    # gdstk writes to a path only; write into a private temporary file and read it back.
    fd, tmp = tempfile.mkstemp(suffix=".gds")
    os.close(fd)
    try:
        library.write_gds(tmp)
        return Path(tmp).read_bytes()
    finally:
        Path(tmp).unlink(missing_ok=True)


def main(argv: Sequence[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m orsum.views.generate", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True, type=Path)
    args = ap.parse_args(argv)
    views = render(args.cell)
    for path in write_all_atomic({args.out / name: data for name, data in views.items()}):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
