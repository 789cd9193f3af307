// Second-order MASH 1-1 modulator for the fractional divide ratio.
// Two 16-bit accumulators run on the rising edge of ref, and their carries
// combine into y = c1 + c2 - c2[n-1], which swings from -1 to +2 and averages
// frac/65536. The divider gets mod = n_int + y, registered on the falling edge
// so it is stable when the divider retimes it.

`timescale 1ns / 1ps

module mash11 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  n_int,
    input  logic [15:0] frac,
    input  logic        dither_en,
    output logic [3:0]  mod
);

  localparam logic [15:0] LFSR_SEED = 16'hACE1;

  // mod cannot load n_int asynchronously, so reset parks it at the middle ratio
  localparam logic [3:0] MOD_RESET = 4'd10;

  logic [15:0] acc1, acc2;
  logic [15:0] frac_last;
  logic        seeded;
  logic        carry2_last;
  logic signed [2:0] y;
  logic [15:0] lfsr;

  logic [16:0] sum1, sum2;
  logic        dither;
  logic        reseed;

  // dither source, x^16 + x^14 + x^13 + x^11 + 1
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      lfsr <= LFSR_SEED;
    else
      lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
  end

  assign dither = dither_en & lfsr[15];

  // accumulators
  assign sum1 = {1'b0, acc1} + {1'b0, frac} + {16'd0, dither};
  assign sum2 = {1'b0, acc2} + {1'b0, sum1[15:0]};

  // A new fraction restarts from the alpha/2 seed, whatever order the
  // register bytes arrived in, so 0x4000 always gives the period-4 pattern.
  assign reseed = !seeded || (frac != frac_last);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1        <= '0;
      acc2        <= '0;
      frac_last   <= '0;
      seeded      <= 1'b0;
      carry2_last <= 1'b0;
      y           <= '0;
    end else if (reseed) begin
      acc1        <= frac >> 1;
      acc2        <= '0;
      frac_last   <= frac;
      seeded      <= 1'b1;
      carry2_last <= 1'b0;
      y           <= '0;
    end else begin
      acc1        <= sum1[15:0];
      acc2        <= sum2[15:0];
      carry2_last <= sum2[16];
      y           <= $signed({2'b00, sum1[16]}) + $signed({2'b00, sum2[16]})
                     - $signed({2'b00, carry2_last});
    end
  end

  // modulus word
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      mod <= MOD_RESET;
    else
      mod <= n_int + {y[2], y};
  end

endmodule
