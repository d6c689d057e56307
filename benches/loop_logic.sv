// Testbench wrapper that runs urbel_fbdom in an ngspice deck through d_cosim (Icarus).
`timescale 1ns / 1ps

// The deck drives only fb and rst_n; the settings come from plusargs in the d_cosim sim_args,
// fractions in 2^-24 units. Port order is the d_cosim order: inputs [fb rst_n], outputs
// [ndiv4..ndiv0 req]. The RTL has no delays; the deck sets clock-to-out in d_cosim and the bridges.
module loop_logic #(
  parameter int P        = 2,        // the mmd's word-to-count latency, from its bench
  parameter int NC_INT   = 12,
  parameter int NC_FRAC  = 0,        // N_c = 12.0: 600 MHz
  parameter int FCW_INT  = 12,
  parameter int FCW_FRAC = 7046431,  // 0.42 * 2^24: FCW = 12.42, 600 MHz at +3.5 %
  parameter int MODE     = 2,
  parameter int DSSC     = 1
) (
  input  logic       fb,
  input  logic       rst_n,
  output logic [4:0] ndiv,
  output logic       req
);

  logic [4:0]         nc_int   = 5'(NC_INT);
  logic [23:0]        nc_frac  = 24'(NC_FRAC);
  logic [1:0]         mode     = 2'(MODE);
  logic               spread   = 1'b0;
  logic [23:0]        tri_step = '0;
  logic [11:0]        tri_half = 12'd500;
  logic               dssc     = 1'(DSSC);
  logic signed [24:0] lag      = '0;
  logic               tri_min;

  // A fixed FCW above N_c (the loop bench's case) has no port of its own: the triangle's
  // offset is forced to FCW - N_c, which the MASH and the TIE accumulator both see.
  initial begin
    int     v, fcw_int, fcw_frac;
    bit     fcw_given;
    longint offset;

    fcw_int = FCW_INT;
    fcw_frac = FCW_FRAC;
    fcw_given = 1'b0;
    if ($value$plusargs("nc_int=%d", v))   nc_int   = 5'(v);
    if ($value$plusargs("nc_frac=%d", v))  nc_frac  = 24'(v);
    if ($value$plusargs("mode=%d", v))     mode     = 2'(v);
    if ($value$plusargs("spread=%d", v))   spread   = 1'(v);
    if ($value$plusargs("tri_step=%d", v)) tri_step = 24'(v);
    if ($value$plusargs("tri_half=%d", v)) tri_half = 12'(v);
    if ($value$plusargs("dssc=%d", v))     dssc     = 1'(v);
    if ($value$plusargs("lag=%d", v))      lag      = 25'(v);
    if ($value$plusargs("fcw_int=%d", v))  begin fcw_int = v;  fcw_given = 1'b1; end
    if ($value$plusargs("fcw_frac=%d", v)) begin fcw_frac = v; fcw_given = 1'b1; end

    offset = (longint'(fcw_int) << 24) + fcw_frac - ((longint'(nc_int) << 24) + nc_frac);
    if (spread) begin
      if (fcw_given) $fatal(1, "loop_logic: +fcw_int/+fcw_frac and +spread=1 exclude each other");
      offset = 0;
    end
    if (offset < 0 || offset >= (longint'(1) << 25))
      $fatal(1, "loop_logic: FCW - N_c = %0d / 2^24 is outside 0 .. 2", offset);
    if (offset != 0) force u_fbdom.u_tri.offset = 25'(offset);

    $display("loop_logic: N_c %0d + %0d/2^24, mode %0d, FCW offset %0d/2^24, spread %0d (step %0d, half %0d), dssc %0d, lag %0d, P %0d",
             nc_int, nc_frac, mode, offset, spread, tri_step, tri_half, dssc, lag, P);
  end

  urbel_fbdom #(.P(P)) u_fbdom (
    .fb(fb), .rst_n(rst_n), .nc_int(nc_int), .nc_frac(nc_frac), .mode(mode), .spread(spread),
    .tri_step(tri_step), .tri_half(tri_half), .dssc(dssc), .lag(lag),
    .ndiv(ndiv), .req(req), .tri_min(tri_min)
  );

endmodule
