// ep_maj3_1: three-input majority, X = A.B + B.C + C.A (functional model).
`timescale 1ns/1ps
`celldefine
module ep_maj3_1 (X, A, B, C);
  output X;
  input A, B, C;
  assign X = (A & B) | (B & C) | (C & A);
endmodule
`endcelldefine
