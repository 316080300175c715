* ep_maj3_1: three-input majority, X = A.B + B.C + C.A, drive 1.
* Schematic written apart from the layout. Stage 1 is the mirror majority gate
* (pull-down: A.B in series, parallel with C in series with A||B; the pull-up is
* the same network of PMOS), giving XN = !(A.B + B.C + C.A); stage 2 is an
* inverter of the kit's _1 drive. Stage-1 widths are set by the cell's poly
* straps (NMOS 0.64 um, PMOS 1.00 um); the inverter is NMOS 0.76 um, PMOS 1.12 um.
.subckt ep_maj3_1 A B C X VDD VSS
* stage 1, NMOS: A || B from m to VSS, C from XN to m, B and A in series XN to VSS
XN0 m A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN1 m B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN2 XN C m VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN3 XN B i VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN4 i A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
* stage 1, PMOS: the same network between VDD and XN
XP0 k A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XP1 k B VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XP2 XN C k VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XP3 XN B j VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XP4 j A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
* stage 2: output inverter
XN5 X XN VSS VSS sg13_lv_nmos w=0.76u l=0.13u ng=1 m=1
XP5 X XN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends ep_maj3_1
