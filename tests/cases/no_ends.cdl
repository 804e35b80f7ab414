.subckt wc_inv_1 A Y VDD VSS
MN0 Y A VSS VSS nfet_01v8 W=0.65u L=0.15u
