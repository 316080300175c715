* kit_tfilt: a transient filter of kit cells only, the comparison for ep_tfilt_1 (doc/results.rst):
* sg13g2_dlygate4sd3_1 makes AD, A delayed, and a majority of A, AD and X with X fed back,
* X = A.AD + X.(A + AD), is built of two sg13g2_nand2_1 and one sg13g2_o21ai_1:
*   NAB = !(A.AD), U = !((A + AD).X), X = !(NAB.U)
* Each product term of the majority is one gate input, so a change of one input cannot glitch X.
* The kit's cells are read from its sg13g2_stdcell.spice through the kit's .spiceinit sourcepath.
.include sg13g2_stdcell.spice
.subckt kit_tfilt A X VDD VSS
xdly AD A VDD VSS sg13g2_dlygate4sd3_1
xnab NAB A AD VDD VSS sg13g2_nand2_1
xu U A AD X VDD VSS sg13g2_o21ai_1
xout X NAB U VDD VSS sg13g2_nand2_1
.ends kit_tfilt
