// Counts fb edges in its own domain over a window of REF cycles, read back with an acknowledge.

`timescale 1ns / 1ps

module urbel_fbcount (
  input  logic       clk_ref,
  input  logic       rst_ref_n,   // REF-domain reset, already released through two REF flops
  input  logic       fb,
  input  logic       rst_n,       // raw reset, asynchronous assert; released through two fb flops here
  input  logic       start,       // one REF cycle; restarts a window from any state
  input  logic       short_win,   // 0: 128 REF cycles, 1: 32
  output logic       done,        // one REF cycle, count valid from here
  output logic [9:0] count,
  output logic       fb_quiet     // no fb activity seen for 128 REF cycles
);

  localparam int LONG_WIN  = 128;
  localparam int SHORT_WIN = 32;
  localparam int QUIET     = 128;
  localparam int GAP       = 8;     // window low before it opens, two fb edges down to 0.25 f_ref

  // FB DOMAIN

  logic [1:0] rst_fb_sync;
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) rst_fb_sync <= 2'b00;
    else        rst_fb_sync <= {rst_fb_sync[0], 1'b1};
  end

  logic rst_fb_n;
  assign rst_fb_n = rst_fb_sync[1];

  logic       win, win_ref, ack;
  logic [1:0] win_sync, ack_sync;
  logic       win_last, frozen;
  logic [9:0] fb_count;
  logic [2:0] activity;

  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      win_sync <= '0;
      ack_sync <= '0;
      win_last <= 1'b0;
      frozen   <= 1'b0;
      fb_count <= '0;
      activity <= '0;
    end else begin
      win_sync <= {win_sync[0], win};
      ack_sync <= {ack_sync[0], ack};
      win_last <= win_sync[1];
      activity <= activity + 3'd1;

      // count while the window is open, restart at its opening edge
      if (win_sync[1] && !win_last)  fb_count <= 10'd1;
      else if (win_sync[1] && fb_count != 10'h3ff) fb_count <= fb_count + 10'd1;

      // freeze at the closing edge until acknowledged
      if (win_sync[1] && !win_last)      frozen <= 1'b0;
      else if (!win_sync[1] && win_last) frozen <= 1'b1;
      else if (ack_sync[1])              frozen <= 1'b0;
    end
  end

  // REF DOMAIN
  // The window moves on REF's falling edge. In lock fb rises with REF, so the fb flops then
  // sample it half a period away from any change and a locked count is exact.

  always_ff @(negedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) win <= 1'b0;
    else            win <= win_ref;
  end

  logic [1:0] frozen_sync;
  logic [2:0] activity_sync;
  logic [7:0] quiet_timer;
  logic [7:0] win_timer;
  logic       armed;
  logic       win_short;

  typedef enum logic [2:0] {IDLE, CLOSED, OPEN, WAIT_FROZEN, WAIT_RELEASE} phase_t;
  phase_t phase;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      frozen_sync   <= '0;
      activity_sync <= '0;
      quiet_timer   <= 8'(QUIET);
      fb_quiet      <= 1'b1;
    end else begin
      frozen_sync   <= {frozen_sync[0], frozen};
      activity_sync <= {activity_sync[1:0], activity[2]};

      // bit 2 of the fb counter changes every 4 fb edges, slower than REF up to 2.1 f_ref
      if (activity_sync[2] != activity_sync[1]) quiet_timer <= '0;
      else if (quiet_timer != 8'(QUIET))        quiet_timer <= quiet_timer + 8'd1;
      fb_quiet <= (quiet_timer == 8'(QUIET));
    end
  end

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      phase     <= IDLE;
      win_ref   <= 1'b0;
      ack       <= 1'b0;
      armed     <= 1'b0;
      win_timer <= '0;
      win_short <= 1'b0;
      done      <= 1'b0;
      count     <= '0;
    end else begin
      done <= 1'b0;

      // a frozen flag left from an abandoned window is not taken for this one
      if (!frozen_sync[1] && phase != IDLE) armed <= 1'b1;

      if (start) begin
        // the fb side must see the window low before it opens, also after an abandoned window
        phase     <= CLOSED;
        win_ref   <= 1'b0;
        ack       <= 1'b0;
        armed     <= 1'b0;
        win_timer <= 8'(GAP - 1);
        win_short <= short_win;
      end else begin
        case (phase)
          CLOSED: begin
            if (win_timer == 0) begin
              win_ref   <= 1'b1;
              win_timer <= win_short ? 8'(SHORT_WIN - 1) : 8'(LONG_WIN - 1);
              phase     <= OPEN;
            end else begin
              win_timer <= win_timer - 8'd1;
            end
          end

          OPEN: begin
            if (win_timer == 0) begin
              win_ref <= 1'b0;
              phase   <= WAIT_FROZEN;
            end else begin
              win_timer <= win_timer - 8'd1;
            end
          end

          WAIT_FROZEN: begin
            if (armed && frozen_sync[1]) begin
              count <= fb_count;  // frozen at least one REF cycle before frozen_sync rose
              ack   <= 1'b1;
              phase <= WAIT_RELEASE;
            end
          end

          WAIT_RELEASE: begin
            if (!frozen_sync[1]) begin
              ack   <= 1'b0;
              done  <= 1'b1;
              phase <= IDLE;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
