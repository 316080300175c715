# ep_maj3_1

A three-input majority gate of drive 1, X = A.B + B.C + C.A. It votes the three copies
of a triplicated register bit, in place of the smallest majority voter of kit gates
(sg13g2_nand2_1 + sg13g2_a22oi_1). doc/results.rst compares the two.

| pin | direction | function |
|---|---|---|
| A, B, C | input | the three votes |
| X | output | the majority |
| VDD, VSS | supply | rails of the row |

## Circuit

ep_maj3_1.spice has 12 transistors, all sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um.

| stage | devices | W (um) |
|---|---|---|
| mirror majority, XN = !maj(A, B, C) | XN0 to XN4, XP0 to XP4 | NMOS 0.64, PMOS 1.00 |
| output inverter, X = !XN | XN5, XP5 | NMOS 0.76, PMOS 1.12 |

In the first stage the pull-down is A and B in series, in parallel with C in series with
A and B side by side, and the pull-up is the same network of PMOS. Its widths are the
largest that the cell's poly straps leave. The inverter is about the size of
sg13g2_inv_1 (0.74 and 1.12 um), so X drives the kit's _1 loads.

## Layout

We draw one NMOS and one PMOS strip, each a single shared diffusion, in the gate order
A B C B A followed by the inverter:

    NMOS  [m] A [VSS] B [m] C [XN] B [i] A [VSS] XN [X]
    PMOS  [k] A [VDD] B [k] C [XN] B [j] A [VDD] XN [X]

The two A gates are joined by GatPoly under the NMOS strip and the two B gates over the
PMOS strip. The band between the strips then holds only the A, B and C pads (Metal1,
0.26 x 0.49 um, room for a Via1) and XN's wire to the inverter, so the whole cell is on
Metal1. The cell is 8 sites wide. Rails, taps, NWell and pSD follow the row template in
cells/pcells/tech.py, and nSD is never drawn.
