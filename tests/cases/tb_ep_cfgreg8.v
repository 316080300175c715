// Testbench of the block ep_cfgreg8 as written, with the kit's cell models and ours.
// Prints "PASS" or one "FAIL" line a failed check.
`timescale 1ns/10ps

module tb_ep_cfgreg8;
  reg clk_a = 0, clk_b = 0, clk_c = 0;
  reg rst_n = 0;
  reg load_a = 0, load_b = 0, load_c = 0;
  reg [7:0] din = 8'h00;
  reg rdbk = 0;
  wire [7:0] q, rb, qt;
  integer failures = 0;

  ep_cfgreg8 dut (.clk_a(clk_a), .clk_b(clk_b), .clk_c(clk_c), .rst_n(rst_n),
                  .load_a(load_a), .load_b(load_b), .load_c(load_c),
                  .din(din), .q(q), .rb(rb), .qt(qt), .rdbk(rdbk));

  // three trees of one source, clk_b and clk_c a little late
  always #10 clk_a = ~clk_a;
  always @(clk_a) #0.15 clk_b = clk_a;
  always @(clk_a) #0.30 clk_c = clk_a;

  task expect(input [7:0] got, input [7:0] want, input [8*40-1:0] what);
    if (got !== want) begin
      $display("FAIL %0s: %b, expected %b at %0t", what, got, want, $time);
      failures = failures + 1;
    end
  endtask

  // inputs change 5 ns after a rising edge of clk_a, far from every edge
  task cycle;
    begin
      @(posedge clk_a);
      #5;
    end
  endtask

  initial begin
    #5;
    expect(q, 8'h00, "reset clears q");
    expect(qt, 8'h00, "reset clears qt");
    rst_n = 1;
    cycle;

    // a write with all three loads
    din = 8'hA5; load_a = 1; load_b = 1; load_c = 1;
    cycle;
    load_a = 0; load_b = 0; load_c = 0; din = 8'h00;
    cycle;
    expect(q, 8'hA5, "write with three loads");
    expect(qt, 8'hA5, "the triple-flop bank takes the write");

    // one load alone is outvoted
    din = 8'h3C; load_b = 1;
    cycle;
    load_b = 0;
    cycle;
    expect(q, 8'hA5, "one load is outvoted");
    expect(qt, 8'hA5, "one load is outvoted in the triple-flop bank");

    // two loads are a majority
    din = 8'h3C; load_a = 1; load_c = 1;
    cycle;
    load_a = 0; load_c = 0; din = 8'h00;
    cycle;
    expect(q, 8'h3C, "two loads write");
    expect(qt, 8'h3C, "two loads write the triple-flop bank");

    // copy b of bit 2 stores a wrong value (its D held at 0 over one clk_b edge); q is voted
    // past it, and its own feedback voter writes it back at the next edge
    @(negedge clk_b);
    force dut.bit2_b_d = 1'b0;
    @(posedge clk_b);
    #1;
    release dut.bit2_b_d;
    expect({7'b0, dut.bit2_b_q}, 8'h00, "copy b of bit 2 is upset");
    expect(q, 8'h3C, "q holds with one copy upset");
    @(posedge clk_b);
    #1;
    expect({7'b0, dut.bit2_b_q}, 8'h01, "the upset copy is written back");
    expect(q, 8'h3C, "q after the write-back");
    #4;

    // readback follows q while rdbk is 1 and holds it after rdbk falls
    rdbk = 1;
    #2;
    expect(rb, 8'h3C, "rb follows q");
    rdbk = 0;
    #2;
    din = 8'hF0; load_a = 1; load_b = 1; load_c = 1;
    cycle;
    load_a = 0; load_b = 0; load_c = 0;
    cycle;
    expect(q, 8'hF0, "second write");
    expect(rb, 8'h3C, "rb holds while rdbk is 0");

    // reset clears every copy
    rst_n = 0;
    #2;
    expect(q, 8'h00, "reset clears q");
    expect(qt, 8'h00, "reset clears qt");
    rst_n = 1;

    if (failures == 0)
      $display("PASS");
    $finish;
  end
endmodule
