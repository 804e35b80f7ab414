* stand-in for wc_genc_1 in the encleak tests: 1 Gohm across the rails, 1 Gohm from VDD to Z,
* and 1 Tohm from each output to VSS so that no node floats
.subckt wc_genc_1 A B C Z ZN NEG OT OTN COR VDD VSS
R0 VDD VSS 1e9
R1 VDD Z 1e9
R2 NEG VSS 1e12
R3 OT VSS 1e12
R4 OTN VSS 1e12
R5 COR VSS 1e12
.ends
