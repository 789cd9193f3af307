// Control logic of the synthesizer. The sequencer, modulator and lock
// detector run on ref (the duty-corrected reference), the loss-of-reference
// monitor on the divider output fbdiv, and the registers on PCLK. Loss of
// reference freezes the ref domain through an asynchronous set, because ref
// gives no edge to act on then, and the monitor drives hold itself.

`timescale 1ns / 1ps

module synth_ctrl (
    input  logic        rst_n,
    input  logic        ref_clk,
    input  logic        fbdiv,

    // APB3
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // analog core
    input  logic        rcslow,
    input  logic        vchi,
    input  logic        vclo,
    input  logic [11:0] cnt,
    output logic [5:0]  trim,
    output logic [1:0]  range,
    output logic [7:0]  cap,
    output logic [2:0]  unit,
    output logic [2:0]  half,
    output logic [3:0]  mod,
    output logic        tapen,
    output logic        preset,
    output logic        hold,
    output logic        selsyn,
    output logic        pd,
    output logic        cnten,
    output logic        cntclr,

    // status pins
    output logic        locked,
    output logic        lol,
    output logic        lor,
    output logic        calfail
);

  localparam int FB_BITS = 8;
  localparam int CONFIG_BITS = 35;
  localparam int STATUS_BITS = 35;
  localparam logic [3:0] MOD_RESET = 4'd10;

  // resets, one synchronizer per clock and edge
  logic ref_rst_n, fb_rst_n, fb_fall_rst_n, apb_rst_n;
  logic thaw, frozen;
  logic lor_fb;

  reset_sync ref_reset (.clk(ref_clk), .arst_n(rst_n), .rst_n(ref_rst_n));
  reset_sync fb_reset (.clk(fbdiv), .arst_n(rst_n), .rst_n(fb_rst_n));
  reset_sync #(.FALLING(1'b1)) fb_fall_reset (.clk(fbdiv), .arst_n(rst_n), .rst_n(fb_fall_rst_n));
  reset_sync apb_reset (.clk(pclk), .arst_n(rst_n & presetn), .rst_n(apb_rst_n));

  // Loss of reference sets frozen at once and clears it on the second ref
  // edge after lor falls. lor rises only after eight fbdiv cycles without a
  // ref edge, so the set never races a ref edge.
  reset_sync freeze_sync (.clk(ref_clk), .arst_n(rst_n & !lor_fb), .rst_n(thaw));
  assign frozen = !thaw;

  // registers
  logic        enable_p, dither_p, restart_allow_p, centre_only_p, outsel_p;
  logic [3:0]  n_int_p;
  logic [15:0] frac_p;
  logic        band_override_p;
  logic [1:0]  range_override_p;
  logic [7:0]  cap_override_p;
  logic [STATUS_BITS-1:0] status_p;
  logic [1:0]  monitor_p;

  synth_apb registers (
      .pclk          (pclk),
      .rst_n         (apb_rst_n),
      .psel          (psel),
      .penable       (penable),
      .pwrite        (pwrite),
      .paddr         (paddr),
      .pwdata        (pwdata),
      .prdata        (prdata),
      .pslverr       (pslverr),
      .enable        (enable_p),
      .dither        (dither_p),
      .restart_allow (restart_allow_p),
      .centre_only   (centre_only_p),
      .outsel        (outsel_p),
      .n_int         (n_int_p),
      .frac          (frac_p),
      .band_override (band_override_p),
      .range_override(range_override_p),
      .cap_override  (cap_override_p),
      .locked        (status_p[30] && !monitor_p[1]),
      .lol           (status_p[29]),
      .lor           (monitor_p[1]),
      .calfail       (status_p[28]),
      .ref_ok        (monitor_p[0]),
      .state         (status_p[34:31]),
      .trim          (status_p[27:22]),
      .range         (status_p[21:20]),
      .cap           (status_p[19:12]),
      .last_count    (status_p[11:0])
  );

  assign pready = 1'b1;

  // settings into ref
  logic        enable_r, dither_r, centre_only_r, outsel_r;
  logic [3:0]  n_int_r;
  logic [15:0] frac_r;
  logic        band_override_r;
  logic [1:0]  range_override_r;
  logic [7:0]  cap_override_r;
  logic [CONFIG_BITS-1:0] config_next;
  logic        config_take;

  cdc_mirror #(
      .WIDTH      (CONFIG_BITS),
      .RESET_VALUE({4'b0000, 1'b0, 2'd0, 8'd128, 4'd10, 16'd0})
  ) config_mirror (
      .src_clk  (pclk),
      .src_rst_n(apb_rst_n),
      .src_data ({enable_p, dither_p, centre_only_p, outsel_p, band_override_p,
                  range_override_p, cap_override_p, n_int_p, frac_p}),
      .dst_clk  (ref_clk),
      .dst_rst_n(ref_rst_n),
      .dst_data ({enable_r, dither_r, centre_only_r, outsel_r, band_override_r,
                  range_override_r, cap_override_r, n_int_r, frac_r}),
      .dst_next (config_next),
      .dst_take (config_take)
  );

  // ratio
  // The registers refuse a ratio outside 8 to 12, so no clamp is needed here.
  localparam logic [19:0] RATIO_RESET = {4'd10, 16'd0};

  logic [19:0] ratio;
  logic [19:0] ratio_last;
  logic [19:0] ratio_word;
  logic [19:0] ratio_out;

  assign ratio = {n_int_r, frac_r};

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      ratio_last <= RATIO_RESET;
    else
      ratio_last <= ratio;

  // modulator
  // mash11 reseeds on the edge after a new fraction reaches it, so its integer
  // part is fed one edge later, from ratio_last. The first word with the new
  // N_int is then also the first word of the new sequence.
  logic [3:0] mash_mod;

  mash11 modulator (
      .clk      (ref_clk),
      .rst_n    (ref_rst_n),
      .n_int    (ratio_last[19:16]),
      .frac     (frac_r),
      .dither_en(dither_r),
      .mod      (mash_mod)
  );

  // ratio of mash11's present word
  always_ff @(negedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      ratio_word <= RATIO_RESET;
    else
      ratio_word <= ratio_last;

  // modulus, unit length and divider high time
  // All three are registered on one falling edge from one word, so a new
  // ratio reaches the divider and the delay line in the same reference period.
  // mash11's word is registered once more here so that it freezes with the
  // codes.
  always_ff @(negedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      mod       <= MOD_RESET;
      unit      <= 3'd2;
      half      <= 3'd5;
      ratio_out <= RATIO_RESET;
    end else if (!frozen) begin
      mod       <= mash_mod;
      unit      <= 3'(ratio_word[19:16] + {3'd0, ratio_word[15]} - 4'd8);
      half      <= 3'((ratio_word + 20'h10000) >> 17);
      ratio_out <= ratio_word;
    end

  // lock detection
  logic [FB_BITS-1:0] fb_gray, fb_gray_r;
  logic lock_run, lock_seen, slip;

  gray_counter #(.WIDTH(FB_BITS)) fb_counter (.clk(fbdiv), .rst_n(fb_rst_n), .gray(fb_gray));

  sync_bits #(.WIDTH(FB_BITS), .FALLING(1'b1)) fb_sync (
      .clk  (ref_clk),
      .rst_n(ref_rst_n),
      .d    (fb_gray),
      .q    (fb_gray_r)
  );

  lock_detect #(.WIDTH(FB_BITS)) lock_detector (
      .clk    (ref_clk),
      .rst_n  (ref_rst_n),
      .run    (lock_run && !frozen),
      .fb_gray(fb_gray_r),
      .locked (lock_seen),
      .slip   (slip)
  );

  // sequencer
  logic        seq_locked, seq_cnten, seq_cntclr, synth_valid;
  logic [3:0]  state;
  logic [11:0] last_count;

  synth_seq sequencer (
      .clk           (ref_clk),
      .rst_n         (ref_rst_n),
      .frozen        (frozen),
      .enable        (enable_r),
      .centre_only   (centre_only_r),
      .band_override (band_override_r),
      .range_override(range_override_r),
      .cap_override  (cap_override_r),
      .ratio         (ratio),
      .ratio_next    (config_next[19:0]),
      .ratio_take    (config_take),
      .rcslow        (rcslow),
      .vchi          (vchi),
      .vclo          (vclo),
      .cnt           (cnt),
      .trim          (trim),
      .range         (range),
      .cap           (cap),
      .preset        (preset),
      .tapen         (tapen),
      .pd            (pd),
      .cnten         (seq_cnten),
      .cntclr        (seq_cntclr),
      .lock_seen     (lock_seen),
      .slip          (slip),
      .lock_run      (lock_run),
      .locked        (seq_locked),
      .lol           (lol),
      .calfail       (calfail),
      .synth_valid   (synth_valid),
      .state         (state),
      .last_count    (last_count)
  );

  // The counter stops and clears as soon as the reference is lost.
  assign cnten = seq_cnten && !frozen;
  assign cntclr = seq_cntclr || frozen;
  assign locked = seq_locked && !frozen;

  // output select, the reference during every search
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      selsyn <= 1'b0;
    else
      selsyn <= outsel_r && synth_valid;

  // status into PCLK
  cdc_mirror #(
      .WIDTH      (STATUS_BITS),
      .RESET_VALUE({4'd0, 3'b000, 6'd32, 2'd1, 8'd128, 12'd0})
  ) status_mirror (
      .src_clk  (ref_clk),
      .src_rst_n(ref_rst_n),
      .src_data ({state, seq_locked, lol, calfail, trim, range, cap, last_count}),
      .dst_clk  (pclk),
      .dst_rst_n(apb_rst_n),
      .dst_data (status_p),
      .dst_next (),
      .dst_take ()
  );

  // loss of reference
  logic [1:0] ref_gray;
  logic       selsyn_fb, restart_allow_fb;
  logic       ref_ok_fb;

  gray_counter #(.WIDTH(2)) ref_counter (.clk(ref_clk), .rst_n(ref_rst_n), .gray(ref_gray));

  sync_bits #(.WIDTH(2), .FALLING(1'b1)) permit_sync (
      .clk  (fbdiv),
      .rst_n(fb_fall_rst_n),
      .d    ({selsyn, restart_allow_p}),
      .q    ({selsyn_fb, restart_allow_fb})
  );

  ref_monitor monitor (
      .fbdiv   (fbdiv),
      .rst_n   (fb_fall_rst_n),
      .ref_gray(ref_gray),
      .mod     (mod),
      .ratio   (ratio_out),
      .permit  (!selsyn_fb || restart_allow_fb),
      .lor     (lor_fb),
      .ref_ok  (ref_ok_fb)
  );

  assign lor = lor_fb;
  assign hold = lor_fb;

  sync_bits #(.WIDTH(2)) monitor_sync (
      .clk  (pclk),
      .rst_n(apb_rst_n),
      .d    ({lor_fb, ref_ok_fb}),
      .q    (monitor_p)
  );

endmodule
