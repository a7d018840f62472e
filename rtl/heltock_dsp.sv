// Ring phase decode, modulo-22 difference, ring subtraction and sinc2 decimation by 50.
`timescale 1ns / 1ps

module heltock_dsp #(
  parameter int TAPS   = 11,
  parameter int STATES = 2 * TAPS,
  parameter int RATIO  = 50,
  parameter int ACC    = 18,           // sinc2 width, wraps harmlessly
  parameter int WORD   = 12,
  parameter int GAIN   = 7,            // word = sinc2 * GAIN / 2**SHIFT
  parameter int SHIFT  = 7,
  parameter int LIMIT  = STATES - 2    // largest legal difference
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic [TAPS-1:0]        phase_p,
  input  logic [TAPS-1:0]        phase_n,
  output logic signed [WORD-1:0] code,
  output logic                   valid,
  output logic                   overload,
  output logic [TAPS-1:0]        test_phase_p,
  output logic [TAPS-1:0]        test_phase_n
);

  localparam int PW = $clog2(STATES);
  localparam int CW = $clog2(RATIO);
  localparam int DW = PW + 1;
  localparam logic signed [WORD-1:0] CODE_MAX = {1'b0, {(WORD-1){1'b1}}};
  localparam logic signed [WORD-1:0] CODE_MIN = {1'b1, {(WORD-1){1'b0}}};

  // CAPTURE
  // The latches settle about 2 ns after the rising edge, so the snapshot is
  // taken on the falling edge, half a period later.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      test_phase_p <= '0;
      test_phase_n <= '0;
    end else begin
      test_phase_p <= phase_p;
      test_phase_n <= phase_n;
    end

  // PHASE DECODE
  // The ring's stages do not invert and its wrap is crossed, so the taps
  // form a circular thermometer code as they are. The count of ones is
  // bubble tolerant; tap 0 says which half of the period.
  function automatic logic [PW-1:0] decode(input logic [TAPS-1:0] taps);
    logic [PW-1:0] ones;
    ones = '0;
    for (int k = 0; k < TAPS; k++) ones = ones + PW'(taps[k]);
    if (taps[0])        return ones;
    else if (ones == 0) return '0;
    else                return PW'(STATES) - ones;
  endfunction

  // MODULO DIFFERENCE
  function automatic logic [PW-1:0] advance(input logic [PW-1:0] current, input logic [PW-1:0] previous);
    logic signed [PW+1:0] step;
    step = $signed({2'b00, current}) - $signed({2'b00, previous});
    if (step < 0) step = step + (PW+2)'(STATES);
    return step[PW-1:0];
  endfunction

  logic [TAPS-1:0] taps_p, taps_n;
  logic [PW-1:0] now_p, now_n, last_p, last_n, step_p, step_n;
  logic          loaded, decoded, primed;
  logic signed [DW-1:0] diff;
  logic          over_p, over_n;

  // PIPELINE
  // Half a period from the falling-edge capture is too short for the decode
  // and the difference at the slow corner, so the taps are registered again
  // on the rising edge and decoded in a stage of their own.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      taps_p  <= '0;
      taps_n  <= '0;
      now_p   <= '0;
      now_n   <= '0;
      loaded  <= 1'b0;
      decoded <= 1'b0;
    end else begin
      taps_p  <= test_phase_p;
      taps_n  <= test_phase_n;
      now_p   <= decode(taps_p);
      now_n   <= decode(taps_n);
      loaded  <= 1'b1;
      decoded <= loaded;
    end

  assign step_p = advance(now_p, last_p);
  assign step_n = advance(now_n, last_n);

  // The first sample after reset only loads the previous phase, so no
  // false difference enters the filter.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_p <= '0;
      last_n <= '0;
      primed <= 1'b0;
      diff   <= '0;
      over_p <= 1'b0;
      over_n <= 1'b0;
    end else begin
      last_p <= now_p;
      last_n <= now_n;
      primed <= decoded;
      diff   <= primed ? $signed({1'b0, step_p}) - $signed({1'b0, step_n}) : '0;
      over_p <= primed && (step_p > PW'(LIMIT));
      over_n <= primed && (step_n > PW'(LIMIT));
    end

  // SINC2 DECIMATOR
  logic signed [ACC-1:0] integ1, integ2, held2, comb1, held1, comb2;
  logic [CW-1:0]         count;
  logic                  dump;
  logic                  window_p, window_n, last_window_p, last_window_n;
  logic [1:0]            words;

  assign dump  = (count == CW'(RATIO - 1));
  assign comb1 = integ2 - held2;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integ1 <= '0;
      integ2 <= '0;
      count  <= '0;
    end else begin
      integ1 <= integ1 + ACC'(diff);
      integ2 <= integ2 + integ1;
      count  <= dump ? '0 : count + 1'b1;
    end

  // An overload sample spoils this word and the next, because the sinc2
  // response spans two windows.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      held2         <= '0;
      held1         <= '0;
      comb2         <= '0;
      window_p      <= 1'b0;
      window_n      <= 1'b0;
      last_window_p <= 1'b0;
      last_window_n <= 1'b0;
    end else if (dump) begin
      held2         <= integ2;
      held1         <= comb1;
      comb2         <= integ2 - held2 - held1;   // one expression, so synthesis merges the subtractions
      last_window_p <= window_p | over_p;
      last_window_n <= window_n | over_n;
      window_p      <= 1'b0;
      window_n      <= 1'b0;
    end else begin
      window_p      <= window_p | over_p;
      window_n      <= window_n | over_n;
    end

  // WORD
  logic signed [ACC+3:0] scaled;
  logic signed [ACC+3:0] rounded;
  logic                  fresh;
  logic                  spoiled_p, spoiled_n;

  assign scaled  = $signed(comb2) * $signed(5'(GAIN));
  assign rounded = (scaled + $signed((ACC+4)'(1 << (SHIFT - 1)))) >>> SHIFT;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fresh     <= 1'b0;
      spoiled_p <= 1'b0;
      spoiled_n <= 1'b0;
    end else begin
      fresh     <= dump;
      spoiled_p <= dump ? (window_p | over_p | last_window_p) : spoiled_p;
      spoiled_n <= dump ? (window_n | over_n | last_window_n) : spoiled_n;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code     <= '0;
      valid    <= 1'b0;
      overload <= 1'b0;
      words    <= '0;
    end else if (fresh) begin
      overload <= spoiled_p | spoiled_n;
      if (spoiled_p && !spoiled_n)      code <= CODE_MAX;
      else if (spoiled_n && !spoiled_p) code <= CODE_MIN;
      else if (spoiled_p)               code <= comb2 < 0 ? CODE_MIN : CODE_MAX;
      else if (rounded > (ACC+4)'(CODE_MAX))      code <= CODE_MAX;
      else if (rounded < (ACC+4)'(CODE_MIN))      code <= CODE_MIN;
      else                              code <= rounded[WORD-1:0];
      valid    <= (words == 2'd2);
      if (words != 2'd2) words <= words + 1'b1;
    end else
      valid <= 1'b0;

endmodule
