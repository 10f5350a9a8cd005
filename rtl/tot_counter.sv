// tot_counter: time-over-threshold conversion of one Javlo channel.
//
// Counts the 5 MHz clock's rising edges at which the discriminator bit (disc, asynchronous to clk) is high,
// and holds the count as an 8-bit code until the reader acknowledges it.
//
//   - disc passes a two-flop synchroniser first; the count is the number of high samples of disc.
//   - A conversion starts only on a rise of the synchronised disc seen while idle (IDLE). A disc that is
//     already high when the counter becomes free (after reset, after an overflow, or at an ack that comes
//     while a later hit is still high) is waited out (WAIT_LOW): no truncated code is ever reported.
//   - code[7:0] is latched when disc falls, and valid rises with it. code, ovf and valid hold until ack.
//   - A count that reaches 255 ends the conversion at once, with code 255, ovf and valid, even if disc
//     stays high (a disc stuck high cannot pin the counter without a valid); the next conversion needs disc
//     low first.
//   - A hit that begins while a code waits for its ack is not converted: it sets missed, which is read with
//     the held code and cleared by ack (a rise in the very cycle of the ack sets it anew, so that hit is
//     reported with the next code).
//   - en (the channel's mask, inverted, from javlo_ctrl) gates hits: with en low no rise starts a conversion,
//     sets missed or pulses seen, and a running conversion is dropped without a code (a strip masked in
//     mid-hit gives no truncated code). A hit already high when en rises is waited out, as after reset: only
//     a rise seen with en high is a hit. A code already held stays until its ack.
//   - seen pulses for one cycle at each rise of the synchronised disc with en high (javlo_ctrl's hit flag).
//
// One clock, asynchronous active-low reset; the reset state waits for disc low. The synchroniser resets to
// high, so the flops' flush after reset cannot pass for a low disc and arm a conversion in mid-hit.
module tot_counter (
    input  logic       clk,     // 5 MHz counter clock
    input  logic       rst_n,   // active-low reset, asynchronous assert
    input  logic       disc,    // discriminator bit, asynchronous to clk
    input  logic       ack,     // reader's acknowledge of the held code, synchronous to clk
    input  logic       en,      // hits enabled (the channel is not masked), synchronous to clk
    output logic [7:0] code,    // ToT in clock periods (255 = overflow)
    output logic       valid,   // a code is held for the reader
    output logic       ovf,     // the held code overflowed
    output logic       missed,  // a hit began while a code was held; read with code, cleared by ack
    output logic       busy,    // a conversion is running
    output logic       seen     // one-cycle pulse: a hit began (a rise of the synchronised disc with en high)
);

  typedef enum logic [1:0] {
    WAIT_LOW = 2'd0,  // free, but disc must be seen low before a rise may start a conversion
    IDLE     = 2'd1,  // free and armed: the next rise of disc starts a conversion
    COUNT    = 2'd2,  // counting high samples of disc
    DONE     = 2'd3   // code held until ack
  } state_t;

  state_t     state;
  logic [1:0] sync;    // two-flop synchroniser on disc
  logic       disc_q;  // synchronised disc, one sample later, for the rise
  logic [7:0] cnt;

  wire disc_s = sync[1];
  wire rise   = disc_s & ~disc_q & en;  // a masked strip's rises are no hits

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync   <= 2'b11;  // taken as high: only a real low sample of disc arms the counter after reset
      disc_q <= 1'b1;
      state  <= WAIT_LOW;
      cnt    <= 8'd0;
      code   <= 8'd0;
      valid  <= 1'b0;
      ovf    <= 1'b0;
      missed <= 1'b0;
    end else begin
      sync   <= {sync[0], disc};
      disc_q <= disc_s;
      unique case (state)
        WAIT_LOW: if (!disc_s) state <= IDLE;
        IDLE: begin
          if (rise) begin
            cnt   <= 8'd1;
            state <= COUNT;
          end
        end
        COUNT: begin
          if (!en) begin
            state <= WAIT_LOW;  // masked in mid-hit: dropped, no truncated code
          end else if (disc_s) begin
            if (cnt == 8'd254) begin  // the 255th high sample: overflow ends the conversion
              code  <= 8'd255;
              ovf   <= 1'b1;
              valid <= 1'b1;
              state <= DONE;
            end else begin
              cnt <= cnt + 8'd1;
            end
          end else begin
            code  <= cnt;
            ovf   <= 1'b0;
            valid <= 1'b1;
            state <= DONE;
          end
        end
        DONE: begin
          if (ack) begin
            valid  <= 1'b0;
            ovf    <= 1'b0;
            missed <= rise;
            if (disc_s) state <= WAIT_LOW;  // (an if, not ?: of two enum values, which Icarus rejects)
            else state <= IDLE;
          end else if (rise) begin
            missed <= 1'b1;
          end
        end
        default: state <= WAIT_LOW;
      endcase
    end
  end

  assign busy = (state == COUNT);
  assign seen = rise;

endmodule
