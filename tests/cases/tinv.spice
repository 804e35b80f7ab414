* three-state inverter for the characteriser's tests: Y = !A while EN = 1 (ENB = !EN)
.subckt tinv A EN ENB Y VDD VSS
XP1 P1 A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XP2 Y ENB P1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XN2 Y EN N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 N1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
