// Reset test of synth_ctrl, in which every output must be known from reset onwards

`timescale 1ns / 1ps

module reset_tb;

  localparam int OUTPUT_BITS = 71;

  logic        rst_n = 1'b1;
  logic        presetn = 1'b1;
  logic        ref_clk = 1'b0;
  logic        fbdiv = 1'b0;
  logic        pclk = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'h00;
  logic [31:0] pwdata = 32'h0;
  logic        rcslow = 1'b0;
  logic        vchi = 1'b0;
  logic        vclo = 1'b0;
  logic [11:0] cnt = 12'd0;

  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [5:0]  trim;
  logic [1:0]  range;
  logic [7:0]  cap;
  logic [2:0]  unit, half;
  logic [3:0]  mod;
  logic        tapen, preset, hold, selsyn, pd, cnten, cntclr;
  logic        locked, lol, lor, calfail;

  synth_ctrl dut (.*);

  // ref at 100 MHz, fbdiv near it with its own phase, PCLK at 40 MHz
  always #5 ref_clk = ~ref_clk;
  always #5.13 fbdiv = ~fbdiv;
  always #12.5 pclk = ~pclk;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  bit checking = 1'b0;

  assign outputs = {prdata, pready, pslverr, trim, range, cap, unit, half, mod,
                    tapen, preset, hold, selsyn, pd, cnten, cntclr,
                    locked, lol, lor, calfail};

  // names for the report, in the order of outputs, highest bit first
  string names [0:OUTPUT_BITS-1];

  initial begin
    int k;
    k = OUTPUT_BITS - 1;
    for (int i = 31; i >= 0; i--) names[k--] = $sformatf("prdata[%0d]", i);
    names[k--] = "pready";
    names[k--] = "pslverr";
    for (int i = 5; i >= 0; i--) names[k--] = $sformatf("trim[%0d]", i);
    for (int i = 1; i >= 0; i--) names[k--] = $sformatf("range[%0d]", i);
    for (int i = 7; i >= 0; i--) names[k--] = $sformatf("cap[%0d]", i);
    for (int i = 2; i >= 0; i--) names[k--] = $sformatf("unit[%0d]", i);
    for (int i = 2; i >= 0; i--) names[k--] = $sformatf("half[%0d]", i);
    for (int i = 3; i >= 0; i--) names[k--] = $sformatf("mod[%0d]", i);
    names[k--] = "tapen";
    names[k--] = "preset";
    names[k--] = "hold";
    names[k--] = "selsyn";
    names[k--] = "pd";
    names[k--] = "cnten";
    names[k--] = "cntclr";
    names[k--] = "locked";
    names[k--] = "lol";
    names[k--] = "lor";
    names[k--] = "calfail";
    if (k != -1)
      $fatal(1, "output names do not match the output vector");
  end

  // sampled every nanosecond once reset is asserted
  always #1
    if (checking)
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz)
          unknown[i] = 1'b1;

  task automatic apb_read(input logic [7:0] address);
    @(posedge pclk);
    #1;
    psel = 1'b1;
    pwrite = 1'b0;
    paddr = address;
    @(posedge pclk);
    #1 penable = 1'b1;
    @(posedge pclk);
    #1;
    psel = 1'b0;
    penable = 1'b0;
  endtask

  initial begin
    int count;

    #100;
    rst_n = 1'b0;
    presetn = 1'b0;
    #2 checking = 1'b1;
    #200;
    rst_n = 1'b1;
    presetn = 1'b1;
    #1000;

    // every register read back once
    for (int address = 0; address <= 32; address += 4)
      apb_read(8'(address));
    #500;
    checking = 1'b0;

    count = 0;
    for (int i = OUTPUT_BITS - 1; i >= 0; i--)
      if (unknown[i]) begin
        count++;
        $display("unknown %s", names[i]);
      end
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
