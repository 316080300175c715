// ep_dice_lat_1: transparent-high D latch with a DICE storage core, Q follows D while GATE is high (functional model).
`timescale 1ns/1ps
`celldefine
module ep_dice_lat_1 (Q, D, GATE);
  output Q;
  input D, GATE;
  reg IQ, notifier;

  always @(D or GATE)
    if (GATE)
      IQ = D;

  // Timing checks toggle notifier on a violation. Yosys defines SYNTHESIS, and there this
  // second driver of IQ would only conflict with the latch.
`ifndef SYNTHESIS
  always @(notifier)
    IQ = 1'bx;
`endif

  buf (Q, IQ);
endmodule
`endcelldefine
