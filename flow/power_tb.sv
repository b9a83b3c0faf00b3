`timescale 1ns / 1ps
// ==============================================================================
// power_tb.sv    one calibration of the routed controller for activity
// ==============================================================================

module power_tb;

  localparam real PERIOD = 40.0;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp   = 1'b0;
  logic [5:0] trim;
  logic       sel_a;
  logic       sel_b;
  logic       det_en;
  logic       cmp_clk;
  logic       done;

  sahbal_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Decisions from a fixed-seed sequence, 3 ns after the comparator clock
  logic [7:0] sequence_bits = 8'hb5;

  always @(posedge cmp_clk) begin
    #3 cmp = sequence_bits[0];
    sequence_bits = {sequence_bits[6:0], sequence_bits[7] ^ sequence_bits[5] ^ sequence_bits[4] ^ sequence_bits[3]};
  end

  // The activity window runs from the release of reset to done, or with
  // +after_done over the 100 cycles that follow it, and the run stops at its
  // end because $dumpoff would write every signal as a change to x.
  localparam int AFTER_DONE_CYCLES = 100;

  string vcd_file;

  initial begin
    if (!$value$plusargs("VCD_FILE=%s", vcd_file)) begin
      $display("power_tb: no +VCD_FILE");
      $fatal(1);
    end
    $dumpfile(vcd_file);
    #(2.25 * PERIOD) rst_n = 1'b1;
    if (!$test$plusargs("after_done")) $dumpvars(0, dut);
    fork
      @(posedge done);
      #(200 * PERIOD) begin
        $display("power_tb: no done within 200 cycles");
        $fatal(1);
      end
    join_any
    $display("calibration_ns = %0.1f", $realtime - 2.25 * PERIOD);
    if ($test$plusargs("after_done")) begin
      @(negedge clk);
      $dumpvars(0, dut);
      #(AFTER_DONE_CYCLES * PERIOD);
      $display("after_done_ns = %0.1f", AFTER_DONE_CYCLES * PERIOD);
    end
    $finish;
  end

endmodule
