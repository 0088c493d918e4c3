// LAKRO search logic bench

`timescale 1ns / 1ps

module tb_lakro_cal;

  localparam real PERIOD = 38.462;
  localparam real HALF = PERIOD / 2.0;
  localparam int SWEEP_POINTS = 200;
  localparam real RHO_LOW = 0.72;
  localparam real RHO_HIGH = 1.35;
  localparam int LAST_CYCLE = 70;
  localparam int DONE_LIMIT = 64;
  localparam int MESSAGE_LIMIT = 20;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp;
  logic       rep_rst;
  logic       rep_int;
  logic       chop;
  logic       strobe;
  logic       cal_en;
  logic [4:0] code;
  logic       done;

  lakro_cal dut (.*);

  always #(HALF) clk = ~clk;

  // Ideal replica and comparator
  // Levels are relative to the threshold k vref, so the trip point is 1. The trip sits at
  // C(12.5) for rho = 1: R C(code) = rho (28 + code) Cu R0 against 40.5 Cu R0.
  real        rho;
  real        offset_steps;
  real        replica_level;
  real        window;
  realtime    int_start;
  logic [4:0] int_code;
  bit         replica_valid;
  int         window_errors;
  int         strobe_errors;

  always @(posedge rep_int) begin
    int_start = $realtime;
    int_code = code;
  end

  always @(negedge rep_int) begin
    window = ($realtime - int_start) / PERIOD;
    if ($realtime - int_start > PERIOD + 0.001 || $realtime - int_start < PERIOD - 0.001)
      window_errors++;
    replica_level = window * 40.5 / (rho * (28.0 + int_code));
    replica_valid = !rep_rst;
  end

  always @(posedge rep_rst) replica_valid = 1'b0;

  // A comparator offset of e steps moves the trip point to trip + e in the first pass and
  // trip - e in the chopped pass.
  always @(posedge strobe) begin
    real residue;
    real trip;
    if (!replica_valid || rep_rst || rep_int || code != int_code) strobe_errors++;
    trip = 40.5 / rho - 28.0;
    residue = chop ? 1.0 - replica_level : replica_level - 1.0;
    cmp <= residue + offset_steps / (28.0 + trip) > 0.0;
  end

  // Bookkeeping
  int failures = 0;
  int cases = 0;
  int offset_cases = 0;
  int offset_failures = 0;
  int offset_failures_quarter = 0;
  int offset_failures_half = 0;
  int exact_misses = 0;
  real exact_worst = 0.0;
  int worst_done = 0;
  int messages = 0;

  function automatic void report(input string text);
    if (messages < MESSAGE_LIMIT) $display("FAIL: %s", text);
    messages++;
  endfunction

  function automatic real absolute(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Output checks for one cycle after the release
  function automatic int check_cycle(input int cycle, input logic [4:0] decided, input int final_code);
    int k, trial, m, bit_index;
    logic [4:0] expected_code;
    int errors = 0;
    if (cycle <= 16) begin
      if (!(cal_en && rep_rst && !rep_int && !chop && !done && code == 5'd12)) errors++;
    end else if (cycle <= 46) begin
      k = cycle - 17;
      trial = k / 3;
      m = k % 3;
      bit_index = 4 - trial % 5;
      expected_code = decided | (5'd1 << bit_index);
      if (!cal_en || done) errors++;
      if (chop != (trial >= 5)) errors++;
      if (rep_rst != (m == 0) || rep_int != (m == 1)) errors++;
      if (code != expected_code) errors++;
    end else begin
      if (!done || cal_en || rep_rst || rep_int || chop || code != final_code[4:0]) errors++;
    end
    if (strobe) errors++;
    return errors;
  endfunction

  // Reset values
  function automatic int check_reset();
    return (code != 5'd12 || cal_en || rep_rst || rep_int || chop || strobe || done) ? 1 : 0;
  endfunction

  // Run one calibration and check it
  task automatic calibrate(input real rho_in, input real offset_in, output int final_code,
                           output int pass_codes[2], output int checks_failed);
    logic [4:0] decided;
    int done_cycle;
    int errors;
    int sequence_errors;
    bit keep;
    int trial;

    rho = rho_in;
    offset_steps = offset_in;
    window_errors = 0;
    strobe_errors = 0;
    sequence_errors = 0;
    checks_failed = 0;
    decided = '0;
    done_cycle = 0;
    final_code = -1;
    pass_codes[0] = -1;
    pass_codes[1] = -1;

    // Hold reset over two edges, then release between edges
    rst_n = 1'b0;
    cmp = 1'b0;
    replica_valid = 1'b0;
    @(posedge clk);
    @(posedge clk);
    #(PERIOD / 3.0);
    sequence_errors += check_reset();
    rst_n = 1'b1;

    for (int cycle = 1; cycle <= LAST_CYCLE; cycle++) begin
      @(posedge clk);
      #(HALF / 2.0);
      if (done && done_cycle == 0) begin
        done_cycle = cycle;
        final_code = int'(code);
      end
      errors = check_cycle(cycle, decided, final_code);

      // Strobe only in the second half of a hold cycle
      @(negedge clk);
      #(0.01);
      if (cycle >= 17 && cycle <= 46 && (cycle - 17) % 3 == 2) begin
        if (!strobe) errors++;
        #(HALF / 2.0);
        trial = (cycle - 17) / 3;
        keep = cmp ^ (trial >= 5);
        if (!keep) decided = code & ~(5'd1 << (4 - trial % 5));
        else decided = code;
        if (trial % 5 == 4) begin
          pass_codes[trial / 5] = int'(decided);
          decided = '0;
        end
      end else if (strobe) begin
        errors++;
      end

      if (errors != 0) begin
        if (sequence_errors == 0)
          report($sformatf("rho %.4f offset %.2f: outputs off the sequence in cycle %0d", rho_in,
                           offset_in, cycle));
        sequence_errors++;
      end
    end

    // Count each kind of check once
    if (sequence_errors != 0) checks_failed++;
    if (window_errors != 0 || strobe_errors != 0) begin
      report($sformatf("rho %.4f: %0d windows not one period, %0d strobes off the held residue",
                       rho_in, window_errors, strobe_errors));
      checks_failed++;
    end
    if (done_cycle == 0 || done_cycle > DONE_LIMIT) begin
      report($sformatf("rho %.4f: done rose in cycle %0d", rho_in, done_cycle));
      checks_failed++;
    end
    if (done_cycle > worst_done) worst_done = done_cycle;
    if (final_code != (pass_codes[0] + pass_codes[1] + 1) / 2) begin
      report($sformatf("rho %.4f: code %0d is not the rounded mean of %0d and %0d", rho_in,
                       final_code, pass_codes[0], pass_codes[1]));
      checks_failed++;
    end
  endtask

  initial begin
    int final_code;
    int pass_codes[2];
    int checks_failed;
    real ideal;
    real exact;
    static real offsets[4] = '{0.25, -0.25, 0.5, -0.5};

    // Abort a calibration by reset
    $display("reset during a calibration");
    rho = 1.0;
    offset_steps = 0.0;
    rst_n = 1'b0;
    cmp = 1'b0;
    @(posedge clk);
    #(PERIOD / 3.0);
    rst_n = 1'b1;
    repeat (30) @(posedge clk);
    #(PERIOD / 3.0);
    rst_n = 1'b0;
    #(0.01);
    if (check_reset() != 0) begin
      report("outputs did not take their reset values at once");
      failures++;
    end

    // Sweep RC without offset
    $display("sweeping %0d RC values from %.2f to %.2f", SWEEP_POINTS, RHO_LOW, RHO_HIGH);
    for (int point = 0; point < SWEEP_POINTS; point++) begin
      rho = RHO_LOW + (RHO_HIGH - RHO_LOW) * point / (SWEEP_POINTS - 1);
      calibrate(rho, 0.0, final_code, pass_codes, checks_failed);
      cases++;

      // The trip point is at code 40.5 / rho - 28, half a step above the code that is rounded to.
      ideal = 40.5 / rho - 28.5;
      if (absolute(final_code - ideal) > 0.5 + 1e-9 || absolute(pass_codes[0] - ideal) > 0.5 + 1e-9
          || absolute(pass_codes[1] - ideal) > 0.5 + 1e-9) begin
        report($sformatf("rho %.4f: code %0d (passes %0d, %0d) against ideal %.3f", rho, final_code,
                         pass_codes[0], pass_codes[1], ideal));
        checks_failed++;
      end
      failures += checks_failed;

      // Distance from the code that restores the nominal RC exactly
      exact = absolute(final_code - (40.0 / rho - 28.0));
      if (exact > 0.5 + 1e-9) exact_misses++;
      if (exact > exact_worst) exact_worst = exact;
      if (point % 50 == 0)
        $display("  rho %.4f: code %0d, passes %0d and %0d", rho, final_code, pass_codes[0],
                 pass_codes[1]);
    end

    // Sweep again with comparator offsets
    $display("sweeping again with offsets of 0.25 and 0.5 step");
    foreach (offsets[index]) begin
      for (int point = 0; point < SWEEP_POINTS; point++) begin
        rho = RHO_LOW + (RHO_HIGH - RHO_LOW) * point / (SWEEP_POINTS - 1);
        calibrate(rho, offsets[index], final_code, pass_codes, checks_failed);
        offset_cases++;
        failures += checks_failed;
        ideal = 40.5 / rho - 28.5;
        if (absolute(final_code - ideal) > 0.5 + 1e-9) begin
          offset_failures++;
          if (absolute(offsets[index]) < 0.3) offset_failures_quarter++;
          else offset_failures_half++;
        end
      end
    end

    // Figures
    $display("offset_cases = %0d", offset_cases);
    $display("offset_failures = %0d", offset_failures);
    $display("offset_failures_quarter_step = %0d", offset_failures_quarter);
    $display("offset_failures_half_step = %0d", offset_failures_half);
    $display("exact_rc_misses = %0d", exact_misses);
    $display("exact_rc_worst_step = %.3f", exact_worst);
    $display("done_cycles = %0d", worst_done);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
