* wc_genc_1: NEG = A; OT = B ^ C and OTN = !(B ^ C), both released while Z = 1; COR = A & ZN
.subckt wc_genc_1 A B C Z ZN NEG OT OTN COR VDD VSS
* input complements
MN0 BN B VSS VSS nfet_01v8 W=0.42u L=0.15u
MP0 BN B VDD VDD pfet_01v8_hvt W=0.42u L=0.15u
MN1 CN C VSS VSS nfet_01v8 W=0.42u L=0.15u
MP1 CN C VDD VDD pfet_01v8_hvt W=0.42u L=0.15u
* XNOR, X = !((B & CN) | (BN & C))
MN2 X B N2 VSS nfet_01v8 W=0.42u L=0.15u
MN3 N2 CN VSS VSS nfet_01v8 W=0.42u L=0.15u
MN4 X BN N4 VSS nfet_01v8 W=0.42u L=0.15u
MN5 N4 C VSS VSS nfet_01v8 W=0.42u L=0.15u
MP2 P2 B VDD VDD pfet_01v8_hvt W=0.55u L=0.15u
MP3 P2 CN VDD VDD pfet_01v8_hvt W=0.55u L=0.15u
MP4 X BN P2 VDD pfet_01v8_hvt W=0.55u L=0.15u
MP5 X C P2 VDD pfet_01v8_hvt W=0.55u L=0.15u
* XOR
MN6 Y X VSS VSS nfet_01v8 W=0.42u L=0.15u
MP6 Y X VDD VDD pfet_01v8_hvt W=0.42u L=0.15u
* OT = !X and OTN = !Y, each through a header on Z and a footer on ZN at the rails, so that the
* node between a header or footer and its data device follows the output while it is released
MN7 OT X N7 VSS nfet_01v8 W=0.42u L=0.15u
MN8 N7 ZN VSS VSS nfet_01v8 W=0.42u L=0.15u
MP7 OT X P7 VDD pfet_01v8_hvt W=0.65u L=0.15u
MP8 P7 Z VDD VDD pfet_01v8_hvt W=0.65u L=0.15u
MN9 OTN Y N9 VSS nfet_01v8 W=0.42u L=0.15u
MN10 N9 ZN VSS VSS nfet_01v8 W=0.42u L=0.15u
MP9 OTN Y P9 VDD pfet_01v8_hvt W=0.65u L=0.15u
MP10 P9 Z VDD VDD pfet_01v8_hvt W=0.65u L=0.15u
* NEG buffer
MN11 AN A VSS VSS nfet_01v8 W=0.42u L=0.15u
MP11 AN A VDD VDD pfet_01v8_hvt W=0.42u L=0.15u
MN12 NEG AN VSS VSS nfet_01v8 W=0.42u L=0.15u
MP12 NEG AN VDD VDD pfet_01v8_hvt W=0.65u L=0.15u
* COR = !(AN | Z)
MN13 COR AN VSS VSS nfet_01v8 W=0.42u L=0.15u
MN14 COR Z VSS VSS nfet_01v8 W=0.42u L=0.15u
MP13 P13 AN VDD VDD pfet_01v8_hvt W=0.55u L=0.15u
MP14 COR Z P13 VDD pfet_01v8_hvt W=0.42u L=1.0u
.ends
