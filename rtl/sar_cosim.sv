// d_cosim wrapper: one input and one output vector, because vlnggen reorders ports
module sar_cosim (
    input  logic [3:0]  ins,  // {decide_n, decide_p, rst_n, clk}
    output logic [30:0] outs  // {valid, dout[9:0], dac_n[8:0], dac_p[8:0], comp_clk, sample}
);

  sar_logic logic_core (
      .clk     (ins[0]),
      .rst_n   (ins[1]),
      .decide_p(ins[2]),
      .decide_n(ins[3]),
      .sample  (outs[0]),
      .comp_clk(outs[1]),
      .dac_p   (outs[10:2]),
      .dac_n   (outs[19:11]),
      .dout    (outs[29:20]),
      .valid   (outs[30])
  );

endmodule
