# wc_fill_1

`wc_fill_1` is a wirecode fill, one site. It contains no devices, so it has no timing, no internal energy and no leakage.

## Pins

| pin | direction | use |
|---|---|---|
| VDD | inout | power rail |
| VSS | inout | ground rail |

## Area

The cell is 1.60 um2 (0.48 x 3.33 um, one site), from the SIZE in cells/wc_fill_1/wc_fill_1.lef.

## Layout

![layout of wc_fill_1](wc_fill_1.png)

The picture shows every layer of the GDS that Magic writes from wc_fill_1.mag.

## Exceptions

- The cell has no transistors, so lclayout does not make it. It is drawn by wirecode/layout.py with the same band code that finishes the logic cells.
