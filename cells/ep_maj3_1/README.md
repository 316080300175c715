# ep_maj3_1

Three-input majority gate, drive 1: X = A.B + B.C + C.A. It votes the three copies of
a triplicated register bit, in place of the smallest majority voter of kit gates
(sg13g2_nand2_1 + sg13g2_a22oi_1, 10 sites, 18.14 um² by the kit's LEF).

| pin | direction | |
|---|---|---|
| A, B, C | input | the three votes |
| X | output | the majority |
| VDD, VSS | supply | rails of the row |

## Circuit

ep_maj3_1.spice, 12 transistors, all sg13_lv_nmos / sg13_lv_pmos at L = 0.13 um.

| stage | devices | W (um) |
|---|---|---|
| mirror majority, XN = !maj(A, B, C): NMOS A.B in series, parallel with C in series with A‖B; PMOS the same network to VDD | XN0..XN4, XP0..XP4 | NMOS 0.64, PMOS 1.00 |
| output inverter, X = !XN | XN5, XP5 | NMOS 0.76, PMOS 1.12 (sg13g2_inv_1: 0.74, 1.12) |

The stage-1 widths are the largest that the cell's poly straps leave; the inverter is
about the kit's _1 drive, so that X drives the kit's _1 loads.

## Layout

ep_maj3_1.py draws one NMOS and one PMOS strip, each in one shared diffusion, in the
gate order A B C B A and the inverter:

    NMOS  [m] A [VSS] B [m] C [XN] B [i] A [VSS] XN [X]
    PMOS  [k] A [VDD] B [k] C [XN] B [j] A [VDD] XN [X]

The two A gates are joined by GatPoly under the NMOS strip and the two B gates over
the PMOS strip, so the band between the strips holds only the A, B and C pads
(Metal1, 0.26 x 0.49 um, room for a Via1) and XN's wire to the inverter. Everything
is on Metal1. 8 sites: 3.84 x 3.78 um, 14.52 um² (`python -m epiguard.area`), 0.80 of
the kit-gate voter. Rails, taps under both rails, NWell (0.24 um past each side, from
y = 1.75 um) and pSD (0.07 um past each side) follow the row template in
cells/pcells/tech.py. nSD is never drawn.
