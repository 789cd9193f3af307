// Reset synchronizer, asserted at once and released on the second clock edge

`timescale 1ns / 1ps

module reset_sync #(
    parameter bit FALLING = 1'b0
) (
    input  logic clk,
    input  logic arst_n,
    output logic rst_n
);

  logic stage;

  if (FALLING) begin : g_fall
    always_ff @(negedge clk or negedge arst_n)
      if (!arst_n)
        {rst_n, stage} <= 2'b00;
      else
        {rst_n, stage} <= {stage, 1'b1};
  end else begin : g_rise
    always_ff @(posedge clk or negedge arst_n)
      if (!arst_n)
        {rst_n, stage} <= 2'b00;
      else
        {rst_n, stage} <= {stage, 1'b1};
  end

endmodule
