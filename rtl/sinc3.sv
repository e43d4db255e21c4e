module sinc3 (
  input  logic        clk,
  input  logic        rst,
  input  logic        bs,
  output logic [19:0] data,
  output logic        drdy
);

  logic [5:0]         phase;
  logic signed [19:0] step;
  logic signed [19:0] integrator1, integrator2, integrator3;
  logic signed [19:0] sum1, sum2, sum3;
  logic signed [19:0] delay1, delay2, delay3;
  logic signed [19:0] comb1, comb2, comb3;

  // integrators, at the clock rate
  assign step = bs ? 20'sd1 : -20'sd1;
  assign sum1 = integrator1 + step;
  assign sum2 = integrator2 + sum1;
  assign sum3 = integrator3 + sum2;

  // combs, at the output rate
  assign comb1 = sum3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  // the word taken on the 64th edge already holds the bs sampled on that edge
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      phase       <= '0;
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
      delay1      <= '0;
      delay2      <= '0;
      delay3      <= '0;
      data        <= '0;
      drdy        <= 1'b0;
    end else begin
      phase       <= phase + 1'b1;
      integrator1 <= sum1;
      integrator2 <= sum2;
      integrator3 <= sum3;
      drdy        <= &phase;

      if (&phase) begin
        delay1 <= sum3;
        delay2 <= comb1;
        delay3 <= comb2;
        data   <= comb3;
      end
    end

endmodule
