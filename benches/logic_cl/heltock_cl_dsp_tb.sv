// Self-checking Icarus testbench of heltock_cl_dsp on synthetic ring phases.
`timescale 1ns / 1ps

module heltock_cl_dsp_tb;

  localparam int TAPS   = 11;
  localparam int STATES = 22;
  localparam int RATIO  = 50;

  logic clk = 1'b0;
  logic rst_n;
  logic [TAPS-1:0] rp, rn;
  logic signed [11:0] code;
  logic valid, overload, settle;

  heltock_cl_dsp dut (.clk, .rst_n, .rp, .rn, .code, .valid, .overload, .settle);

  always #5 clk = ~clk;

  int  failures = 0;
  int  unknown_outputs = 0;
  bit  checking = 1'b0;
  real common = 0.3;
  real rate = 9.68;
  int  gap = 9;

  // TAP PATTERN
  function automatic logic [TAPS-1:0] taps_of(input int state);
    logic [TAPS-1:0] thermo;
    state = state % STATES;
    for (int k = 0; k < TAPS; k++)
      thermo[k] = (state <= TAPS) ? (k < state) : (k > state - TAPS - 1);
    return thermo;
  endfunction

  // STIMULUS
  // The retimed bits change 2 ns after the rising edge.
  always @(posedge clk) begin
    common = common + rate;
    while (common >= STATES) common = common - STATES;
    #2;
    rn = taps_of(int'($floor(common)));
    rp = taps_of(int'($floor(common)) + gap);
  end

  // UNKNOWN OUTPUTS
  task automatic count_unknown(input string where);
    int bits;
    bits = 0;
    for (int k = 0; k < 12; k++) if ($isunknown(code[k])) bits++;
    if ($isunknown(valid)) bits++;
    if ($isunknown(overload)) bits++;
    if ($isunknown(settle)) bits++;
    if (bits > 0) $display("unknown output bits %0d %s", bits, where);
    unknown_outputs += bits;
  endtask

  always @(negedge clk)
    if (checking) count_unknown($sformatf("at %0t", $time));

  // WORDS
  task automatic next_word(output int word, output logic flag);
    do @(posedge clk); while (!valid);
    #1;
    word = code;
    flag = overload;
  endtask

  task automatic check_steady(input string name, input int new_gap, input int expect_word);
    int word;
    logic flag;
    gap = new_gap;
    repeat (4) next_word(word, flag);
    repeat (3) begin
      next_word(word, flag);
      if (flag || word != expect_word) begin
        $display("FAIL %s: word %0d overload %0b, expected %0d", name, word, flag, expect_word);
        failures++;
      end
    end
    $display("pass %s: word %0d", name, word);
  endtask

  task automatic check_over(input string name, input int from_gap, input int wrong_gap, input int expect_word);
    int word, flagged, settled;
    logic flag;
    gap = from_gap;
    repeat (5) next_word(word, flag);
    @(posedge clk);
    gap = wrong_gap;
    settled = 0;
    repeat (4) begin
      @(posedge clk);
      #1 if (settle) settled++;
    end
    gap = from_gap;
    repeat (12) begin
      @(posedge clk);
      #1 if (settle) settled++;
    end
    flagged = 0;
    repeat (6) begin
      next_word(word, flag);
      if (flag) begin
        flagged++;
        if (word != expect_word) begin
          $display("FAIL %s: flagged word %0d, expected %0d", name, word, expect_word);
          failures++;
        end
      end
    end
    if (flagged < 3 || flagged > 4 || settled != 8 || flag) begin
      $display("FAIL %s: %0d flagged words, %0d settle clocks, last flag %0b", name, flagged, settled, flag);
      failures++;
    end else
      $display("pass %s: %0d flagged words, %0d settle clocks", name, flagged, settled);
  endtask

  // RESET IN MID-RUN
  task automatic check_reset();
    int seen;
    @(negedge clk);
    rst_n = 1'b0;
    #1 count_unknown("in reset");
    if (code != 0 || valid || overload || settle) begin
      $display("FAIL reset: outputs not cleared");
      failures++;
    end
    repeat (7) @(negedge clk);
    rst_n = 1'b1;
    seen = 0;
    repeat (4 * RATIO - 2) begin
      @(posedge clk);
      #1 if (valid) seen++;
    end
    if (seen != 0) begin
      $display("FAIL reset: %0d valid words before the fourth", seen);
      failures++;
    end else
      $display("pass reset");
  endtask

  initial begin
    rst_n = 1'b0;
    rp = taps_of(9);
    rn = taps_of(0);
    #1 count_unknown("at start");
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    checking = 1'b1;

    check_steady("gap 9", 9, 1863);
    check_steady("gap 2", 2, -1863);
    check_steady("gap 6", 6, 266);
    check_over("over the top", 9, 13, 2047);
    check_over("under the bottom", 2, 20, -2048);
    check_reset();
    check_steady("gap 5 after reset", 5, -266);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #1_000_000;
    $display("FAIL timeout");
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
