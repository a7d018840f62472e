// XOR count of the retimed ring phases, sinc3 decimation by 50 and the over-range flag of the closed loop.
`timescale 1ns / 1ps

module heltock_cl_dsp #(
  parameter int TAPS   = 11,
  parameter int STATES = 2 * TAPS,
  parameter int RATIO  = 50,
  parameter int ACC    = 21,           // sinc3 width, wraps harmlessly
  parameter int WORD   = 12,
  parameter int GAIN   = 279,          // word = (sinc3 - offset) * GAIN / 2**SHIFT
  parameter int SHIFT  = 16,
  parameter int SETTLE = 8,            // clocks of settle after each entry
  parameter int CLEAN  = 3             // tidy windows that clear the flag
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic [TAPS-1:0]        rp,
  input  logic [TAPS-1:0]        rn,
  output logic signed [WORD-1:0] code,
  output logic                   valid,
  output logic                   overload,
  output logic                   settle
);

  localparam int PW = $clog2(STATES);
  localparam int CW = $clog2(RATIO);
  localparam int NW = $clog2(TAPS + 1);
  localparam int SW = $clog2(SETTLE + 1);
  localparam int OFFSET = RATIO * RATIO * RATIO * TAPS / 2;   // 5.5 counts through the sinc3 gain
  localparam logic signed [WORD-1:0] CODE_MAX = {1'b0, {(WORD-1){1'b1}}};
  localparam logic signed [WORD-1:0] CODE_MIN = {1'b1, {(WORD-1){1'b0}}};

  // PHASE DECODE
  function automatic logic [PW-1:0] decode(input logic [TAPS-1:0] taps);
    logic [PW-1:0] ones;
    ones = '0;
    for (int k = 0; k < TAPS; k++) ones = ones + PW'(taps[k]);
    if (taps[0])        return ones;
    else if (ones == 0) return '0;
    else                return PW'(STATES) - ones;
  endfunction

  function automatic logic [NW-1:0] popcount(input logic [TAPS-1:0] bits);
    logic [NW-1:0] ones;
    ones = '0;
    for (int k = 0; k < TAPS; k++) ones = ones + NW'(bits[k]);
    return ones;
  endfunction

  function automatic logic [PW-1:0] separation(input logic [PW-1:0] phase_p, input logic [PW-1:0] phase_n);
    logic signed [PW+1:0] step;
    step = $signed({2'b00, phase_p}) - $signed({2'b00, phase_n});
    if (step < 0) step = step + (PW+2)'(STATES);
    return step[PW-1:0];
  endfunction

  // CAPTURE AND COUNT
  logic [TAPS-1:0] bits_p, bits_n;
  logic [NW-1:0]   count;
  logic [PW-1:0]   gap;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bits_p <= '0;
      bits_n <= '0;
      count  <= '0;
      gap    <= '0;
    end else begin
      bits_p <= rp;
      bits_n <= rn;
      count  <= popcount(bits_p ^ bits_n);
      gap    <= separation(decode(bits_p), decode(bits_n));
    end

  // SINC3 DECIMATOR
  // The count is never negative and the full sinc3 sum of 11 is below
  // 2**21, so the comb output is read as unsigned before the offset.
  logic [ACC-1:0] integ1, integ2, integ3, held3, held_comb1, held_comb2, comb1, comb2, comb3, sum;
  logic [CW-1:0]  tick;
  logic           dump;

  assign dump  = (tick == CW'(RATIO - 1));
  assign comb1 = integ3 - held3;
  assign comb2 = comb1 - held_comb1;
  assign comb3 = comb2 - held_comb2;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
      tick   <= '0;
    end else begin
      integ1 <= integ1 + ACC'(count);
      integ2 <= integ2 + integ1;
      integ3 <= integ3 + integ2;
      tick   <= dump ? '0 : tick + 1'b1;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      held3      <= '0;
      held_comb1 <= '0;
      held_comb2 <= '0;
      sum        <= '0;
    end else if (dump) begin
      held3      <= integ3;
      held_comb1 <= comb1;
      held_comb2 <= comb2;
      sum        <= comb3;
    end

  // OVER RANGE
  // A gap of 12 to 21 states is the falling side of the detector, which the
  // loop never visits in lock. The side is taken from the gap just before
  // each entry: near 11 the input ran over the top, near 0 under the bottom.
  // Settle is re-armed on every entry, because the flag stands through a
  // burst and the capacitors keep charging until the input is back.
  logic          wrong, tidy, entering, closing_tidy;
  logic          was_wrong, side, side_next, alarm, alarm_next, tidy_window;
  logic [PW-1:0] past_gap;
  logic [1:0]    cleans, cleans_next;
  logic [SW-1:0] settle_count;

  assign wrong        = gap > PW'(TAPS);
  assign tidy         = gap != '0 && gap < PW'(TAPS);
  assign entering     = wrong && !was_wrong;
  assign closing_tidy = tidy_window && tidy;
  assign side_next    = entering ? past_gap > PW'(TAPS / 2) : side;

  always_comb begin
    alarm_next  = alarm;
    cleans_next = cleans;
    if (wrong) begin
      alarm_next  = 1'b1;
      cleans_next = '0;
    end else if (dump && alarm) begin
      if (!closing_tidy)
        cleans_next = '0;
      else if (cleans == 2'(CLEAN - 1)) begin
        alarm_next  = 1'b0;
        cleans_next = '0;
      end else
        cleans_next = cleans + 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      was_wrong    <= 1'b0;
      past_gap     <= '0;
      side         <= 1'b0;
      alarm        <= 1'b0;
      cleans       <= '0;
      tidy_window  <= 1'b1;
      settle_count <= '0;
    end else begin
      was_wrong    <= wrong;
      past_gap     <= gap;
      side         <= side_next;
      alarm        <= alarm_next;
      cleans       <= cleans_next;
      tidy_window  <= dump ? 1'b1 : closing_tidy;
      if (entering)               settle_count <= SW'(SETTLE);
      else if (settle_count != 0) settle_count <= settle_count - 1'b1;
    end

  assign settle = settle_count != '0;

  // WORD
  logic signed [ACC:0]        centred;
  logic signed [ACC+SHIFT:0]  scaled, rounded;
  logic                       fresh, flagged, flag_side;
  logic [1:0]                 words;

  assign centred = $signed({1'b0, sum}) - (ACC+1)'(OFFSET);
  assign scaled  = centred * $signed((ACC+SHIFT+1)'(GAIN));
  assign rounded = (scaled + $signed((ACC+SHIFT+1)'(1 << (SHIFT - 1)))) >>> SHIFT;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fresh     <= 1'b0;
      flagged   <= 1'b0;
      flag_side <= 1'b0;
    end else begin
      fresh <= dump;
      if (dump) begin
        flagged   <= alarm_next;
        flag_side <= side_next;
      end
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code     <= '0;
      valid    <= 1'b0;
      overload <= 1'b0;
      words    <= '0;
    end else if (fresh) begin
      overload <= flagged;
      if (flagged)                                    code <= flag_side ? CODE_MAX : CODE_MIN;
      else if (rounded > (ACC+SHIFT+1)'(CODE_MAX))    code <= CODE_MAX;
      else if (rounded < (ACC+SHIFT+1)'(CODE_MIN))    code <= CODE_MIN;
      else                                            code <= rounded[WORD-1:0];
      valid <= (words == 2'd3);
      if (words != 2'd3) words <= words + 1'b1;
    end else
      valid <= 1'b0;

endmodule
