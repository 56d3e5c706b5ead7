"""The StrongARM comparator: clocked NMOS tail, NMOS input pair, cross-coupled latch, PMOS resets, NOR hold latch.

Topology (P half drawn; the N half mirrors it with INP/INN, DP/DN, XP/XN, YP/YN, GP/GN, OUTP/OUTN swapped):

            VDD ----+-----------+-------------+
                    |           |             |
              CLK -[MRXP]  XN -[MLPP]   CLK -[MRDP]        PMOS resets (on while CLK is low), PMOS latch half
                    |           |             |
                    +---- XP ---+             |            XP: latch node, VDD in reset
                          |                   |
                    XN -[MLNP]                |            NMOS latch half, gate on the other latch node
                          |                   |
                          DP -----------------+            DP: the input pair's drain, VDD in reset
                          |
                   INP -[MIP]                              input pair (MIN on INN beside it)
                          |
                         TAIL -[MT]- VSS, gate CLK          clocked tail, shared by both halves
  XP -[MBNP/MBPP inverter]- YP;   OUTN = NOR(YP, OUTP): MGNAP (YP), MGNBP (OUTP) to VSS in parallel,
  MGPAP (YP, VDD to GP) in series with MGPBP (OUTP, GP to OUTN).  The N half gives OUTP = NOR(YN, OUTN).

Operation: CLK low resets XP, XN, DP, DN to VDD (no memory of the last decision); both buffer outputs are
low, so the NOR latch holds the last decision. CLK high turns the tail on: the pair discharges DP and DN at
rates set by v(INP) and v(INN), the latch regenerates, and the side with the higher input pulls its latch
node to VSS: v(INP) > v(INN) gives XP = 0, YP = VDD, OUTN = 0, OUTP = VDD, held until the next decision.

Why each part:
- NMOS pair and tail: the input common mode is the amplifier's output, about 0.8-1.3 V over the corners,
  well above an nfet_01v8 threshold; a PMOS pair would have only 0.5-1.0 V of source-gate voltage.
- Clocked tail, no bias: no static current path (leakage only); the cell draws C*V*f, 1.4-2.0 uA at 20 MHz.
- Resets on the latch nodes and on the pair's drains: every evaluation starts from the same state; the
  decision time at 1 mV is the same within 1 ps after a 1 mV and after an opposite 50 mV decision, and XP and
  XN are back at VDD (to 0.1 mV) at the end of the 25 ns reset phase.
- Buffer inverters: the latch nodes see a fixed load instead of a NOR gate whose input load depends on the
  held state. Their nfet is at least BUFFER_MIN_SKEW times as strong (W/L) as their pfet, which puts their
  threshold at 0.67-0.70 V, below the dip of the losing latch node (lowest 0.82 V, ff/-40 C, 1 mV, CM 0.8
  V): the losing buffer's output stays below 10 mV. With a first cut of nfet 1/0.15 and pfet 0.42/0.15
  (ratio 2.4, threshold 0.77-0.79 V) it rose to 113 mV there.
- NOR set/reset latch: its inputs are low in reset (hold); a set input pulls the opposite output low first,
  and both inputs high would give both outputs low, never both high.

Sizes (W/L in um) and their reasons; figures from the benches below:
- Input pair MIP/MIN 8/0.3, nf 4 (equal, even nf for an interdigitated layout): sets the offset. In the
  combined library the nfet_01v8 mismatch is 3.356 mV*um/sqrt(W*L) times the size factor of its delvto
  ((0.008*8/L + 0.992)(0.035*7/W + 0.965)(0.001*56/(W*L) + 0.999), 1.23 here): 2.66 mV per device, 3.76 mV
  for the pair, which is most of the measured sigma. A larger pair would lower it at the price of input
  capacitance (19-21.5 fF per side with CLK high now) and kickback; the offset enters the slice divided by
  the amplifier gain.
- Tail MT 1/0.5 (weak): a small tail current keeps the pair at low overdrive while it integrates, so more
  gain precedes the latch and the latch nfets' share of the offset is small. Input-referred gain of a latch
  nfet threshold shift (gate-series source, ss/125 C, CM 1.3 V), pair 8/0.3: 0.26 with a 1/0.15 tail, 0.15
  with 1/0.5 (0.47 in the first cut, tail 2/0.15 and pair 6/0.35). Cost: the worst decision time is 2.0 ns
  (ss/125 C, CM 0.8 V) against the first cut's 1.0 ns, within the 3 ns aimed for.
- Latch nfets MLN 2/0.3: 0.46-1.36 mV of the offset sigma (pair of them, gain 0.05-0.15); latch pfets MLP
  2/0.3: below 0.13 mV (gain at most 0.012); a 1/0.15 pfet pair gave 2.7 mV in a strong-tail trial.
- Resets MRX, MRD 1/0.15: short for speed; XP and XN are back at VDD long before the reset phase ends (above);
  below 0.05 mV of offset.
- Buffers MBN 1/0.15, MBP 0.42/0.5 (ratio 7.9); NOR gates MGN 0.42/0.15, MGP 1/0.15 (series pair).

Measured (ngspice-45, the kit's combined library; corners tt/27 C, ss/125 C, ff/-40 C; VDD 1.8 V from an ideal
source; CLK from an ideal pulse 0-1.8 V, 50 ns period, 25 ns high, 100 ps edges; 10 fF from each output to
VSS). Decision bench: inputs from ideal sources at CM +- vd/2, vd changed during the reset phase in the
sequence +1, -1, -1, +1, +1, +50, -1, -50, +1, -1 mV, CM 0.8, 0.9, 1.0, 1.1, 1.2, 1.3 V.
Every decision at every corner and CM: right sign; both outputs within 5 % of their rails from 2.3 ns after
the rising CLK edge (worst, ss/125 C, CM 0.8 V) to the next rising edge, through the reset phase; a repeated
decision moves the held outputs by at most 5 mV; min(OUTP, OUTN) never above 0.26 V.
| corner | t_dec at 1 mV, CM 0.8 / 1.0 / 1.3 V (ns) | I_VDD, whole periods (uA) | C_in CLK 0 / 1.8 V (fF) |
|---|---|---|---|
| tt | 1.73 / 1.21 / 1.07 | 1.50-1.86 | 7.1-7.6 / 19.4-21.2 |
| ss | 1.99 / 1.47 / 1.33 | 1.63-1.97 | 6.9-7.4 / 18.9-20.9 |
| ff | 1.57 / 1.02 / 0.88 | 1.42-1.79 | 7.2-7.8 / 19.9-21.5 |
t_dec: CLK rising edge at 50 % to the changing output at 50 %. I_VDD: nine whole periods, rising with CM.
C_in: Im(I)/(2 pi f) at 10 MHz per input, the other AC-grounded, CLK held at 0 V or 1.8 V (the latch put
in its decided state), CM 0.8/1.0/1.3 V; the CLK pin loads its driver with 7.0-7.2 fF.
Kickback (inputs through 10 kOhm with 0.5 pF to VSS each, against the same R-C pair unloaded; CM 0.8, 1.0,
1.3 V; vd stepped 5 ns after an edge): peak common-mode 12-26 mV (rising with CM), peak differential
2.3-3.1 mV (at the regeneration of the 50 mV decisions), at most 2 uV left at the edge of a 1 mV decision.
Offset (bisection of the DC differential input, 14 steps on -25..+35 mV, never a tied input; kit sections
*_mm; `setseed 20250601`, then `reset` before each run; CM 1.0 V, 200 runs): sigma 3.62 mV (tt_mm),
3.66 mV (ss_mm), 3.57 mV (ff_mm), means -0.08 mV; 95 % upper bounds (two-sided) 4.01 / 4.06 / 3.96 mV.
At CM 0.8 and 1.3 V (50 runs, same seed): 3.37 / 3.48 mV (tt_mm), 3.41 / 3.53 mV (ss_mm).
Beside, on the kit's original micro-binned library (which adds further mismatch terms), CM
1.0 V, 50 runs, same seed: sigma 5.73 mV (tt_mm), 7.15 mV (ss_mm), 4.56 mV (ff_mm); its single input device
(8/0.3, nf 4, diode-connected at 5 uA, 100 draws) spreads 5.0 mV (tt) against 2.8 mV in the combined library.
Outside the design range (tt, ss, ff, 1 mV): at CM 0.7 V every decision is still right, t_dec 2.9-3.3 ns
(worst ff/-40 C); at CM 1.4 V 0.87-1.33 ns.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from orsum.cells.netlist import Instance, PortedCell, renamed, subckt
from orsum.devices.mosfet import Mosfet
from orsum.devices.params import ParameterError

PORTS = ("VDD", "VSS", "INP", "INN", "CLK", "OUTP", "OUTN")
# LEF direction and use of each port.
PORT_KINDS = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "INP": ("INPUT", "ANALOG"),
              "INN": ("INPUT", "ANALOG"), "CLK": ("INPUT", "CLOCK"), "OUTP": ("OUTPUT", "SIGNAL"),
              "OUTN": ("OUTPUT", "SIGNAL")}

# The nominal input common mode the cell is designed for (the amplifier's output common mode sets it).
INPUT_COMMON_MODE_V = 1.0


# Each sizing role: its device's fixed name and polarity.
ROLES = {"tail": ("MT", "nfet"), "input_pair": ("MI", "nfet"), "latch_n": ("MLN", "nfet"),
         "latch_p": ("MLP", "pfet"), "reset_out": ("MRX", "pfet"), "reset_int": ("MRD", "pfet"),
         "buffer_n": ("MBN", "nfet"), "buffer_p": ("MBP", "pfet"), "nor_n": ("MGN", "nfet"),
         "nor_p": ("MGP", "pfet")}
# Least W/L ratio of the buffer inverter's nfet to its pfet (keeps its threshold low; see the docstring).
BUFFER_MIN_SKEW = 4.0


def _nfet(name: str, w: float, l: float, nf: int = 1):
    return field(default_factory=lambda: Mosfet(name, "nfet", w_um=w, l_um=l, nf=nf))


def _pfet(name: str, w: float, l: float, nf: int = 1):
    return field(default_factory=lambda: Mosfet(name, "pfet", w_um=w, l_um=l, nf=nf))


@dataclass(frozen=True)
class ComparatorCell(PortedCell):
    PORTS = PORTS
    PORT_KINDS = PORT_KINDS
    INPUT_COMMON_MODE_V = INPUT_COMMON_MODE_V

    name: str = "comparator"
    tail: Mosfet = _nfet("MT", 1.0, 0.5)
    input_pair: Mosfet = _nfet("MI", 8.0, 0.3, 4)
    latch_n: Mosfet = _nfet("MLN", 2.0, 0.3)
    latch_p: Mosfet = _pfet("MLP", 2.0, 0.3)
    reset_out: Mosfet = _pfet("MRX", 1.0, 0.15)
    reset_int: Mosfet = _pfet("MRD", 1.0, 0.15)
    buffer_n: Mosfet = _nfet("MBN", 1.0, 0.15)
    buffer_p: Mosfet = _pfet("MBP", 0.42, 0.5)
    nor_n: Mosfet = _nfet("MGN", 0.42, 0.15)
    nor_p: Mosfet = _pfet("MGP", 1.0, 0.15)

    def __post_init__(self) -> None:
        for role, (name, polarity) in ROLES.items():
            device = getattr(self, role)
            if device.polarity != polarity:
                raise ParameterError("ComparatorCell", role, f"{device.name} is a {device.polarity}; this "
                                     f"role needs a {polarity}")
            # The instance names (name + P/N) are what the layout generator mirrors and places by.
            if device.name != name:
                raise ParameterError("ComparatorCell", role, f"device named {device.name!r}; this role's "
                                     f"device is named {name!r}")
        if self.input_pair.nf % 2:
            raise ParameterError("ComparatorCell", "input_pair", f"nf = {self.input_pair.nf} is odd; the "
                                 "layout interdigitates the pair, which needs an even finger count")
        skew = _strength(self.buffer_n) / _strength(self.buffer_p)
        if skew < BUFFER_MIN_SKEW - 1e-9:
            raise ParameterError("ComparatorCell", "buffer_p", f"buffer W/L ratio nfet/pfet = {skew:.2f} is "
                                 f"below {BUFFER_MIN_SKEW}: the buffer threshold would rise towards the "
                                 "losing latch node's dip")

    @property
    def mirror_nets(self) -> dict[str, str]:
        """Each net of the P half and its counterpart in the N half (the extracted P/N capacitance pairs)."""
        return {"INP": "INN", "DP": "DN", "XP": "XN", "YP": "YN", "OUTN": "OUTP", "GP": "GN"}

    def instances(self) -> list[Instance]:
        # (suffix, input, internal node, latch node, other latch node, buffer out, other buffer out,
        #  NOR output, other NOR output, NOR stack node)
        sides = (("P", "INP", "DP", "XP", "XN", "YP", "OUTN", "OUTP", "GP"),
                 ("N", "INN", "DN", "XN", "XP", "YN", "OUTP", "OUTN", "GN"))
        out = [Instance(self.tail, ("TAIL", "CLK", "VSS", "VSS"))]
        for s, vin, d, x, xo, y, q, qo, g in sides:
            out.append(Instance(renamed(self.input_pair, s), (d, vin, "TAIL", "VSS")))
            out.append(Instance(renamed(self.latch_n, s), (x, xo, d, "VSS")))
            out.append(Instance(renamed(self.latch_p, s), (x, xo, "VDD", "VDD")))
            out.append(Instance(renamed(self.reset_out, s), (x, "CLK", "VDD", "VDD")))
            out.append(Instance(renamed(self.reset_int, s), (d, "CLK", "VDD", "VDD")))
            out.append(Instance(renamed(self.buffer_n, s), (y, x, "VSS", "VSS")))
            out.append(Instance(renamed(self.buffer_p, s), (y, x, "VDD", "VDD")))
            out.append(Instance(renamed(self.nor_n, "A" + s), (q, y, "VSS", "VSS")))
            out.append(Instance(renamed(self.nor_n, "B" + s), (q, qo, "VSS", "VSS")))
            out.append(Instance(renamed(self.nor_p, "A" + s), (g, y, "VDD", "VDD")))
            out.append(Instance(renamed(self.nor_p, "B" + s), (q, qo, g, "VDD")))
        return out

    def spice(self) -> str:
        header = (f"{self.name}: StrongARM latch (clocked NMOS tail, NMOS pair, cross-coupled latch, PMOS resets)\n"
                  f"with buffer inverters and a NOR set/reset latch holding the decision\n"
                  f"generated by orsum.cells.comparator from the ComparatorCell dataclass; ports {' '.join(PORTS)}\n"
                  f"CLK high: evaluate, CLK low: reset; OUTP high when v(INP) > v(INN)")
        return subckt(self.name, PORTS, self.instances(), header)


def _strength(device: Mosfet) -> float:
    return device.w_um / device.l_um
