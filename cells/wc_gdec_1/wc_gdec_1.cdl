* wc_gdec_1: NX = NEG ^ X on the virtual rails VVDD and VVSS; PP = OT ? NX : NXP while Z = 0 and PP = 0 while Z = 1
.subckt wc_gdec_1 X NXP NEG OT OTN Z ZN VVDD VVSS NX PP VDD VSS
* N = !(NEG | X)
MN0 N X VVSS VSS nfet_01v8 W=0.42u L=0.15u
MN1 N NEG VVSS VSS nfet_01v8 W=0.42u L=0.15u
MP0 P0 NEG VVDD VDD pfet_01v8_hvt W=0.55u L=0.15u
MP1 N X P0 VDD pfet_01v8_hvt W=0.55u L=0.15u
* NX = !((NEG & X) | N)
MN2 NX NEG N2 VSS nfet_01v8 W=0.42u L=0.15u
MN3 N2 X VVSS VSS nfet_01v8 W=0.42u L=0.15u
MN4 NX N VVSS VSS nfet_01v8 W=0.42u L=0.15u
MP2 P2 N VVDD VDD pfet_01v8_hvt W=0.55u L=0.15u
MP3 NX NEG P2 VDD pfet_01v8_hvt W=0.55u L=0.15u
MP4 NX X P2 VDD pfet_01v8_hvt W=0.55u L=0.15u
* K = OT ? NX : NXP
MN5 K OT NX VSS nfet_01v8 W=0.42u L=0.15u
MP5 K OTN NX VDD pfet_01v8_hvt W=0.42u L=0.15u
MN6 K OTN NXP VSS nfet_01v8 W=0.42u L=0.15u
MP6 K OT NXP VDD pfet_01v8_hvt W=0.42u L=0.15u
* K to PP while Z = 0, PP held at 0 while Z = 1
MN7 PP ZN K VSS nfet_01v8 W=0.42u L=0.15u
MP7 PP Z K VDD pfet_01v8_hvt W=0.42u L=0.15u
MN8 PP Z VSS VSS nfet_01v8 W=0.42u L=0.15u
.ends
