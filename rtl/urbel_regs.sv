// Register block of urbel: checked writes, triangle step and lag by serial arithmetic, readback.

`timescale 1ns / 1ps

module urbel_regs (
  input  logic               clk_ref,
  input  logic               rst_ref_n,
  input  logic [3:0]         addr,
  input  logic [31:0]        wdata,
  input  logic               we,
  output logic [31:0]        rdata,

  // status
  input  logic               lock,
  input  logic               lol,
  input  logic               cal_fail,
  input  logic [2:0]         band,
  input  logic [3:0]         trim,
  input  logic [3:0]         state,
  input  logic [9:0]         search_count,
  output logic               cfg_err,

  // configuration to the sequencer
  output logic               run,
  output logic               integer_mode,
  output logic [4:0]         nc_int,
  output logic [23:0]        nc_frac,
  output logic               hop,           // one cycle: carrier or integer mode changed while running
  output logic               busy,

  // triangle to the fb domain
  input  logic               spread_allow,  // sequencer in lock, fractional
  input  logic               dssc_allow,
  input  logic               tri_min,       // fb domain
  output logic               spread_fb,
  output logic               dssc_fb,
  output logic [23:0]        tri_step_fb,
  output logic [11:0]        tri_half_fb,
  output logic signed [24:0] lag_fb
);

  localparam logic [3:0] A_CTRL    = 4'd0;
  localparam logic [3:0] A_CARRIER = 4'd1;
  localparam logic [3:0] A_SPREAD  = 4'd2;
  localparam logic [3:0] A_LAGK    = 4'd3;
  localparam logic [3:0] A_STATUS  = 4'd4;
  localparam logic [3:0] A_COUNT   = 4'd5;

  // 7.6 rounded down to the 2^-24 grid, so both roundings of 380 MHz pass
  localparam logic [28:0] NC_MIN     = 29'd127506841;
  localparam logic [28:0] NC_MAX     = 29'd234881024;  // 14.0, 700 MHz
  localparam logic [28:0] NC_INT_MIN = 29'd134217728;  // 8.0, lowest carrier in integer mode
  localparam logic [28:0] NC_RESET   = 29'd201326592;  // 12.0, 600 MHz
  localparam logic [9:0]  DEPTH_MAX  = 10'd700;        // 7.00 %
  localparam logic [11:0] HALF_RESET = 12'd500;        // 50 kHz at 50 MHz

  // Default lag gain. A type-2 loop trails a frequency ramp by (df/dt)/wn^2 carrier periods.
  // With wn^2 = Icp*(Kvco/N)/C1 = 20 uA * 28 MHz/V / 16 pF the lag is 71.4 tri_step, so
  // LAGK = 71.4 * 2^8.
  localparam logic [15:0] LAGK_RESET = 16'd18286;

  logic        ctrl_run, ctrl_spread, ctrl_dssc, ctrl_integer;
  logic [28:0] carrier;
  logic [9:0]  depth;
  logic [11:0] tri_half;
  logic [15:0] lagk;

  // WRITES

  logic [28:0] wr_carrier;
  logic [9:0]  wr_depth;
  logic [11:0] wr_half;
  logic        carrier_ok, spread_ok, ctrl_ok;
  logic        wr_ctrl, wr_carrier_ok, wr_spread_ok, wr_lagk, wr_refused;
  logic        recompute;

  assign wr_carrier = wdata[28:0];
  assign wr_depth   = wdata[9:0];
  assign wr_half    = wdata[27:16];

  assign carrier_ok = wdata[31:29] == 3'b000 && wr_carrier >= NC_MIN && wr_carrier <= NC_MAX
                      && !(ctrl_integer && wr_carrier < NC_INT_MIN);
  assign spread_ok  = wr_depth <= DEPTH_MAX && wr_half != 12'd0;
  assign ctrl_ok    = !(wdata[3] && carrier < NC_INT_MIN);

  assign wr_ctrl       = we && addr == A_CTRL && ctrl_ok;
  assign wr_carrier_ok = we && addr == A_CARRIER && carrier_ok;
  assign wr_spread_ok  = we && addr == A_SPREAD && spread_ok;
  assign wr_lagk       = we && addr == A_LAGK;
  assign wr_refused    = we && ((addr == A_CTRL && !ctrl_ok) || (addr == A_CARRIER && !carrier_ok)
                                || (addr == A_SPREAD && !spread_ok));
  assign recompute     = wr_carrier_ok || wr_spread_ok || wr_lagk;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      ctrl_run     <= 1'b0;
      ctrl_spread  <= 1'b0;
      ctrl_dssc    <= 1'b0;
      ctrl_integer <= 1'b0;
      carrier      <= NC_RESET;
      depth        <= '0;
      tri_half     <= HALF_RESET;
      lagk         <= LAGK_RESET;
      cfg_err      <= 1'b0;
      hop          <= 1'b0;
    end else begin
      hop <= 1'b0;

      if (wr_ctrl) begin
        {ctrl_integer, ctrl_dssc, ctrl_spread, ctrl_run} <= wdata[3:0];
        hop <= ctrl_run && wdata[0] && wdata[3] != ctrl_integer;
      end
      if (wr_carrier_ok) begin
        carrier <= wr_carrier;
        hop     <= ctrl_run;
      end
      if (wr_spread_ok) begin
        depth    <= wr_depth;
        tri_half <= wr_half;
      end
      if (wr_lagk) lagk <= wdata[15:0];

      if (wr_refused)                                   cfg_err <= 1'b1;
      else if (wr_ctrl || wr_carrier_ok || wr_spread_ok) cfg_err <= 1'b0;
    end
  end

  assign run          = ctrl_run;
  assign integer_mode = ctrl_integer;
  assign nc_int       = carrier[28:24];
  assign nc_frac      = carrier[23:0];

  // TRIANGLE STEP AND LAG
  // tri_step = N_c * depth / (10000 * tri_half) in 2^-24 units, rounded down, so that
  // FCW - N_c stays below N_c * depth / 10000 <= 0.98; lag = tri_step * LAGK / 2^8.

  typedef enum logic [1:0] {A_IDLE, A_MUL, A_DIV, A_LAG} arith_t;
  arith_t      arith;
  logic [5:0]  step;
  logic [38:0] product;     // N_c * depth, then the quotient shifts in from the right
  logic [25:0] remainder;
  logic [25:0] divisor;
  logic [32:0] lag_product; // LSB first, each step halved, so it ends at tri_step * LAGK / 2^8
  logic [11:0] calc_depth;
  logic [11:0] calc_half;
  logic [15:0] calc_lagk;
  logic [23:0] tri_step;    // results of the last finished run
  logic [11:0] tri_half_eff;
  logic [23:0] lag;

  logic [26:0] trial;
  logic [32:0] lag_next;
  assign trial   = {remainder, product[38]};
  assign lag_next = 33'((34'(lag_product) + (calc_lagk[step[3:0]] ? {2'b00, product[23:0], 8'd0} : 34'd0)) >> 1);

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      arith        <= A_IDLE;
      step         <= '0;
      product      <= '0;
      remainder    <= '0;
      divisor      <= '0;
      lag_product  <= '0;
      calc_depth   <= '0;
      calc_half    <= HALF_RESET;
      calc_lagk    <= LAGK_RESET;
      tri_step     <= '0;
      tri_half_eff <= HALF_RESET;
      lag          <= '0;
    end else if (recompute) begin
      // restart from the registers as they will be after this write
      arith      <= A_MUL;
      step       <= '0;
      product    <= '0;
      divisor    <= '0;
      calc_depth <= 12'(wr_spread_ok ? wr_depth : depth);
      calc_half  <= wr_spread_ok ? wr_half : tri_half;
      calc_lagk  <= wr_lagk ? wdata[15:0] : lagk;
    end else begin
      case (arith)
        A_MUL: begin
          product <= (product << 1) + (calc_depth[11 - step[3:0]] ? 39'(carrier) : 39'd0);
          divisor <= (divisor << 1) + (calc_half[11 - step[3:0]] ? 26'd10000 : 26'd0);
          if (step == 6'd11) begin
            arith     <= A_DIV;
            step      <= '0;
            remainder <= '0;
          end else begin
            step <= step + 6'd1;
          end
        end

        A_DIV: begin
          if (trial >= 27'(divisor)) begin
            remainder <= 26'(trial - 27'(divisor));
            product   <= {product[37:0], 1'b1};
          end else begin
            remainder <= trial[25:0];
            product   <= {product[37:0], 1'b0};
          end
          if (step == 6'd38) begin
            arith       <= A_LAG;
            step        <= '0;
            lag_product <= '0;
          end else begin
            step <= step + 6'd1;
          end
        end

        A_LAG: begin
          lag_product <= lag_next;
          if (step == 6'd15) begin
            arith        <= A_IDLE;
            step         <= '0;
            tri_step     <= product[23:0];
            tri_half_eff <= calc_half;
            lag          <= lag_next > 33'hff_ffff ? 24'hff_ffff : lag_next[23:0];
          end else begin
            step <= step + 6'd1;
          end
        end

        default: ;
      endcase
    end
  end

  assign busy = arith != A_IDLE;

  // HAND-OVER TO THE FB DOMAIN
  // The fb domain takes the triangle words at a minimum. While the triangle runs, new words
  // are handed over by stopping it, waiting until tri_min has stayed high for 4 REF cycles
  // (it then sits at its minimum, since a passing minimum lasts one fb cycle), changing the
  // words and starting it again 8 cycles later.

  logic [1:0] tri_min_sync;
  logic [2:0] min_age;
  logic [3:0] hold_off;
  logic       pending;

  assign pending = tri_step_fb != tri_step || tri_half_fb != tri_half_eff || lag_fb != 25'(lag);

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      tri_min_sync <= '0;
      min_age      <= '0;
      hold_off     <= '0;
      spread_fb    <= 1'b0;
      dssc_fb      <= 1'b0;
      tri_step_fb  <= '0;
      tri_half_fb  <= HALF_RESET;
      lag_fb       <= '0;
    end else begin
      tri_min_sync <= {tri_min_sync[0], tri_min};

      if (!tri_min_sync[1] || spread_fb) min_age <= '0;
      else if (min_age != 3'd4)          min_age <= min_age + 3'd1;

      if (pending && !busy && !spread_fb && min_age == 3'd4) begin
        tri_step_fb <= tri_step;
        tri_half_fb <= tri_half_eff;
        lag_fb      <= 25'(lag);
        hold_off    <= 4'd8;
      end else if (hold_off != 0) begin
        hold_off <= hold_off - 4'd1;
      end

      spread_fb <= ctrl_spread && spread_allow && !pending && !busy && hold_off == 0;
      dssc_fb   <= ctrl_dssc && dssc_allow;
    end
  end

  // READBACK

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      rdata <= '0;
    end else begin
      case (addr)
        A_CTRL:    rdata <= {28'd0, ctrl_integer, ctrl_dssc, ctrl_spread, ctrl_run};
        A_CARRIER: rdata <= {3'd0, carrier};
        A_SPREAD:  rdata <= {4'd0, tri_half, 6'd0, depth};
        A_LAGK:    rdata <= {16'd0, lagk};
        A_STATUS:  rdata <= {16'd0, state, 1'b0, trim, band, cfg_err, cal_fail, lol, lock};
        A_COUNT:   rdata <= {22'd0, search_count};
        default:   rdata <= '0;
      endcase
    end
  end

endmodule
