// Top of the urbel logic: REF-domain control around the fb-domain modulator.

`timescale 1ns / 1ps

module urbel_ctrl #(
  parameter int P           = 2,    // the mmd's word-to-count latency, fb edges
  parameter int BIAS_CYCLES = 800   // bias settle, 16 us: over five time constants of the ring's bias filter
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        fb,
  input  logic [3:0]  addr,
  input  logic [31:0] wdata,
  input  logic        we,
  output logic [31:0] rdata,
  output logic [2:0]  band,
  output logic [3:0]  trim,
  output logic        hold,
  output logic [1:0]  hsel,
  output logic        en,
  output logic        oen,
  output logic [4:0]  ndiv,
  output logic        req,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail,
  output logic        cfg_err
);

  // REF RESET

  logic [1:0] rst_ref_sync;
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) rst_ref_sync <= 2'b00;
    else        rst_ref_sync <= {rst_ref_sync[0], 1'b1};
  end

  logic rst_ref_n;
  assign rst_ref_n = rst_ref_sync[1];

  // REGISTERS

  logic               run, integer_mode, hop, regs_busy;
  logic [4:0]         nc_int;
  logic [23:0]        nc_frac;
  logic               spread_allow, dssc_allow;
  logic               spread_fb, dssc_fb, tri_min;
  logic [23:0]        tri_step_fb;
  logic [11:0]        tri_half_fb;
  logic signed [24:0] lag_fb;
  logic [3:0]         state;
  logic [9:0]         search_count;

  urbel_regs u_regs (
    .clk_ref, .rst_ref_n, .addr, .wdata, .we, .rdata,
    .lock, .lol, .cal_fail, .band, .trim, .state, .search_count, .cfg_err,
    .run, .integer_mode, .nc_int, .nc_frac, .hop, .busy(regs_busy),
    .spread_allow, .dssc_allow, .tri_min,
    .spread_fb, .dssc_fb, .tri_step_fb, .tri_half_fb, .lag_fb
  );

  // SEQUENCER

  logic        count_start, count_short, count_done, fb_quiet;
  logic [9:0]  count;
  logic [1:0]  mode;
  logic [4:0]  nc_int_fb;
  logic [23:0] nc_frac_fb;

  // One limit on the integer ratio for the search's count and the divider's word.
  localparam logic [4:0] NS_MAX = 5'd15;

  urbel_seq #(.NS_MAX(NS_MAX), .BIAS_CYCLES(BIAS_CYCLES)) u_seq (
    .clk_ref, .rst_ref_n,
    .run, .integer_mode, .nc_int, .nc_frac, .hop, .regs_busy,
    .count_start, .count_short, .count_done, .count, .fb_quiet,
    .en, .band, .trim, .hold, .hsel,
    .mode, .nc_int_fb, .nc_frac_fb, .spread_allow, .dssc_allow,
    .oen, .lock, .lol, .cal_fail, .state, .search_count
  );

  urbel_fbcount u_count (
    .clk_ref, .rst_ref_n, .fb, .rst_n,
    .start(count_start), .short_win(count_short),
    .done(count_done), .count, .fb_quiet
  );

  // FB DOMAIN

  logic req_fb;

  // The retimed request reaches the selector a REF cycle and a few ck cycles after its toggle,
  // so the accumulator is aligned two cycles ahead of the word the divider counts. In the loop
  // model (tt fits, 600 MHz, 7 %) MTIE is 4.85, 3.58 and 3.42 ns for a lead of 0, 1 and 2.
  localparam int REQ_LEAD = 2;

  urbel_fbdom #(.P(P - REQ_LEAD), .NS_MAX(NS_MAX)) u_fbdom (
    .fb, .rst_n,
    .nc_int(nc_int_fb), .nc_frac(nc_frac_fb), .mode,
    .spread(spread_fb), .tri_step(tri_step_fb), .tri_half(tri_half_fb),
    .dssc(dssc_fb), .lag(lag_fb),
    .ndiv, .req(req_fb), .tri_min
  );

  // REQUEST RETIMING
  // In lock fb rises near REF's rising edge and the MASH moves it by a few ring cycles either
  // way, so REF's falling edge samples the request toggle about 4.5 ns from any fb edge at
  // worst: one flop with a fixed latency suffices. Out of lock it may go metastable, but oen is
  // then low and sel drops requests.

  logic req_fall;

  always_ff @(negedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) req_fall <= 1'b0;
    else            req_fall <= req_fb;
  end

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) req <= 1'b0;
    else            req <= req_fall;
  end

endmodule
