// ep_tfilt_1: single-event transient filter, X follows A after the filter's delay (functional model).
// The specify block that the characteriser adds from the Liberty gives the A to X delays; Verilog
// path delays are inertial, so a pulse on A shorter than them does not reach X, as in the cell.
`timescale 1ns/1ps
`celldefine
module ep_tfilt_1 (X, A);
  output X;
  input A;
  buf (X, A);
endmodule
`endcelldefine
