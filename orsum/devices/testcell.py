"""One device alone in a cell, with its taps, pins and a prBoundary: what DRC, extraction and LVS of a
single device run on.

A MOSFET gets its own body tap (p+ for an nfet, n+ inside the n-well for a pfet: LU.2/LU.3 and nwell.4
ask for a tap near every diffusion and in every n-well) and met1 pins D, G, S, B. A MIM capacitor gets
pins TOP (met4) and BOT (met3, on the plate's tab). The boundary is the drawing's bounding box plus a
margin on every side.
"""
from __future__ import annotations

from orsum.devices.mim import MimCap
from orsum.devices.mim_layout import MimLayout, draw_mim
from orsum.devices.mosfet import Mosfet
from orsum.devices.mosfet_layout import MosfetLayout, draw_mosfet
from orsum.layout.builder import Builder
from orsum.layout.geometry import Rect

BOUNDARY_MARGIN_NM = 300
MOSFET_PORTS = ("D", "G", "S", "B")   # the order of Mosfet.spice(d, g, s, b)
MIM_PORTS = ("TOP", "BOT")            # the order of MimCap.spice(top, bottom)


def _close(b: Builder) -> None:
    bb = b.bbox()
    m = BOUNDARY_MARGIN_NM
    b.set_boundary(Rect("prBoundary", bb.x0 - m, bb.y0 - m, bb.x1 + m, bb.y1 + m, "prBoundary"))


def mosfet_test_cell(dev: Mosfet, cell_name: str | None = None) -> tuple[Builder, MosfetLayout]:
    b = Builder(cell_name or dev.name)
    lay = draw_mosfet(b, dev, body_tap=True)
    for port in MOSFET_PORTS:
        b.pin("met1", lay.terminals[port], port)
    _close(b)
    return b, lay


def mim_test_cell(cap: MimCap, cell_name: str | None = None) -> tuple[Builder, MimLayout]:
    b = Builder(cell_name or cap.name)
    lay = draw_mim(b, cap)
    b.pin("met4", lay.terminals["TOP"], "TOP")
    b.pin("met3", lay.terminals["BOT"], "BOT")
    _close(b)
    return b, lay


def schematic(dev: Mosfet | MimCap, cell_name: str) -> str:
    """The device's own SPICE line inside a .subckt whose ports are the test cell's pins, in order."""
    if isinstance(dev, Mosfet):
        ports, line = MOSFET_PORTS, dev.spice(*MOSFET_PORTS)
    else:
        ports, line = MIM_PORTS, dev.spice(*MIM_PORTS)
    return f".subckt {cell_name} {' '.join(ports)}\n{line}\n.ends\n"


RING_CLEARANCE_NM = 300  # device bbox (implants, NPC, well included) to the ring's tap: > nsd.5a, met1.2, licon.9


def mosfet_ring_cell(dev: Mosfet, cell_name: str | None = None) -> tuple[Builder, MosfetLayout]:
    """The device without its own tap, inside a guard ring of its body type (p+ ring for an nfet; n+
    ring in one n-well with the device for a pfet); the ring's met1 is the B pin."""
    from orsum.layout.taps import guard_ring

    b = Builder(cell_name or dev.name)
    lay = draw_mosfet(b, dev, body_tap=False)
    c = RING_CLEARANCE_NM
    inner = Rect("bbox", lay.bbox.x0 - c, lay.bbox.y0 - c, lay.bbox.x1 + c, lay.bbox.y1 + c, "ring inner")
    p = dev.polarity == "pfet"
    strips = guard_ring(b, "n" if p else "p", inner, f"{b.name}.ring", own_well=p)
    if p:
        outer = b.bbox(("nwell",))
        b.box("nwell", outer.x0, outer.y0, outer.x1, outer.y1, f"{b.name}.ring.nwell")
    for port in ("D", "G", "S"):
        b.pin("met1", lay.terminals[port], port)
    b.pin("met1", strips[0].met1, "B")
    _close(b)
    return b, lay
