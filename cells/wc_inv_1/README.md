# wc_inv_1

`wc_inv_1` is a wirecode inverter with `Y = !A`.

## Pins

| pin | direction | function or use | input capacitance at tt (fF) |
|---|---|---|---|
| A | input | signal | 2.56 |
| Y | output | `Y = !A` |  |
| VDD | inout | power rail |  |
| VSS | inout | ground rail |  |

Input capacitance from lib/wirecode__tt_025C_1v80.lib, written by `wirecode char` (ngspice on the `signoff extract` netlist).

## Devices

| device | model | W (um) | L (um) | threshold |
|---|---|---|---|---|
| MN0 | nfet_01v8 | 0.650 | 0.150 | standard |
| MP0 | pfet_01v8_hvt | 1.00 | 0.150 | high |

Devices from cells/wc_inv_1/wc_inv_1.cdl.

## Area

The cell is 4.80 um2 (1.44 x 3.33 um, three sites), from the SIZE in cells/wc_inv_1/wc_inv_1.lef.

## Timing and power

| corner | VDD (V) | temperature (°C) | A to Y rise (ns) | A to Y fall (ns) | A to Y energy (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|
| tt | 1.80 | 25 | 0.0542 | 0.0324 | 2.86 | 4.70 |
| ss | 1.60 | 100 | 0.0695 | 0.0442 | 2.49 | 7.77 |
| ff | 1.95 | -40 | 0.0472 | 0.0225 | 3.09 | 8.53 |

Delays and energies are the table entries at 0.05 ns input slew and 0.002 pF load (index 2, 2, counted from 0). The energy is the internal energy per transition, the mean of rise_power and fall_power, and the leakage is cell_leakage_power, the mean over the input states.

Figures from lib/wirecode__tt_025C_1v80.lib, lib/wirecode__ss_100C_1v60.lib and lib/wirecode__ff_n40C_1v95.lib, written by `wirecode char` (ngspice on the `signoff extract` netlist).

## Beside the kit

| at tt | wc_inv_1 | sky130_fd_sc_hd__inv_1 |
|---|---|---|
| area (um2) | 4.80 | 3.75 |
| leakage (pW) | 4.70 | 5.33 |
| A to Y rise (ns) | 0.0542 | 0.0461 |
| A to Y fall (ns) | 0.0324 | 0.0328 |
| A to Y energy per transition (fJ) | 2.86 | 2.61 |

Both columns are read from Liberty at 0.05 ns input slew and 0.002 pF load, interpolated where that is no table point: ours from lib/wirecode__tt_025C_1v80.lib, the kit's from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib. Both libraries measure delay at 50% and slew from 20% to 80%. The energy is the mean of rise_power and fall_power.

## Layout

![layout of wc_inv_1](wc_inv_1.png)

The picture shows every layer of the GDS that Magic writes from wc_inv_1.mag.

## Exceptions

- The cell takes three sites. In two, the poly contact of A sits between the drains and no li1 path for Y keeps li.3 (0.17 um) from it, so lclayout places the transistors in the second column.
