* wc_tap_1: n-well to VDD and substrate to VSS, no devices
.subckt wc_tap_1 VDD VSS
.ends
