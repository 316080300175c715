Cells
=====

The pins, sizes and layout of each cell are in its cells/NAME/README.md. This page gives what
the READMEs leave out: where a circuit comes from, and the choices made where the source leaves
one open.

ep_dice_lat_1
-------------

ep_dice_lat_1 is the NDICE latch of "Three design improvements for CMOS latches hardened against
SEU", Section 2 (The DICE). The paper's Figure 2 is not in the text we hold, so the circuit is
rebuilt from the text of that section. The four storage nodes are those of the DICE, named Q1 to
Q4 as the paper names them. Node i is pulled up by a PMOS gated by node i-1 and pulled down by an
NMOS gated by node i+1 (indices mod 4), which is the DICE's interlock.

Devices and the sentence each comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==================  ==================================================================  ===========================================
devices             sentence of Section 2                                               in ep_dice_lat_1
==================  ==================================================================  ===========================================
Q1 to Q4            "Though it has four sensitive nodes: Q1, Q2, Q3 and Q4, the         the four storage nodes
                    recovery process is very fast"
P11/N11, P21/N21    "Connect P12, N12 with P11 and N11 respectively in series, connect  the interlock devices of Q1 and Q3
                    P22, N22 with P21 and N21 respectively."
P12/N12, P22/N22    the same sentence, and "It can prevent the write state from the     clocked devices, off while GATE is high
                    strife of the stored state."
N51, N61            "Connect PMOS transistor P51 and P61 in parallel with N51 and N61   NMOS of the write gates into Q1 and Q3
                    respectively"
P51, P61            the same sentence: "it will reduce the static power dissipation     PMOS of the write gates, so each is a
                    and the loss of threshold"                                          transmission gate
(no N71, N81)       "In order to reduce the write transistor, take out N71 and N81."    Q2 and Q4 have no write device
P1, N1              "So the P6, N6, P7, N7, P8, and N8 are all taken out. There is      the input driver, DN = !D
                    only P1 and N1 needed."
P31/N31, P41/N41    none: the text names no device of Q2 and Q4                         the interlock devices of Q2 and Q4
PC1/NC1, PC3/NC3    none                                                                the clock inverters, GN1 = GN3 = !GATE
PO, NO              none                                                                the output inverter, Q = !Q1
==================  ==================================================================  ===========================================

Choices the text leaves open
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Which nodes are written. With N71 and N81 gone, two write gates remain, and a single input
driver feeds them. We write Q1 and Q3, the two nodes that hold the same value, and both from DN.
Both then move together, so Q2 and Q4 are driven by two transistors that agree and nothing
contends during the write. The D pin sees only the gates of P1 and N1, as in sg13g2_dlhq_1,
whereas writing Q1 from D and Q2 from DN would put a transmission gate on the pin.

Where the series devices go. The paper puts P12/N12 in series with P11/N11 and P22/N22 with
P21/N21 to stop the stored state fighting the write. That fight happens only on the written
nodes, so P11/N11 drive Q1 and P21/N21 drive Q3, and the 12 and 22 devices are clocked. Each
clocked device sits next to its node (Q1, P12, a1, P11, VDD and Q1, N12, b1, N11, VSS), as in a
clocked inverter. This also lets the layout pair P12 with N51 on one GATE column and N12 with P51
on one GN1 column.

Clock polarity and output. The latch is transparent while GATE is high, like sg13g2_dlhq_1:
N51 and N61 take GATE. Q is taken through an inverter of the kit's _1 drive from Q1, which holds
!D, so Q = D. The paper's latch has no output stage.

One inverted clock for each written node. The inverted clock drives a write PMOS (P51, P61) and a
clocked pull-down (N12, N22), so a hit that pulls it low while the latch holds opens that write
path and cuts that pull-down. One clock node serving both written nodes would let DN write Q1 and
Q3, the pair that holds the same value, with a single hit. GN1 therefore drives P51 and N12 only,
and GN3 drives P61 and N22, from two inverters of the same size. A hit on one of them acts as a
hit on its written node, which the DICE restores, and GN1 and GN3 pair with the other nodes as
Q1 and Q3 do.

Sizes. Every device but the output inverter is NMOS 0.53 um or PMOS 0.89 um wide. These are the
widths that leave two gate-contact levels in the band between the strips, which the interlock
wiring needs. The output inverter is NMOS 0.74 um and PMOS 1.12 um, as sg13g2_dlhq_1's. The sizes
were checked by simulation of the schematic with the kit's models, below, before the layout was
drawn.

Simulation before layout
~~~~~~~~~~~~~~~~~~~~~~~~

seu/benches/ep_dice_lat_1_tt.sp and ep_dice_lat_1_ss.sp run the same body,
ep_dice_lat_1_quick.inc, at tt (mos_tt, 1.2 V, 25 C) and ss (mos_ss, 1.08 V, 125 C) on the
schematic. The strike is the current pulse of the paper's Section 3, which seu/benches/strike.inc
defines for this bench and for the generic DICE core in doc/results.rst. It pulls a node away from
what it holds. The latch is written with D, closed, and D is moved to the other value before the
strike. tests/test_seu_bench.py runs both decks in every CI run and checks what follows.

* The latch writes and holds both values at both corners.
* 100 fC on any one storage node, in either stored state, leaves the latch holding.
* 100 fC on each node of a pair upsets it for every pair in some state. The same-value pairs
  Q1+Q3 and Q2+Q4 upset in both states. The adjacent pairs Q1+Q2 and Q3+Q4 upset only while the
  latch holds D = 1 (Q1 to Q4 = 0101), and Q2+Q3 and Q1+Q4 only while it holds D = 0 (1010).
  Both corners give the same list, which is the storage-node part of the [[pair]] list of
  ep_dice_lat_1.groups.toml; the pairs with an inverted clock come from the critical-charge study.
* The integral of each run's strike sources is the struck charge within 1%. Both corners print a
  worst deviation of 1.8e-5.

An adjacent pair upsets in the state in which each struck node's restoring transistor is gated
by the other struck node, as on the generic DICE core in doc/results.rst. The same runs with the
schematic's ``.include`` pointed at build/extracted/ep_dice_lat_1.spice from ``signoff extract``
gave the same verdict in every row at both corners (run on 2026-12-22, outside CI). The critical
charges are left to the critical-charge study, which has not run yet.

ep_tfilt_1
----------

ep_tfilt_1's guard gate is the one of "Three design improvements for CMOS latches hardened
against SEU", Section 2 (The Guard-gates DICE): "The guard-gate based designs avoid such a short
circuit by disconnecting the output from the power supply and ground during the presence of an
SET." The section gives no schematic of the gate in the text we hold, so the gate is drawn as the
two-input C-element that disconnects its output so: two PMOS in series from VDD and two NMOS in
series to VSS, one of each pair gated by A and the other by AD, A delayed. Y is driven only while
A and AD agree, and holds its charge while they differ.

Choices the text leaves open
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The delay. The paper's latch guards against a strike on its own nodes, so its guard gates take
two storage nodes. A filter needs one input and a delayed copy of it, so AD comes from a delay
element of four inverters, the middle two of L = 0.5 um. The window must be at least 300 ps at
tt and the delay at most 1000 ps at ss; ss/tt of the inverter chain is about 1.6, so L was chosen
on the schematic (a sweep of 0.5, 0.55, 0.6 and 0.7 um on 2026-12-23, outside the repository)
where the two margins came out about equal. The extracted cell gives 23% at both ends
(cells/ep_tfilt_1/README.md).

The order of each stack. The A devices sit at the rails and the AD devices at Y, so an edge of A
couples into the stacks' inner nodes J and K, which are not stored, rather than into Y.

No keeper. Y holds only for as long as A and AD differ, at most the window; a keeper would fight
every edge of Y and slow it. A strike on Y itself while it floats is not filtered; a strike on Y
while it is driven is the guard gate's to restore, as in any inverter.
