`timescale 1ns / 1fs

module pilqa_pump_model #(
  parameter real SUPPLY = 1.8
) (
  input  logic up,
  input  logic dn,
  input  logic cp_en,
  input  logic bias_en,
  input  real  temp,
  input  real  wave_start,
  input  real  wave_slope,
  input  real  wave_rate1,
  input  real  wave_rate2,
  input  real  node_base,
  input  real  node_amp1,
  input  real  node_amp2,
  input  int   tick,
  output real  current
);

  import pilqa_model_pkg::*;

  int  i;
  int  last;
  real share;
  real elapsed;
  real node;
  real sink;
  real source;
  real table_temp;
  real sink_table [0:MAX_POINTS-1];
  real source_table [0:MAX_POINTS-1];

  initial begin
    current = 0.0;
    table_temp = -1e9;
  end

  // past the control range the output runs out of headroom towards the rail
  always @(up or dn or cp_en or bias_en or temp or tick)
    if (!loaded || !cp_en || !bias_en || (!up && !dn)) begin
      current = 0.0;
    end else begin
      if (temp != table_temp) begin
        for (int p = 0; p < point_count; p++) begin
          sink_table[p] = curve_point(ISINK, temp, p);
          source_table[p] = curve_point(ISOURCE, temp, p);
        end
        table_temp = temp;
      end

      elapsed = $realtime * 1e-9 - wave_start;
      node = (elapsed == 0.0) ? node_base + node_amp1 + node_amp2
           : node_base + wave_slope * elapsed + node_amp1 * $exp(wave_rate1 * elapsed) + node_amp2 * $exp(wave_rate2 * elapsed);

      last = point_count - 1;
      if (node <= points[0]) begin
        sink = (node <= 0.0) ? 0.0 : sink_table[0] * node / points[0];
        source = source_table[0];
      end else if (node >= points[last]) begin
        sink = sink_table[last];
        source = (node >= SUPPLY) ? 0.0 : source_table[last] * (SUPPLY - node) / (SUPPLY - points[last]);
      end else begin
        i = 0;
        while (i < last - 1 && node > points[i+1])
          i++;
        share = (node - points[i]) / (points[i+1] - points[i]);
        sink = sink_table[i] + (sink_table[i+1] - sink_table[i]) * share;
        source = source_table[i] + (source_table[i+1] - source_table[i]) * share;
      end

      current = (dn ? source : 0.0) - (up ? sink : 0.0);
    end

endmodule
