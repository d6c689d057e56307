// MASH 1-1-1 modulator of the divider ratio, pipelined, with ndiv straight from flops.
`timescale 1ns / 1ps

module urbel_mash #(
  parameter logic [23:0] SEED     = 24'd1,   // odd, so k/2^m fractions give no short cycles
  parameter logic [4:0]  NDIV_RST = 5'd12
) (
  input  logic        fb,
  input  logic        rst_n,
  input  logic [1:0]  mode,          // 0 integer, 1 first order, 2 and 3 third order
  input  logic [4:0]  nint,          // 7..14, clamped by the caller
  input  logic [23:0] frac,
  input  logic [4:0]  nint_integer,  // ndiv in integer mode, up to the search's 15
  output logic [4:0]  ndiv
);

  logic integer_mode, first_order;
  assign integer_mode = (mode == 2'd0);
  assign first_order  = (mode == 2'd1);

  // ACCUMULATORS
  // Each stage adds the registered sum of the stage before it, so a path holds one 24-bit add.
  // With Ei the error of stage i: c1 = x - (1 - z^-1) E1, c2 = z^-1 E1 - (1 - z^-1) E2,
  // c3 = z^-1 E2 - (1 - z^-1) E3.
  logic [23:0] s1, s2, s3;
  logic        c1, c2, c3;
  logic        c1_d1, c1_d2, c2_d1, c2_d2, c3_d1, c3_d2;
  logic [4:0]  nint_d0, nint_d1, nint_d2;

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      s1 <= SEED;
      {c1, c1_d1, c1_d2} <= '0;
    end else if (integer_mode) begin
      s1 <= SEED;
      {c1, c1_d1, c1_d2} <= '0;
    end else begin
      {c1, s1} <= {1'b0, s1} + {1'b0, frac};
      c1_d1 <= c1;
      c1_d2 <= c1_d1;
    end
  end

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      {s2, s3} <= '0;
      {c2, c2_d1, c2_d2, c3, c3_d1, c3_d2} <= '0;
    end else if (integer_mode || first_order) begin
      {s2, s3} <= '0;
      {c2, c2_d1, c2_d2, c3, c3_d1, c3_d2} <= '0;
    end else begin
      {c2, s2} <= {1'b0, s2} + {1'b0, s1};
      {c3, s3} <= {1'b0, s3} + {1'b0, s2};
      c2_d1 <= c2;
      c2_d2 <= c2_d1;
      c3_d1 <= c3;
      c3_d2 <= c3_d1;
    end
  end

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) {nint_d0, nint_d1, nint_d2} <= {3{NDIV_RST}};
    else        {nint_d0, nint_d1, nint_d2} <= {nint, nint_d0, nint_d1};
  end

  // NOISE CANCELLATION
  // y = z^-2 c1 + z^-1 (1 - z^-1) c2 + (1 - z^-1)^2 c3 = z^-2 x - (1 - z^-1)^3 E3, in -3..4
  logic signed [3:0] y;
  always_comb begin
    y = $signed({3'b000, c1_d2})
      + $signed({3'b000, c2_d1}) - $signed({3'b000, c2_d2})
      + $signed({3'b000, c3}) - $signed({2'b00, c3_d1, 1'b0}) + $signed({3'b000, c3_d2});
  end

  logic [4:0] ndiv_next;
  assign ndiv_next = nint_d2 + 5'(y);  // modulo 32, so a negative y subtracts

  // Integer mode bypasses the word and the delay line, so ndiv is integer one edge after entry.
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n)            ndiv <= NDIV_RST;
    else if (integer_mode) ndiv <= nint_integer;
    else                   ndiv <= ndiv_next;
  end

endmodule
