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
  localparam int SYNC_CYCLES = 2;
  localparam int FIRST_TRIAL_CYCLE = 19;
  localparam int TRIALS = 7;
  localparam int MESSAGE_LIMIT = 20;
  localparam logic [6:0] PLATE_VCM = 7'b0001000;

  // Latch pair offset as a relative threshold error: twice the pair's 3 sigma of 13.3 mV, because
  // the sums halve the residue, over the 0.50 V threshold.
  localparam real OFFSET_3SIGMA = 0.0533;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp;
  logic       use_ext = 1'b0;
  logic [4:0] code_ext = '0;
  logic       rep_rst;
  logic       rep_int;
  logic       chop;
  logic       strobe;
  logic       cal_en;
  logic [6:0] plate;
  logic [4:0] code;
  logic       done;

  lakro_cal dut (.*);

  always #(HALF) clk = ~clk;

  // Replica, injection and comparator
  // Levels are relative to the threshold. The trip sits at the target, R C(12) = T for rho = 1,
  // so a trial at code c ends at 40 / (rho (28 + c)). Plate B of side p steps by (index - 3)
  // eighths of the threshold and side n by the opposite, which moves the differential output by
  // (index - 3) / (4 (28 + c)).
  real        rho;
  real        needed;
  real        offset_steps;
  real        offset_relative;
  real        replica_level;
  realtime    int_start;
  logic [4:0] int_code;
  logic       int_chop;
  bit         replica_valid;
  int         window_errors;
  int         strobe_errors;
  int         plate_errors;

  always @(posedge rep_int) begin
    int_start = $realtime;
    int_code = code;
    int_chop = chop;
  end

  always @(negedge rep_int) begin
    real window;
    window = ($realtime - int_start) / PERIOD;
    if ($realtime - int_start > PERIOD + 0.001 || $realtime - int_start < PERIOD - 0.001)
      window_errors++;
    replica_level = window * 40.0 / (rho * (28.0 + int_code));
    replica_valid = !rep_rst;
  end

  always @(posedge rep_rst) replica_valid = 1'b0;

  // The plate may not move during the integration. The drivers set the order at its closing edge.
  always @(plate) if (rep_int) plate_errors++;

  // A latch offset adds the same amount to the residue in both chop states, so it moves the
  // trip up in one pass and down in the other.
  always @(posedge strobe) begin
    real output_level;
    real residue;
    int  index;
    if (!replica_valid || rep_rst || rep_int || code != int_code || chop != int_chop) strobe_errors++;
    index = -1;
    for (int bit_index = 0; bit_index < 7; bit_index++) if (plate[bit_index]) index = bit_index;
    if ($countones(plate) != 1) begin
      plate_errors++;
      index = 3;
    end
    output_level = (chop ? -replica_level : replica_level) + (index - 3) / (4.0 * (28.0 + int_code));
    residue = chop ? output_level + 1.0 : output_level - 1.0;
    cmp <= residue + offset_relative + offset_steps / (28.0 + needed) > 0.0;
  end

  // Bookkeeping
  int failures = 0;
  int cases = 0;
  int offset_runs = 0;
  int offset_cases = 0;
  int offset_failures = 0;
  int offset_failures_quarter = 0;
  int offset_failures_half = 0;
  real worst_step = 0.0;
  real worst_step_quiet = 0.0;
  real worst_step_steps = 0.0;
  real worst_step_relative = 0.0;
  string worst_case = "none";
  int worst_done = 0;
  int messages = 0;

  typedef struct {
    real        needed;
    logic [4:0] external;
  } external_case_t;

  function automatic void report(input string text);
    if (messages < MESSAGE_LIMIT) $display("FAIL: %s", text);
    messages++;
  endfunction

  function automatic real absolute(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic logic [6:0] plate_at(input int shift, input bit chopped);
    return chopped ? (PLATE_VCM >> shift) : (PLATE_VCM << shift);
  endfunction

  function automatic int final_code_of(input int first, input int second);
    int mean;
    mean = (first + second + 4) / 8;
    return mean > 31 ? 31 : mean;
  endfunction

  // Expected outputs in one cycle after the release
  function automatic int check_cycle(input int cycle, input logic [4:0] decided, input int whole,
                                     input bit fraction_first, input int final_code);
    int k, trial, step, phase, shift;
    bit chopped;
    logic [4:0] expected_code;
    logic [6:0] expected_plate;
    int errors = 0;
    if (cycle <= SYNC_CYCLES) begin
      errors += check_reset();
    end else if (cycle < FIRST_TRIAL_CYCLE) begin
      if (!(cal_en && rep_rst && !rep_int && !chop && !done && code == 5'd12 && plate == PLATE_VCM)) errors++;
    end else if (cycle < FIRST_TRIAL_CYCLE + 6 * TRIALS) begin
      k = cycle - FIRST_TRIAL_CYCLE;
      trial = k / 3;
      phase = k % 3;
      step = trial % TRIALS;
      chopped = trial >= TRIALS;
      expected_plate = PLATE_VCM;
      if (step < 5) begin
        expected_code = decided | (5'd1 << (4 - step));
      end else begin
        expected_code = whole == 31 ? 5'd31 : 5'(whole + 1);
        shift = step == 5 ? 2 : (fraction_first ? 1 : 3);
        if (whole == 31) expected_plate = plate_at(4 - shift, !chopped);
        else expected_plate = plate_at(shift, chopped);
        if (phase != 2) expected_plate = PLATE_VCM;
      end
      if (!cal_en || done) errors++;
      if (chop != chopped) errors++;
      if (rep_rst != (phase == 0) || rep_int != (phase == 1)) errors++;
      if (code != expected_code || plate != expected_plate) errors++;
    end else begin
      if (!done || cal_en || rep_rst || rep_int || chop || plate != PLATE_VCM || code != final_code[4:0]) errors++;
    end
    if (strobe) errors++;
    return errors;
  endfunction

  // Reset values
  function automatic int check_reset();
    return (code != 5'd12 || plate != PLATE_VCM || cal_en || rep_rst || rep_int || chop || strobe || done) ? 1 : 0;
  endfunction

  // Release reset and stop a third of a period after the given rising edge of the search
  task automatic run_into_search(input int edges);
    rst_n = 1'b0;
    @(posedge clk);
    #(PERIOD / 3.0);
    rst_n = 1'b1;
    repeat (edges) @(posedge clk);
    #(PERIOD / 3.0);
  endtask

  // Assert reset, and count one failure if any output keeps its value
  task automatic reset_now(input string complaint, inout int count);
    rst_n = 1'b0;
    #(0.01);
    if (check_reset() != 0) begin
      report(complaint);
      count++;
    end
  endtask

  // Outputs once the search is over
  function automatic int check_finished(input logic [4:0] expected_code);
    return (!done || cal_en || rep_rst || rep_int || chop || strobe || plate != PLATE_VCM || code != expected_code)
        ? 1 : 0;
  endfunction

  // Run one calibration and check its sequence, its arithmetic and its timing. With use_ext high the
  // banks must follow the search and then take code_ext, and the found code is read once use_ext falls.
  task automatic calibrate(input real rho_in, input real steps_in, input real relative_in, output int final_code,
                           output int results[2], output int checks_failed);
    logic [4:0] decided;
    int whole;
    bit fraction_first;
    int done_cycle;
    int errors;
    int sequence_errors;
    int expected_final;
    bit keep;
    int trial;
    int step;
    bit external;

    external = use_ext;
    rho = rho_in;
    needed = 40.0 / rho_in - 28.0;
    offset_steps = steps_in;
    offset_relative = relative_in;
    window_errors = 0;
    strobe_errors = 0;
    plate_errors = 0;
    sequence_errors = 0;
    checks_failed = 0;
    decided = '0;
    whole = 0;
    fraction_first = 1'b0;
    done_cycle = 0;
    final_code = -1;
    expected_final = -1;
    results[0] = -1;
    results[1] = -1;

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
        if (!external) final_code = int'(code);
      end
      errors = check_cycle(cycle, decided, whole, fraction_first, external ? int'(code_ext) : expected_final);

      // Strobe only in the second half of a hold cycle
      @(negedge clk);
      #(0.01);
      if (cycle >= FIRST_TRIAL_CYCLE && cycle < FIRST_TRIAL_CYCLE + 6 * TRIALS
          && (cycle - FIRST_TRIAL_CYCLE) % 3 == 2) begin
        if (!strobe) errors++;
        #(HALF / 2.0);
        trial = (cycle - FIRST_TRIAL_CYCLE) / 3;
        step = trial % TRIALS;
        keep = cmp ^ (trial >= TRIALS);
        if (step < 5) begin
          decided = keep ? code : code & ~(5'd1 << (4 - step));
          if (step == 4) whole = int'(decided);
        end else if (step == 5) begin
          fraction_first = keep;
        end else begin
          results[trial / TRIALS] = 4 * whole + 2 * int'(fraction_first) + int'(keep);
          decided = '0;
          if (trial / TRIALS == 1) expected_final = final_code_of(results[0], results[1]);
        end
      end else if (strobe) begin
        errors++;
      end

      if (errors != 0) begin
        if (sequence_errors == 0)
          report($sformatf("rho %.4f offset %.3f step %.4f relative: outputs off the sequence in cycle %0d",
                           rho_in, steps_in, relative_in, cycle));
        sequence_errors++;
      end
    end

    // Drop use_ext and read the found code one edge later
    if (external) begin
      use_ext = 1'b0;
      @(posedge clk);
      #(HALF / 2.0);
      final_code = int'(code);
      if (check_finished(code) != 0) sequence_errors++;
    end

    // Count each kind of check once
    if (sequence_errors != 0) checks_failed++;
    if (window_errors != 0 || strobe_errors != 0 || plate_errors != 0) begin
      report($sformatf("rho %.4f: %0d windows not one period, %0d strobes off the held residue, %0d plate errors",
                       rho_in, window_errors, strobe_errors, plate_errors));
      checks_failed++;
    end
    if (done_cycle == 0 || done_cycle > DONE_LIMIT) begin
      report($sformatf("rho %.4f: done rose in cycle %0d", rho_in, done_cycle));
      checks_failed++;
    end
    if (done_cycle > worst_done) worst_done = done_cycle;
    if (final_code != expected_final) begin
      report($sformatf("rho %.4f: code %0d is not min((%0d + %0d + 4) / 8, 31)", rho_in, final_code, results[0],
                       results[1]));
      checks_failed++;
    end
  endtask

  // Calibrate once with an offset and record the error against the needed code
  task automatic offset_case(input real rho_in, input real steps_in, input real relative_in, input bit in_sweep);
    int final_code;
    int results[2];
    int checks_failed;
    real error;
    calibrate(rho_in, steps_in, relative_in, final_code, results, checks_failed);
    failures += checks_failed;
    offset_runs++;
    error = absolute(final_code - needed);
    if (error > worst_step) begin
      worst_step = error;
      worst_case = $sformatf("needed %.3f, offset %.3f step %.4f relative, code %0d (passes %0d and %0d)",
                             needed, steps_in, relative_in, final_code, results[0], results[1]);
    end
    if (relative_in != 0.0) begin
      if (error > worst_step_relative) worst_step_relative = error;
    end else begin
      if (error > worst_step_steps) worst_step_steps = error;
    end

    // Offsets of a quarter and a half step over the RC sweep
    if (!in_sweep || relative_in != 0.0 || (absolute(steps_in) != 0.25 && absolute(steps_in) != 0.5)) return;
    offset_cases++;
    if (error > 0.5 + 1e-9) begin
      offset_failures++;
      if (absolute(steps_in) < 0.3) offset_failures_quarter++;
      else offset_failures_half++;
    end
  endtask

  initial begin
    int final_code;
    int results[2];
    int checks_failed;
    real rho_point;
    real error;
    static real step_offsets[8] = '{0.125, -0.125, 0.25, -0.25, 0.375, -0.375, 0.5, -0.5};
    static real relative_offsets[8] = '{0.25, -0.25, 0.5, -0.5, 0.75, -0.75, 1.0, -1.0};
    // Needed codes at the ends of the range, and where the bottom clip and the bias of the mean act
    static real edge_codes[7] = '{1.0, 1.1, 1.25, 2.0, 2.4922, 28.0, 29.0};
    // External codes that no trial of their search applies
    static external_case_t external_cases[3] = '{'{12.0, 5'd27}, '{3.2, 5'd30}, '{26.6, 5'd1}};
    static logic [4:0] toggled_codes[5] = '{5'd0, 5'd31, 5'd7, 5'd19, 5'd20};

    // Abort a calibration by reset
    $display("reset during a calibration");
    rho = 1.0;
    needed = 12.0;
    offset_steps = 0.0;
    offset_relative = 0.0;
    cmp = 1'b0;
    run_into_search(39);
    if (plate == PLATE_VCM) begin
      report("the plate was not stepped in the cycle chosen for the reset");
      failures++;
    end
    reset_now("outputs did not take their reset values at once", failures);

    // Start afresh after the aborted search
    $display("fresh calibration after the aborted one");
    calibrate(1.0, 0.0, 0.0, final_code, results, checks_failed);
    failures += checks_failed;
    if (final_code != 12) begin
      report($sformatf("code %0d after the aborted search, 12 expected", final_code));
      failures++;
    end

    // Abort again in the second pass with use_ext high
    $display("reset in the second pass with use_ext high");
    use_ext = 1'b1;
    code_ext = 5'd27;
    run_into_search(52);
    if (!chop || done || code == code_ext) begin
      report("not in the second pass of the search at the chosen reset");
      failures++;
    end
    reset_now("outputs did not take their reset values at once with use_ext high", failures);
    use_ext = 1'b0;

    // Hold use_ext high from reset, with external codes off every trial of the search
    $display("calibrations with use_ext held high from reset");
    foreach (external_cases[index]) begin
      int found_low;
      rho_point = 40.0 / (28.0 + external_cases[index].needed);
      calibrate(rho_point, 0.0, 0.0, found_low, results, checks_failed);
      failures += checks_failed;
      use_ext = 1'b1;
      code_ext = external_cases[index].external;
      calibrate(rho_point, 0.0, 0.0, final_code, results, checks_failed);
      failures += checks_failed;
      if (final_code != found_low) begin
        report($sformatf("needed %.3f: code %0d with use_ext high from reset, %0d with it low",
                         external_cases[index].needed, final_code, found_low));
        failures++;
      end
      $display("  needed %.3f, code_ext %0d: code %0d once use_ext fell", external_cases[index].needed,
               external_cases[index].external, final_code);
    end

    // Toggle use_ext after done, and move code_ext while it is high and while it is low
    $display("use_ext toggled after done");
    calibrate(1.0, 0.0, 0.0, final_code, results, checks_failed);
    failures += checks_failed;
    foreach (toggled_codes[index]) begin
      code_ext = toggled_codes[index];
      use_ext = 1'b1;
      @(posedge clk);
      #(HALF / 2.0);
      if (check_finished(toggled_codes[index]) != 0) begin
        report($sformatf("code %0d with use_ext high and code_ext %0d", code, toggled_codes[index]));
        failures++;
      end
      code_ext = ~toggled_codes[index];
      @(posedge clk);
      #(HALF / 2.0);
      if (check_finished(~toggled_codes[index]) != 0) begin
        report($sformatf("code %0d after code_ext moved to %0d", code, 5'(~toggled_codes[index])));
        failures++;
      end
      use_ext = 1'b0;
      @(posedge clk);
      #(HALF / 2.0);
      if (check_finished(final_code[4:0]) != 0) begin
        report($sformatf("code %0d after use_ext fell, found code %0d", code, final_code));
        failures++;
      end
      code_ext = toggled_codes[index] ^ 5'b10101;
      @(posedge clk);
      #(HALF / 2.0);
      if (check_finished(final_code[4:0]) != 0) begin
        report($sformatf("code %0d moved with code_ext while use_ext was low", code));
        failures++;
      end
    end

    // Calibrate again after done with another RC
    $display("second calibration after done with another RC");
    begin
      int first_code;
      calibrate(1.0, 0.0, 0.0, first_code, results, checks_failed);
      failures += checks_failed;
      calibrate(40.0 / (28.0 + 19.0), 0.0, 0.0, final_code, results, checks_failed);
      failures += checks_failed;
      if (first_code != 12 || final_code != 19) begin
        report($sformatf("codes %0d and %0d from two calibrations, 12 and 19 expected", first_code, final_code));
        failures++;
      end
      $display("  codes %0d and then %0d", first_code, final_code);
    end

    // Sweep RC without offset
    $display("sweeping %0d RC values from %.2f to %.2f", SWEEP_POINTS, RHO_LOW, RHO_HIGH);
    for (int point = 0; point < SWEEP_POINTS + $size(edge_codes); point++) begin
      if (point < SWEEP_POINTS) rho_point = RHO_LOW + (RHO_HIGH - RHO_LOW) * point / (SWEEP_POINTS - 1);
      else rho_point = 40.0 / (28.0 + edge_codes[point - SWEEP_POINTS]);
      calibrate(rho_point, 0.0, 0.0, final_code, results, checks_failed);
      cases++;

      // Each pass reads 4 t - 1 <= result < 4 t, and the code lies within half a step of t. A needed
      // code on a whole or quarter step is a tie, which either result may take.
      error = absolute(final_code - needed);
      if (error > 0.5 + 1e-9 || absolute(results[0] - 4.0 * needed + 0.5) > 0.5 + 1e-9
          || absolute(results[1] - 4.0 * needed + 0.5) > 0.5 + 1e-9) begin
        report($sformatf("rho %.4f: code %0d (passes %0d, %0d) against needed %.3f", rho_point, final_code,
                         results[0], results[1], needed));
        checks_failed++;
      end
      failures += checks_failed;
      if (error > worst_step_quiet) worst_step_quiet = error;
      if (error > worst_step) begin
        worst_step = error;
        worst_case = $sformatf("needed %.3f, no offset, code %0d", needed, final_code);
      end
      if (point % 50 == 0 || point >= SWEEP_POINTS)
        $display("  rho %.4f: needed %.3f, code %0d, passes %0d and %0d", rho_point, needed, final_code,
                 results[0], results[1]);
    end

    // Sweep again with latch offsets in code steps and as relative threshold errors
    $display("sweeping again with offsets of 1/8 to 1/2 step and up to %.2f%% of the threshold, %.2f to %.2f steps",
             100.0 * OFFSET_3SIGMA, OFFSET_3SIGMA * (40.0 / RHO_HIGH), OFFSET_3SIGMA * (40.0 / RHO_LOW));
    for (int point = 0; point < SWEEP_POINTS + $size(edge_codes); point++) begin
      bit in_range;
      if (point < SWEEP_POINTS) rho_point = RHO_LOW + (RHO_HIGH - RHO_LOW) * point / (SWEEP_POINTS - 1);
      else rho_point = 40.0 / (28.0 + edge_codes[point - SWEEP_POINTS]);
      in_range = rho_point >= RHO_LOW - 1e-9 && rho_point <= RHO_HIGH + 1e-9;
      foreach (step_offsets[index]) offset_case(rho_point, step_offsets[index], 0.0, in_range);
      foreach (relative_offsets[index])
        offset_case(rho_point, 0.0, relative_offsets[index] * OFFSET_3SIGMA, in_range);
    end

    // Figures
    $display("worst case: %s", worst_case);
    $display("offset_runs = %0d", offset_runs);
    $display("offset_cases = %0d", offset_cases);
    $display("offset_failures = %0d", offset_failures);
    $display("offset_failures_quarter_step = %0d", offset_failures_quarter);
    $display("offset_failures_half_step = %0d", offset_failures_half);
    $display("worst_step_no_offset = %.4f", worst_step_quiet);
    $display("worst_step_step_offsets = %.4f", worst_step_steps);
    $display("worst_step_relative_offsets = %.4f", worst_step_relative);
    $display("worst_step = %.4f", worst_step);
    $display("done_cycles = %0d", worst_done);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
