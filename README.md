# wirecode

wirecode is a small SKY130 standard-cell library, with the Python package that builds it, for the
pre-encoded radix-4 Booth multiplier of "Increasing the Power Efficiency of Radix-4 Booth Multiplier
with Pre-Encoded Mechanism" (sections 2 and 3). The multiplier group wants exact products at the
lowest energy per operation at 1.8 V, so every cell is judged on energy first and speed second.

This release holds the template, the inverter `wc_inv_1`, the well tap `wc_tap_1`, the fill
`wc_fill_1` and a first routed block (a chain of inverters, the G driver that the operand register
will need). Everything the plan asks for and we have not built yet is listed in `signoff/pending`.

## Commands

On a fresh machine, from a clone:

```
make        # .venv with the pinned packages, every view, the block, then signoff
make test   # pytest, then the same build and signoff; the last line is signoff's verdict
```

`make update` copies freshly built views (`.mag`, LEF, Verilog, the site LEF) over the committed
ones, for a developer to commit. Nothing else writes into committed paths. `wirecode cells` lists
the catalogue and `wirecode views CELL` rebuilds one cell into `build/cells/CELL/`.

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
| model | `cells/<cell>/<cell>.v`, from `wirecode/cells.py` | `wirecode views` |

The well tap and the fill have no transistors, so lclayout does not make them. They are drawn by
`wirecode/layout.py` with the same band code that finishes the logic cells.

The finishing pass trims every diffusion end to the template margin and moves the end licons with
it, covers every licon with li1 by 0.08 um on two opposite sides, extends each pin's li1 to a track
crossing, removes any well tap lclayout inserted, and writes the bands, the markers and the rails.
It stops with an error naming the cell and the item wherever it cannot.

`wc_inv_1` takes three sites. In two, the poly contact of A sits between the drains and no li1
path for Y keeps li.3 (0.17 um) from it, so lclayout places the transistors in the second column.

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
| `wirecode/` | the catalogue (`cells.py`), template loader, CDL reader, finishing pass, view builder, row generator, command line |
| `tech/` | lclayout technology file, Magic finishing script, site LEF (generated) |
| `cells/<cell>/` | every view of one cell |
| `block/` | OpenROAD script and KLayout stream-out of the routed block |
| `signoff/` | signoff configuration, the specification's limits and the pending list |
| `tests/` | pytest, with our own inputs in `tests/cases/` |
| `doc/` | the design review table |
