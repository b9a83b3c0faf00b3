`timescale 1ns / 1ps
// ==============================================================================
// sahbal_cal.sv    two-pass trim calibration controller
// ==============================================================================

module sahbal_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       sel_a,
    output logic       sel_b,
    output logic       det_en,
    output logic       cmp_clk,
    output logic       done
);

  // ----------------------------------------------------------------------------
  // Detector law and code mean
  // ----------------------------------------------------------------------------

  // OUTN follows 1/(21 + code) against OUTP. A detector offset moves the two
  // passes to either side of the balance by about the same number of dB, and
  // each pass's search keeps the code below its crossing, half a step low on
  // average. The final code is therefore the one nearest to the geometric mean
  // of 21.5 + first and 21.5 + second, less 21: doubled and squared, the count
  // of the squares (43 + 2 c)^2 that the product (43 + 2 first)(43 + 2 second)
  // exceeds. A tie, as when both passes agree, keeps the lower code.
  function automatic logic [4:0] law_mean(input logic [4:0] first, input logic [4:0] second);
    logic [13:0] product;
    product  = (14'd43 + {8'd0, first, 1'b0}) * (14'd43 + {8'd0, second, 1'b0});
    law_mean = 5'd0;
    for (int code = 0; code < 31; code++) begin
      if (product > 14'((43 + 2 * code) * (43 + 2 * code))) law_mean = law_mean + 5'd1;
    end
  endfunction

  // ----------------------------------------------------------------------------
  // Reset synchronizer
  // ----------------------------------------------------------------------------

  logic [1:0] reset_pipe;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign run_n = reset_pipe[1];

  // ----------------------------------------------------------------------------
  // Search sequencer
  // ----------------------------------------------------------------------------

  localparam logic [4:0] RESET_CODE = 5'd12;
  localparam logic [4:0] FIRST_BIT  = 5'b10000;

  typedef enum logic [2:0] {
    START,
    FIRST_PASS,
    SWAP,
    SECOND_PASS,
    AVERAGE,
    FINISHED
  } state_t;

  state_t     state;
  logic       second_cycle;
  logic [4:0] trial_bit;
  logic [4:0] first_code;
  logic       keep;
  logic [4:0] decided;

  // the first pass has OUTP on detector A, so a high decision means OUTN is too weak
  assign keep    = (state == SECOND_PASS) ? cmp : ~cmp;
  assign decided = keep ? trim : (trim & ~trial_bit);

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      state        <= START;
      second_cycle <= 1'b0;
      trial_bit    <= FIRST_BIT;
      first_code   <= 5'd0;
      trim         <= RESET_CODE;
      sel_a        <= 1'b1;
      sel_b        <= 1'b0;
      det_en       <= 1'b1;
      done         <= 1'b0;
    end else begin
      case (state)
        START: begin
          trim  <= FIRST_BIT;
          state <= FIRST_PASS;
        end

        FIRST_PASS, SECOND_PASS: begin
          second_cycle <= ~second_cycle;
          if (second_cycle) begin
            if (trial_bit[0]) begin
              trial_bit <= FIRST_BIT;
              if (state == FIRST_PASS) begin
                first_code <= decided;
                trim       <= FIRST_BIT;
                sel_a      <= 1'b0;
                sel_b      <= 1'b1;
                state      <= SWAP;
              end else begin
                trim  <= decided;
                state <= AVERAGE;
              end
            end else begin
              trim      <= decided | (trial_bit >> 1);
              trial_bit <= trial_bit >> 1;
            end
          end
        end

        // one idle bit lets the detectors recover from the swap step
        SWAP: begin
          second_cycle <= ~second_cycle;
          if (second_cycle) state <= SECOND_PASS;
        end

        AVERAGE: begin
          trim   <= law_mean(first_code, trim);
          sel_b  <= 1'b0;
          det_en <= 1'b0;
          done   <= 1'b1;
          state  <= FINISHED;
        end

        default: ;
      endcase
    end

  // ----------------------------------------------------------------------------
  // Comparator clock
  // ----------------------------------------------------------------------------

  // Launched on the falling edge, 60 ns after the trial code, so the detectors
  // settle for one and a half cycles. The decision is read on the next rising
  // edge while the clock is still high and the comparator latch holds it.
  always_ff @(negedge clk or negedge run_n)
    if (!run_n) cmp_clk <= 1'b0;
    else        cmp_clk <= second_cycle && (state == FIRST_PASS || state == SECOND_PASS);

endmodule
