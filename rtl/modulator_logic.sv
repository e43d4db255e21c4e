module modulator_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bs,
  output logic [5:0] trim,
  output logic       cal,
  output logic       rsti,
  output logic       chop,
  output logic       done
);

  logic divided;

  trim_search search (.clk, .rst_n, .bs, .trim, .cal, .rsti, .done);

  chop_divider divider (.clk, .rsti, .chop(divided));

  // the search runs in the trimmed mode
  assign chop = divided & done;

endmodule
