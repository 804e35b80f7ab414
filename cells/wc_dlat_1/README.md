# wc_dlat_1

`wc_dlat_1` is a wirecode transparent latch bit with `Q = IQ`.

## Pins

| pin | direction | function or use | input capacitance at tt (fF) |
|---|---|---|---|
| D | input | signal | 1.78 |
| G | input | signal | 3.47 |
| Q | output | `Q = IQ` |  |
| VDD | inout | power rail |  |
| VSS | inout | ground rail |  |

Input capacitance from lib/wirecode__tt_025C_1v80.lib, written by `wirecode char` (ngspice on the `signoff extract` netlist).

## Devices

| device | model | W (um) | L (um) | threshold |
|---|---|---|---|---|
| MN0 | nfet_01v8 | 0.420 | 0.150 | standard |
| MP0 | pfet_01v8_hvt | 0.550 | 0.150 | high |
| MN1 | nfet_01v8 | 0.420 | 0.150 | standard |
| MP1 | pfet_01v8_hvt | 0.550 | 0.150 | high |
| MN2 | nfet_01v8 | 0.420 | 0.150 | standard |
| MP2 | pfet_01v8_hvt | 0.550 | 0.150 | high |
| MN3 | nfet_01v8 | 0.420 | 0.150 | standard |
| MN4 | nfet_01v8 | 0.420 | 0.150 | standard |
| MP3 | pfet_01v8_hvt | 0.420 | 0.150 | high |
| MP4 | pfet_01v8_hvt | 0.420 | 0.150 | high |
| MN5 | nfet_01v8 | 0.420 | 0.150 | standard |
| MP5 | pfet_01v8_hvt | 0.550 | 0.150 | high |
| MN6 | nfet_01v8 | 0.650 | 0.150 | standard |
| MP6 | pfet_01v8_hvt | 1.00 | 0.150 | high |

Devices from cells/wc_dlat_1/wc_dlat_1.cdl.

## Area

The cell is 14.4 um2 (4.32 x 3.33 um, 9 sites), from the SIZE in cells/wc_dlat_1/wc_dlat_1.lef.

## Timing and power

| corner | VDD (V) | temperature (°C) | D to Q rise (ns) | D to Q fall (ns) | D to Q energy (fJ) | G to Q rise (ns) | G to Q fall (ns) | G to Q energy (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 25 | 0.144 | 0.228 | 20.5 | 0.125 | 0.199 | 17.9 | 32.8 |
| ss | 1.60 | 100 | 0.237 | 0.370 | 16.4 | 0.205 | 0.332 | 14.2 | 34.4 |
| ff | 1.95 | -40 | 0.102 | 0.151 | 23.9 | 0.0899 | 0.127 | 20.8 | 49.9 |

Delays and energies are the table entries at 0.05 ns input slew and 0.002 pF load (index 2, 2, counted from 0). The energy is the internal energy per transition, the mean of rise_power and fall_power, and the leakage is cell_leakage_power, the mean over the input states.

Figures from lib/wirecode__tt_025C_1v80.lib, lib/wirecode__ss_100C_1v60.lib and lib/wirecode__ff_n40C_1v95.lib, written by `wirecode char` (ngspice on the `signoff extract` netlist).

## Beside the kit

| at tt | wc_dlat_1 | sky130_fd_sc_hd__dlxtp_1 |
|---|---|---|
| area (um2) | 14.4 | 15.0 |
| leakage (pW) | 32.8 | 7.93 |
| D to Q rise (ns) | 0.144 | 0.316 |
| D to Q fall (ns) | 0.228 | 0.221 |
| D to Q energy per transition (fJ) | 20.5 | 19.8 |
| G to Q rise (ns) | 0.125 | 0.299 |
| G to Q fall (ns) | 0.199 | 0.264 |
| G to Q energy per transition (fJ) | 17.9 | 19.0 |

Both columns are read from Liberty at 0.05 ns input slew and 0.002 pF load, interpolated where that is no table point: ours from lib/wirecode__tt_025C_1v80.lib, the kit's from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib. Both libraries measure delay at 50% and slew from 20% to 80%. The energy is the mean of rise_power and fall_power.

## Layout

![layout of wc_dlat_1](wc_dlat_1.png)

The picture shows every layer of the GDS that Magic writes from wc_dlat_1.mag.
