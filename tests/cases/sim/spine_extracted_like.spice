* Hand-written stand-in for an R+C extracted netlist of the provisional spine (not produced by Magic):
* the devices of spine_provisional.spice written the way Magic's ext2spice writes them (lower-case
* w/l, source/drain geometry ad/as/pd/ps, split nodes with dotted and '#' names), series wire
* resistances and coupling/ground capacitances. It shows that the benches accept a netlist in that form;
* the benches on the real Magic extraction run in `make benches`.
.subckt spine VDD VSS INP INN CLK OUTP OUTN
X0 INP.t0 CLK.t0 SP.t0 VSS.t0 sky130_fd_pr__nfet_01v8 ad=1.16 pd=9.16 as=0.58 ps=4.58 w=8 l=0.15 nf=2
X1 SP.t1 VSS.t1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
X2 OUTN.t0 SP.t2 a_n120_340# VSS.t2 sky130_fd_pr__nfet_01v8 ad=9.28 pd=73.28 as=9.86 ps=77.86 w=64 l=0.5 nf=16
X3 VDD.t0 OUTN.t1 VSS.t3 sky130_fd_pr__res_high_po w=0.69 l=17
X4 INN.t0 CLK.t1 SN.t0 VSS.t4 sky130_fd_pr__nfet_01v8 ad=1.16 pd=9.16 as=0.58 ps=4.58 w=8 l=0.15 nf=2
X5 SN.t1 VSS.t5 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
X6 OUTP.t0 SN.t2 a_n120_340# VSS.t6 sky130_fd_pr__nfet_01v8 ad=9.28 pd=73.28 as=9.86 ps=77.86 w=64 l=0.5 nf=16
X7 VDD.t1 OUTP.t1 VSS.t7 sky130_fd_pr__res_high_po w=0.69 l=17
X8 a_n120_340# BIAS.t0 VSS.t8 VSS.t9 sky130_fd_pr__nfet_01v8 ad=4.64 pd=36.64 as=5.22 ps=41.22 w=32 l=0.5 nf=8
X9 BIAS.t1 BIAS.t2 VSS.t10 VSS.t11 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X10 VDD.t2 BIAS.t3 VSS.t12 sky130_fd_pr__res_high_po w=0.35 l=30
R0 INP INP.t0 3.2
R1 INN INN.t0 3.2
R2 CLK CLK.t0 11.5
R3 CLK CLK.t1 11.7
R4 SP.t0 SP.t1 0.8
R5 SP.t1 SP.t2 1.9
R6 SN.t0 SN.t1 0.8
R7 SN.t1 SN.t2 1.9
R8 OUTN OUTN.t0 4.1
R9 OUTN OUTN.t1 2.2
R10 OUTP OUTP.t0 4.1
R11 OUTP OUTP.t1 2.2
R12 VDD VDD.t0 0.9
R13 VDD VDD.t1 0.9
R14 VDD VDD.t2 1.3
R15 BIAS.t0 BIAS.t1 5.6
R16 BIAS.t1 BIAS.t2 0.7
R17 BIAS.t1 BIAS.t3 2.5
R18 VSS VSS.t0 0.4
R19 VSS VSS.t1 0.2
R20 VSS VSS.t2 0.4
R21 VSS VSS.t3 0.6
R22 VSS VSS.t4 0.4
R23 VSS VSS.t5 0.2
R24 VSS VSS.t6 0.4
R25 VSS VSS.t7 0.6
R26 VSS VSS.t8 0.3
R27 VSS VSS.t9 0.3
R28 VSS VSS.t10 0.5
R29 VSS VSS.t11 0.5
R30 VSS VSS.t12 0.8
C0 OUTP OUTN 0.92f
C1 OUTP VSS 3.41f
C2 OUTN VSS 3.38f
C3 SP.t2 OUTN.t0 1.05f
C4 SN.t2 OUTP.t0 1.05f
C5 CLK SP.t0 0.61f
C6 CLK SN.t0 0.61f
C7 CLK VSS 2.2f
C8 INP VSS 1.1f
C9 INN VSS 1.1f
C10 VDD VSS 6.7f
C11 a_n120_340# VSS 4.4f
C12 BIAS.t1 VSS 1.3f
.ends
