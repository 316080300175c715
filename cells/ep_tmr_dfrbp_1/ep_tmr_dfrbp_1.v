// ep_tmr_dfrbp_1: three D flip-flops with active-low reset, one clock each, Q the majority of their states (functional model).
`timescale 1ns/1ps
`celldefine
module ep_tmr_dfrbp_1 (Q, Q_N, CLK_A, CLK_B, CLK_C, D, RESET_B);
  output Q, Q_N;
  input CLK_A, CLK_B, CLK_C, D, RESET_B;
  reg IQA, IQB, IQC, notifier;

  always @(posedge CLK_A or negedge RESET_B)
    if (!RESET_B)
      IQA <= 1'b0;
    else
      IQA <= D;

  always @(posedge CLK_B or negedge RESET_B)
    if (!RESET_B)
      IQB <= 1'b0;
    else
      IQB <= D;

  always @(posedge CLK_C or negedge RESET_B)
    if (!RESET_B)
      IQC <= 1'b0;
    else
      IQC <= D;

  // Timing checks toggle notifier on a violation. Yosys defines SYNTHESIS, and there these
  // second drivers of the state would only conflict with the flip-flops.
`ifndef SYNTHESIS
  always @(notifier) begin
    IQA = 1'bx;
    IQB = 1'bx;
    IQC = 1'bx;
  end
`endif

  assign Q = (IQA & IQB) | (IQB & IQC) | (IQC & IQA);
  assign Q_N = !Q;
endmodule
`endcelldefine
