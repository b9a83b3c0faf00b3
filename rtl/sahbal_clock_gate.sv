`timescale 1ns / 1ps
// ==============================================================================
// sahbal_clock_gate.sv    latch-based clock gate, kit cell in the flow
// ==============================================================================

module sahbal_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SAHBAL_KIT_CELLS
  sg13g2_lgcp_1 gate (
      .GCLK(gated_clk),
      .CLK (clk),
      .GATE(enable)
  );
`else
  // the kit cell's function: enable latched while the clock is low
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule
