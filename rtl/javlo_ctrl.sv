// javlo_ctrl: conversion control of one Javlo channel, beside tot_counter in javlo_digital.
//
//   - Reset: rst_n asserts asynchronously; its release passes two flops on clk (rst_core_n), so that every flop
//     of the channel leaves reset on the same clock edge, clear of the edge (as an integrator of a 64-channel row
//     expects from a reset tree driven off-chip).
//   - Mask: one register, written with cfg_mask at a clk edge while cfg_we is high; reset clears it (the channel
//     counts out of reset, a row's configuration masks its noisy strips). A masked channel gives no code, no
//     hit flag, no missed flag and no fast-OR: en = ~mask gates tot_counter's hits (a conversion running when the
//     mask is set is dropped without a code; a hit still high when the mask is cleared is waited out), and the
//     fast-OR contribution is disc & ~mask, unclocked (the row's fast-OR is a trigger primitive, faster than the
//     5 MHz clock).
//   - Hit flag (binary readout): set by each hit tot_counter sees (a rise of the synchronised disc, unmasked),
//     converted or not (a hit that piles up on a held code sets it too), held until ack; a hit that begins in
//     the very cycle of the ack sets it anew.
//   - The reader's word: rdata = {valid, missed, ovf, code[7:0]}, all four registers of tot_counter that change
//     on the same clock edge, so the word is read as one at any edge while valid is high. ack (one cycle,
//     synchronous to clk) acknowledges it: tot_counter clears valid, ovf and missed at that edge, and the hit
//     flag clears with them. An ack with no word held clears only the hit flag.
//   - busy: a conversion is running (tot_counter counting).
module javlo_ctrl (
    input  logic        clk,         // 5 MHz counter clock
    input  logic        rst_n,       // active-low reset from the pin, asynchronous
    input  logic        disc,        // discriminator bit, asynchronous to clk (for the fast-OR only)
    input  logic        cfg_mask,    // mask value
    input  logic        cfg_we,      // mask register write strobe, synchronous to clk
    input  logic        ack,         // reader's acknowledge, synchronous to clk
    // tot_counter's side
    output logic        rst_core_n,  // reset of the channel's flops: asynchronous assert, synchronised release
    output logic        en,          // hits enabled: the channel is not masked
    input  logic [7:0]  cnt_code,
    input  logic        cnt_valid,
    input  logic        cnt_ovf,
    input  logic        cnt_missed,
    input  logic        cnt_busy,
    input  logic        cnt_seen,
    // the channel's outputs
    output logic [10:0] rdata,       // {valid, missed, ovf, code[7:0]}
    output logic        busy,
    output logic        hit,
    output logic        fastor
);

  logic [1:0] rst_sync;  // reset release synchroniser
  logic       mask;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else rst_sync <= {rst_sync[0], 1'b1};
  end

  assign rst_core_n = rst_sync[1];

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      mask <= 1'b0;
      hit  <= 1'b0;
    end else begin
      if (cfg_we) mask <= cfg_mask;
      hit <= cnt_seen | (hit & ~ack);
    end
  end

  assign en     = ~mask;
  assign rdata  = {cnt_valid, cnt_missed, cnt_ovf, cnt_code};
  assign busy   = cnt_busy;
  assign fastor = disc & ~mask;

endmodule
