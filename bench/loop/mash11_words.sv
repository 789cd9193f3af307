// Bench wrapper: runs the product's MASH 1-1 on a reference with fixed edges
// and prints every change of its modulus word, for the loop benches' decks.
// The modulator is clocked by ref alone, so its words and their times follow
// from ref's edges and the reset release, which the bench knows in advance.

`timescale 1ps / 1ps

module mash11_words #(
    parameter int N_INT = 10,
    parameter int FRAC = 16'h4000,
    parameter int DITHER = 0,
    parameter longint PERIOD = 10000,      // ps between rising edges of ref
    parameter longint FIRST_RISE = 2000,   // ps, first rising edge after t = 0
    parameter longint HIGH = 5000,         // ps from a rising to the next falling edge
    parameter longint RELEASE = 35000,     // ps, rst_n rises
    parameter longint STOP = 600000        // ps, end of the run
);

  logic ref_clk;
  logic rst_n;
  logic [3:0] mod;

  mash11 core (
      .clk      (ref_clk),
      .rst_n    (rst_n),
      .n_int    (4'(N_INT)),
      .frac     (16'(FRAC)),
      .dither_en(DITHER != 0),
      .mod      (mod)
  );

  // The bench looks for this line to know which settings the image holds.
  initial $display("mash11_words n_int=%0d frac=%0d dither=%0d", N_INT, FRAC, DITHER != 0);

  // ref runs from before t = 0: the period before FIRST_RISE may still be high.
  initial begin
    longint rise;
    ref_clk = (FIRST_RISE - PERIOD + HIGH) > 0;
    if (ref_clk) begin
      #(FIRST_RISE - PERIOD + HIGH);
      ref_clk = 1'b0;
    end
    for (rise = FIRST_RISE; rise <= STOP; rise += PERIOD) begin
      #(rise - $time);
      ref_clk = 1'b1;
      #(HIGH);
      ref_clk = 1'b0;
    end
    if ($time < STOP) #(STOP - $time);
    #1;
    $display("end %0t", $time);
    $finish;
  end

  // rst_n is unknown until 1 ps, so the asynchronous reset sees a falling edge.
  initial begin
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    if (RELEASE <= STOP) begin
      #(RELEASE - 1) rst_n = 1'b1;
    end
  end

  always @(mod) $display("mod %0t %0d", $time, mod);

endmodule
