// Start-up sequencer of urbel: bias, band search, pump trim, acquisition and lock detection.

`timescale 1ns / 1ps

module urbel_seq #(
  parameter logic [4:0] NS_MAX      = 5'd15,  // highest search ratio, the fb domain's integer limit
  parameter int         BIAS_CYCLES = 800     // bias settle after start, REF cycles
) (
  input  logic        clk_ref,
  input  logic        rst_ref_n,

  // configuration
  input  logic        run,
  input  logic        integer_mode,
  input  logic [4:0]  nc_int,
  input  logic [23:0] nc_frac,
  input  logic        hop,
  input  logic        regs_busy,

  // fb counter
  output logic        count_start,
  output logic        count_short,
  input  logic        count_done,
  input  logic [9:0]  count,
  input  logic        fb_quiet,

  // analog codes
  output logic        en,
  output logic [2:0]  band,
  output logic [3:0]  trim,
  output logic        hold,
  output logic [1:0]  hsel,

  // fb domain
  output logic [1:0]  mode,
  output logic [4:0]  nc_int_fb,
  output logic [23:0] nc_frac_fb,
  output logic        spread_allow,
  output logic        dssc_allow,

  // status
  output logic        oen,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail,
  output logic [3:0]  state,
  output logic [9:0]  search_count
);

  localparam logic [3:0] S_IDLE    = 4'd0;
  localparam logic [3:0] S_HOLD    = 4'd1;   // hold at VMID: bias settle, or after a loss of lock
  localparam logic [3:0] S_SCAN    = 4'd2;   // band b at VHI, upward from band 0
  localparam logic [3:0] S_LOW     = 4'd3;   // candidate b at VLO
  localparam logic [3:0] S_NEXT_LO = 4'd4;   // band b + 1 at VLO
  localparam logic [3:0] S_NEXT_HI = 4'd5;   // band b + 1 at VHI
  localparam logic [3:0] S_TRIM    = 4'd6;
  localparam logic [3:0] S_RELEASE = 4'd7;
  localparam logic [3:0] S_ACQ     = 4'd8;   // first-order accumulator (mode 1) or integer (mode 0)
  localparam logic [3:0] S_MASH    = 4'd9;   // MASH running, lock not yet flagged
  localparam logic [3:0] S_LOCK    = 4'd10;
  localparam logic [3:0] S_FAIL    = 4'd11;

  localparam logic [1:0] VLO  = 2'b00;
  localparam logic [1:0] VMID = 2'b01;
  localparam logic [1:0] VHI  = 2'b10;

  localparam int SETTLE_CYCLES = 50;    // hold settle after a band or tap change
  localparam int COUNT_LEAD    = 8;     // the counter holds its window low this long before it opens
  localparam int MODE_LEAD     = 8;     // mode 0 in the fb domain before N_s is sent
  localparam int WATCHDOG      = 2500;  // 50 us
  localparam int QUIET_GRACE   = 128;   // a ring that starts late gets this long into the search
  localparam int LOCK_WINDOWS  = 4;
  localparam logic [3:0] TRIM_RESET = 4'd5;

  // SEARCH ARITHMETIC
  // The search counts fb at N_s = N_int + 1, where the carrier counts under 128, so fb stays
  // under 1.5 f_ref at VHI, also on the band above the candidate, for bands up to 1.5 wide.
  // N_s is limited to NS_MAX, the same limit the fb domain puts on integer words, so the count
  // is always taken at the ratio the divider runs.
  // A carrier at f_c counts T0 = 128 N_c / N_s in a window. Counts are compared multiplied by
  // N_s, against N_c to 8 fraction bits (nc256 = 256 N_c), so T0 N_s = nc256 / 2 and the
  // spread's 7 % of it, 0.035 nc256, is taken as 9/256 nc256. The count is held from at least
  // three cycles before count_done, so the products and comparisons are registered.

  logic        int_cfg;      // configuration taken at the start of a search
  logic [4:0]  nint_cfg;
  logic [23:0] nfrac_cfg;
  logic [4:0]  ns;           // N_int + 1
  logic [4:0]  ns_next;
  logic [12:0] nc256;
  logic [19:0] trim_limit;
  logic [15:0] nc_extra;     // the spread's width, 0.07 T0 N_s
  logic [15:0] cn;           // count * N_s
  logic [15:0] hin_b, lon_b, lon_n;
  logic [15:0] span;         // (VHI count - VLO count) * N_s of the chosen band
  logic        top_ok, bottom_ok, centre_up;

  assign ns_next  = (nc_int >= NS_MAX) ? NS_MAX : nc_int + 5'd1;
  assign nc256    = int_cfg ? {nint_cfg, 8'd0} : {nint_cfg, nfrac_cfg[23:16]};
  assign nc_extra = 16'((17'(nc256) * 17'd9) >> 8);

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      cn         <= '0;
      top_ok     <= 1'b0;
      bottom_ok  <= 1'b0;
      centre_up  <= 1'b0;
      trim_limit <= '0;
    end else begin
      cn <= 16'(count) * 16'(ns);

      // VHI count at least 1.07 T0 + 2
      top_ok <= cn >= 16'(2 * ns) + 16'(nc256 >> 1) + nc_extra;

      // VLO count at most T0 - 2
      bottom_ok <= 17'(cn + 16'(2 * ns)) * 17'd2 <= 17'(nc256);

      // spread centre 1.035 T0 above the middle of hin_b and this count
      centre_up <= 17'(hin_b) + 17'(cn) < 17'(nc256) + 17'(nc_extra);

      trim_limit <= 20'(nc256) * 20'd4 - 20'((20'(nc256) * 20'd41) >> 9);
    end
  end

  // PUMP TRIM
  // Icp = 10 uA (1 + trim/5) is set so that Icp Kvco/N_c keeps its design value, 20 uA at
  // 28 MHz/V. The two hold taps are 0.70 V apart, so Kvco/N_c = span f_ref / (128 * 0.7 V * N_c)
  // and trim = 5 (100.35 N_c / span - 1), rounded. trim counts up while
  // (2 trim + 11) span <= 1003.5 N_c = 3.92 nc256.

  logic [19:0] trim_acc;     // (2 trim + 11) span
  logic        trim_up;

  assign trim_up = trim != 4'd15 && trim_acc <= trim_limit;

  // SEQUENCER

  logic [11:0] timer;
  logic [11:0] watchdog;
  logic        counting;
  logic [2:0]  cand;

  // LOCK DETECTOR
  // Lock when 4 windows of 32 cycles each count 32 +-1 and together 128 +-1; loss of lock when
  // a window is off by 2 or more, or 4 windows together are. In lock fb rises with REF, and the
  // windows open and close on REF's falling edge, so a locked count is exact.

  logic [2:0]        agree;    // windows of this block
  logic signed [3:0] drift;    // their summed error
  logic              window_ok, block_ok;
  logic signed [3:0] window_error;

  assign window_ok    = count >= 10'd31 && count <= 10'd33;
  assign window_error = {{2{count[1]}}, count[1:0]};   // count - 32 when window_ok
  assign block_ok     = drift >= -4'sd1 && drift <= 4'sd1;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state        <= S_IDLE;
      timer        <= '0;
      watchdog     <= '0;
      counting     <= 1'b0;
      agree        <= '0;
      drift        <= '0;
      cand         <= '0;
      int_cfg      <= 1'b0;
      nint_cfg     <= 5'd12;
      nfrac_cfg    <= '0;
      ns           <= 5'd13;
      hin_b        <= '0;
      lon_b        <= '0;
      lon_n        <= '0;
      span         <= '0;
      trim_acc     <= '0;
      count_start  <= 1'b0;
      count_short  <= 1'b0;
      en           <= 1'b0;
      band         <= '0;
      trim         <= TRIM_RESET;
      hold         <= 1'b1;
      hsel         <= VMID;
      mode         <= 2'd0;
      nc_int_fb    <= 5'd12;
      nc_frac_fb   <= '0;
      spread_allow <= 1'b0;
      dssc_allow   <= 1'b0;
      oen          <= 1'b0;
      lock         <= 1'b0;
      lol          <= 1'b0;
      cal_fail     <= 1'b0;
      search_count <= '0;
    end else begin
      count_start <= 1'b0;
      if (timer != 0) timer <= timer - 12'd1;
      if (watchdog != 12'(WATCHDOG)) watchdog <= watchdog + 12'd1;

      if (!run) begin
        // IDLE
        state        <= S_IDLE;
        en           <= 1'b0;
        hold         <= 1'b1;
        hsel         <= VMID;
        mode         <= 2'd0;
        oen          <= 1'b0;
        lock         <= 1'b0;
        spread_allow <= 1'b0;
        dssc_allow   <= 1'b0;
        counting     <= 1'b0;

      end else if (state == S_IDLE) begin
        state    <= S_HOLD;
        en       <= 1'b1;
        timer    <= 12'(BIAS_CYCLES);
        lol      <= 1'b0;
        cal_fail <= 1'b0;

      end else if (state == S_LOCK && !hop
                   && ((count_done && !window_ok) || (agree == 3'(LOCK_WINDOWS) && !block_ok) || fb_quiet)) begin
        // LOSS OF LOCK
        state        <= S_HOLD;
        timer        <= 12'(SETTLE_CYCLES);
        lol          <= 1'b1;
        oen          <= 1'b0;
        lock         <= 1'b0;
        spread_allow <= 1'b0;
        dssc_allow   <= 1'b0;
        hold         <= 1'b1;
        hsel         <= VMID;
        mode         <= 2'd0;
        counting     <= 1'b0;

      end else if ((hop && state != S_HOLD) || (state == S_HOLD && timer == 0)) begin
        // SEARCH START: after the hold at VMID, or on a hop
        state        <= S_SCAN;
        cand         <= 3'd0;
        band         <= 3'd0;
        hsel         <= VHI;
        timer        <= 12'(SETTLE_CYCLES);
        watchdog     <= '0;
        counting     <= 1'b0;
        cal_fail     <= 1'b0;
        oen          <= 1'b0;
        lock         <= 1'b0;
        spread_allow <= 1'b0;
        dssc_allow   <= 1'b0;
        hold         <= 1'b1;
        mode         <= 2'd0;
        int_cfg      <= integer_mode;
        nint_cfg     <= nc_int;
        nfrac_cfg    <= nc_frac;
        ns           <= ns_next;

      end else if (state >= S_SCAN && state <= S_MASH
                   && ((fb_quiet && watchdog >= 12'(QUIET_GRACE)) || watchdog == 12'(WATCHDOG))) begin
        // FAIL: no fb edge in 128 cycles, or search or acquisition over 50 us
        state        <= S_FAIL;
        cal_fail     <= 1'b1;
        hold         <= 1'b1;
        hsel         <= VMID;
        mode         <= 2'd0;
        counting     <= 1'b0;

      end else begin
        case (state)
          // BAND SEARCH
          S_SCAN, S_LOW, S_NEXT_LO, S_NEXT_HI: begin
            // N_s goes out once mode 0 has reached the fb domain, so that a triangle running
            // at a hop never acts on the new ratio
            if (timer == 12'(SETTLE_CYCLES - MODE_LEAD)) begin
              nc_int_fb  <= ns;
              nc_frac_fb <= '0;
            end

            if (timer == 12'(COUNT_LEAD) && !counting) begin
              count_start <= 1'b1;
              count_short <= 1'b0;
              counting    <= 1'b1;
            end else if (counting && count_done) begin
              counting     <= 1'b0;
              search_count <= count;
              timer        <= 12'(SETTLE_CYCLES);
              case (state)
                S_SCAN: begin
                  if (top_ok) begin
                    hin_b <= cn;
                    state <= S_LOW;
                    hsel  <= VLO;
                  end else if (cand == 3'd7) begin
                    state    <= S_FAIL;
                    cal_fail <= 1'b1;
                    hsel     <= VMID;
                  end else begin
                    cand <= cand + 3'd1;
                    band <= cand + 3'd1;
                  end
                end

                S_LOW: begin
                  lon_b <= cn;
                  if (!bottom_ok) begin
                    state    <= S_FAIL;
                    cal_fail <= 1'b1;
                    hsel     <= VMID;
                  end else if (cand != 3'd7 && centre_up) begin
                    state <= S_NEXT_LO;
                    band  <= cand + 3'd1;
                  end else begin
                    state <= S_TRIM;
                    span  <= hin_b - cn;
                  end
                end

                S_NEXT_LO: begin
                  lon_n <= cn;
                  if (bottom_ok && centre_up) begin
                    state <= S_NEXT_HI;
                    hsel  <= VHI;
                  end else begin
                    state <= S_TRIM;
                    band  <= cand;
                    span  <= hin_b - lon_b;
                  end
                end

                default: begin  // S_NEXT_HI
                  state <= S_TRIM;
                  if (top_ok) begin
                    span <= cn - lon_n;
                  end else begin
                    band <= cand;
                    span <= hin_b - lon_b;
                  end
                end
              endcase
            end
          end

          // TRIM, hold back at VMID while it is found
          S_TRIM: begin
            hsel       <= VMID;
            nc_int_fb  <= nint_cfg;
            nc_frac_fb <= int_cfg ? 24'd0 : nfrac_cfg;
            if (span == 16'd0 || span[15]) begin
              state    <= S_FAIL;
              cal_fail <= 1'b1;
            end else if (timer == 12'(SETTLE_CYCLES)) begin
              trim     <= 4'd0;
              trim_acc <= 20'(span) * 20'd11;
            end else if (trim_up) begin
              trim     <= trim + 4'd1;
              trim_acc <= trim_acc + 20'(span) * 20'd2;
            end else if (timer == 0) begin
              state <= S_RELEASE;
            end
          end

          S_RELEASE: begin
            state    <= S_ACQ;
            hold     <= 1'b0;
            mode     <= int_cfg ? 2'd0 : 2'd1;
            watchdog <= '0;
            agree    <= '0;
            drift    <= '0;
            counting <= 1'b0;
          end

          // LOCK DETECTION
          S_ACQ, S_MASH, S_LOCK: begin
            if (!counting) begin
              count_start <= 1'b1;
              count_short <= 1'b1;
              counting    <= 1'b1;
            end else if (count_done) begin
              counting <= 1'b0;
              if (window_ok) begin
                agree <= agree + 3'd1;
                drift <= drift + window_error;
              end else begin
                agree <= '0;
                drift <= '0;
              end
            end

            if (agree == 3'(LOCK_WINDOWS)) begin
              agree <= '0;
              drift <= '0;
              if (state == S_ACQ && block_ok) begin
                if (int_cfg) begin
                  state <= S_LOCK;
                end else begin
                  state <= S_MASH;
                  mode  <= 2'd2;
                end
              end
              if (state == S_MASH && block_ok && !regs_busy) state <= S_LOCK;
            end

            if (state == S_LOCK) begin
              lock         <= 1'b1;
              lol          <= 1'b0;
              oen          <= 1'b1;
              spread_allow <= !int_cfg;
              dssc_allow   <= 1'b1;
            end
          end

          default: ;  // S_FAIL waits for a hop or run = 0
        endcase
      end
    end
  end

endmodule
