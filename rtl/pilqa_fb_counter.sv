module pilqa_fb_counter (
  input  logic       fb_clk,
  input  logic       fb_rst_n,
  output logic [3:0] gray
);

  logic [3:0] count;
  logic [3:0] next_count;

  assign next_count = count + 4'd1;

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= next_count;
      gray  <= next_count ^ (next_count >> 1);
    end

endmodule
