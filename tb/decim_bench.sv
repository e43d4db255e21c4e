`timescale 1ns/1ps

module decim_bench;

  localparam real PERIOD = 390.625;
  localparam int  DECIMATION = 64;
  localparam int  TAPS = 3 * (DECIMATION - 1) + 1;
  localparam int  FULL_SCALE = 262144;
  localparam int  SEARCH_LIMIT = 30000;
  localparam int  MAX_BITS = 1 << 19;

  // dc sweep, each level the mean of DC_WORDS words once the step into it has settled
  localparam int  DC_LEVELS = 11;
  localparam int  DC_SKIP = 3;
  localparam int  DC_WORDS = 128;

  // tone at -6 dBFS, coherent in TONE_WORDS words
  localparam int  TONE_WORDS = 2048;
  localparam int  TONE_BIN = 61;
  localparam real TONE_AMPLITUDE = 0.5;

  // settled within 2^-10 of full scale, eight times the words' noise at -6 dBFS
  localparam int  TOLERANCE = 256;
  localparam int  STEP_WORDS = 12;
  localparam int  OVERLOAD_WORDS = 8;
  localparam real OVERLOAD = 1.3;
  localparam real RECOVERY_LEVEL = 0.25;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  real         vin = 0.0;
  logic        model_bs, bs;
  logic [5:0]  trim;
  logic        cal, rsti, chop, done;
  logic [19:0] data;
  logic        drdy;
  bit          direct = 1'b0;
  logic        direct_bit = 1'b0;
  bit          tone_on = 1'b0;

  modulator_logic digital (.clk, .rst_n, .bs, .trim, .cal, .rsti, .chop, .done, .data, .drdy);
  modulator_model model (.clk, .rsti, .cal, .trim, .chop, .vin, .bs(model_bs));

  // streams fed straight into the logic stand in for the model's bs
  assign bs = direct ? direct_bit : model_bs;

  initial forever begin
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  int     cases, failures, mismatches, drdy_errors;
  bit     failed;
  string  folder;
  int     response[0:TAPS-1];

  task automatic fail(input string message);
    $display("  fail: %s", message);
    failed = 1'b1;
  endtask

  task automatic close_case(input string label, input string result);
    cases++;
    if (failed) failures++;
    $display("case %0d %s: %s, %s", cases, label, result, failed ? "fail" : "pass");
    failed = 1'b0;
  endtask

  // monitor of the bs that the logic samples, with each word checked against the
  // same bits weighted by the impulse response of three 64-clock boxes

  byte    stream[0:MAX_BITS];
  int     released;
  int     word, word_number;
  event   word_taken;

  always @(posedge clk) begin
    if (rsti !== 1'b0) begin
      released = 0;
    end else begin
      released++;
      if (released >= MAX_BITS) $fatal(1, "more than %0d clocks since the release of rsti", MAX_BITS);
      stream[released] = bs ? 1 : -1;
    end
  end

  function int reference_word(input int last);
    longint sum;
    sum = 0;
    for (int tap = 0; tap < TAPS && last - tap >= 1; tap++) sum += response[tap] * stream[last - tap];
    return int'(sum);
  endfunction

  always @(negedge clk) begin
    bit expected;
    if (rst_n) begin
      expected = rsti === 1'b0 && released > 0 && released % DECIMATION == 0;
      if (drdy !== expected) begin
        drdy_errors++;
        fail($sformatf("drdy %b at clock %0d after the release of rsti", drdy, released));
      end
      if (expected) begin
        word = $signed(data);
        word_number = released / DECIMATION;
        if (word != reference_word(released)) begin
          mismatches++;
          fail($sformatf("word %0d reads %0d, the bits give %0d", word_number, word, reference_word(released)));
        end
        ->word_taken;
      end
    end
  end

  // sequencing

  // words from the edge that at_word_edge returned at are left out, as they
  // were complete before the input changed
  int edge_word;

  task automatic next_word(output int value);
    do @word_taken; while (word_number <= edge_word);
    value = word;
  endtask

  task automatic skip_words(input int count);
    int value;
    repeat (count) next_word(value);
  endtask

  // returns just after the rising edge that completes a word, so an input set
  // now is sampled in the next p1 and every later word sees it
  task automatic at_word_edge();
    do begin
      @(posedge clk);
      #1;
    end while (rsti !== 1'b0 || released % DECIMATION != 0);
    edge_word = released / DECIMATION;
  endtask

  function real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function real bit_mean(input int first, input int last);
    longint sum;
    sum = 0;
    for (int index = first; index <= last; index++) sum += stream[index];
    return real'(sum) / (last - first + 1);
  endfunction

  // the first word, counted from 1 after the change of input, from which every
  // later word lies within TOLERANCE of the mean of the last four
  int trace[0:STEP_WORDS-1];

  function int settled_at();
    real final_level;
    int  first;
    final_level = 0.0;
    for (int index = STEP_WORDS - 4; index < STEP_WORDS; index++) final_level += trace[index] / 4.0;
    first = STEP_WORDS + 1;
    for (int index = STEP_WORDS - 1; index >= 0; index--) begin
      if (magnitude(trace[index] - final_level) > TOLERANCE) break;
      first = index + 1;
    end
    return first;
  endfunction

  // search with every offset zero, so its code makes no difference

  task automatic run_search();
    int clocks, value, first_edge;
    for (int code = 0; code < 64; code++) begin
      model.vos[code] = 0.0;
      model.vos_cal[code] = 0.0;
      model.known[code] = 1'b1;
      model.known_cal[code] = 1'b1;
    end
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    clocks = 0;
    while (!done && clocks < SEARCH_LIMIT) begin
      @(negedge clk);
      clocks++;
    end
    if (!done) $fatal(1, "no done within %0d clocks", SEARCH_LIMIT);
    next_word(value);
    first_edge = released;
    skip_words(2);
    if (first_edge != DECIMATION) fail($sformatf("first word %0d clocks after the release", first_edge));
    close_case("search done, first words", $sformatf("trim %b, first word %0d clocks after the release", trim, first_edge));
  endtask

  // dc levels from -50% to +50% of full scale

  real dc_word_error, dc_density_error, dc_added;

  task automatic run_level(input real level);
    int  value, first, last;
    real mean_word, mean_bits, target;
    at_word_edge();
    vin = level * model.vfs;
    skip_words(DC_SKIP);
    mean_word = 0.0;
    for (int index = 0; index < DC_WORDS; index++) begin
      next_word(value);
      if (index == 0) first = word_number;
      mean_word += real'(value) / DC_WORDS;
    end
    last = word_number;

    // bits under the words' centres, as word n weighs clocks 64n-189 to 64n about 64n-94.5
    mean_bits = FULL_SCALE * bit_mean(DECIMATION * first - 126, DECIMATION * last - 63);
    target = level * FULL_SCALE;
    if (magnitude(mean_word - target) > dc_word_error) dc_word_error = magnitude(mean_word - target);
    if (magnitude(mean_bits - target) > dc_density_error) dc_density_error = magnitude(mean_bits - target);
    if (magnitude(mean_word - mean_bits) > dc_added) dc_added = magnitude(mean_word - mean_bits);
    close_case($sformatf("dc %0.0f%%", 100.0 * level),
               $sformatf("mean word %0.1f, bits %0.1f, input %0.1f", mean_word, mean_bits, target));
  endtask

  // a step at a word edge, from one level to another

  int step_words;

  task automatic run_step(input real from_level, input real to_level);
    int settled, value;
    at_word_edge();
    vin = from_level * model.vfs;
    skip_words(6);
    at_word_edge();
    vin = to_level * model.vfs;
    for (int index = 0; index < STEP_WORDS; index++) begin
      next_word(value);
      trace[index] = value;
    end
    settled = settled_at();
    if (settled > step_words) step_words = settled;
    if (settled > 3) fail($sformatf("settled after %0d words", settled));
    close_case($sformatf("step %0.0f%% to %0.0f%%", 100.0 * from_level, 100.0 * to_level),
               $sformatf("words %0d, %0d, %0d, %0d, settled in %0d", trace[0], trace[1], trace[2], trace[3], settled));
  endtask

  // tone, recorded for the spectrum

  real phase_step;

  always @(posedge clk)
    if (tone_on)
      vin = TONE_AMPLITUDE * model.vfs * $sin(phase_step * ($realtime / PERIOD + 0.5));

  task automatic run_tone();
    int words_file, bits_file, value;
    words_file = $fopen({folder, "/decim_words.txt"}, "w");
    bits_file = $fopen({folder, "/decim_bits.txt"}, "w");
    if (words_file == 0 || bits_file == 0) $fatal(1, "cannot write the tone records in %s", folder);
    $fdisplay(words_file, "# sinc3 words, tone at bin %0d of %0d words", TONE_BIN, TONE_WORDS);
    $fdisplay(bits_file, "# bs over the same %0d clocks", TONE_WORDS * DECIMATION);
    phase_step = 2.0 * 3.141592653589793 * TONE_BIN / (TONE_WORDS * DECIMATION);
    at_word_edge();
    tone_on = 1'b1;
    skip_words(4);
    for (int index = 0; index < TONE_WORDS; index++) begin
      next_word(value);
      $fdisplay(words_file, "%0d", value);
      for (int clock = released - DECIMATION + 1; clock <= released; clock++)
        $fdisplay(bits_file, "%0d", stream[clock] > 0);
    end
    $fclose(words_file);
    $fclose(bits_file);
    tone_on = 1'b0;
    close_case("tone -6 dBFS", $sformatf("%0d words recorded", TONE_WORDS));
  endtask

  // all ones and all zeros, straight into the logic

  int word_ones, word_zeros;

  task automatic run_direct(input logic level, output int found);
    int value, expected;
    expected = level ? FULL_SCALE : -FULL_SCALE;
    at_word_edge();
    direct = 1'b1;
    direct_bit = level;
    skip_words(2);
    found = expected;
    for (int index = 0; index < 4; index++) begin
      next_word(value);
      if (value != expected && found == expected) found = value;
    end
    if (found != expected) fail($sformatf("reads %0d", found));
    at_word_edge();
    direct = 1'b0;
    close_case(level ? "all ones" : "all zeros", $sformatf("word %0d", found));
  endtask

  // overload, then the input back within range at a word edge

  int overload_word, recovery_words;

  task automatic run_overload();
    int value;
    at_word_edge();
    vin = RECOVERY_LEVEL * model.vfs;
    skip_words(6);
    at_word_edge();
    vin = OVERLOAD * model.vfs;
    repeat (OVERLOAD_WORDS) next_word(overload_word);
    at_word_edge();
    vin = RECOVERY_LEVEL * model.vfs;
    for (int index = 0; index < STEP_WORDS; index++) begin
      next_word(value);
      trace[index] = value;
    end
    recovery_words = settled_at();
    if (overload_word < FULL_SCALE - TOLERANCE) fail($sformatf("last word of the overload %0d", overload_word));
    if (recovery_words > 3) fail($sformatf("recovered after %0d words", recovery_words));
    close_case($sformatf("overload %0.1f, then %0.0f%%", OVERLOAD, 100.0 * RECOVERY_LEVEL),
               $sformatf("last overload word %0d, then %0d, %0d, %0d, %0d, recovered in %0d", overload_word,
                         trace[0], trace[1], trace[2], trace[3], recovery_words));
  endtask

  initial begin
    cases = 0;
    failures = 0;
    mismatches = 0;
    drdy_errors = 0;
    failed = 1'b0;
    released = 0;
    edge_word = 0;
    dc_word_error = 0.0;
    dc_density_error = 0.0;
    dc_added = 0.0;
    step_words = 0;
    if (!$value$plusargs("out=%s", folder)) folder = ".";
    for (int tap = 0; tap < TAPS; tap++) response[tap] = 0;
    for (int first = 0; first < DECIMATION; first++)
      for (int second = 0; second < DECIMATION; second++)
        for (int third = 0; third < DECIMATION; third++)
          response[first + second + third]++;

    run_search();
    for (int level = 0; level < DC_LEVELS; level++) run_level(-0.5 + real'(level) / (DC_LEVELS - 1));
    run_step(-0.25, 0.25);
    run_step(0.25, -0.25);
    run_tone();
    run_direct(1'b1, word_ones);
    run_direct(1'b0, word_zeros);
    run_overload();

    $display("dc_word_error_lsb = %0.1f", dc_word_error);
    $display("dc_density_error_lsb = %0.1f", dc_density_error);
    $display("dc_added_lsb = %0.1f", dc_added);
    $display("word_ones = %0d", word_ones);
    $display("word_zeros = %0d", word_zeros);
    $display("step_words = %0d", step_words);
    $display("overload_word = %0d", overload_word);
    $display("recovery_words = %0d", recovery_words);
    $display("word_mismatches = %0d", mismatches);
    $display("drdy_errors = %0d", drdy_errors);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
