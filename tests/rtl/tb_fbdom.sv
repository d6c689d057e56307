// Self-checking Icarus testbench of urbel_fbdom, with MASH output dumps for the noise checks.
`timescale 1ns / 1ps

module tb_fbdom;

  localparam real     TFB  = 20.0;            // 50 MHz
  localparam longint  ONE  = 64'd1 << 24;
  localparam int      HIST = 16;

  logic               fb = 1'b0, run = 1'b0, rst_n = 1'b1;
  logic [4:0]         nc_int = 5'd12;
  logic [23:0]        nc_frac = '0;
  logic [1:0]         mode = 2'd0;
  logic               spread = 1'b0;
  logic [23:0]        tri_step = '0;
  logic [11:0]        tri_half = 12'd500;
  logic               dssc = 1'b0;
  logic signed [24:0] lag = '0;
  logic [4:0]         ndiv, ndiv_p1;
  logic               req, req_p1, tri_min, tri_min_p1;

  urbel_fbdom #(.P(2)) dut (
    .fb, .rst_n, .nc_int, .nc_frac, .mode, .spread, .tri_step, .tri_half, .dssc, .lag,
    .ndiv(ndiv), .req(req), .tri_min(tri_min)
  );
  urbel_fbdom #(.P(1)) dut_p1 (
    .fb, .rst_n, .nc_int, .nc_frac, .mode, .spread, .tri_step, .tri_half, .dssc, .lag,
    .ndiv(ndiv_p1), .req(req_p1), .tri_min(tri_min_p1)
  );

  always #(TFB / 2) if (run) fb = ~fb;

  int npass = 0, nfail = 0;
  task automatic check(input bit ok, input string what);
    if (ok) npass++;
    else begin nfail++; $display("FAIL: %s", what); end
  endtask

  // Inputs change only on the falling edge, away from the edge that samples them.
  task automatic cycles(input int n);
    repeat (n) @(negedge fb);
  endtask

  function automatic logic [23:0] frac_of(input real f);
    return 24'($rtoi(f * 16777216.0 + 0.5));
  endfunction

  // MONITOR
  // Runs after every rising edge j. The word the MASH is given after edge j, its carrier and its
  // triangle direction are kept, so the checks below work from the definitions: the divider
  // counts word k from edge k + 4 + P to k + 5 + P, and a request toggles req at the end of the
  // cycle in which TIE - dir*lag reaches one carrier period.
  longint edge_count = 0;
  always @(posedge fb) edge_count++;

  longint word_hist [HIST];
  longint carrier_hist [HIST];
  int     dir_hist [HIST];
  longint offset_prev = 0;

  bit     monitor_on = 1'b0;
  int     bad_ndiv = 0, integer_entries = 0;
  bit     mash_int_prev = 1'b0;

  // exact TIE models, index 0 for P = 2, 1 for P = 1; they run whenever the monitor does
  longint tie [2];
  bit     pending [2];
  bit     dssc_before [2];
  logic   req_prev [2] = '{1'b0, 1'b0};
  int     toggles [2], model_errors [2];
  longint tie_min [2];

  // running sum of ndiv minus the word it was made from
  bit     sum_on = 1'b0;
  longint ndiv_sum = 0, ndiv_sum_max = 0;

  // expected triangle of the words: step, half and the index of the first rising word
  bit     shape_on = 1'b0;
  longint shape_step = 0, shape_start = -1;
  int     shape_half = 0, shape_errors = 0, tri_min_errors = 0;
  bit     shape_stop = 1'b0;        // spread was turned off: after this period the words stay flat
  longint shape_stop_after = -1;

  function automatic longint expected_offset(input longint k);
    longint m, h;
    if (shape_start < 0 || k < shape_start) return 0;
    h = shape_half;
    m = (k - shape_start) % (2 * h);
    if (shape_stop && k - shape_start >= shape_stop_after) return 0;
    return (m < h) ? shape_step * (m + 1) : shape_step * (2 * h - m - 1);
  endfunction

  task automatic model_edge(input int i, input longint j, input int p, input logic r,
                            input bit dssc_was, input longint lag_now);
    longint k, dl;
    bit     toggled, due;
    k = j - 4 - p;
    if (!rst_n) begin
      req_prev[i] = r;
      tie[i] = 0;
      pending[i] = 1'b0;
      return;
    end
    toggled = (r !== req_prev[i]);
    req_prev[i] = r;
    if (toggled) toggles[i]++;
    due = dssc_was && pending[i];
    if (toggled !== due) begin
      model_errors[i]++;
      if (model_errors[i] <= 3)
        $display("model P=%0d: edge %0d req toggled %0b, expected %0b (TIE %.6f)",
                 2 - i, j, toggled, due, real'(tie[i]) / real'(ONE));
    end
    if (dssc_was) begin
      dl = dir_hist[k % HIST] * lag_now;
      tie[i] += word_hist[k % HIST] - carrier_hist[k % HIST];
      pending[i] = (tie[i] - dl >= ONE);
      if (pending[i]) tie[i] -= ONE;
    end else begin
      tie[i] = 0;
      pending[i] = 1'b0;
    end
    if (tie[i] < tie_min[i]) tie_min[i] = tie[i];
  endtask

  always @(negedge fb) if (monitor_on) begin
    longint j, w, c, off;
    int     d;
    j = edge_count;

    if ($isunknown(ndiv) || ndiv < 5'd4 || ndiv > 5'd18 ||
        $isunknown(ndiv_p1) || ndiv_p1 < 5'd4 || ndiv_p1 > 5'd18) bad_ndiv++;
    if (dut.u_mash.integer_mode && !mash_int_prev) integer_entries++;
    mash_int_prev = dut.u_mash.integer_mode;

    w = dut.word;
    c = dut.word_carrier;
    off = w - c;
    if (off == 0)                d = 0;
    else if (off > offset_prev)  d = 1;
    else if (off < offset_prev)  d = -1;
    else                         d = 0;
    offset_prev = off;
    word_hist[j % HIST] = w;
    carrier_hist[j % HIST] = c;
    dir_hist[j % HIST] = d;

    model_edge(0, j, 2, req,    dssc_before[0], longint'(lag));
    model_edge(1, j, 1, req_p1, dssc_before[1], longint'(lag));
    dssc_before[0] = dut.dssc_now;
    dssc_before[1] = dut_p1.dssc_now;

    if (sum_on) begin
      ndiv_sum += longint'(ndiv) * ONE - word_hist[(j - 4) % HIST];
      if (ndiv_sum > ndiv_sum_max)  ndiv_sum_max = ndiv_sum;
      if (-ndiv_sum > ndiv_sum_max) ndiv_sum_max = -ndiv_sum;
    end

    if (shape_on) begin
      if (shape_start < 0 && off != 0) shape_start = j;
      if (shape_start >= 0 && off != expected_offset(j)) begin
        shape_errors++;
        if (shape_errors <= 3)
          $display("triangle: word %0d offset %0d, expected %0d", j, off, expected_offset(j));
      end
      // tri_min after edge j announces a flat word after edge j + 1
      if (shape_start >= 0 && tri_min !== (expected_offset(j + 1) == 0)) tri_min_errors++;
    end
  end

  task automatic model_start();
    for (int i = 0; i < 2; i++) begin
      model_errors[i] = 0;
      tie_min[i] = tie[i];
    end
  endtask

  task automatic model_report(input string name);
    check(model_errors[0] == 0 && model_errors[1] == 0,
          $sformatf("%s: requests differ from the TIE definition in %0d (P=2) and %0d (P=1) cycles",
                    name, model_errors[0], model_errors[1]));
  endtask

  task automatic do_reset();
    run = 1'b0; fb = 1'b0;
    #5 rst_n = 1'b0;
    #50 run = 1'b1;
    cycles(3);
    rst_n = 1'b1;
    cycles(6);
  endtask

  // ndiv mean over n cycles, in 2^-24 units against the expected ratio
  task automatic mean_case(input logic [1:0] m, input logic [4:0] ni, input real f, input int n,
                           input bit first_order_set);
    longint sum, expect_sum;
    int     outside;
    mode = m; nc_int = ni; nc_frac = frac_of(f); spread = 1'b0; dssc = 1'b0;
    cycles(16);
    sum = 0; outside = 0;
    for (int k = 0; k < n; k++) begin
      cycles(1);
      sum += longint'(ndiv) * ONE;
      if (first_order_set && ndiv != ni && ndiv != ni + 5'd1) outside++;
    end
    expect_sum = longint'(n) * ((longint'(ni) << 24) + longint'(nc_frac));
    $display("mean: mode %0d N_c %0d + %.6f: mean ndiv %.7f over %0d cycles",
             m, ni, f, real'(sum) / real'(ONE) / n, n);
    check(sum - expect_sum <= 3 * ONE && expect_sum - sum <= 3 * ONE,
          $sformatf("mode %0d N_c %0d+%.6f: sum of ndiv off by %.3f", m, ni, f,
                    real'(sum - expect_sum) / real'(ONE)));
    if (first_order_set)
      check(outside == 0, $sformatf("mode 1: ndiv outside {N, N+1} in %0d cycles", outside));
  endtask

  // ndiv samples for the noise checks, after entry into MASH mode from a cleared MASH
  task automatic dump_case(input string file, input logic [4:0] ni, input logic [23:0] nf,
                           input int n);
    int fd;
    mode = 2'd0; spread = 1'b0; dssc = 1'b0;
    cycles(8);
    nc_int = ni; nc_frac = nf; mode = 2'd2;
    cycles(64);
    fd = $fopen(file, "w");
    if (fd == 0) begin
      check(1'b0, $sformatf("cannot write %s", file));
      return;
    end
    for (int k = 0; k < n; k++) begin
      cycles(1);
      $fdisplay(fd, "%0d", ndiv);
    end
    $fclose(fd);
    $display("dump: %s, N_c %0d + %0d/2^24, %0d samples", file, ni, nf, n);
  endtask

  // ndiv over the first cycles of MASH mode, entered from integer mode
  logic [4:0] entry_ratios [2][512];  // 0 after reset, 1 after a run and integer mode

  task automatic record_ndiv(input logic [4:0] ni, input logic [23:0] nf, input int which);
    nc_int = ni; nc_frac = nf; mode = 2'd2;
    for (int k = 0; k < 512; k++) begin
      cycles(1);
      entry_ratios[which][k] = ndiv;
    end
  endtask

  // TRIANGLE STEPS
  // 7 % of the carrier over 500 cycles a half: 50 kHz at 50 MHz.
  function automatic logic [23:0] step_for(input real carrier_ratio, input real depth, input int half);
    return 24'($rtoi(carrier_ratio * depth / half * 16777216.0));
  endfunction

  initial begin
    string dump_dir;
    int    k, e0, periods;
    longint req0;

    if (!$value$plusargs("dump_dir=%s", dump_dir)) dump_dir = ".";

    // RESET WITH FB STOPPED
    #5 rst_n = 1'b0;
    #20;
    check(!$isunknown(ndiv) && !$isunknown(req) && !$isunknown(tri_min),
          "outputs unknown in reset with fb stopped");
    check(ndiv == 5'd12 && req == 1'b0 && tri_min == 1'b1,
          $sformatf("reset values ndiv %0d req %0b tri_min %0b, expected 12, 0, 1", ndiv, req, tri_min));
    #20 rst_n = 1'b1;
    #100;
    check(ndiv == 5'd12 && req == 1'b0 && !$isunknown(ndiv) && !$isunknown(req),
          "outputs moved or unknown after release with fb stopped");

    // RELEASE THROUGH TWO FB FLOPS
    mode = 2'd0; nc_int = 5'd9;
    run = 1'b0; fb = 1'b0;
    #5 rst_n = 1'b0;
    #20 run = 1'b1;
    cycles(3);
    rst_n = 1'b1;
    k = 0;
    while (ndiv == 5'd12 && k < 20) begin cycles(1); k++; end
    $display("release: ndiv left 12 after %0d fb edges", k);
    // 2 synchroniser edges, then the carrier and ndiv flops
    check(k == 4, $sformatf("ndiv left its reset value after %0d edges, expected 4", k));
    monitor_on = 1'b1;

    // INTEGER MODE AND CLAMP
    nc_int = 5'd9; nc_frac = frac_of(0.7); cycles(8);
    check(ndiv == 5'd9, $sformatf("integer mode N_c 9.7: ndiv %0d, expected 9", ndiv));
    nc_int = 5'd3; cycles(8);
    check(ndiv == 5'd7, $sformatf("integer mode nc_int 3: ndiv %0d, expected 7", ndiv));
    nc_int = 5'd20; cycles(8);
    check(ndiv == 5'd15, $sformatf("integer mode nc_int 20: ndiv %0d, expected 15", ndiv));
    // M8: the search's N_s at 700 MHz is 15, and the divider must run it
    nc_int = 5'd15; cycles(8);
    check(ndiv == 5'd15, $sformatf("integer mode nc_int 15 (search at 700 MHz): ndiv %0d", ndiv));

    // FIRST-ORDER AND MASH MEANS
    mean_case(2'd1, 5'd9,  0.3,        1 << 14, 1'b1);
    mean_case(2'd1, 5'd13, 0.75,       1 << 14, 1'b1);
    mean_case(2'd2, 5'd12, 0.42,       1 << 16, 1'b0);
    mean_case(2'd2, 5'd7,  0.6,        1 << 16, 1'b0);
    mean_case(2'd2, 5'd14, 0.0,        1 << 14, 1'b0);
    mean_case(2'd2, 5'd13, 0.5,        1 << 16, 1'b0);
    mean_case(2'd2, 5'd11, 0.999,      1 << 16, 1'b0);
    mean_case(2'd2, 5'd9,  1.0/4096.0, 1 << 16, 1'b0);
    check(bad_ndiv == 0, $sformatf("ndiv unknown or outside 4..18 in %0d cycles", bad_ndiv));

    // V6: FRACTION TO ZERO THROUGH INTEGER MODE
    mode = 2'd2; nc_int = 5'd12; nc_frac = frac_of(0.25);
    cycles(1000);
    nc_frac = '0; mode = 2'd0;
    cycles(4);
    k = 0;
    for (int n = 0; n < 4096; n++) begin
      if (ndiv != 5'd12) k++;
      cycles(1);
    end
    check(k == 0, $sformatf("integer mode after 12.25: ndiv not 12 in %0d of 4096 cycles from the fourth edge", k));
    // the same near the peak of a 7 % triangle on 12.75, where the word's integer part is 13;
    // integer mode ignores the carrier's fraction
    mode = 2'd2; nc_frac = frac_of(0.75); tri_half = 12'd500; tri_step = step_for(12.75, 0.07, 500);
    spread = 1'b1;
    cycles(520);
    mode = 2'd0; spread = 1'b0;
    cycles(4);
    k = 0;
    e0 = -1;
    for (int n = 0; n < 1024; n++) begin
      if (ndiv != 5'd12) k++;
      if (e0 < 0 && dut.offset == '0 && tri_min == 1'b1) e0 = n + 4;
      cycles(1);
    end
    // M9: leaving MASH mode stops the triangle as soon as the mode has passed the input flops
    check(e0 >= 0 && e0 <= 5,
          $sformatf("integer mode from a triangle peak: triangle stopped %0d fb edges after the change", e0));
    check(k == 0, $sformatf("integer mode from a triangle peak: ndiv not 12 in %0d of 1024 cycles from the fourth edge", k));

    // M10: MASH STATE AFTER INTEGER MODE
    // Integer mode reloads the odd seed and clears the later stages, so MASH mode starts from
    // the same state after it as after reset and gives the same ratios.
    mode = 2'd0; nc_int = 5'd12; nc_frac = '0; spread = 1'b0; dssc = 1'b0;
    do_reset();
    cycles(8);
    record_ndiv(5'd12, frac_of(0.3712), 0);
    mode = 2'd2; nc_frac = frac_of(0.61);
    cycles(777);
    mode = 2'd0;
    cycles(8);
    check(dut.u_mash.s1 == 24'd1 && dut.u_mash.s2 == '0 && dut.u_mash.s3 == '0,
          $sformatf("after integer mode: MASH state %0d %0d %0d, expected the seed 1, 0, 0",
                    dut.u_mash.s1, dut.u_mash.s2, dut.u_mash.s3));
    record_ndiv(5'd12, frac_of(0.3712), 1);
    k = 0;
    for (int n = 0; n < 512; n++) if (entry_ratios[1][n] != entry_ratios[0][n]) k++;
    check(k == 0, $sformatf("after integer mode: ratios differ from those after reset in %0d of 512 cycles", k));
    mode = 2'd0;
    cycles(8);

    // P1: SPREAD AT 600 MHZ, 7 %, 20 TRIANGLE PERIODS
    mode = 2'd0; nc_int = 5'd12; nc_frac = '0; dssc = 1'b0; lag = '0;
    do_reset();
    dssc = 1'b1;
    tri_half = 12'd500; tri_step = step_for(12.0, 0.07, 500);
    cycles(16);
    model_start();
    ndiv_sum = 0; ndiv_sum_max = 0; sum_on = 1'b1;
    shape_step = tri_step; shape_half = 500; shape_start = -1; shape_stop = 1'b0;
    shape_errors = 0; tri_min_errors = 0; shape_on = 1'b1;
    mode = 2'd2; spread = 1'b1;
    cycles(8);
    req0 = toggles[0];
    cycles(20 * 1000);
    $display("P1: |sum(ndiv - FCW)| at most %.6f; %0d requests in 20 periods (expected %0d)",
             real'(ndiv_sum_max) / real'(ONE), toggles[0] - req0,
             longint'(20) * longint'(tri_step) * 500 * 500 / ONE);
    check(ndiv_sum_max <= 2 * ONE,
          $sformatf("P1: |sum(ndiv - FCW)| reached %.6f", real'(ndiv_sum_max) / real'(ONE)));
    check(shape_start >= 0 && shape_errors == 0,
          $sformatf("P1: triangle words wrong in %0d cycles", shape_errors));
    check(tri_min_errors == 0, $sformatf("P1: tri_min wrong in %0d cycles", tri_min_errors));
    check(toggles[0] - req0 == longint'(20) * longint'(tri_step) * 500 * 500 / ONE,
          "P1: request count is not floor(sum(FCW - N_c)) over 20 periods");
    model_report("P1");

    // TRIANGLE STOP AND SETTINGS CHANGED MID-TRIANGLE
    // Spread goes off 200 words into a rise: the period runs to its minimum and the words stay flat.
    while (!tri_min) cycles(1);
    cycles(201);
    spread = 1'b0;
    shape_stop_after = ((edge_count - shape_start) / 1000 + 1) * 1000; shape_stop = 1'b1;
    cycles(2000);
    check(shape_errors == 0, $sformatf("stop: triangle words wrong in %0d cycles", shape_errors));
    check(tri_min == 1'b1, "stop: tri_min low with spread off");
    // Step and half written 300 words into the first rise act only from the next minimum.
    shape_on = 1'b0;
    spread = 1'b1;
    shape_stop = 1'b0; shape_start = -1; shape_errors = 0; tri_min_errors = 0;
    shape_on = 1'b1;
    cycles(300);
    tri_step = step_for(12.0, 0.035, 250); tri_half = 12'd250;
    cycles(1000 - 300 - 4);
    check(shape_errors == 0, $sformatf("change: old triangle disturbed in %0d cycles", shape_errors));
    shape_on = 1'b0;
    while (!tri_min) cycles(1);
    cycles(1);
    shape_step = tri_step; shape_half = 250; shape_start = -1; shape_errors = 0; tri_min_errors = 0;
    shape_on = 1'b1;
    cycles(4 * 500 + 10);
    check(shape_start >= 0 && shape_errors == 0 && tri_min_errors == 0,
          $sformatf("change: new triangle wrong in %0d cycles, tri_min in %0d", shape_errors, tri_min_errors));
    model_report("triangle changes");
    check(ndiv_sum_max <= 2 * ONE,
          $sformatf("triangle changes: |sum(ndiv - FCW)| reached %.6f", real'(ndiv_sum_max) / real'(ONE)));
    shape_on = 1'b0; sum_on = 1'b0;

    // LAG TERM AT 475 MHZ
    spread = 1'b0;
    while (!tri_min) cycles(1);
    mode = 2'd0; dssc = 1'b0; cycles(8);
    nc_int = 5'd9; nc_frac = frac_of(0.5); tri_half = 12'd500; tri_step = step_for(9.5, 0.07, 500);
    lag = 25'(frac_of(0.02));
    mode = 2'd2; dssc = 1'b1; cycles(8);
    model_start();
    spread = 1'b1;
    req0 = toggles[0];
    cycles(4 * 1000 + 20);
    $display("lag: %0d requests in 4 periods, floor of the sum %0d", toggles[0] - req0,
             longint'(4) * longint'(tri_step) * 500 * 500 / ONE);
    model_report("lag");
    spread = 1'b0;
    while (!tri_min) cycles(1);

    // V10: DSSC ON THROUGH RESET, FCW BELOW N_C
    mode = 2'd0; nc_int = 5'd7; nc_frac = frac_of(0.6); dssc = 1'b1; spread = 1'b0; lag = '0;
    req0 = toggles[0];
    run = 1'b0; fb = 1'b0;
    #5 rst_n = 1'b0;
    #10 run = 1'b1;
    cycles(8);
    check(toggles[0] == req0 && req == 1'b0, "V10: req moved in reset");
    model_start();
    rst_n = 1'b1;
    cycles(60);
    check(toggles[0] == req0, $sformatf("V10: %0d requests with FCW below N_c", toggles[0] - req0));
    $display("V10: TIE after 60 cycles of 7.0 against 7.6: %.3f periods", real'(tie[0]) / real'(ONE));
    check(tie[0] < -20 * ONE && dut.u_tie.v < -20 * ONE,
          $sformatf("V10: negative TIE not kept (model %.3f, accumulator %.3f)",
                    real'(tie[0]) / real'(ONE), real'(dut.u_tie.v) / real'(ONE)));
    tri_step = step_for(7.6, 0.07, 500); tri_half = 12'd500;
    mode = 2'd2; spread = 1'b1;
    cycles(3 * 1000);
    $display("V10: %0d requests in 3 periods after the negative start", toggles[0] - req0);
    check(toggles[0] - req0 > 0, "V10: no requests after the negative start");
    model_report("V10");
    spread = 1'b0;
    while (!tri_min) cycles(1);

    // dssc left on in integer mode: the accumulator stops near -64 periods instead of wrapping
    mode = 2'd0;
    req0 = toggles[0];
    cycles(400);
    check(toggles[0] == req0 && dut.u_tie.v >= -65 * ONE && dut.u_tie.v < -63 * ONE,
          $sformatf("hold: accumulator %.3f periods, %0d requests", real'(dut.u_tie.v) / real'(ONE),
                    toggles[0] - req0));
    dssc = 1'b0; cycles(8); dssc = 1'b1;

    // MODE CHANGES
    // Mode bits that change on two edges (1 to 2 through 0 for a cycle) must not clear the MASH.
    mode = 2'd1; nc_int = 5'd11; nc_frac = frac_of(0.37); dssc = 1'b1;
    cycles(100);
    k = integer_entries;
    model_start();
    mode = 2'd0; cycles(1); mode = 2'd2;
    cycles(200);
    check(integer_entries == k, "mode 1 to 2 through one sample of 0 cleared the MASH");
    mode = 2'd1; cycles(200);
    mode = 2'd2; spread = 1'b1; tri_step = step_for(11.37, 0.05, 400); tri_half = 12'd400;
    cycles(1500);
    spread = 1'b0;
    while (!tri_min) cycles(1);
    cycles(10);
    mode = 2'd0; cycles(5);
    check(ndiv == 5'd11, $sformatf("mode 0 after 2: ndiv %0d, expected 11", ndiv));
    mode = 2'd2; cycles(500);
    model_report("mode changes");
    check(bad_ndiv == 0, $sformatf("ndiv unknown or outside 4..18 in %0d cycles", bad_ndiv));

    // NOISE DUMPS FOR THE SPECTRUM CHECKS
    dssc = 1'b0;
    dump_case({dump_dir, "/mash_v8.txt"},   5'd12, 24'd5340353, 1 << 18);
    dump_case({dump_dir, "/mash_v9_4.txt"}, 5'd12, 24'h400000,  1 << 18);
    dump_case({dump_dir, "/mash_v9_8.txt"}, 5'd12, 24'h200000,  1 << 18);
    dump_case({dump_dir, "/mash_m10.txt"},  5'd12, 24'h004000,  1 << 18);

    // RESET WHILE RUNNING
    mode = 2'd2; nc_int = 5'd14; nc_frac = frac_of(0.98); dssc = 1'b1;
    cycles(5);
    monitor_on = 1'b0;
    #3 rst_n = 1'b0;
    #1;
    check(ndiv === 5'd12 && req === 1'b0 && tri_min === 1'b1,
          $sformatf("reset while running gave ndiv %0d req %0b, expected 12, 0", ndiv, req));
    run = 1'b0;
    #100;
    check(ndiv == 5'd12 && req == 1'b0, "outputs moved in reset with fb stopped");

    $display("%0d passed, %0d failed", npass, nfail);
    if (nfail != 0) $fatal(1, "tb_fbdom: %0d checks failed", nfail);
    $finish;
  end

endmodule
