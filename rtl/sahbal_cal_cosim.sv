`timescale 1ns / 1ps
// ==============================================================================
// sahbal_cal_cosim.sv    vector wrapper for d_cosim
// ==============================================================================

// d_cosim maps its first pin to the most significant bit of each vector:
//   pins_in  = clk rst_n cmp
//   pins_out = trim[4] .. trim[0] sel_a sel_b det_en cmp_clk done
module sahbal_cal_cosim (
    input  logic [2:0] pins_in,
    output logic [9:0] pins_out
);

  sahbal_cal controller (
      .clk    (pins_in[2]),
      .rst_n  (pins_in[1]),
      .cmp    (pins_in[0]),
      .trim   (pins_out[9:5]),
      .sel_a  (pins_out[4]),
      .sel_b  (pins_out[3]),
      .det_en (pins_out[2]),
      .cmp_clk(pins_out[1]),
      .done   (pins_out[0])
  );

endmodule
