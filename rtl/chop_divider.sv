module chop_divider (
  input  logic clk,
  input  logic rsti,
  output logic chop
);

  logic [5:0] count;

  // The clear is asynchronous, so chop is low while the clock is stopped in reset.
  // With the first rising edge that samples rsti low counted as edge 1, chop rises
  // at edge 32 and toggles every 32 edges after it, so the 32 clocks that follow
  // the release of rsti are straight.
  always_ff @(posedge clk or posedge rsti)
    if (rsti) count <= '0;
    else      count <= count + 1'b1;

  assign chop = count[5];

endmodule
