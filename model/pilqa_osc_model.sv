`timescale 1ns / 1fs

module pilqa_osc_model (
  input  logic [2:0] band,
  input  logic       bias_en,
  input  real        temp,
  input  real        wave_start,
  input  real        wave_slope,
  input  real        wave_rate1,
  input  real        wave_rate2,
  input  real        vctrl_base,
  input  real        vctrl_amp1,
  input  real        vctrl_amp2,
  input  real        vctrl_area,
  input  int         interval,
  output logic       mark,
  output real        period
);

  import pilqa_model_pkg::*;

  localparam real GUARD_S = 2e-9;

  // the band's curve at the present temperature
  real        table_temp;
  logic [2:0] table_band;
  real        frequency [0:MAX_POINTS-1];
  real        fastest;

  // frequency as offset + gain * vctrl on the segment that held vctrl at the last event, so the phase
  // between events is offset * time + gain * area under vctrl
  real offset;
  real gain;
  real v_now;
  real area_now;

  bit  running;
  bit  exact;
  real remaining;
  real last_time;
  real last_area;
  int  generation;
  int  wake;
  int  start_generation;
  int  start_wake;

  initial begin
    mark = 1'b0;
    period = 0.0;
    running = 0;
    exact = 0;
    fastest = 0.0;
    remaining = 0.0;
    last_time = 0.0;
    last_area = 0.0;
    generation = 0;
    wake = 0;
    start_generation = 0;
    start_wake = 0;
    offset = 0.0;
    gain = 0.0;
    table_temp = -1e9;
    table_band = 3'bx;
  end

  function automatic real frequency_now();
    return offset + gain * wave_value(vctrl_base, wave_slope, vctrl_amp1, wave_rate1, vctrl_amp2, wave_rate2,
                                      $realtime * 1e-9 - wave_start);
  endfunction

  // vctrl and the area under it now, on the filter's present waveform
  // every read of a real port goes through icarus's vpi, so each port is read once into a local
  task automatic sample(input real now);
    real t, e1, e2, base, slope, amp1, amp2, rate1, rate2;
    t = now - wave_start;
    base = vctrl_base;
    amp1 = vctrl_amp1;
    amp2 = vctrl_amp2;
    if (t == 0.0) begin
      v_now = base + amp1 + amp2;
      area_now = vctrl_area;
    end else begin
      slope = wave_slope;
      rate1 = wave_rate1;
      rate2 = wave_rate2;
      e1 = $exp(rate1 * t);
      e2 = $exp(rate2 * t);
      v_now = base + slope * t + amp1 * e1 + amp2 * e2;
      area_now = vctrl_area + base * t + 0.5 * slope * t * t
               + amp1 * decay_integral(rate1, t) + amp2 * decay_integral(rate2, t);
    end
  endtask

  task automatic advance();
    real now;
    now = $realtime * 1e-9;
    sample(now);
    if (running)
      remaining = remaining - offset * (now - last_time) - gain * (area_now - last_area);
    last_time = now;
    last_area = area_now;
  endtask

  task automatic linearise();
    int i;
    if (temp != table_temp || band !== table_band) begin
      fastest = 0.0;
      for (int p = 0; p < point_count; p++) begin
        frequency[p] = curve_point(band, temp, p);
        if (frequency[p] > fastest)
          fastest = frequency[p];
      end
      table_temp = temp;
      table_band = band;
    end
    if (v_now <= points[0]) begin
      gain = 0.0;
      offset = frequency[0];
    end else if (v_now >= points[point_count-1]) begin
      gain = 0.0;
      offset = frequency[point_count-1];
    end else begin
      i = 0;
      while (i < point_count - 2 && v_now > points[i+1])
        i++;
      gain = (frequency[i+1] - frequency[i]) / (points[i+1] - points[i]);
      offset = frequency[i] - gain * points[i];
    end
  endtask

  // the mark time is solved by newton steps on the exact phase, which costs most of the model's time.
  // a wake at the earliest time the band's fastest frequency allows comes first, so changes of vctrl
  // before it need no solution.
  task automatic schedule();
    real tau, t, e1, e2, v, area, error, rate, correction;
    real start, base, slope, amp1, amp2, rate1, rate2, area_start;
    int  steps;
    generation++;
    if (!running)
      return;
    rate = offset + gain * v_now;
    if (rate <= 0.0)
      $fatal(1, "oscillator model: frequency %g Hz on code %0d", rate, band);
    tau = remaining / fastest;
    exact = (tau < GUARD_S);
    if (exact) begin
      tau = remaining / rate;
      correction = 1.0;
      steps = 0;
      start = wave_start;
      base = vctrl_base;
      slope = wave_slope;
      amp1 = vctrl_amp1;
      amp2 = vctrl_amp2;
      rate1 = wave_rate1;
      rate2 = wave_rate2;
      area_start = vctrl_area;
      while (gain != 0.0 && steps < 6 && (correction > 1e-17 || correction < -1e-17)) begin
        t = last_time + tau - start;
        e1 = $exp(rate1 * t);
        e2 = $exp(rate2 * t);
        v = base + slope * t + amp1 * e1 + amp2 * e2;
        area = area_start + base * t + 0.5 * slope * t * t
             + (rate1 == 0.0 ? amp1 * t : amp1 * (e1 - 1.0) / rate1)
             + (rate2 == 0.0 ? amp2 * t : amp2 * (e2 - 1.0) / rate2);
        error = offset * tau + gain * (area - last_area) - remaining;
        correction = error / (offset + gain * v);
        tau = tau - correction;
        steps++;
      end
    end
    if (tau < 0.0)
      tau = 0.0;
    wake <= #(tau * 1e9) generation;
  endtask

  task automatic start_running(input real cycles);
    running = 1;
    last_time = $realtime * 1e-9;
    sample(last_time);
    last_area = area_now;
    remaining = cycles;
    linearise();
    schedule();
  endtask

  // a new waveform only matters once the mark is close
  always @(interval)
    if (loaded && exact) begin
      advance();
      linearise();
      schedule();
    end

  always @(band or temp)
    if (loaded) begin
      advance();
      linearise();
      schedule();
    end

  // one mark every divide_ratio cycles
  always @(wake)
    if (wake == generation && running) begin
      advance();
      linearise();
      if (exact) begin
        period = divide_ratio / (offset + gain * v_now);
        mark = !mark;
        remaining = remaining + divide_ratio;
      end
      schedule();
    end

  // start from rest after the start time, or never
  always @(posedge bias_en)
    if (loaded && !running) begin
      start_generation++;
      if (starts_at(temp))
        start_wake <= #(scalar_at(START_TIME, temp) * 1e9) start_generation;
    end

  always @(start_wake)
    if (start_wake == start_generation && bias_en && !running)
      start_running(divide_ratio);

  always @(negedge bias_en) begin
    start_generation++;
    if (running) begin
      advance();
      running = 0;
      generation++;
    end
  end

endmodule
