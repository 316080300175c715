// ep_tfilt_1: single-event transient filter, X follows A after the filter's delay (functional model).
// The specify block that the characteriser adds from the Liberty gives the A to X delays. The
// inertial path delay is longer than the cell's window, so the model does not give the window: a
// pulse between the two reaches X in the cell but not in simulation, and without specify paths
// every pulse reaches X.
`timescale 1ns/1ps
`celldefine
module ep_tfilt_1 (X, A);
  output X;
  input A;
  buf (X, A);
endmodule
`endcelldefine
