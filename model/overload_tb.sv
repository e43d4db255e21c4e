`timescale 1ns/1ps

module overload_tb;

  localparam real PI = 3.141592653589793;

  logic clk = 1'b0;
  logic rsti = 1'b1;
  logic cal = 1'b0;
  logic [5:0] trim = 6'b100000;
  real vin = 0.0;
  logic bs;
  logic chop, divided;
  bit chopping;

  int normal, overload, recovery, clocks, bin, code, chopped, counted, stage, integrated, fd;
  real amplitude, level, peak, period;
  string path;

  modulator_model dut (.*);

  // chop as the logic drives it, from the divider reset by rsti, or held low
  chop_divider divider (.clk, .rsti, .chop(divided));
  assign chop = chopping && divided;

  initial begin
    if (!$value$plusargs("normal=%d", normal)) normal = 8192;
    if (!$value$plusargs("overload=%d", overload)) overload = 256;
    if (!$value$plusargs("recovery=%d", recovery)) recovery = 8192;
    if (!$value$plusargs("clocks=%d", clocks)) clocks = 65536;
    if (!$value$plusargs("bin=%d", bin)) bin = 0;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("level=%f", level)) level = 0.0;
    if (!$value$plusargs("peak=%f", peak)) peak = 1.3;
    if (!$value$plusargs("code=%d", code)) code = 32;
    if (!$value$plusargs("chop=%d", chopped)) chopped = 0;
    chopping = chopped != 0;
    if (!$value$plusargs("out=%s", path)) path = "overload.txt";
    trim = code[5:0];
    counted = -1;
    // with no normal stage the input holds the peak through reset and the release clock
    stage = normal == 0 ? 1 : 0;
    integrated = 0;
    #0.001;
    period = 1e9 / dut.fclk;
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "cannot write %s", path);
    $fdisplay(fd, "# clock, stage of the last input integrated (0 before, 1 overload, 2 after), x1 and x2 in volts differential, bs");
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

  // normal input, then a dc overload of peak times full scale, then the normal input again
  always @(posedge clk) begin
    integrated = stage;
    if (counted >= 0) begin
      stage = counted < normal ? 0 : counted < normal + overload ? 1 : 2;
      counted++;
    end
    if (stage == 1)
      vin = dut.vfs * peak;
    else
      vin = dut.vfs * (level + amplitude * $sin(2.0 * PI * bin * ($realtime / period + 0.5) / clocks));
  end

  // the integrators change only at rising edges, so they are read between them
  always @(negedge clk) begin
    if (counted > 0) begin
      $fdisplay(fd, "%0d %0d %.9e %.9e %0d", counted - 1, integrated, dut.x1, dut.x2, bs);
      if (counted - 1 == normal + overload + recovery) begin
        $fclose(fd);
        $finish;
      end
    end
  end

endmodule
