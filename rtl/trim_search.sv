module trim_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bs,
  output logic [5:0] trim,
  output logic       cal,
  output logic       rsti,
  output logic       done
);

  localparam logic [1:0] HOLD   = 2'd0;
  localparam logic [1:0] SETTLE = 2'd1;
  localparam logic [1:0] COUNT  = 2'd2;
  localparam logic [1:0] DECIDE = 2'd3;

  localparam int HOLD_CLOCKS   = 32;
  localparam int SETTLE_CLOCKS = 4;
  localparam int COUNT_CLOCKS  = 4096;

  logic [1:0]         sync;
  logic               reset_n;
  logic [1:0]         state;
  logic               finished;
  logic [11:0]        count;
  logic [5:0]         trial;
  logic signed [13:0] s1;
  logic signed [24:0] s2;
  logic signed [24:0] estimate;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign reset_n  = sync[1];
  assign estimate = s2 + s1 + s1;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state    <= HOLD;
      finished <= 1'b0;
      count    <= '0;
      trial    <= 6'b100000;
      trim     <= 6'b100000;
      s1       <= '0;
      s2       <= '0;
      rsti     <= 1'b1;
      cal      <= 1'b0;
      done     <= 1'b0;
    end else if (!finished) begin
      count <= count + 1'b1;

      case (state)
        HOLD:
          if (count == HOLD_CLOCKS - 1) begin
            state <= SETTLE;
            count <= '0;
            cal   <= 1'b1;
          end

        SETTLE:
          if (count == SETTLE_CLOCKS - 1) begin
            state <= COUNT;
            count <= '0;
            s1    <= '0;
            s2    <= '0;
            rsti  <= 1'b0;
          end

        COUNT: begin
          s1 <= bs ? s1 + 14'sd1 : s1 - 14'sd1;
          s2 <= s2 + s1;
          if (count == COUNT_CLOCKS - 1) begin
            state <= DECIDE;
            rsti  <= 1'b1;
          end
        end

        DECIDE: begin
          // a negative estimate means a positive offset at the trial code, so the bit stays
          if (estimate >= 0)
            trim <= (trim & ~trial) | (trial >> 1);
          else
            trim <= trim | (trial >> 1);
          trial <= trial >> 1;
          count <= '0;

          if (trial[0]) begin
            finished <= 1'b1;
            rsti     <= 1'b0;
            cal      <= 1'b0;
            done     <= 1'b1;
          end else begin
            state <= SETTLE;
          end
        end
      endcase
    end
  end

endmodule
