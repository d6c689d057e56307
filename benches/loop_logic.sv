// loop_logic: bench-side wrapper that runs urbel_fbdom inside an ngspice deck
// through d_cosim (Icarus, simulation = "ivlng"). The ratio words and dssc are
// constants from the parameters, or from plusargs given in the d_cosim model's
// sim_args (+fcw_int=12 +fcw_frac=7046431 +nc_int=12 +nc_frac=0 +dssc=1,
// fractions in units of 2^-24), so the deck drives only fb and rst_n.
// Port order is the d_cosim order: inputs [fb rst_n], outputs [ndiv4..ndiv0 req].
// Clock-to-out is not modelled here (zero-delay RTL): the deck sets it in the
// d_cosim delay and the bridges.
`timescale 1ns / 1ps

module loop_logic #(
  parameter int FCW_INT  = 12,
  parameter int FCW_FRAC = 7046431,  // 0.42 * 2^24: FCW = 12.42, 600 MHz at +3.5 %
  parameter int NC_INT   = 12,
  parameter int NC_FRAC  = 0,        // N_c = 12.0: 600 MHz carrier
  parameter int DSSC     = 1,
  parameter int P        = 2         // divider word-to-count latency: the mmd's, from its bench
) (
  input  logic       fb,
  input  logic       rst_n,
  output logic [4:0] ndiv,
  output logic       req
);

  logic [4:0]  fcw_int  = 5'(FCW_INT);
  logic [23:0] fcw_frac = 24'(FCW_FRAC);
  logic [4:0]  nc_int   = 5'(NC_INT);
  logic [23:0] nc_frac  = 24'(NC_FRAC);
  logic        dssc     = 1'(DSSC);

  initial begin
    int v;
    if ($value$plusargs("fcw_int=%d", v))  fcw_int  = 5'(v);
    if ($value$plusargs("fcw_frac=%d", v)) fcw_frac = 24'(v);
    if ($value$plusargs("nc_int=%d", v))   nc_int   = 5'(v);
    if ($value$plusargs("nc_frac=%d", v))  nc_frac  = 24'(v);
    if ($value$plusargs("dssc=%d", v))     dssc     = 1'(v);
    $display("loop_logic: FCW %0d + %0d/2^24, N_c %0d + %0d/2^24, dssc %0d, P %0d",
             fcw_int, fcw_frac, nc_int, nc_frac, dssc, P);
  end

  urbel_fbdom #(.P(P)) u_fbdom (
    .fb(fb), .rst_n(rst_n),
    .fcw_int(fcw_int), .fcw_frac(fcw_frac), .nc_int(nc_int), .nc_frac(nc_frac),
    .dssc(dssc), .ndiv(ndiv), .req(req)
  );

endmodule
