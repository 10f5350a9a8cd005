// javlo_digital_cosim: the counter bench's digital side in ngspice's d_cosim (Verilator, built by vlnggen into
// build/cosim/javlo_digital_cosim.so by `make cosim`): javlo_digital and the bench's reader. The reader is bench
// logic, not part of the chip.
//
// vlnggen reorders a module's ports, so the inputs are one vector and the outputs one vector. An XSPICE instance
// lists its nodes most significant bit first:
//   in  = {clk, rst_n, disc, cfg_mask, cfg_we, hold}
//   out = {ack, hit, busy, fastor, rdata[10:0]}     rdata = {valid, missed, ovf, code[7:0]}
//
// The reader stands for a row's readout: at the first clock edge at which it sees valid with hold low, it raises
// ack for one clock (javlo_digital clears valid on the edge that sees ack) and prints the word it read:
//   javlo_digital_cosim: read n=K valid=1 missed=M ovf=O code=C hit=H
// K counts the reads from 1. hold (from the bench's sequence) keeps the reader away, as a full event buffer
// would, so that later hits pile up on the held word. The bench compares the printed words with its record of
// the outputs (out) at the K-th ack.
module javlo_digital_cosim (
    input  logic [5:0]  in,  // {clk, rst_n, disc, cfg_mask, cfg_we, hold}
    output logic [14:0] out  // {ack, hit, busy, fastor, rdata[10:0]}
);

  wire clk      = in[5];
  wire rst_n    = in[4];
  wire disc     = in[3];
  wire cfg_mask = in[2];
  wire cfg_we   = in[1];
  wire hold     = in[0];

  logic [10:0] rdata;
  logic        busy, hit, fastor;
  logic        ack;
  int unsigned reads;

  javlo_digital u_digital (
      .clk     (clk),
      .rst_n   (rst_n),
      .disc    (disc),
      .cfg_mask(cfg_mask),
      .cfg_we  (cfg_we),
      .ack     (ack),
      .rdata   (rdata),
      .busy    (busy),
      .hit     (hit),
      .fastor  (fastor)
  );

  wire valid = rdata[10];

  // The reader (reset with the channel, so that a reset in mid-sequence leaves no ack pending).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ack <= 1'b0;
    end else begin
      ack <= valid & ~ack & ~hold;
      if (valid & ~ack & ~hold) begin
        reads <= reads + 1;
        $display("javlo_digital_cosim: read n=%0d valid=%0b missed=%0b ovf=%0b code=%0d hit=%0b", reads + 1,
                 rdata[10], rdata[9], rdata[8], rdata[7:0], hit);
      end
    end
  end

  initial reads = 0;

  assign out = {ack, hit, busy, fastor, rdata};

endmodule
