* stand-in for wc_gsw_1 in the input capacitance test: 10 fF on Z and 5 fF on ZN, nothing else
.subckt wc_gsw_1 Z ZN VVDD VVSS VDD VSS
cz Z VSS 10f
czn ZN VSS 5f
rvvdd VVDD VDD 1k
rvvss VVSS VSS 1k
.ends
