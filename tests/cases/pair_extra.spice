* pair.spice with a third NMOS that the layout lacks, so the cross-reference stays incomplete
.subckt pair G1 G2 VSS
mn1 a G1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
mn2 b G2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
mn3 c G2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends pair
