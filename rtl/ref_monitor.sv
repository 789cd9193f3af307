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

  // 1024 periods of a held oscillator that may run 2 % fast are 10.04 us
  localparam int HOLD_BITS = 10;

  logic [1:0] gray_seen;
  logic [1:0] gray_last;
  logic       changed;
  logic [3:0] stall;
  logic [4:0] good;
  logic [HOLD_BITS:0] holdover;
  logic       holdover_done;
  logic [20:0] phase;
  logic [20:0] phase_added;
  logic [20:0] phase_once;
  logic [20:0] phase_next;
  logic [1:0]  elapsed;

  sync_bits #(.WIDTH(2), .FALLING(1'b1)) ref_sync (
      .clk  (fbdiv),
      .rst_n(rst_n),
      .d    (ref_gray),
      .q    (gray_seen)
  );

  assign changed = gray_seen != gray_last;
  assign holdover_done = holdover[HOLD_BITS];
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

  // Holdover time in reference periods. The frozen modulus makes each fbdiv
  // cycle mod/ratio periods long, anything from 0.78 to 1.25 periods, so the
  // cycles are weighed by it. mod and ratio hold still while lor is up.
  assign phase_added = phase + {1'b0, mod, 16'd0};
  assign phase_once = phase_added >= {1'b0, ratio} ? phase_added - {1'b0, ratio} : phase_added;
  assign phase_next = phase_once >= {1'b0, ratio} ? phase_once - {1'b0, ratio} : phase_once;
  assign elapsed = {1'b0, phase_added >= {1'b0, ratio}} + {1'b0, phase_once >= {1'b0, ratio}};

  // flag and holdover
  always_ff @(negedge fbdiv or negedge rst_n)
    if (!rst_n) begin
      lor      <= 1'b0;
      holdover <= '0;
      phase    <= '0;
    end else if (!lor) begin
      holdover <= '0;
      phase    <= '0;
      if (!changed && stall == 4'(STALL_LIMIT - 1))
        lor <= 1'b1;
    end else begin
      if (!holdover_done) begin
        holdover <= holdover + {{(HOLD_BITS - 1){1'b0}}, elapsed};
        phase    <= phase_next;
      end
      if (holdover_done && ref_ok && permit)
        lor <= 1'b0;
    end

endmodule
