* Hierarchical buffer: two instances of an inverter subcircuit.
.subckt inv A Y VDD VSS
X1 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
X2 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends
.subckt hbuf A Y VDD VSS
XI1 A N1 VDD VSS inv
XI2 N1 Y VDD VSS inv
.ends
