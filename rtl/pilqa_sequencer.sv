module pilqa_sequencer (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       enable,
  input  logic       manual,
  input  logic [2:0] manual_band,
  input  logic       restart,
  input  logic [3:0] bias_settle,

  input  logic       ref_lost,
  input  logic [3:0] fb_step,

  input  logic       search_done,
  input  logic       search_fail,
  input  logic [2:0] search_band,
  input  logic       lock_locked,
  input  logic       lock_lost,
  input  logic       lock_timeout,

  output logic       bias_en,
  output logic       hold,
  output logic       cp_en,
  output logic [2:0] band,
  output logic       search_start,
  output logic       search_abort,
  output logic       lock_enable,
  output logic       handover,
  output logic       cal_fail_set,
  output logic [1:0] phase
);

  localparam logic [8:0] HOLD_CYCLES = 9'd96;
  localparam logic [4:0] FB_IDLE_MAX = 5'd31;

  typedef enum logic [2:0] {OFF, BIAS_SETTLE, HOLD_SETTLE, SEARCH, LOOP_SETTLE, LOCKED} state_t;

  state_t     state;
  state_t     next_state;
  logic [8:0] timer;
  logic [2:0] kept_band;
  logic [4:0] fb_idle;
  logic       fb_missing;
  logic       running;
  logic       fail_now;

  // fb missing, checked from the search onward
  assign running    = (state == SEARCH) || (state == LOOP_SETTLE) || (state == LOCKED);
  assign fb_missing = running && (fb_idle == FB_IDLE_MAX) && (fb_step == 4'd0);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      fb_idle <= '0;
    else if (!running || fb_step != 4'd0)
      fb_idle <= '0;
    else if (fb_idle != FB_IDLE_MAX)
      fb_idle <= fb_idle + 5'd1;

  // next state
  always_comb begin
    next_state = state;
    fail_now   = 1'b0;

    case (state)
      OFF:
        if (enable)
          next_state = BIAS_SETTLE;
      BIAS_SETTLE:
        if (timer == 9'd1)
          next_state = HOLD_SETTLE;
      HOLD_SETTLE:
        if (timer == 9'd1 && manual)
          next_state = LOOP_SETTLE;
        else if (timer == 9'd1)
          next_state = SEARCH;
      SEARCH:
        if (search_done && search_fail) begin
          next_state = HOLD_SETTLE;
          fail_now   = 1'b1;
        end else if (search_done) begin
          next_state = LOOP_SETTLE;
        end
      LOOP_SETTLE:
        if (lock_locked)
          next_state = LOCKED;
        else if (lock_timeout) begin
          next_state = HOLD_SETTLE;
          fail_now   = 1'b1;
        end
      LOCKED:
        if (lock_lost)
          next_state = HOLD_SETTLE;
      default:
        next_state = OFF;
    endcase

    if (state != OFF && state != BIAS_SETTLE && (restart || ref_lost))
      next_state = HOLD_SETTLE;

    if (fb_missing && !restart && !ref_lost) begin
      next_state = HOLD_SETTLE;
      fail_now   = 1'b1;
    end

    if (!enable)
      next_state = OFF;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= OFF;
      timer        <= '0;
      kept_band    <= '0;
      bias_en      <= 1'b0;
      hold         <= 1'b1;
      cp_en        <= 1'b0;
      search_start <= 1'b0;
      search_abort <= 1'b0;
      handover     <= 1'b0;
      cal_fail_set <= 1'b0;
    end else begin
      state        <= next_state;
      search_start <= 1'b0;
      search_abort <= 1'b0;
      handover     <= 1'b0;
      cal_fail_set <= fail_now && enable;

      if (timer != 9'd0)
        timer <= timer - 9'd1;

      if (next_state != state || (next_state == HOLD_SETTLE && (restart || ref_lost || fail_now))) begin
        case (next_state)
          OFF:
            search_abort <= 1'b1;
          BIAS_SETTLE:
            timer <= {{1'b0, bias_settle} + 5'd1, 4'd0};
          HOLD_SETTLE: begin
            timer        <= HOLD_CYCLES;
            search_abort <= 1'b1;
          end
          SEARCH:
            search_start <= 1'b1;
          LOOP_SETTLE: begin
            handover <= (state != LOOP_SETTLE);
            if (state == SEARCH)
              kept_band <= search_band;
            else if (state == HOLD_SETTLE)
              kept_band <= manual_band;
          end
          default: ;
        endcase
      end

      bias_en <= (next_state != OFF);
      hold    <= (next_state != LOOP_SETTLE) && (next_state != LOCKED);
      cp_en   <= (next_state == LOOP_SETTLE) || (next_state == LOCKED);
    end

  assign band        = (state == SEARCH) ? search_band : kept_band;
  assign lock_enable = (state == LOOP_SETTLE && !handover) || (state == LOCKED);

  always_comb
    case (state)
      HOLD_SETTLE, SEARCH: phase = 2'd1;
      LOOP_SETTLE:         phase = 2'd2;
      LOCKED:              phase = 2'd3;
      default:             phase = 2'd0;
    endcase

endmodule
