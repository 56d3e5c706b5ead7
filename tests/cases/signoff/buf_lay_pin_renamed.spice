* Output pin Y renamed Z.
.subckt buf A Z VDD VSS
X1 N1 A VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
X2 N1 A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
X3 Z N1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15
X4 Z N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends
