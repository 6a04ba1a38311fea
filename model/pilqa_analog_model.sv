`timescale 1ns / 1fs

module pilqa_analog_model (
  input  logic       ref_clk,
  input  logic [2:0] band,
  input  logic       cp_en,
  input  logic       hold,
  input  logic       bias_en,
  input  real        temp,
  output logic       fb,
  output logic       up,
  output logic       dn
);

  real  current;
  real  wave_start, wave_slope, wave_rate1, wave_rate2;
  real  pump_base, pump_amp1, pump_amp2;
  real  vctrl_base, vctrl_amp1, vctrl_amp2, vctrl_area;
  int   interval;
  int   tick;
  logic mark;
  real  period;

  pilqa_pfd_model pfd (
    .ref_clk(ref_clk),
    .fb_clk (fb),
    .temp   (temp),
    .up     (up),
    .dn     (dn)
  );

  pilqa_pump_model pump (
    .up        (up),
    .dn        (dn),
    .cp_en     (cp_en),
    .bias_en   (bias_en),
    .temp      (temp),
    .wave_start(wave_start),
    .wave_slope(wave_slope),
    .wave_rate1(wave_rate1),
    .wave_rate2(wave_rate2),
    .node_base (pump_base),
    .node_amp1 (pump_amp1),
    .node_amp2 (pump_amp2),
    .tick      (tick),
    .current   (current)
  );

  pilqa_filter_model filter (
    .current   (current),
    .hold      (hold),
    .bias_en   (bias_en),
    .temp      (temp),
    .wave_start(wave_start),
    .wave_slope(wave_slope),
    .wave_rate1(wave_rate1),
    .wave_rate2(wave_rate2),
    .pump_base (pump_base),
    .pump_amp1 (pump_amp1),
    .pump_amp2 (pump_amp2),
    .vctrl_base(vctrl_base),
    .vctrl_amp1(vctrl_amp1),
    .vctrl_amp2(vctrl_amp2),
    .vctrl_area(vctrl_area),
    .interval  (interval),
    .tick      (tick)
  );

  pilqa_osc_model osc (
    .band      (band),
    .bias_en   (bias_en),
    .temp      (temp),
    .wave_start(wave_start),
    .wave_slope(wave_slope),
    .wave_rate1(wave_rate1),
    .wave_rate2(wave_rate2),
    .vctrl_base(vctrl_base),
    .vctrl_amp1(vctrl_amp1),
    .vctrl_amp2(vctrl_amp2),
    .vctrl_area(vctrl_area),
    .interval  (interval),
    .mark      (mark),
    .period    (period)
  );

  pilqa_div_model divider (
    .mark  (mark),
    .period(period),
    .temp  (temp),
    .fb    (fb)
  );

endmodule
