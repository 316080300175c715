# ep_tmr_dfrbp_1

Three D flip-flops with active-low reset and a majority voter, drive 1. Each copy has its
own clock pin, and Q is the majority of the three stored states, so an upset in one copy
or on one clock does not reach Q. The copies share D and RESET_B, so a transient on either
must be filtered before the cell (ep_tfilt_1 on the reset, for instance).

| pin | direction | function |
|---|---|---|
| CLK_A, CLK_B, CLK_C | input | clock of copy A, B and C, rising edge |
| D | input | data, taken by every copy on its own clock |
| RESET_B | input | asynchronous reset of all three copies, active low |
| Q | output | majority of the three copies |
| Q_N | output | !Q |
| VDD, VSS | supply | rails of the row |

## Circuit

ep_tmr_dfrbp_1.spice has 92 transistors, all sg13_lv_nmos and sg13_lv_pmos with
L = 0.13 um. Each copy (subcircuit ep_tmr_dfrbp_1_copy, 26 transistors) is a master-slave
flip-flop with its own clock inverters.

| stage | function | W (um) |
|---|---|---|
| clock inverters | CKN = !CLK, CKP = !CKN | NMOS 0.42, PMOS 0.64 |
| master | transmission gate from D to A while CLK is low, B = !(A.RESET_B), clocked inverter from B back to A while CLK is high | NMOS 0.42, PMOS 0.42 |
| slave | clocked inverter from B to C while CLK is high, F = !(C.RESET_B), clocked inverter from F back to C while CLK is low | NMOS 0.42, PMOS 0.42 |
| voter | mirror majority gate, QV = !maj(CA, CB, CC) | NMOS 0.42, PMOS 0.64 |
| outputs | Q = !QV, Q_N = !Q | NMOS 0.74, PMOS 1.12 |

RESET_B low forces B and F high, which is a stored 0, whatever the clock does. C holds
each copy's state and feeds the voter directly, which puts two stages fewer between the
clock and Q than taking F would. The slave's write PMOS are 0.42 um wide, so that the
whole slave strip has one height.

## Layout

The cell is 96 sites wide (46.08 um, 174.18 um2). The floorplan is copy A, voter, copy B,
copy C. The three copies are one drawing, mirrored and translated, and each copy's clock
inverters sit between its master and slave.

| block | x (um) |
|---|---|
| copy A | 0.24 to 9.975 |
| voter | 11.455 to 16.685 |
| copy B | 18.165 to 27.9 |
| copy C | 36.105 to 45.84 |

Neighbouring copies repeat at about 17.9 um. The spacing deck's least distance between
sensitive nodes of different copies is 9.430 um, from A of copy A to F of copy B (and 9.435 um
from A of copy B to F of copy C), in `make decks` on this layout; `make table` prints it with
the width it costs. The voter's own strips hold the
output inverters on the left and the majority gate on the right.

Within a copy, every clocked column has a split gate, the NMOS and PMOS halves each with a
tab in the channel and a Metal1 stub to a Metal2 row. CKN runs on the outer rows below
and above the strips, and CKP on the inner rows over them. C leaves each copy on the upper
CKN row. CC and CA reach the voter over the copies on a Metal2 row along the top of the cell, and CB
crosses the gap between copy B and the voter directly. D runs on a Metal2 row along the bottom
of the cell and RESET_B on a row in the channel.

Only Metal1 and Metal2 are used, joined by Via1 of 0.19 um on Metal1 pads of
0.29 x 0.21 um, with Metal2 0.2 um wide and 0.21 um apart. The signal pins are Metal1 pads
of at least 0.26 x 0.49 um with no Metal2 over them. D sits between copy A and the voter,
RESET_B between copies B and C, and each clock pin in its own copy. Rails, taps, NWell and
pSD follow the row template in cells/pcells/tech.py.

## Figures

At tt, at an input slew of 18.6 ps and a load of 23.4 fF (lib/epiguard_tt.lib, from `make lib`
on 2026-12-23; doc/datasheet.rst has both corners): CLK to Q 396.9 ps rising and 366.7 ps
falling, RESET_B to Q 355.3 ps; setup of D 6.2 ps falling and -28.0 ps rising, hold 30.0 ps
rising; recovery of RESET_B -83.0 ps and removal 83.9 ps. The clock arcs are measured with the
three clocks rising together. When they rise apart, Q follows the second clock and comes later
than these figures. The kit's three sg13g2_dfrbp_1 and
its smallest voter, extracted as this cell is, give 271.7 ps and 240.6 ps CLK to Q in the same
bench run (doc/results.rst), so this cell is about 50% slower, for one site less.

signoff's logic and arcs checks run this cell on the input sequence in signoff/epiguard.toml,
because its own input walk never moves the three clocks together; with a sequence it simulates
no setup, hold, recovery or removal, which tests/test_characterize_flop.py checks at one table
point each against decks of its own.

## Views

| file | view |
|---|---|
| ep_tmr_dfrbp_1.py | the PCell |
| ep_tmr_dfrbp_1.spice | the schematic, written apart from the layout |
| ep_tmr_dfrbp_1.v | the functional model, three flip-flops and their majority |
| ep_tmr_dfrbp_1.groups.toml | for the decks: the three copies and their sensitive nodes |

cells/library.toml gives this cell `directions = { D = "INPUT", Q = "OUTPUT" }`, which the
LEF and CDL writers read: D reaches only the transmission gates' diffusions, which they would
take for an output, and Q also drives the Q_N inverter's gates, which makes them refuse it.
