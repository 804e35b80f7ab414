# wirecode

wirecode is a small SKY130 standard-cell library, with the Python package that builds it, for the
pre-encoded radix-4 Booth multiplier of "Increasing the Power Efficiency of Radix-4 Booth Multiplier
with Pre-Encoded Mechanism" (sections 2 and 3). The multiplier group wants exact products at the
lowest energy per operation at 1.8 V, so every cell is judged on energy first and speed second.

This release holds the template, the inverter `wc_inv_1`, the transparent latch `wc_dlat_1`, the
well tap `wc_tap_1`, the fill `wc_fill_1`, their Liberty at three corners from our own ngspice
runs, and a first routed block (the operand register of the gated row with its G driver).
Everything the plan asks for and we have not built yet is listed in `signoff/pending`.

## Commands

On a fresh machine, from a clone:

```
make        # .venv with the pinned packages, every view, the block, then signoff
make test   # pytest, then the same build and signoff; the last line is signoff's verdict
```

`make update` copies freshly built views (`.mag`, LEF, Verilog, datasheet, the site LEF and the
Liberty files) over the committed ones and draws each cell's picture, for a developer to commit.
Nothing else writes into committed paths. `wirecode cells` lists the catalogue, `wirecode views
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
`lclayout.json` names the seed it was laid out with. lclayout could not route the latch. On the 0.24 um
grid, hash seed 2 converged and then stopped on an assertion in lclayout's router, and seeds 0, 1, 3
and 4 had not converged after about 200 iterations when we stopped them. On a 0.12 um grid, seed 0
stopped on the same assertion. `wc_dlat_1` is therefore
drawn by `cells/wc_dlat_1/wc_dlat_1.py` and finished by the same Magic step.

`wc_inv_1` takes three sites. In two, the poly contact of A sits between the drains and no li1
path for Y keeps li.3 (0.17 um) from it, so lclayout places the transistors in the second column.

## Characterisation

`wirecode char` simulates the netlist that `signoff extract` writes, with the kit's combined models,
at the three corners of the specification: tt (1.80 V, 25 C), ss (1.60 V, 100 C) and ff (1.95 V,
-40 C). Each table of each cell at each corner is one ngspice session on one thread, and a pool as
wide as the cores runs the sessions. The inputs are straight ramps.

| quantity | how |
|---|---|
| delay | input at 50% to output at 50%, searched from the start of the event, so a slow ramp may give a negative delay |
| transition | 20% to 80% of the output swing; the input ramp's 20% to 80% time is the table's slew |
| axes | slew 0.01 to 1 ns and load 0.0005 to 0.05 pF, 7 x 7 |
| internal energy | supply energy over the event, less leakage over the window and, for a rising output, C V^2 of the load |
| input capacitance | input source charge over the swing at 0.05 ns and 0.002 pF |
| leakage | operating point per input state with gmin at 1e-15 S, because the default 1e-12 S adds about 1.8 pA across every reverse-biased junction; a closed latch holds the D it shows, chosen by a nodeset on Q and on its storage node |
| setup and hold | D against G falling, 3 x 3 (G slew x D slew), bisection of 8 steps from a bracket of one to two D-to-Q delays, widened at most 4 times |
| pulse width | least high pulse on G that passes D both ways, bisection as above |
| three-state enable | control pin at 50% to output at 50%, the output starting at the other rail, 7 x 7 |
| three-state disable | control pin at 50% to the released output moving 10% of the swing, pulled toward the other rail through 100 kohm from the control's 50% point, 7 x 7 |
| released output capacitance | charge from a source that ramps the released pin, over the swing |

A latch is driven through ngspice's pipe mode, so that a search can decide between runs without
loading the models again. signoff re-simulates with the same gmin, set under `[spice]` in
`signoff/wirecode.toml`.

At tt, beside the kit's cells and read from both Liberty files at 0.05 ns and 0.002 pF (each
datasheet has the table), `wc_dlat_1` is below `sky130_fd_sc_hd__dlxtp_1` in area, leakage and
energy per transition. `wc_inv_1` is below `sky130_fd_sc_hd__inv_1` in leakage and energy per
transition, and takes more area and more delay, because its devices are 0.42 um and 0.65 um wide
against the kit's 0.65 um and 1.0 um.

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
| `wirecode/` | the catalogue (`cells.py`), template loader, CDL reader, finishing pass, view builder, row generator, characteriser (`char/`), datasheets, kit comparison, command line |
| `lib/` | Liberty, one file per corner (generated) |
| `tech/` | lclayout technology file, Magic finishing script, site LEF (generated) |
| `cells/<cell>/` | every view of one cell |
| `block/` | OpenROAD script and KLayout stream-out of the routed block |
| `signoff/` | signoff configuration, the specification's limits and the pending list |
| `tests/` | pytest, with our own inputs in `tests/cases/` |
| `doc/` | the design review table |
