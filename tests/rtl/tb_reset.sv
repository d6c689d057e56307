// Reset test of urbel_ctrl: no output bit unknown after reset, with fb held still throughout.

`timescale 1ns / 1ps

module tb_reset;

  localparam real TREF = 20.0;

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

  function automatic int unknown_bits();
    logic [53:0] outputs;
    int n = 0;
    outputs = {rdata, band, trim, hold, hsel, en, oen, ndiv, req, lock, lol, cal_fail, cfg_err};
    for (int i = 0; i < $bits(outputs); i++) if (outputs[i] === 1'bx || outputs[i] === 1'bz) n++;
    return n;
  endfunction

  initial begin
    int after_reset, after_run, total, cycles;

    // RESET WITH FB STILL
    #1 rst_n = 1'b0;
    repeat (3) @(negedge clk_ref);
    after_reset = unknown_bits();
    check(after_reset == 0, $sformatf("%0d output bits unknown in reset", after_reset));
    check(en === 1'b0 && hold === 1'b1 && hsel === 2'b01 && oen === 1'b0 && lock === 1'b0,
          "in reset: en, hold, hsel, oen or lock wrong");
    check(ndiv >= 5'd4, $sformatf("ndiv %0d in reset, below the divider's 4", ndiv));

    // 200 REF CYCLES OUT OF RESET, START-UP REQUESTED, FB STILL
    rst_n = 1'b1;
    repeat (2) @(negedge clk_ref);
    addr = 4'd0;
    wdata = 32'h7;
    we = 1'b1;
    @(negedge clk_ref);
    we = 1'b0;
    addr = 4'd4;
    repeat (197) @(negedge clk_ref);
    after_run = unknown_bits();
    check(after_run == 0, $sformatf("%0d output bits unknown after 200 REF cycles", after_run));
    check(en === 1'b1 && oen === 1'b0 && lock === 1'b0, "after 200 cycles: en, oen or lock wrong");
    check(ndiv >= 5'd4, $sformatf("ndiv %0d after 200 cycles", ndiv));

    // the start-up gives up on the still fb
    cycles = 0;
    while (!cal_fail && cycles < 3000) begin
      @(negedge clk_ref);
      cycles++;
    end
    check(cal_fail === 1'b1 && oen === 1'b0, $sformatf("no cal_fail %0d cycles later with fb still", cycles));
    check(unknown_bits() == 0, "output bits unknown at cal_fail");

    total = after_reset + after_run;
    $display("reset_unknown_outputs = %0d", total);
    $display("%0d passed, %0d failed", npass, nfail);
    $finish;
  end

endmodule
