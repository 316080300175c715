* A garbled netlist of ep_maj3_1 for tests/test_characterize.py: the port list lost X and a transistor
* line lost its model, as a cut-off or hand-edited extraction would.
.subckt ep_maj3_1 A B C VDD VSS
XN0 m A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN1 m B VSS
.ends ep_maj3_1
