* ep_dice_lat_1 with its enable port named EN, which the description calls GATE
.subckt ep_dice_lat_1 D EN Q VDD VSS
XP1 DN D VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XN1 DN D VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.ends ep_dice_lat_1
