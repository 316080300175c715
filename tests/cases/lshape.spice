* node A on an L-shaped drain, node B in its inner corner
.subckt lshape G1 G2 VSS
xn1 a G1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xn2 b G2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends lshape
