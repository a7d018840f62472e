// Co-simulation shell of heltock_dsp for ngspice's d_cosim, with a power-on reset.
`timescale 1ns / 1ps

module heltock_cosim (
  input  logic [22:0] sense,   // clk, then phase_p[0..10], phase_n[0..10]
  output logic [13:0] word     // code[11:0], valid, overload
);

  logic        clk;
  logic [10:0] phase_p, phase_n;
  logic [11:0] code;
  logic        valid, overload;
  logic [10:0] test_phase_p, test_phase_n;
  logic        rst_n = 1'b0;
  logic [2:0]  starts = '0;

  assign clk = sense[22];
  for (genvar k = 0; k < 11; k++) begin : g_taps
    assign phase_p[k] = sense[21 - k];
    assign phase_n[k] = sense[10 - k];
  end
  assign word = {code, valid, overload};

  // Reset is released after four clock edges. The bench has no reset pin
  // of its own, and the first samples come while the rings still start.
  always @(posedge clk)
    if (starts != 3'd4) starts <= starts + 1'b1;
    else                rst_n  <= 1'b1;

  heltock_dsp dsp (
    .clk, .rst_n, .phase_p, .phase_n, .code, .valid, .overload,
    .test_phase_p, .test_phase_n
  );

endmodule
