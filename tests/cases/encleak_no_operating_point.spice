* stand-in for wc_genc_1 with no DC solution: a source that must equal its own voltage plus 1 V,
* so the encleak bench must fail rather than print a transient's end state
.subckt wc_genc_1 A B C Z ZN NEG OT OTN COR VDD VSS
R0 VDD VSS 1e9
B1 N1 VSS V=V(N1)+1
R2 NEG VSS 1e12
R3 OT VSS 1e12
R4 OTN VSS 1e12
R5 COR VSS 1e12
.ends
