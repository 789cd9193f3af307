// Known-answer bench for mash11, read by tests/test_mash11.py

`timescale 1ns / 1ps

module mash11_tb;

  localparam int LONG_CYCLES = 1 << 17;
  localparam int WINDOW = 32;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [3:0]  n_int = 4'd10;
  logic [15:0] frac = 16'h4000;
  logic        dither_en = 1'b0;
  logic [3:0]  mod;

  mash11 dut (.*);

  always #5 clk = ~clk;

  // mod may only move on a falling edge of clk
  realtime last_fall = -1.0;
  int mod_changes = 0;
  int mod_off_edge = 0;
  int mod_unknown = 0;
  bit reset_seen = 1'b0;

  always @(negedge clk) last_fall = $realtime;

  always @(mod) begin
    if (reset_seen && $isunknown(mod))
      mod_unknown++;
    if (rst_n === 1'b1) begin
      mod_changes++;
      if ($realtime != last_fall)
        mod_off_edge++;
    end
  end

  always @(posedge clk)
    if (reset_seen && $isunknown(mod))
      mod_unknown++;

  // sampled y, one value per rising edge
  int samples [0:WINDOW-1];
  int reference [0:WINDOW-1];

  function automatic int y_now();
    return int'(mod) - int'(n_int);
  endfunction

  task automatic skip(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic collect();
    for (int i = 0; i < WINDOW; i++) begin
      @(posedge clk);
      samples[i] = y_now();
    end
  endtask

  // smallest p with samples[i] == samples[i + p] over the window, else 0
  function automatic int period();
    bit repeats;
    for (int p = 1; p <= WINDOW / 2; p++) begin
      repeats = 1'b1;
      for (int i = 0; i + p < WINDOW; i++)
        if (samples[i] != samples[i + p])
          repeats = 1'b0;
      if (repeats)
        return p;
    end
    return 0;
  endfunction

  function automatic int window_sum(input int count);
    int total = 0;
    for (int i = 0; i < count; i++)
      total += samples[i];
    return total;
  endfunction

  function automatic int matches_reference();
    for (int i = 0; i < WINDOW; i++)
      if (samples[i] != reference[i])
        return 0;
    return 1;
  endfunction

  task automatic print_sequence(input string name);
    $write("%s", name);
    for (int i = 0; i < 8; i++)
      $write(" %0d", samples[i]);
    $write("\n");
  endtask

  // register write between edges, as the register block would
  task automatic write_frac(input logic [15:0] value);
    @(negedge clk);
    #1 frac = value;
  endtask

  // Both accumulators return to their starting state after 2^17 >> k steps,
  // where 2^k is the largest power of two dividing frac.
  function automatic int whole_period(input logic [15:0] value);
    int cycles;
    cycles = LONG_CYCLES;
    if (value == 0)
      return 1;
    for (int k = 0; k < 16 && !value[k]; k++)
      cycles = cycles / 2;
    return cycles;
  endfunction

  task long_run(input logic [15:0] value, input bit dither, input int cycles);
    int total, lowest, highest, breaks, y;
    int history [0:3];
    dither_en = dither;
    write_frac(value);
    skip(3);
    total = 0;
    lowest = 99;
    highest = -99;
    breaks = 0;
    for (int k = 0; k < cycles; k++) begin
      @(posedge clk);
      y = int'(mod) - int'(n_int);
      total += y;
      if (y < lowest) lowest = y;
      if (y > highest) highest = y;
      if (k >= 4 && y != history[k % 4])
        breaks++;
      history[k % 4] = y;
    end
    $display("long frac=%0d dither=%0d cycles=%0d sum=%0d min=%0d max=%0d breaks=%0d",
             value, dither, cycles, total, lowest, highest, breaks);
    dither_en = 1'b0;
  endtask

  int seed = 20261;
  logic [15:0] random_frac;
  logic [15:0] fixed_fracs [0:5] = '{16'h0000, 16'h4000, 16'h8000, 16'h0001, 16'hFFFF, 16'h0C00};

  initial begin
    #2 rst_n = 1'b0;
    reset_seen = 1'b1;
    skip(3);

    // alpha/2 seed after reset
    @(negedge clk);
    #1 rst_n = 1'b1;
    skip(3);
    collect();
    for (int i = 0; i < WINDOW; i++)
      reference[i] = samples[i];
    print_sequence("seeded_sequence");
    $display("seeded_period %0d", period());
    $display("seeded_sum %0d", window_sum(period()));

    // zero state, deposited behind the design's back
    @(negedge clk);
    #1;
    force dut.acc1 = '0;
    force dut.acc2 = '0;
    force dut.carry2_last = 1'b0;
    #1;
    release dut.acc1;
    release dut.acc2;
    release dut.carry2_last;
    skip(2);
    collect();
    print_sequence("zero_sequence");
    $display("zero_period %0d", period());
    $display("zero_sum %0d", window_sum(period()));

    // new fraction mid-run
    write_frac(16'h1234);
    skip(40);
    write_frac(16'h4000);
    skip(3);
    collect();
    $display("reseed_period %0d", period());
    $display("reseed_match %0d", matches_reference());

    // bytes written high first, then low first
    write_frac(16'h1234);
    skip(40);
    write_frac(16'h4034);
    skip(3);
    write_frac(16'h4000);
    skip(3);
    collect();
    $display("high_first_match %0d", matches_reference());

    write_frac(16'h1234);
    skip(40);
    write_frac(16'h1200);
    skip(3);
    write_frac(16'h4000);
    skip(3);
    collect();
    $display("low_first_match %0d", matches_reference());

    // n_int change leaves the accumulators alone
    @(negedge clk);
    #1 n_int = 4'd8;
    skip(4);
    collect();
    $display("nint_change_match %0d", matches_reference());
    @(negedge clk);
    #1 n_int = 4'd10;

    // whole periods
    foreach (fixed_fracs[i])
      long_run(fixed_fracs[i], 1'b0, whole_period(fixed_fracs[i]));
    repeat (3) begin
      random_frac = $random(seed);
      long_run(random_frac, 1'b0, whole_period(random_frac));
    end
    long_run(16'h4000, 1'b1, LONG_CYCLES);

    $display("mod_changes %0d", mod_changes);
    $display("mod_off_edge %0d", mod_off_edge);
    $display("mod_unknown %0d", mod_unknown);
    $display("done");
    $finish;
  end

  // about 0.8 M cycles are needed
  initial begin
    #20_000_000;
    $display("timeout");
    $fatal(1, "mash11_tb did not finish");
  end

endmodule
