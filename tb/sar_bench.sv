`timescale 1ns/1ps

module sar_bench;

  localparam real PERIOD = 390.625;
  localparam real STEP = 0.85e-3;
  localparam int  HOLD_CLOCKS = 32;
  localparam int  SETTLE_CLOCKS = 4;
  localparam int  COUNT_CLOCKS = 4096;
  localparam int  SEARCH_LIMIT = 30000;
  localparam int  CHOP_CLOCKS = 32;

  logic       clk = 1'b0;
  logic       running = 1'b1;
  logic       rst_n = 1'b0;
  real        vin = 0.0;
  logic       bs;
  logic [5:0] trim;
  logic       cal, rsti, chop, done;
  logic [19:0] data;
  logic       drdy;
  logic       free_chop, model_chop;
  bit         chop_running = 1'b0;

  modulator_logic digital (.clk, .rst_n, .bs, .trim, .cal, .rsti, .chop, .done, .data, .drdy);
  modulator_model model (.clk, .rsti, .cal, .trim, .chop(model_chop), .vin, .bs);

  // a second divider on the same rsti stands in for a chop that is not held low in the search
  chop_divider free_divider (.clk, .rsti, .chop(free_chop));
  assign model_chop = chop_running ? free_chop : chop;

  // clock, stopped low while running is clear
  initial forever begin
    #(PERIOD / 2);
    if (running) clk = 1'b1;
    #(PERIOD / 2);
    clk = 1'b0;
  end

  real offsets[0:63];
  int  cases, failures;
  bit  failed;
  string label;

  task automatic fail(input string message);
    $display("  fail: %s", message);
    failed = 1'b1;
  endtask

  // reference rule on the table: keep the trial bit while the offset there is positive
  function automatic logic [5:0] rule_code();
    logic [5:0] code;
    code = '0;
    for (int bit_index = 5; bit_index >= 0; bit_index--)
      if (offsets[code | (6'd1 << bit_index)] > 0.0) code |= 6'd1 << bit_index;
    return code;
  endfunction

  function automatic real rule_margin();
    logic [5:0] code, trial;
    real smallest;
    code = '0;
    smallest = 1.0;
    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      trial = code | (6'd1 << bit_index);
      if ((offsets[trial] < 0.0 ? -offsets[trial] : offsets[trial]) < smallest)
        smallest = offsets[trial] < 0.0 ? -offsets[trial] : offsets[trial];
      if (offsets[trial] > 0.0) code = trial;
    end
    return smallest;
  endfunction

  // tables, offset with CAL high; the half-step current raises it by half a step

  task automatic linear_table(input real v0, input real step);
    for (int code = 0; code < 64; code++)
      offsets[code] = v0 - step * (code - 32) + step / 2.0;
  endtask

  task automatic boundary_table(input int code, input real offset, input real step);
    linear_table(offset + step * (code - 32) - step / 2.0, step);
  endtask

  // steps between 0.55 and 1.15 mV from a fixed congruential sequence
  task automatic uneven_table(input real v0, input int seed);
    int unsigned state;
    real steps[0:63];
    real total;
    state = seed;
    total = 0.0;
    for (int code = 0; code < 63; code++) begin
      state = state * 1664525 + 1013904223;
      steps[code] = 0.55e-3 + 0.6e-3 * (state >> 8) / 16777216.0;
      total += steps[code];
    end
    offsets[32] = v0;
    for (int code = 33; code < 64; code++) offsets[code] = offsets[code - 1] - steps[code - 1];
    for (int code = 31; code >= 0; code--) offsets[code] = offsets[code + 1] + steps[code];
    for (int code = 0; code < 64; code++) offsets[code] += total / 63.0 / 2.0;
  endtask

  // the model reports a code whose offset was never given, so the table marks every code known
  task automatic load_table();
    for (int code = 0; code < 64; code++) begin
      model.vos_cal[code] = offsets[code];
      model.vos[code] = offsets[code] - STEP / 2.0;
      model.known_cal[code] = 1'b1;
      model.known[code] = 1'b1;
    end
  endtask

  // monitor, built from the pins alone

  int         hold_edges, settle_edges, window_edges, trials, released_edges, chop_toggles;
  logic       last_model_chop;
  bit         searching, in_window, settle_pin_valid;
  logic [5:0] window_trim, kept, last_trim;
  longint     s1, s2;
  realtime    last_rise;

  always @(posedge clk) last_rise = $realtime;

  always @(negedge rsti)
    if (rst_n && $realtime - last_rise > PERIOD / 8)
      fail($sformatf("rsti fell %0.1f ns after the rising edge", $realtime - last_rise));

  task automatic monitor_reset();
    hold_edges = 0;
    settle_edges = 0;
    window_edges = 0;
    trials = 0;
    released_edges = 0;
    searching = 1'b0;
    in_window = 1'b0;
    settle_pin_valid = 1'b0;
    kept = '0;
    chop_toggles = 0;
  endtask

  task automatic close_window();
    logic keep;
    int bit_index;
    bit_index = 5 - trials;
    keep = s2 + 2 * s1 < 0;
    if (window_edges != COUNT_CLOCKS)
      fail($sformatf("trial %0d counted %0d clocks", trials, window_edges));
    if (bit_index < 0) begin
      fail("more than six trials");
    end else begin
      if (window_trim != (kept | (6'd1 << bit_index)))
        fail($sformatf("trial code %b after kept bits %b", window_trim, kept));
      if (keep != (offsets[window_trim] > 0.0))
        fail($sformatf("estimate %0d at code %b against offset %0.1f uV",
                       s2 + 2 * s1, window_trim, offsets[window_trim] * 1e6));
      if (keep) kept |= 6'd1 << bit_index;
    end
    trials++;
    in_window = 1'b0;
  endtask

  always @(posedge clk) begin
    if (rst_n) begin
      released_edges++;

      if (!done && chop !== 1'b0) fail("chop not low during the search");
      if (in_window && model_chop !== last_model_chop) chop_toggles++;
      last_model_chop = model_chop;

      if (!searching) begin
        if (cal) begin
          searching = 1'b1;
          if (hold_edges < HOLD_CLOCKS)
            fail($sformatf("rsti held for %0d clocks before the first trial", hold_edges));
        end else if (rsti) begin
          hold_edges++;
        end
      end

      if (rsti && cal) begin
        settle_edges = (settle_pin_valid && trim == last_trim) ? settle_edges + 1 : 1;
        settle_pin_valid = 1'b1;
      end else begin
        settle_pin_valid = 1'b0;
      end
      last_trim = trim;

      // the bs taken at the first rising edge after rsti falls is the first counted one
      if (in_window && rsti) close_window();
      if (!rsti && cal && !done) begin
        if (!in_window) begin
          in_window = 1'b1;
          window_trim = trim;
          window_edges = 0;
          s1 = 0;
          s2 = 0;
          if (settle_edges < SETTLE_CLOCKS)
            fail($sformatf("rsti held for %0d clocks at code %b", settle_edges, trim));
        end
        if (trim != window_trim) fail("trim moved while counting");
        s2 += s1;
        s1 += bs ? 1 : -1;
        window_edges++;
      end
    end
  end

  always @(negedge rst_n) monitor_reset();

  // one search

  task automatic start(input string name);
    label = name;
    failed = 1'b0;
    rst_n = 1'b0;
    repeat (4) @(negedge clk);
    load_table();
    monitor_reset();
    @(negedge clk) rst_n = 1'b1;
  endtask

  // chop rises on the 32nd rising edge after the one at which done rises, then
  // toggles every 32 edges
  task automatic check_chop_after_done();
    logic expected;
    for (int edges = 0; edges <= 4 * CHOP_CLOCKS + 2; edges++) begin
      if (edges > 0) @(negedge clk);
      expected = edges / CHOP_CLOCKS % 2 == 1;
      if (chop !== expected) begin
        fail($sformatf("chop %b at %0d clocks after done", chop, edges));
        break;
      end
    end
  endtask

  task automatic complete();
    logic [5:0] expected, found;
    int clocks;
    string chopped;
    clocks = 0;
    while (!done && clocks < SEARCH_LIMIT) begin
      @(negedge clk);
      clocks++;
    end
    expected = rule_code();
    found = trim;
    if (!done) fail($sformatf("no done within %0d clocks", SEARCH_LIMIT));
    else begin
      if (in_window) fail("done while counting");
      if (trials != 6) fail($sformatf("%0d trials", trials));
      if (trim != expected) fail($sformatf("trim %b, rule %b", trim, expected));
      if (trim != kept) fail($sformatf("trim %b, monitor %b", trim, kept));
      if (cal || rsti) fail("cal or rsti still high at done");
      if (chop_running && chop_toggles < 6 * COUNT_CLOCKS / CHOP_CLOCKS / 2)
        fail($sformatf("chop toggled %0d times while counting", chop_toggles));
      check_chop_after_done();
    end
    cases++;
    if (failed) failures++;
    chopped = "";
    if (chop_running) chopped = $sformatf(", %0d chop edges while counting", chop_toggles);
    $display("case %0d %s: trim %b, rule %b, smallest trial offset %0.0f uV, %0d clocks%s, %s",
             cases, label, found, expected, rule_margin() * 1e6, clocks, chopped, failed ? "fail" : "pass");
    rst_n = 1'b0;
    chop_running = 1'b0;
  endtask

  task automatic run_linear(input string name, input real v0, input real step);
    linear_table(v0, step);
    start(name);
    complete();
  endtask

  task automatic run_boundary(input string name, input int code, input real offset);
    boundary_table(code, offset, STEP);
    start(name);
    complete();
  endtask

  task automatic run_uneven(input string name, input real v0, input int seed);
    uneven_table(v0, seed);
    start(name);
    complete();
  endtask

  // cal alone must hold the choppers straight while chop runs through the search
  task automatic run_chopped(input string name, input real v0, input real step);
    linear_table(v0, step);
    chop_running = 1'b1;
    start(name);
    complete();
  endtask

  task automatic run_chopped_boundary(input string name, input int code, input real offset);
    boundary_table(code, offset, STEP);
    chop_running = 1'b1;
    start(name);
    complete();
  endtask

  // the tester stops the clock, asserts rst_n, restarts the clock and releases it
  task automatic run_restart(input string name, input real v0);
    linear_table(v0, STEP);
    start(name);
    for (int clocks = 0; trials < 2 && clocks < SEARCH_LIMIT; clocks++) @(negedge clk);
    repeat (1000) @(negedge clk);
    running = 1'b0;
    #50000;
    rst_n = 1'b0;
    #10;
    if (!rsti || cal || chop || done || trim != 6'b100000)
      fail("outputs not at their reset values with the clock stopped");
    #20000;
    running = 1'b1;
    repeat (8) @(negedge clk);
    monitor_reset();
    rst_n = 1'b1;
    complete();
  endtask

  initial begin
    cases = 0;
    failures = 0;
    #1;

    run_linear("offset 0 mV", 0.0, STEP);
    run_linear("offset +10.3 mV", 10.3e-3, STEP);
    run_linear("offset -17.6 mV", -17.6e-3, STEP);
    run_linear("offset +24.6 mV", 24.6e-3, STEP);
    run_linear("offset -26.0 mV", -26.0e-3, STEP);
    run_linear("offset -12.1 mV, step 0.68 mV", -12.1e-3, 0.68e-3);
    run_linear("offset +19.4 mV, step 1.1 mV", 19.4e-3, 1.1e-3);

    run_boundary("code 100000 at +50 uV", 32, 50e-6);
    run_boundary("code 100000 at -50 uV", 32, -50e-6);
    run_boundary("code 010110 at +50 uV", 22, 50e-6);
    run_boundary("code 010110 at -50 uV", 22, -50e-6);
    run_boundary("code 101011 at +50 uV", 43, 50e-6);
    run_boundary("code 101011 at -50 uV", 43, -50e-6);

    run_linear("offset +40 mV, beyond the span", 40e-3, STEP);
    run_linear("offset -40 mV, beyond the span", -40e-3, STEP);

    run_uneven("uneven steps, offset +3.1 mV", 3.1e-3, 7);
    run_uneven("uneven steps, offset -8.3 mV", -8.3e-3, 19);

    run_restart("restart after a clock stop, offset +7.7 mV", 7.7e-3);

    run_chopped("offset +10.3 mV, chop running", 10.3e-3, STEP);
    run_chopped_boundary("code 010110 at -50 uV, chop running", 22, -50e-6);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
