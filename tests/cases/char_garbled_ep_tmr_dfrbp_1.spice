* ep_tmr_dfrbp_1: three D flip-flops with active-low reset, one clock each, and their majority
* on Q and Q_N, drive 1. Schematic written apart from the layout.
* Each copy (ep_tmr_dfrbp_1_copy) is a master-slave flip-flop with its own clock inverters.
* The master takes D through a transmission gate while CLK is low and holds on
* B = !(A.RESET_B) and a clocked inverter from B back to A while CLK is high. The slave takes
* C = !B through a clocked inverter while CLK is high and holds on F = !(C.RESET_B) and a
* clocked inverter from F back to C while CLK is low. RESET_B low forces B and F high, the
* state of a stored 0, whatever the clock does. C holds the copy's state.
* The voter is a mirror majority gate on the three C, QV = !maj(C), then Q = !QV and
* Q_N = !Q through inverters of the kit's _1 drive. Taking C rather than F puts two stages
* fewer between the clock and Q.
.subckt ep_tmr_dfrbp_1_copy D CLK RESET_B C VDD VSS
* local clocks: CKN = !CLK, CKP = CLK
XNC0 CKN CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPC0 CKN CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNC1 CKP CKN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPC1 CKP CKN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* master: D into A while CLK is low
XNM0 A CKN D VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPM0 A CKP D VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* master: B = !(A.RESET_B)
XNM1 B A MN VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XNM2 MN RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPM1 B A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XPM2 B RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* master: A = !B while CLK is high
XNM3 A CKP MK VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XNM4 MK B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPM3 A CKN MJ VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XPM4 MJ B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* slave: C = !B while CLK is high
XNS0 C CKP SK VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XNS1 SK B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPS0 C CKN SJ VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XPS1 SJ B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* slave: F = !(C.RESET_B)
XNS2 F C SN VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XNS3 SN RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPS2 F C VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XPS3 F RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* slave: C = !F while CLK is low
XNS4 C CKN SM VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XNS5 SM F VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPS4 C CKP SL VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XPS5 SL F VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
.ends ep_tmr_dfrbp_1_copy

.subckt ep_tmr_dfrbp_1 CLK_A CLK_B CLK_C D RESET_B Q Q_N VDD VSS
xa D CLK_A RESET_B CA VDD VSS ep_tmr_dfrbp_1_copy
xb D CLK_B RESET_B CB VDD ep_tmr_dfrbp_1_copy
xc D CLK_C RESET_B CC VDD VSS ep_tmr_dfrbp_1_copy
* voter, QV = !maj(CA, CB, CC): CA || CB to VM, CC from QV to VM, CB and CA in series
XNV0 VM CA VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XNV1 VM CB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XNV2 QV CC VM VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XNV3 QV CB VI VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XNV4 VI CA VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPV0 VK CA VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XPV1 VK CB VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XPV2 QV CC VK VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XPV3 QV CB VJ VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XPV4 VJ CA VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* outputs
XNO0 Q QV VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPO0 Q QV VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XNO1 Q_N Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPO1 Q_N Q VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends ep_tmr_dfrbp_1
