# ep_dice_lat_1

A transparent-high D latch of drive 1 whose state is held in the four interlocked nodes
of an NDICE core, so that a charge collected on any one storage node does not change
what it holds. It stands in for sg13g2_dlhq_1 and has the same pins.

| pin | direction | function |
|---|---|---|
| D | input | data, passed to Q while GATE is high |
| GATE | input | enable, active high; the latch holds while GATE is low |
| Q | output | the stored value |
| VDD, VSS | supply | rails of the row |

## Circuit

ep_dice_lat_1.spice has 24 transistors, all sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um.
doc/cells.rst gives the sentence of the hardened-latch paper that each device comes from.

| stage | devices | W (um) |
|---|---|---|
| input driver, DN = !D | XP1, XN1 | NMOS 0.53, PMOS 0.89 |
| clock inverters, GN1 = GN3 = !GATE | XPC1/XNC1, XPC3/XNC3 | NMOS 0.53, PMOS 0.89 |
| transmission gates DN to Q1 (GN1) and Q3 (GN3) | XN51/XP51, XN61/XP61 | NMOS 0.53, PMOS 0.89 |
| clocked drivers of Q1 (GN1) and Q3 (GN3) | XP11/XP12/XN12/XN11, XP21/XP22/XN22/XN21 | NMOS 0.53, PMOS 0.89 |
| drivers of Q2 and Q4 | XP31/XN31, XP41/XN41 | NMOS 0.53, PMOS 0.89 |
| output inverter, Q = !Q1 | XPO, XNO | NMOS 0.74, PMOS 1.12 |

While GATE is high the two transmission gates write DN into Q1 and Q3, and the clocked
drivers of those nodes are off, so nothing fights the write. Q2 and Q4 follow through
their own drivers. When GATE falls the transmission gates open and the four nodes hold
each other as a DICE: Q1 = Q3 = !D and Q2 = Q4 = D.

Each written node has its own inverted clock. A hit that pulls GN1 low opens Q1's write
path and cuts Q1's clocked pull-down, which acts on Q1 alone as a hit on Q1 does, and the
DICE restores it. A clock shared by Q1 and Q3 would open both write paths at once, and DN
would write the interlocked pair. GN1 and GN3 are therefore node pairs of their own in the
group file: each pairs as its written node does.

## Layout

The cell is 23 sites wide, and doc/results.rst gives its area against sg13g2_dlhq_1. From
left to right it holds GN3's clock inverter, the input inverter, GN1's clock inverter, the
Q1 block, Q2, the Q3 block, Q4 and the output inverter. Each storage node has one drain
column. Its PMOS sits left of the column and its NMOS right of it, so each interlock wire
runs in the band between the strips to a neighbouring node without crossing another node's
column. GATE is a GatPoly strap under the NMOS strip, and GN1 one over the PMOS strip. A
clock inverter in the middle of the cell would cut those wires, so GN3's inverter sits at the
left end, as far from Q1 as the cell allows, and GN3 runs to the Q3 block on Metal2 over the
PMOS strip. Q1, Q4 and DN also run on Metal2, which the LEF lists as OBS. The pins are on
Metal1. The spacing deck's figures for the fifteen node pairs are in doc/results.rst.

## Timing and model

doc/datasheet.rst gives its delays, setup, hold and least GATE pulse beside
sg13g2_dlhq_1's, from lib/ at tt and ss. The setup, hold and pulse-width tables are 4 x 4
on the kit's constraint slews. The Verilog model (verilog/ep_dice_lat_1.v, written from
ep_dice_lat_1.v and the tt Liberty) holds their values at 0.0966 ns in $setuphold and
$width, which drive a notifier, so a violation makes the stored value x, as in the kit's
sequential models. Icarus Verilog parses timing checks but does not run them, so under
Icarus the model times the same windows itself; `vvp ... +notimingchecks` turns both off.
