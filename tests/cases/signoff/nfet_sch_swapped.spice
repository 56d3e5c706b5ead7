* Schematic of the drawn test nfet with ports S and D swapped on the .subckt line.
.subckt nfet D S G B
X0 D G S B sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends
