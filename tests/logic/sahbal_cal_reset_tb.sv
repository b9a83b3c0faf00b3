`timescale 1ns / 1ps
// ==============================================================================
// sahbal_cal_reset_tb.sv    unknown-output test of the controller reset
// ==============================================================================

module sahbal_cal_reset_tb;

  localparam real PERIOD = 40.0;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp   = 1'bx;
  logic [5:0] trim;
  logic       sel_a;
  logic       sel_b;
  logic       det_en;
  logic       cmp_clk;
  logic       done;

  sahbal_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Comparator stand-in. Its output stays unknown until the first decision,
  // as a latch that has never been clocked would be.
  always @(posedge cmp_clk) #2 cmp = sel_a ? (trim > 6'd27) : (trim <= 6'd27);

  // ----------------------------------------------------------------------------
  // Unknown-output monitor
  // ----------------------------------------------------------------------------

  bit       armed = 1'b0;
  bit [5:0] seen  = '0;

  function automatic bit [5:0] unknown_now();
    return {$isunknown(trim), $isunknown(sel_a), $isunknown(sel_b), $isunknown(det_en),
            $isunknown(cmp_clk), $isunknown(done)};
  endfunction

  always @(trim or sel_a or sel_b or det_en or cmp_clk or done)
    if (armed) seen |= unknown_now();

  always #1 if (armed) seen |= unknown_now();

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  int unknown_outputs;

  initial begin
    // the first reset lands between edges on a controller never initialised
    #130 rst_n = 1'b0;
    #0.5 armed = 1'b1;
    #300 rst_n = 1'b1;

    // second reset in the middle of the second pass
    #900 rst_n = 1'b0;
    #200 rst_n = 1'b1;

    #1600;
    if (done !== 1'b1) $display("calibration did not finish");

    unknown_outputs = $countones(seen);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs != 0 || done !== 1'b1) $display("the reset test failed");
    $finish;
  end

endmodule
