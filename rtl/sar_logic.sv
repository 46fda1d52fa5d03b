// Successive-approximation register of the converter, twelve clocks a conversion.
// Every register moves on the falling edge of clk. The switches track for two clocks,
// then each of ten gated comparator clocks is followed, at its falling edge, by raising
// the next cap on the lower side. dac_n holds the first nine decisions, so the code is
// {dac_n, comp}, registered at the end of clock 11 with a valid that lasts one clock.
// Every register resets to zero, so a two-state simulator starts out in reset too.
module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic       sample,
    output logic       comp_clk,
    output logic [8:0] dac_p,
    output logic [8:0] dac_n,
    output logic [9:0] dout,
    output logic       valid
);

  localparam logic [3:0] LastClock = 4'd11;

  // clock_index is the clock whose falling edge comes next
  logic [3:0] clock_index;
  logic       compare_enable;
  logic       hold;

  // compare_enable only changes while clk is low, so the AND cannot glitch
  assign comp_clk = clk & compare_enable;
  assign sample   = ~hold;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clock_index    <= '0;
      hold           <= 1'b0;
      compare_enable <= 1'b0;
      dac_p          <= '0;
      dac_n          <= '0;
      dout           <= '0;
      valid          <= 1'b0;
    end else begin
      clock_index <= (clock_index == LastClock) ? '0 : clock_index + 4'd1;

      case (clock_index)
        4'd0: valid <= 1'b0;

        4'd1: begin
          hold           <= 1'b1;
          compare_enable <= 1'b1;
        end

        LastClock: begin
          dout           <= {dac_n, comp};
          valid          <= 1'b1;
          hold           <= 1'b0;
          compare_enable <= 1'b0;
          dac_p          <= '0;
          dac_n          <= '0;
        end

        // decisions of clocks 2 to 10 set bits 8 down to 0
        default: begin
          if (comp) dac_n[4'd10 - clock_index] <= 1'b1;
          else      dac_p[4'd10 - clock_index] <= 1'b1;
        end
      endcase
    end
  end

endmodule
