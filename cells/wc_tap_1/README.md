# wc_tap_1

`wc_tap_1` is a wirecode well tap. It contains no devices, so it has no timing, no internal energy and no leakage.

## Pins

| pin | direction | use |
|---|---|---|
| VDD | inout | power rail |
| VSS | inout | ground rail |

## Area

The cell is 4.80 um2 (1.44 x 3.33 um, three sites), from the SIZE in cells/wc_tap_1/wc_tap_1.lef.

## Layout

![layout of wc_tap_1](wc_tap_1.png)

The picture shows every layer of the GDS that Magic writes from wc_tap_1.mag.

## Exceptions

- The cell has no transistors, so lclayout does not make it. It is drawn by wirecode/layout.py with the same band code that finishes the logic cells.
- Each tap sits in an island of its own implant that keeps 0.38 um of the other implant all round (nsdm.2, psdm.2). No island can then meet an island or a band edge of a cell in the next row or column, whatever the offset.
