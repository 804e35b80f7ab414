* a current source into a node that only a capacitor holds: no DC solution
.subckt wc_noop_1 A Y VDD VSS
I1 VSS N1 1u
C1 N1 VSS 1f
R1 A Y 1k
.ends
