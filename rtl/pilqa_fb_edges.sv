module pilqa_fb_edges (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] fb_gray,
  output logic [3:0] step
);

  logic [3:0] gray_sync;
  logic [3:0] binary;
  logic [3:0] previous;
  logic       advanced;

  pilqa_sync #(.WIDTH(4)) gray_sync_stage (
    .clk  (clk),
    .rst_n(rst_n),
    .d    (fb_gray),
    .q    (gray_sync)
  );

  assign binary = gray_sync ^ (gray_sync >> 1) ^ (gray_sync >> 2) ^ (gray_sync >> 3);

  // the first advance only arms the count, so a stale value after reset is never counted
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous <= '0;
      advanced <= 1'b0;
      step     <= '0;
    end else begin
      previous <= binary;
      if (binary != previous)
        advanced <= 1'b1;
      step <= advanced ? binary - previous : 4'd0;
    end

endmodule
