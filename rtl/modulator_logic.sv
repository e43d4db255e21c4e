module modulator_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bs,
  output logic [5:0]  trim,
  output logic        cal,
  output logic        rsti,
  output logic        chop,
  output logic        done,
  output logic [19:0] data,
  output logic        drdy
);

  logic divided;

  trim_search search (.clk, .rst_n, .bs, .trim, .cal, .rsti, .done);

  chop_divider divider (.clk, .rsti, .chop(divided));

  // the search runs in the trimmed mode
  assign chop = divided & done;

  // rsti clears the decimator, as it does the integrators and the chop divider, so
  // the first word comes 64 clocks after the release and the third is the first
  // that holds no clock of the reset
  sinc3 decimator (.clk, .rst(rsti), .bs, .data, .drdy);

endmodule
