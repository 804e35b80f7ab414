.subckt wc_inv_1 Y A VDD VSS
MN0 Y A VSS VSS nfet_01v8 W=0.65u L=0.15u
MP0 Y A VDD VDD pfet_01v8_hvt W=1.0u L=0.15u
.ends
