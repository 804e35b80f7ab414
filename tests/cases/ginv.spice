* gated inverter for the characteriser's tests: Y = !A on virtual rails, released while Z = 1 (ZN = !Z)
.subckt ginv A Z ZN Y VDD VSS
XH VV Z VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XF VS ZN VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XP Y A VV VDD sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XN Y A VS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
CV VV VSS 3f
CS VS VSS 3f
.ends
