# ep_cfgreg8

An 8-bit configuration register, triplicated down to its voters, built from sg13g2_dfrbp_1,
sg13g2_mux2_1, ep_maj3_1, ep_tfilt_1 and ep_dice_lat_1, and a second bank of the same 8 bits,
each in one ep_tmr_dfrbp_1. Each bit has three copies (a, b and c)
on their own clocks. A copy holds its own flop, its own mux of din and the fed-back value, its
own ep_maj3_1 voting the three loads into the mux select, its own ep_maj3_1 voting the three
copies' Q into the fed-back value, and its own ep_tfilt_1 between rst_n and the flop's
RESET_B. A copy that is upset is therefore outvoted on q and
written back at its next clock edge. One more ep_maj3_1 a bit drives q, and an ep_dice_lat_1
holds q on rb while rdbk is low.

The second bank stores each bit in one ep_tmr_dfrbp_1, whose three copies sit apart inside
the cell, on clk_a, clk_b and clk_c together. Per bit, an ep_maj3_1 votes the three loads
into the select of one sg13g2_mux2_1 (din or the cell's own Q), and one ep_tfilt_1 filters
rst_n into the cell's RESET_B; Q drives qt. These four cells a bit belong to no one copy.

| port | direction | use |
|---|---|---|
| clk_a, clk_b, clk_c | input | clocks of copies a, b and c, each with its own tree |
| rst_n | input | asynchronous reset of every flop, low active, through each copy's filter |
| load_a, load_b, load_c | input | triplicated write enable, voted in each copy |
| din[7:0] | input | write data |
| q[7:0] | output | voted register value |
| qt[7:0] | output | the second bank's value, from each bit's ep_tmr_dfrbp_1 |
| rb[7:0] | output | readback copy of q, transparent while rdbk is high |
| rdbk | input | readback latch enable |

Instances are named bitN_K_ROLE for copy K of bit N (roles ldv, fbv, mux, rstf and ff), bitN_qv
and bitN_rb for the bit's output voter and readback latch, and bitN_tldv, bitN_tmux, bitN_trstf
and bitN_tmr for the second bank's load voter, mux, filter and triple flop. The only nets that reach more
than one copy are din, load_a, load_b, load_c, rst_n and the copies' Q nets, which feed the
other copies' feedback voters by design. The flow leaves the ports unbuffered so that this
holds in the routed block too. Each copy's ep_tfilt_1 passes rst_n to its flop only once it has
held for the filter window (at least 300 ps at tt and ss by the specification), so a shorter glitch on
rst_n clears no copy, and a strike on one copy's filter clears that copy alone, which the
other two outvote.

A strike that reaches two copies of a bit outvotes the third as surely as a shared net
does, so the copies are placed apart. Each copy's cells and the buffers of its clock tree
sit in a band of whole rows of their own, a at the bottom, b in the middle and c at the
top, fenced by OpenROAD regions. Between neighbouring bands a strip of EPIGUARD_STRIP_UM
(config.mk, 15.12 um, four rows) holds the q voters and readback latches and the whole second
bank, which every copy shares, so no cell of one copy comes closer to a cell of another than
the strip width.
`make block` prints the bands and the least gaps between copies (`python -m
epiguard.placement`) and fails when a cell of a copy or a clock buffer lies outside its
band.

The clocks are timed as one 10 ns clock in three trees (constraint.sdc), so the paths from
one copy's flop into another copy's feedback voter are timed across trees. Skew between
the three clock ports outside the block is not constrained, and the least hold between two
trees is the margin for it. rdbk is a clock of the same source and period, high in the
second half: the latches open once q has settled and close at the edge that loads the
register, and rb is read at the next rising edge of rdbk. CTS builds no tree on rdbk.

| file | holds |
|---|---|
| ep_cfgreg8.v | the structural netlist, read by the flow as written |
| constraint.sdc | clocks and I/O delays |
| config.mk | OpenROAD-flow-scripts settings for the ihp-sg13g2 platform, the strip width among them |
| hooks/bands.tcl | after the floorplan: the three bands, and the strips fenced for global placement |
| hooks/strips_release.tcl | after global placement: the strips' fence lifted |
| hooks/dont_touch.tcl | before global placement: dont_touch on ep_* instances |
| hooks/cts_clock_pins.tcl | before CTS: dont_touch off the ep_* instances on clk_a, clk_b or clk_c (the triple flops), so that CTS can connect their clock pins |
| hooks/clock_bands.tcl | after CTS: each tree's buffers into their copy's band, placed again, and dont_touch back on every ep_* instance |
| hooks/fill.tcl | fill cells before detailed routing |
| timing.tcl | worst setup and hold of each clock, of each launching and capturing clock, and of the outputs at tt and ss, judged by `python -m epiguard.slack` |
