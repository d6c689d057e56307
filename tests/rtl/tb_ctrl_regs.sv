// Testbench of the register block through urbel_ctrl: refused writes, triangle step and lag.

`timescale 1ns / 1ps

module tb_ctrl_regs;

  localparam real TREF = 20.0;

  localparam logic [3:0] A_CTRL    = 4'd0;
  localparam logic [3:0] A_CARRIER = 4'd1;
  localparam logic [3:0] A_SPREAD  = 4'd2;
  localparam logic [3:0] A_LAGK    = 4'd3;
  localparam logic [3:0] A_STATUS  = 4'd4;
  localparam logic [3:0] A_COUNT   = 4'd5;

  localparam longint ONE = 64'd16777216;  // 2^24

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic        fb = 1'b0;
  logic [3:0]  addr = '0;
  logic [31:0] wdata = '0;
  logic        we = 1'b0;
  logic [31:0] rdata;
  logic [2:0]  band;
  logic [3:0]  trim;
  logic        hold, en, oen, req, lock, lol, cal_fail, cfg_err;
  logic [1:0]  hsel;
  logic [4:0]  ndiv;

  urbel_ctrl dut (
    .clk_ref, .rst_n, .fb, .addr, .wdata, .we, .rdata,
    .band, .trim, .hold, .hsel, .en, .oen, .ndiv, .req, .lock, .lol, .cal_fail, .cfg_err
  );

  always #(TREF / 2) clk_ref = ~clk_ref;

  int npass = 0, nfail = 0;
  task automatic check(input bit ok, input string what);
    if (ok) npass++;
    else begin
      nfail++;
      $display("FAIL: %s", what);
    end
  endtask

  task automatic write(input logic [3:0] a, input logic [31:0] d);
    @(negedge clk_ref);
    addr = a;
    wdata = d;
    we = 1'b1;
    @(negedge clk_ref);
    we = 1'b0;
  endtask

  task automatic read(input logic [3:0] a, output logic [31:0] d);
    @(negedge clk_ref);
    addr = a;
    @(negedge clk_ref);
    d = rdata;
  endtask

  task automatic wait_arith();
    int n = 0;
    while (dut.u_regs.busy && n < 200) begin
      @(negedge clk_ref);
      n++;
    end
    check(n < 200, "serial arithmetic did not finish in 200 cycles");
  endtask

  function automatic longint frac_word(input real n_c);
    return longint'(n_c * 16777216.0);
  endfunction

  // a write that must be refused: cfg_err set, register unchanged
  task automatic refused(input logic [3:0] a, input logic [31:0] d, input string what);
    logic [31:0] old_value, new_value;
    read(a, old_value);
    write(a, d);
    read(a, new_value);
    check(cfg_err === 1'b1, $sformatf("%s: cfg_err not set", what));
    check(new_value === old_value, $sformatf("%s: register changed from %h to %h", what, old_value, new_value));
  endtask

  task automatic accepted(input logic [3:0] a, input logic [31:0] d, input logic [31:0] mask,
                          input string what);
    logic [31:0] new_value;
    write(a, d);
    read(a, new_value);
    check(cfg_err === 1'b0, $sformatf("%s: cfg_err set", what));
    check((new_value & mask) === (d & mask), $sformatf("%s: read %h, wrote %h", what, new_value, d));
  endtask

  // tri_step and lag against their definitions
  task automatic step_case(input longint carrier, input int depth, input int half, input int lagk);
    longint tri_expect, lag_expect;
    accepted(A_CARRIER, 32'(carrier), 32'h1fff_ffff, "carrier");
    accepted(A_SPREAD, {4'd0, 12'(half), 6'd0, 10'(depth)}, 32'h0fff_03ff, "spread");
    write(A_LAGK, 32'(lagk));
    wait_arith();
    tri_expect = carrier * depth / (64'd10000 * half);
    lag_expect = tri_expect * lagk / 256;
    if (lag_expect > ONE - 1) lag_expect = ONE - 1;
    check(dut.u_regs.tri_step == 24'(tri_expect),
          $sformatf("N_c %.6f depth %0d half %0d: tri_step %0d, expected %0d",
                    real'(carrier) / 16777216.0, depth, half, dut.u_regs.tri_step, tri_expect));
    check(dut.u_regs.lag == 24'(lag_expect),
          $sformatf("tri_step %0d LAGK %0d: lag %0d, expected %0d", tri_expect, lagk,
                    dut.u_regs.lag, lag_expect));
    check(longint'(dut.u_regs.tri_step) * half < ONE,
          $sformatf("N_c %.6f depth %0d half %0d: FCW - N_c reaches 1",
                    real'(carrier) / 16777216.0, depth, half));
  endtask

  initial begin
    logic [31:0] d;

    #1 rst_n = 1'b0;
    repeat (4) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (4) @(negedge clk_ref);

    // RESET VALUES
    read(A_CTRL, d);    check(d === 32'h0, $sformatf("CTRL new_value reset %h", d));
    read(A_CARRIER, d); check(d === 32'h0c00_0000, $sformatf("CARRIER new_value reset %h", d));
    read(A_SPREAD, d);  check(d === {4'd0, 12'd500, 16'd0}, $sformatf("SPREAD new_value reset %h", d));
    read(A_LAGK, d);    check(d === 32'd18286, $sformatf("LAGK new_value reset %h", d));
    read(A_STATUS, d);  check(d[3:0] === 4'b0000 && d[15:12] === 4'd0, $sformatf("STATUS new_value reset %h", d));
    read(A_COUNT, d);   check(d === 32'h0, $sformatf("COUNT new_value reset %h", d));
    read(4'd9, d);      check(d === 32'h0, $sformatf("unused address reads %h", d));

    // CARRIER LIMITS
    refused(A_CARRIER, 32'(frac_word(7.59)), "carrier 379.5 MHz");
    refused(A_CARRIER, 32'd127506840, "carrier just below 7.6");
    refused(A_CARRIER, 32'd234881025, "carrier one LSB above 14.0");
    refused(A_CARRIER, 32'h2c00_0000, "carrier with bit 29 set");
    refused(A_CARRIER, 32'h0, "carrier 0");
    accepted(A_CARRIER, 32'd127506841, 32'hffff_ffff, "carrier 7.6 rounded down");
    accepted(A_CARRIER, 32'd127506842, 32'hffff_ffff, "carrier 7.6 rounded up");
    accepted(A_CARRIER, 32'd234881024, 32'hffff_ffff, "carrier 14.0");
    refused(A_CARRIER, 32'hffff_ffff, "carrier all ones");
    read(A_STATUS, d);
    check(d[3] === 1'b1, "STATUS[3] does not show cfg_err");
    accepted(A_CARRIER, 32'(frac_word(12.42)), 32'hffff_ffff, "carrier 621 MHz");

    // SPREAD LIMITS
    refused(A_SPREAD, {4'd0, 12'd500, 6'd0, 10'd701}, "depth 7.01 %");
    refused(A_SPREAD, {4'd0, 12'd0, 6'd0, 10'd350}, "tri_half 0");
    refused(A_SPREAD, {4'd0, 12'd500, 6'd0, 10'd1023}, "depth 10.23 %");
    accepted(A_SPREAD, {4'd0, 12'd500, 6'd0, 10'd700}, 32'h0fff_03ff, "depth 7.00 %");
    refused(A_SPREAD, {4'd0, 12'd0, 6'd0, 10'd0}, "depth 0 with tri_half 0");
    accepted(A_SPREAD, {4'd0, 12'd4095, 6'd0, 10'd0}, 32'h0fff_03ff, "depth 0, tri_half 4095");

    // INTEGER MODE NEEDS N_c >= 8
    accepted(A_CARRIER, 32'(frac_word(7.9)), 32'hffff_ffff, "carrier 395 MHz");
    refused(A_CTRL, 32'h8, "integer mode at N_c 7.9");
    accepted(A_CARRIER, 32'(frac_word(8.0)), 32'hffff_ffff, "carrier 400 MHz");
    accepted(A_CTRL, 32'h8, 32'hf, "integer mode at N_c 8.0");
    refused(A_CARRIER, 32'(frac_word(7.9)), "carrier 395 MHz in integer mode");
    accepted(A_CTRL, 32'h0, 32'hf, "fractional mode");

    // TRIANGLE STEP AND LAG
    step_case(frac_word(12.0), 700, 500, 18286);
    step_case(frac_word(12.42), 350, 500, 18286);
    step_case(frac_word(7.6), 700, 500, 18286);
    step_case(234881024, 700, 1, 18286);       // lag saturates
    step_case(234881024, 700, 4095, 65535);
    step_case(234881024, 1, 4095, 1);
    step_case(frac_word(9.5), 0, 500, 18286);
    step_case(frac_word(13.3), 123, 77, 300);

    // both orders of a carrier and a spread write give the same step
    write(A_SPREAD, {4'd0, 12'd400, 6'd0, 10'd500});
    write(A_CARRIER, 32'(frac_word(10.0)));
    wait_arith();
    d = 32'(dut.u_regs.tri_step);
    write(A_CARRIER, 32'(frac_word(13.0)));
    write(A_SPREAD, {4'd0, 12'd100, 6'd0, 10'd100});
    wait_arith();
    write(A_CARRIER, 32'(frac_word(10.0)));
    write(A_SPREAD, {4'd0, 12'd400, 6'd0, 10'd500});
    wait_arith();
    check(32'(dut.u_regs.tri_step) === d && d == 32'(frac_word(10.0) * 500 / (10000 * 400)),
          $sformatf("tri_step %0d new_value spread then carrier, %0d new_value carrier then spread",
                    d, dut.u_regs.tri_step));

    // a write during the arithmetic restarts it
    write(A_SPREAD, {4'd0, 12'd500, 6'd0, 10'd700});
    repeat (5) @(negedge clk_ref);
    write(A_CARRIER, 32'(frac_word(8.0)));
    wait_arith();
    check(dut.u_regs.tri_step == 24'(frac_word(8.0) * 700 / (10000 * 500)),
          $sformatf("tri_step %0d new_value a write mid-calculation", dut.u_regs.tri_step));

    // handed to the fb domain with the spread off
    repeat (12) @(negedge clk_ref);
    check(dut.tri_step_fb == dut.u_regs.tri_step && dut.tri_half_fb == 12'd500
          && dut.lag_fb == 25'(dut.u_regs.lag), "triangle words not handed over with the spread off");

    $display("%0d passed, %0d failed", npass, nfail);
    $finish;
  end

endmodule
