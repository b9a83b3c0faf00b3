`timescale 1ns / 1ps
// ==============================================================================
// sahbal_cal_tb.sv    self-checking bench of the calibration controller
// ==============================================================================

module sahbal_cal_tb;

  localparam real G0          = 42.0;
  localparam real PERIOD      = 40.0;
  localparam real TOLERANCE   = 0.001;
  localparam int  CYCLE_LIMIT = 40;
  localparam int  BITS        = 6;
  localparam int  PULSES      = 2 * BITS;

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

  int failures    = 0;
  int cases       = 0;
  int model_cases = 0;
  int most_cycles = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  function automatic bit near(input real value, input real expected);
    return (value > expected - TOLERANCE) && (value < expected + TOLERANCE);
  endfunction

  // ----------------------------------------------------------------------------
  // Comparator model
  // ----------------------------------------------------------------------------

  // OUTN follows 1/(G0 + code) against a fixed OUTP and equals it at code
  // balance. Detector A reads offset_db high, so the swap flips the sign of the
  // offset as seen between OUTP and OUTN. With square_law set, the offset is
  // instead a fixed voltage on square-law detector A, scaled by the slope at
  // balance. In scripted mode the decisions steer the two passes onto chosen
  // codes. In table mode they are the behavioural model's answers at each code.
  bit  scripted      = 1'b0;
  bit  from_table    = 1'b0;
  logic [63:0] first_table  = '0;
  logic [63:0] second_table = '0;
  bit  square_law    = 1'b0;
  real balance       = 24.0;
  real offset_db     = 0.0;
  int  target_first  = 0;
  int  target_second = 0;

  function automatic real outn_db(input int code);
    return 20.0 * $log10((G0 + balance) / (G0 + code));
  endfunction

  function automatic logic decide(input int code, input logic outp_on_a);
    real a_db;
    real b_db;
    real outn_squared;
    if (scripted) return outp_on_a ? (code > target_first) : (code <= target_second);
    if (from_table) return outp_on_a ? first_table[code] : second_table[code];
    if (square_law) begin
      outn_squared = 10.0 ** (outn_db(code) / 10.0);
      return (outp_on_a ? 1.0 : outn_squared) + offset_db * $ln(10.0) / 10.0 >
             (outp_on_a ? outn_squared : 1.0);
    end
    a_db = (outp_on_a ? 0.0 : outn_db(code)) + offset_db;
    b_db = outp_on_a ? outn_db(code) : 0.0;
    return a_db > b_db;
  endfunction

  // The decision is inverted 22 ns after the comparator clock rises, so a read
  // on any edge but the next rising one gives a wrong code.
  always @(posedge cmp_clk) begin : comparator
    logic decision;
    decision = decide(int'(trim), sel_a);
    #2  cmp = decision;
    #20 cmp = ~decision;
  end

  // ----------------------------------------------------------------------------
  // Reference search and mean
  // ----------------------------------------------------------------------------

  int expected_trial[PULSES];

  function automatic int reference_search(input bit second_pass);
    int code;
    int trial;
    logic decision;
    code = 0;
    for (int position = BITS - 1; position >= 0; position--) begin
      trial = code | (1 << position);
      expected_trial[BITS * second_pass + BITS - 1 - position] = trial;
      decision = decide(trial, !second_pass);
      if (second_pass ? decision : !decision) code = trial;
    end
    return code;
  endfunction

  // the pass codes with a step added, their geometric mean in the law
  // G0 + code, and the nearest code to it
  function automatic int reference_mean(input int first, input int second);
    real target;
    real error;
    real best_error;
    int  best;
    target     = $sqrt((G0 + first + 1.0) * (G0 + second + 1.0));
    best       = 0;
    best_error = (G0 - target) ** 2;
    for (int code = 1; code < 64; code++) begin
      error = (G0 + code - target) ** 2;
      if (error < best_error * (1.0 - 1e-9)) begin
        best       = code;
        best_error = error;
      end
    end
    return best;
  endfunction

  // ----------------------------------------------------------------------------
  // Edge and pulse monitors
  // ----------------------------------------------------------------------------

  real trim_time   = 0.0;
  real select_time = 0.0;
  real fall_time   = 0.0;
  real pulse_time  = 0.0;
  int  pulse_count = 0;
  bit  read_open   = 1'b0;

  always @(negedge clk) fall_time = $realtime;

  always @(sel_a or sel_b) select_time = $realtime;

  // the trial after a decision must start on the edge that reads it
  always @(trim) begin
    if (read_open && rst_n && !near($realtime - pulse_time, PERIOD / 2))
      fail($sformatf("trim moved %0.1f ns after the comparator clock", $realtime - pulse_time));
    read_open = 1'b0;
    trim_time = $realtime;
  end

  always @(posedge cmp_clk) begin
    pulse_count++;
    pulse_time = $realtime;
    if (pulse_count > PULSES)
      fail("extra comparator clock");
    else begin
      if (!near($realtime, fall_time))
        fail("comparator clock rose off a falling clock edge");
      if (pulse_count == BITS + 1) begin
        if (!near($realtime - select_time, 3.5 * PERIOD))
          fail($sformatf("no idle bit: first decision %0.1f ns after the swap",
                         $realtime - select_time));
        if (!near($realtime - trim_time, 3.5 * PERIOD))
          fail("trim moved during the idle bit");
      end else if (!near($realtime - trim_time, 1.5 * PERIOD))
        fail($sformatf("comparator clock %0.1f ns after the trial code", $realtime - trim_time));
      if (trim !== 6'(expected_trial[pulse_count - 1]))
        fail($sformatf("trial %0d is code %0d, expected %0d", pulse_count, trim,
                       expected_trial[pulse_count - 1]));
      if (pulse_count <= BITS && !(sel_a === 1'b1 && sel_b === 1'b0))
        fail("first pass without sel_a alone");
      if (pulse_count > BITS && !(sel_a === 1'b0 && sel_b === 1'b1))
        fail("second pass without sel_b alone");
      if (det_en !== 1'b1) fail("detectors off during a decision");
      read_open = (pulse_count != BITS && pulse_count != PULSES);
    end
  end

  // clock edges that reach the controller's flops, through its gate
  int gated_edges = 0;

  always @(posedge dut.gated_clk) gated_edges++;

  always @(negedge cmp_clk)
    if (rst_n && !near($realtime - pulse_time, PERIOD))
      fail($sformatf("comparator clock high for %0.1f ns", $realtime - pulse_time));

  // ----------------------------------------------------------------------------
  // Sequences
  // ----------------------------------------------------------------------------

  task automatic check_reset_state(input string when);
    if (trim !== 6'd24 || det_en !== 1'b1 || sel_a !== 1'b1 || sel_b !== 1'b0 ||
        cmp_clk !== 1'b0 || done !== 1'b0)
      fail($sformatf("%s: outputs trim %0d det_en %b sel %b%b cmp_clk %b done %b", when,
                     trim, det_en, sel_a, sel_b, cmp_clk, done));
  endtask

  // reset is asserted and released between clock edges
  task automatic apply_reset();
    @(negedge clk);
    #7 rst_n = 1'b0;
    #1 check_reset_state("reset asserted");
    repeat (3) @(posedge clk);
    #1 check_reset_state("reset held");
    pulse_count = 0;
    read_open   = 1'b0;
    @(negedge clk);
    #5 rst_n = 1'b1;
  endtask

  task automatic calibrate(input string name, input int expect_first, input int expect_second,
                           input int expect_final = -1, input int expect_cycles = -1);
    int   first;
    int   second;
    int   expected;
    int   cycles;
    logic [5:0] final_code;

    first    = reference_search(1'b0);
    second   = reference_search(1'b1);
    expected = reference_mean(first, second);
    if (expect_first >= 0 && first != expect_first)
      fail($sformatf("%s: model puts the first pass at %0d", name, first));
    if (expect_second >= 0 && second != expect_second)
      fail($sformatf("%s: model puts the second pass at %0d", name, second));

    apply_reset();
    cycles = 0;
    while (done !== 1'b1 && cycles < 2 * CYCLE_LIMIT) begin
      @(posedge clk);
      cycles++;
      #1;
    end
    cases++;
    if (cycles > most_cycles) most_cycles = cycles;
    if (cycles > CYCLE_LIMIT) fail($sformatf("%s: done after %0d cycles", name, cycles));
    if (pulse_count != PULSES) fail($sformatf("%s: %0d decisions", name, pulse_count));

    final_code = trim;
    if (expect_cycles >= 0 && cycles != expect_cycles)
      fail($sformatf("%s: done after %0d cycles, the model expects %0d", name, cycles, expect_cycles));
    if (expect_final >= 0 && final_code !== 6'(expect_final))
      fail($sformatf("%s: final code %0d, the model expects %0d", name, final_code, expect_final));
    if (final_code !== 6'(expected))
      fail($sformatf("%s: final code %0d, expected %0d from passes %0d and %0d", name,
                     final_code, expected, first, second));
    if (sel_a !== 1'b0 || sel_b !== 1'b0 || det_en !== 1'b0 || cmp_clk !== 1'b0)
      fail($sformatf("%s: sel %b%b det_en %b cmp_clk %b after done", name, sel_a, sel_b,
                     det_en, cmp_clk));

    // hold until the next reset, with the controller's clock stopped
    gated_edges = 0;
    repeat (12) @(posedge clk);
    #1;
    if (gated_edges != 0)
      fail($sformatf("%s: %0d clock edges reach the flops after done", name, gated_edges));
    if (trim !== final_code || done !== 1'b1 || det_en !== 1'b0 || sel_a !== 1'b0 ||
        sel_b !== 1'b0 || pulse_count != PULSES)
      fail($sformatf("%s: outputs moved after done", name));

    if (!scripted && !from_table)
      $display("case %-26s passes %2d %2d  final %2d  OUTN %+0.2f dB  cycles %0d", name,
               first, second, final_code, outn_db(final_code), cycles);
  endtask

  task automatic model_case(input string name, input real balance_code, input real offset,
                            input int expect_first = -1, input int expect_second = -1,
                            input bit square = 1'b0);
    from_table = 1'b0;
    scripted   = 1'b0;
    square_law = square;
    balance   = balance_code;
    offset_db = offset;
    calibrate(name, expect_first, expect_second);
  endtask

  task automatic scripted_case(input int first, input int second);
    from_table    = 1'b0;
    scripted      = 1'b1;
    target_first  = first;
    target_second = second;
    calibrate($sformatf("passes %0d and %0d", first, second), first, second);
  endtask

  // reset asserted in the second pass must restore the reset state at once
  task automatic interrupted_case();
    from_table = 1'b0;
    scripted   = 1'b0;
    square_law = 1'b0;
    balance   = 24.8;
    offset_db = 1.5;
    void'(reference_search(1'b0));
    void'(reference_search(1'b1));
    apply_reset();
    wait (pulse_count == BITS + 2);
    @(negedge clk);
    #7 rst_n = 1'b0;
    #1 check_reset_state("reset in the second pass");
    cases++;
  endtask

  // the model's cases, one a line: corner, name, both passes' answers by code in
  // hex, the pass codes, final code and cycles that the model expects
  task automatic model_file_cases();
    string       path;
    int          file;
    int          fields;
    int          count;
    reg [8*40:1] corner;
    reg [8*40:1] name;
    int          first;
    int          second;
    int          final_code;
    int          cycles;
    if (!$value$plusargs("cases=%s", path)) begin
      fail("no +cases file of the model's cases");
      return;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      fail($sformatf("cannot open %s", path));
      return;
    end
    count = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%s %s %h %h %d %d %d %d\n", corner, name, first_table, second_table,
                       first, second, final_code, cycles);
      if (fields == 8) begin
        scripted   = 1'b0;
        from_table = 1'b1;
        calibrate($sformatf("model %0s %0s", corner, name), first, second, final_code, cycles);
        count++;
      end else if (fields > 0) begin
        fail($sformatf("%s: an unreadable case line after %0d cases", path, count));
        break;
      end
    end
    $fclose(file);
    if (count == 0) fail($sformatf("%s holds no case", path));
    model_cases = count;
  endtask

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------

  initial begin
    // detector offsets about a typical balance
    model_case("offset +1.5 dB", 24.8, 1.5);
    model_case("offset -1.5 dB", 24.8, -1.5);
    model_case("offset +2.9 dB", 24.8, 2.9);
    model_case("offset -2.9 dB", 24.8, -2.9);
    model_case("offset 0 dB", 24.8, 0.0);

    // balances that drive a pass onto the end of the range
    model_case("first pass clips at 63", 57.0, -2.9, 63, -1);
    model_case("first pass clips at 0", 1.0, 2.9, 0, -1);
    model_case("second pass clips at 63", 57.0, 2.9, -1, 63);
    model_case("second pass clips at 0", 1.0, -2.9, -1, 0);
    model_case("passes clip at 63 and 0", 24.0, -9.0, 63, 0);

    // offsets as a voltage on square-law detectors
    model_case("square-law offset +1.5 dB", 24.8, 1.5, -1, -1, 1'b1);
    model_case("square-law offset -1.5 dB", 24.8, -1.5, -1, -1, 1'b1);
    model_case("square-law offset +2.9 dB", 24.8, 2.9, -1, -1, 1'b1);
    model_case("square-law offset -2.9 dB", 24.8, -2.9, -1, -1, 1'b1);

    interrupted_case();

    model_file_cases();

    // every pair of pass codes against the reference mean
    for (int first = 0; first < 64; first++)
      for (int second = 0; second < 64; second++)
        scripted_case(first, second);

    $display("cases = %0d", cases);
    $display("model_cases = %0d", model_cases);
    $display("done_cycles = %0d", most_cycles);
    $display("failures = %0d", failures);
    if (failures != 0) $display("the controller bench found %0d failures", failures);
    $finish;
  end

endmodule
