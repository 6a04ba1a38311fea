`timescale 1ns / 1fs

module pilqa_div_model (
  input  logic mark,
  input  real  period,
  input  real  temp,
  output logic fb
);

  import pilqa_model_pkg::*;

  real  delay_temp;
  real  delay;
  logic previous;

  initial begin
    fb = 1'b0;
    previous = 1'b0;
    delay_temp = -1e9;
  end

  // a mark every divide_ratio oscillator cycles, fb high for half of the present period
  always @(mark)
    if (loaded && mark !== previous) begin
      previous = mark;
      if (temp != delay_temp) begin
        delay = scalar_at(DIVIDER_DELAY, temp) * 1e9;
        delay_temp = temp;
      end
      fb <= #(delay) 1'b1;
      fb <= #(delay + 0.5e9 * period) 1'b0;
    end

endmodule
