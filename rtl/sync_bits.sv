// Two-flop synchronizer for single bits or a Gray-coded word

`timescale 1ns / 1ps

module sync_bits #(
    parameter int WIDTH = 1,
    parameter bit FALLING = 1'b0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] stage;

  if (FALLING) begin : g_fall
    always_ff @(negedge clk or negedge rst_n)
      if (!rst_n) begin
        stage <= '0;
        q     <= '0;
      end else begin
        stage <= d;
        q     <= stage;
      end
  end else begin : g_rise
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        stage <= '0;
        q     <= '0;
      end else begin
        stage <= d;
        q     <= stage;
      end
  end

endmodule
