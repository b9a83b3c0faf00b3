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

  // 65535 * 21^2 / (21 + code)^2, generated and checked by sahbal_cal_table.py
  function automatic logic [15:0] law(input logic [4:0] code);
    case (code)
      5'd0 : law = 16'd65535;
      5'd1 : law = 16'd59713;
      5'd2 : law = 16'd54633;
      5'd3 : law = 16'd50175;
      5'd4 : law = 16'd46241;
      5'd5 : law = 16'd42753;
      5'd6 : law = 16'd39645;
      5'd7 : law = 16'd36863;
      5'd8 : law = 16'd34365;
      5'd9 : law = 16'd32112;
      5'd10: law = 16'd30074;
      5'd11: law = 16'd28224;
      5'd12: law = 16'd26539;
      5'd13: law = 16'd25001;
      5'd14: law = 16'd23593;
      5'd15: law = 16'd22300;
      5'd16: law = 16'd21111;
      5'd17: law = 16'd20014;
      5'd18: law = 16'd19001;
      5'd19: law = 16'd18063;
      5'd20: law = 16'd17193;
      5'd21: law = 16'd16384;
      5'd22: law = 16'd15631;
      5'd23: law = 16'd14928;
      5'd24: law = 16'd14272;
      5'd25: law = 16'd13658;
      5'd26: law = 16'd13083;
      5'd27: law = 16'd12544;
      5'd28: law = 16'd12037;
      5'd29: law = 16'd11560;
      5'd30: law = 16'd11111;
      5'd31: law = 16'd10688;
      default: law = 16'd0;
    endcase
  endfunction

  // Code whose law entry lies nearest the mean of the two entries. Because the
  // table falls with code, the answer is the count of midpoints above the sum.
  // An exact tie (adjacent codes) goes to the lower code.
  function automatic logic [4:0] law_mean(input logic [4:0] first, input logic [4:0] second);
    logic [16:0] total;
    logic [16:0] midpoint;
    total    = {1'b0, law(first)} + {1'b0, law(second)};
    law_mean = 5'd0;
    for (int code = 0; code < 31; code++) begin
      midpoint = {1'b0, law(code[4:0])} + {1'b0, law(code[4:0] + 5'd1)};
      if (total < midpoint) law_mean = code[4:0] + 5'd1;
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
