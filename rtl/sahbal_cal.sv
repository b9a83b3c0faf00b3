`timescale 1ns / 1ps
// ==============================================================================
// sahbal_cal.sv    two-pass trim calibration controller
// ==============================================================================

module sahbal_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       sel_a,
    output logic       sel_b,
    output logic       det_en,
    output logic       cmp_clk,
    output logic       done
);

  // ----------------------------------------------------------------------------
  // Detector law and code mean
  // ----------------------------------------------------------------------------

  // Codes count half units: trim[0] is the half-unit LSB and trim[5:1] the
  // array, so OUTN follows 1/(42 + code) against OUTP. A detector offset moves
  // the two passes to either side of the balance by about the same number of
  // dB, so the final code comes from the geometric mean of the passes in that
  // law. Each pass keeps the code below its crossing, half a step low on
  // average, and the detectors, which compare the outputs against ground with
  // their own load on, put the crossing a further half step or so below the
  // balance across the tanks. One step is therefore added to each pass: the
  // result is the code whose 42 + code lies nearest the geometric mean of
  // 43 + first and 43 + second, taken doubled as the count of the squares
  // (85 + 2 c)^2 that the product (86 + 2 first)(86 + 2 second) exceeds. The
  // product is a multiple of 4 and the squares are odd, so no tie can occur.
  function automatic logic [5:0] law_mean(input logic [5:0] first, input logic [5:0] second);
    logic [15:0] product;
    product  = (16'd86 + {9'd0, first, 1'b0}) * (16'd86 + {9'd0, second, 1'b0});
    law_mean = 6'd0;
    for (int code = 0; code < 63; code++) begin
      if (product > 16'((85 + 2 * code) * (85 + 2 * code))) law_mean = law_mean + 6'd1;
    end
  endfunction

  // ----------------------------------------------------------------------------
  // Clock gate
  // ----------------------------------------------------------------------------

  // The clock stops once done is set and starts again with reset, which
  // clears done asynchronously.
  logic gated_clk;

  sahbal_clock_gate clock_gate (
      .clk      (clk),
      .enable   (~done),
      .gated_clk(gated_clk)
  );

  // ----------------------------------------------------------------------------
  // Reset synchronizer
  // ----------------------------------------------------------------------------

  logic [1:0] reset_pipe;
  logic       run_n;

  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign run_n = reset_pipe[1];

  // ----------------------------------------------------------------------------
  // Search sequencer
  // ----------------------------------------------------------------------------

  localparam logic [5:0] RESET_CODE = 6'd24;
  localparam logic [5:0] FIRST_BIT  = 6'b100000;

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
  logic [5:0] trial_bit;
  logic [5:0] first_code;
  logic       keep;
  logic [5:0] decided;

  // the first pass has OUTP on detector A, so a high decision means OUTN is too weak
  assign keep    = (state == SECOND_PASS) ? cmp : ~cmp;
  assign decided = keep ? trim : (trim & ~trial_bit);

  always_ff @(posedge gated_clk or negedge run_n)
    if (!run_n) begin
      state        <= START;
      second_cycle <= 1'b0;
      trial_bit    <= FIRST_BIT;
      first_code   <= 6'd0;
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
  always_ff @(negedge gated_clk or negedge run_n)
    if (!run_n) cmp_clk <= 1'b0;
    else        cmp_clk <= second_cycle && (state == FIRST_PASS || state == SECOND_PASS);

endmodule
