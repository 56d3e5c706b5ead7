"""Checks every cell layout's tests share: pins (a pin-purpose rectangle with its label over it, at the
boundary's edge; the supplies as full-width met1 rails) and the 5 nm grid."""
from __future__ import annotations

from orsum.cells.layout_result import CellLayout
from orsum.pdk import layers as R


def assert_pins_at_the_edges(layout: CellLayout) -> None:
    bx0, by0, bx1, by1 = layout.boundary
    labels = {(lab.text, lab.layer, lab.texttype): lab.origin for lab in layout.cell.labels}
    for port, shapes in layout.pins.items():
        assert len(shapes) == 1
        metal, (x0, y0, x1, y1) = shapes[0]
        assert metal in R.ROUTING_LAYERS
        pin = R.pin_layer(metal)
        assert any((p.layer, p.datatype) == pin.spec and
                   tuple(round(v, 4) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
                   == tuple(round(v, 4) for v in (x0, y0, x1, y1))
                   for p in layout.cell.polygons), f"{port}: no {metal}.pin rectangle"
        lab = R.label_layer(metal)
        ox, oy = labels[(port, lab.layer, lab.datatype)]
        assert x0 < ox < x1 and y0 < oy < y1, f"{port}: label not over its pin"
        assert min(abs(x0 - bx0), abs(x1 - bx1), abs(y0 - by0), abs(y1 - by1)) < 1e-9, f"{port} not at an edge"
    # supply pins: full-width met1 rails, at least 0.9 um wide, on the top (VDD) and bottom (VSS) edges
    for port, edge in (("VDD", by1), ("VSS", by0)):
        metal, (x0, y0, x1, y1) = layout.pins[port][0]
        assert metal == "met1" and (x0, x1) == (bx0, bx1) and y1 - y0 >= 0.9 - 1e-9 and edge in (y0, y1)


def assert_on_grid(layout: CellLayout) -> None:
    def on(v: float) -> bool:
        return abs(v * 1000 / 5 - round(v * 1000 / 5)) < 1e-6
    for poly in layout.cell.polygons:
        assert all(on(x) and on(y) for x, y in poly.points), poly.bounding_box()
    for lab in layout.cell.labels:
        assert on(lab.origin[0]) and on(lab.origin[1]), lab.text
