// Co-simulation shell of heltock_cl_dsp for ngspice's d_cosim, with a power-on reset.
`timescale 1ns / 1ps

module heltock_cl_cosim (
  input  logic [22:0] sense,   // clk, then rp[0..10], rn[0..10]
  output logic [14:0] word     // code[11:0], valid, overload, settle
);

  logic        clk;
  logic [10:0] rp, rn;
  logic [11:0] code;
  logic        valid, overload, settle;
  logic        rst_n = 1'b0;
  logic [2:0]  starts = '0;

  assign clk = sense[22];
  for (genvar k = 0; k < 11; k++) begin : g_taps
    assign rp[k] = sense[21 - k];
    assign rn[k] = sense[10 - k];
  end

  // The output is held at 0 until reset is released, so no unknown bit
  // reaches the shim, which can hang on an unknown output at time 0.
  assign word = rst_n ? {code, valid, overload, settle} : '0;

  // Reset is released after four clock edges, since the deck has no reset
  // pin and the first samples come while the rings still start.
  always @(posedge clk)
    if (starts != 3'd4) starts <= starts + 1'b1;
    else                rst_n  <= 1'b1;

  heltock_cl_dsp dsp (.clk, .rst_n, .rp, .rn, .code, .valid, .overload, .settle);

endmodule
