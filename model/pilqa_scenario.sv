`timescale 1ns / 1fs

module pilqa_scenario;

  import pilqa_model_pkg::*;

  localparam int  STEP_SETTLED_CYCLES = 3;
  localparam real LOCK_LIMIT_US       = 600.0;
  localparam real RAMP_SETTLE_US      = 20.0;
  localparam real RAMP_STEP_US        = 0.5;

  string      scenario;
  string      param_file;
  real        fref;
  real        period_ns;
  real        temp;

  logic       ref_clk;
  logic       rst_n;
  logic       use_ctrl;
  logic [2:0] band;
  logic       cp_en;
  logic       hold;
  logic       bias_en;
  logic [2:0] ctrl_band;
  logic       ctrl_cp_en;
  logic       ctrl_hold;
  logic       ctrl_bias_en;
  logic       locked;
  logic       cal_fail;
  logic       ref_missing;
  logic [7:0] bus_rdata;
  logic [2:0] step_band;
  logic       fb;
  logic       up;
  logic       dn;

  pilqa_ctrl ctrl (
    .ref_clk    (ref_clk),
    .fb_clk     (fb),
    .rst_n      (rst_n),
    .bus_addr   (2'd0),
    .bus_wdata  (8'd0),
    .bus_write  (1'b0),
    .bus_read   (1'b0),
    .bus_rdata  (bus_rdata),
    .band       (ctrl_band),
    .cp_en      (ctrl_cp_en),
    .hold       (ctrl_hold),
    .bias_en    (ctrl_bias_en),
    .locked     (locked),
    .cal_fail   (cal_fail),
    .ref_missing(ref_missing)
  );

  // the step starts from a preset lock with no control logic
  assign band    = use_ctrl ? ctrl_band : step_band;
  assign cp_en   = use_ctrl ? ctrl_cp_en : 1'b1;
  assign hold    = use_ctrl ? ctrl_hold : 1'b0;
  assign bias_en = use_ctrl ? ctrl_bias_en : 1'b1;

  pilqa_analog_model analog (
    .ref_clk(ref_clk),
    .band   (band),
    .cp_en  (cp_en),
    .hold   (hold),
    .bias_en(bias_en),
    .temp   (temp),
    .fb     (fb),
    .up     (up),
    .dn     (dn)
  );

  // plusargs

  task automatic text_arg(input string name, output string value);
    if (!$value$plusargs({name, "=%s"}, value) || value.len() == 0)
      $fatal(1, "scenario: +%s= is required", name);
  endtask

  task automatic real_arg(input string name, output real value);
    string text, rest;
    text_arg(name, text);
    if ($sscanf(text, "%f%s", value, rest) != 1 || value != value || value - value != 0.0)
      $fatal(1, "scenario: +%s=%s is not a number", name, text);
  endtask

  task automatic int_arg(input string name, output int value);
    string text, rest;
    text_arg(name, text);
    if ($sscanf(text, "%d%s", value, rest) != 1)
      $fatal(1, "scenario: +%s=%s is not a whole number", name, text);
  endtask

  task automatic check_temp(input string name, input real value);
    if (value < temps[0] || value > temps[temp_count-1])
      $fatal(1, "scenario: +%s=%g is outside the parameter file's %g to %g C", name, value, temps[0], temps[temp_count-1]);
  endtask

  // reference clock, edges placed on absolute times so that they never drift

  real ref_origin;
  real ref_shift;
  real last_ref;
  int  ref_count;

  task automatic run_ref();
    real next;
    ref_count = 0;
    forever begin
      next = ref_origin + ref_count * period_ns - ref_shift;
      #(next - $realtime);
      ref_clk = 1'b1;
      last_ref = $realtime;
      #(0.5 * period_ns);
      ref_clk = 1'b0;
      ref_count++;
    end
  endtask

  // phase error at each fb edge against the nearest ref edge
  real phase_error_ps;
  always @(posedge fb) begin
    phase_error_ps = ($realtime - last_ref) * 1e3;
    if (phase_error_ps > 0.5e3 * period_ns)
      phase_error_ps = phase_error_ps - 1e3 * period_ns;
  end

  task automatic release_reset();
    #1;
    rst_n = 1'b0;
    #(10 * period_ns);
    rst_n = 1'b1;
  endtask

  // step

  real ref_times [$];
  real fb_times [$];
  always @(posedge ref_clk)
    if (!use_ctrl)
      ref_times.push_back($realtime);
  always @(posedge fb)
    if (!use_ctrl)
      fb_times.push_back($realtime);

  task automatic step_scenario();
    int  code, cycles, settled;
    real vctrl, step_ps, frequency, first_edge;

    int_arg("code", code);
    real_arg("vctrl", vctrl);
    real_arg("temp", temp);
    real_arg("step_ps", step_ps);
    int_arg("cycles", cycles);
    if (code < 0 || code > 7)
      $fatal(1, "scenario: +code=%0d is outside 0 to 7", code);
    if (cycles < 1)
      $fatal(1, "scenario: +cycles=%0d must be at least 1", cycles);
    if (step_ps < 0.0 || step_ps >= 0.5e3 * period_ns)
      $fatal(1, "scenario: +step_ps=%g must lie from 0 to half a reference period", step_ps);
    check_temp("temp", temp);

    use_ctrl = 1'b0;
    step_band = code;
    analog.filter.preset(vctrl);

    // the first fb edge on the first ref edge, after the settled cycles
    #0.001;
    settled = STEP_SETTLED_CYCLES;
    first_edge = 2.0 * period_ns;
    frequency = curve_at(code, temp, vctrl);
    $display("# free-running offset %.3f ppm at code %0d, %g V, %g C",
             (frequency / (divide_ratio * fref) - 1.0) * 1e6, code, vctrl, temp);
    analog.osc.start_running(frequency * (first_edge - scalar_at(DIVIDER_DELAY, temp) * 1e9 - $realtime) * 1e-9);

    ref_origin = first_edge;
    ref_shift = 0.0;
    fork
      run_ref();
    join_none
    #(first_edge + (settled - 0.5) * period_ns - $realtime);
    ref_shift = step_ps * 1e-3;
    #((cycles + 1) * period_ns);

    if (ref_times.size() < settled + cycles || fb_times.size() < settled + cycles)
      $fatal(1, "scenario: %0d ref and %0d fb edges, too few for %0d cycles", ref_times.size(), fb_times.size(), cycles);
    for (int k = 0; k < cycles; k++)
      $display("error %0d %.4f", k, (fb_times[settled + k] - ref_times[settled + k]) * 1e3);
  endtask

  // cold start

  real bias_time;
  real lock_time;
  always @(posedge bias_en)
    if (use_ctrl && bias_time < 0.0)
      bias_time = $realtime;
  always @(posedge locked)
    if (lock_time < 0.0)
      lock_time = $realtime;

  // a wait on an expression of $realtime would never wake, so the limit is polled
  task automatic wait_for_lock();
    while (lock_time < 0.0 && $realtime < LOCK_LIMIT_US * 1e3)
      #(period_ns);
  endtask

  task automatic cold_scenario();
    real_arg("temp", temp);
    check_temp("temp", temp);
    use_ctrl = 1'b1;
    fork
      run_ref();
    join_none
    release_reset();
    wait_for_lock();
    $display("cold_start_locked = %0d", lock_time >= 0.0);
    if (lock_time >= 0.0)
      $display("lock_time_us = %.3f", (lock_time - bias_time) * 1e-3);
    else
      $display("# no lock within %g us", LOCK_LIMIT_US);
    $display("band = %0d", ctrl_band);
    $display("cal_fail = %0d", cal_fail);
  endtask

  // temperature ramp

  bit  ramping;
  int  losses;
  real peak_ps;
  always @(negedge locked)
    if (ramping)
      losses++;
  always @(posedge fb)
    if (ramping) begin
      #0;
      if (phase_error_ps > peak_ps)
        peak_ps = phase_error_ps;
      if (-phase_error_ps > peak_ps)
        peak_ps = -phase_error_ps;
    end

  task automatic ramp_to(input real from, input real to, input real ramp_ms);
    int steps;
    steps = $rtoi(ramp_ms * 1e3 / RAMP_STEP_US + 0.5);
    for (int k = 1; k <= steps; k++) begin
      #(RAMP_STEP_US * 1e3);
      temp = from + (to - from) * k / steps;
    end
  endtask

  task automatic ramp_scenario();
    real start_temp, other_temp, ramp_ms;
    logic [2:0] kept_band;

    real_arg("start_temp", start_temp);
    real_arg("ramp_ms", ramp_ms);
    if (ramp_ms <= 0.0)
      $fatal(1, "scenario: +ramp_ms=%g must be positive", ramp_ms);
    if (start_temp == temps[0])
      other_temp = temps[temp_count-1];
    else if (start_temp == temps[temp_count-1])
      other_temp = temps[0];
    else
      $fatal(1, "scenario: +start_temp=%g must be an end of the parameter file's range, %g or %g C",
             start_temp, temps[0], temps[temp_count-1]);
    temp = start_temp;
    use_ctrl = 1'b1;
    fork
      run_ref();
    join_none
    release_reset();
    wait_for_lock();
    #(RAMP_SETTLE_US * 1e3);
    kept_band = ctrl_band;
    $display("ramp_locked = %0d", locked);
    if (!locked) begin
      $display("# no lock before the ramp, so the ramp is not run");
      $display("band = %0d", kept_band);
      return;
    end

    ramping = 1;
    ramp_to(start_temp, other_temp, ramp_ms);
    ramp_to(other_temp, start_temp, ramp_ms);
    ramping = 0;
    $display("ramp_losses = %0d", losses);
    $display("ramp_error_ps = %.3f", peak_ps);
    $display("band = %0d", kept_band);
    if (ctrl_band !== kept_band)
      $display("# band %0d at the end of the ramps", ctrl_band);
  endtask

  initial begin
    ref_clk = 1'b0;
    rst_n = 1'bx;
    use_ctrl = 1'b1;
    step_band = 3'd0;
    temp = 27.0;
    bias_time = -1.0;
    lock_time = -1.0;
    last_ref = 0.0;
    ramping = 0;
    losses = 0;
    peak_ps = 0.0;

    text_arg("params", param_file);
    text_arg("scenario", scenario);
    real_arg("fref", fref);
    if (fref <= 0.0)
      $fatal(1, "scenario: +fref=%g must be positive", fref);
    period_ns = 1e9 / fref;
    ref_origin = period_ns;
    ref_shift = 0.0;
    load_params(param_file);

    if (scenario == "step")
      step_scenario();
    else if (scenario == "ramp")
      ramp_scenario();
    else if (scenario == "cold")
      cold_scenario();
    else
      $fatal(1, "scenario: unknown +scenario=%s (step, ramp or cold)", scenario);
    $finish;
  end

endmodule
