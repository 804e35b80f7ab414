* wc_inv_1: Y = !A
.subckt wc_inv_1 A Y VDD VSS
MN0 Y A VSS VSS nfet_01v8 W=0.42u L=0.15u
MP0 Y A VDD VDD pfet_01v8_hvt W=0.65u L=0.15u
.ends
