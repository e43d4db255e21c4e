`timescale 1ns/1ps

module stream_tb;

  localparam real PI = 3.141592653589793;

  logic clk = 1'b0;
  logic rsti = 1'b1;
  logic cal = 1'b0;
  logic [5:0] trim = 6'b100000;
  real vin = 0.0;
  logic bs;
  logic chop, divided;
  bit chopping;

  int clocks, settle, bin, code, chopped, counted, fd;
  real amplitude, level, period;
  string path;

  modulator_model dut (.*);

  // chop as the logic drives it, from the divider reset by rsti, or held low
  chop_divider divider (.clk, .rsti, .chop(divided));
  assign chop = chopping && divided;

  initial begin
    if (!$value$plusargs("clocks=%d", clocks)) clocks = 65536;
    if (!$value$plusargs("settle=%d", settle)) settle = 0;
    if (!$value$plusargs("bin=%d", bin)) bin = 0;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("level=%f", level)) level = 0.0;
    if (!$value$plusargs("code=%d", code)) code = 32;
    if (!$value$plusargs("chop=%d", chopped)) chopped = 0;
    chopping = chopped != 0;
    if (!$value$plusargs("out=%s", path)) path = "bits.txt";
    trim = code[5:0];
    counted = -1;
    #0.001;
    period = 1e9 / dut.fclk;
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "cannot write %s", path);
    $fdisplay(fd, "# bs at each rising clk from the first counted clock after rsti, %0d settling clocks left out", settle);
    forever begin
      #(period / 2) clk = 1'b1;
      #(period / 2) clk = 1'b0;
    end
  end

  // rsti held for 32 running clocks, released just after a rising edge
  initial begin
    repeat (32) @(posedge clk);
    #5 rsti = 1'b0;
    counted = 0;
  end

  // input as sampled at the end of p1, as a share of full scale
  always @(posedge clk) begin
    vin = dut.vfs * (level + amplitude * $sin(2.0 * PI * bin * ($realtime / period + 0.5) / clocks));
    if (counted >= 0) begin
      if (counted >= settle) $fdisplay(fd, "%0d", bs);
      counted++;
      if (counted == settle + clocks) begin
        $fclose(fd);
        $finish;
      end
    end
  end

endmodule
