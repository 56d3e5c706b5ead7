* Second copy (Netgen needs two files): hierarchical buffer calling inv without defining it: Netgen makes inv a black box.
.subckt hbuf A Y VDD VSS
XI1 A N1 VDD VSS inv
XI2 N1 Y VDD VSS inv
.ends
