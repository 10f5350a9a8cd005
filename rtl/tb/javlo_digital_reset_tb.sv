// Reset test of javlo_digital in Icarus (iverilog -g2012, vvp; row logic_reset, scripts/reset_bench.py).
//
// Icarus starts every register at x. The inputs are driven known from time 0 (disc at the level given by
// +disc=0 or +disc=1, the mask strobe, mask value and ack low), the 5 MHz clock runs from time 0, and rst_n is
// high at first, so the logic runs a few clock edges from its unknown state. Then rst_n is asserted, held for
// three clock edges and released between edges. Every output bit (rdata[10:0], busy, hit, fastor) is checked
// for x or z at three points:
//   asserted   1 ns after rst_n falls, before any clock edge (the reset's assert is asynchronous)
//   held       after three clock edges in reset
//   released   ten clock edges after the release (inputs unchanged)
// Each output bit that is x or z at any of the three points counts once (the outputs before reset are
// printed, not counted). The bench prints one line a point with the outputs,
// then "unknown output bits: N"; scripts/reset_bench.py adds up the runs and prints the figure.
`timescale 1ns / 1ps
module javlo_digital_reset_tb;
  localparam int unsigned PERIOD = 200;  // 5 MHz

  logic clk, rst_n, disc, cfg_mask, cfg_we, ack;
  logic [10:0] rdata;
  logic busy, hit, fastor;
  logic [13:0] unknown;  // one bit a output bit: x or z seen at a check point

  javlo_digital dut (.clk, .rst_n, .disc, .cfg_mask, .cfg_we, .ack, .rdata, .busy, .hit, .fastor);

  wire [13:0] outs = {rdata, busy, hit, fastor};

  function automatic string name_of(input int i);  // i = 13 for rdata[10] down to 0 for fastor
    if (i >= 3) return $sformatf("rdata[%0d]", i - 3);
    return i == 2 ? "busy" : (i == 1 ? "hit" : "fastor");
  endfunction

  task automatic look(input string point);
    $display("%-9s rdata=%b busy=%b hit=%b fastor=%b", point, rdata, busy, hit, fastor);
    for (int i = 0; i < 14; i++) begin
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
        if (!unknown[i]) $display("  unknown at %s: %s = %b", point, name_of(i), outs[i]);
        unknown[i] = 1'b1;
      end
    end
  endtask

  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  int d, n;

  initial begin
    d = 0;
    n = 0;
    if (!$value$plusargs("disc=%d", d)) begin
      $display("error: no +disc=0 or +disc=1");
      $finish(1);
    end
    unknown  = '0;
    disc     = d[0];
    cfg_mask = 1'b0;
    cfg_we   = 1'b0;
    ack      = 1'b0;
    rst_n    = 1'b1;
    $display("javlo_digital reset test, disc = %0d", d);
    repeat (4) @(posedge clk);  // clock edges from the unknown state
    #1 $display("%-9s rdata=%b busy=%b hit=%b fastor=%b (before reset; not counted)", "start", rdata, busy, hit,
                fastor);
    #136 rst_n = 1'b0;
    #1 look("asserted");
    repeat (3) @(posedge clk);
    #1 look("held");
    #36 rst_n = 1'b1;
    repeat (10) @(posedge clk);
    #1 look("released");
    for (int i = 0; i < 14; i++) n += unknown[i];
    $display("unknown output bits: %0d", n);
    $finish(0);
  end
endmodule
