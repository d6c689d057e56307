// Time interval error accumulator of the swallow requests, aligned with the divider's count.
`timescale 1ns / 1ps

module urbel_tie #(
  parameter int P = 2                   // the mmd's word-to-count latency, fb edges
) (
  input  logic               fb,
  input  logic               rst_n,
  input  logic [28:0]        word,      // what the MASH is given this cycle, 5.24
  input  logic [28:0]        carrier,   // N_c, 5.24
  input  logic [1:0]         dir,       // triangle direction of the word: 01 up, 11 down, 00 flat
  input  logic signed [24:0] lag,
  input  logic               dssc,
  output logic               req
);

  localparam int W = 32;                // signed, 24 fraction bits: +-128 carrier periods
  localparam logic signed [W-1:0] ONE = W'(1) <<< 24;

  // A word given to the MASH after edge k reaches ndiv after edge k + 4 and is counted from edge
  // k + 4 + P to k + 5 + P. Its difference from the carrier enters v at edge k + 4 + P and a
  // request it completes toggles req at edge k + 5 + P, the end of the counted cycle.
  // v holds TIE - dir*lag - 1, so a request is due exactly when v >= 0.

  // LAG TERMS
  logic signed [W-1:0] lag_w, lag_p, lag_n, lag_p2, lag_n2, clear_up, clear_down;
  assign lag_w = {{(W-25){lag[24]}}, lag};

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      {lag_p, lag_n, lag_p2, lag_n2} <= '0;
      clear_up   <= -ONE;
      clear_down <= -ONE;
    end else begin
      lag_p      <= lag_w;
      lag_n      <= -lag_w;
      lag_p2     <= lag_w <<< 1;
      lag_n2     <= -(lag_w <<< 1);
      clear_up   <= -ONE - lag_w;
      clear_down <= -ONE + lag_w;
    end
  end

  // DIFFERENCE AND DIRECTION CHANGE
  logic signed [W-1:0] diff_a, lag_change_a, step_b;
  logic [1:0]          dir_a, dir_b;
  logic signed [W-1:0] lag_change;

  // dir*lag of the previous word minus that of this word
  always_comb begin
    case ({dir_a, dir})
      4'b0001: lag_change = lag_n;
      4'b0011: lag_change = lag_p;
      4'b0100: lag_change = lag_p;
      4'b0111: lag_change = lag_p2;
      4'b1100: lag_change = lag_n;
      4'b1101: lag_change = lag_n2;
      default: lag_change = '0;
    endcase
  end

  // DIVIDER LATENCY
  // Stage 0 also forms step - 1, so the accumulator picks one of two addends by its sign alone.
  logic signed [W-1:0] step_line [P+1];
  logic signed [W-1:0] step_minus_line [P+1];
  logic [1:0]          dir_line [P+1];

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      {diff_a, lag_change_a, step_b} <= '0;
      {dir_a, dir_b} <= '0;
      for (int i = 0; i <= P; i++) begin
        step_line[i]       <= '0;
        step_minus_line[i] <= -ONE;
        dir_line[i]        <= '0;
      end
    end else begin
      diff_a             <= $signed(W'(word)) - $signed(W'(carrier));
      lag_change_a       <= lag_change;
      dir_a              <= dir;
      step_b             <= diff_a + lag_change_a;
      dir_b              <= dir_a;
      step_line[0]       <= step_b;
      step_minus_line[0] <= step_b - ONE;
      dir_line[0]        <= dir_b;
      for (int i = 1; i <= P; i++) begin
        step_line[i]       <= step_line[i-1];
        step_minus_line[i] <= step_minus_line[i-1];
        dir_line[i]        <= dir_line[i-1];
      end
    end
  end

  // ACCUMULATOR
  logic signed [W-1:0] v, addend, v_clear;
  logic                hit, hold;

  assign hit    = ~v[W-1];
  assign addend = hit ? step_minus_line[P] : step_line[P];

  // Beyond +-64 periods the accumulator holds rather than wraps (dssc left on in integer mode
  // with a fractional carrier drifts there).
  assign hold = (v[W-1] & ~v[W-2] & addend[W-1]) | (~v[W-1] & v[W-2] & ~addend[W-1]);

  always_comb begin
    case (dir_line[P])
      2'b01:   v_clear = clear_up;
      2'b11:   v_clear = clear_down;
      default: v_clear = -ONE;
    endcase
  end

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      v   <= -ONE;
      req <= 1'b0;
    end else if (!dssc) begin
      v   <= v_clear;
    end else begin
      if (!hold) v <= v + addend;
      req <= req ^ hit;
    end
  end

endmodule
