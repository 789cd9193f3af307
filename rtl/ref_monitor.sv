// Loss-of-reference monitor in the fbdiv domain. It samples a 2-bit Gray
// count of ref on the falling edge of fbdiv and raises lor after eight fbdiv
// cycles without a change. lor stays up for a holdover of 1024 reference
// periods at least, and clears once ref has been back for 16 cycles and a
// restart is permitted. It also drives hold, since the ref domain has no clock
// then.

`timescale 1ns / 1ps

module ref_monitor (
    input  logic       fbdiv,
    input  logic       rst_n,
    input  logic [1:0] ref_gray,
    input  logic [3:0] mod,
    input  logic [19:0] ratio,
    input  logic       permit,
    output logic       lor,
    output logic       ref_ok
);

  localparam int STALL_LIMIT = 8;
  localparam int GOOD_LIMIT = 16;

  // 1024 periods of a held oscillator that may run 2 % fast are 10.04 us.
  // The ratio counts 2^-16 cycles, so 1024 periods are ratio >> 6 cycles.
  localparam int HOLD_SHIFT = 6;
  localparam int LEFT_BITS = 15;

  logic [1:0] gray_seen;
  logic [1:0] gray_last;
  logic       changed;
  logic [3:0] stall;
  logic [4:0] good;
  logic [LEFT_BITS-2:0] hold_cycles;
  logic signed [LEFT_BITS-1:0] cycles_left;
  logic       holdover_done;

  sync_bits #(.WIDTH(2), .FALLING(1'b1)) ref_sync (
      .clk  (fbdiv),
      .rst_n(rst_n),
      .d    (ref_gray),
      .q    (gray_seen)
  );

  assign changed = gray_seen != gray_last;
  assign ref_ok = good == 5'(GOOD_LIMIT);

  // edge and stall counts
  always_ff @(negedge fbdiv or negedge rst_n)
    if (!rst_n) begin
      gray_last <= '0;
      stall     <= '0;
      good      <= '0;
    end else begin
      gray_last <= gray_seen;

      if (changed)
        stall <= '0;
      else if (stall != 4'hF)
        stall <= stall + 1'b1;

      // A fractional divider can put one sample on each side of a ref edge,
      // so a single repeat is normal. Two in a row restart the good count.
      if (!changed && stall != 0)
        good <= '0;
      else if (changed && !ref_ok)
        good <= good + 1'b1;
    end

  // Holdover time. The frozen modulus makes each fbdiv cycle mod/ratio
  // reference periods long, anything from 0.78 to 1.25 periods, so the timer
  // counts oscillator cycles, mod for each fbdiv cycle, down from 1024 ratios
  // (rounded up) and ends when it passes zero. mod and ratio hold still while
  // lor is up. The count is kept one short, so that the end is its sign bit
  // and no comparison lies on the fbdiv cycle, which is tight at the slow corner.
  assign hold_cycles = (LEFT_BITS - 1)'((ratio + 20'((1 << HOLD_SHIFT) - 1)) >> HOLD_SHIFT);
  assign holdover_done = cycles_left[LEFT_BITS-1];

  // flag and holdover
  always_ff @(negedge fbdiv or negedge rst_n)
    if (!rst_n) begin
      lor         <= 1'b0;
      cycles_left <= '0;
    end else if (!lor) begin
      cycles_left <= $signed({1'b0, hold_cycles}) - 1'sd1;
      if (!changed && stall == 4'(STALL_LIMIT - 1))
        lor <= 1'b1;
    end else begin
      if (!holdover_done)
        cycles_left <= cycles_left - $signed({(LEFT_BITS - 4)'(0), mod});
      if (holdover_done && ref_ok && permit)
        lor <= 1'b0;
    end

endmodule
