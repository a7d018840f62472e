// Co-simulation shell of heltock_dsp for ngspice's d_cosim, with a power-on reset.
`timescale 1ns / 1ps

module heltock_cosim (
  input  logic [22:0] sense,   // clk, then phase_p[0..10], phase_n[0..10]
  output logic [13:0] word,    // code[11:0], valid, overload
  output logic [21:0] test     // test_phase_p[10:0], test_phase_n[10:0]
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
  // ngspice's Icarus shim handles at most 32 bits a port, so the test
  // outputs are a port of their own. Both are held at 0 until reset is
  // released, so no unknown bit reaches the shim: runs whose outputs were
  // unknown at time 0 hung in it, spinning over an output port.
  assign word = rst_n ? {code, valid, overload} : '0;
  assign test = rst_n ? {test_phase_p, test_phase_n} : '0;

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
