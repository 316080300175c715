* node A on the drains of N1 and N3, node B on the drain of N2
.subckt split G1 G2 G3 VSS
mn1 a G1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
mn2 b G2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
mn3 a G3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends split
