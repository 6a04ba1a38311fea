`timescale 1ns / 1fs

module pilqa_tb;

  import pilqa_model_pkg::*;

  localparam real TEMP_NOMINAL  = 27.0;
  localparam real VMID_VOLTS    = 0.85;
  localparam real LOCK_LIMIT_US = 400.0;
  localparam int  HOLD_CYCLES   = 96;

  // sequencer states as encoded in pilqa_sequencer
  localparam int OFF         = 0;
  localparam int BIAS_SETTLE = 1;
  localparam int HOLD_SETTLE = 2;
  localparam int SEARCH      = 3;
  localparam int LOOP_SETTLE = 4;
  localparam int LOCKED      = 5;

  // register map
  localparam logic [1:0] CONTROL     = 2'd0;
  localparam logic [1:0] MANUAL_BAND = 2'd1;
  localparam logic [1:0] STATUS      = 2'd2;
  localparam logic [1:0] CONFIG      = 2'd3;

  string case_name;
  string variant;
  string work_dir;
  int    checks;
  int    failures;

  real        temp;
  logic       ref_clk;
  logic       rst_n;
  logic [1:0] bus_addr;
  logic [7:0] bus_wdata;
  logic       bus_write;
  logic       bus_read;
  logic [7:0] bus_rdata;
  logic [2:0] band;
  logic       cp_en;
  logic       hold;
  logic       bias_en;
  logic       locked;
  logic       cal_fail;
  logic       ref_missing;
  logic       fb;
  logic       fb_model;
  logic       fb_ideal;
  logic       use_ideal_fb;
  logic       model_bias_en;
  logic       up;
  logic       dn;

  // the model is switched off while the testbench drives fb itself
  assign fb = use_ideal_fb ? fb_ideal : fb_model;
  assign model_bias_en = bias_en && !use_ideal_fb;

  pilqa_ctrl dut (
    .ref_clk    (ref_clk),
    .fb_clk     (fb),
    .rst_n      (rst_n),
    .bus_addr   (bus_addr),
    .bus_wdata  (bus_wdata),
    .bus_write  (bus_write),
    .bus_read   (bus_read),
    .bus_rdata  (bus_rdata),
    .band       (band),
    .cp_en      (cp_en),
    .hold       (hold),
    .bias_en    (bias_en),
    .locked     (locked),
    .cal_fail   (cal_fail),
    .ref_missing(ref_missing)
  );

  pilqa_analog_model analog (
    .ref_clk(ref_clk),
    .band   (band),
    .cp_en  (cp_en),
    .hold   (hold),
    .bias_en(model_bias_en),
    .temp   (temp),
    .fb     (fb_model),
    .up     (up),
    .dn     (dn)
  );

  // checks

  task automatic check(input bit condition, input string name, input string detail = "");
    checks++;
    assert (condition)
      $display("ok %s", name);
    else begin
      failures++;
      $display("FAIL %s %s", name, detail);
    end
  endtask

  // plusargs

  task automatic text_arg(input string name, output string value);
    if (!$value$plusargs({name, "=%s"}, value) || value.len() == 0)
      $fatal(1, "testbench: +%s= is required", name);
  endtask

  task automatic real_arg(input string name, output real value);
    string text, rest;
    text_arg(name, text);
    if ($sscanf(text, "%f%s", value, rest) != 1)
      $fatal(1, "testbench: +%s=%s is not a number", name, text);
  endtask

  task automatic int_arg(input string name, output int value);
    string text, rest;
    text_arg(name, text);
    if ($sscanf(text, "%d%s", value, rest) != 1)
      $fatal(1, "testbench: +%s=%s is not a whole number", name, text);
  endtask

  // parameter files from the nominal table, swept over the corner range

  task automatic write_params(input string path, input real gain, input real pump, input real shift, input bit never);
    int  fd;
    real temps_c [0:2];
    real offsets [0:4];
    real pump_scale [0:2];
    real sink_shape [0:4];
    real source_shape [0:4];
    real f_mid, line_value;
    string line;

    temps_c = '{-40.0, 27.0, 125.0};
    offsets = '{0.042, 0.034, 0.0, -0.034, -0.042};
    pump_scale = '{0.80, 1.0, 1.26};
    sink_shape = '{0.92, 0.99, 1.0, 1.0, 0.99};
    source_shape = '{0.99, 1.0, 1.0, 0.99, 0.92};

    fd = $fopen(path, "w");
    if (fd == 0)
      $fatal(1, "testbench: cannot write %s", path);
    $fdisplay(fd, "# written by pilqa_tb: gain %g Hz/V, pump %g A, bands shifted by %g", gain, pump, shift);
    $fdisplay(fd, "n 32");
    $fdisplay(fd, "temps -40 27 125");
    $fdisplay(fd, "vctrl 0.40 0.535 0.85 1.165 1.30");
    for (int code = 0; code < 8; code++)
      for (int t = 0; t < 3; t++) begin
        f_mid = 3.40e9 * (1.0 + shift) * (1.0 - 30e-6 * (temps_c[t] - 27.0));
        for (int k = 0; k < code; k++)
          f_mid = f_mid * 0.982;
        line = $sformatf("fvco %0d %g", code, temps_c[t]);
        for (int v = 0; v < 5; v++) begin
          line_value = f_mid * (1.0 + offsets[v] * gain / 350e6);
          line = {line, $sformatf(" %.6e", line_value)};
        end
        $fdisplay(fd, "%s", line);
      end
    for (int t = 0; t < 3; t++) begin
      $fdisplay(fd, "isink %g %.4e %.4e %.4e %.4e %.4e", temps_c[t],
                pump * pump_scale[t] * sink_shape[0], pump * pump_scale[t] * sink_shape[1], pump * pump_scale[t] * sink_shape[2],
                pump * pump_scale[t] * sink_shape[3], pump * pump_scale[t] * sink_shape[4]);
      $fdisplay(fd, "isource %g %.4e %.4e %.4e %.4e %.4e", temps_c[t],
                pump * pump_scale[t] * source_shape[0], pump * pump_scale[t] * source_shape[1], pump * pump_scale[t] * source_shape[2],
                pump * pump_scale[t] * source_shape[3], pump * pump_scale[t] * source_shape[4]);
    end
    $fdisplay(fd, "reset -40 260e-12\nreset 27 300e-12\nreset 125 360e-12");
    $fdisplay(fd, "hold -40 600e-6\nhold 27 600e-6\nhold 125 600e-6");
    $fdisplay(fd, "vmid -40 0.85\nvmid 27 0.85\nvmid 125 0.85");
    $fdisplay(fd, "r1 -40 2300\nr1 27 2400\nr1 125 2550");
    $fdisplay(fd, "r3 -40 770\nr3 27 800\nr3 125 850");
    $fdisplay(fd, "c1 200e-12\nc2 5.6e-12\nc3 3.0e-12");
    if (never)
      $fdisplay(fd, "start -40 never\nstart 27 never\nstart 125 never");
    else
      $fdisplay(fd, "start -40 90e-9\nstart 27 100e-9\nstart 125 120e-9");
    $fdisplay(fd, "divider_delay -40 0.45e-9\ndivider_delay 27 0.5e-9\ndivider_delay 125 0.6e-9");
    $fclose(fd);
  endtask

  task automatic load_variant(input string name, input bit never);
    real gain, pump, shift;
    string path;
    if (name == "nominal") begin
      gain = 350e6; pump = 500e-6; shift = 0.0;
    end else if (name == "low") begin
      gain = 175e6; pump = 300e-6; shift = -0.05;
    end else if (name == "high") begin
      gain = 700e6; pump = 600e-6; shift = 0.05;
    end else if (name == "low_gain_high_pump") begin
      gain = 175e6; pump = 600e-6; shift = 0.05;
    end else if (name == "high_gain_low_pump") begin
      gain = 700e6; pump = 300e-6; shift = -0.05;
    end else
      $fatal(1, "testbench: unknown +variant=%s", name);
    path = {work_dir, "/params_", name, never ? "_never" : "", ".txt"};
    write_params(path, gain, pump, shift, never);
    load_params(path);
  endtask

  // the band search rule on emulated windows at vmid: any code within one count of the best
  function automatic bit right_code(input int code, input real fref_hz);
    int  best;
    int  distance [0:7];
    for (int c = 0; c < 8; c++) begin
      distance[c] = $rtoi($floor(1024.0 * curve_at(c, temp, VMID_VOLTS) / (32.0 * fref_hz))) - 1024;
      if (distance[c] < 0)
        distance[c] = -distance[c];
    end
    best = distance[0];
    for (int c = 1; c < 8; c++)
      if (distance[c] < best)
        best = distance[c];
    return distance[code] <= best + 1;
  endfunction

  function automatic int nearest_code(input real fref_hz);
    int code;
    code = 0;
    for (int c = 7; c >= 0; c--)
      if (right_code(c, fref_hz))
        code = c;
    return code;
  endfunction

  // reference clock on absolute edge times, with frequency changes and stops

  real  ref_period;
  real  next_edge;
  bit   ref_running;
  logic ref_stop_level;
  real  last_ref;

  task automatic run_ref();
    forever begin
      if (!ref_running) begin
        ref_clk = ref_stop_level;
        wait (ref_running);
        next_edge = $realtime + ref_period;
      end
      #(next_edge - $realtime);
      if (ref_running) begin
        ref_clk = 1'b1;
        last_ref = $realtime;
        next_edge = next_edge + ref_period;
        #(0.5 * ref_period);
        ref_clk = 1'b0;
      end
    end
  endtask

  task automatic set_fref(input real hz);
    ref_period = 1e9 / hz;
  endtask

  // fb driven by the testbench at an offset from ref
  real fb_offset_ps;
  always @(posedge ref_clk)
    if (use_ideal_fb) begin
      fb_ideal <= #(ref_period + fb_offset_ps * 1e-3) 1'b1;
      fb_ideal <= #(1.5 * ref_period + fb_offset_ps * 1e-3) 1'b0;
    end

  // bus

  task automatic bus_write_reg(input logic [1:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    bus_addr = address;
    bus_wdata = data;
    bus_write = 1'b1;
    @(negedge ref_clk);
    bus_write = 1'b0;
  endtask

  task automatic bus_read_reg(input logic [1:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    bus_addr = address;
    bus_read = 1'b1;
    @(negedge ref_clk);
    bus_read = 1'b0;
    data = bus_rdata;
  endtask

  // monitors

  bit  reset_done;
  int  unknown_outputs;
  bit  unknown_seen [0:7];
  int  state;
  int  previous_state;
  int  hold_run;
  int  shortest_hold;
  int  searches;
  int  losses;
  int  handovers;
  int  cal_fail_rises;
  real search_vctrl_error;
  real phase_error_ps;
  real peak_error_ps;
  bit  track_peak;
  int  kept_band;
  int  searched_band;
  bit  search_failed;

  function automatic string output_name(input int index);
    case (index)
      0: return "band";
      1: return "cp_en";
      2: return "hold";
      3: return "bias_en";
      4: return "locked";
      5: return "cal_fail";
      6: return "ref_missing";
      default: return "bus_rdata";
    endcase
  endfunction

  always @(posedge ref_clk)
    if (reset_done) begin
      logic [7:0] unknown;
      unknown = {$isunknown(bus_rdata), $isunknown(ref_missing), $isunknown(cal_fail), $isunknown(locked),
                 $isunknown(bias_en), $isunknown(hold), $isunknown(cp_en), $isunknown(band)};
      for (int i = 0; i < 8; i++)
        if (unknown[i] && !unknown_seen[i]) begin
          unknown_seen[i] = 1;
          unknown_outputs++;
          $display("# %s unknown at %.1f ns", output_name(i), $realtime);
        end
    end

  always @(posedge ref_clk) begin
    state = dut.sequencer.state;
    if (state == HOLD_SETTLE)
      hold_run = (previous_state == HOLD_SETTLE) ? hold_run + 1 : 1;
    if (state == SEARCH && previous_state != SEARCH) begin
      searches++;
      if (hold_run < shortest_hold)
        shortest_hold = hold_run;
      search_vctrl_error = analog.filter.vctrl_now() - VMID_VOLTS;
      if (search_vctrl_error < 0.0)
        search_vctrl_error = -search_vctrl_error;
    end
    if (state == LOOP_SETTLE && previous_state != LOOP_SETTLE) begin
      handovers++;
      kept_band = band;
    end
    if (previous_state == LOCKED && state != LOCKED)
      losses++;
    if (dut.search_done) begin
      searched_band = dut.search_band;
      search_failed = dut.search_fail;
    end
    previous_state = state;
  end

  always @(posedge cal_fail)
    if (reset_done)
      cal_fail_rises++;

  always @(posedge fb_model) begin
    phase_error_ps = ($realtime - last_ref) * 1e3;
    if (phase_error_ps > 0.5e3 * ref_period)
      phase_error_ps = phase_error_ps - 1e3 * ref_period;
    if (track_peak && phase_error_ps > peak_error_ps)
      peak_error_ps = phase_error_ps;
    if (track_peak && -phase_error_ps > peak_error_ps)
      peak_error_ps = -phase_error_ps;
  end

  // common steps

  task automatic power_up();
    #1;
    rst_n = 1'b0;
    repeat (10) @(posedge ref_clk);
    #1;
    rst_n = 1'b1;
    reset_done = 1;
  endtask

  task automatic wait_locked(input real limit_us, output bit ok);
    real deadline;
    deadline = $realtime + limit_us * 1e3;
    while (!locked && $realtime < deadline)
      @(posedge ref_clk);
    ok = locked;
  endtask

  task automatic check_lock_quality(input string name, input real fref_hz);
    real vctrl;
    track_peak = 1;
    peak_error_ps = 0.0;
    #(20e3);
    track_peak = 0;
    vctrl = analog.filter.vctrl_now();
    check(locked, {name, "_held"});
    check(peak_error_ps < 50.0, {name, "_phase_error"}, $sformatf("%.1f ps over 20 us", peak_error_ps));
    check(vctrl >= 0.535 && vctrl <= 1.165, {name, "_vctrl_in_window"}, $sformatf("%.3f V", vctrl));
    check(right_code(kept_band, fref_hz), {name, "_band"},
          $sformatf("kept %0d, nearest %0d", kept_band, nearest_code(fref_hz)));
  endtask

  task automatic check_search_entry(input string name);
    check(shortest_hold >= HOLD_CYCLES, {name, "_hold_settle"}, $sformatf("%0d cycles", shortest_hold));
    check(search_vctrl_error < 0.01, {name, "_vctrl_at_search"}, $sformatf("%.1f mV from vmid", search_vctrl_error * 1e3));
  endtask

  // cases

  task automatic cold_case();
    real fref_hz;
    bit  ok;
    real_arg("fref", fref_hz);
    set_fref(fref_hz);
    ref_running = 1;
    power_up();
    wait_locked(LOCK_LIMIT_US, ok);
    check(ok, "cold_locked", $sformatf("state %0d, band %0d", state, band));
    check(cal_fail_rises == 0, "cold_no_cal_fail");
    check(searches == 1, "cold_one_search", $sformatf("%0d searches", searches));
    check_search_entry("cold");
    if (ok)
      check_lock_quality("cold", fref_hz);
    check(!ref_missing, "cold_no_ref_missing");
  endtask

  task automatic restart_case();
    int  code;
    real fref_hz;
    bit  ok;
    int_arg("code", code);
    temp = TEMP_NOMINAL;
    fref_hz = curve_at(code, temp, VMID_VOLTS) / 32.0;
    check(nearest_code(fref_hz) == code, "restart_setup", $sformatf("nearest code %0d at %.4f MHz", nearest_code(fref_hz), fref_hz * 1e-6));
    set_fref(fref_hz);
    ref_running = 1;

    // power-up with the filter at 0 V
    analog.filter.preset(0.0);
    power_up();
    wait_locked(LOCK_LIMIT_US, ok);
    check(ok, "restart_low_locked");
    check_search_entry("restart_low");
    check(kept_band == code, "restart_low_band", $sformatf("kept %0d, expected %0d", kept_band, code));

    // lose lock with the filter at 1.8 V and restart from the register
    analog.filter.preset(1.8);
    bus_write_reg(CONTROL, 8'h05);
    shortest_hold = 1 << 30;
    while (state != HOLD_SETTLE && $realtime < 1e6)
      @(posedge ref_clk);
    check(hold && !cp_en && !locked, "restart_high_hold");
    wait_locked(LOCK_LIMIT_US, ok);
    check(ok, "restart_high_locked");
    check(searches == 2, "restart_high_searched", $sformatf("%0d searches", searches));
    check_search_entry("restart_high");
    check(kept_band == code, "restart_high_band", $sformatf("kept %0d, expected %0d", kept_band, code));
    check(cal_fail_rises == 0, "restart_no_cal_fail");
    if (ok)
      check_lock_quality("restart", fref_hz);
  endtask

  task automatic no_calibration_case();
    logic [7:0] status;
    set_fref(75e6);
    ref_running = 1;
    power_up();
    while (cal_fail_rises < 1 && $realtime < 300e3)
      @(posedge ref_clk);
    check(cal_fail, "no_cal_fail_set");
    check(kept_band == 0 && handovers == 0, "no_cal_no_handover", $sformatf("%0d hand-overs", handovers));
    bus_read_reg(STATUS, status);
    check(status[1], "no_cal_status_bit");

    // the flag clears on a write of one and returns on the next attempt
    bus_write_reg(STATUS, 8'h02);
    @(posedge ref_clk);
    check(!cal_fail, "no_cal_cleared");
    while (searches < 3 && $realtime < 600e3)
      @(posedge ref_clk);
    while (!cal_fail && $realtime < 700e3)
      @(posedge ref_clk);
    check(searches >= 3, "no_cal_retried", $sformatf("%0d searches", searches));
    check(cal_fail, "no_cal_set_again");
    check(!locked && losses == 0 && handovers == 0, "no_cal_never_locked");
    check(searched_band == 7 && search_failed, "no_cal_slowest_band", $sformatf("search kept %0d", searched_band));
  endtask

  task automatic ref_stop_case();
    int         level;
    bit         ok;
    real        stop_time, lowest, highest, v;
    logic [7:0] status;
    int_arg("level", level);
    set_fref(100e6);
    ref_running = 1;
    power_up();
    wait_locked(LOCK_LIMIT_US, ok);
    check(ok, "ref_stop_first_lock");
    #(10e3);

    ref_stop_level = level;
    ref_running = 0;
    stop_time = $realtime;
    #(300);
    check(!locked, "ref_stop_locked_falls");
    check(ref_missing, "ref_stop_flagged");
    check(!cp_en && hold, "ref_stop_pump_off");
    lowest = 10.0;
    highest = -10.0;
    while ($realtime < stop_time + 20e3) begin
      #(100);
      v = analog.filter.vctrl_now();
      if (v < lowest) lowest = v;
      if (v > highest) highest = v;
      if (locked || !ref_missing || cp_en)
        ok = 0;
    end
    check(ok, "ref_stop_outputs_held");
    check(lowest >= 0.40 && highest <= 1.30, "ref_stop_vctrl_in_range", $sformatf("%.3f to %.3f V", lowest, highest));

    ref_running = 1;
    wait_locked(LOCK_LIMIT_US, ok);
    check(ok, "ref_stop_relocked");
    check(ref_missing, "ref_stop_flag_kept");
    bus_read_reg(STATUS, status);
    check(status[2], "ref_stop_status_read");
    bus_read_reg(STATUS, status);
    check(!status[2] && !ref_missing, "ref_stop_flag_cleared");
  endtask

  task automatic offset_sweep_case();
    bit ok;
    int cycles;
    use_ideal_fb = 1;
    fb_offset_ps = -100.0;
    set_fref(100e6);
    ref_running = 1;
    power_up();
    wait_locked(LOCK_LIMIT_US, ok);
    check(ok, "sweep_locked");
    cycles = 100000;
    for (int k = 0; k < cycles; k++) begin
      @(posedge ref_clk);
      fb_offset_ps = -100.0 + 200.0 * k / (cycles - 1);
      if (!locked || ref_missing || cal_fail)
        ok = 0;
    end
    check(ok, "sweep_no_false_flag");
    check(losses == 0 && searches == 1, "sweep_no_new_search", $sformatf("%0d losses, %0d searches", losses, searches));
  endtask

  task automatic pinned_case();
    real error_pct, fref_hz, pinned_hz, lost_time;
    bit  ok;
    int  pinned_band;
    real_arg("error_pct", error_pct);
    temp = TEMP_NOMINAL;
    fref_hz = curve_at(4, temp, VMID_VOLTS) / 32.0;
    set_fref(fref_hz);
    ref_running = 1;
    power_up();
    wait_locked(LOCK_LIMIT_US, ok);
    check(ok, "pinned_first_lock");
    pinned_band = band;
    #(10e3);

    // ask for more than the band's fastest end
    pinned_hz = curve_at(pinned_band, temp, points[0]) * (1.0 + 0.01 * error_pct) / 32.0;
    set_fref(pinned_hz);
    lost_time = $realtime;
    while (losses == 0 && $realtime < lost_time + 100e3)
      @(posedge ref_clk);
    check(losses > 0, "pinned_lock_lost", $sformatf("%.1f%% error", error_pct));
    lost_time = $realtime - lost_time;
    while (searches < 2 && $realtime < 500e3)
      @(posedge ref_clk);
    check(searches >= 2, "pinned_new_search");
    wait_locked(LOCK_LIMIT_US, ok);
    check(ok, "pinned_relocked");
    check(band < pinned_band, "pinned_faster_band", $sformatf("band %0d after %0d", band, pinned_band));
    $display("# lock lost %.1f us after the reference moved", lost_time * 1e-3);
  endtask

  task automatic never_starts_case();
    int entries;
    set_fref(100e6);
    ref_running = 1;
    power_up();
    while (cal_fail_rises < 1 && $realtime < 100e3)
      @(posedge ref_clk);
    check(cal_fail, "never_cal_fail");
    entries = searches;
    #(20e3);
    check(searches > entries, "never_retried", $sformatf("%0d searches", searches));
    check(!locked && handovers == 0, "never_not_locked");
  endtask

  task automatic registers_case();
    logic [7:0] value;
    int         code, entered, bias_cycles;
    bit         ok;
    real        fref_hz;
    temp = TEMP_NOMINAL;
    code = 3;
    fref_hz = curve_at(code, temp, VMID_VOLTS) / 32.0;
    set_fref(fref_hz);
    ref_running = 1;
    power_up();

    // reset values, after the two cycles of reset release in the ref domain
    repeat (4) @(posedge ref_clk);
    bus_read_reg(CONTROL, value);
    check(value == 8'h01, "regs_control_reset", $sformatf("%h", value));
    bus_read_reg(MANUAL_BAND, value);
    check(value == 8'h03, "regs_manual_band_reset", $sformatf("%h", value));
    bus_read_reg(CONFIG, value);
    check(value == 8'h01, "regs_config_reset", $sformatf("%h", value));

    // write and read back
    bus_write_reg(MANUAL_BAND, 8'hfe);
    bus_read_reg(MANUAL_BAND, value);
    check(value == 8'h06, "regs_manual_band_write", $sformatf("%h", value));
    bus_write_reg(CONFIG, 8'hf3);
    bus_read_reg(CONFIG, value);
    check(value == 8'h03, "regs_config_write", $sformatf("%h", value));

    // disable, then the bias settle length follows the configuration
    bus_write_reg(CONTROL, 8'h00);
    repeat (3) @(posedge ref_clk);
    check(state == OFF && !bias_en && hold && !cp_en, "regs_disabled");
    bus_write_reg(CONTROL, 8'h01);
    entered = 0;
    bias_cycles = 0;
    while (state != HOLD_SETTLE && bias_cycles < 1000) begin
      @(posedge ref_clk);
      if (state == BIAS_SETTLE)
        bias_cycles++;
    end
    check(bias_cycles == 64, "regs_bias_settle", $sformatf("%0d cycles", bias_cycles));

    // automatic lock, status fields
    wait_locked(LOCK_LIMIT_US, ok);
    check(ok, "regs_auto_locked");
    bus_read_reg(STATUS, value);
    check(value == {2'd3, band, 3'b001}, "regs_status_locked", $sformatf("%h with band %0d", value, band));

    // manual band: a wrong code fails after sixteen windows, the right one locks
    bus_write_reg(MANUAL_BAND, 8'h07);
    bus_write_reg(CONTROL, 8'h07);
    bus_read_reg(CONTROL, value);
    check(value == 8'h03, "regs_restart_self_clears", $sformatf("%h", value));
    while (cal_fail_rises < 1 && $realtime < 600e3)
      @(posedge ref_clk);
    check(cal_fail && searches == 1, "regs_manual_timeout", $sformatf("%0d searches", searches));
    check(band == 7, "regs_manual_band_used", $sformatf("band %0d", band));
    bus_write_reg(STATUS, 8'h02);
    @(posedge ref_clk);
    check(!cal_fail, "regs_cal_fail_cleared");
    bus_write_reg(MANUAL_BAND, code);
    bus_write_reg(CONTROL, 8'h07);
    wait_locked(LOCK_LIMIT_US, ok);
    check(ok && band == code && searches == 1, "regs_manual_locked", $sformatf("band %0d, %0d searches", band, searches));
  endtask

  task automatic ramp_case();
    real start_temp, other_temp, ramp_us, step_us;
    int  steps, band_before, losses_before;
    bit  ok;
    real_arg("start_temp", start_temp);
    real_arg("ramp_us", ramp_us);
    other_temp = (start_temp < 0.0) ? 125.0 : -40.0;
    temp = start_temp;
    set_fref(100e6);
    ref_running = 1;
    power_up();
    wait_locked(LOCK_LIMIT_US, ok);
    check(ok, "ramp_locked");
    #(20e3);
    band_before = band;
    losses_before = losses;
    peak_error_ps = 0.0;
    track_peak = 1;
    step_us = 0.5;
    steps = $rtoi(ramp_us / step_us + 0.5);
    for (int k = 1; k <= steps; k++) begin
      #(step_us * 1e3);
      temp = start_temp + (other_temp - start_temp) * k / steps;
    end
    for (int k = 1; k <= steps; k++) begin
      #(step_us * 1e3);
      temp = other_temp + (start_temp - other_temp) * k / steps;
    end
    track_peak = 0;
    check(losses == losses_before && locked, "ramp_no_loss", $sformatf("%0d losses", losses - losses_before));
    check(peak_error_ps < 30.0, "ramp_phase_error", $sformatf("%.2f ps", peak_error_ps));
    check(band == band_before, "ramp_band_kept");
  endtask

  initial begin
    ref_clk = 1'b0;
    rst_n = 1'bx;
    bus_addr = 2'd0;
    bus_wdata = 8'd0;
    bus_write = 1'b0;
    bus_read = 1'b0;
    fb_ideal = 1'b0;
    use_ideal_fb = 1'b0;
    fb_offset_ps = 0.0;
    temp = TEMP_NOMINAL;
    ref_running = 0;
    ref_stop_level = 1'b0;
    ref_period = 10.0;
    last_ref = 0.0;
    reset_done = 0;
    unknown_outputs = 0;
    foreach (unknown_seen[i])
      unknown_seen[i] = 0;
    previous_state = OFF;
    hold_run = 0;
    shortest_hold = 1 << 30;
    searches = 0;
    losses = 0;
    handovers = 0;
    cal_fail_rises = 0;
    search_vctrl_error = 0.0;
    track_peak = 0;
    peak_error_ps = 0.0;
    kept_band = 0;
    searched_band = -1;
    search_failed = 0;
    checks = 0;
    failures = 0;

    text_arg("case", case_name);
    text_arg("variant", variant);
    if (!$value$plusargs("workdir=%s", work_dir))
      work_dir = ".";
    load_variant(variant, case_name == "never_starts");

    fork
      run_ref();
    join_none

    if (case_name == "cold")
      cold_case();
    else if (case_name == "restart")
      restart_case();
    else if (case_name == "no_calibration")
      no_calibration_case();
    else if (case_name == "ref_stop")
      ref_stop_case();
    else if (case_name == "offset_sweep")
      offset_sweep_case();
    else if (case_name == "pinned")
      pinned_case();
    else if (case_name == "never_starts")
      never_starts_case();
    else if (case_name == "registers")
      registers_case();
    else if (case_name == "ramp")
      ramp_case();
    else
      $fatal(1, "testbench: unknown +case=%s", case_name);

    check(unknown_outputs == 0, "no_unknown_outputs", $sformatf("%0d outputs", unknown_outputs));
    $display("case %s checks %0d failures %0d time %.1f us", case_name, checks, failures, $realtime * 1e-3);
    $finish;
  end

endmodule
