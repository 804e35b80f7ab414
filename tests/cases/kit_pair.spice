* two test inverters for the kit bench tests, in the form signoff's extraction writes
.subckt test_inv A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
.ends test_inv
* the same inverter with 10 fF on its input and 1 Gohm across its rails
.subckt test_inv_loaded A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
C0 A VSS 10f
R0 VDD VSS 1e9
.ends test_inv_loaded
* a wide inverter that charges a large load within one event
.subckt test_inv_wide A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.15
X1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=6.5 l=0.15
.ends test_inv_wide
