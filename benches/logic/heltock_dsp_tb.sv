// Self-checking Icarus testbench of heltock_dsp on synthetic ring phase sequences.
`timescale 1ns / 1ps

module heltock_dsp_tb;

  localparam int    TAPS   = 11;
  localparam int    STATES = 22;
  localparam int    RATIO  = 50;
  localparam real   SCALE  = 2500.0 * 7.0 / 128.0;  // word per count of d

  logic clk = 1'b0;
  logic rst_n;
  logic [TAPS-1:0] phase_p, phase_n;
  logic signed [11:0] code;
  logic valid, overload;
  logic [TAPS-1:0] test_phase_p, test_phase_n;

  heltock_dsp dut (
    .clk, .rst_n, .phase_p, .phase_n, .code, .valid, .overload,
    .test_phase_p, .test_phase_n
  );

  always #5 clk = ~clk;

  int  failures = 0;
  int  unknown_outputs = 0;
  real theta_p = 0.0, theta_n = 0.0;
  real rate_p = 11.0, rate_n = 11.0;
  int  bubble_every = 0;
  int  samples = 0;

  // TAP PATTERN
  // State s of 22: ones on the first s taps for s up to 11, then zeros
  // creeping in from tap 0.
  function automatic logic [TAPS-1:0] taps_of(input int state);
    logic [TAPS-1:0] thermo;
    for (int k = 0; k < TAPS; k++)
      thermo[k] = (state <= TAPS) ? (k < state) : (k > state - TAPS - 1);
    return thermo;
  endfunction

  // STIMULUS
  // Phases move on the rising edge, as the samplers decide then.
  logic [TAPS-1:0] pattern_p;

  always @(posedge clk) begin
    theta_p = theta_p + rate_p;
    theta_n = theta_n + rate_n;
    while (theta_p >= STATES) theta_p = theta_p - STATES;
    while (theta_n >= STATES) theta_n = theta_n - STATES;
    samples++;
    pattern_p = taps_of(int'($floor(theta_p)));
    if (bubble_every > 0 && samples % bubble_every == 0) pattern_p[5] = ~pattern_p[5];
    phase_p <= pattern_p;
    phase_n <= taps_of(int'($floor(theta_n)));
  end

  // UNKNOWN OUTPUTS
  task automatic count_unknown(input string where);
    int bits;
    bits = 0;
    for (int k = 0; k < 12; k++) if ($isunknown(code[k])) bits++;
    if ($isunknown(valid)) bits++;
    if ($isunknown(overload)) bits++;
    for (int k = 0; k < TAPS; k++) begin
      if ($isunknown(test_phase_p[k])) bits++;
      if ($isunknown(test_phase_n[k])) bits++;
    end
    if (bits > 0) $display("unknown output bits %0d %s", bits, where);
    unknown_outputs += bits;
  endtask

  // WORD COLLECTION
  task automatic next_word(output int word, output logic flag);
    do @(posedge clk); while (!valid);
    #1;
    word = code;
    flag = overload;
  endtask

  task automatic check_mean(input string name, input real rp, input real rn,
                            input int count, input real tolerance);
    int  word, total;
    logic flag;
    real mean, expect_word;
    rate_p = rp;
    rate_n = rn;
    repeat (3) next_word(word, flag);
    total = 0;
    for (int i = 0; i < count; i++) begin
      next_word(word, flag);
      total += word;
      if (flag) begin
        $display("FAIL %s: overload on a legal rate", name);
        failures++;
      end
    end
    mean = real'(total) / count;
    expect_word = $floor((rp - rn) * SCALE + 0.5);
    if (mean - expect_word > tolerance || expect_word - mean > tolerance) begin
      $display("FAIL %s: mean word %0.2f, expected %0.2f", name, mean, expect_word);
      failures++;
    end else
      $display("pass %s: mean word %0.2f, expected %0.2f", name, mean, expect_word);
  endtask

  task automatic check_overload(input string name, input real rp, input real rn, input int expect_code);
    int word;
    logic flag;
    rate_p = rp;
    rate_n = rn;
    repeat (3) next_word(word, flag);
    if (!flag || word != expect_code) begin
      $display("FAIL %s: word %0d overload %0b, expected %0d with overload", name, word, flag, expect_code);
      failures++;
    end else
      $display("pass %s: word %0d with overload", name, word);
  endtask

  // RESET IN MID-RUN
  // The first two words after reset are invalid; the third must already be
  // the settled word, since the first difference is not taken across reset.
  task automatic check_reset(input real rp, input real rn);
    int  word, seen;
    real expect_word;
    rate_p = rp;
    rate_n = rn;
    @(negedge clk);
    rst_n = 1'b0;
    #1 count_unknown("in reset");
    repeat (7) @(negedge clk);
    rst_n = 1'b1;
    seen = 0;
    repeat (2 * RATIO + 3) begin
      @(posedge clk);
      #1 count_unknown("after reset");
      if (valid) seen++;
    end
    if (seen != 0) begin
      $display("FAIL reset: %0d valid words before the third", seen);
      failures++;
    end
    next_word(word, seen[0]);
    expect_word = $floor((rp - rn) * SCALE + 0.5);
    if (word - expect_word > 1.0 || expect_word - word > 1.5) begin
      $display("FAIL reset: first valid word %0d, expected %0.2f", word, expect_word);
      failures++;
    end else
      $display("pass reset: first valid word %0d, expected %0.2f", word, expect_word);
  endtask

  int span_word;

  initial begin
    rst_n = 1'b0;
    phase_p = taps_of(0);
    phase_n = taps_of(0);
    #1 count_unknown("at start");
    repeat (4) @(negedge clk);
    rst_n = 1'b1;

    // steady integer rates, both signs
    check_mean("steady positive", 13.0, 9.0, 4, 0.0);
    check_mean("steady negative", 7.0, 12.0, 4, 0.0);
    check_mean("steady zero", 11.0, 11.0, 4, 0.0);

    // fractional rates at typical full scale
    check_mean("typical plus full scale", 15.4, 6.6, 40, 1.0);
    check_mean("typical minus full scale", 6.6, 15.4, 40, 1.0);

    // widest span the rows allow: 85 MHz against 20 MHz
    check_mean("widest span plus", 18.7, 4.4, 40, 1.0);
    begin
      int word; logic flag;
      next_word(word, flag);
      span_word = word;
    end
    check_mean("widest span minus", 4.4, 18.7, 40, 1.0);

    // a bubble on tap 5 every 7 samples
    bubble_every = 7;
    check_mean("bubbles", 12.3, 9.1, 40, 1.0);
    bubble_every = 0;

    check_reset(12.75, 8.5);

    // over range: a ring at 21 counts a sample
    check_overload("over range plus", 21.0, 11.0, 2047);
    check_mean("recovery", 12.0, 10.0, 4, 0.0);
    check_overload("over range minus", 11.0, 21.0, -2048);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("span_word = %0d", span_word);
    $finish;
  end

  initial begin
    #2_000_000;
    $display("FAIL timeout");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
