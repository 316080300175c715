* pair.spice with internal gate nets, for a layout whose gates carry no label
.subckt pair VSS
mn1 a g1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
mn2 b g2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends pair
