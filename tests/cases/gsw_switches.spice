* stand-in for wc_gsw_1 in the gsw tests: 1 kohm from VDD to VVDD while Z is low and 400 ohm from
* VVSS to VSS while ZN is high, each 1 Tohm when off
.subckt wc_gsw_1 Z ZN VVDD VVSS VDD VSS
S0 VDD VVDD VDD Z header_switch
S1 VVSS VSS ZN VSS footer_switch
.model header_switch sw vt=0.9 vh=0 ron=1000 roff=1e12
.model footer_switch sw vt=0.9 vh=0 ron=400 roff=1e12
.ends
