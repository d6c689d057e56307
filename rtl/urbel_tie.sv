// urbel_tie: time interval error (TIE) accumulator of the discontinuous spread
// spectrum, fb domain.
//
// In lock each fb cycle lasts one reference period, in which the ring gives
// FCW cycles and the unmodulated carrier N_c cycles; the TIE against the carrier
// grows by FCW - N_c carrier periods a cycle. The accumulator adds FCW - N_c once
// an fb cycle (24 fraction bits); when it reaches 1 (one carrier period) it
// toggles req (a level toggle from a flop: each change asks the output stage for
// one swallow) and subtracts 1.
//
// Alignment with the divider (design review R4): the ratio word sampled on fb
// edge k reaches ndiv after edge k + NDIV_LAT (urbel_mash's pipeline) and the
// divider counts it in the fb cycle from edge k + NDIV_LAT + P to the next edge
// (P: the divider's word-to-count latency). The same word therefore runs through
// NDIV_LAT + P + 1 flops here, so that the last flop holds it during exactly the
// cycle the divider counts it, and the accumulator adds it on the edge that ends
// that cycle: the accumulator after edge j is the TIE at edge j.
//
// N_int is clamped to 7..14 as in urbel_mash, so the word counted here is the
// word the divider counts on average.
//
// dssc = 0: no requests; the accumulator is held at 0 and req keeps its level,
// so enabling dssc starts the TIE count from zero.
// The accumulator saturates at 0 (FCW < N_c: a swallow can only remove cycles)
// and just below 2 (FCW - N_c >= 1: at most one request a cycle); the
// configuration keeps 0 <= FCW - N_c < 1, where neither bound acts.
//
// Reset: the delay line holds NDIV_RST.0 (what the divider counts in reset),
// the accumulator 0, req 0.

`timescale 1ns / 1ps

module urbel_tie #(
  parameter int          FRAC_W   = 24,
  parameter int          NDIV_LAT = 3,      // urbel_mash: word to ndiv, fb edges
  parameter int          P        = 1,      // divider: ndiv to counted cycle, fb edges
  parameter logic [4:0]  NDIV_RST = 5'd12,
  parameter logic [4:0]  NINT_MIN = 5'd7,
  parameter logic [4:0]  NINT_MAX = 5'd14
) (
  input  logic              fb,
  input  logic              rst_n,
  input  logic [4:0]        fcw_int,
  input  logic [FRAC_W-1:0] fcw_frac,
  input  logic [4:0]        nc_int,
  input  logic [FRAC_W-1:0] nc_frac,
  input  logic              dssc,
  output logic              req
);

  localparam int DEPTH = NDIV_LAT + P + 1;
  localparam int W     = 5 + FRAC_W;        // unsigned ratio word 5.FRAC_W
  localparam int SW    = W + 2;             // signed working width
  localparam int AW    = 1 + FRAC_W;        // accumulator 1.FRAC_W, in [0, 2)

  logic [4:0] nint_c;
  always_comb begin
    if (fcw_int < NINT_MIN)      nint_c = NINT_MIN;
    else if (fcw_int > NINT_MAX) nint_c = NINT_MAX;
    else                         nint_c = fcw_int;
  end

  // ratio word delay line: dl[DEPTH-1] is the word the divider counts now
  logic [W-1:0] dl [DEPTH];

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < DEPTH; i++) dl[i] <= {NDIV_RST, {FRAC_W{1'b0}}};
    end else begin
      dl[0] <= {nint_c, fcw_frac};
      for (int i = 1; i < DEPTH; i++) dl[i] <= dl[i-1];
    end
  end

  // FCW - N_c of the counted word, and the accumulator's next value
  localparam logic signed [SW-1:0] ONE  = SW'(1) <<< FRAC_W;
  localparam logic signed [SW-1:0] AMAX = (SW'(1) <<< AW) - SW'(1);

  logic [AW-1:0]          acc;
  logic signed [SW-1:0]   diff, sum, nxt;
  logic                   hit;

  always_comb begin
    diff = $signed({2'b00, dl[DEPTH-1]}) - $signed({2'b00, nc_int, nc_frac});
    sum  = $signed({{(SW-AW){1'b0}}, acc}) + diff;
    hit  = (sum >= ONE);
    nxt  = hit ? sum - ONE : sum;
    if (nxt < 0)         nxt = '0;
    else if (nxt > AMAX) nxt = AMAX;
  end

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      acc <= '0;
      req <= 1'b0;
    end else if (!dssc) begin
      acc <= '0;
    end else begin
      acc <= nxt[AW-1:0];
      if (hit) req <= ~req;
    end
  end

endmodule
