// Testbench of the urbel_ctrl sequencer around a behavioural ring and loop.

`timescale 1ns / 1ps

module tb_ctrl_seq;

  localparam real TREF = 20.0;
  localparam real FREF = 50.0e6;

  localparam logic [3:0] A_CTRL    = 4'd0;
  localparam logic [3:0] A_CARRIER = 4'd1;
  localparam logic [3:0] A_SPREAD  = 4'd2;
  localparam logic [3:0] A_STATUS  = 4'd4;

  localparam logic [3:0] S_IDLE    = 4'd0;
  localparam logic [3:0] S_HOLD    = 4'd1;
  localparam logic [3:0] S_SCAN    = 4'd2;
  localparam logic [3:0] S_LOW     = 4'd3;
  localparam logic [3:0] S_NEXT_LO = 4'd4;
  localparam logic [3:0] S_NEXT_HI = 4'd5;
  localparam logic [3:0] S_TRIM    = 4'd6;
  localparam logic [3:0] S_RELEASE = 4'd7;
  localparam logic [3:0] S_ACQ     = 4'd8;
  localparam logic [3:0] S_MASH    = 4'd9;
  localparam logic [3:0] S_LOCK    = 4'd10;
  localparam logic [3:0] S_FAIL    = 4'd11;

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

  // BEHAVIOURAL RING AND LOOP
  // f = F0 R^band (1 + K (v - 0.45)), a ratio of 1.4 across the hold taps (typical tuning
  // curves). Held, v settles to the tap with 0.2 us. Released, a proportional-integral phase
  // loop on the fb edge against the nearest REF edge (about 0.8 MHz, damping 0.7) sets v, with a
  // slow pull towards the ring frequency that the divider's mean ratio asks for, which stands
  // in for the frequency detection of a PFD. v stays inside the pump's compliance 0.3 .. 1.3 V.

  real  f0 = 257.8e6;
  real  ratio_band = 1.182;
  real  gain = 0.4 / 0.7;
  real  v = 0.8;
  real  v_int = 0.8;
  real  n_mean = 12.0;
  real  t_ref = 0.0;
  real  fb_lead = 0.0;     // static phase of fb ahead of REF in lock, ns
  logic ring_on = 1'b1;
  logic stuck = 1'b0;      // v at the upper rail
  logic pump_dead = 1'b0;  // released, v stays where the hold left it

  function automatic real ring_f(input int b, input real volts);
    return f0 * (ratio_band ** b) * (1.0 + gain * (volts - 0.45));
  endfunction

  function automatic real tap(input logic [1:0] sel);
    return sel == 2'b00 ? 0.45 : sel == 2'b01 ? 0.80 : 1.15;
  endfunction

  function automatic real clamp(input real volts);
    return volts > 1.3 ? 1.3 : volts < 0.3 ? 0.3 : volts;
  endfunction

  always @(posedge clk_ref) begin
    real target;
    t_ref = $realtime;
    if (stuck) begin
      v = 1.3;
      v_int = 1.3;
    end else if (hold) begin
      v = v + (tap(hsel) - v) * 0.0952;
      v_int = v;
    end else if (!pump_dead) begin
      target = (n_mean * FREF / (f0 * (ratio_band ** band)) - 1.0) / gain + 0.45;
      v_int = clamp(v_int + (target - v_int) * 0.01);
    end
  end

  always @(posedge fb) begin
    real phase_ns, volts_per_ns;
    n_mean = n_mean + (ndiv - n_mean) / 16.0;
    if (!hold && !stuck && !pump_dead) begin
      phase_ns = $realtime - t_ref + fb_lead;
      if (phase_ns > TREF / 2.0) phase_ns = phase_ns - TREF;
      volts_per_ns = 1.0 / (TREF * gain / (1.0 + gain * (v - 0.45)));
      v_int = clamp(v_int + 0.005 * volts_per_ns * phase_ns);
      v = clamp(v_int + 0.1 * volts_per_ns * phase_ns);
    end
  end

  initial begin
    real period;
    forever begin : edges
      if (ring_on !== 1'b1 || en !== 1'b1) begin
        fb = 1'b0;
        wait (ring_on === 1'b1 && en === 1'b1);
      end
      period = ndiv * 1.0e9 / ring_f(band, v);
      #(period / 2.0) fb = 1'b1;
      #(period / 2.0) fb = 1'b0;
    end
  end

  // MONITORS

  int   npass = 0, nfail = 0;
  int   bad_oen = 0, bad_hold = 0, bad_spread = 0, bad_en = 0;
  logic [3:0] states [$];
  logic [1:0] modes [$];
  int   req_ref = 0, req_fb = 0;
  logic lock_last = 1'b0;
  int   mode_moves = 0;     // fb-domain mode left 0
  real  leads [2] = '{6.0, -6.0};

  task automatic check(input bit ok, input string what);
    if (ok) npass++;
    else begin
      nfail++;
      $display("FAIL: %s", what);
    end
  endtask

  always @(dut.u_seq.state) states.push_back(dut.u_seq.state);
  always @(dut.u_seq.mode) begin
    modes.push_back(dut.u_seq.mode);
    if (dut.u_seq.mode != 2'd0) mode_moves++;
  end
  always @(dut.req_fb) req_fb++;

  // triangle words change only while the fb domain sits at its minimum with the spread off
  int bad_handover = 0, handovers = 0;
  always @(dut.tri_step_fb or dut.tri_half_fb or dut.lag_fb) begin
    handovers++;
    if (dut.tri_min !== 1'b1 || dut.spread_fb !== 1'b0) bad_handover++;
  end
  always @(req) req_ref++;

  // M8: during a search count the divider runs the ratio the sequencer counts against
  int search_ratio_errors = 0, search_ratio_samples = 0;
  always @(posedge fb)
    if (dut.u_seq.counting && dut.u_seq.state >= S_SCAN && dut.u_seq.state <= S_NEXT_HI) begin
      search_ratio_samples++;
      if (ndiv !== dut.u_seq.ns) search_ratio_errors++;
    end

  // length of the last stay in HOLD, REF cycles
  int hold_run = 0, last_hold_run = 0;
  always @(posedge clk_ref) begin
    if (dut.u_seq.state == S_HOLD) hold_run++;
    else if (hold_run != 0) begin
      last_hold_run = hold_run;
      hold_run = 0;
    end
  end

  // M9: the spread's excursion above the carrier, as a fraction of the carrier
  bit  excursion_on = 1'b0;
  real excursion_max = 0.0;
  always @(posedge fb) if (excursion_on) begin
    real e;
    e = (real'(dut.u_fbdom.word) - real'(dut.u_fbdom.word_carrier)) / real'(dut.u_fbdom.word_carrier);
    if (e > excursion_max) excursion_max = e;
  end

  always @(posedge clk_ref) begin
    if (oen && !lock) bad_oen++;
    if (!hold && !(dut.u_seq.state >= S_ACQ && dut.u_seq.state <= S_LOCK)) bad_hold++;
    if ((dut.spread_fb || dut.dssc_fb) && !lock && !lock_last) bad_spread++;  // one flop behind
    if (!en && dut.u_seq.state != S_IDLE) bad_en++;
    lock_last = lock;
  end

  // REGISTER ACCESS

  task automatic write(input logic [3:0] a, input logic [31:0] d);
    @(negedge clk_ref);
    addr = a;
    wdata = d;
    we = 1'b1;
    @(negedge clk_ref);
    we = 1'b0;
  endtask

  function automatic logic [31:0] carrier_word(input real n_c);
    return 32'(longint'(n_c * 16777216.0));
  endfunction

  task automatic wait_for(input string what, input int max_cycles, output int cycles);
    cycles = 0;
    while (cycles < max_cycles) begin
      @(negedge clk_ref);
      cycles++;
      if (what == "lock" && lock) break;
      if (what == "fail" && cal_fail) break;
      if (what == "lol" && lol) break;
    end
  endtask

  task automatic restart();
    write(A_CTRL, 32'h0);
    repeat (4) @(negedge clk_ref);
    states.delete();
    modes.delete();
  endtask

  // M9: through the triangle's next minimum, settle_cycles on, then the watch on the spread's
  // excursion starts and the carrier hops to n_c
  task automatic hop_after_minimum(input int settle_cycles, input real n_c, inout int cycles);
    while (dut.tri_min !== 1'b1 && cycles < 8000) begin @(negedge clk_ref); cycles++; end
    while (dut.tri_min !== 1'b0 && cycles < 8000) begin @(negedge clk_ref); cycles++; end
    repeat (settle_cycles) @(negedge clk_ref);
    excursion_max = 0.0;
    excursion_on = 1'b1;
    write(A_CARRIER, carrier_word(n_c));
  endtask

  // BAND AND TRIM AGAINST THE RING MODEL
  // The band must hold the spread with 2 counts each side, and its worse margin must be within
  // 2 counts of the best band's.
  function automatic real worse_margin(input int b, input real ns, input real t0);
    real l, h;
    l = 128.0 * ring_f(b, 0.45) / (ns * FREF);
    h = 128.0 * ring_f(b, 1.15) / (ns * FREF);
    return (t0 - l) < (h - 1.07 * t0) ? (t0 - l) : (h - 1.07 * t0);
  endfunction

  task automatic check_band(input real n_c, input bit integer_mode);
    real ns, t0, lo, hi, margin, best, span, trim_real;
    int  best_band, trim_expect;
    n_c = integer_mode ? $floor(n_c) : n_c;
    ns = $floor(n_c) + 1.0;
    t0 = 128.0 * n_c / ns;
    lo = 128.0 * ring_f(band, 0.45) / (ns * FREF);
    hi = 128.0 * ring_f(band, 1.15) / (ns * FREF);
    margin = worse_margin(band, ns, t0);
    check(margin >= 1.0,
          $sformatf("N_c %.4f band %0d: counts %.1f .. %.1f do not hold %.1f .. %.1f with margin",
                    n_c, band, lo, hi, t0, 1.07 * t0));
    best = -1.0e9;
    best_band = -1;
    for (int b = 0; b < 8; b++) begin
      if (worse_margin(b, ns, t0) > best) begin
        best = worse_margin(b, ns, t0);
        best_band = b;
      end
    end
    check(margin >= best - 2.0,
          $sformatf("N_c %.4f: band %0d keeps %.1f counts of margin, band %0d %.1f",
                    n_c, band, margin, best_band, best));
    span = hi - lo;
    trim_real = 5.0 * (100.352 * n_c / (span * ns) - 1.0);
    trim_expect = trim_real < 0.0 ? 0 : trim_real > 15.0 ? 15 : int'(trim_real);
    check(int'(trim) - trim_expect <= 1 && trim_expect - int'(trim) <= 1,
          $sformatf("N_c %.4f band %0d: trim %0d, expected %0d (%.2f)",
                    n_c, band, trim, trim_expect, trim_real));
    $display("N_c %.4f: band %0d, counts %.1f .. %.1f for %.1f .. %.1f, margin %.1f (best %.1f), trim %0d (model %.2f)",
             n_c, band, lo, hi, t0, 1.07 * t0, margin, best, trim, trim_real);
  endtask

  // the start-up order: IDLE HOLD SCAN.. LOW [NEXT_LO [NEXT_HI]] TRIM RELEASE ACQ [MASH] LOCK
  function automatic bit order_ok(input bit fractional);
    int k = 0;
    if (states.size() < 7) return 0;
    if (states[k] != S_HOLD) return 0;
    k++;
    if (states[k] != S_SCAN) return 0;
    while (k < states.size() && states[k] == S_SCAN) k++;
    if (k >= states.size() || states[k] != S_LOW) return 0;
    k++;
    if (k < states.size() && states[k] == S_NEXT_LO) begin
      k++;
      if (k < states.size() && states[k] == S_NEXT_HI) k++;
    end
    if (k + 3 >= states.size()) return 0;
    if (states[k] != S_TRIM || states[k + 1] != S_RELEASE || states[k + 2] != S_ACQ) return 0;
    k += 3;
    if (fractional) begin
      if (states[k] != S_MASH) return 0;
      k++;
    end
    return k < states.size() && states[k] == S_LOCK;
  endfunction

  task automatic start_case(input real n_c, input int depth, input logic [3:0] ctrl,
                            input string name, input bit expect_mash);
    int cycles;
    string trace, mode_trace;
    restart();
    write(A_SPREAD, {4'd0, 12'd500, 6'd0, 10'(depth)});
    write(A_CARRIER, carrier_word(n_c));
    write(A_CTRL, {28'd0, ctrl});
    wait_for("lock", 5000, cycles);
    trace = "";
    foreach (states[i]) trace = {trace, $sformatf(" %0d", states[i])};
    mode_trace = "";
    foreach (modes[i]) mode_trace = {mode_trace, $sformatf(" %0d", modes[i])};
    $display("%s: lock after %.2f us, %.2f us after the bias settle, states%s", name,
             cycles * TREF / 1000.0, (cycles - last_hold_run) * TREF / 1000.0, trace);
    check(lock === 1'b1 && (cycles - last_hold_run) * TREF <= 60000.0,
          $sformatf("%s: lock after %0d REF cycles, %0d after the bias settle (limit 3000)", name,
                    cycles, cycles - last_hold_run));
    check(cal_fail === 1'b0, $sformatf("%s: cal_fail", name));
    check(order_ok(expect_mash), $sformatf("%s: state order%s", name, trace));
    if (expect_mash)
      check(modes.size() == 2 && modes[0] == 2'd1 && modes[1] == 2'd2,
            $sformatf("%s: fb-domain modes%s, expected 1 then 2", name, mode_trace));
    else
      check(modes.size() == 0, $sformatf("%s: fb-domain modes%s, expected 0 throughout", name, mode_trace));
    @(negedge clk_ref);
    check(oen === 1'b1, $sformatf("%s: oen low in lock", name));
    check_band(n_c, ctrl[3]);
  endtask

  initial begin
    int cycles, t_release, lol_stop_edges;
    int n_fb, req_ref0, req_fb0;
    logic [4:0] n0;

    #1 rst_n = 1'b0;
    repeat (4) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (4) @(negedge clk_ref);

    // START-UP, FRACTIONAL WITH SPREAD AND SWALLOWS
    start_case(12.42, 700, 4'b0111, "621 MHz, 7 %", 1'b1);
    // the bias settle covers five time constants of the ring's 2.5 us bias filter
    $display("bias settle at start-up: %0d REF cycles (%.2f us)", last_hold_run, last_hold_run * TREF / 1000.0);
    check(last_hold_run >= 625, $sformatf("bias settle %0d REF cycles, under 12.5 us", last_hold_run));
    repeat (50) @(negedge clk_ref);
    check(dut.spread_fb === 1'b1 && dut.dssc_fb === 1'b1, "spread and dssc not on in lock");

    // two triangle periods in lock: no loss, requests pass the crossing one for one
    req_ref0 = req_ref;
    req_fb0 = req_fb;
    repeat (2000) @(negedge clk_ref);
    check(lock === 1'b1 && lol === 1'b0, "lock lost under the spread");
    check(req_fb - req_fb0 > 10, $sformatf("only %0d requests in 40 us", req_fb - req_fb0));
    $display("requests in 40 us: %0d in the fb domain, %0d retimed", req_fb - req_fb0, req_ref - req_ref0);
    check((req_ref - req_ref0) - (req_fb - req_fb0) <= 1 && (req_fb - req_fb0) - (req_ref - req_ref0) <= 1,
          $sformatf("%0d requests in the fb domain, %0d retimed", req_fb - req_fb0, req_ref - req_ref0));

    // the crossing at a static phase offset either way, as a pump offset would leave
    foreach (leads[i]) begin
      fb_lead = leads[i];
      repeat (300) @(negedge clk_ref);
      req_ref0 = req_ref;
      req_fb0 = req_fb;
      repeat (1000) @(negedge clk_ref);
      $display("fb %.0f ns ahead of REF: %0d requests in the fb domain, %0d retimed", fb_lead,
               req_fb - req_fb0, req_ref - req_ref0);
      check(lock === 1'b1 && (req_ref - req_ref0) - (req_fb - req_fb0) <= 1
            && (req_fb - req_fb0) - (req_ref - req_ref0) <= 1,
            $sformatf("fb %.0f ns ahead: %0d requests, %0d retimed, lock %0b", fb_lead,
                      req_fb - req_fb0, req_ref - req_ref0, lock));
    end
    fb_lead = 0.0;

    // DEPTH CHANGE IN LOCK: the spread pauses at a minimum for the new words
    n_fb = handovers;
    write(A_SPREAD, {4'd0, 12'd500, 6'd0, 10'd350});
    cycles = 0;
    while (dut.spread_fb !== 1'b0 && cycles < 200) begin
      @(negedge clk_ref);
      cycles++;
    end
    check(dut.spread_fb === 1'b0, "spread not paused for new triangle words");
    cycles = 0;
    while (dut.spread_fb !== 1'b1 && cycles < 2000) begin
      @(negedge clk_ref);
      cycles++;
    end
    $display("depth 7 %% to 3.5 %%: spread resumed %0d REF cycles after the pause", cycles);
    check(dut.spread_fb === 1'b1 && cycles <= 1100, $sformatf("spread resumed after %0d cycles", cycles));
    check(handovers > n_fb && dut.tri_step_fb == 24'(longint'(carrier_word(12.42)) * 350 / (10000 * 500)),
          $sformatf("tri_step_fb %0d after the depth change", dut.tri_step_fb));
    check(lock === 1'b1 && lol === 1'b0, "lock lost over the depth change");
    write(A_SPREAD, {4'd0, 12'd500, 6'd0, 10'd700});
    repeat (1500) @(negedge clk_ref);
    check(dut.spread_fb === 1'b1 && lock === 1'b1, "spread or lock off after depth back to 7 %");

    // HOPS
    states.delete();
    modes.delete();
    mode_moves = 0;
    write(A_CARRIER, carrier_word(8.0));
    @(negedge clk_ref);
    @(negedge clk_ref);
    check(lock === 1'b0 && oen === 1'b0, "lock or oen still high after a hop");
    wait_for("lock", 5000, cycles);
    $display("hop to 400 MHz: lock after %.2f us, band %0d", cycles * TREF / 1000.0, band);
    check(lock && cycles * TREF <= 60000.0, $sformatf("hop to 400 MHz: lock after %0d cycles", cycles));
    check(states.size() > 0 && states[0] == S_SCAN, "hop to 400 MHz: a bias settle before the search");
    check(mode_moves == 2, $sformatf("zero fraction without integer mode: %0d mode changes, expected 2", mode_moves));
    check_band(8.0, 1'b0);
    search_ratio_errors = 0;
    search_ratio_samples = 0;
    write(A_CARRIER, carrier_word(14.0));
    wait_for("lock", 5000, cycles);
    $display("hop to 700 MHz: lock after %.2f us, band %0d", cycles * TREF / 1000.0, band);
    check(lock && cycles * TREF <= 60000.0, $sformatf("hop to 700 MHz: lock after %0d cycles", cycles));
    // M8: N_s = 15 at 700 MHz, and the divider must run 15 while the search counts
    $display("hop to 700 MHz: ndiv differs from N_s = %0d in %0d of %0d fb cycles of search counts",
             dut.u_seq.ns, search_ratio_errors, search_ratio_samples);
    check(search_ratio_samples > 500 && search_ratio_errors == 0 && dut.u_seq.ns == 5'd15,
          $sformatf("hop to 700 MHz: ndiv differs from N_s %0d in %0d of %0d fb cycles of search counts",
                    dut.u_seq.ns, search_ratio_errors, search_ratio_samples));
    check_band(14.0, 1'b0);
    write(A_CARRIER, carrier_word(7.6));
    wait_for("lock", 5000, cycles);
    $display("hop to 380 MHz: lock after %.2f us, band %0d", cycles * TREF / 1000.0, band);
    check(lock && cycles * TREF <= 60000.0, $sformatf("hop to 380 MHz: lock after %0d cycles", cycles));
    check_band(7.6, 1'b0);

    // LOSS OF LOCK: vctrl kicked to the rail, then free again
    repeat (100) @(negedge clk_ref);
    stuck = 1'b1;
    wait_for("lol", 500, cycles);
    // the sequencer sets lol and mode 0 on the same REF edge; the fb domain takes the mode
    // through its input flops and stops the triangle on the fifth fb edge
    lol_stop_edges = 0;
    while (!(dut.u_fbdom.offset == '0 && dut.tri_min === 1'b1) && lol_stop_edges < 50) begin
      @(posedge fb);
      #1 lol_stop_edges++;
    end
    $display("loss of lock: triangle at its minimum %0d fb edges after lol", lol_stop_edges);
    check(lol === 1'b1 && cycles < 200, $sformatf("lol after %0d cycles with vctrl at the rail", cycles));
    @(negedge clk_ref);
    check(lock === 1'b0 && oen === 1'b0 && hold === 1'b1 && hsel === 2'b01,
          "after loss of lock: lock, oen, hold or VMID wrong");
    repeat (3) @(negedge clk_ref);
    check(dut.spread_fb === 1'b0 && dut.dssc_fb === 1'b0, "spread or dssc on after loss of lock");
    check(lol_stop_edges <= 6,
          $sformatf("triangle stopped %0d fb edges after loss of lock was flagged", lol_stop_edges));
    stuck = 1'b0;
    wait_for("lock", 5000, cycles);
    check(lock === 1'b1 && lol === 1'b0 && cycles * TREF <= 60000.0,
          $sformatf("relock after loss: %0d cycles, lol %0b", cycles, lol));

    // M9: HOP FROM 700 TO 380 MHZ UNDER A 20 KHZ TRIANGLE
    // The hop comes 2 us into a rise, so the old period would have 48 us left at the new lock.
    start_case(14.0, 700, 4'b0111, "700 MHz, 7 %", 1'b1);
    write(A_SPREAD, {4'd0, 12'd1250, 6'd0, 10'd700});
    cycles = 0;
    while (!(dut.spread_fb === 1'b1 && dut.tri_half_fb == 12'd1250) && cycles < 4000) begin
      @(negedge clk_ref);
      cycles++;
    end
    check(dut.spread_fb === 1'b1 && dut.tri_half_fb == 12'd1250, "20 kHz triangle not running at 700 MHz");
    hop_after_minimum(100, 7.6, cycles);
    wait_for("lock", 5000, cycles);
    $display("hop 700 to 380 MHz under a 20 kHz triangle: lock after %.2f us", cycles * TREF / 1000.0);
    check(lock && cycles * TREF <= 60000.0, $sformatf("hop 700 to 380 MHz: lock after %0d cycles", cycles));
    repeat (7500 - cycles) @(negedge clk_ref);
    excursion_on = 1'b0;
    $display("hop 700 to 380 MHz: highest word %.3f %% above the new carrier in 150 us", 100.0 * excursion_max);
    check(excursion_max <= 0.07,
          $sformatf("hop 700 to 380 MHz: word %.3f %% above the new carrier", 100.0 * excursion_max));
    check(excursion_max >= 0.065,
          $sformatf("hop 700 to 380 MHz: the new triangle reached only %.3f %%", 100.0 * excursion_max));

    // the same near the peak, where the new ratio must wait for mode 0 to reach the fb domain
    write(A_CARRIER, carrier_word(14.0));
    wait_for("lock", 5000, cycles);
    cycles = 0;
    while (!(dut.spread_fb === 1'b1 && dut.tri_min === 1'b0) && cycles < 8000) begin
      @(negedge clk_ref);
      cycles++;
    end
    hop_after_minimum(1200, 7.6, cycles);
    repeat (400) @(negedge clk_ref);
    excursion_on = 1'b0;
    $display("hop 700 to 380 MHz at the peak: highest word %.3f %% above the new ratio in 8 us",
             100.0 * excursion_max);
    check(excursion_max <= 0.07,
          $sformatf("hop 700 to 380 MHz at the peak: word %.3f %% above the new ratio", 100.0 * excursion_max));
    wait_for("lock", 5000, cycles);
    write(A_SPREAD, {4'd0, 12'd500, 6'd0, 10'd700});

    // CARRIER SWEEP 380 .. 700 MHz
    for (int k = 0; k <= 8; k++) begin
      real n_c;
      n_c = 7.6 + k * 0.8 + 0.013;
      if (n_c > 14.0) n_c = 14.0;
      start_case(n_c, 700, 4'b0011, $sformatf("%.1f MHz", n_c * 50.0), 1'b1);
    end

    // INTEGER MODE: the fraction ignored, ndiv steady
    start_case(12.42, 700, 4'b1111, "integer mode at 12.42", 1'b0);
    n0 = ndiv;
    n_fb = 0;
    for (int k = 0; k < 500; k++) begin
      @(posedge fb);
      if (ndiv != 5'd12) n_fb++;
    end
    check(n_fb == 0 && n0 == 5'd12, $sformatf("integer mode: ndiv left 12 in %0d fb cycles", n_fb));
    check(dut.spread_fb === 1'b0, "spread on in integer mode");

    // RUN CLEARED
    write(A_CTRL, 32'h0);
    repeat (2) @(negedge clk_ref);
    check(en === 1'b0 && hold === 1'b1 && hsel === 2'b01 && oen === 1'b0 && lock === 1'b0,
          "run = 0: not idle");

    // FB ABSENT
    ring_on = 1'b0;
    restart();
    write(A_CTRL, 32'h1);
    repeat (2) @(negedge clk_ref);
    wait_for("fail", 3000, cycles);
    check(cal_fail === 1'b1 && cycles <= 2500, $sformatf("fb absent: cal_fail after %0d cycles", cycles));
    check(dut.u_seq.state == S_FAIL && oen === 1'b0 && hold === 1'b1, "fb absent: not held in FAIL");

    // a ring that starts 3 us after en, past the hold at VMID
    restart();
    write(A_CARRIER, carrier_word(12.42));
    write(A_CTRL, 32'h1);
    repeat (150) @(negedge clk_ref);
    ring_on = 1'b1;
    wait_for("lock", 5000, cycles);
    check(lock === 1'b1 && cal_fail === 1'b0, $sformatf("late ring: lock %0b cal_fail %0b", lock, cal_fail));

    // NO BAND FITS
    f0 = 257.8e6 * 0.5;
    restart();
    write(A_CARRIER, carrier_word(14.0));
    write(A_CTRL, 32'h1);
    repeat (2) @(negedge clk_ref);
    wait_for("fail", 3000, cycles);
    check(cal_fail === 1'b1 && cycles <= 2500, $sformatf("ring too slow: cal_fail after %0d cycles", cycles));
    f0 = 257.8e6 * 2.0;
    restart();
    write(A_CARRIER, carrier_word(7.6));
    write(A_CTRL, 32'h1);
    repeat (2) @(negedge clk_ref);
    wait_for("fail", 3000, cycles);
    check(cal_fail === 1'b1 && cycles <= 2500, $sformatf("ring too fast: cal_fail after %0d cycles", cycles));
    f0 = 257.8e6;

    // ACQUISITION WATCHDOG: a dead pump leaves the ring at VMID, 2.8 % below the carrier
    pump_dead = 1'b1;
    restart();
    write(A_CARRIER, carrier_word(12.42));
    write(A_CTRL, 32'h1);
    repeat (2) @(negedge clk_ref);
    t_release = 0;
    cycles = 0;
    while (!cal_fail && cycles < 8000) begin
      @(negedge clk_ref);
      cycles++;
      if (dut.u_seq.state == S_RELEASE) t_release = cycles;
    end
    check(cal_fail === 1'b1 && lock === 1'b0 && t_release > 0 && cycles - t_release <= 2502
          && cycles - t_release >= 2498,
          $sformatf("no lock: cal_fail %0b %0d cycles after release", cal_fail, cycles - t_release));
    pump_dead = 1'b0;

    // a hop out of FAIL starts again
    write(A_CARRIER, carrier_word(12.2));
    wait_for("lock", 5000, cycles);
    check(lock === 1'b1 && cal_fail === 1'b0, "hop from FAIL did not lock");

    check(bad_oen == 0, $sformatf("oen high without lock in %0d cycles", bad_oen));
    check(bad_hold == 0, $sformatf("hold released outside acquisition and lock in %0d cycles", bad_hold));
    check(bad_spread == 0, $sformatf("spread or dssc on without lock in %0d cycles", bad_spread));
    check(bad_en == 0, $sformatf("en low outside IDLE in %0d cycles", bad_en));
    check(bad_handover == 0, $sformatf("%0d of %0d triangle hand-overs away from a stopped minimum",
                                       bad_handover, handovers));
    check(search_ratio_errors == 0,
          $sformatf("ndiv differs from N_s in %0d fb cycles of search counts", search_ratio_errors));

    $display("%0d passed, %0d failed", npass, nfail);
    $finish;
  end

endmodule
