`timescale 1ns/1ps

module sar_reset;

  localparam real PERIOD = 390.625;
  localparam int  SEARCH_CLOCKS = 24800;

  logic       clk = 1'b0;
  logic       running = 1'b1;
  logic       rst_n = 1'b1;
  logic       bs = 1'b0;
  logic [5:0] trim;
  logic       cal, rsti, chop, done;
  logic [19:0] data;
  logic       drdy;
  logic [30:0] unknown;
  bit         armed = 1'b0;
  logic       finished;

  modulator_logic digital (.clk, .rst_n, .bs, .trim, .cal, .rsti, .chop, .done, .data, .drdy);

  initial forever begin
    #(PERIOD / 2);
    if (running) clk = 1'b1;
    #(PERIOD / 2);
    clk = 1'b0;
  end

  // bs from a fixed 16-bit lfsr, changed 40 ns after each rising edge
  logic [15:0] lfsr = 16'hace1;
  always @(posedge clk) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    bs <= #40 lfsr[0];
  end

  // unknown is one flag per output bit (trim[5:0], cal, rsti, chop, done, data[19:0], drdy), set
  // by any x or z sampled from the first assertion of rst_n on, so the figure counts output bits,
  // not samples
  task automatic sample();
    logic [30:0] outputs;
    outputs = {trim, cal, rsti, chop, done, data, drdy};
    for (int index = 0; index < 31; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[index] = 1'b1;
  endtask

  always @(negedge clk) if (armed) sample();
  always @(posedge clk) if (armed) #5 sample();

  initial begin
    unknown = '0;

    // power-up with the clock running, then reset for 8 clocks
    repeat (3) @(negedge clk);
    rst_n = 1'b0;
    #1 armed = 1'b1;
    sample();
    repeat (8) @(negedge clk);
    rst_n = 1'b1;

    // a whole search with a pseudo-random bitstream
    repeat (SEARCH_CLOCKS) @(negedge clk);
    finished = done;

    // reset again with the clock stopped
    running = 1'b0;
    #5000 rst_n = 1'b0;
    #1 sample();
    #5000 running = 1'b1;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (200) @(negedge clk);

    $display("unknown_outputs = %0d", $countones(unknown));
    if (finished !== 1'b1) $fatal(1, "done not reached after %0d clocks", SEARCH_CLOCKS);
    $finish(0);
  end

endmodule
