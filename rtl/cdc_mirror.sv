// Copies a word into another clock domain whenever it changes. A toggle
// request and its returned acknowledge guard a held copy, so the reader only
// ever takes a word that has been stable for two of its own clock cycles.
// The held copy and the take strobe are also given to the reader, which may
// compare the incoming word with the present one in flops enabled by the take.

`timescale 1ns / 1ps

module cdc_mirror #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic [WIDTH-1:0] src_data,
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_data,
    output logic [WIDTH-1:0] dst_next,
    output logic             dst_take
);

  logic [WIDTH-1:0] held;
  logic             request;
  logic             acknowledge;
  logic             acknowledge_seen;
  logic             request_seen;

  // source side
  sync_bits ack_sync (
      .clk  (src_clk),
      .rst_n(src_rst_n),
      .d    (acknowledge),
      .q    (acknowledge_seen)
  );

  always_ff @(posedge src_clk or negedge src_rst_n)
    if (!src_rst_n) begin
      held    <= RESET_VALUE;
      request <= 1'b0;
    end else if (request == acknowledge_seen && src_data != held) begin
      held    <= src_data;
      request <= ~request;
    end

  // destination side
  assign dst_next = held;
  assign dst_take = request_seen != acknowledge;

  sync_bits req_sync (
      .clk  (dst_clk),
      .rst_n(dst_rst_n),
      .d    (request),
      .q    (request_seen)
  );

  always_ff @(posedge dst_clk or negedge dst_rst_n)
    if (!dst_rst_n) begin
      dst_data    <= RESET_VALUE;
      acknowledge <= 1'b0;
    end else if (dst_take) begin
      dst_data    <= held;
      acknowledge <= request_seen;
    end

endmodule
