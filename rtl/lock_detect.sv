// Lock detector in the ref domain. It reads the fbdiv domain's Gray count
// (already sampled on the falling edge of ref), takes the number of fbdiv
// edges in each 32-period window and adds up the error against 32. A window
// pair that straddles an fbdiv edge gives +1 and -1, so only an accumulated
// error of two counts is a slip. In lock the accumulated error keeps to two
// neighbouring values, so lock is declared after four windows in a row whose
// errors span at most one count.

`timescale 1ns / 1ps

module lock_detect #(
    parameter int WIDTH = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             run,
    input  logic [WIDTH-1:0] fb_gray,
    output logic             locked,
    output logic             slip
);

  localparam int WINDOW = 32;
  localparam int WINDOWS_TO_LOCK = 4;

  logic [WIDTH-1:0] fb_binary;
  logic [WIDTH-1:0] fb_count;
  logic [WIDTH-1:0] fb_start;
  logic [WIDTH-1:0] in_window;
  logic [4:0]       period;
  logic [2:0]       good_windows;
  logic signed [WIDTH+1:0] error;
  logic signed [WIDTH+1:0] error_next;
  logic signed [1:0] error_low;
  logic signed [1:0] error_high;
  logic signed [1:0] low_next;
  logic signed [1:0] high_next;
  logic             window_end;
  logic             error_large;
  logic             spread_large;

  // Gray to binary
  for (genvar i = 0; i < WIDTH; i++) begin : g_binary
    assign fb_binary[i] = ^fb_gray[WIDTH-1:i];
  end

  assign in_window = fb_count - fb_start;
  assign window_end = period == 5'(WINDOW - 1);
  assign error_next = error + $signed({2'b00, in_window}) - (WIDTH + 2)'(WINDOW);
  assign error_large = error_next > 1 || error_next < -1;
  assign low_next = error_next < (WIDTH + 2)'(error_low) ? 2'(error_next) : error_low;
  assign high_next = error_next > (WIDTH + 2)'(error_high) ? 2'(error_next) : error_high;
  assign spread_large = high_next == 2'sd1 && low_next == -2'sd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fb_count     <= '0;
      fb_start     <= '0;
      period       <= '0;
      good_windows <= '0;
      error        <= '0;
      error_low    <= '0;
      error_high   <= '0;
      locked       <= 1'b0;
      slip         <= 1'b0;
    end else begin
      fb_count <= fb_binary;
      slip     <= 1'b0;

      if (!run) begin
        fb_start     <= fb_count;
        period       <= '0;
        good_windows <= '0;
        error        <= '0;
        error_low    <= '0;
        error_high   <= '0;
        locked       <= 1'b0;
      end else begin
        period <= period + 1'b1;
        if (window_end) begin
          fb_start <= fb_count;
          if (error_large || (!locked && spread_large)) begin
            error        <= '0;
            error_low    <= '0;
            error_high   <= '0;
            good_windows <= '0;
            locked       <= 1'b0;
            slip         <= locked;
          end else begin
            error      <= error_next;
            error_low  <= low_next;
            error_high <= high_next;
            if (good_windows != 3'(WINDOWS_TO_LOCK))
              good_windows <= good_windows + 1'b1;
            if (good_windows == 3'(WINDOWS_TO_LOCK - 1))
              locked <= 1'b1;
          end
        end
      end
    end

endmodule
