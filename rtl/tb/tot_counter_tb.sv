// Self-checking bench of tot_counter (Verilator --binary --timing; run with +verilator+rand+reset+2 so that
// every register starts from a random value). Its last line is BENCH PASS or BENCH FAIL.
//
// The bench keeps its own record of each hit: the number of rising clock edges at which disc was high (disc
// moves 37 ns after a rising edge, never on one, so the sampled value is unambiguous). A converted hit must give
// code = min(N, 255) and ovf = (N >= 255). Cases:
//   reset      reset from a random state, with disc high through the reset (DR-10)
//   single     isolated hits of random length 1..300 samples, each acknowledged (code, ovf, valid, busy)
//   overflow   hits of 254, 255 and 256 samples; a disc stuck high for 2000 cycles gives one ovf and no more
//   pileup_a   hit A ends, hit B begins and ends before the ack: A's code holds, missed is set (issue 4 case 1)
//   pileup_b   hit A ends, hit B begins before the ack and is still high at it: no truncated code of B; the
//              next hit C converts exactly
//   reset_mid  reset in the middle of a conversion, then a clean hit
// A watchdog ends the run with BENCH FAIL if it has not finished after a fixed number of clock cycles.
`timescale 1ns / 1ps
module tot_counter_tb;
  localparam int unsigned PERIOD = 200;  // 5 MHz
  localparam int unsigned WATCHDOG_CYCLES = 200000;

  logic clk, rst_n, disc, ack;
  logic [7:0] code;
  logic valid, ovf, missed, busy, started;
  int unsigned errors = 0, checks = 0;
  int unsigned cases_run = 0, cases_failed = 0;
  int unsigned samples_high;  // the bench's own count of high samples of the current hit
  int unsigned starts;        // pulses of the counter's seen output (hits begun)

  tot_counter dut (.clk, .rst_n, .disc, .ack, .en(1'b1), .code, .valid, .ovf, .missed, .busy, .seen(started));

  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // The bench's reference: sample disc at every rising edge, as the counter's synchroniser does.
  always @(posedge clk) if (disc) samples_high <= samples_high + 1;
  always @(posedge clk) if (started) starts <= starts + 1;

  // Watchdog, by cycle count.
  initial begin
    repeat (WATCHDOG_CYCLES) @(posedge clk);
    $display("watchdog: the bench did not finish within %0d cycles", WATCHDOG_CYCLES);
    $display("BENCH FAIL");
    $finish(0);
  end

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      errors++;
      $display("  FAIL %s (t=%0t code=%0d valid=%0b ovf=%0b missed=%0b busy=%0b)", what, $time, code, valid, ovf,
               missed, busy);
    end
  endtask

  // Move disc 37 ns after the next rising edge.
  task automatic set_disc(input bit v);
    @(posedge clk);
    #37 disc = v;
  endtask

  // A hit of exactly n high samples (disc rises between edges and falls between edges).
  task automatic hit(input int unsigned n);
    @(posedge clk);
    #37;
    samples_high = 0;
    disc = 1'b1;
    repeat (n) @(posedge clk);
    #37 disc = 1'b0;
  endtask

  task automatic wait_valid(input int unsigned max_cycles, output bit seen);
    seen = 1'b0;
    for (int unsigned i = 0; i < max_cycles; i++) begin
      @(posedge clk);
      #1;
      if (valid) begin
        seen = 1'b1;
        break;
      end
    end
  endtask

  task automatic do_ack;
    @(posedge clk);
    #37 ack = 1'b1;
    @(posedge clk);
    #37 ack = 1'b0;
  endtask

  task automatic expect_code(input int unsigned n, input string what);
    automatic bit seen;
    int unsigned want = (n >= 255) ? 255 : n;
    check(samples_high == n, $sformatf("%s: the stimulus gave %0d high samples, meant %0d", what, samples_high, n));
    wait_valid(8, seen);
    check(seen, {what, ": valid within 8 cycles of the hit's end"});
    if (seen) begin
      check(code == want[7:0], $sformatf("%s: code %0d, want %0d", what, code, want));
      check(ovf == (n >= 255), $sformatf("%s: ovf %0b for %0d samples", what, ovf, n));
      check(!busy, {what, ": not busy while the code is held"});
    end
  endtask

  task automatic begin_case(input string name);
    cases_run++;
    errors = 0;
    $display("case %s", name);
  endtask

  task automatic end_case(input string name);
    if (errors != 0) cases_failed++;
    $display("case %s: %s (%0d errors)", name, errors == 0 ? "pass" : "FAIL", errors);
  endtask

  task automatic apply_reset;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #37 rst_n = 1'b1;
  endtask

  initial begin
    automatic bit seen;
    automatic int unsigned n;
    automatic int unsigned seed = 1;
    void'($urandom(seed));
    starts = 0;
    disc = 1'b1;  // stuck high through reset
    ack  = 1'b0;
    rst_n = 1'b1;

    // ---- reset: from a random state with disc high; nothing converts until disc has been low ----
    begin_case("reset");
    #3 rst_n = 1'b0;
    #1;
    check(!valid && !busy && !ovf && !missed, "outputs cleared by reset");
    repeat (3) @(posedge clk);
    #37 rst_n = 1'b1;
    repeat (400) begin
      @(posedge clk);
      #1 check(!valid && !busy, "no conversion from a disc high since reset");
    end
    set_disc(1'b0);
    repeat (4) @(posedge clk);
    hit(17);
    expect_code(17, "first hit after reset");
    do_ack();
    end_case("reset");

    // ---- single: random isolated hits ----
    begin_case("single");
    for (int i = 0; i < 60; i++) begin
      automatic int unsigned starts0;
      n = 1 + ($urandom % 300);
      repeat (3 + ($urandom % 5)) @(posedge clk);
      starts0 = starts;
      hit(n);
      expect_code(n, $sformatf("hit %0d of %0d samples", i, n));
      check(starts == starts0 + 1, $sformatf("one seen pulse for hit %0d (%0d)", i, starts - starts0));
      check(!missed, "no missed flag on an isolated hit");
      do_ack();
      #1 check(!valid, "valid cleared by ack");
    end
    end_case("single");

    // ---- overflow: the code's edge, and a disc stuck high ----
    begin_case("overflow");
    hit(254);
    expect_code(254, "254 samples");
    do_ack();
    repeat (4) @(posedge clk);
    hit(255);
    expect_code(255, "255 samples");
    do_ack();
    repeat (4) @(posedge clk);
    // stuck high: one ovf conversion, then nothing while disc stays high, even after the ack
    @(posedge clk);
    #37 disc = 1'b1;
    wait_valid(262, seen);
    check(seen && ovf && code == 8'd255, "stuck-high disc ends with ovf and valid");
    do_ack();
    repeat (2000) begin
      @(posedge clk);
      #1 check(!valid && !busy, "no second conversion while disc stays high");
    end
    set_disc(1'b0);
    repeat (4) @(posedge clk);
    hit(256);
    expect_code(256, "256 samples");
    do_ack();
    end_case("overflow");

    // ---- pileup_a: B begins and ends before the ack ----
    begin_case("pileup_a");
    repeat (4) @(posedge clk);
    hit(150);
    expect_code(150, "hit A");
    repeat (10) @(posedge clk);
    hit(25);  // hit B, before the ack
    repeat (10) @(posedge clk);
    #1;
    check(valid && code == 8'd150, "A's code holds through hit B");
    check(missed, "hit B is flagged");
    do_ack();
    #1 check(!valid && !missed, "ack clears valid and missed");
    repeat (10) @(posedge clk);
    #1 check(!valid, "hit B gives no code of its own");
    hit(40);
    expect_code(40, "hit C after the pile-up");
    do_ack();
    end_case("pileup_a");

    // ---- pileup_b: B begins before the ack and is still high at it ----
    begin_case("pileup_b");
    repeat (4) @(posedge clk);
    hit(150);
    expect_code(150, "hit A");
    set_disc(1'b1);  // hit B begins
    repeat (10) @(posedge clk);
    #1 check(missed && code == 8'd150, "B flagged, A held");
    do_ack();  // B is still high
    repeat (15) @(posedge clk);
    set_disc(1'b0);  // B ends
    repeat (10) @(posedge clk);
    #1 check(!valid && !busy, "no truncated code of hit B");
    hit(33);
    expect_code(33, "hit C after the pile-up");
    check(!missed, "C carries no missed flag");
    do_ack();
    end_case("pileup_b");

    // ---- reset_mid: reset in the middle of a conversion ----
    begin_case("reset_mid");
    repeat (4) @(posedge clk);
    @(posedge clk);
    #37 disc = 1'b1;
    repeat (50) @(posedge clk);
    apply_reset();
    #1 check(!valid && !busy, "reset ends the conversion");
    repeat (30) @(posedge clk);
    #1 check(!valid && !busy, "no conversion of the rest of the hit");
    set_disc(1'b0);
    repeat (4) @(posedge clk);
    hit(90);
    expect_code(90, "hit after reset");
    do_ack();
    end_case("reset_mid");

    $display("tot_counter bench: %0d checks, %0d cases, %0d failed", checks, cases_run, cases_failed);
    $display("counter: %0d passed, %0d failed", cases_run - cases_failed, cases_failed);
    if (cases_failed == 0) $display("BENCH PASS");
    else $display("BENCH FAIL");
    $finish(0);
  end
endmodule
