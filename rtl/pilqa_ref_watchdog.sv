module pilqa_ref_watchdog (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic fb_clk,
  input  logic fb_rst_n,
  output logic ref_lost
);

  logic [1:0] ref_count;
  logic       ref_bit;
  logic       ref_bit_last;
  logic [2:0] idle;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      ref_count <= '0;
    else
      ref_count <= ref_count + 2'd1;

  pilqa_sync ref_bit_sync (
    .clk  (fb_clk),
    .rst_n(fb_rst_n),
    .d    (ref_count[1]),
    .q    (ref_bit)
  );

  // eight fb cycles with no change of the ref bit
  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      ref_bit_last <= 1'b0;
      idle         <= '0;
      ref_lost     <= 1'b0;
    end else begin
      ref_bit_last <= ref_bit;
      if (ref_bit != ref_bit_last) begin
        idle     <= '0;
        ref_lost <= 1'b0;
      end else if (idle == 3'd7) begin
        ref_lost <= 1'b1;
      end else begin
        idle <= idle + 3'd1;
      end
    end

endmodule
