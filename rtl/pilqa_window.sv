module pilqa_window (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic [3:0]  fb_step,
  output logic        done,
  output logic [10:0] count
);

  localparam logic [10:0] COUNT_MAX = 11'h7ff;

  logic [9:0]  cycle;
  logic [10:0] tally;
  logic [11:0] sum;

  assign sum = {1'b0, tally} + {8'd0, fb_step};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle <= '0;
      tally <= '0;
      done  <= 1'b0;
      count <= '0;
    end else if (restart) begin
      cycle <= '0;
      tally <= '0;
      done  <= 1'b0;
    end else begin
      cycle <= cycle + 10'd1;
      done  <= (cycle == 10'd1023);
      if (cycle == 10'd1023) begin
        count <= sum[11] ? COUNT_MAX : sum[10:0];
        tally <= '0;
      end else begin
        tally <= sum[11] ? COUNT_MAX : sum[10:0];
      end
    end

endmodule
