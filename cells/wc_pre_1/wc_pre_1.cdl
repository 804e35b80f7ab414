* wc_pre_1: Z = 1 when the bus triplet A, B, C is 000 or 111 (0X), set at once while G = 0 and held otherwise, Z = EQ while G = 1, RN = 0 sets Z; ZN = !Z; GE = G & !EQ & RN enables the operand latches
.subckt wc_pre_1 A B C G RN Z ZN GE VDD VSS
* input complements
MN0 AN A VSS VSS nfet_01v8 W=0.42u L=0.15u
MP0 AN A VDD VDD pfet_01v8_hvt W=0.42u L=0.15u
MN1 BN B VSS VSS nfet_01v8 W=0.42u L=0.15u
MP1 BN B VDD VDD pfet_01v8_hvt W=0.42u L=0.15u
MN2 CN C VSS VSS nfet_01v8 W=0.42u L=0.15u
MP2 CN C VDD VDD pfet_01v8_hvt W=0.42u L=0.15u
* EQN = !((A & B & C) | (AN & BN & CN))
MN3 EQN A N3 VSS nfet_01v8 W=0.42u L=0.15u
MN4 N3 B N4 VSS nfet_01v8 W=0.42u L=0.15u
MN5 N4 C VSS VSS nfet_01v8 W=0.42u L=0.15u
MN6 EQN AN N6 VSS nfet_01v8 W=0.42u L=0.15u
MN7 N6 BN N7 VSS nfet_01v8 W=0.42u L=0.15u
MN8 N7 CN VSS VSS nfet_01v8 W=0.42u L=0.15u
MP3 P3 A VDD VDD pfet_01v8_hvt W=0.55u L=0.15u
MP4 P3 B VDD VDD pfet_01v8_hvt W=0.55u L=0.15u
MP5 P3 C VDD VDD pfet_01v8_hvt W=0.55u L=0.15u
MP6 EQN AN P3 VDD pfet_01v8_hvt W=0.55u L=0.15u
MP7 EQN BN P3 VDD pfet_01v8_hvt W=0.55u L=0.15u
MP8 EQN CN P3 VDD pfet_01v8_hvt W=0.55u L=0.15u
* GEN = !(G & EQN & RN), GE drives the operand latches' enables
MN9 GEN G N9 VSS nfet_01v8 W=0.55u L=0.15u
MN10 N9 EQN N10 VSS nfet_01v8 W=0.55u L=0.15u
MN11 N10 RN VSS VSS nfet_01v8 W=0.55u L=0.15u
MP9 GEN G VDD VDD pfet_01v8_hvt W=0.42u L=0.15u
MP10 GEN EQN VDD VDD pfet_01v8_hvt W=0.42u L=0.15u
MP11 GEN RN VDD VDD pfet_01v8_hvt W=0.42u L=0.15u
MN12 GE GEN VSS VSS nfet_01v8 W=0.84u L=0.15u
MP12 GE GEN VDD VDD pfet_01v8_hvt W=1.00u L=0.15u
* S = !(EQN & RN) sets Z
MN13 S EQN N13 VSS nfet_01v8 W=0.42u L=0.15u
MN14 N13 RN VSS VSS nfet_01v8 W=0.42u L=0.15u
MP13 S EQN VDD VDD pfet_01v8_hvt W=0.42u L=0.15u
MP14 S RN VDD VDD pfet_01v8_hvt W=0.42u L=0.15u
* ZI = !(S | (Z & GEN)): set by S, cleared by GE, held by Z otherwise
MN15 ZI S VSS VSS nfet_01v8 W=0.42u L=0.15u
MN16 ZI Z N16 VSS nfet_01v8 W=0.42u L=0.15u
MN17 N16 GEN VSS VSS nfet_01v8 W=0.42u L=0.15u
MP15 P15 S VDD VDD pfet_01v8_hvt W=0.55u L=0.15u
MP16 ZI Z P15 VDD pfet_01v8_hvt W=0.55u L=0.15u
MP17 ZI GEN P15 VDD pfet_01v8_hvt W=0.55u L=0.15u
* outputs
MN18 Z ZI VSS VSS nfet_01v8 W=0.64u L=0.15u
MP18 Z ZI VDD VDD pfet_01v8_hvt W=0.84u L=0.15u
MN19 ZN Z VSS VSS nfet_01v8 W=0.64u L=0.15u
MP19 ZN Z VDD VDD pfet_01v8_hvt W=0.84u L=0.15u
.ends
