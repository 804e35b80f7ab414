# wirecode

wirecode is a small SKY130 standard-cell library, with the Python package that builds it, for the
pre-encoded radix-4 Booth multiplier of "Increasing the Power Efficiency of Radix-4 Booth Multiplier
with Pre-Encoded Mechanism" (sections 2 and 3). The multiplier group wants exact products at the
lowest energy per operation at 1.8 V, so every cell is judged on energy first and speed second.

This release holds the template, the inverter `wc_inv_1`, the transparent latch `wc_dlat_1`, the
pre-encoder `wc_pre_1`, the gated encoder `wc_genc_1`, the group switch `wc_gsw_1`, the well tap
`wc_tap_1`, the fill `wc_fill_1`,
their Liberty at three corners from our own ngspice runs, the golden model of a partial-product row
(`wirecode/booth.py`), and a routed block (the operand register of the gated row enabled by the
pre-encoder's GE, the pre-encoder on the bus triplet, the encoder on the latched triplet, and the
switch of decoder group 1). The row's outputs are read by the end of G = 1. While G = 0 a bus
triplet of 000 or 111 sets Z at once and forces the products to 0.
Everything the plan asks for and we have not built yet is listed in `signoff/pending`.

## Commands

On a fresh machine, from a clone:

```
make        # .venv with the pinned packages, every view, the block, then signoff
make test   # pytest, then the same build and signoff; the last line is signoff's verdict
```

`make update` copies freshly built views (`.mag`, LEF, Verilog, datasheet, the site LEF and the
Liberty files), the kit bench's rows and figures (`signoff/kit.toml`, `doc/kit.csv`) over the
committed ones and draws each cell's picture, for a developer to commit. Nothing else writes into
committed paths. `wirecode cells` lists the catalogue, `wirecode views
CELL` rebuilds one cell into `build/cells/CELL/` and `make lib` characterises every built cell into
`build/lib/`.

A cell's datasheet and Verilog delays are read from the committed Liberty, so a new cell is added
with `make update`, which characterises before it writes them, and the result is committed
together.

The project needs these tools on PATH, as the `chip` machine has them: `signoff`, Magic 8.3,
Netgen, OpenROAD, KLayout and Python 3.11, with the SKY130 PDK in `$PDK_ROOT` (`sky130A`).

`signoff` is the project's sign-off. Its last line is its verdict: only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, which is not a
release. `make test` exits non-zero on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## How a cell is made

| step | source | tool |
|---|---|---|
| schematic | `cells/<cell>/<cell>.cdl`, by hand, with the kit's device names | |
| placement and routing | the CDL and `cells/<cell>/lclayout.json` | lclayout 0.0.18 with `tech/sky130_wc.py` |
| finishing pass | lclayout's raw GDS | `wirecode/layout.py` (KLayout), then `tech/finish.tcl` (Magic) |
| layout source | `cells/<cell>/<cell>.mag`, generated, fixed timestamp | Magic |
| abstract | `cells/<cell>/<cell>.lef` | Magic `lef write` |
| model | `cells/<cell>/<cell>.v`, from `wirecode/cells.py` and the typical Liberty | `wirecode views` |
| timing and power | `lib/wirecode__<corner>.lib` | `wirecode char` on the `signoff extract` netlist |
| datasheet | `cells/<cell>/README.md`, from `wirecode/templates/datasheet.md.j2` | `wirecode views` |

The well tap and the fill have no transistors, so lclayout does not make them. They are drawn by
`wirecode/layout.py` with the same band code that finishes the logic cells.

The finishing pass trims every diffusion end to the template margin and moves the end licons with
it, covers every licon with li1 by 0.08 um on two opposite sides, extends each pin's li1 to a track
crossing, removes any well tap lclayout inserted, and writes the bands, the markers and the rails.
It stops with an error naming the cell and the item wherever it cannot.

lclayout's router walks Python sets, so its result depends on the hash seed. Each cell's
`lclayout.json` names the seed it was laid out with. lclayout could not route the latch with any seed
or grid we tried, so `wc_dlat_1` is drawn by `cells/wc_dlat_1/wc_dlat_1.py` and finished by the same
Magic step. The attempts are listed in the notes of its datasheet.

## Adding a cell

A new cell needs:

- its entry in `wirecode/cells.py` with `built=True`, and `source="drawn"` if a script draws it (a cell
  without transistors also names its drawer in `wirecode/layout.py` and its LEF class)
- the folder `cells/<cell>/` with the CDL, whose first line says in words what the cell does
  (`* wc_dlat_1: Q follows D while G = 1 and holds while G = 0`), and either `lclayout.json` or a
  drawing script `<cell>.py`, whose tables of coordinates and nets `wirecode.draw.from_tables` draws
  (see `cells/wc_dlat_1/wc_dlat_1.py`)
- a `[[cell]]` entry with `legal = "Z ^ ZN"` in `signoff/wirecode.toml` if the cell takes both senses
  of a signal
- the cell in `[library] cells` of `signoff/wirecode.toml`, and its `brief:cell:` row taken out of
  `signoff/pending`
- a `kit=` counterpart in its catalogue entry if the kit has a like cell, which puts the pair in the
  kit bench and in the datasheet

`make update` then builds the layouts and copies them in, because `signoff extract` reads the
committed ones, and characterises the cells. It runs signoff's spec check for the kit table
`doc/kit.csv`, and copies the Liberty, the Verilog, the kit table and the datasheets over the committed
ones and draws each cell's picture. The developer commits the new and changed files together.

## Characterisation

`wirecode char` simulates the netlist that `signoff extract` writes, with the kit's combined models,
at the three corners of the specification: tt (1.80 V, 25 C), ss (1.60 V, 100 C) and ff (1.95 V,
-40 C). Each table of each cell at each corner is one ngspice session on one thread, and a pool as
wide as the cores runs the sessions. The inputs are straight ramps. One session measures every output
that the same pin and side state switch, or that one control releases, with the same load on each
output, as signoff loads them. A run's energy leaves out the C V^2 of every output that rises in it.

| quantity | how |
|---|---|
| delay | input at 50% to output at 50%, searched from the start of the event, so a slow ramp may give a negative delay |
| side inputs | every state of the inputs in the output's function that lets the pin switch it; inputs outside the function are held at 0, and a complement pin (ZN of Z) switches with its pin |
| transition | 20% to 80% of the output swing; the input ramp's 20% to 80% time is the table's slew |
| axes | slew 0.01 to 1 ns and load 0.0005 to 0.05 pF, 7 x 7 |
| window | each edge is held 3 ns plus 200 ns per pF of load; a point whose output is not within 1% of its rail by then is run again with three and then nine times that, because COR of `wc_genc_1` rises through a 1.0 um device |
| internal energy | supply energy over the event, less leakage over the window and, for a rising output, C V^2 of the load |
| input capacitance | input source charge over the swing at 0.05 ns and 0.002 pF |
| leakage | operating point per input state with gmin at 1e-15 S, because the default 1e-12 S adds about 1.8 pA across every reverse-biased junction; a closed latch is taken in every state it can hold, chosen by a nodeset on its outputs and storage node; ngspice's transient fallback is off, so a state with no DC solution stops the build, as does one below -0.01 pW, and the solver is KLU, which finds the solution of `wc_gsw_1` asleep at ff where Sparse finds none |
| setup and hold | each data pin against the enable falling, in every state where the order of the two edges decides what is stored, 3 x 3 (enable slew x data slew, 2 x 2 for `wc_pre_1`), bisection of 8 steps from a bracket of one to two data-to-output delays, widened at most 4 times |
| setup to the opening edge | `wc_pre_1` only: the bus against G rising, least time at which no output that switches after G is 10% later than with the bus long settled and none that must stand moves by half its swing |
| pulse width | least high pulse on the enable that stores a new value, worst over the states where it does, bisection as above |
| three-state enable | control pin at 50% to output at 50%, 7 x 7; the output is held at the other rail through 500 ohm until 20 ps before the control edge, because a gated stage can still drive its released output from the charge on its virtual rails |
| three-state disable | control pin at 50% to the released output moving 10% of the swing, pulled toward the other rail through 100 kohm from the control's 50% point, 7 x 7 |
| released output capacitance | charge from a source that ramps the released pin, over the swing |

A latch cell is characterised from the catalogue's description of it (enable, data, preset and clear
over the input pins, and outputs as functions of the pins and the stored value IQ), never from pin
names. Every settled state and pin gives a run in which the pin switches and switches back, started
from a nodeset on the state's outputs and storage node. Each run is tried at the two ends of the
table (0.01 ns with 0.0005 pF, and 1 ns with 0.05 pF), and whole tables are run only for the fewest
runs that give every output edge's slowest delay and transition within 1% or 0.5 ps, which takes
`wc_pre_1` from 36 runs to about 8. A latch cell whose data pins also preset or clear it
(`wc_pre_1`) is written as a Liberty statetable, the others as a latch group. Searches are driven
through ngspice's pipe mode, so that a search can decide between runs without loading the models
again.

signoff's own runs of `wc_pre_1` stop on ngspice's parser, which takes the net of pin GE for its
greater-or-equal operator (a `tool:` row in `signoff/pending`). Until that is mended, `make signoff`
also runs `wirecode second wc_pre_1`, which walks a copy of the cell into the start of every event
the function allows in a deck of its own and compares each of the 28 delay tables at 0.05 ns and
2 fF with the slowest such event, within signoff's 5% or 2 ps, at every corner. signoff re-simulates with the same gmin, set under `[spice]` in
`signoff/wirecode.toml`.

## Beside the kit

The `kit` bench (`wirecode/bench/kit.py`, run by signoff at every corner) puts each of our cells
beside its counterpart in `sky130_fd_sc_hd`. `make lib` extracts the kit cells from their Magic
layouts with `signoff extract`, so both sides carry parasitics of the same style (capacitance only).
One ngspice deck per corner holds both cells, each on its own supply and driven by its own sources
with the same ramp (0.05 ns from 20% to 80%) into the same load (2 fF).

| figure | how |
|---|---|
| delay | input at 50% to output at 50%, rise and fall |
| energy per transition | supply energy over a 4 ns event window, less the mean leakage over the window and, for a rising output, C V^2 of the load, mean of rise and fall |
| latch clock energy | the same for G rising and falling with D = Q, and for D toggling while G = 0 |
| leakage | operating point per input state, each node started from a transient that brought a copy of the cell to that state, so a closed latch holds the D it shows |
| input capacitance | input source charge over the event, divided by VDD; a latch's D while it is open, its G with Q unchanged |
| area | SIZE in our LEF and in the kit's |

signoff prints each figure as a stretch row (`signoff/kit.toml`, generated by `wirecode kit-rows`)
and binds the latch's energy per transition, D to Q and G to Q, below the kit cell's at every corner
(second review, S4). `make update` copies the figures from signoff's `spec/values.csv` into
`doc/kit.csv`, which the datasheets read, and `make test` fails when the fresh run and the committed
table differ by more than 1% in any figure.

At tt, in the run that wrote the committed `doc/kit.csv`:

| | `wc_inv_1` | `inv_1` | `wc_dlat_1` | `dlxtp_1` |
|---|---|---|---|---|
| energy per transition (fJ) | 2.32 | 2.88 | 18.8 (D to Q), 16.2 (G to Q) | 26.1, 30.5 |
| G energy, Q unchanged (fJ) | | | 5.46 | 14.3 |
| delay, rise and fall (ps) | 65.4, 39.3 | 54.0, 32.2 | 148, 229 (D to Q) | 338, 237 |
| leakage, mean over the states (pW) | 1.32 | 1.46 | 7.59 | 9.01 |
| area (um2) | 4.80 | 3.75 | 14.4 | 15.0 |

Our latch is below `dlxtp_1` in energy, in every delay, in mean leakage and in area at every corner
(its leakage with G = 1 and D = 1 is above the kit's at tt). Its G pin has
1.74 times the kit's capacitance (3.45 against 1.98 fF), which the G driver pays. Our inverter uses
less energy and has less mean leakage than `inv_1` at every corner, and is slower and larger, because its devices
are 0.42 um and 0.65 um wide against the kit's 0.65 um and 1.0 um and it takes three sites (see its
datasheet). The kit's own Liberty gives 19.8 and 19.0 fJ for the latch and 5.33 pW for the
inverter's leakage, more than 15% from this bench, because it follows other power and leakage
conventions, so we compare only on this bench.

## Encoder leakage

The `encleak` bench (`wirecode/bench/encleak.py`, run by signoff at every corner) puts `wc_genc_1`
alone on its own supply at every triplet, with Z = 1 (OT and OTN released) and with Z = 0, and
solves one operating point at gmin 1e-15 S and another at 1e-16 S. A parked encoder holds the last
live triplet (001 to 110), because GE keeps the operand latches closed while the bus is 000 or 111.
signoff binds the gated leakage below the leakage with the switches on, for each triplet at every
corner, and the two gmin runs within 10% of each other. A stretch row asks for 0.30 at 000 and 111.

Gated over switches on:

| triplet | tt | ss | ff |
|---|---|---|---|
| 000 | 0.851 | 0.897 | 0.836 |
| 001 | 0.902 | 0.899 | 0.894 |
| 010 | 0.854 | 0.903 | 0.839 |
| 011 | 0.919 | 0.905 | 0.907 |
| 100 | 0.864 | 0.992 | 0.848 |
| 101 | 0.906 | 0.992 | 0.899 |
| 110 | 0.866 | 0.992 | 0.850 |
| 111 | 0.920 | 0.992 | 0.911 |

These are the figures of `signoff run signoff/wirecode.toml` on the commit that put COR's Z device
at COR (issue 17). The gated cell leaks 8.2 to 40.6 pW. Only the two three-state output stages are
gated, and COR is held low while Z = 1. With A = 1 its pull-up then holds off the full supply, and at
ss the junction of its drain on COR leaks about as much as the rest of the cell saves, which is why
the ratio at 100 to 111 is closest to 1 there. The datasheet of `wc_genc_1` gives the pull-up's
sizing, and says why the XNOR is not gated as in the paper's Fig. 8.

## Group switch

The `gsw` bench (`wirecode/bench/gsw.py`, run by signoff at every corner) puts `wc_gsw_1` alone on
its own supply in three operating points: each virtual rail held 50 mV from its own rail with Z = 0
and with Z = 1 (ZN the complement), and each at the far rail with Z = 1. It gives the on-resistance
of the header and of the footer, their off leakage, and the Z level at which the header conducts more
and the ZN level at which the footer does. signoff binds the two levels (0 and 1) and the
on-resistances below 350 and 185 ohm, the ss figures of the sizing with 12% margin. These rows stand
in for signoff's logic and arcs checks, which a cell with no logic output does not have, and the
header-polarity fault (`tests/faults/header_polarity.patch`) must fail the first of them.

| | header on (ohm) | footer on (ohm) | header off (pW) | footer off (pW) |
|---|---|---|---|---|
| tt | 231 | 101 | 42.2 | 3.18 |
| ss | 313 | 165 | 27.8 | 50.5 |
| ff | 198 | 66.5 | 145 | 0.206 |

These are the figures of `signoff run signoff/wirecode.toml` on the commit that brought `wc_gsw_1`
into the library. The datasheet of `wc_gsw_1` argues the header's device and gives the sizing runs.

## Template

All lengths are in um. The values live in `tech/sky130_wc.py`.

| item | value | rule it serves |
|---|---|---|
| site | `wc_site`, 0.48 x 3.33, CLASS CORE, SYMMETRY Y | one gate pitch wide, nine met1 tracks high |
| met1 tracks | horizontal, pitch 0.37, offset 0.185 | met1.1 and met1.2 (0.14 each) with room for an mcon landing |
| vertical tracks | pitch 0.48, offset 0.24, one per site | met2 pitch, and the pin crossings below |
| lclayout grid | pitch 0.24 in x, offset 0.24 | gates on 0.48 and contacts between them, none on the side edges |
| rails | met1 and li1, 0.48 wide, centred on y = 0 (VSS) and 3.33 (VDD), one mcon per site | met1.1, li.1, shared by flipped rows |
| pins | li1, each covering a met1-track crossing with room for a 0.17 mcon | li.1, ct.1, router pin access |
| devices | `nfet_01v8` pull-downs, `pfet_01v8_hvt` pull-ups, L = 0.15, W at least 0.42 | the narrowest width the kit's models bin for these devices |
| diffusion to side edge | at least 0.135 | half of difftap.3 (0.27) across an abutment or break |
| diffusion to top or bottom edge | 0.40 | poly.8 and poly.2 across the rail with the gate extension |
| poly contact to side edge | pad at least 0.105 away, npc at least 0.135 | poly.2 (0.21) and npc.2 (0.27) across an abutment |
| n-well | full width, y = 1.60 to 3.52 (0.19 past the top edge) | nwell.1 (0.84 wide once flipped rows share it); diff/tap.8 (0.18 over p-diffusion); diff/tap.9 (0.34 to n-diffusion) |
| nsdm | full width, y = 0 to 1.60 | covers n-diffusion by 0.125 or more; nsdm.2 (0.38 wide) |
| psdm, hvtp | full width, y = 1.60 to 3.33 | psdm covers p-diffusion by 0.125 or more; hvtp covers every `pfet_01v8_hvt` gate; psdm.2 and hvtp.1 (0.38 wide) |
| areaid.standardc | the cell box, in every cell | standard-cell device types in Magic |
| taps | logic cells are tapless; `wc_tap_1` (three sites) ties the n-well to VDD and the substrate to VSS | no cell more than 15 from a tap (latch-up) |

In `wc_tap_1` each tap sits in an island of its own implant that keeps 0.38 of the other implant
all round (nsdm.2, psdm.2), so no island meets an island or a band edge of a cell in the next row or
column, whatever the offset.

## Layout of the repository

| folder | contents |
|---|---|
| `wirecode/` | the catalogue (`cells.py`), template loader, CDL reader, finishing pass, gdstk drawing helpers (`draw.py`), view builders, row generator, golden model of a partial-product row (`booth.py`), characteriser (`char/`), benches run by signoff (`bench/`), datasheets, command line |
| `lib/` | Liberty, one file per corner (generated) |
| `tech/` | lclayout technology file, Magic finishing script, site LEF (generated) |
| `cells/<cell>/` | every view of one cell |
| `block/` | OpenROAD script and KLayout stream-out of the routed block |
| `signoff/` | signoff configuration, the specification's limits and the pending list |
| `tests/` | pytest, with our own inputs in `tests/cases/` |
| `doc/` | the design review table |
