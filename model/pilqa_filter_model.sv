`timescale 1ns / 1fs

module pilqa_filter_model (
  input  real  current,
  input  logic hold,
  input  logic bias_en,
  input  real  temp,
  output real  wave_start,
  output real  wave_slope,
  output real  wave_rate1,
  output real  wave_rate2,
  output real  pump_base,
  output real  pump_amp1,
  output real  pump_amp2,
  output real  vctrl_base,
  output real  vctrl_amp1,
  output real  vctrl_amp2,
  output real  vctrl_area,
  output int   interval,
  output int   tick
);

  import pilqa_model_pkg::*;

  localparam real HOLD_TICK_NS = 0.25;
  localparam real PUMP_TICK_NS = 1.0;
  localparam real RAIL_TICK_NS = 4.0;
  localparam real AT_TARGET    = 1e-6;

  // each node is base + slope * t + amp1 * exp(rate1 * t) + amp2 * exp(rate2 * t) from wave_start;
  // the pump node and vctrl are the outputs, c1 is kept here
  real c1_base;
  real c1_amp1;
  real c1_amp2;

  bit  held;
  int  clamp;
  int  generation;
  int  wake;

  // constants at the present temperature
  real cached_temp;
  real r1, r3, vmid, limit;
  real mode1, mode2, w1_c1, w1_ctrl, w2_c1, w2_ctrl, det;

  initial begin
    wave_start = 0.0;
    wave_slope = 0.0;
    wave_rate1 = 0.0;
    wave_rate2 = 0.0;
    pump_base = 0.0;
    pump_amp1 = 0.0;
    pump_amp2 = 0.0;
    vctrl_base = 0.0;
    vctrl_amp1 = 0.0;
    vctrl_amp2 = 0.0;
    vctrl_area = 0.0;
    c1_base = 0.0;
    c1_amp1 = 0.0;
    c1_amp2 = 0.0;
    held = 0;
    clamp = 0;
    generation = 0;
    wake = 0;
    cached_temp = -1e9;
    interval = 0;
    tick = 0;
  end

  function automatic real vctrl_now();
    return wave_value(vctrl_base, wave_slope, vctrl_amp1, wave_rate1, vctrl_amp2, wave_rate2, $realtime * 1e-9 - wave_start);
  endfunction

  function automatic real pump_node_now();
    return wave_value(pump_base, wave_slope, pump_amp1, wave_rate1, pump_amp2, wave_rate2, $realtime * 1e-9 - wave_start);
  endfunction

  function automatic real c1_now();
    return wave_value(c1_base, wave_slope, c1_amp1, wave_rate1, c1_amp2, wave_rate2, $realtime * 1e-9 - wave_start);
  endfunction

  task automatic refresh();
    real g1, g3, a, b, c, q;
    cached_temp = temp;
    r1 = scalar_at(R1, temp);
    r3 = scalar_at(R3, temp);
    vmid = scalar_at(VMID, temp);
    limit = scalar_at(HOLD_CURRENT, temp);

    // the two decaying modes of the free filter, beside its common ramp
    g1 = 1.0 / r1;
    g3 = 1.0 / r3;
    a = c1 * c2 * c3;
    b = c2 * (c1 * g3 + c3 * g1) + (g1 + g3) * c1 * c3;
    c = g1 * g3 * (c1 + c2 + c3);
    q = -0.5 * (b + $sqrt(b * b - 4.0 * a * c));
    mode1 = q / a;
    mode2 = c / q;
    w1_c1   = g1 / (mode1 * c1 + g1) - 1.0;
    w1_ctrl = g3 / (mode1 * c3 + g3) - 1.0;
    w2_c1   = g1 / (mode2 * c1 + g1) - 1.0;
    w2_ctrl = g3 / (mode2 * c3 + g3) - 1.0;
    det = w1_c1 * w2_ctrl - w2_c1 * w1_ctrl;
  endtask

  // hold buffer at vmid: c1 and c3 settle on their own resistors
  task automatic settle_held(input real v_c1, input real v_ctrl);
    wave_slope = 0.0;
    wave_rate1 = -1.0 / (r1 * c1);
    wave_rate2 = -1.0 / (r3 * c3);
    c1_base    = vmid;
    c1_amp1    = v_c1 - vmid;
    c1_amp2    = 0.0;
    pump_base  = vmid;
    pump_amp1  = 0.0;
    pump_amp2  = 0.0;
    vctrl_base = vmid;
    vctrl_amp1 = 0.0;
    vctrl_amp2 = v_ctrl - vmid;
  endtask

  // constant current into the pump node: a common ramp and the two modes
  task automatic drive(input real v_c1, input real v_pump, input real v_ctrl, input real u);
    real ramp, offset_c1, offset_ctrl, y_c1, y_ctrl, k1, k2, level;
    ramp = u / (c1 + c2 + c3);
    offset_c1 = -r1 * c1 * ramp;
    offset_ctrl = -r3 * c3 * ramp;
    y_c1 = v_c1 - offset_c1 - v_pump;
    y_ctrl = v_ctrl - offset_ctrl - v_pump;
    k1 = (y_c1 * w2_ctrl - y_ctrl * w2_c1) / det;
    k2 = (y_ctrl * w1_c1 - y_c1 * w1_ctrl) / det;
    level = v_pump - k1 - k2;

    wave_slope = ramp;
    wave_rate1 = mode1;
    wave_rate2 = mode2;
    c1_base    = level + offset_c1;
    c1_amp1    = k1 * (w1_c1 + 1.0);
    c1_amp2    = k2 * (w2_c1 + 1.0);
    pump_base  = level;
    pump_amp1  = k1;
    pump_amp2  = k2;
    vctrl_base = level + offset_ctrl;
    vctrl_amp1 = k1 * (w1_ctrl + 1.0);
    vctrl_amp2 = k2 * (w2_ctrl + 1.0);
  endtask

  task automatic update(input bit from_tick);
    real now, t, e1, e2, v_c1, v_pump, v_ctrl, need;

    // the waveform so far, and the area under vctrl for the oscillator's phase
    now = $realtime * 1e-9;
    t = now - wave_start;
    if (t == 0.0) begin
      v_c1   = c1_base + c1_amp1 + c1_amp2;
      v_pump = pump_base + pump_amp1 + pump_amp2;
      v_ctrl = vctrl_base + vctrl_amp1 + vctrl_amp2;
    end else begin
      e1 = $exp(wave_rate1 * t);
      e2 = $exp(wave_rate2 * t);
      v_c1   = c1_base + wave_slope * t + c1_amp1 * e1 + c1_amp2 * e2;
      v_pump = pump_base + wave_slope * t + pump_amp1 * e1 + pump_amp2 * e2;
      v_ctrl = vctrl_base + wave_slope * t + vctrl_amp1 * e1 + vctrl_amp2 * e2;
      vctrl_area = vctrl_area + vctrl_base * t + 0.5 * wave_slope * t * t
                 + vctrl_amp1 * decay_integral(wave_rate1, t) + vctrl_amp2 * decay_integral(wave_rate2, t);
    end
    wave_start = now;

    if (!loaded) begin
      held = 0;
      clamp = 0;
    end else begin
      if (temp != cached_temp)
        refresh();
      if (hold && bias_en) begin
        need = (vmid - v_c1) / r1 + (vmid - v_ctrl) / r3 - current;

        // held at vmid until the buffer runs out of current, slewing at its limit otherwise
        if (held || (v_pump - vmid) ** 2 <= AT_TARGET ** 2 || (clamp != 0 && (vmid - v_pump) * clamp <= 0.0)) begin
          if (need <= limit && need >= -limit) begin
            held = 1;
            clamp = 0;
            settle_held(v_c1, v_ctrl);
          end else begin
            held = 0;
            clamp = (need > 0.0) ? 1 : -1;
            drive(v_c1, vmid, v_ctrl, current + clamp * limit);
          end
        end else begin
          held = 0;
          clamp = (vmid > v_pump) ? 1 : -1;
          drive(v_c1, v_pump, v_ctrl, current + clamp * limit);
        end
      end else begin
        held = 0;
        clamp = 0;
        drive(v_c1, v_pump, v_ctrl, current);
      end
    end

    // re-evaluate the buffer and the pump while either drives the filter. the pump is looked at again
    // only after the detector's reset pulse, to keep locked cycles cheap, and coarsely once its output
    // has left the control range, where a pinned loop would otherwise cost most of a run.
    generation++;
    if (clamp != 0)
      wake <= #(HOLD_TICK_NS) generation;
    else if (current != 0.0 && loaded && (v_pump < points[0] || v_pump > points[point_count-1]))
      wake <= #(RAIL_TICK_NS) generation;
    else if (current != 0.0)
      wake <= #(PUMP_TICK_NS) generation;

    if (from_tick)
      tick++;
    interval++;
  endtask

  task automatic preset(input real v);
    wave_start = $realtime * 1e-9;
    wave_slope = 0.0;
    c1_base = v;
    c1_amp1 = 0.0;
    c1_amp2 = 0.0;
    pump_base = v;
    pump_amp1 = 0.0;
    pump_amp2 = 0.0;
    vctrl_base = v;
    vctrl_amp1 = 0.0;
    vctrl_amp2 = 0.0;
    held = 0;
    clamp = 0;
    update(0);
  endtask

  always @(current or hold or bias_en or temp)
    update(0);

  always @(wake)
    if (wake == generation)
      update(1);

endmodule
