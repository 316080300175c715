// Testbench of the timing checks of the ep_dice_lat_1 model, run by tests/test_verilog_model.py.
`timescale 1ns/1ps
module tb_dice_lat_checks;
  reg D, GATE, old;
  real width, data_at;
  wire Q;

  ep_dice_lat_1 dut (.Q(Q), .D(D), .GATE(GATE));

  // +old: the level stored first; +width: the GATE pulse that follows, in ns;
  // +data_at: when D moves to the other level, in ns from the fall of that pulse
  initial begin
    if (!$value$plusargs("old=%b", old) || !$value$plusargs("width=%f", width) || !$value$plusargs("data_at=%f", data_at)) begin
      $display("ERROR give +old=0|1 +width=NS +data_at=NS");
      $finish;
    end

    // store old
    D = old;
    GATE = 0;
    #5 GATE = 1;
    #5 GATE = 0;
    #10;

    // the pulse, and D against its fall
    fork
      begin
        #5 GATE = 1;
        #(width) GATE = 0;
      end
      #(5 + width + data_at) D = !old;
    join
    #5 $display("Q %b", Q);
    $finish;
  end
endmodule
