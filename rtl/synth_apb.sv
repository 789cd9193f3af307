// APB3 register block on PCLK. Every access completes at once with PREADY
// high, and unmapped addresses read as zero. A write that would put the ratio
// outside 8 to 12 answers PSLVERR and leaves every register as it was.

`timescale 1ns / 1ps

module synth_apb (
    input  logic        pclk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pslverr,

    // settings
    output logic        enable,
    output logic        dither,
    output logic        restart_allow,
    output logic        centre_only,
    output logic        outsel,
    output logic [3:0]  n_int,
    output logic [15:0] frac,
    output logic        band_override,
    output logic [1:0]  range_override,
    output logic [7:0]  cap_override,

    // synchronized status
    input  logic        locked,
    input  logic        lol,
    input  logic        lor,
    input  logic        calfail,
    input  logic        ref_ok,
    input  logic [3:0]  state,
    input  logic [5:0]  trim,
    input  logic [1:0]  range,
    input  logic [7:0]  cap,
    input  logic [11:0] last_count
);

  localparam logic [5:0] CONTROL  = 6'h00;
  localparam logic [5:0] NINT     = 6'h01;
  localparam logic [5:0] FRACTION = 6'h02;
  localparam logic [5:0] STATUS   = 6'h03;
  localparam logic [5:0] BAND     = 6'h04;
  localparam logic [5:0] TRIMCODE = 6'h05;
  localparam logic [5:0] BANDCODE = 6'h06;
  localparam logic [5:0] COUNT    = 6'h07;
  localparam logic [5:0] RATIO    = 6'h08;

  localparam logic [3:0] N_MIN = 4'd8;
  localparam logic [3:0] N_MAX = 4'd12;

  logic [5:0] word;
  logic       write;
  logic       nint_bad, fraction_bad, ratio_bad;
  logic       refused;

  assign word = paddr[7:2];
  assign write = psel && penable && pwrite;

  // range checks
  // NINT and FRACTION are each judged against the other's present value.
  // Bits above a field count as part of its value, so 0x1A is not taken as 10.
  assign nint_bad = pwdata < 32'(N_MIN) || pwdata > 32'(N_MAX)
                    || (pwdata[3:0] == N_MAX && frac != '0);
  assign fraction_bad = pwdata[31:16] != '0 || (n_int == N_MAX && pwdata[15:0] != '0);
  assign ratio_bad = pwdata[31:20] != '0 || pwdata[19:16] < N_MIN || pwdata[19:16] > N_MAX
                     || (pwdata[19:16] == N_MAX && pwdata[15:0] != '0);

  always_comb
    case (word)
      NINT:     refused = write && nint_bad;
      FRACTION: refused = write && fraction_bad;
      RATIO:    refused = write && ratio_bad;
      default:  refused = 1'b0;
    endcase

  assign pslverr = refused;

  // writes
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      enable         <= 1'b0;
      dither         <= 1'b0;
      restart_allow  <= 1'b0;
      centre_only    <= 1'b0;
      outsel         <= 1'b0;
      n_int          <= 4'd10;
      frac           <= '0;
      band_override  <= 1'b0;
      range_override <= '0;
      cap_override   <= 8'd128;
    end else if (write && !refused) begin
      case (word)
        CONTROL:
          {outsel, centre_only, restart_allow, dither, enable} <= pwdata[4:0];
        NINT:
          n_int <= pwdata[3:0];
        FRACTION:
          frac <= pwdata[15:0];
        RATIO:
          {n_int, frac} <= pwdata[19:0];
        BAND: begin
          cap_override   <= pwdata[7:0];
          range_override <= pwdata[9:8];
          band_override  <= pwdata[16];
        end
        default: ;
      endcase
    end

  // reads
  always_comb begin
    prdata = '0;
    case (word)
      CONTROL:  prdata[4:0] = {outsel, centre_only, restart_allow, dither, enable};
      NINT:     prdata[3:0] = n_int;
      FRACTION: prdata[15:0] = frac;
      STATUS:   prdata[11:0] = {state, 3'b000, ref_ok, calfail, lor, lol, locked};
      BAND:     prdata[16:0] = {band_override, 6'd0, range_override, cap_override};
      TRIMCODE: prdata[5:0] = trim;
      BANDCODE: prdata[9:0] = {range, cap};
      COUNT:    prdata[11:0] = last_count;
      RATIO:    prdata[19:0] = {n_int, frac};
      default:  prdata = '0;
    endcase
  end

  // the low address bits are not decoded
  logic unused;
  assign unused = ^paddr[1:0];

endmodule
