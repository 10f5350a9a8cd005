// Self-checking bench of javlo_digital (Verilator --binary --timing; run with +verilator+rand+reset+2 and a fixed
// +verilator+seed+N so that every register starts from a random value). Its last line is BENCH PASS or BENCH FAIL.
//
// disc moves 37 ns after a rising clock edge, never on one, so each sample is unambiguous; the bench counts the
// rising edges at which disc is high (a hit of n samples must give code min(n, 255), ovf for n >= 255). Cases:
//   reset      from a random state with disc high: outputs clear while rst_n is low (asynchronous assert),
//              the release takes two clock edges, fastor = disc (mask cleared), nothing converts until disc
//              has been low, and the first hit then converts
//   word       isolated hits: rdata = {valid, missed, ovf, code}, busy while counting, hit set by each hit and
//              cleared by its ack together with valid
//   fastor     fastor follows disc combinationally, unmasked and masked
//   mask       a masked channel: no code, no hit, no busy, fastor low; the mask set in mid-hit drops the
//              conversion (no code); cleared in mid-hit, the rest of the hit is waited out; unmasked, hits convert
//   pileup     a hit while a word is held: missed and hit set, no code of its own; a hit still high at the ack
//              gives no truncated code; an ack with no word held clears only the hit flag
//   overflow   255 samples give 255 with ovf; a disc stuck high gives one word and nothing more
//   reset_mid  reset in mid-hit: no code of that hit, the mask register back to 0, the next hit converts
// A watchdog ends the run with BENCH FAIL after a fixed number of clock cycles.
`timescale 1ns / 1ps
module javlo_digital_tb;
  localparam int unsigned PERIOD = 200;  // 5 MHz
  localparam int unsigned WATCHDOG_CYCLES = 100000;

  logic clk, rst_n, disc, cfg_mask, cfg_we, ack;
  logic [10:0] rdata;
  logic busy, hit, fastor;
  int unsigned errors, checks, cases_run, cases_failed;
  int unsigned samples_high;  // the bench's count of high samples of the current hit

  wire [7:0] code = rdata[7:0];
  wire ovf = rdata[8];
  wire missed = rdata[9];
  wire valid = rdata[10];

  javlo_digital dut (.clk, .rst_n, .disc, .cfg_mask, .cfg_we, .ack, .rdata, .busy, .hit, .fastor);

  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  always @(posedge clk) if (disc) samples_high <= samples_high + 1;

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
      $display("  FAIL %s (t=%0t rdata: valid=%0b missed=%0b ovf=%0b code=%0d; busy=%0b hit=%0b fastor=%0b)", what,
               $time, valid, missed, ovf, code, busy, hit, fastor);
    end
  endtask

  task automatic set_disc(input bit v);
    @(posedge clk);
    #37 disc = v;
  endtask

  // A hit of exactly n high samples.
  task automatic hit_n(input int unsigned n);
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

  // Write the mask register (cfg_we high across one rising edge).
  task automatic write_mask(input bit m);
    @(posedge clk);
    #37 cfg_we = 1'b1;
    cfg_mask = m;
    @(posedge clk);
    #37 cfg_we = 1'b0;
    cfg_mask = ~m;  // the value off the strobe must not matter
  endtask

  task automatic expect_word(input int unsigned n, input bit want_missed, input string what);
    automatic bit seen;
    int unsigned want = (n >= 255) ? 255 : n;
    check(samples_high == n, $sformatf("%s: the stimulus gave %0d high samples, meant %0d", what, samples_high, n));
    wait_valid(8, seen);
    check(seen, {what, ": valid within 8 cycles of the hit's end"});
    if (seen) begin
      check(code == want[7:0], $sformatf("%s: code %0d, want %0d", what, code, want));
      check(ovf == (n >= 255), $sformatf("%s: ovf %0b for %0d samples", what, ovf, n));
      check(missed == want_missed, $sformatf("%s: missed %0b, want %0b", what, missed, want_missed));
      check(hit, {what, ": hit flag set with the word"});
      check(!busy, {what, ": not busy while the word is held"});
    end
  endtask

  // After ack: no word, no hit flag.
  task automatic ack_and_check(input string what);
    do_ack();
    #1 check(!valid && !missed && !ovf && !hit, {what, ": ack clears valid, missed, ovf and hit"});
  endtask

  // n cycles with nothing held, nothing running and the hit flag as given.
  task automatic quiet(input int unsigned n, input bit want_hit, input string what);
    repeat (n) begin
      @(posedge clk);
      #1 check(!valid && !busy && hit == want_hit, what);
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

  initial begin
    automatic bit seen;
    automatic int unsigned n;
    automatic int unsigned seed = 3;
    void'($urandom(seed));
    errors = 0;
    checks = 0;
    cases_run = 0;
    cases_failed = 0;
    samples_high = 0;
    disc = 1'b1;
    ack = 1'b0;
    cfg_mask = 1'b0;
    cfg_we = 1'b0;
    rst_n = 1'b1;

    // ---- reset ----
    begin_case("reset");
    #3 rst_n = 1'b0;
    #1;
    check(!valid && !missed && !ovf && code == 8'd0 && !busy && !hit, "outputs cleared at once by reset");
    check(fastor, "fastor = disc with the mask cleared");
    repeat (3) @(posedge clk);
    #37 rst_n = 1'b1;
    @(posedge clk);
    #1 check(dut.rst_core_n == 1'b0, "the release waits a second edge");
    @(posedge clk);
    #1 check(dut.rst_core_n == 1'b1, "released on the second edge");
    quiet(300, 1'b0, "no conversion and no hit from a disc high since reset");
    set_disc(1'b0);
    repeat (4) @(posedge clk);
    hit_n(17);
    expect_word(17, 1'b0, "first hit after reset");
    ack_and_check("first hit");
    end_case("reset");

    // ---- word: isolated hits ----
    begin_case("word");
    for (int i = 0; i < 40; i++) begin
      n = 1 + ($urandom % 300);
      repeat (3 + ($urandom % 5)) @(posedge clk);
      hit_n(n);
      if (n < 255) begin
        // the hit has ended; busy until the synchronised fall reaches the counter
        check(busy, $sformatf("hit %0d: busy at the end of the hit", i));
      end
      expect_word(n, 1'b0, $sformatf("hit %0d of %0d samples", i, n));
      repeat ($urandom % 4) begin
        @(posedge clk);
        #1 check(valid && hit, "the word and the hit flag hold until ack");
      end
      ack_and_check($sformatf("hit %0d", i));
    end
    end_case("word");

    // ---- fastor ----
    begin_case("fastor");
    repeat (3) @(posedge clk);
    #50 disc = 1'b1;
    #1 check(fastor, "fastor rises with disc, unclocked");
    #20 disc = 1'b0;
    #1 check(!fastor, "fastor falls with disc, unclocked");
    repeat (6) @(posedge clk);
    #1;
    if (valid) ack_and_check("the short pulse's word");
    else if (hit) do_ack();
    write_mask(1'b1);
    #50 disc = 1'b1;
    #1 check(!fastor, "masked: fastor stays low");
    repeat (5) @(posedge clk);
    #37 disc = 1'b0;
    #1 check(!fastor, "masked: fastor low");
    write_mask(1'b0);
    #50 disc = 1'b1;
    #1 check(fastor, "unmasked again: fastor follows disc");
    #20 disc = 1'b0;
    repeat (6) @(posedge clk);
    #1;
    if (valid) ack_and_check("the short pulse's word");
    else if (hit) do_ack();
    end_case("fastor");

    // ---- mask ----
    begin_case("mask");
    write_mask(1'b1);
    for (int i = 0; i < 5; i++) begin
      n = 1 + ($urandom % 300);
      hit_n(n);
      quiet(10, 1'b0, "masked: no conversion, no word, no hit");
    end
    // mask cleared in mid-hit: the rest of the hit is waited out
    @(posedge clk);
    #37 disc = 1'b1;
    repeat (20) @(posedge clk);
    write_mask(1'b0);
    quiet(30, 1'b0, "unmasked in mid-hit: the rest of the hit gives no conversion");
    set_disc(1'b0);
    repeat (4) @(posedge clk);
    hit_n(44);
    expect_word(44, 1'b0, "first hit after the mask is cleared");
    ack_and_check("first hit after the mask");
    // mask set in mid-hit: the conversion is dropped; the hit flag (set at the rise) stays until ack
    repeat (4) @(posedge clk);
    @(posedge clk);
    #37 disc = 1'b1;
    samples_high = 0;
    repeat (30) @(posedge clk);
    #1 check(busy && hit, "converting, hit flag set");
    write_mask(1'b1);  // the mask register takes it at the strobe's edge, the counter one edge later
    @(posedge clk);
    #1 check(!busy, "masked in mid-hit: the conversion is dropped");
    repeat (40) @(posedge clk);
    #1 check(!valid && !busy, "no truncated word");
    set_disc(1'b0);
    quiet(10, 1'b1, "the hit flag of the dropped hit holds");
    do_ack();
    #1 check(!hit, "ack with no word clears the hit flag");
    write_mask(1'b0);
    repeat (3) @(posedge clk);
    hit_n(12);
    expect_word(12, 1'b0, "hit after unmasking");
    ack_and_check("hit after unmasking");
    // a word held when the mask is set stays until its ack; masked hits then set no missed
    hit_n(60);
    expect_word(60, 1'b0, "word before masking");
    write_mask(1'b1);
    hit_n(20);
    repeat (10) @(posedge clk);
    #1 check(valid && code == 8'd60 && !missed, "the held word stays; a masked hit sets no missed");
    ack_and_check("word held across masking");
    write_mask(1'b0);
    end_case("mask");

    // ---- pileup ----
    begin_case("pileup");
    repeat (4) @(posedge clk);
    hit_n(150);
    expect_word(150, 1'b0, "hit A");
    repeat (10) @(posedge clk);
    hit_n(25);  // hit B, before the ack
    repeat (10) @(posedge clk);
    #1 check(valid && code == 8'd150 && missed && hit, "A's word holds, B flagged missed");
    ack_and_check("A with B piled up");
    quiet(10, 1'b0, "B gives no word of its own");
    hit_n(150);
    expect_word(150, 1'b0, "hit A2");
    set_disc(1'b1);  // hit B2 begins before the ack and is still high at it
    repeat (10) @(posedge clk);
    #1 check(missed && code == 8'd150, "B2 flagged, A2 held");
    ack_and_check("A2");
    quiet(15, 1'b0, "no conversion of B2's rest");
    set_disc(1'b0);
    quiet(10, 1'b0, "no truncated word of B2");
    hit_n(33);
    expect_word(33, 1'b0, "hit C after the pile-up");
    ack_and_check("hit C");
    end_case("pileup");

    // ---- overflow ----
    begin_case("overflow");
    repeat (4) @(posedge clk);
    hit_n(254);
    expect_word(254, 1'b0, "254 samples");
    ack_and_check("254");
    hit_n(255);
    expect_word(255, 1'b0, "255 samples");
    ack_and_check("255");
    @(posedge clk);
    #37 disc = 1'b1;
    wait_valid(262, seen);
    check(seen && ovf && code == 8'd255, "stuck-high disc ends with ovf and valid");
    ack_and_check("stuck high");
    quiet(1000, 1'b0, "no second conversion while disc stays high");
    set_disc(1'b0);
    end_case("overflow");

    // ---- reset_mid ----
    begin_case("reset_mid");
    repeat (4) @(posedge clk);
    @(posedge clk);
    #37 disc = 1'b1;
    repeat (50) @(posedge clk);
    #1 check(busy && hit, "converting");
    #36 rst_n = 1'b0;
    #1 check(!valid && !busy && !hit && fastor, "reset ends the conversion, clears hit; fastor = disc");
    repeat (2) @(posedge clk);
    #37 rst_n = 1'b1;
    quiet(30, 1'b0, "no conversion of the rest of the hit");
    set_disc(1'b0);
    repeat (4) @(posedge clk);
    hit_n(90);
    expect_word(90, 1'b0, "hit after reset");
    ack_and_check("hit after reset");
    // reset clears the mask register
    write_mask(1'b1);
    @(posedge clk);
    #37 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #37 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    hit_n(21);
    expect_word(21, 1'b0, "hit after a reset of a masked channel");
    ack_and_check("hit after a reset of a masked channel");
    end_case("reset_mid");

    $display("javlo_digital bench: %0d checks, %0d cases, %0d failed", checks, cases_run, cases_failed);
    if (cases_failed == 0) $display("BENCH PASS");
    else $display("BENCH FAIL");
    $finish(0);
  end
endmodule
