"""The baseband amplifier: a cascoded, resistively loaded NMOS pair whose bias is made inside from VDD.

Topology (one side; the other mirrors it):
  INP -> gate of MIP (nfet input pair, source TAIL), drain XP
  XP  -> source of MCP (nfet cascode, gate VCAS), drain OUTN --[RLP: res_high_po]-- VDD
  TAIL --[MT: nfet tail]-- VSS, gate BIAS
  VDD --[RB1: res_high_po]-- VCAS --[RB2: res_high_po]-- BIAS = diode MB to VSS  (one branch for both biases)
v(OUTP) - v(OUTN) = +A_v (v(INP) - v(INN)): INP raises the current of MIP and pulls OUTN down.

Why this shape (the spine's resistively loaded NMOS pair and resistor-referenced bias, kept; a cascode added):
- NMOS input pair: the input common mode is 0.9 V (the reset level of the capacitor banks), too low for a
  pfet_01v8 pair with its tail (the spine's "Why this shape"; the measured probe "How low the baseband
  amplifier's noise can go in sky130A": a PMOS pair there works only at L = 0.15, its tail in triode and a
  common-mode loop setting the current).
- Poly-resistor loads, no common-mode loop: the output common mode is VDD - I*RL with I = (VDD - V_GS,MB)/RB
  times the mirror ratio, so I*RL tracks RL/RB and the output common mode and the gain
  A_v = (g_m/I)*(I*RL) hold over the corners with nothing to stabilise. A current-reuse pair reached lower
  noise in the probe but needs a common-mode loop (7-10 degrees of phase margin without added MIMs), has
  about 1 dB of gain margin at ff (PMOS r_o) and let the output common mode fall to 0.65 V at ff, below what
  an NMOS-input StrongARM comparator wants: robustness was chosen over the last nanovolt.
- The cascode MC instead of neutralisation: without it (same sizes and bias) the Miller capacitance of the
  wide pair put C_in at 1.08-1.19 pF and the pair's own output resistance (g_m/g_ds 9-15 at L = 0.15)
  held A_v to 18.8-19.2 dB. With it C_in is mostly gate-source capacitance (a cascode of half or twice
  the width moved C_in by under 2 %) and the input conductance stays positive from 100 kHz to 10 GHz at
  every corner (neutralisation made it negative above ~100 MHz in the probe).
- One bias branch: VCAS is a tap of the bias resistor string, V_GS,MB + I_B*RB2, so it follows the
  devices' gate-source voltage over the corners with no second branch; RB1 = RB2 puts it mid-way between
  V_GS,MB and VDD. Tail and bias noise are common mode and cancel in v(OUTP, OUTN).

Sizes and their reasons (ngspice-45, combined model library; load 0.5 pF plus a pair of nfet_01v8 gates
W 4 / L 0.15 from each output to VSS; input common mode 0.9 V; tt 27 C, ss 125 C, ff -40 C; VDD 1.8 V;
noise is the .noise density of v(OUTP, OUTN) at 10 MHz referred to one differential source; C_in per side
from the .ac input current at 1 MHz with the input driven differentially):
- Input pair 352/0.15 (44 fingers of 8 um), in weak inversion (g_m/I_D 18-23). L = 0.15 gives the least
  noise for a given C_in: at the same bias, 256/0.25 measured 5.05 nV/rtHz at ss with C_in 498 fF against
  4.71 nV/rtHz and 495 fF here. The width is the noise/C_in trade: 352 gives 4.71 nV/rtHz at ss (the
  worst corner; 96 % of the noise power from the pair, 37 % of that flicker; 3 % from the loads) and C_in
  495 fF at ss (525 at tt, 546 at ff); 384 gave 4.62 nV/rtHz but C_in 594 fF at ff.
- Tail 0.49-0.52 mA from MT 160/0.5 mirroring MB 8/0.5 (1:20, fingers of 8 um) fed by RB1 + RB2
  (0.35 x 18.15 um each, I_B 28 uA): supply current 0.519-0.553 mA over the corners. L = 0.5 and the
  wide mirror keep V_GS,MB at 0.70-0.73 V, so the tail stays saturated with the 0.22-0.27 V that the
  input common mode leaves it (V_DS - V_DSAT >= 0.12 V at every corner; >= 0.08 V at 0.85 V input
  common mode).
- Loads 1.41 x 12 um (about 3.3 kOhm): a 0.8 V drop puts the output common mode at 0.96-1.07 V (for the
  NMOS-input comparator) and A_v at 22.54-22.76 dB. At 1.41 um width their mismatch (2.06 %*um over the
  root of the area: 0.50 %) refers to 0.31-0.38 mV at the input, under the pair's 0.9 mV (the kit's
  mismatch expression at L = 0.15); the measured offset sigma is 1.16 mV at tt (50 local-mismatch runs).
  f_3dB is 92-104 MHz, set by RL and the load.
- Cascode 128/0.15 (16 fingers of 8 um): with VCAS at 1.25-1.27 V it leaves the pair V_DS 0.26-0.31 V and
  itself 0.43-0.54 V at the output common mode.
- Static +-1 % linear range +-19.6 mV (ff) to +-23.6 mV (tt). It is tied to the gain through the load
  drop: for a resistively loaded pair, A_v times the linear range grows with I*RL, so +-50 mV at 21 dB
  would need a drop of about 2 V, more than the supply; widening it needs current-source loads (noise, a
  common-mode loop) or degeneration (gain and noise), for which the targets leave no room.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from orsum.cells.netlist import Instance, PortedCell, renamed, subckt
from orsum.devices.mosfet import Mosfet
from orsum.devices.params import ParameterError
from orsum.devices.resistor import PolyResistor

PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN")
# LEF direction and use of each port.
PORT_KINDS = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "INP": ("INPUT", "ANALOG"),
              "INN": ("INPUT", "ANALOG"), "OUTP": ("OUTPUT", "ANALOG"), "OUTN": ("OUTPUT", "ANALOG")}

# The input common mode the benches drive and the datasheet states (set outside the cell, by the reset
# level of the capacitor banks in the slice).
INPUT_COMMON_MODE_V = 0.9

# Layout rows: the input pair is drawn as one common-centroid row (ABBA quarters, so its finger count per
# device is a multiple of 4); every MOSFET finger is at most this wide.
PAIR_FINGER_MULTIPLE = 4
MAX_FINGER_W_UM = 8.0


@dataclass(frozen=True)
class AmplifierCell(PortedCell):
    PORTS = PORTS
    PORT_KINDS = PORT_KINDS
    INPUT_COMMON_MODE_V = INPUT_COMMON_MODE_V

    name: str = "amplifier"
    input_pair: Mosfet = field(default_factory=lambda: Mosfet("MI", "nfet", w_um=352.0, l_um=0.15, nf=44))
    cascode: Mosfet = field(default_factory=lambda: Mosfet("MC", "nfet", w_um=128.0, l_um=0.15, nf=16))
    load: PolyResistor = field(default_factory=lambda: PolyResistor("RL", w_um=1.41, l_um=12.0))
    tail: Mosfet = field(default_factory=lambda: Mosfet("MT", "nfet", w_um=160.0, l_um=0.5, nf=20))
    bias_diode: Mosfet = field(default_factory=lambda: Mosfet("MB", "nfet", w_um=8.0, l_um=0.5, nf=1))
    bias_resistor_top: PolyResistor = field(default_factory=lambda: PolyResistor("RB1", w_um=0.35, l_um=18.15))
    bias_resistor_bottom: PolyResistor = field(default_factory=lambda: PolyResistor("RB2", w_um=0.35, l_um=18.15))

    def __post_init__(self) -> None:
        for role in ("input_pair", "cascode", "tail", "bias_diode"):
            device = getattr(self, role)
            if device.polarity != "nfet":
                raise ParameterError("AmplifierCell", role, f"{device.name} is a {device.polarity}; the "
                                     "amplifier's transistors are all nfet_01v8")
            if device.finger_w_um > MAX_FINGER_W_UM + 1e-9:
                raise ParameterError("AmplifierCell", role, f"{device.name} finger width {device.finger_w_um} um "
                                     f"is above the {MAX_FINGER_W_UM} um the layout rows allow")
        if self.input_pair.nf % PAIR_FINGER_MULTIPLE:
            raise ParameterError("AmplifierCell", "input_pair", f"nf = {self.input_pair.nf} is not a multiple of "
                                 f"{PAIR_FINGER_MULTIPLE}; the common-centroid row needs one")
        # The tail mirrors the bias diode: same length and finger width, or the ratio is not the width ratio.
        if (abs(self.tail.l_um - self.bias_diode.l_um) > 1e-9
                or abs(self.tail.finger_w_um - self.bias_diode.finger_w_um) > 1e-9):
            raise ParameterError("AmplifierCell", "tail", f"{self.tail.name} ({self.tail.finger_w_um} um fingers, "
                                 f"L {self.tail.l_um}) must match the bias diode {self.bias_diode.name} "
                                 f"({self.bias_diode.finger_w_um} um fingers, L {self.bias_diode.l_um})")

    @property
    def mirror_nets(self) -> dict[str, str]:
        """Each net of the P half and its counterpart in the N half (the extracted P/N capacitance pairs)."""
        return {"INP": "INN", "XP": "XN", "OUTN": "OUTP"}

    def instances(self) -> list[Instance]:
        # (suffix, input, pair drain = cascode source, output the side's current pulls down)
        sides = (("P", "INP", "XP", "OUTN"), ("N", "INN", "XN", "OUTP"))
        out: list[Instance] = []
        for suffix, gate, mid, drain in sides:
            out.append(Instance(renamed(self.input_pair, suffix), (mid, gate, "TAIL", "VSS")))
            out.append(Instance(renamed(self.cascode, suffix), (drain, "VCAS", mid, "VSS")))
            out.append(Instance(renamed(self.load, suffix), ("VDD", drain, "VSS")))
        out.append(Instance(self.tail, ("TAIL", "BIAS", "VSS", "VSS")))
        out.append(Instance(self.bias_diode, ("BIAS", "BIAS", "VSS", "VSS")))
        out.append(Instance(self.bias_resistor_top, ("VDD", "VCAS", "VSS")))
        out.append(Instance(self.bias_resistor_bottom, ("VCAS", "BIAS", "VSS")))
        return out

    def spice(self) -> str:
        header = (f"{self.name}: cascoded, resistively loaded NMOS pair; tail and cascode bias from one "
                  f"resistor string and diode from VDD\n"
                  f"generated by orsum.cells.amplifier from the AmplifierCell dataclass; ports {' '.join(PORTS)}\n"
                  f"input common mode {INPUT_COMMON_MODE_V} V, set outside the cell; "
                  f"v(OUTP,OUTN) = +A_v v(INP,INN)")
        return subckt(self.name, PORTS, self.instances(), header)
