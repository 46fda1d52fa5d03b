// Successive-approximation register of the converter, twelve clocks a conversion.
// The switches track for two clocks, then ten gated comparator clocks follow. A one-hot
// register names the bit that the next decision belongs to, and the latch's decision itself
// sets that bit's dac_p or dac_n, so the DAC moves as soon as the latch has decided and the
// buffer and preamp get the rest of the clock. The code is registered at the end of clock 11.
module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decide_p,
    input  logic       decide_n,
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
  logic [9:0] active;
  logic [9:0] above;
  logic [8:0] below;
  logic       converting_n;
  logic [9:0] set_above;
  logic [8:0] set_below;
  logic       one_p;
  logic       one_n;
  logic [8:0] undecided;

  // compare_enable only changes while clk is low, so the AND cannot glitch
  assign comp_clk = clk & compare_enable;
  assign sample   = ~hold;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clock_index    <= '0;
      hold           <= 1'b0;
      compare_enable <= 1'b0;
      active         <= '0;
      undecided      <= '0;
      dout           <= '0;
      valid          <= 1'b0;
    end else begin
      clock_index <= (clock_index == LastClock) ? '0 : clock_index + 4'd1;
      active      <= active >> 1;
      undecided   <= undecided | (active[9:1] & ~above[9:1] & ~below);

      case (clock_index)
        4'd0: valid <= 1'b0;

        4'd1: begin
          hold           <= 1'b1;
          compare_enable <= 1'b1;
          active         <= 10'b10_0000_0000;
        end

        LastClock: begin
          dout           <= above;
          valid          <= 1'b1;
          hold           <= 1'b0;
          compare_enable <= 1'b0;
          undecided      <= '0;
        end

        default: ;
      endcase
    end
  end

  // decision registers
  // Each bit is set by its own decision while the comparator clock is high. The clock term
  // drops the set before the falling edge moves active on, so a decision still held by the
  // latch in its reset delay cannot set the next bit. The registers are cleared from the end
  // of one conversion until the next sampling instant.
  //
  // Near a zero input the StrongARM can sit at its metastable point, where both outputs
  // read high, and a near-balanced race can raise one output just before the other. Only
  // one output high counts as a decision, and a bit already decided one way cannot be set
  // the other way, so each bit moves one side of the DAC at most.
  assign converting_n = rst_n & hold;
  assign one_p        = decide_p & ~decide_n & comp_clk;
  assign one_n        = decide_n & ~decide_p & comp_clk;
  assign set_above    = active & {10{one_p}} & ~{below, 1'b0};
  assign set_below    = active[9:1] & {9{one_n}} & ~above[9:1];

  for (genvar bit_index = 0; bit_index < 10; bit_index++) begin : g_above
    logic decided;
    always_ff @(posedge set_above[bit_index] or negedge converting_n) begin
      if (!converting_n) decided <= 1'b0;
      else               decided <= 1'b1;
    end
    assign above[bit_index] = decided;
  end

  for (genvar bit_index = 0; bit_index < 9; bit_index++) begin : g_below
    logic decided;
    always_ff @(posedge set_below[bit_index] or negedge converting_n) begin
      if (!converting_n) decided <= 1'b0;
      else               decided <= 1'b1;
    end
    assign below[bit_index] = decided;
  end

  // top_p above top_n raises the n side; the LSB's decision moves no DAC
  // A bit whose strobe ended with no decision reads as below, and its capacitor rises on
  // the falling edge, so that the code and the DAC still agree.
  assign dac_n = above[9:1];
  assign dac_p = below | undecided;

endmodule
