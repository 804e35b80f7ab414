* wc_gsw_1: VVDD is tied to VDD while Z = 0 and VVSS to VSS while ZN = 1; both float while Z = 1
.subckt wc_gsw_1 Z ZN VVDD VVSS VDD VSS
* header, 16 fingers
MP0 VVDD Z VDD VDD pfet_01v8_hvt W=1.15u L=0.15u
MP1 VVDD Z VDD VDD pfet_01v8_hvt W=1.15u L=0.15u
MP2 VVDD Z VDD VDD pfet_01v8_hvt W=1.15u L=0.15u
MP3 VVDD Z VDD VDD pfet_01v8_hvt W=1.15u L=0.15u
MP4 VVDD Z VDD VDD pfet_01v8_hvt W=1.15u L=0.15u
MP5 VVDD Z VDD VDD pfet_01v8_hvt W=1.15u L=0.15u
MP6 VVDD Z VDD VDD pfet_01v8_hvt W=1.15u L=0.15u
MP7 VVDD Z VDD VDD pfet_01v8_hvt W=1.15u L=0.15u
MP8 VVDD Z VDD VDD pfet_01v8_hvt W=1.15u L=0.15u
MP9 VVDD Z VDD VDD pfet_01v8_hvt W=1.15u L=0.15u
MP10 VVDD Z VDD VDD pfet_01v8_hvt W=1.15u L=0.15u
MP11 VVDD Z VDD VDD pfet_01v8_hvt W=1.15u L=0.15u
MP12 VVDD Z VDD VDD pfet_01v8_hvt W=1.15u L=0.15u
MP13 VVDD Z VDD VDD pfet_01v8_hvt W=1.15u L=0.15u
MP14 VVDD Z VDD VDD pfet_01v8_hvt W=1.15u L=0.15u
MP15 VVDD Z VDD VDD pfet_01v8_hvt W=1.15u L=0.15u
* footer, 10 fingers
MN0 VVSS ZN VSS VSS nfet_01v8 W=0.86u L=0.15u
MN1 VVSS ZN VSS VSS nfet_01v8 W=0.86u L=0.15u
MN2 VVSS ZN VSS VSS nfet_01v8 W=0.86u L=0.15u
MN3 VVSS ZN VSS VSS nfet_01v8 W=0.86u L=0.15u
MN4 VVSS ZN VSS VSS nfet_01v8 W=0.86u L=0.15u
MN5 VVSS ZN VSS VSS nfet_01v8 W=0.86u L=0.15u
MN6 VVSS ZN VSS VSS nfet_01v8 W=0.86u L=0.15u
MN7 VVSS ZN VSS VSS nfet_01v8 W=0.86u L=0.15u
MN8 VVSS ZN VSS VSS nfet_01v8 W=0.86u L=0.15u
MN9 VVSS ZN VSS VSS nfet_01v8 W=0.86u L=0.15u
.ends
