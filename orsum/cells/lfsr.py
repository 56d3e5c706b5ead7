"""The channel's PRBS generator: a 3-stage maximal LFSR (x^3 + x + 1, N = 7) in the model's convention, its
register loaded at RESET with the channel's phase, and break-before-make drivers for the mixer.

Register (orsum.model.prbs.Lfsr, A Discrete-Time Technique for Linearity Enhancement of Wideband
Receivers, Appendix A, eq. A.3): stages x1, x2, x3; each clock x3 <- x2, x2 <- x1, x1 <- x3 xor x1 (the
taps are the polynomial's non-constant exponents); the PRBS bit is x3. Bit 1 means s = -1: the mixer
swaps INP and INN (the slice's cross switches are driven by BIT, the straight ones by BITB).

Phase: channel k's bit in slot n of every frame is s[(n - k) mod 7], row k of the model's S (orsum.model.
matrix). The register advances on the falling CLK edge inside each slot (the frame-timing cell's diagram:
the sampling phase S_n closes at the end of slot n, half a clock period after the bit changed), and the
first falling edge after RESET already advances it, so RESET loads the state one step before the one
that gives s_k[0] in slot 1: `load_state = Lfsr.state_for_shift(k + 1)`.

How the load is built: every register bit is the same flip-flop (orsum.cells.dff, reset to 0). Bit i
stores q_i = x_i xor l_i, where l_i is bit i of the load state, so RESET gives x_i = l_i; the wiring takes
x_i from Q or QN, and D_i = x_(i-1) xor l_i from Q or QN of the stage before (D_1 = x3 xor x1 xor l1 =
x3 xor q1 needs no choice for its second input). The phase therefore changes only which of Q and QN
each wire leaves from: the 7 channels' LFSRs have the same devices and differ only in that wiring.

Drivers (break-before-make): BIT = buf(NOR(PN, BITB)), BITB = buf(NOR(P, BIT)), where P = x3 and PN its
complement: an output rises only after the other output, as it leaves its buffer, has fallen, so both are
never high at once (a double-balanced mixer with both phases on would short its two inputs). Load
assumed for each output: 100 fF (four mixer switches of about 20/0.15 um, two per phase, plus wiring);
the slice issue checks it against the extracted load.
"""
from __future__ import annotations

from dataclasses import dataclass, field, make_dataclass
from typing import ClassVar

from orsum.cells.dff import dff_instances
from orsum.cells.logic import MIN, Drive, buffer, inverter, nor, xor
from orsum.cells.netlist import Instance, LogicCell, subckt
from orsum.model.prbs import Lfsr, lfsr_for

LENGTH = 7
PHASES = tuple(range(LENGTH))
PORTS = ("VDD", "VSS", "CLK", "RESET", "BIT", "BITB")
PORT_KINDS = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "CLK": ("INPUT", "CLOCK"),
              "RESET": ("INPUT", "SIGNAL"), "BIT": ("OUTPUT", "SIGNAL"), "BITB": ("OUTPUT", "SIGNAL")}
LOAD_ASSUMED_F = 100e-15           # per output, stated in the datasheet
# The driver's last stage: nfet 1.68 / pfet 3.36 um in two fingers, for LOAD_ASSUMED_F.
DRIVER_LAST = Drive(wn_um=1.68, wp_um=3.36)
CLOCK_DRIVER = Drive(wn_um=0.84, wp_um=1.68)


def load_state(phase: int, lfsr: Lfsr | None = None) -> int:
    """The register state RESET loads for a channel phase (bit i-1 holds x_i), one step before the state
    that puts out the model's sequence delayed by `phase`."""
    lfsr = lfsr or lfsr_for(LENGTH)
    return lfsr.state_for_shift(phase + 1)


def expected_bits(phase: int, count: int) -> list[int]:
    """The bits the cell puts out in slots 1, 2, ... after RESET: the model's sequence delayed by `phase`."""
    lfsr = lfsr_for(LENGTH)
    return [int(b) for b in lfsr.bits(count, state=lfsr.state_for_shift(phase))]


@dataclass(frozen=True)
class LfsrCell(LogicCell):
    PORTS = PORTS
    PORT_KINDS = PORT_KINDS
    DESIGN: ClassVar[str] = "lfsr"                    # the seven phases are one design (orsum.cells.registry.design_of)

    phase: int = 0
    driver_last: Drive = field(default_factory=lambda: DRIVER_LAST)

    def __post_init__(self) -> None:
        if not isinstance(self.phase, int) or isinstance(self.phase, bool) or self.phase not in PHASES:
            raise ValueError(f"LfsrCell: phase {self.phase!r} must be one of {PHASES}")
        taps = lfsr_for(LENGTH).taps
        if len(taps) != 2 or taps[0] != lfsr_for(LENGTH).stages:
            raise ValueError(f"LfsrCell: taps {taps}: this register draws one XOR2 fed by the last stage")

    @property
    def name(self) -> str:
        return f"lfsr_p{self.phase}"

    @property
    def load_bits(self) -> tuple[int, ...]:
        """l_1 .. l_n: the state RESET loads, stage by stage."""
        lfsr = lfsr_for(LENGTH)
        state = load_state(self.phase, lfsr)
        return tuple((state >> i) & 1 for i in range(lfsr.stages))

    def stage_nets(self) -> list[tuple[str, str]]:
        """(x_i, not x_i) for each stage: the flip-flop output that carries x_i and the one that carries
        its complement."""
        out = []
        for i, l in enumerate(self.load_bits, start=1):
            q, qn = f"Q{i}", f"QN{i}"
            out.append((q, qn) if l == 0 else (qn, q))
        return out

    def instances(self) -> list[Instance]:
        lfsr = lfsr_for(LENGTH)
        n = lfsr.stages
        x = self.stage_nets()                      # x[i-1] = (x_i, not x_i)
        last, other = lfsr.taps                    # x1 <- x_last xor x_other
        # advance on the falling CLK edge; CLKL drives the three flip-flops' clock inputs across the rows
        out: list[Instance] = inverter("MCKL", "CLK", "CLKL", CLOCK_DRIVER)
        for i in range(1, n + 1):
            if i == 1:
                d = "FB"
            else:
                prev = x[i - 2]
                # D_i = x_(i-1) xor l_i
                d = prev[0] if self.load_bits[i - 1] == 0 else prev[1]
            out += dff_instances(f"F{i}", "CLKL", d, "RESET", f"Q{i}", f"QN{i}")
        # FB = x_last xor x_other xor l_1; with the other tap at stage 1 that is x_last xor q_1.
        a, an = x[last - 1]
        if other == 1:
            b, bn = "Q1", "QN1"
        else:
            b, bn = x[other - 1] if self.load_bits[0] == 0 else x[other - 1][::-1]
        out += xor("MX", a, an, b, bn, "FB")
        p, pn = x[n - 1]
        out += nor("MGA", (pn, "BITB"), "GA")
        out += nor("MGB", (p, "BIT"), "GB")
        out += buffer("MDA", "GA", "BIT", MIN, self.driver_last, nf=2)
        out += buffer("MDB", "GB", "BITB", MIN, self.driver_last, nf=2)
        return out

    def layout_rows(self) -> list[list[str]]:
        """One flip-flop per row, each whole (its internal nets stay short), with the gates it feeds:
        row 0 the clock inverter, stage 1 and the XOR; rows 1 and 2 stages 2 and 3 with one driver each."""
        names = [i.name for i in self.instances()]
        group = lambda *prefixes: [n for n in names if n.startswith(prefixes)]      # noqa: E731
        return [group("MCKL", "F1", "MX"), group("F2", "MGA", "MDA"), group("F3", "MGB", "MDB")]

    def spice(self) -> str:
        header = (f"{self.name}: 3-stage LFSR (x^3 + x + 1), phase {self.phase}: RESET loads x1 x2 x3 = "
                  f"{' '.join(map(str, self.load_bits))}; advances on the falling CLK edge\n"
                  f"BIT = x3 (1: s = -1), BITB its complement, break-before-make drivers\n"
                  f"generated by orsum.cells.lfsr from the LfsrCell dataclass; ports {' '.join(PORTS)}")
        return subckt(self.name, PORTS, self.instances(), header)


def _phase_class(phase: int) -> type:
    # One registered cell per phase (lfsr_p0 .. lfsr_p6): each is signed off and simulated on its own views.
    return make_dataclass(f"LfsrP{phase}", [("phase", int, field(default=phase))], bases=(LfsrCell,), frozen=True)


PHASE_CELLS: dict[int, type] = {k: _phase_class(k) for k in PHASES}
LfsrP0, LfsrP1, LfsrP2, LfsrP3, LfsrP4, LfsrP5, LfsrP6 = (PHASE_CELLS[k] for k in PHASES)
