`timescale 1ns / 1ps
// ==============================================================================
// sahbal_cal_cosim.sv    vector wrapper for d_cosim
// ==============================================================================

// d_cosim maps its first pin to the most significant bit of each vector:
//   pins_in  = clk rst_n cmp
//   pins_out = trim[5] .. trim[0] sel_a sel_b det_en cmp_clk done
module sahbal_cal_cosim (
    input  logic [2:0] pins_in,
    output logic [10:0] pins_out
);

  logic [10:0] core_out;

  sahbal_cal controller (
      .clk    (pins_in[2]),
      .rst_n  (pins_in[1]),
      .cmp    (pins_in[0]),
      .trim   (core_out[10:5]),
      .sel_a  (core_out[4]),
      .sel_b  (core_out[3]),
      .det_en (core_out[2]),
      .cmp_clk(core_out[1]),
      .done   (core_out[0])
  );

  // A reset that is low from time zero has no falling edge in the compiled
  // model, so the asynchronous reset would act only at the first clock edge. The reset
  // values are forced here while rst_n is low, as the flops give them in
  // silicon, so the operating point already has code 24 and the detectors on.
  localparam logic [10:0] RESET_PINS = {6'd24, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0};

  assign pins_out = pins_in[1] ? core_out : RESET_PINS;

endmodule
