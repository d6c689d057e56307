// Testbench of urbel_fbcount: fb from 0.5 to 2 f_ref at swept phase, with edge jitter.

`timescale 1ns / 1ps

module tb_ctrl_count;

  localparam real TREF = 20.0;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b1;
  logic       rst_ref_n;
  logic       fb = 1'b0;
  logic       start = 1'b0;
  logic       short_win = 1'b0;
  logic       done;
  logic [9:0] count;
  logic       fb_quiet;

  real        fb_period = 20.0;
  real        fb_phase = 0.0;
  real        jitter = 0.3;        // peak, ns; moves edges across the synchronisers' aperture
  logic       fb_on = 1'b0;
  int         seed = 7;
  real        ratios [10] = '{0.5, 0.61, 0.75, 0.93, 1.0, 1.07, 1.26, 1.5, 1.77, 2.0};

  urbel_fbcount dut (
    .clk_ref, .rst_ref_n, .fb, .rst_n, .start, .short_win, .done, .count, .fb_quiet
  );

  always #(TREF / 2) clk_ref = ~clk_ref;

  logic [1:0] rst_sync;
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) rst_sync <= '0;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_ref_n = rst_sync[1];

  // FB SOURCE
  initial begin
    real d;
    forever begin : edges
      if (!fb_on) begin
        fb = 1'b0;
        wait (fb_on);
        #(fb_phase);
      end
      d = jitter * (2.0 * ($urandom(seed) % 1000) / 999.0 - 1.0);
      seed = seed + 1;
      #(fb_period / 2.0 + d) fb = 1'b1;
      #(fb_period / 2.0 - d) fb = 1'b0;
    end
  end

  int npass = 0, nfail = 0;
  task automatic check(input bit ok, input string what);
    if (ok) npass++;
    else begin
      nfail++;
      $display("FAIL: %s", what);
    end
  endtask

  task automatic window(input bit short_one, output int result, output bit timed_out);
    int n;
    @(negedge clk_ref);
    short_win = short_one;
    start = 1'b1;
    @(negedge clk_ref);
    start = 1'b0;
    n = 0;
    while (!done && n < 2000) begin
      @(negedge clk_ref);
      n++;
    end
    timed_out = !done;
    result = count;
  endtask

  task automatic sweep(input real ratio, input bit short_one);
    int  result, worst;
    bit  timed_out;
    real expect_count, error;
    expect_count = (short_one ? 32.0 : 128.0) * ratio;
    worst = 0;
    for (int k = 0; k < 8; k++) begin
      fb_on = 1'b0;
      repeat (3) @(negedge clk_ref);
      fb_period = TREF / ratio;
      fb_phase = k * fb_period / 8.0 + 0.37;
      fb_on = 1'b1;
      repeat (12) @(negedge clk_ref);
      for (int w = 0; w < 3; w++) begin
        window(short_one, result, timed_out);
        error = result - expect_count;
        check(!timed_out, $sformatf("window timed out at fb/REF %.3f", ratio));
        check(error <= 1.0 && error >= -1.0,
              $sformatf("fb/REF %.3f phase %0d window %0d: count %0d, expected %.2f",
                        ratio, k, short_one ? 32 : 128, result, expect_count));
        if (error > worst) worst = int'(error);
        if (-error > worst) worst = int'(-error);
      end
    end
    $display("fb/REF %.3f, %0d-cycle windows: worst count error %0d", ratio, short_one ? 32 : 128, worst);
  endtask

  initial begin
    int  result;
    bit  timed_out;
    int  n;

    // RESET WITH FB STILL
    #1 rst_n = 1'b0;
    repeat (4) @(negedge clk_ref);
    check(count === 10'd0 && done === 1'b0 && fb_quiet === 1'b1, "outputs after reset");
    rst_n = 1'b1;
    repeat (4) @(negedge clk_ref);

    // COUNTS ACROSS RATIO AND PHASE
    foreach (ratios[i]) sweep(ratios[i], 1'b0);
    sweep(1.0, 1'b1);
    sweep(0.97, 1'b1);
    sweep(1.06, 1'b1);

    // LOCKED FB: rising with REF within +-2 ns, so every 32-cycle count is exact
    fb_on = 1'b0;
    repeat (3) @(negedge clk_ref);
    fb_period = TREF;
    fb_phase = 0.0;
    jitter = 2.0;
    fb_on = 1'b1;
    repeat (12) @(negedge clk_ref);
    n = 0;
    for (int w = 0; w < 40; w++) begin
      window(1'b1, result, timed_out);
      if (timed_out || result != 32) n++;
    end
    check(n == 0, $sformatf("fb locked to REF: %0d of 40 windows did not count 32", n));
    jitter = 0.3;

    // ABANDONED WINDOW, THEN A FRESH ONE
    fb_period = TREF / 1.3;
    fb_on = 1'b1;
    @(negedge clk_ref);
    start = 1'b1;
    short_win = 1'b0;
    @(negedge clk_ref);
    start = 1'b0;
    repeat (40) @(negedge clk_ref);
    window(1'b1, result, timed_out);
    check(!timed_out && result >= 41 && result <= 43,
          $sformatf("window restarted mid-window: count %0d, expected 41.6", result));

    // FB STOPS: quiet within 128 cycles, window never completes
    fb_on = 1'b0;
    n = 0;
    while (!fb_quiet && n < 400) begin
      @(negedge clk_ref);
      n++;
    end
    check(fb_quiet && n <= 140, $sformatf("fb_quiet %0b after %0d REF cycles with fb still", fb_quiet, n));
    window(1'b1, result, timed_out);
    check(timed_out, "a window with fb still completed");

    // FB RETURNS
    fb_period = TREF;
    fb_on = 1'b1;
    repeat (20) @(negedge clk_ref);
    check(!fb_quiet, "fb_quiet still set with fb running");
    window(1'b1, result, timed_out);
    check(!timed_out && result >= 31 && result <= 33, $sformatf("count %0d after fb returned", result));

    $display("%0d passed, %0d failed", npass, nfail);
    $finish;
  end

endmodule
