// tb_fbdom: self-checking Icarus bench of urbel_fbdom with an ideal 50 MHz fb.
// Checks: outputs known in reset with fb stopped; ndiv mean over 2^16 cycles
// equals N_int + frac/2^24 within 1e-4; ndiv within 4..18 and N_int + y with
// y in [-3, +4]; the word-to-ndiv latency; the TIE accumulator's alignment with
// the divider for P = 1 and P = 2; req toggle rate equal to FCW - N_c over 2^16
// cycles, none with dssc = 0; N_int clamping. Ends with "N passed, N failed".
`timescale 1ns / 1ps

module tb_fbdom;

  localparam real TFB = 20.0;   // 50 MHz
  localparam int  M   = 65536;  // cycles per averaging run

  logic        fb = 1'b0;
  logic        run = 1'b0;      // fb toggles only while run = 1
  logic        rst_n = 1'b1;
  logic [4:0]  fcw_int = 5'd12, nc_int = 5'd12;
  logic [23:0] fcw_frac = '0, nc_frac = '0;
  logic        dssc = 1'b0;
  logic [4:0]  ndiv, ndiv2;
  logic        req, req2;

  urbel_fbdom #(.P(1)) dut  (.fb, .rst_n, .fcw_int, .fcw_frac, .nc_int, .nc_frac,
                             .dssc, .ndiv(ndiv),  .req(req));
  urbel_fbdom #(.P(2)) dut2 (.fb, .rst_n, .fcw_int, .fcw_frac, .nc_int, .nc_frac,
                             .dssc, .ndiv(ndiv2), .req(req2));

  always #(TFB / 2) if (run) fb = ~fb;

  int npass = 0, nfail = 0;
  task automatic check(input bit ok, input string what);
    if (ok) npass++;
    else begin nfail++; $display("FAIL: %s", what); end
  endtask

  // one fb cycle: inputs are changed only here, away from the rising edge
  task automatic cycles(input int n);
    repeat (n) @(negedge fb);
  endtask

  function automatic logic [23:0] frac_of(input real f);
    return 24'($rtoi(f * 16777216.0 + 0.5));
  endfunction

  task automatic do_reset();
    run = 1'b0; fb = 1'b0;
    #5 rst_n = 1'b0;
    #50;
    run = 1'b1;
    cycles(3);
    rst_n = 1'b1;
    cycles(4);          // release through two fb flops
  endtask

  // mean of ndiv over M cycles and per-cycle range checks
  task automatic mean_case(input logic [4:0] ni, input real f, input real nexp);
    real sum, mean;
    int  lo, hi, bad_range, bad_y, unk;
    logic [4:0] nic;
    fcw_int = ni; fcw_frac = frac_of(f); dssc = 1'b0;
    nic = (ni < 7) ? 5'd7 : (ni > 14) ? 5'd14 : ni;
    cycles(8);
    sum = 0.0; lo = 99; hi = -99; bad_range = 0; bad_y = 0; unk = 0;
    for (int k = 0; k < M; k++) begin
      cycles(1);
      if ($isunknown(ndiv)) unk++;
      sum += ndiv;
      if (ndiv < 4 || ndiv > 18) bad_range++;
      if ($signed({1'b0, ndiv}) - $signed({1'b0, nic}) < -3 ||
          $signed({1'b0, ndiv}) - $signed({1'b0, nic}) > 4) bad_y++;
      if (int'(ndiv) < lo) lo = ndiv;
      if (int'(ndiv) > hi) hi = ndiv;
    end
    mean = sum / M;
    $display("mean: N_int %0d frac %.6f: mean ndiv %.7f (expect %.7f), range %0d..%0d",
             ni, f, mean, nexp, lo, hi);
    check(unk == 0, $sformatf("ndiv unknown in %0d cycles", unk));
    check(mean - nexp < 1e-4 && nexp - mean < 1e-4,
          $sformatf("mean ndiv %.7f, expected %.7f", mean, nexp));
    check(bad_range == 0, $sformatf("ndiv outside 4..18 in %0d cycles", bad_range));
    check(bad_y == 0, $sformatf("y outside [-3,4] in %0d cycles", bad_y));
  endtask

  // req toggle rate over M cycles
  task automatic rate_case(input logic [4:0] fi, input real ff, input logic [4:0] ci,
                           input real cf, input logic en, input real dexp);
    int  tog; logic r0; real rate;
    fcw_int = fi; fcw_frac = frac_of(ff); nc_int = ci; nc_frac = frac_of(cf); dssc = en;
    cycles(12);
    tog = 0; r0 = req;
    for (int k = 0; k < M; k++) begin
      cycles(1);
      if (req !== r0) tog++;
      r0 = req;
    end
    rate = real'(tog) / M;
    $display("rate: FCW %0d+%.6f N_c %0d+%.6f dssc %0b: %0d toggles, %.7f per cycle (expect %.7f)",
             fi, ff, ci, cf, en, tog, rate, dexp);
    check(rate - dexp <= 2.0 / M && dexp - rate <= 2.0 / M,
          $sformatf("toggle rate %.7f, expected %.7f", rate, dexp));
  endtask

  initial begin
    int e0, e_ndiv, e_req1, e_req2, k;
    logic [4:0] n0;

    // ---- reset with fb stopped: outputs known and legal
    #5 rst_n = 1'b0;
    #20;
    check(!$isunknown(ndiv) && !$isunknown(req),
          "outputs unknown in reset with fb stopped");
    check(ndiv == 5'd12 && req == 1'b0,
          $sformatf("reset values ndiv %0d req %0b, expected 12, 0", ndiv, req));
    // release with fb still stopped: nothing moves, outputs stay legal
    #20 rst_n = 1'b1;
    #100;
    check(!$isunknown(ndiv) && ndiv == 5'd12 && req == 1'b0,
          "outputs moved or unknown after release with fb stopped");

    // ---- release takes two fb edges: ndiv stays 12 for an integer 9 word
    do_reset();
    fcw_int = 5'd9; fcw_frac = '0;
    rst_n = 1'b0; cycles(1); rst_n = 1'b1;
    // edges after release: 1, 2 run the synchroniser; the word then needs 3 more
    k = 0;
    while (ndiv == 5'd12 && k < 20) begin cycles(1); k++; end
    $display("reset release: ndiv left 12 after %0d fb edges", k);
    // edges 1, 2 release the synchroniser; edge 3 samples the word first; it
    // reaches ndiv 3 edges later
    check(k == 6, $sformatf("ndiv left reset value after %0d edges, expected 6 (2 sync + 1 + 3 pipe)", k));

    // ---- word-to-ndiv latency (integer step 10 -> 13) and TIE alignment
    fcw_int = 5'd10; fcw_frac = '0; nc_int = 5'd12; nc_frac = '0; dssc = 1'b0;
    cycles(10);
    check(ndiv == 5'd10, "integer word 10 not on ndiv");
    // step the word to 12.5 with N_c = 12.0; dssc on; edge index counted from
    // the first rising edge that samples the new word (edge 0)
    fcw_int = 5'd12; fcw_frac = frac_of(0.5); dssc = 1'b1;
    e_ndiv = -1; e_req1 = -1; e_req2 = -1; n0 = ndiv;
    begin
      logic r1, r2;
      r1 = req; r2 = req2;
      for (k = 0; k < 20; k++) begin
        cycles(1);      // after edge k
        if (e_ndiv < 0 && ndiv != n0) e_ndiv = k;
        if (e_req1 < 0 && req  !== r1) e_req1 = k;
        if (e_req2 < 0 && req2 !== r2) e_req2 = k;
      end
    end
    $display("latency: word at edge 0 on ndiv after edge %0d; first req toggle after edge %0d (P=1), %0d (P=2)",
             e_ndiv, e_req1, e_req2);
    check(e_ndiv == 3, $sformatf("word-to-ndiv latency %0d, expected 3", e_ndiv));
    // counted in cycle [e_ndiv+P, e_ndiv+P+1], added at edge e_ndiv+P+1 (0.5),
    // the next word at e_ndiv+P+2 reaches 1.0 and toggles req
    check(e_req1 == e_ndiv + 1 + 2, $sformatf("P=1: first toggle after edge %0d, expected %0d", e_req1, e_ndiv + 3));
    check(e_req2 == e_ndiv + 2 + 2, $sformatf("P=2: first toggle after edge %0d, expected %0d", e_req2, e_ndiv + 4));

    // ---- ndiv mean over 2^16 cycles and range
    mean_case(5'd12, 0.42,       12.42);
    mean_case(5'd7,  0.6,        7.6);
    mean_case(5'd14, 0.98,       14.98);
    mean_case(5'd10, 0.0,        10.0);
    mean_case(5'd9,  1.0/4096.0, 9.0 + 1.0/4096.0);
    mean_case(5'd13, 0.5,        13.5);
    mean_case(5'd11, 0.999,      11.999);
    // clamped N_int codes: 3 reads as 7, 20 as 14
    mean_case(5'd3,  0.25,       7.25);
    mean_case(5'd20, 0.75,       14.75);

    // ---- req toggle rate = FCW - N_c per cycle; none with dssc = 0
    rate_case(5'd12, 0.42,  5'd12, 0.0, 1'b1, 0.42);
    rate_case(5'd11, 0.984, 5'd11, 0.2, 1'b1, 0.784);
    rate_case(5'd12, 0.0,   5'd12, 0.0, 1'b1, 0.0);
    rate_case(5'd14, 0.98,  5'd14, 0.0, 1'b1, 0.98);
    rate_case(5'd12, 0.42,  5'd12, 0.0, 1'b0, 0.0);
    // FCW below N_c: no request (a swallow only removes cycles)
    rate_case(5'd11, 0.5,   5'd12, 0.0, 1'b1, 0.0);

    // ---- reset while running: outputs return to legal values at once
    fcw_int = 5'd14; fcw_frac = frac_of(0.98); dssc = 1'b1;
    cycles(5);
    #3 rst_n = 1'b0;
    #1;
    check(ndiv == 5'd12 && req == 1'b0 && !$isunknown(ndiv) && !$isunknown(req),
          $sformatf("asynchronous reset while running gave ndiv %0d req %0b, expected 12, 0", ndiv, req));
    run = 1'b0;
    #100;
    check(ndiv == 5'd12 && req == 1'b0, "outputs moved in reset with fb stopped");

    $display("%0d passed, %0d failed", npass, nfail);
    $finish;
  end

endmodule
