// tot_counter_cosim: the channel bench's digital side in ngspice's d_cosim (Verilator, built by vlnggen into
// build/cosim/tot_counter_cosim.so by `make cosim`): tot_counter and the bench's reader. Bench logic only, not
// part of the chip's logic; it drives no node of the bench.
//
// vlnggen reorders a module's ports, so the inputs are one vector. An XSPICE instance lists its nodes most
// significant bit first: in = {clk, rst_n, disc}.
//
// The reader: one clock after it sees valid it raises ack for one clock (the counter clears valid on the edge
// that sees ack). At that edge it prints what it read, with its own count of clock edges since reset:
//   tot_counter_cosim: read edge=N code=C ovf=O missed=M
// The bench maps N to the time of the N-th rising clock edge after reset in its record of the clock, and
// compares each code with the discriminator's analog width.
//
// No output: each change of a d_cosim output cuts ngspice's time step, and a step that ngspice then rejects
// cannot be undone in the Verilated model; with the counter's outputs on d_cosim, the reader's ack went
// missing from the record and the counter saw one clock edge twice (design notes, section "Channel bench").
module tot_counter_cosim (
    input logic [2:0] in  // {clk, rst_n, disc}
);

  wire clk   = in[2];
  wire rst_n = in[1];
  wire disc  = in[0];

  logic [7:0]  code;
  logic        valid, ovf, missed, busy;
  logic        ack;
  logic [31:0] edges;  // rising clock edges since reset, for the bench's time stamps

  /* verilator lint_off PINCONNECTEMPTY */  // seen: the hit flag is javlo_ctrl's, not this bench's
  tot_counter u_counter (
      .clk   (clk),
      .rst_n (rst_n),
      .disc  (disc),
      .ack   (ack),
      .en    (1'b1),
      .code  (code),
      .valid (valid),
      .ovf   (ovf),
      .missed(missed),
      .busy  (busy),
      .seen  ()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ack   <= 1'b0;
      edges <= 32'd0;
    end else begin
      edges <= edges + 32'd1;
      ack   <= valid & ~ack;
      if (valid & ~ack)
        $display("tot_counter_cosim: read edge=%0d code=%0d ovf=%0b missed=%0b busy=%0b", edges + 32'd1, code,
                 ovf, missed, busy);
    end
  end

endmodule
