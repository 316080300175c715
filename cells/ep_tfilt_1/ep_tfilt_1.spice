* ep_tfilt_1: single-event transient filter of drive 1, X = A once A has held for the window.
* Schematic written apart from the layout. A delay element (AD = A delayed: a small inverter,
* two inverters of L = 0.5 um, a small inverter) and A drive a guard gate, the two-input
* C-element of "Three design improvements for CMOS latches hardened against SEU", Section 2:
* its output Y is pulled to !A only while A and AD agree and floats while they differ, so a
* pulse on A narrower than the delay element's delay never drives Y. The guard gate's A
* devices sit on the rail side of each stack and its AD devices at Y. An inverter of the
* kit's _1 drive makes X = !Y.
.subckt ep_tfilt_1 A X VDD VSS
* delay element: N1 = !A, N2 = A, N3 = !A, AD = A
XN0 N1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP0 N1 A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN1 N2 N1 VSS VSS sg13_lv_nmos w=0.42u l=0.5u ng=1 m=1
XP1 N2 N1 VDD VDD sg13_lv_pmos w=1.00u l=0.5u ng=1 m=1
XN2 N3 N2 VSS VSS sg13_lv_nmos w=0.42u l=0.5u ng=1 m=1
XP2 N3 N2 VDD VDD sg13_lv_pmos w=1.00u l=0.5u ng=1 m=1
XN3 AD N3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP3 AD N3 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* guard gate: Y = !A where A = AD, else held
XN4 J A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN5 Y AD J VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XP4 K A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XP5 Y AD K VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
* output inverter
XN6 X Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP6 X Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends ep_tfilt_1
