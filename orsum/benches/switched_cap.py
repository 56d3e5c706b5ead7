"""The C V f cross-check of the timing cells' supply current: the charge a cell draws from VDD in a frame is
about the sum, over its nets, of each net's capacitance times VDD times its rising transitions per frame.

    I_est = VDD f_frame sum_net C_net n_rise,net

- n_rise: rising transitions per frame of each net, counted in the schematic transient of the same corner
  (orsum.benches.timing writes them);
- C_net: the devices' own capacitance on the net (gate: C_ox W L + 2 C_ov W; drain/source: junction
  area and perimeter, zero bias) from the kit's tt model cards (combined library, nfet_01v8/pfet_01v8:
  toxe 4.148/4.23 nm, cgso 0.245/0.052 fF/um, cjs 1.35/0.741 fF/um^2, cjsws 0.037/0.099 fF/um), plus the
  bench's load on the cell's outputs, plus, for the extracted view, every capacitance the simulated R+C
  netlist puts on the net and on its resistor-network subnodes (<net>.n<k>, <net>.t<k>), to ground and
  coupling, each coupling counted whole for the switching net; the diffusion length beside a gate is
  taken as 0.285 um (the drawn end strip).
The R+C netlist's capacitance is the one the simulation saw. It holds about twice the C-only extraction's
on a logic cell's nets: Magic's extresist also moves every coupling capacitance to the substrate while
the coupling capacitor stays (Magic issue 550), so the R+C view is pessimistic; that is a defect of the
extraction, reported beside the figures, not corrected here.
Short-circuit current and the Miller doubling of couplings are left out, which is why the check is a
factor of 2 (the issue's), not a tight one. It compares with the measured average of the same frames.
"""
from __future__ import annotations

import re
from typing import Iterable, Mapping

from orsum.cells.netlist import Instance
from orsum.signoff.parasitics import pair_capacitance

EPS_OX = 3.9 * 8.854e-12
CARDS = {   # toxe (m), cgso (F/m), cjs (F/m^2), cjsws (F/m) from the combined library's tt cards
    "nfet": (4.148e-9, 2.449068e-10, 1.35e-3, 3.67354204e-11),
    "pfet": (4.23e-9, 5.248925e-11, 0.7408e-3, 9.888892e-11),
}
SD_LENGTH_M = 0.285e-6
RATIO_LIMITS = (0.5, 2.0)          # measured / estimated


def device_capacitance(instances: Iterable[Instance]) -> dict[str, float]:
    """Capacitance (F) each net sees from the devices on it (supplies left out)."""
    out: dict[str, float] = {}

    def add(net: str, c: float) -> None:
        if net not in ("VDD", "VSS"):
            out[net] = out.get(net, 0.0) + c

    for inst in instances:
        dev = inst.device
        toxe, cgso, cjs, cjsws = CARDS[dev.polarity]
        w, l = dev.w_um * 1e-6, dev.l_um * 1e-6
        add(inst.net("g"), EPS_OX / toxe * w * l + 2 * cgso * w)
        junction = cjs * w * SD_LENGTH_M + cjsws * 2 * SD_LENGTH_M * dev.nf
        add(inst.net("d"), junction + cgso * w)
        add(inst.net("s"), junction + cgso * w)
    return out


_SUBNODE = re.compile(r"\.[nt]\d+$", re.I)


def base_net(node: str) -> str:
    """The net a node of an R+C netlist belongs to: CKN.n3 and CKN.t0 are CKN's resistor-network nodes."""
    return _SUBNODE.sub("", node)


def wiring_capacitance(extracted: str, where: str = "extraction") -> dict[str, float]:
    """Capacitance (F) on each named net of an extracted netlist (C-only or R+C): the sum of every
    capacitor it or its resistor-network subnodes touch; a capacitor within one net counts once."""
    out: dict[str, float] = {}
    for (a, b), c in pair_capacitance(extracted, where).items():
        nets = {base_net(a), base_net(b)}
        for net in nets:
            out[net] = out.get(net, 0.0) + c
    return out


def estimated_current(rises_per_frame: Mapping[str, float], capacitance: Mapping[str, float], vdd: float,
                      f_frame: float) -> float:
    """VDD f_frame sum C n_rise over the nets whose activity was counted (names compared upper case)."""
    cap = {k.upper(): v for k, v in capacitance.items()}
    return vdd * f_frame * sum(cap.get(net.upper(), 0.0) * n for net, n in rises_per_frame.items())


def within(measured: float, estimated: float) -> bool:
    if estimated <= 0:
        return False
    lo, hi = RATIO_LIMITS
    return lo <= measured / estimated <= hi
