// Feedback-domain logic of urbel: triangle, divider ratio modulator and swallow requests.
`timescale 1ns / 1ps

module urbel_fbdom #(
  parameter int P = 2,                     // the mmd's word-to-count latency, fb edges
  parameter logic [4:0] NS_MAX = 5'd15     // highest integer ratio, the search's N_s at 700 MHz
) (
  input  logic               fb,
  input  logic               rst_n,
  input  logic [4:0]         nc_int,
  input  logic [23:0]        nc_frac,
  input  logic [1:0]         mode,
  input  logic               spread,
  input  logic [23:0]        tri_step,
  input  logic [11:0]        tri_half,
  input  logic               dssc,
  input  logic signed [24:0] lag,
  output logic [4:0]         ndiv,
  output logic               req,
  output logic               tri_min
);

  localparam logic [4:0] NDIV_RST = 5'd12;
  localparam logic [4:0] NINT_MIN = 5'd7;   // with y in -3..4, ndiv stays within 4..18
  localparam logic [4:0] NINT_MAX = 5'd14;  // fractional words; integer words go to NS_MAX

  // RESET RELEASE
  logic [1:0] rst_sync;
  logic       rst_fb_n;

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_fb_n = rst_sync[1];

  // INPUT SAMPLING
  // The REF domain changes these only while they are not in use, so one flop serves the words.
  // The control bits pass two flops and are then taken only when two samples agree, so a mode
  // change that lands on an fb edge never shows a third mode for a cycle (a passing 0 would
  // clear the MASH). The compare reads no first-stage flop, which may still be resolving.
  logic [28:0]        carrier;
  logic [23:0]        step_in;
  logic [11:0]        half_in;
  logic signed [24:0] lag_in;
  logic [3:0]         control_0, control_1, control_2, control, control_next;

  assign control_next = (control_1 == control_2) ? control_2 : control;

  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      carrier   <= {NDIV_RST, 24'd0};
      step_in   <= '0;
      half_in   <= '0;
      lag_in    <= '0;
      control_0 <= '0;
      control_1 <= '0;
      control_2 <= '0;
      control   <= '0;
    end else begin
      carrier   <= {nc_int, nc_frac};
      step_in   <= tri_step;
      half_in   <= tri_half;
      lag_in    <= lag;
      control_0 <= {mode, spread, dssc};
      control_1 <= control_0;
      control_2 <= control_1;
      control   <= control_next;
    end
  end

  logic [1:0] mode_now;
  logic       spread_now, dssc_now, mash_mode;
  assign {mode_now, spread_now, dssc_now} = control;
  assign mash_mode = mode_now[1];

  // TRIANGLE
  // Leaving MASH mode (a hop, a loss of lock, integer mode) stops the triangle at once, so an
  // old step never acts on a new carrier; it starts again only from its minimum.
  logic [24:0] offset;
  logic [1:0]  dir;

  urbel_tri u_tri (
    .fb(fb), .rst_n(rst_fb_n), .run(spread_now && mash_mode), .stop(!mash_mode),
    .step(step_in), .half(half_in), .offset(offset), .dir(dir), .at_min(tri_min)
  );

  // RATIO WORD
  function automatic logic [4:0] clamp_int(input logic [5:0] n, input logic [4:0] top);
    if (n < {1'b0, NINT_MIN}) clamp_int = NINT_MIN;
    else if (n > {1'b0, top}) clamp_int = top;
    else                      clamp_int = n[4:0];
  endfunction

  logic [29:0] fcw;
  logic [28:0] word, word_carrier;
  logic [1:0]  word_dir;

  assign fcw = {1'b0, carrier} + 30'(offset);

  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      word         <= {NDIV_RST, 24'd0};
      word_carrier <= {NDIV_RST, 24'd0};
      word_dir     <= 2'b00;
    end else begin
      case (mode_now)
        2'd0:    word <= {clamp_int({1'b0, carrier[28:24]}, NS_MAX), 24'd0};
        2'd1:    word <= {clamp_int({1'b0, carrier[28:24]}, NINT_MAX), carrier[23:0]};
        default: word <= {clamp_int(fcw[29:24], NINT_MAX), fcw[23:0]};
      endcase
      word_carrier <= carrier;
      word_dir     <= mash_mode ? dir : 2'b00;
    end
  end

  // MODULATOR AND REQUESTS
  // The MASH takes its mode a cycle ahead of the word so that ndiv is integer on the fourth fb
  // edge after a change to integer mode; in that mode it ignores the word.
  urbel_mash #(.NDIV_RST(NDIV_RST)) u_mash (
    .fb(fb), .rst_n(rst_fb_n), .mode(control_next[3:2]), .nint(word[28:24]), .frac(word[23:0]),
    .nint_integer(clamp_int({1'b0, carrier[28:24]}, NS_MAX)), .ndiv(ndiv)
  );

  urbel_tie #(.P(P)) u_tie (
    .fb(fb), .rst_n(rst_fb_n), .word(word), .carrier(word_carrier), .dir(word_dir),
    .lag(lag_in), .dssc(dssc_now), .req(req)
  );

endmodule
