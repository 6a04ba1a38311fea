module pilqa_ctrl (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       rst_n,

  input  logic [1:0] bus_addr,
  input  logic [7:0] bus_wdata,
  input  logic       bus_write,
  input  logic       bus_read,
  output logic [7:0] bus_rdata,

  output logic [2:0] band,
  output logic       cp_en,
  output logic       hold,
  output logic       bias_en,
  output logic       locked,
  output logic       cal_fail,
  output logic       ref_missing
);

  logic        ref_rst_n;
  logic        fb_rst_n;
  logic [3:0]  fb_gray;
  logic [3:0]  fb_step;
  logic        ref_lost_fb;
  logic        ref_lost;

  logic        enable;
  logic        manual;
  logic [2:0]  manual_band;
  logic        restart;
  logic [3:0]  bias_settle;
  logic        cal_fail_reg;
  logic        ref_missing_reg;

  logic        search_start;
  logic        search_abort;
  logic        search_done;
  logic        search_fail;
  logic [2:0]  search_band;
  logic        search_restart;
  logic        lock_enable;
  logic        lock_locked;
  logic        lock_lost;
  logic        lock_timeout;
  logic        handover;
  logic        cal_fail_set;
  logic        window_done;
  logic [10:0] window_count;
  logic        seq_bias_en;
  logic        seq_hold;
  logic        seq_cp_en;
  logic [1:0]  phase;

  // reset release in each domain
  pilqa_reset_sync ref_reset (
    .clk      (ref_clk),
    .rst_n    (rst_n),
    .rst_n_out(ref_rst_n)
  );

  // fb does not run during reset, so its registers clear asynchronously
  pilqa_reset_sync fb_reset (
    .clk      (fb_clk),
    .rst_n    (rst_n),
    .rst_n_out(fb_rst_n)
  );

  // fb edge count into the ref domain
  pilqa_fb_counter fb_counter (
    .fb_clk  (fb_clk),
    .fb_rst_n(fb_rst_n),
    .gray    (fb_gray)
  );

  pilqa_fb_edges fb_edges (
    .clk    (ref_clk),
    .rst_n  (ref_rst_n),
    .fb_gray(fb_gray),
    .step   (fb_step)
  );

  // ref watchdog
  pilqa_ref_watchdog watchdog (
    .ref_clk  (ref_clk),
    .ref_rst_n(ref_rst_n),
    .fb_clk   (fb_clk),
    .fb_rst_n (fb_rst_n),
    .ref_lost (ref_lost_fb)
  );

  pilqa_sync ref_lost_sync (
    .clk  (ref_clk),
    .rst_n(ref_rst_n),
    .d    (ref_lost_fb),
    .q    (ref_lost)
  );

  // windows, search and lock
  pilqa_window window (
    .clk    (ref_clk),
    .rst_n  (ref_rst_n),
    .restart(search_restart || handover),
    .fb_step(fb_step),
    .done   (window_done),
    .count  (window_count)
  );

  pilqa_band_search band_search (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .start         (search_start),
    .abort         (search_abort),
    .window_done   (window_done),
    .window_count  (window_count),
    .band          (search_band),
    .window_restart(search_restart),
    .done          (search_done),
    .fail          (search_fail)
  );

  pilqa_lock_detect lock_detect (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .enable      (lock_enable),
    .window_done (window_done),
    .window_count(window_count),
    .fb_step     (fb_step),
    .locked      (lock_locked),
    .lost        (lock_lost),
    .timeout     (lock_timeout)
  );

  pilqa_sequencer sequencer (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .enable      (enable),
    .manual      (manual),
    .manual_band (manual_band),
    .restart     (restart),
    .bias_settle (bias_settle),
    .ref_lost    (ref_lost),
    .fb_step     (fb_step),
    .search_done (search_done),
    .search_fail (search_fail),
    .search_band (search_band),
    .lock_locked (lock_locked),
    .lock_lost   (lock_lost),
    .lock_timeout(lock_timeout),
    .bias_en     (seq_bias_en),
    .hold        (seq_hold),
    .cp_en       (seq_cp_en),
    .band        (band),
    .search_start(search_start),
    .search_abort(search_abort),
    .lock_enable (lock_enable),
    .handover    (handover),
    .cal_fail_set(cal_fail_set),
    .phase       (phase)
  );

  pilqa_regs regs (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .bus_addr    (bus_addr),
    .bus_wdata   (bus_wdata),
    .bus_write   (bus_write),
    .bus_read    (bus_read),
    .bus_rdata   (bus_rdata),
    .locked      (locked),
    .cal_fail_set(cal_fail_set),
    .ref_lost    (ref_lost),
    .band        (band),
    .phase       (phase),
    .enable      (enable),
    .manual      (manual),
    .manual_band (manual_band),
    .restart     (restart),
    .bias_settle (bias_settle),
    .cal_fail    (cal_fail_reg),
    .ref_missing (ref_missing_reg)
  );

  // the watchdog acts without ref, so its flag gates the outputs directly
  assign bias_en     = seq_bias_en;
  assign hold        = seq_hold || ref_lost_fb;
  assign cp_en       = seq_cp_en && !ref_lost_fb;
  assign locked      = (phase == 2'd3) && !ref_lost_fb;
  assign cal_fail    = cal_fail_reg;
  assign ref_missing = ref_missing_reg || ref_lost_fb;

endmodule
