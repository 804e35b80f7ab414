* wc_fill_1: rails, wells and bands only, no devices
.subckt wc_fill_1 VDD VSS
.ends
