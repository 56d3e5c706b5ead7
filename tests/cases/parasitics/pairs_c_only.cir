* a hand-written C-only extraction (written by the project, not by Magic): two halves, one pair uneven, one Magic-named net
.subckt halves VDD VSS INP INN OUTP OUTN
C0 INP VSS 1.5f
C1 INN VSS 1.25f
C2 INP VSS 0.25f
C3 OUTP OUTN 0.3f
C4 OUTP a_10_20# 2f
C5 INP OUTN 0.1f
C6 INN OUTP 0.1f
C7 OUTN VSS 2f
.ends
