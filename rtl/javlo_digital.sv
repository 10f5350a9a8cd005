// javlo_digital: the logic of one Javlo channel (the top that the flow places and routes): tot_counter (ToT
// conversion) and javlo_ctrl (reset release, mask register, hit flag, the reader's word, busy, fast-OR).
//
// One clock (5 MHz), active-low reset (asynchronous assert, release synchronised inside). disc is the
// comparator's bit, asynchronous to clk; cfg_mask, cfg_we and ack are synchronous to clk.
//
//   rdata  {valid, missed, ovf, code[7:0]}: the held ToT word, read as one, held until ack
//   busy   a conversion is running
//   hit    a hit was seen since the last ack (binary readout; a masked channel never sets it)
//   fastor disc & ~mask, unclocked: the channel's fast-OR contribution
//
// A 64-channel row instantiates it once a channel, with the row's clock, reset, configuration strobe and reader.
module javlo_digital (
    input  logic        clk,       // 5 MHz counter clock
    input  logic        rst_n,     // active-low reset, asynchronous assert
    input  logic        disc,      // discriminator bit, asynchronous to clk
    input  logic        cfg_mask,  // mask value, written at a clk edge while cfg_we is high
    input  logic        cfg_we,    // mask register write strobe
    input  logic        ack,       // reader's acknowledge of the held word, synchronous to clk
    output logic [10:0] rdata,     // {valid, missed, ovf, code[7:0]}
    output logic        busy,      // a conversion is running
    output logic        hit,       // hit flag of the binary readout
    output logic        fastor     // fast-OR contribution: disc & ~mask
);

  logic       rst_core_n, en;
  logic [7:0] code;
  logic       valid, ovf, missed, cnt_busy, seen;

  tot_counter u_counter (
      .clk   (clk),
      .rst_n (rst_core_n),
      .disc  (disc),
      .ack   (ack),
      .en    (en),
      .code  (code),
      .valid (valid),
      .ovf   (ovf),
      .missed(missed),
      .busy  (cnt_busy),
      .seen  (seen)
  );

  javlo_ctrl u_ctrl (
      .clk       (clk),
      .rst_n     (rst_n),
      .disc      (disc),
      .cfg_mask  (cfg_mask),
      .cfg_we    (cfg_we),
      .ack       (ack),
      .rst_core_n(rst_core_n),
      .en        (en),
      .cnt_code  (code),
      .cnt_valid (valid),
      .cnt_ovf   (ovf),
      .cnt_missed(missed),
      .cnt_busy  (cnt_busy),
      .cnt_seen  (seen),
      .rdata     (rdata),
      .busy      (busy),
      .hit       (hit),
      .fastor    (fastor)
  );

endmodule
