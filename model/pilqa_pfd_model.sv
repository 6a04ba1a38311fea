`timescale 1ns / 1fs

module pilqa_pfd_model (
  input  logic ref_clk,
  input  logic fb_clk,
  input  real  temp,
  output logic up,
  output logic dn
);

  import pilqa_model_pkg::*;

  logic resetting;
  real  width_temp;
  real  width;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    resetting = 1'b0;
    width_temp = -1e9;
  end

  // edges that arrive while the reset pulse is on are lost, as in the nand detector
  always @(posedge ref_clk)
    if (!resetting)
      up = 1'b1;

  always @(posedge fb_clk)
    if (!resetting)
      dn = 1'b1;

  always @(posedge (up && dn)) begin
    resetting = 1'b1;
    if (temp != width_temp) begin
      width = scalar_at(RESET_WIDTH, temp) * 1e9;
      width_temp = temp;
    end
    #(width);
    up = 1'b0;
    dn = 1'b0;
    resetting = 1'b0;
  end

endmodule
