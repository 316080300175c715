* three copies of one half-latch stage, for reading a hierarchical schematic
.subckt stage D Q VDD VSS
mn1 m1 D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
mp1 m1 D VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xn2 Q m1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends stage
.subckt copies D QA QB QC VDD VSS
xa D QA VDD VSS stage
xb D QB VDD VSS stage
xc D QC VDD VSS stage
.ends copies
