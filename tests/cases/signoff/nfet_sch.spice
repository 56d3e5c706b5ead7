* Schematic of the drawn test nfet (W=1 L=0.15), ports in the order the layout's pins are written.
.subckt nfet S D G B
X0 D G S B sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends
