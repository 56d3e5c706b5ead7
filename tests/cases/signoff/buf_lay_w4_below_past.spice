* X3 W=3.960: 0.04/3.98 = 1.005 % from the schematic's 4 relative to the mean, past the 1 % tolerance (against 4 alone it would be exactly 1 %).
.subckt buf A Y VDD VSS
X1 N1 A VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
X2 N1 A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
X3 Y N1 VDD VDD sky130_fd_pr__pfet_01v8 W=3.960 L=0.15
X4 Y N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends
