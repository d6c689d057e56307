// urbel_mash: MASH 1-1-1 sigma-delta modulator of the feedback divider ratio.
//
// fb domain: clocked on fb's rising edge, asynchronous active-low reset.
// Input: the ratio word N_int + frac / 2^24. Output: ndiv = N_int + y, with y in
// [-3, +4], driven straight from flops (no logic after the output register), so
// the divider's p0..p4 all move together one clock-to-out after fb rises.
//
// Structure: three first-order accumulators of 24 bits. Each accumulator adds the
// REGISTERED sum of the stage before it (pipelined MASH), so the longest path is
// one 24-bit adder, not three in series. With E_i the quantisation error of
// stage i, the carries are
//   c1 = x - (1 - z^-1) E1
//   c2 = z^-1 E1 - (1 - z^-1) E2
//   c3 = z^-1 E2 - (1 - z^-1) E3
// and the noise-cancellation network
//   y = z^-2 c1 + z^-1 (1 - z^-1) c2 + (1 - z^-1)^2 c3 = z^-2 x - (1 - z^-1)^3 E3
// i.e. y[n] = c1[n-2] + c2[n-1] - c2[n-2] + c3[n] - 2 c3[n-1] + c3[n-2],
// whose range is 0..1 + -1..1 + -2..2 = [-3, +4].
//
// Latency: N_int and frac sampled on fb edge k appear on ndiv after edge k + LAT
// (LAT = 3: accumulator, noise-cancellation, output register). N_int runs
// through a matching delay line so that integer and fraction stay aligned.
//
// Clamp: N_int codes outside 7..14 are clamped to 7..14 before use, so ndiv is
// always within 4..18 (7 - 3 .. 14 + 4), inside the divider's 4..31.
//
// Reset: ndiv resets to NDIV_RST (a legal ratio) and every accumulator to 0; the
// N_int delay line resets to NDIV_RST so ndiv holds NDIV_RST until the first word
// has passed the pipeline.

`timescale 1ns / 1ps

module urbel_mash #(
  parameter int          FRAC_W   = 24,
  parameter logic [4:0]  NDIV_RST = 5'd12,
  parameter logic [4:0]  NINT_MIN = 5'd7,
  parameter logic [4:0]  NINT_MAX = 5'd14
) (
  input  logic              fb,
  input  logic              rst_n,
  input  logic [4:0]        nint,
  input  logic [FRAC_W-1:0] frac,
  output logic [4:0]        ndiv
);

  localparam int LAT = 3;  // input word to ndiv, in fb edges (see header)

  // N_int clamped to the range that keeps ndiv within 4..18
  logic [4:0] nint_c;
  always_comb begin
    if (nint < NINT_MIN)      nint_c = NINT_MIN;
    else if (nint > NINT_MAX) nint_c = NINT_MAX;
    else                      nint_c = nint;
  end

  // pipelined accumulators; cN is the registered carry of stage N
  logic [FRAC_W-1:0] s1, s2, s3;
  logic              c1, c2, c3;
  // delayed carries for the noise-cancellation network
  logic              c1_d1, c1_d2, c2_d1, c2_d2, c3_d1, c3_d2;
  // N_int delay line: nint_d2 holds the N_int sampled with the fraction that
  // c1_d2 carries (both two edges old when y is formed)
  logic [4:0]        nint_d0, nint_d1, nint_d2;

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      s1 <= '0; s2 <= '0; s3 <= '0;
      c1 <= 1'b0; c2 <= 1'b0; c3 <= 1'b0;
      c1_d1 <= 1'b0; c1_d2 <= 1'b0;
      c2_d1 <= 1'b0; c2_d2 <= 1'b0;
      c3_d1 <= 1'b0; c3_d2 <= 1'b0;
      nint_d0 <= NDIV_RST; nint_d1 <= NDIV_RST; nint_d2 <= NDIV_RST;
    end else begin
      {c1, s1} <= {1'b0, s1} + {1'b0, frac};
      {c2, s2} <= {1'b0, s2} + {1'b0, s1};
      {c3, s3} <= {1'b0, s3} + {1'b0, s2};
      c1_d1 <= c1; c1_d2 <= c1_d1;
      c2_d1 <= c2; c2_d2 <= c2_d1;
      c3_d1 <= c3; c3_d2 <= c3_d1;
      nint_d0 <= nint_c; nint_d1 <= nint_d0; nint_d2 <= nint_d1;
    end
  end

  // y = c1[n-2] + c2[n-1] - c2[n-2] + c3[n] - 2 c3[n-1] + c3[n-2], in [-3, +4]
  logic signed [3:0] y;
  always_comb begin
    y = $signed({3'b000, c1_d2})
      + $signed({3'b000, c2_d1}) - $signed({3'b000, c2_d2})
      + $signed({3'b000, c3})    - $signed({2'b00, c3_d1, 1'b0})
      + $signed({3'b000, c3_d2});
  end

  // ndiv = N_int + y, registered: nothing but the flops drives p0..p4
  logic signed [5:0] nsum;
  assign nsum = $signed({1'b0, nint_d2}) + 6'(y);

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) ndiv <= NDIV_RST;
    else        ndiv <= nsum[4:0];  // 4..18 by construction (N_int clamped to 7..14)
  end

endmodule
