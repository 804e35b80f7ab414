* wc_dlat_1: Q follows D while G = 1 and holds while G = 0
.subckt wc_dlat_1 D G Q VDD VSS
* gate complement
MN0 GN G VSS VSS nfet_01v8 W=0.42u L=0.15u
MP0 GN G VDD VDD pfet_01v8_hvt W=0.55u L=0.15u
* data inverter
MN1 DN D VSS VSS nfet_01v8 W=0.42u L=0.15u
MP1 DN D VDD VDD pfet_01v8_hvt W=0.55u L=0.15u
* pass gate, on while G = 1
MN2 M G DN VSS nfet_01v8 W=0.42u L=0.15u
MP2 M GN DN VDD pfet_01v8_hvt W=0.55u L=0.15u
* keeper, a clocked inverter from MB on while G = 0
MN3 M GN KN VSS nfet_01v8 W=0.42u L=0.15u
MN4 KN MB VSS VSS nfet_01v8 W=0.42u L=0.15u
MP3 M G KP VDD pfet_01v8_hvt W=0.42u L=0.15u
MP4 KP MB VDD VDD pfet_01v8_hvt W=0.42u L=0.15u
* storage inverter
MN5 MB M VSS VSS nfet_01v8 W=0.42u L=0.15u
MP5 MB M VDD VDD pfet_01v8_hvt W=0.55u L=0.15u
* output
MN6 Q M VSS VSS nfet_01v8 W=0.42u L=0.15u
MP6 Q M VDD VDD pfet_01v8_hvt W=0.65u L=0.15u
.ends
