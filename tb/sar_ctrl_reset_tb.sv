// Reset test of sar_ctrl: no output may be unknown once rst_n has been asserted
`timescale 1ns / 1ps

module sar_ctrl_reset_tb;

  localparam real Period = 31.25;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        pd = 1'b0;
  logic        q = 1'b0;
  logic [56:0] lvl;
  logic        trk, rst, stm, sts, tref, cen, pda, dvalid;
  logic [7:2]  jm;
  logic [6:2]  js;
  logic [7:0]  dout;

  sar_ctrl dut (.*);

  always #(Period / 2) clk = !clk;

  logic [83:0] outputs;
  logic [83:0] unknown = '0;
  int          samples = 0;
  int          seed = 7;

  assign outputs = {dout, dvalid, pda, cen, tref, sts, stm, js, jm, rst, trk, lvl};

  task automatic sample();
    for (int k = 0; k < 84; k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
        unknown[k] = 1'b1;
    samples++;
  endtask

  // Reset lands in the middle of a cycle, with the flops still unknown
  initial begin
    #(Period * 1.3);
    rst_n = 1'b0;
    #1;
    sample();
    #(Period * 2.0);
    sample();
    rst_n = 1'b1;

    // Two conversions, then power-down across a conversion and back
    repeat (80) begin
      @(posedge clk);
      #20;
      q = $random(seed);
      sample();
      @(negedge clk);
      #5;
      sample();
      if (samples == 70)
        pd = 1'b1;
      if (samples == 110)
        pd = 1'b0;
    end

    if (samples < 100)
      $fatal(1, "reset test took too few samples");
    for (int k = 0; k < 84; k++)
      if (unknown[k])
        $display("unknown output bit %0d", k);
    $display("x_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
