module pilqa_band_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic        window_done,
  input  logic [10:0] window_count,
  output logic [2:0]  band,
  output logic        window_restart,
  output logic        done,
  output logic        fail
);

  localparam logic [10:0] TARGET    = 11'd1024;
  localparam logic [10:0] TOLERANCE = 11'd12;

  typedef enum logic [2:0] {IDLE, TRIAL, RESULT, NEIGHBOUR, FINISH} step_t;

  step_t       step;
  logic [1:0]  bit_index;
  logic [2:0]  code;
  logic [2:0]  result_code;
  logic [10:0] result_count;

  function automatic logic [10:0] distance(input logic [10:0] count);
    return (count >= TARGET) ? count - TARGET : TARGET - count;
  endfunction

  logic       at_or_above;
  logic [2:0] kept;

  assign at_or_above = (window_count >= TARGET);
  assign kept        = at_or_above ? band : code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step           <= IDLE;
      bit_index      <= '0;
      code           <= '0;
      band           <= '0;
      result_code    <= '0;
      result_count   <= '0;
      window_restart <= 1'b0;
      done           <= 1'b0;
      fail           <= 1'b0;
    end else begin
      window_restart <= 1'b0;
      done           <= 1'b0;

      if (abort) begin
        step <= IDLE;
      end else if (start) begin
        step           <= TRIAL;
        bit_index      <= 2'd2;
        code           <= '0;
        band           <= 3'b100;
        window_restart <= 1'b1;
      end else if (window_done) begin
        case (step)

          // successive approximation, bit 2 down to bit 0
          TRIAL: begin
            code <= kept;
            window_restart <= 1'b1;
            if (bit_index != 2'd0) begin
              bit_index <= bit_index - 2'd1;
              band      <= kept | (3'b001 << (bit_index - 2'd1));
            end else begin
              step <= RESULT;
              band <= kept;
            end
          end

          // measure the result, then the neighbour on the side of the target
          RESULT: begin
            result_code  <= band;
            result_count <= window_count;
            if (at_or_above && band != 3'd7) begin
              step           <= NEIGHBOUR;
              band           <= band + 3'd1;
              window_restart <= 1'b1;
            end else if (!at_or_above && band != 3'd0) begin
              step           <= NEIGHBOUR;
              band           <= band - 3'd1;
              window_restart <= 1'b1;
            end else begin
              step <= FINISH;
              done <= 1'b1;
              fail <= distance(window_count) > TOLERANCE;
            end
          end

          // a tie keeps the result
          NEIGHBOUR: begin
            step <= FINISH;
            done <= 1'b1;
            if (distance(window_count) < distance(result_count)) begin
              fail <= distance(window_count) > TOLERANCE;
            end else begin
              band <= result_code;
              fail <= distance(result_count) > TOLERANCE;
            end
          end

          default: ;
        endcase
      end
    end

endmodule
