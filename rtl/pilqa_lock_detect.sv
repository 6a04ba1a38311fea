module pilqa_lock_detect (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        window_done,
  input  logic [10:0] window_count,
  input  logic [3:0]  fb_step,
  output logic        locked,
  output logic        lost,
  output logic        timeout
);

  localparam logic [10:0] TARGET     = 11'd1024;
  localparam int          LOCK_RUN   = 4;
  localparam int          SETTLE_MAX = 16;
  localparam logic signed [5:0] SLIP_LIMIT = 6'sd3;

  logic [10:0]       error;
  logic              window_good;
  logic              window_bad;
  logic [2:0]        good_run;
  logic [4:0]        windows;
  logic signed [4:0] slip;
  logic signed [5:0] slip_next;

  assign error       = (window_count >= TARGET) ? window_count - TARGET : TARGET - window_count;
  assign window_good = (error <= 11'd1);
  assign window_bad  = !window_good;

  // fb minus ref edges, saturating well past the limit
  always_comb begin
    slip_next = slip + $signed({2'b00, fb_step}) - 6'sd1;
    if (slip_next > 6'sd15)
      slip_next = 6'sd15;
    else if (slip_next < -6'sd15)
      slip_next = -6'sd15;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      locked   <= 1'b0;
      lost     <= 1'b0;
      timeout  <= 1'b0;
      good_run <= '0;
      windows  <= '0;
      slip     <= '0;
    end else if (!enable) begin
      locked   <= 1'b0;
      lost     <= 1'b0;
      timeout  <= 1'b0;
      good_run <= '0;
      windows  <= '0;
      slip     <= '0;
    end else if (!locked) begin
      lost <= 1'b0;
      slip <= '0;
      if (window_done) begin
        good_run <= window_good ? good_run + 3'd1 : 3'd0;
        if (window_good && good_run == 3'(LOCK_RUN - 1))
          locked <= 1'b1;
        else if (windows == 5'(SETTLE_MAX - 1))
          timeout <= 1'b1;
        if (windows != 5'(SETTLE_MAX - 1))
          windows <= windows + 5'd1;
      end
    end else begin
      slip <= slip_next[4:0];
      if ((window_done && window_bad) || slip_next >= SLIP_LIMIT || slip_next <= -SLIP_LIMIT)
        lost <= 1'b1;
    end

endmodule
