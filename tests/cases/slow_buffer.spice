* stand-in cells for the settle tests: Y follows A through 100 kohm (wc_slow_1) or 10 Mohm (wc_stuck_1)
.subckt wc_slow_1 A Y VDD VSS
B1 N1 VSS V=V(A)
R1 N1 Y 100k
.ends
.subckt wc_stuck_1 A Y VDD VSS
B1 N1 VSS V=V(A)
R1 N1 Y 10meg
.ends
