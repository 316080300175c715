* ep_dice_lat_1: transparent-high D latch with the NDICE storage core of "Three design
* improvements for CMOS latches hardened against SEU", Section 2, reconstructed from its text;
* doc/cells.rst names the sentence each device comes from.
* Q1 and Q3 hold !D and are written through the transmission gates 51 and 61 while GATE is
* high. Their own drivers are clocked (P12/N12 and P22/N22 next to the node), so they float
* while the gates write. Q2 and Q4 hold D. Node i is pulled up by a PMOS gated by node i-1
* and down by an NMOS gated by node i+1, indices mod 4, as in the DICE.
* Each written node has its own inverted clock (GN1 for Q1, GN3 for Q3), so that a hit on one
* opens one write path only.
* Sizes: every device l=0.13u, NMOS w=0.53u and PMOS w=0.89u; the output inverter has the
* kit's _1 drive, NMOS w=0.74u and PMOS w=1.12u.
.subckt ep_dice_lat_1 D GATE Q VDD VSS
* input driver
XP1 DN D VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1 m=1
XN1 DN D VSS VSS sg13_lv_nmos w=0.53u l=0.13u ng=1 m=1
* clock inverters, GN1 for Q1's side and GN3 for Q3's
XPC1 GN1 GATE VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1 m=1
XNC1 GN1 GATE VSS VSS sg13_lv_nmos w=0.53u l=0.13u ng=1 m=1
XPC3 GN3 GATE VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1 m=1
XNC3 GN3 GATE VSS VSS sg13_lv_nmos w=0.53u l=0.13u ng=1 m=1
* transmission gates into Q1 and Q3
XN51 Q1 GATE DN VSS sg13_lv_nmos w=0.53u l=0.13u ng=1 m=1
XP51 Q1 GN1 DN VDD sg13_lv_pmos w=0.89u l=0.13u ng=1 m=1
XN61 Q3 GATE DN VSS sg13_lv_nmos w=0.53u l=0.13u ng=1 m=1
XP61 Q3 GN3 DN VDD sg13_lv_pmos w=0.89u l=0.13u ng=1 m=1
* Q1, clocked
XP11 a1 Q4 VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1 m=1
XP12 Q1 GATE a1 VDD sg13_lv_pmos w=0.89u l=0.13u ng=1 m=1
XN12 Q1 GN1 b1 VSS sg13_lv_nmos w=0.53u l=0.13u ng=1 m=1
XN11 b1 Q2 VSS VSS sg13_lv_nmos w=0.53u l=0.13u ng=1 m=1
* Q2
XP31 Q2 Q1 VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1 m=1
XN31 Q2 Q3 VSS VSS sg13_lv_nmos w=0.53u l=0.13u ng=1 m=1
* Q3, clocked
XP21 a3 Q2 VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1 m=1
XP22 Q3 GATE a3 VDD sg13_lv_pmos w=0.89u l=0.13u ng=1 m=1
XN22 Q3 GN3 b3 VSS sg13_lv_nmos w=0.53u l=0.13u ng=1 m=1
XN21 b3 Q4 VSS VSS sg13_lv_nmos w=0.53u l=0.13u ng=1 m=1
* Q4
XP41 Q4 Q3 VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1 m=1
XN41 Q4 Q1 VSS VSS sg13_lv_nmos w=0.53u l=0.13u ng=1 m=1
* output inverter
XPO Q Q1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XNO Q Q1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends ep_dice_lat_1
