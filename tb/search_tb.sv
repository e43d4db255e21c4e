`timescale 1ns/1ps

module search_tb;

  localparam int LIMIT = 40000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic bs, cal, rsti, chop, done;
  logic free_chop, model_chop;
  logic [5:0] trim;
  real vin = 0.0;
  real period;
  int clocks, chopped;
  bit chopping;

  modulator_logic digital (.clk, .rst_n, .bs, .trim, .cal, .rsti, .chop, .done);
  modulator_model macro (.clk, .rsti, .cal, .trim, .chop(model_chop), .vin, .bs);

  // +chop=1 leaves chop running through the search, from a divider on the same rsti
  chop_divider free_divider (.clk, .rsti, .chop(free_chop));
  assign model_chop = chopping ? free_chop : chop;

  initial begin
    if (!$value$plusargs("chop=%d", chopped)) chopped = 0;
    chopping = chopped != 0;
    #0.001;
    period = 1e9 / macro.fclk;
    forever begin
      #(period / 2) clk = 1'b1;
      #(period / 2) clk = 1'b0;
    end
  end

  // input shorted; reset released between edges
  initial begin
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    clocks = 0;
    while (done !== 1'b1 && clocks < LIMIT) begin
      @(posedge clk);
      clocks++;
    end
    if (done !== 1'b1) $fatal(1, "search not done after %0d clocks", LIMIT);
    $display("trim_code = %0d", trim);
    $display("search_clocks = %0d", clocks);
    $finish;
  end

endmodule
