// urbel_fbdom: the fb-domain logic of urbel: MASH 1-1-1 divider ratio and the
// TIE accumulator that issues swallow requests.
//
// Clock: fb, rising edge (constrained at 9.5 ns, design review R1).
// Reset (R7): rst_n clears every flop asynchronously, so ndiv is legal (12) even
// with fb stopped; its release passes two fb flops before the logic runs.
// Ratio words: 5 integer and 24 fraction bits, FCW the divider's ratio word,
// N_c the carrier's ratio (e.g. 12.0). Outputs ndiv[4:0] and req come straight
// from flops.

`timescale 1ns / 1ps

module urbel_fbdom #(
  parameter int P = 2  // divider word-to-count latency, fb edges: the mmd latches a word on
                       // fb edge k+1 and counts it from edge k+2 (its bench)
) (
  input  logic        fb,
  input  logic        rst_n,
  input  logic [4:0]  fcw_int,
  input  logic [23:0] fcw_frac,
  input  logic [4:0]  nc_int,
  input  logic [23:0] nc_frac,
  input  logic        dssc,
  output logic [4:0]  ndiv,
  output logic        req
);

  localparam int         NDIV_LAT = 3;      // urbel_mash's word-to-ndiv latency
  localparam logic [4:0] NDIV_RST = 5'd12;

  // asynchronous assertion, release through two fb flops
  logic [1:0] rst_sync;
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end
  logic rst_fb_n;
  assign rst_fb_n = rst_sync[1];

  urbel_mash #(.FRAC_W(24), .NDIV_RST(NDIV_RST)) u_mash (
    .fb(fb), .rst_n(rst_fb_n), .nint(fcw_int), .frac(fcw_frac), .ndiv(ndiv)
  );

  urbel_tie #(.FRAC_W(24), .NDIV_LAT(NDIV_LAT), .P(P), .NDIV_RST(NDIV_RST)) u_tie (
    .fb(fb), .rst_n(rst_fb_n),
    .fcw_int(fcw_int), .fcw_frac(fcw_frac), .nc_int(nc_int), .nc_frac(nc_frac),
    .dssc(dssc), .req(req)
  );

endmodule
