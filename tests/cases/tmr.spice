* three copies of one NMOS whose drain M is the sensitive node, for the copy spacing tests
.subckt stage G VSS
mn1 m G VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends stage
.subckt tmr GA GB GC VSS
xa GA VSS stage
xb GB VSS stage
xc GC VSS stage
.ends tmr
