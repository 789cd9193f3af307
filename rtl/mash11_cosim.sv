// Top level for ngspice's d_cosim, which maps one input and one output vector

`timescale 1ns / 1ps

module mash11_cosim #(
    parameter int N_INT = 10,
    parameter int FRAC = 16'h4000,
    parameter int DITHER = 0
) (
    input  logic [1:0] inputs,
    output logic [3:0] mod
);

  // The bench looks for this line to know that Icarus loaded this image.
  initial $display("mash11_cosim n_int=%0d frac=%0d dither=%0d", N_INT, FRAC, DITHER != 0);

  // inputs[1] is ref, inputs[0] is rst_n
  mash11 core (
      .clk      (inputs[1]),
      .rst_n    (inputs[0]),
      .n_int    (4'(N_INT)),
      .frac     (16'(FRAC)),
      .dither_en(DITHER != 0),
      .mod      (mod)
  );

endmodule
