"""The frame timing shared by every channel of a system: sampling phases, bank select, averaging/read
enables, bank resets and the comparator clock, from CLK (f_CLK = 140 MHz) and RESET.

A frame is N = 7 clock periods, slots 1 .. 7; slot n runs from one rising CLK edge to the next. Two banks,
A and B, take turns (specification, section 2): in a frame where one bank samples, the other is averaged,
read by the amplifier and comparator, and reset before it samples again.

Timing diagram (^ a rising, v a falling edge; "CLK^ n" is the rising edge that starts slot n, "CLKv n" the
falling edge in the middle of slot n):

    signal     rises                         falls                          cell logic
    R1 .. R7   CLK^ n (slot n's ring bit)    CLK^ n+1                       one-hot ring, 7 flip-flops on CLK^
    S_n        CLKv n                        CLK^ n+1                       R_n and CLKB
    SELA/SELB  toggle at CLK^ 1 of every frame (SELA high: bank A samples)  flip-flop on CLK^, D = BANK xor R7
    AVGx       CLKv 1 of x's read frame      CLKv 7 of the same frame       flip-flop on CLKv
    RSTx       CLKv 6 of x's read frame      CLKv 7 of the same frame       flip-flop on CLKv
    CMPCLK     CLKv 4 of every frame         CLKv 6 of every frame          flip-flop on CLKv (f_s = f_CLK / 7)

So the sampling phases live in the second half of each slot and close on the rising edge that ends it;
the channels' LFSRs change their bit on the falling edge (orsum.cells.lfsr), half a period before the
phase closes; what a bank does changes on an edge where no sampling phase opens:
- S_n are one-hot and never overlap: S_n closes at CLK^ n+1 and S_n+1 opens half a period later. The ring
  changes on CLK^ after CLKB has fallen (one inverter against a flip-flop), so no phase glitches.
- Bank select: S7 closes (CLK^ 1), then SELA/SELB toggle (a flip-flop and a buffer after the same edge,
  against the phase gate's NAND2 and inverter), then S1 opens half a period later (CLKv 1). A first cut
  toggled the select on CLKv 1 and held S1 back by a delay line (CLKB delayed by d): with six long-gate
  inverters d was 2.5-3.4 ns on the R+C extraction, leaving the phases no time in a 3.57 ns half period;
  with two, the select changed within 16 ps of S1 opening on the schematic at 175 MHz, slow corner. The
  two views differ too much for one delay to keep both in order; two clock edges do.
- Averaging: the read bank's AVG rises at CLKv 1, after its last sample (S7, closed at CLK^ 1), and one
  period after the other bank's AVG fell (CLKv 7 of the frame before): the two banks are never joined.
- Comparator: CMPCLK rises at CLKv 4, 3 periods (21 ns) after AVG rose, when the amplifier has settled, and
  stays high for 2 periods (the comparator decides in under 6 ns); it falls as the read bank's reset rises
  (CLKv 6): the comparator's NOR latch holds the decision through the reset.
- Reset: RSTx is high for one period while AVGx is still on, so it clears the bank's capacitors and the
  amplifier input through the averaging switches; both fall at CLKv 7, half a period before bank x is
  selected again (CLK^ 1 of the next frame) and a period before its first sample opens.
After RESET (high, released while CLK is low): R7 = 1 (the first CLK^ starts slot 1 and toggles the
select from SELB to SELA: bank A samples frame 0), AVG, RST and CMPCLK low.

Outputs are buffered for the loads of 7 channels (assumed, in fF, stated in the datasheet; the slice issue
checks them against the extracted load): S_n 200 (28 series switch gates and the line across 7 slices),
SELA/SELB 500 (98 bank switch gates), AVGA/AVGB 500, RSTA/RSTB 500, CMPCLK 100 (7 comparator clock pins,
7 fF each, and the line).
"""
from __future__ import annotations

from dataclasses import dataclass

from orsum.cells.dff import dff_instances
from orsum.cells.logic import Drive, buffer, inverter, nand, nor, xor
from orsum.cells.netlist import Instance, LogicCell, subckt

LENGTH = 7
PHASE_PORTS = tuple(f"S{n}" for n in range(1, LENGTH + 1))
BANK_PORTS = ("SELA", "SELB", "AVGA", "AVGB", "RSTA", "RSTB", "CMPCLK")
PORTS = ("VDD", "VSS", "CLK", "RESET") + PHASE_PORTS + BANK_PORTS
PORT_KINDS = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "CLK": ("INPUT", "CLOCK"),
              "RESET": ("INPUT", "SIGNAL"),
              **{p: ("OUTPUT", "SIGNAL") for p in PHASE_PORTS + BANK_PORTS}}
# Load assumed on each output (F): what the drivers are sized for and the benches put on them.
LOADS_ASSUMED_F = {**{p: 200e-15 for p in PHASE_PORTS}, "SELA": 500e-15, "SELB": 500e-15,
                   "AVGA": 500e-15, "AVGB": 500e-15, "RSTA": 500e-15, "RSTB": 500e-15, "CMPCLK": 100e-15}

PHASE_DRIVER = Drive(wn_um=2.0, wp_um=4.0)          # S_n last stage, 2 fingers
BANK_DRIVER = Drive(wn_um=4.0, wp_um=8.0)           # SELx, AVGx, RSTx last stage, 4 fingers
CMP_DRIVER = Drive(wn_um=1.0, wp_um=2.0)            # CMPCLK last stage
FIRST_STAGE = Drive(wn_um=1.0, wp_um=2.0)           # the buffers' first stage
CLOCK_DRIVER = Drive(wn_um=1.0, wp_um=2.0)           # CKF (5 flip-flops), CLKB (7 gates and the line)


@dataclass(frozen=True)
class FrameTimingCell(LogicCell):
    PORTS = PORTS
    PORT_KINDS = PORT_KINDS

    name: str = "frame_timing"

    def instances(self) -> list[Instance]:
        out: list[Instance] = []
        # clocks: CKF clocks the falling-edge flip-flops; CLKB gates the sampling phases
        out += inverter("MCKF", "CLK", "CKF", CLOCK_DRIVER)
        out += inverter("MCKB", "CLK", "CLKB", CLOCK_DRIVER)
        # one-hot ring on CLK^: R7 resets to 1, so its flip-flop stores the complement (D7 = not R6)
        ring = {n: (f"R{n}", f"RN{n}") for n in range(1, LENGTH)}
        ring[LENGTH] = (f"RN{LENGTH}", f"R{LENGTH}")       # (Q, QN) of the last flip-flop
        for n in range(1, LENGTH + 1):
            if n == 1:
                d = f"R{LENGTH}"
            elif n == LENGTH:
                d = f"RN{LENGTH - 1}"
            else:
                d = f"R{n - 1}"
            q, qn = ring[n]
            out += dff_instances(f"FR{n}", "CLK", d, "RESET", q, qn)
        # sampling phases: S_n = R_n and CLKB
        for n in range(1, LENGTH + 1):
            out += nand(f"MSG{n}", (f"R{n}", "CLKB"), f"SG{n}")
            out += inverter(f"MSD{n}", f"SG{n}", f"S{n}", PHASE_DRIVER, nf=2)
        # bank flip-flop on CLK^, beside the ring: it stores BANKN (reset -> BANK = 1) and toggles when the
        # ring leaves R7: D = not(BANK xor R7) = BANKN xor R7
        out += xor("MXB", "BANKN", "BANK", "R7", "RN7", "DBANK")
        out += dff_instances("FB", "CLK", "DBANK", "RESET", "BANKN", "BANK")
        # averaging (CLKv, BANK already the frame's): AVGA = BANK and not R7, AVGB = BANKN and not R7
        out += nor("MAA", ("BANKN", "R7"), "DAVGA")
        out += nor("MAB", ("BANK", "R7"), "DAVGB")
        out += dff_instances("FAA", "CKF", "DAVGA", "RESET", "AVGAI", "AVGAN")
        out += dff_instances("FAB", "CKF", "DAVGB", "RESET", "AVGBI", "AVGBN")
        # resets: D_RSTA = R6 BANK = not(RN6 + BANKN), D_RSTB = R6 BANKN
        out += nor("MRA", ("RN6", "BANKN"), "DRSTA")
        out += nor("MRB", ("RN6", "BANK"), "DRSTB")
        out += dff_instances("FTA", "CKF", "DRSTA", "RESET", "RSTAI", "RSTAN")
        out += dff_instances("FTB", "CKF", "DRSTB", "RESET", "RSTBI", "RSTBN")
        # comparator clock: D = R4 + R5 = not(RN4 RN5)
        out += nand("MCC", ("RN4", "RN5"), "DCMP")
        out += dff_instances("FC", "CKF", "DCMP", "RESET", "CMPI", "CMPN")
        # output buffers
        for port, src, last in (("SELA", "BANKN", BANK_DRIVER), ("SELB", "BANK", BANK_DRIVER),
                                ("AVGA", "AVGAI", BANK_DRIVER), ("AVGB", "AVGBI", BANK_DRIVER),
                                ("RSTA", "RSTAI", BANK_DRIVER), ("RSTB", "RSTBI", BANK_DRIVER),
                                ("CMPCLK", "CMPI", CMP_DRIVER)):
            nf = 4 if last is BANK_DRIVER else 1
            out += buffer(f"MB{port}", src, port, FIRST_STAGE, last, nf=nf)
        return out

    def layout_rows(self) -> list[list[str]]:
        """Rows of whole flip-flops (their internal nets stay inside one row), each with the gates beside
        it: the clock inverters with the comparator-clock flip-flop, then each ring stage with its
        sampling-phase gate, then each frame flip-flop with its D logic and output buffer."""
        names = [i.name for i in self.instances()]
        group = lambda *prefixes: [n for n in names if n.startswith(prefixes)]      # noqa: E731
        rows = [group("MCKF", "MCKB", "MCC", "FC", "MBCMPCLK")]
        rows += [group(f"FR{n}", f"MSG{n}", f"MSD{n}") for n in range(1, LENGTH + 1)]
        rows += [group("MXB", "FB", "MBSELA", "MBSELB"), group("MAA", "FAA", "MBAVGA"),
                 group("MAB", "FAB", "MBAVGB"), group("MRA", "FTA", "MBRSTA"), group("MRB", "FTB", "MBRSTB")]
        return rows

    def spice(self) -> str:
        header = (f"{self.name}: frame timing for N = {LENGTH}: one-hot ring and bank select on CLK^, sampling phases "
                  f"S1..S{LENGTH} in the second half of each slot,\naveraging, bank resets and comparator clock on CLKv "
                  f"(diagram in orsum.cells.frame_timing)\n"
                  f"generated by orsum.cells.frame_timing from the FrameTimingCell dataclass; ports {' '.join(PORTS)}")
        return subckt(self.name, PORTS, self.instances(), header)
