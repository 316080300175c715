// ep_dice_lat_1: transparent-high D latch with a DICE storage core, Q follows D while GATE is high (functional model).
`timescale 1ns/1ps
`celldefine
module ep_dice_lat_1 (Q, D, GATE);
  output Q;
  input D, GATE;
  reg IQ;

  always @(D or GATE)
    if (GATE)
      IQ = D;

  buf (Q, IQ);
endmodule
`endcelldefine
