// Directed bench of synth_ctrl with stand-ins for the analog core (+case=NAME)

`timescale 1ns / 1fs

module synth_ctrl_tb;

  localparam real REF_PERIOD = 10.0;
  localparam real REACH = 0.02;
  localparam real WINDOW = 0.006;

  // ports
  logic        rst_n = 1'b1;
  logic        ref_clk = 1'b0;
  logic        fbdiv = 1'b0;
  logic        pclk = 1'b0;
  logic        presetn = 1'b1;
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

  // bench settings
  string case_name = "";
  int    n_int = 10;
  int    frac = 16'h4000;
  int    dither = 0;
  real   tau = 1.0;
  int    stuck = -1;
  real   band_scale = 1.0;
  int    never_lock = 0;
  real   offset = 2.0;
  real   phase_step = 0.0;
  int    override_range = 0;
  int    override_cap = 0;
  int    drop_state = 3;
  int    drop_level = 0;
  real   drop_us = 3.0;
  int    seed = 7;
  int    new_nint = 8;
  int    new_frac = 16'h8000;
  int    write_mode = 0;
  int    low_every = 0;
  int    high_every = 0;
  bit    pattern_on = 1'b0;

  function automatic real ratio();
    return n_int + frac / 65536.0 + (dither ? 1.0 / 131072.0 : 0.0);
  endfunction

  function automatic real target_ghz();
    return ratio() / REF_PERIOD;
  endfunction

  function automatic real band_ghz(input int band_range, input int code);
    real top;
    case (band_range)
      0: top = 1.06;
      1: top = 1.34;
      2: top = 1.55;
      default: top = 1.75;
    endcase
    return band_scale * top / (1.0 + 1.2 * code / 255.0);
  endfunction

  // reference, stopped at a chosen level
  bit    ref_running = 1'b1;
  logic  ref_stop_level = 1'b0;
  realtime last_ref_edge = 0.0;
  realtime last_ref_rise = 0.0;

  initial begin
    forever begin
      if (ref_running) begin
        ref_clk = 1'b1;
        #(REF_PERIOD / 2) ref_clk = 1'b0;
        #(REF_PERIOD / 2);
      end else begin
        ref_clk = ref_stop_level;
        #1;
      end
    end
  end

  always @(ref_clk) last_ref_edge = $realtime;
  always @(posedge ref_clk) last_ref_rise = $realtime;

  always #12.5 pclk = ~pclk;

  // replica comparator, read at the end of ph1
  always @(negedge ref_clk) begin
    #0.2;
    if (stuck >= 0)
      rcslow = stuck[0];
    else
      rcslow = tau * (0.60 + 1.10 * trim / 63.0) > 1.0;
  end

  // oscillator
  // It runs at the band's frequency while the loop is open. Once the loop
  // closes on a band within REACH of the target it runs at exactly N times
  // ref, at a phase the bench chooses, as an ideal loop would.
  bit  closed;
  bit  reached;
  real osc_ghz = 1.0;
  real deviation;

  always @* closed = !preset && !hold && !pd;

  task automatic update_band();
    deviation = target_ghz() / band_ghz(range, cap) - 1.0;
    reached = !never_lock && deviation <= REACH && deviation >= -REACH;
  endtask

  // window comparators on vctrl
  // With pattern_on they show a fixed ripple instead, vclo high in one
  // period of every low_every and vchi in one of every high_every, half a
  // pattern later and never in the same period.
  int pattern_count = 0;

  always @(negedge ref_clk) begin
    #0.3;
    update_band();
    if (pattern_on) begin
      pattern_count++;
      vclo = low_every > 0 && pattern_count % low_every == 0;
      vchi = !vclo && high_every > 0 && pattern_count % high_every == high_every / 2;
    end else begin
      vchi = closed && reached && deviation > WINDOW;
      vclo = closed && reached && deviation < -WINDOW;
    end
  end

  // modulus words, one per reference period, for the divider while in lock
  int words[$];
  int underflows = 0;

  always @(negedge ref_clk) begin
    #0.1;
    words.push_back(mod);
  end

  // divider
  // In lock it loads every modulus word exactly once and in order, as the
  // retimed divider does. With the loop open it divides by the mean ratio,
  // and in holdover by the frozen word.
  bit  ideal = 1'b0;
  real next_rise = 0.0;
  real osc_period;
  real divide;
  int  dropped;

  initial begin
    forever begin
      if (pd !== 1'b0) begin
        ideal = 1'b0;
        fbdiv = 1'b0;
        wait (pd === 1'b0);
        next_rise = $realtime + 1.0;
      end

      // frequency for this period
      update_band();
      if (hold) begin
        // holdover keeps frequency and phase
      end else if (closed && reached) begin
        if (!ideal) begin
          // closing, fbdiv from the next ref edge plus the bench's offset
          ideal = 1'b1;
          next_rise = last_ref_rise;
          while (next_rise + offset < $realtime + 0.5)
            next_rise += REF_PERIOD;
          next_rise += offset;
          words.delete();
          words.push_back(mod);
          words.push_back(mod);
        end
        osc_ghz = target_ghz();
      end else begin
        ideal = 1'b0;
        osc_ghz = closed ? band_ghz(range, cap) * (1.0 + (deviation > 0 ? REACH : -REACH))
                         : band_ghz(range, cap);
      end
      osc_period = 1.0 / osc_ghz;

      // the divider's average ratio while the loop is open, each word in
      // lock, and the frozen word in holdover
      if (hold) begin
        divide = mod;
      end else if (ideal && words.size() > 0) begin
        divide = words.pop_front();
      end else begin
        if (ideal && ref_running)
          underflows++;
        divide = ideal ? mod : ratio();
      end

      if (next_rise < $realtime + 0.1)
        next_rise = $realtime + 0.1;
      #(next_rise - $realtime) fbdiv = 1'b1;
      #(half * osc_period) fbdiv = 1'b0;
      next_rise = next_rise + divide * osc_period + phase_step;
      phase_step = 0.0;
      while (words.size() > 6)
        dropped = words.pop_front();
    end
  end

  // oscillator counter
  realtime count_start;

  always @(posedge cnten) count_start = $realtime;

  always @(negedge cnten) begin
    real cycles;
    cycles = ($realtime - count_start) * osc_ghz + ($random(seed) & 1023) / 1024.0;
    #3 cnt = 12'($rtoi($floor(cycles)));
  end

  always @(posedge cntclr) cnt = 12'd0;

  // APB
  // The response is taken 4 ns before the edge that ends the access phase.
  logic last_pslverr, last_pready;
  int   stray_errors = 0;
  int   read_errors = 0;

  always #1
    if (pslverr !== 1'b0 && !(psel === 1'b1 && penable === 1'b1 && pready === 1'b1))
      stray_errors++;

  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(posedge pclk);
    #1;
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(posedge pclk);
    #1 penable = 1'b1;
    #20;
    last_pslverr = pslverr;
    last_pready = pready;
    @(posedge pclk);
    #1;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    @(posedge pclk);
    #1;
    psel = 1'b1;
    pwrite = 1'b0;
    paddr = address;
    @(posedge pclk);
    #1 penable = 1'b1;
    #20;
    if (pslverr !== 1'b0 || pready !== 1'b1)
      read_errors++;
    @(posedge pclk);
    data = prdata;
    #1;
    psel = 1'b0;
    penable = 1'b0;
  endtask

  localparam logic [7:0] CONTROL = 8'h00;
  localparam logic [7:0] NINT = 8'h04;
  localparam logic [7:0] FRACTION = 8'h08;
  localparam logic [7:0] STATUS = 8'h0C;
  localparam logic [7:0] BAND = 8'h10;
  localparam logic [7:0] RATIO = 8'h20;

  // event counts
  int lol_rises = 0;
  int lor_rises = 0;
  int lock_rises = 0;
  int taps_entries = 0;
  realtime lor_time = 0.0;
  realtime lock_time = 0.0;

  always @(posedge lol) lol_rises++;
  always @(posedge lor) begin
    lor_rises++;
    lor_time = $realtime;
  end
  always @(posedge locked) begin
    lock_rises++;
    lock_time = $realtime;
  end
  always @(posedge tapen) taps_entries++;

  bit search_seen = 1'b0;
  always @(posedge ref_clk)
    if (dut.sequencer.state == 4'd2 || dut.sequencer.state == 4'd3)
      search_seen = 1'b1;

  // windows that straddled an fbdiv edge, and repeated ref samples
  int odd_windows = 0;
  int repeats = 0;

  always @(posedge ref_clk)
    if (dut.lock_detector.run && dut.lock_detector.window_end
        && dut.lock_detector.in_window != 8'd32)
      odd_windows++;

  always @(negedge fbdiv)
    if (rst_n && !dut.monitor.changed && dut.monitor.stall == 4'd0)
      repeats++;

  task automatic result(input string name, input real value);
    $display("result %s %0.4f", name, value);
  endtask

  task automatic start(input int control);
    #50 rst_n = 1'b1;
    presetn = 1'b1;
    #100;
    apb_write(NINT, 32'(n_int));
    apb_write(FRACTION, 32'(frac));
    apb_write(CONTROL, 32'(control | (dither << 1)));
  endtask

  task automatic wait_lock(input real limit_ns);
    realtime deadline;
    deadline = $realtime + limit_ns;
    while (!locked && !calfail && $realtime < deadline)
      #100;
  endtask

  // cases
  realtime enable_time;
  real best_error, band_error;
  int best_cap, ideal_trim;
  logic [31:0] status;
  int periods;
  int mod_seen[0:31];
  logic [5:0] trim_held;
  logic [7:0] cap_held;
  logic [1:0] range_held;
  logic [3:0] mod_held;
  logic [2:0] unit_held, half_held;
  logic tapen_held;
  int frozen_changes;
  realtime restart_time;

  task automatic watch_frozen(input real duration);
    realtime stop_at;
    trim_held = trim;
    cap_held = cap;
    range_held = range;
    mod_held = mod;
    unit_held = unit;
    half_held = half;
    tapen_held = tapen;
    stop_at = $realtime + duration;
    while ($realtime < stop_at) begin
      #7;
      if (trim !== trim_held || cap !== cap_held || range !== range_held || mod !== mod_held
          || unit !== unit_held || half !== half_held || tapen !== tapen_held
          || hold !== 1'b1 || cnten !== 1'b0)
        frozen_changes++;
    end
  endtask


  // register writes judged against the range
  logic [31:0] settings_before[5];
  logic [31:0] settings_after[5];
  logic [19:0] ref_ratio_before;

  function automatic logic [7:0] setting_address(input int index);
    case (index)
      0: return CONTROL;
      1: return NINT;
      2: return FRACTION;
      3: return BAND;
      default: return RATIO;
    endcase
  endfunction

  task automatic judged_write(input string name, input logic [7:0] address, input logic [31:0] data);
    logic [31:0] value;
    int changed;
    for (int i = 0; i < 5; i++) begin
      apb_read(setting_address(i), value);
      settings_before[i] = value;
    end
    ref_ratio_before = dut.ratio;
    apb_write(address, data);
    #400;
    changed = 0;
    for (int i = 0; i < 5; i++) begin
      apb_read(setting_address(i), value);
      settings_after[i] = value;
      if (value !== settings_before[i])
        changed++;
    end
    result({name, "_pslverr"}, last_pslverr);
    result({name, "_pready"}, last_pready);
    result({name, "_changed"}, changed);
    result({name, "_ref_changed"}, dut.ratio !== ref_ratio_before);
    result({name, "_nint"}, settings_after[1]);
    result({name, "_fraction"}, settings_after[2]);
  endtask

  // a new ratio in lock
  localparam int RECORD_PERIODS = 400;
  int record_mod[RECORD_PERIODS];
  int record_unit[RECORD_PERIODS];
  int record_half[RECORD_PERIODS];
  int preset_rises = 0;
  int locked_falls = 0;
  int trim_entries = 0;

  always @(posedge preset) preset_rises++;
  always @(negedge locked) locked_falls++;
  always @(posedge ref_clk)
    if (dut.sequencer.state == 4'd1)
      trim_entries++;

  task automatic record_words();
    for (int k = 0; k < RECORD_PERIODS; k++) begin
      @(posedge ref_clk);
      #0.1;
      record_mod[k] = mod;
      record_unit[k] = unit;
      record_half[k] = half;
    end
  endtask

  // the first period of the new ratio, from its seed word, and the periods around it
  task automatic judge_words(input int old_nint, input int old_frac);
    int first_word, first_unit, first_half, late, total;
    int unit_new, half_new, unit_old, half_old;
    unit_new = new_nint + (new_frac >> 15) - 8;
    half_new = (new_nint * 65536 + new_frac + 65536) >> 17;
    unit_old = old_nint + (old_frac >> 15) - 8;
    half_old = (old_nint * 65536 + old_frac + 65536) >> 17;
    first_word = -1;
    first_unit = -1;
    first_half = -1;
    for (int k = RECORD_PERIODS - 1; k >= 0; k--) begin
      if (record_mod[k] == new_nint)
        first_word = k;
      if (record_unit[k] == unit_new && (k == 0 || record_unit[k - 1] == unit_old))
        first_unit = k;
      if (record_half[k] == half_new && (k == 0 || record_half[k - 1] == half_old))
        first_half = k;
    end
    late = 0;
    total = 0;
    if (first_word >= 1) begin
      for (int k = first_word; k < RECORD_PERIODS; k++)
        if (record_unit[k] != unit_new || record_half[k] != half_new)
          late++;
      for (int k = 0; k < first_word; k++)
        if (record_unit[k] != unit_old || record_half[k] != half_old
            || record_mod[k] - old_nint < -1 || record_mod[k] - old_nint > 2)
          late++;
      for (int k = first_word; k < first_word + 64 && k < RECORD_PERIODS; k++)
        total += record_mod[k];
    end
    result("first_word", first_word);
    result("unit_offset", first_unit - first_word);
    result("half_offset", first_half - first_word);
    result("mixed_periods", late);
    result("new_mean", total / 64.0);
  endtask

  initial begin
    #1;
    rst_n = 1'b0;
    presetn = 1'b0;
    void'($value$plusargs("case=%s", case_name));
    void'($value$plusargs("nint=%d", n_int));
    void'($value$plusargs("frac=%d", frac));
    void'($value$plusargs("dither=%d", dither));
    void'($value$plusargs("tau=%f", tau));
    void'($value$plusargs("stuck=%d", stuck));
    void'($value$plusargs("band_scale=%f", band_scale));
    void'($value$plusargs("never_lock=%d", never_lock));
    void'($value$plusargs("offset=%f", offset));
    void'($value$plusargs("override_range=%d", override_range));
    void'($value$plusargs("override_cap=%d", override_cap));
    void'($value$plusargs("drop_state=%d", drop_state));
    void'($value$plusargs("drop_level=%d", drop_level));
    void'($value$plusargs("drop_us=%f", drop_us));
    void'($value$plusargs("new_nint=%d", new_nint));
    void'($value$plusargs("new_frac=%d", new_frac));
    void'($value$plusargs("write_mode=%d", write_mode));
    void'($value$plusargs("low_every=%d", low_every));
    void'($value$plusargs("high_every=%d", high_every));

    if (case_name == "cold_start" || case_name == "lock_hold") begin
      // cold start to lock, then a long hold
      start(32'h1);
      enable_time = $realtime;
      wait_lock(20000.0);
      result("locked", locked);
      result("calfail", calfail);
      result("lock_time_ns", lock_time - enable_time);
      best_error = 1.0;
      best_cap = 0;
      for (int code = 0; code < 256; code++) begin
        band_error = band_ghz(range, code) / target_ghz() - 1.0;
        if (band_error < 0)
          band_error = -band_error;
        if (band_error < best_error) begin
          best_error = band_error;
          best_cap = code;
        end
      end
      ideal_trim = 0;
      for (int code = 0; code < 64; code++)
        if (tau * (0.60 + 1.10 * code / 63.0) <= 1.0)
          ideal_trim = code;
      result("trim", trim);
      result("ideal_trim", ideal_trim);
      result("range", range);
      result("cap", cap);
      result("best_cap", best_cap);
      result("band_error_pct", 100.0 * (band_ghz(range, cap) / target_ghz() - 1.0));
      result("unit", unit);
      result("half", half);
      result("tapen", tapen);
      result("selsyn", selsyn);
      if (case_name == "lock_hold") begin
        periods = 0;
        lol_rises = 0;
        odd_windows = 0;
        repeat (30000) @(posedge ref_clk);
        result("hold_periods", 30000);
        result("odd_windows", odd_windows);
        result("lol_rises", lol_rises);
        result("lor_rises", lor_rises);
        result("locked_after", locked);
        result("underflows", underflows);
      end
    end else if (case_name == "lor_sweep") begin
      // fbdiv swept past ref in 20 ps steps over +-1.5 oscillator periods
      osc_period = 1.0 / target_ghz();
      offset = REF_PERIOD - (((n_int * 65536 + frac + 65536) >> 17) + 1.5) * osc_period;
      start(32'h1);
      wait_lock(20000.0);
      result("locked", locked);
      lol_rises = 0;
      lor_rises = 0;
      periods = 0;
      repeats = 0;
      odd_windows = 0;
      for (int step = 0; step <= $rtoi(3.0 * osc_period / 0.020); step++) begin
        if (step > 0)
          phase_step = 0.020;
        repeat (32) @(posedge ref_clk);
        periods++;
      end
      result("offsets", periods);
      result("repeats", repeats);
      result("odd_windows", odd_windows);
      result("lor_rises", lor_rises);
      result("lol_rises", lol_rises);
      result("locked_after", locked);
      result("underflows", underflows);
    end else if (case_name == "ref_stop_high" || case_name == "ref_stop_low") begin
      // ref stopped in lock
      start(32'h1);
      wait_lock(20000.0);
      result("locked", locked);
      ref_stop_level = case_name == "ref_stop_high";
      @(posedge ref_clk);
      #7 ref_running = 1'b0;
      #1 lor_rises = 0;
      wait (lor === 1'b1);
      result("lor_after_periods", ($realtime - last_ref_edge) / REF_PERIOD);
      result("ref_level", ref_clk);
      frozen_changes = 0;
      fork
        watch_frozen(5000.0);
        apb_read(STATUS, status);
      join
      result("frozen_changes", frozen_changes);
      result("status_lor", status[2]);
      result("status_locked", status[0]);
      result("hold", hold);
    end else if (case_name == "fraction") begin
      // fraction written after reset
      #50 rst_n = 1'b1;
      presetn = 1'b1;
      #100;
      apb_write(NINT, 32'd10);
      apb_write(FRACTION, 32'h4000);
      #300;
      @(posedge ref_clk);
      for (int i = 0; i < 32; i++) begin
        @(posedge ref_clk);
        mod_seen[i] = int'(mod) - 10;
      end
      $write("result_sequence");
      for (int i = 0; i < 32; i++)
        $write(" %0d", mod_seen[i]);
      $write("\n");
    end else if (case_name == "dropout_allowed" || case_name == "dropout_outsel") begin
      // 2 us dropout, restart allowed by software
      start(case_name == "dropout_allowed" ? 32'h15 : 32'h11);
      wait_lock(20000.0);
      result("locked", locked);
      result("selsyn_locked", selsyn);
      @(posedge ref_clk);
      ref_running = 1'b0;
      #2000;
      ref_running = 1'b1;
      wait (dut.sequencer.state == 4'd8);
      result("holdover_seen", 1);
      if (case_name == "dropout_allowed") begin
        wait (preset === 1'b1);
        restart_time = $realtime;
        result("restart_after_us", (restart_time - lor_time) / 1000.0);
      end else begin
        #15000;
        result("preset_at_15us", preset);
        result("state_at_15us", dut.sequencer.state);
        apb_write(CONTROL, 32'h1);
        wait (preset === 1'b1);
        restart_time = $realtime;
        result("restart_after_us", (restart_time - lor_time) / 1000.0);
      end
      wait_lock(20000.0);
      result("relocked", locked);
    end else if (case_name == "search_dropout") begin
      // ref lost at a chosen level in a chosen step of the sequence
      start(32'h1);
      wait (dut.sequencer.state == 4'(drop_state));
      #100;
      ref_stop_level = drop_level[0];
      @(posedge ref_clk);
      #7 ref_running = 1'b0;
      #(drop_us * 1000.0 / 2);
      apb_read(STATUS, status);
      #(drop_us * 1000.0 / 2);
      ref_running = 1'b1;
      wait_lock(40000.0);
      result("status_lor", status[2]);
      result("lor_rises", lor_rises);
      result("locked", locked);
      result("calfail", calfail);
      result("band_error_pct", 100.0 * (band_ghz(range, cap) / target_ghz() - 1.0));
    end else if (case_name == "override") begin
      // band from the register, centre tap only
      #50 rst_n = 1'b1;
      presetn = 1'b1;
      #100;
      apb_write(NINT, 32'(n_int));
      apb_write(FRACTION, 32'(frac));
      apb_write(BAND, 32'h0001_0000 | (32'(override_range) << 8) | 32'(override_cap));
      apb_write(CONTROL, 32'h9);
      wait_lock(20000.0);
      result("locked", locked);
      result("search_seen", search_seen);
      result("range", range);
      result("cap", cap);
      result("tapen", tapen);
    end else if (case_name == "calfail") begin
      // calibration that cannot succeed
      start(32'h1);
      wait_lock(40000.0);
      result("calfail", calfail);
      result("locked", locked);
      result("state", dut.sequencer.state);
      result("taps_entries", taps_entries);
      result("trim", trim);
      result("cap", cap);
    end else if (case_name == "tracking") begin
      // vctrl drifting out of the window in lock
      start(32'h1);
      wait_lock(20000.0);
      result("locked", locked);
      cap_held = cap;
      trim_held = trim;
      lol_rises = 0;
      for (int i = 0; i < 40; i++) begin
        band_scale = band_scale * 1.0005;
        repeat (300) @(posedge ref_clk);
      end
      result("cap_steps", int'(cap) - int'(cap_held));
      result("lol_rises", lol_rises);
      result("locked_after", locked);
      result("trim_change", int'(trim) - int'(trim_held));
    end else if (case_name == "tracking_pattern") begin
      // a fixed comparator ripple in lock, each cap step timed in periods
      int steps_up, steps_down, first_step, least_gap, last_step;
      start(32'h1);
      wait_lock(20000.0);
      result("locked", locked);
      @(posedge ref_clk);
      pattern_on = 1'b1;
      cap_held = cap;
      steps_up = 0;
      steps_down = 0;
      first_step = -1;
      least_gap = -1;
      last_step = -1;
      lol_rises = 0;
      for (int period = 1; period <= 1800; period++) begin
        @(posedge ref_clk);
        #1;
        if (cap != cap_held) begin
          if (cap > cap_held)
            steps_up++;
          else
            steps_down++;
          if (first_step < 0)
            first_step = period;
          else if (least_gap < 0 || period - last_step < least_gap)
            least_gap = period - last_step;
          last_step = period;
          cap_held = cap;
        end
      end
      result("steps_up", steps_up);
      result("steps_down", steps_down);
      result("first_step", first_step);
      result("least_gap", least_gap);
      result("lol_rises", lol_rises);
      result("locked_after", locked);
    end else if (case_name == "apb_ranges") begin
      // writes in and out of the ratio range, with ENABLE low
      #50 rst_n = 1'b1;
      presetn = 1'b1;
      #100;
      judged_write("nint_7", NINT, 32'd7);
      judged_write("nint_13", NINT, 32'd13);
      judged_write("nint_26", NINT, 32'h1A);
      judged_write("nint_12", NINT, 32'd12);
      judged_write("fraction_at_12", FRACTION, 32'h4000);
      judged_write("nint_11", NINT, 32'd11);
      judged_write("fraction_at_11", FRACTION, 32'h4000);
      judged_write("nint_12_over_fraction", NINT, 32'd12);
      judged_write("fraction_17_bits", FRACTION, 32'h1_4000);
      judged_write("ratio_12_25", RATIO, 32'hC_4000);
      judged_write("ratio_7_5", RATIO, 32'h7_8000);
      judged_write("ratio_8_5", RATIO, 32'h8_8000);
      judged_write("fraction_zero", FRACTION, 32'h0);
      judged_write("nint_12_after_zero", NINT, 32'd12);
      result("stray_errors", stray_errors);
      result("read_errors", read_errors);
    end else if (case_name == "ratio_in_lock") begin
      // lock, then a new ratio written in one word, as NINT then FRACTION, or as FRACTION alone
      int old_nint, old_frac;
      start(32'h1);
      wait_lock(20000.0);
      result("locked_before", locked);
      old_nint = n_int;
      old_frac = frac;
      trim_held = trim;
      cap_held = cap;
      repeat (200) @(posedge ref_clk);
      lol_rises = 0;
      preset_rises = 0;
      locked_falls = 0;
      trim_entries = 0;
      search_seen = 1'b0;
      fork
        record_words();
      join_none
      repeat (20) @(posedge ref_clk);
      n_int = new_nint;
      frac = new_frac;
      case (write_mode)
        0: apb_write(RATIO, 32'(new_nint << 16 | new_frac));
        1: begin
          apb_write(NINT, 32'(new_nint));
          apb_write(FRACTION, 32'(new_frac));
        end
        default: apb_write(FRACTION, 32'(new_frac));
      endcase
      enable_time = $realtime;
      #1000;
      if (!locked) begin
        wait_lock(20000.0);
        result("relock_ns", lock_time - enable_time);
      end else begin
        result("relock_ns", 0);
      end
      #(RECORD_PERIODS * REF_PERIOD);
      result("locked", locked);
      result("calfail", calfail);
      result("lol_rises", lol_rises);
      result("preset_rises", preset_rises);
      result("locked_falls", locked_falls);
      result("search_seen", search_seen);
      result("trim_entries", trim_entries);
      result("trim_change", int'(trim) - int'(trim_held));
      result("band_error_pct", 100.0 * (band_ghz(range, cap) / target_ghz() - 1.0));
      result("unit", unit);
      result("half", half);
      judge_words(old_nint, old_frac);
    end else begin
      $fatal(1, "unknown case %s", case_name);
    end

    $display("done");
    $finish;
  end

  initial begin
    #2_000_000;
    $fatal(1, "synth_ctrl_tb did not finish");
  end

endmodule
