* X3 W=4.04020: 0.99998 % from 4 relative to the mean; the edge above is 8.04/1.99 = 4.040201, inside it.
.subckt buf A Y VDD VSS
X1 N1 A VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
X2 N1 A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
X3 Y N1 VDD VDD sky130_fd_pr__pfet_01v8 W=4.04020 L=0.15
X4 Y N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends
